v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverter, fanout of
about 4 into the last
stage} 85 35 0 0 0.2 0.2 {}
T {first inverter pull-up} 85 -85 0 0 0.2 0.2 {}
T {wordline low, holds 32
access gates off} 445 35 0 0 0.2 0.2 {}
T {wordline high, 32 access
gates and 11 fF of wire in
about 0.1 ns} 445 -85 0 0 0.2 0.2 {}
N -200 -170 620 -170 {}
N -200 170 620 170 {}
N 20 -90 20 -170 {}
N 20 90 20 170 {}
N 20 -60 40 -60 {}
N 40 -60 40 -170 {}
N 20 60 40 60 {}
N 40 60 40 170 {}
N 20 -30 20 30 {}
N -20 -60 -20 60 {}
N 380 -90 380 -170 {}
N 380 90 380 170 {}
N 380 -60 400 -60 {}
N 400 -60 400 -170 {}
N 380 60 400 60 {}
N 400 60 400 170 {}
N 380 -30 380 30 {}
N 340 -60 340 60 {}
N -200 0 -20 0 {}
N 20 0 340 0 {}
N 380 0 660 0 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 660 0 0 0 {name=p2 lab=wl}
C {devices/iopin.sym} -200 -170 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 170 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNPRE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPPRE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 0 {name=MNDRV l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -60 0 0 {name=MPDRV l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
