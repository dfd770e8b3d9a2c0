v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series pull-up, narrow because
each predecode line drives
four of them} 85 -165 0 0 0.2 0.2 {}
T {series pull-up} 85 -65 0 0 0.2 0.2 {}
T {parallel pull-down,
narrow for read energy} 85 65 0 0 0.2 0.2 {}
T {parallel pull-down,
minimum} 405 65 0 0 0.2 0.2 {}
N -240 -220 580 -220 {}
N -240 180 580 180 {}
N 20 -170 20 -220 {}
N 20 -110 20 -70 {}
N 20 -140 40 -140 {}
N 20 -40 40 -40 {}
N 40 -40 40 -220 {}
N 20 -10 20 20 {}
N 20 60 20 20 {}
N 20 20 340 20 {}
N 340 20 340 60 {}
N 340 20 620 20 {}
N 20 120 20 180 {}
N 20 90 40 90 {}
N 40 90 40 180 {}
N 340 120 340 180 {}
N 340 90 360 90 {}
N 360 90 360 180 {}
N -240 -140 -20 -140 {}
N -80 -140 -80 90 {}
N -80 90 -20 90 {}
N -240 -40 -20 -40 {}
N -50 -40 -50 140 {}
N -50 140 260 140 {}
N 260 140 260 90 {}
N 260 90 300 90 {}
C {devices/ipin.sym} -240 -140 0 0 {name=p1 lab=a_n}
C {devices/ipin.sym} -240 -40 0 0 {name=p2 lab=b_n}
C {devices/opin.sym} 620 20 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -240 -220 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -240 180 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=MNA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 90 0 0 {name=MNB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
