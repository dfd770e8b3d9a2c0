v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 60 0 0 {name=p1 lab=en}
C {devices/opin.sym} 60 90 0 0 {name=p2 lab=nbias}
C {devices/opin.sym} 60 120 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} 60 150 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 60 180 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPENB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 230 0 1 {name=l3 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 320 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {local enable inverter} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MNENB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 170 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 580 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {local enable inverter} 600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 200 0 0 {name=MPSW l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 840 230 0 1 {name=l11 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 840 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {enable switch, small beside the 26 kohm resistor} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 200 0 0 {name=RBIAS w=0.5e-6 l=8.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l13 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l14 sig_type=std_logic lab=nbias}
T {sets the reference, about 26 kohm and 22 uA at tt} 1120 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 0 {name=MNDIODE l=0.4u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l15 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {diode, 1.5 starve devices wide, each stage mirrors two thirds of the reference} 1380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l19 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l20 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {holds nbias at vss with EN low, starve devices off} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNTIE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l23 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 280 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 430 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l26 sig_type=std_logic lab=vss}
T {ties pbias low, pull-ups are not starved} 340 440 0 0 0.2 0.2 {}
