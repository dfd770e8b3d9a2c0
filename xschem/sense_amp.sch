v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=sae}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPISOL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=bl}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=sae}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=sa}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {isolation, on until sae, passes the bitline level to the drain; small, it loads sae} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPISOR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=blb}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=sae}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=sab}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vdd}
T {isolation, mirror of MPISOL} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNINL l=0.25u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=sa}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=sab}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vss}
T {input pair, 0.7 um2 for about 8 mV offset sigma, two fingers for the common centroid; its gate loads the bitline} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNINR l=0.25u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l13 lab=sab}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l14 lab=sa}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16 lab=vss}
T {input pair, mirror of MNINL} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPLDL l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l18 lab=sab}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l19 lab=sa}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l20 lab=vdd}
T {latch load, long to cut its share of the offset, narrow because its gate loads the bitline} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MPLDR l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l22 lab=sa}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l23 lab=sab}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vdd}
T {latch load, mirror of MPLDL} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNTAIL l=0.13u w=0.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 lab=sae}
C {devices/lab_pin.sym} 220 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
T {tail, resolves the latch in about 200 ps at tt; narrow because sixteen of them load sae and read energy} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNSENL l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l29 lab=fall_l}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 lab=sa}
C {devices/lab_pin.sym} 520 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l32 lab=vss}
T {skewed detector, threshold below vdd/2 so the common-mode dip does not trip it} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPSENL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=sa}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=fall_l}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
T {skewed detector pull-up, minimum} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MNSENR l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l37 lab=fall_r}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l38 lab=sab}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l40 lab=vss}
T {detector, mirror of MNSENL} 1140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPSENR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l42 lab=sab}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l43 lab=fall_r}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l44 lab=vdd}
T {detector, mirror of MPSENL} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MNSETA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l45 lab=set_n}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l46 lab=sae}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l47 lab=set_mid}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l48 lab=vss}
T {set gate, only while sae is high} 1740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNSETB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l49 lab=set_mid}
C {devices/lab_pin.sym} 180 500 0 0 {name=l50 lab=fall_r}
C {devices/lab_pin.sym} 220 530 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 500 0 0 {name=l52 lab=vss}
T {set when the blb side fell, so the cell held 1} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MPSETA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 480 500 0 0 {name=l54 lab=sae}
C {devices/lab_pin.sym} 520 530 0 0 {name=l55 lab=set_n}
C {devices/lab_pin.sym} 520 500 0 0 {name=l56 lab=vdd}
T {set gate pull-up, minimum on sae} 540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPSETB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l58 lab=fall_r}
C {devices/lab_pin.sym} 820 530 0 0 {name=l59 lab=set_n}
C {devices/lab_pin.sym} 820 500 0 0 {name=l60 lab=vdd}
T {set gate pull-up} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MNRSTA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l61 lab=reset_n}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l62 lab=sae}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l63 lab=reset_mid}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l64 lab=vss}
T {reset gate, only while sae is high} 1140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MNRSTB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l65 lab=reset_mid}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l66 lab=fall_l}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l68 lab=vss}
T {reset when the bl side fell, so the cell held 0} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 0 0 {name=MPRSTA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l70 lab=sae}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l71 lab=reset_n}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l72 lab=vdd}
T {reset gate pull-up, minimum on sae} 1740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MPRSTB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 180 700 0 0 {name=l74 lab=fall_l}
C {devices/lab_pin.sym} 220 730 0 0 {name=l75 lab=reset_n}
C {devices/lab_pin.sym} 220 700 0 0 {name=l76 lab=vdd}
T {reset gate pull-up} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MNQA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 0 {name=l77 lab=hold_q}
C {devices/lab_pin.sym} 480 700 0 0 {name=l78 lab=set_n}
C {devices/lab_pin.sym} 520 730 0 0 {name=l79 lab=hold_qa}
C {devices/lab_pin.sym} 520 700 0 0 {name=l80 lab=vss}
T {output latch nand, narrow for read energy} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNQB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l81 lab=hold_qa}
C {devices/lab_pin.sym} 780 700 0 0 {name=l82 lab=hold_qn}
C {devices/lab_pin.sym} 820 730 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 700 0 0 {name=l84 lab=vss}
T {output latch nand, narrow for read energy} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MPQA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l86 lab=set_n}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l87 lab=hold_q}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l88 lab=vdd}
T {output latch nand, narrow for read energy} 1140 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MPQB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l90 lab=hold_qn}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l91 lab=hold_q}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l92 lab=vdd}
T {output latch nand, narrow for read energy} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=MNQNA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l93 lab=hold_qn}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l94 lab=reset_n}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l95 lab=hold_qna}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l96 lab=vss}
T {output latch nand, narrow for read energy} 1740 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MNQNB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l97 lab=hold_qna}
C {devices/lab_pin.sym} 180 900 0 0 {name=l98 lab=hold_q}
C {devices/lab_pin.sym} 220 930 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l100 lab=vss}
T {output latch nand, narrow for read energy} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MPQNA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 480 900 0 0 {name=l102 lab=reset_n}
C {devices/lab_pin.sym} 520 930 0 0 {name=l103 lab=hold_qn}
C {devices/lab_pin.sym} 520 900 0 0 {name=l104 lab=vdd}
T {output latch nand, narrow for read energy} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPQNB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l106 lab=hold_q}
C {devices/lab_pin.sym} 820 930 0 0 {name=l107 lab=hold_qn}
C {devices/lab_pin.sym} 820 900 0 0 {name=l108 lab=vdd}
T {output latch nand, narrow for read energy} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MNOUT l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l109 lab=q}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l110 lab=hold_qn}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l112 lab=vss}
T {output buffer into a 10 fF load} 1140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MPOUT l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l114 lab=hold_qn}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l115 lab=q}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l116 lab=vdd}
T {output buffer, twice the NMOS for equal edges} 1440 940 0 0 0.2 0.2 {}
