v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=wlen}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=y_n}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=y_n}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=mid_a}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {three in series into four nor2 inputs and 6 fF of wire} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=mid_a}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=mid_b}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {series stack} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=mid_b}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=wlen}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vss}
T {wlen at the bottom, the last input to arrive} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l15 lab=y_n}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16 lab=vdd}
T {parallel pull-up} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l19 lab=y_n}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l20 lab=vdd}
T {parallel pull-up} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l22 lab=wlen}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l23 lab=y_n}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vdd}
T {parallel pull-up, ends the wordline when wlen falls} 1740 140 0 0 0.2 0.2 {}
