v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {parallel pull-ups, one
a row select, one wlen} 60 -145 0 0 0.2 0.2 {}
T {series stack, twice the
width of one pull-down} 60 55 0 0 0.2 0.2 {}
T {wlen at the driver, so the
wordline falls two gates
after SAE} 60 175 0 0 0.2 0.2 {}
T {wordline low 0.13 ns after wlen,
holds 32 access gates off} 445 75 0 0 0.2 0.2 {}
T {wordline high, 32 long access
gates (about 80 fF) and the
wire in about 0.1 ns} 445 -145 0 0 0.2 0.2 {}
N -200 -170 620 -170 {}
N -200 230 620 230 {}
N 20 -90 20 -170 {}
N 20 -60 40 -60 {}
N 40 -60 40 -170 {}
N 180 -90 180 -170 {}
N 180 -60 200 -60 {}
N 200 -60 200 -170 {}
N 20 -30 20 10 {}
N 20 -30 180 -30 {}
N 20 70 20 90 {}
N 20 150 20 230 {}
N 20 40 40 40 {}
N 20 120 40 120 {}
N 40 40 40 230 {}
N -20 -60 -20 40 {}
N -200 0 -20 0 {}
N -200 120 -20 120 {}
N 140 -60 120 -60 {}
N 20 -10 340 -10 {}
N 380 -90 380 -170 {}
N 380 90 380 230 {}
N 380 -60 400 -60 {}
N 400 -60 400 -170 {}
N 380 60 400 60 {}
N 400 60 400 230 {}
N 380 -30 380 30 {}
N 340 -60 340 60 {}
N 380 0 660 0 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=wlen}
C {devices/opin.sym} 660 0 0 0 {name=p2 lab=wl}
C {devices/iopin.sym} -200 -170 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 230 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 0 0 {name=MPEN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNEN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 0 {name=MNDRV l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -60 0 0 {name=MPDRV l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l1 lab=wlen}
