v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 60 0 0 {name=p1 lab=in}
C {devices/opin.sym} 60 90 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 60 120 0 0 {name=p3 lab=rstart}
C {devices/ipin.sym} 60 150 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} 60 180 0 0 {name=p5 lab=pbias}
C {devices/iopin.sym} 60 210 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 60 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l2 sig_type=std_logic lab=rstart}
C {devices/lab_pin.sym} 320 230 0 1 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {unstarved reset of x while rstart is low} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=MPTOP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 230 0 1 {name=l7 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 580 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {pull-up starve position, on with pbias low} 600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 200 0 0 {name=MPIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 1 {name=l9 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 800 200 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 840 230 0 1 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 840 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {holds x high before the edge arrives} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=MNSTARVE l=0.4u w=0.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l15 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {starve device next to x for a linear ramp, two fingers halve its drain on x} 1120 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 0 {name=MNIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l17 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l19 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {input switch, wide to keep its drop small} 1380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNRST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l21 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l22 sig_type=std_logic lab=rstart}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {blocks the pull-down during reset} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPOUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 430 0 1 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {threshold above mid-supply so x travels less} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MNOUT l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 540 400 0 0 {name=l30 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {small, every fF on x adds to the step} 600 440 0 0 0.2 0.2 {}
