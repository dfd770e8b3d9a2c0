v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=a_t}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=a_c}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=a_c}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {complement, drives four nand3 inputs} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPINV l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=a_c}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vdd}
T {complement pull-up} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNBUF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=a_t}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=a_c}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vss}
T {true output, drives four nand3 inputs} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MPBUF l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l14 lab=a_c}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l15 lab=a_t}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16 lab=vdd}
T {true output pull-up} 1140 140 0 0 0.2 0.2 {}
