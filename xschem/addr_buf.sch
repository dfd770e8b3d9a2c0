v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complement, drives four
nand2 inputs} 85 35 0 0 0.2 0.2 {}
T {complement pull-up} 85 -85 0 0 0.2 0.2 {}
T {true output, drives four
nand2 inputs} 425 35 0 0 0.2 0.2 {}
T {true output pull-up} 425 -85 0 0 0.2 0.2 {}
N -200 -170 560 -170 {}
N -200 170 560 170 {}
N 20 -90 20 -170 {}
N 20 90 20 170 {}
N 20 -60 40 -60 {}
N 40 -60 40 -170 {}
N 20 60 40 60 {}
N 40 60 40 170 {}
N 20 -30 20 30 {}
N -20 -60 -20 60 {}
N 360 -90 360 -170 {}
N 360 90 360 170 {}
N 360 -60 380 -60 {}
N 380 -60 380 -170 {}
N 360 60 380 60 {}
N 380 60 380 170 {}
N 360 -30 360 30 {}
N 320 -60 320 60 {}
N -200 0 -20 0 {}
N 20 0 320 0 {}
N 160 0 160 130 {}
N 160 130 620 130 {}
N 360 0 620 0 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 620 0 0 0 {name=p2 lab=a_t}
C {devices/opin.sym} 620 130 0 0 {name=p3 lab=a_c}
C {devices/iopin.sym} -200 -170 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 170 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPINV l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 0 {name=MNBUF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -60 0 0 {name=MPBUF l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
