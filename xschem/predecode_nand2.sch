v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two in series into four
nor2 inputs and 6 fF of wire} 85 -5 0 0 0.2 0.2 {}
T {series stack} 85 95 0 0 0.2 0.2 {}
T {parallel pull-up} 85 -185 0 0 0.2 0.2 {}
T {parallel pull-up} 345 -185 0 0 0.2 0.2 {}
T {no wlen here: the rows settle in
the low phase and the drivers
are gated instead} 345 95 0 0 0.2 0.2 {}
N -240 -240 500 -240 {}
N -240 200 500 200 {}
N 20 -190 20 -240 {}
N 20 -160 40 -160 {}
N 40 -160 40 -240 {}
N 20 -130 20 -100 {}
N -20 -160 -60 -160 {}
N 280 -190 280 -240 {}
N 280 -160 300 -160 {}
N 300 -160 300 -240 {}
N 280 -130 280 -100 {}
N 240 -160 200 -160 {}
N 20 -100 540 -100 {}
N 20 -10 20 -100 {}
N 20 50 20 90 {}
N 20 150 20 200 {}
N 20 20 40 20 {}
N 20 120 40 120 {}
N 40 20 40 200 {}
N -240 20 -20 20 {}
N -240 120 -20 120 {}
C {devices/ipin.sym} -240 20 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -240 120 0 0 {name=p2 lab=b}
C {devices/opin.sym} 540 -100 0 0 {name=p4 lab=y_n}
C {devices/iopin.sym} -240 -240 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -240 200 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -160 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 -160 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l2 lab=b}
