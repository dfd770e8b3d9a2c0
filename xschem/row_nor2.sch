v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a_n}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=b_n}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=a_n}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {series pull-up, narrow because each predecode line drives four of them} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=b_n}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=y}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vdd}
T {series pull-up} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=a_n}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vss}
T {parallel pull-down, narrow for read energy} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l14 lab=b_n}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16 lab=vss}
T {parallel pull-down, minimum} 1140 140 0 0 0.2 0.2 {}
