v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=wen}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNDINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=d_n}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {data inverter, minimum} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPDINV l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=d}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=d_n}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vdd}
T {data inverter, twice the NMOS} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNBLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=bl}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=d_n}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=bl_mid}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vss}
T {pulls bl low to write 0, the series pair well below the write trip in 0.3 ns} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNBLE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l13 lab=bl_mid}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l14 lab=wen}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16 lab=vss}
T {write enable, bl side} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNBLBD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l17 lab=blb}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l18 lab=d}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l19 lab=blb_mid}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l20 lab=vss}
T {pulls blb low to write 1} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNBLBE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=blb_mid}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l22 lab=wen}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vss}
T {write enable, blb side} 1740 140 0 0 0.2 0.2 {}
