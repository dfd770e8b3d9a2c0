v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=nbias}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPENB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=en_b}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {local enable inverter} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNENB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=en_b}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {local enable inverter} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MPSW l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=rtop}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vdd}
T {enable switch, small beside the 26 kohm resistor} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 100 0 0 {name=RBIAS w=0.5e-6 l=36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l13 lab=rtop}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l14 lab=nbias}
T {sets the reference, about 105 kohm and 5.5 uA at tt, low because the bias runs whenever EN is high} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNDIODE l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l18 lab=vss}
T {diode, 0.375 of a starve device, so each stage mirrors 2.7 times the reference} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l19 lab=nbias}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l20 lab=en_b}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l22 lab=vss}
T {holds nbias at vss with EN low, starve devices off} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNTIE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l23 lab=pbias}
C {devices/lab_pin.sym} 180 300 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 220 330 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l26 lab=vss}
T {ties pbias low, pull-ups are not starved} 240 340 0 0 0.2 0.2 {}
