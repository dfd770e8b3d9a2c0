v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=rstart}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=pbias}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=rstart}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {unstarved reset of x while rstart is low} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPTOP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=pull}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vdd}
T {pull-up starve position, on with pbias low} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MPIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=pull}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vdd}
T {holds x high before the edge arrives} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNSTARVE l=0.4u w=0.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l15 lab=top}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16 lab=vss}
T {starve device next to x for a linear ramp, two fingers halve its drain on x} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l17 lab=top}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l19 lab=foot}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l20 lab=vss}
T {input switch, wide to keep its drop small} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNRST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=foot}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l22 lab=rstart}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vss}
T {blocks the pull-down during reset} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPOUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 220 330 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vdd}
T {threshold above mid-supply so x travels less} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNOUT l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 520 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l32 lab=vss}
T {small, every fF on x adds to the step} 540 340 0 0 0.2 0.2 {}
