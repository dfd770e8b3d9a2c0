v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=t0}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=t1}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=t2}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=t3}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=t4}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=t5}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=t6}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=t7}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=c0}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=c1}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=c2}
C {devices/opin.sym} -200 440 0 0 {name=p12 lab=out}
C {devices/iopin.sym} -200 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -200 520 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPC0 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=c0}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=c0_b}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {select inverter} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNC0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=c0_b}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=c0}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {select inverter} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MPC1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=c1}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=c1_b}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vdd}
T {select inverter} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l13 lab=c1_b}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l14 lab=c1}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16 lab=vss}
T {select inverter} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPC2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l18 lab=c2}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l19 lab=c2_b}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l20 lab=vdd}
T {select inverter} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=c2_b}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l22 lab=c2}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vss}
T {select inverter} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPD00 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 lab=c0_b}
C {devices/lab_pin.sym} 220 330 0 0 {name=l27 lab=sel0_b}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vdd}
T {static decode, settles in the low phase} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MPD01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 lab=c1_b}
C {devices/lab_pin.sym} 520 330 0 0 {name=l31 lab=sel0_b}
C {devices/lab_pin.sym} 520 300 0 0 {name=l32 lab=vdd}
T {static decode, settles in the low phase} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPD02 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=c2_b}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=sel0_b}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
T {static decode, settles in the low phase} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MND00 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l37 lab=sel0_b}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l38 lab=c0_b}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l39 lab=sel0_b_s0}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l40 lab=vss}
T {static decode, settles in the low phase} 1140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MND01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l41 lab=sel0_b_s0}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l42 lab=c1_b}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l43 lab=sel0_b_s1}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l44 lab=vss}
T {static decode, settles in the low phase} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MND02 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l45 lab=sel0_b_s1}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l46 lab=c2_b}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l48 lab=vss}
T {static decode, settles in the low phase} 1740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPS0 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 500 0 0 {name=l50 lab=sel0_b}
C {devices/lab_pin.sym} 220 530 0 0 {name=l51 lab=sel0}
C {devices/lab_pin.sym} 220 500 0 0 {name=l52 lab=vdd}
T {static decode} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MNS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l53 lab=sel0}
C {devices/lab_pin.sym} 480 500 0 0 {name=l54 lab=sel0_b}
C {devices/lab_pin.sym} 520 530 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 520 500 0 0 {name=l56 lab=vss}
T {static decode} 540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPD10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l58 lab=c0}
C {devices/lab_pin.sym} 820 530 0 0 {name=l59 lab=sel1_b}
C {devices/lab_pin.sym} 820 500 0 0 {name=l60 lab=vdd}
T {static decode, settles in the low phase} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MPD11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l62 lab=c1_b}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l63 lab=sel1_b}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l64 lab=vdd}
T {static decode, settles in the low phase} 1140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPD12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l66 lab=c2_b}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l67 lab=sel1_b}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l68 lab=vdd}
T {static decode, settles in the low phase} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=MND10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l69 lab=sel1_b}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l70 lab=c0}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l71 lab=sel1_b_s0}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l72 lab=vss}
T {static decode, settles in the low phase} 1740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MND11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l73 lab=sel1_b_s0}
C {devices/lab_pin.sym} 180 700 0 0 {name=l74 lab=c1_b}
C {devices/lab_pin.sym} 220 730 0 0 {name=l75 lab=sel1_b_s1}
C {devices/lab_pin.sym} 220 700 0 0 {name=l76 lab=vss}
T {static decode, settles in the low phase} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MND12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 0 {name=l77 lab=sel1_b_s1}
C {devices/lab_pin.sym} 480 700 0 0 {name=l78 lab=c2_b}
C {devices/lab_pin.sym} 520 730 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 520 700 0 0 {name=l80 lab=vss}
T {static decode, settles in the low phase} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MPS1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 780 700 0 0 {name=l82 lab=sel1_b}
C {devices/lab_pin.sym} 820 730 0 0 {name=l83 lab=sel1}
C {devices/lab_pin.sym} 820 700 0 0 {name=l84 lab=vdd}
T {static decode} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l85 lab=sel1}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l86 lab=sel1_b}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l88 lab=vss}
T {static decode} 1140 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MPD20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l90 lab=c0_b}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l91 lab=sel2_b}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l92 lab=vdd}
T {static decode, settles in the low phase} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=MPD21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l94 lab=c1}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l95 lab=sel2_b}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l96 lab=vdd}
T {static decode, settles in the low phase} 1740 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MPD22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 180 900 0 0 {name=l98 lab=c2_b}
C {devices/lab_pin.sym} 220 930 0 0 {name=l99 lab=sel2_b}
C {devices/lab_pin.sym} 220 900 0 0 {name=l100 lab=vdd}
T {static decode, settles in the low phase} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MND20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l101 lab=sel2_b}
C {devices/lab_pin.sym} 480 900 0 0 {name=l102 lab=c0_b}
C {devices/lab_pin.sym} 520 930 0 0 {name=l103 lab=sel2_b_s0}
C {devices/lab_pin.sym} 520 900 0 0 {name=l104 lab=vss}
T {static decode, settles in the low phase} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MND21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l105 lab=sel2_b_s0}
C {devices/lab_pin.sym} 780 900 0 0 {name=l106 lab=c1}
C {devices/lab_pin.sym} 820 930 0 0 {name=l107 lab=sel2_b_s1}
C {devices/lab_pin.sym} 820 900 0 0 {name=l108 lab=vss}
T {static decode, settles in the low phase} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MND22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l109 lab=sel2_b_s1}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l110 lab=c2_b}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l112 lab=vss}
T {static decode, settles in the low phase} 1140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MPS2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l114 lab=sel2_b}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l115 lab=sel2}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l116 lab=vdd}
T {static decode} 1440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l117 lab=sel2}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l118 lab=sel2_b}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l120 lab=vss}
T {static decode} 1740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MPD30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l122 lab=c0}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l123 lab=sel3_b}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l124 lab=vdd}
T {static decode, settles in the low phase} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=MPD31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l126 lab=c1}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l127 lab=sel3_b}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l128 lab=vdd}
T {static decode, settles in the low phase} 540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MPD32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l130 lab=c2_b}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l131 lab=sel3_b}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l132 lab=vdd}
T {static decode, settles in the low phase} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MND30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l133 lab=sel3_b}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l134 lab=c0}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l135 lab=sel3_b_s0}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l136 lab=vss}
T {static decode, settles in the low phase} 1140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=MND31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l137 lab=sel3_b_s0}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l138 lab=c1}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l139 lab=sel3_b_s1}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l140 lab=vss}
T {static decode, settles in the low phase} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=MND32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l141 lab=sel3_b_s1}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l142 lab=c2_b}
C {devices/lab_pin.sym} 1720 1130 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l144 lab=vss}
T {static decode, settles in the low phase} 1740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MPS3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l146 lab=sel3_b}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l147 lab=sel3}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l148 lab=vdd}
T {static decode} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=MNS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l149 lab=sel3}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l150 lab=sel3_b}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l152 lab=vss}
T {static decode} 540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MPD40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l154 lab=c0_b}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l155 lab=sel4_b}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l156 lab=vdd}
T {static decode, settles in the low phase} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=MPD41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l158 lab=c1_b}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l159 lab=sel4_b}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l160 lab=vdd}
T {static decode, settles in the low phase} 1140 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MPD42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l162 lab=c2}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l163 lab=sel4_b}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l164 lab=vdd}
T {static decode, settles in the low phase} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1300 0 0 {name=MND40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l165 lab=sel4_b}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l166 lab=c0_b}
C {devices/lab_pin.sym} 1720 1330 0 0 {name=l167 lab=sel4_b_s0}
C {devices/lab_pin.sym} 1720 1300 0 0 {name=l168 lab=vss}
T {static decode, settles in the low phase} 1740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MND41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l169 lab=sel4_b_s0}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l170 lab=c1_b}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l171 lab=sel4_b_s1}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l172 lab=vss}
T {static decode, settles in the low phase} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MND42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l173 lab=sel4_b_s1}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l174 lab=c2}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l176 lab=vss}
T {static decode, settles in the low phase} 540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPS4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l178 lab=sel4_b}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l179 lab=sel4}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l180 lab=vdd}
T {static decode} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1500 0 0 {name=MNS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l181 lab=sel4}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l182 lab=sel4_b}
C {devices/lab_pin.sym} 1120 1530 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1120 1500 0 0 {name=l184 lab=vss}
T {static decode} 1140 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=MPD50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l186 lab=c0}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l187 lab=sel5_b}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l188 lab=vdd}
T {static decode, settles in the low phase} 1440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1500 0 0 {name=MPD51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l190 lab=c1_b}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l191 lab=sel5_b}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l192 lab=vdd}
T {static decode, settles in the low phase} 1740 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MPD52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l194 lab=c2}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l195 lab=sel5_b}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l196 lab=vdd}
T {static decode, settles in the low phase} 240 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1700 0 0 {name=MND50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1670 0 0 {name=l197 lab=sel5_b}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l198 lab=c0}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l199 lab=sel5_b_s0}
C {devices/lab_pin.sym} 520 1700 0 0 {name=l200 lab=vss}
T {static decode, settles in the low phase} 540 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MND51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l201 lab=sel5_b_s0}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l202 lab=c1_b}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l203 lab=sel5_b_s1}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l204 lab=vss}
T {static decode, settles in the low phase} 840 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1700 0 0 {name=MND52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1670 0 0 {name=l205 lab=sel5_b_s1}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l206 lab=c2}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l208 lab=vss}
T {static decode, settles in the low phase} 1140 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=MPS5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1670 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l210 lab=sel5_b}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l211 lab=sel5}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l212 lab=vdd}
T {static decode} 1440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1700 0 0 {name=MNS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l213 lab=sel5}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l214 lab=sel5_b}
C {devices/lab_pin.sym} 1720 1730 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1720 1700 0 0 {name=l216 lab=vss}
T {static decode} 1740 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1900 0 0 {name=MPD60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1870 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l218 lab=c0_b}
C {devices/lab_pin.sym} 220 1930 0 0 {name=l219 lab=sel6_b}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l220 lab=vdd}
T {static decode, settles in the low phase} 240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1900 0 0 {name=MPD61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1870 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 480 1900 0 0 {name=l222 lab=c1}
C {devices/lab_pin.sym} 520 1930 0 0 {name=l223 lab=sel6_b}
C {devices/lab_pin.sym} 520 1900 0 0 {name=l224 lab=vdd}
T {static decode, settles in the low phase} 540 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1900 0 0 {name=MPD62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1870 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l226 lab=c2}
C {devices/lab_pin.sym} 820 1930 0 0 {name=l227 lab=sel6_b}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l228 lab=vdd}
T {static decode, settles in the low phase} 840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1900 0 0 {name=MND60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1870 0 0 {name=l229 lab=sel6_b}
C {devices/lab_pin.sym} 1080 1900 0 0 {name=l230 lab=c0_b}
C {devices/lab_pin.sym} 1120 1930 0 0 {name=l231 lab=sel6_b_s0}
C {devices/lab_pin.sym} 1120 1900 0 0 {name=l232 lab=vss}
T {static decode, settles in the low phase} 1140 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1900 0 0 {name=MND61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1870 0 0 {name=l233 lab=sel6_b_s0}
C {devices/lab_pin.sym} 1380 1900 0 0 {name=l234 lab=c1}
C {devices/lab_pin.sym} 1420 1930 0 0 {name=l235 lab=sel6_b_s1}
C {devices/lab_pin.sym} 1420 1900 0 0 {name=l236 lab=vss}
T {static decode, settles in the low phase} 1440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1900 0 0 {name=MND62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1870 0 0 {name=l237 lab=sel6_b_s1}
C {devices/lab_pin.sym} 1680 1900 0 0 {name=l238 lab=c2}
C {devices/lab_pin.sym} 1720 1930 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1720 1900 0 0 {name=l240 lab=vss}
T {static decode, settles in the low phase} 1740 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2100 0 0 {name=MPS6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l242 lab=sel6_b}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l243 lab=sel6}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l244 lab=vdd}
T {static decode} 240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2100 0 0 {name=MNS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l245 lab=sel6}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l246 lab=sel6_b}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 520 2100 0 0 {name=l248 lab=vss}
T {static decode} 540 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MPD70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l250 lab=c0}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l251 lab=sel7_b}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l252 lab=vdd}
T {static decode, settles in the low phase} 840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2100 0 0 {name=MPD71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2070 0 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 1080 2100 0 0 {name=l254 lab=c1}
C {devices/lab_pin.sym} 1120 2130 0 0 {name=l255 lab=sel7_b}
C {devices/lab_pin.sym} 1120 2100 0 0 {name=l256 lab=vdd}
T {static decode, settles in the low phase} 1140 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=MPD72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2070 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l258 lab=c2}
C {devices/lab_pin.sym} 1420 2130 0 0 {name=l259 lab=sel7_b}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l260 lab=vdd}
T {static decode, settles in the low phase} 1440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2100 0 0 {name=MND70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2070 0 0 {name=l261 lab=sel7_b}
C {devices/lab_pin.sym} 1680 2100 0 0 {name=l262 lab=c0}
C {devices/lab_pin.sym} 1720 2130 0 0 {name=l263 lab=sel7_b_s0}
C {devices/lab_pin.sym} 1720 2100 0 0 {name=l264 lab=vss}
T {static decode, settles in the low phase} 1740 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=MND71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l265 lab=sel7_b_s0}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l266 lab=c1}
C {devices/lab_pin.sym} 220 2330 0 0 {name=l267 lab=sel7_b_s1}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l268 lab=vss}
T {static decode, settles in the low phase} 240 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2300 0 0 {name=MND72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2270 0 0 {name=l269 lab=sel7_b_s1}
C {devices/lab_pin.sym} 480 2300 0 0 {name=l270 lab=c2}
C {devices/lab_pin.sym} 520 2330 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 520 2300 0 0 {name=l272 lab=vss}
T {static decode, settles in the low phase} 540 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2300 0 0 {name=MPS7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2270 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 780 2300 0 0 {name=l274 lab=sel7_b}
C {devices/lab_pin.sym} 820 2330 0 0 {name=l275 lab=sel7}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l276 lab=vdd}
T {static decode} 840 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2300 0 0 {name=MNS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2270 0 0 {name=l277 lab=sel7}
C {devices/lab_pin.sym} 1080 2300 0 0 {name=l278 lab=sel7_b}
C {devices/lab_pin.sym} 1120 2330 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1120 2300 0 0 {name=l280 lab=vss}
T {static decode} 1140 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2300 0 0 {name=MPT0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2270 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 1380 2300 0 0 {name=l282 lab=t0}
C {devices/lab_pin.sym} 1420 2330 0 0 {name=l283 lab=t0_b}
C {devices/lab_pin.sym} 1420 2300 0 0 {name=l284 lab=vdd}
T {tap buffer, only restores the idle level} 1440 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2300 0 0 {name=MNT0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2270 0 0 {name=l285 lab=t0_b}
C {devices/lab_pin.sym} 1680 2300 0 0 {name=l286 lab=t0}
C {devices/lab_pin.sym} 1720 2330 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1720 2300 0 0 {name=l288 lab=vss}
T {tap buffer, falling edge is timed; same small load on every stage} 1740 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2500 0 0 {name=MNPASS0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2470 0 0 {name=l289 lab=m}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l290 lab=sel0}
C {devices/lab_pin.sym} 220 2530 0 0 {name=l291 lab=t0_b}
C {devices/lab_pin.sym} 220 2500 0 0 {name=l292 lab=vss}
T {one switch per tap on a shared node, so every path is alike} 240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2500 0 0 {name=MPPASS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2470 0 0 {name=l293 lab=t0_b}
C {devices/lab_pin.sym} 480 2500 0 0 {name=l294 lab=sel0_b}
C {devices/lab_pin.sym} 520 2530 0 0 {name=l295 lab=m}
C {devices/lab_pin.sym} 520 2500 0 0 {name=l296 lab=vdd}
T {restores the idle level} 540 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2500 0 0 {name=MPT1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2470 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l298 lab=t1}
C {devices/lab_pin.sym} 820 2530 0 0 {name=l299 lab=t1_b}
C {devices/lab_pin.sym} 820 2500 0 0 {name=l300 lab=vdd}
T {tap buffer, only restores the idle level} 840 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2500 0 0 {name=MNT1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2470 0 0 {name=l301 lab=t1_b}
C {devices/lab_pin.sym} 1080 2500 0 0 {name=l302 lab=t1}
C {devices/lab_pin.sym} 1120 2530 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1120 2500 0 0 {name=l304 lab=vss}
T {tap buffer, falling edge is timed; same small load on every stage} 1140 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2500 0 0 {name=MNPASS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2470 0 0 {name=l305 lab=m}
C {devices/lab_pin.sym} 1380 2500 0 0 {name=l306 lab=sel1}
C {devices/lab_pin.sym} 1420 2530 0 0 {name=l307 lab=t1_b}
C {devices/lab_pin.sym} 1420 2500 0 0 {name=l308 lab=vss}
T {one switch per tap on a shared node, so every path is alike} 1440 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2500 0 0 {name=MPPASS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2470 0 0 {name=l309 lab=t1_b}
C {devices/lab_pin.sym} 1680 2500 0 0 {name=l310 lab=sel1_b}
C {devices/lab_pin.sym} 1720 2530 0 0 {name=l311 lab=m}
C {devices/lab_pin.sym} 1720 2500 0 0 {name=l312 lab=vdd}
T {restores the idle level} 1740 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2700 0 0 {name=MPT2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l314 lab=t2}
C {devices/lab_pin.sym} 220 2730 0 0 {name=l315 lab=t2_b}
C {devices/lab_pin.sym} 220 2700 0 0 {name=l316 lab=vdd}
T {tap buffer, only restores the idle level} 240 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2700 0 0 {name=MNT2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2670 0 0 {name=l317 lab=t2_b}
C {devices/lab_pin.sym} 480 2700 0 0 {name=l318 lab=t2}
C {devices/lab_pin.sym} 520 2730 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 520 2700 0 0 {name=l320 lab=vss}
T {tap buffer, falling edge is timed; same small load on every stage} 540 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=MNPASS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2670 0 0 {name=l321 lab=m}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l322 lab=sel2}
C {devices/lab_pin.sym} 820 2730 0 0 {name=l323 lab=t2_b}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l324 lab=vss}
T {one switch per tap on a shared node, so every path is alike} 840 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2700 0 0 {name=MPPASS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2670 0 0 {name=l325 lab=t2_b}
C {devices/lab_pin.sym} 1080 2700 0 0 {name=l326 lab=sel2_b}
C {devices/lab_pin.sym} 1120 2730 0 0 {name=l327 lab=m}
C {devices/lab_pin.sym} 1120 2700 0 0 {name=l328 lab=vdd}
T {restores the idle level} 1140 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2700 0 0 {name=MPT3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2670 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l330 lab=t3}
C {devices/lab_pin.sym} 1420 2730 0 0 {name=l331 lab=t3_b}
C {devices/lab_pin.sym} 1420 2700 0 0 {name=l332 lab=vdd}
T {tap buffer, only restores the idle level} 1440 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2700 0 0 {name=MNT3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2670 0 0 {name=l333 lab=t3_b}
C {devices/lab_pin.sym} 1680 2700 0 0 {name=l334 lab=t3}
C {devices/lab_pin.sym} 1720 2730 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 1720 2700 0 0 {name=l336 lab=vss}
T {tap buffer, falling edge is timed; same small load on every stage} 1740 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2900 0 0 {name=MNPASS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2870 0 0 {name=l337 lab=m}
C {devices/lab_pin.sym} 180 2900 0 0 {name=l338 lab=sel3}
C {devices/lab_pin.sym} 220 2930 0 0 {name=l339 lab=t3_b}
C {devices/lab_pin.sym} 220 2900 0 0 {name=l340 lab=vss}
T {one switch per tap on a shared node, so every path is alike} 240 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2900 0 0 {name=MPPASS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2870 0 0 {name=l341 lab=t3_b}
C {devices/lab_pin.sym} 480 2900 0 0 {name=l342 lab=sel3_b}
C {devices/lab_pin.sym} 520 2930 0 0 {name=l343 lab=m}
C {devices/lab_pin.sym} 520 2900 0 0 {name=l344 lab=vdd}
T {restores the idle level} 540 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2900 0 0 {name=MPT4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2870 0 0 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 780 2900 0 0 {name=l346 lab=t4}
C {devices/lab_pin.sym} 820 2930 0 0 {name=l347 lab=t4_b}
C {devices/lab_pin.sym} 820 2900 0 0 {name=l348 lab=vdd}
T {tap buffer, only restores the idle level} 840 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2900 0 0 {name=MNT4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2870 0 0 {name=l349 lab=t4_b}
C {devices/lab_pin.sym} 1080 2900 0 0 {name=l350 lab=t4}
C {devices/lab_pin.sym} 1120 2930 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 1120 2900 0 0 {name=l352 lab=vss}
T {tap buffer, falling edge is timed; same small load on every stage} 1140 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2900 0 0 {name=MNPASS4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2870 0 0 {name=l353 lab=m}
C {devices/lab_pin.sym} 1380 2900 0 0 {name=l354 lab=sel4}
C {devices/lab_pin.sym} 1420 2930 0 0 {name=l355 lab=t4_b}
C {devices/lab_pin.sym} 1420 2900 0 0 {name=l356 lab=vss}
T {one switch per tap on a shared node, so every path is alike} 1440 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2900 0 0 {name=MPPASS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2870 0 0 {name=l357 lab=t4_b}
C {devices/lab_pin.sym} 1680 2900 0 0 {name=l358 lab=sel4_b}
C {devices/lab_pin.sym} 1720 2930 0 0 {name=l359 lab=m}
C {devices/lab_pin.sym} 1720 2900 0 0 {name=l360 lab=vdd}
T {restores the idle level} 1740 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3100 0 0 {name=MPT5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3070 0 0 {name=l361 lab=vdd}
C {devices/lab_pin.sym} 180 3100 0 0 {name=l362 lab=t5}
C {devices/lab_pin.sym} 220 3130 0 0 {name=l363 lab=t5_b}
C {devices/lab_pin.sym} 220 3100 0 0 {name=l364 lab=vdd}
T {tap buffer, only restores the idle level} 240 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3100 0 0 {name=MNT5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 3070 0 0 {name=l365 lab=t5_b}
C {devices/lab_pin.sym} 480 3100 0 0 {name=l366 lab=t5}
C {devices/lab_pin.sym} 520 3130 0 0 {name=l367 lab=vss}
C {devices/lab_pin.sym} 520 3100 0 0 {name=l368 lab=vss}
T {tap buffer, falling edge is timed; same small load on every stage} 540 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3100 0 0 {name=MNPASS5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3070 0 0 {name=l369 lab=m}
C {devices/lab_pin.sym} 780 3100 0 0 {name=l370 lab=sel5}
C {devices/lab_pin.sym} 820 3130 0 0 {name=l371 lab=t5_b}
C {devices/lab_pin.sym} 820 3100 0 0 {name=l372 lab=vss}
T {one switch per tap on a shared node, so every path is alike} 840 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3100 0 0 {name=MPPASS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 3070 0 0 {name=l373 lab=t5_b}
C {devices/lab_pin.sym} 1080 3100 0 0 {name=l374 lab=sel5_b}
C {devices/lab_pin.sym} 1120 3130 0 0 {name=l375 lab=m}
C {devices/lab_pin.sym} 1120 3100 0 0 {name=l376 lab=vdd}
T {restores the idle level} 1140 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3100 0 0 {name=MPT6 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 3070 0 0 {name=l377 lab=vdd}
C {devices/lab_pin.sym} 1380 3100 0 0 {name=l378 lab=t6}
C {devices/lab_pin.sym} 1420 3130 0 0 {name=l379 lab=t6_b}
C {devices/lab_pin.sym} 1420 3100 0 0 {name=l380 lab=vdd}
T {tap buffer, only restores the idle level} 1440 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 3100 0 0 {name=MNT6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 3070 0 0 {name=l381 lab=t6_b}
C {devices/lab_pin.sym} 1680 3100 0 0 {name=l382 lab=t6}
C {devices/lab_pin.sym} 1720 3130 0 0 {name=l383 lab=vss}
C {devices/lab_pin.sym} 1720 3100 0 0 {name=l384 lab=vss}
T {tap buffer, falling edge is timed; same small load on every stage} 1740 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3300 0 0 {name=MNPASS6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3270 0 0 {name=l385 lab=m}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l386 lab=sel6}
C {devices/lab_pin.sym} 220 3330 0 0 {name=l387 lab=t6_b}
C {devices/lab_pin.sym} 220 3300 0 0 {name=l388 lab=vss}
T {one switch per tap on a shared node, so every path is alike} 240 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3300 0 0 {name=MPPASS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 3270 0 0 {name=l389 lab=t6_b}
C {devices/lab_pin.sym} 480 3300 0 0 {name=l390 lab=sel6_b}
C {devices/lab_pin.sym} 520 3330 0 0 {name=l391 lab=m}
C {devices/lab_pin.sym} 520 3300 0 0 {name=l392 lab=vdd}
T {restores the idle level} 540 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3300 0 0 {name=MPT7 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3270 0 0 {name=l393 lab=vdd}
C {devices/lab_pin.sym} 780 3300 0 0 {name=l394 lab=t7}
C {devices/lab_pin.sym} 820 3330 0 0 {name=l395 lab=t7_b}
C {devices/lab_pin.sym} 820 3300 0 0 {name=l396 lab=vdd}
T {tap buffer, only restores the idle level} 840 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3300 0 0 {name=MNT7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 3270 0 0 {name=l397 lab=t7_b}
C {devices/lab_pin.sym} 1080 3300 0 0 {name=l398 lab=t7}
C {devices/lab_pin.sym} 1120 3330 0 0 {name=l399 lab=vss}
C {devices/lab_pin.sym} 1120 3300 0 0 {name=l400 lab=vss}
T {tap buffer, falling edge is timed; same small load on every stage} 1140 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3300 0 0 {name=MNPASS7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 3270 0 0 {name=l401 lab=m}
C {devices/lab_pin.sym} 1380 3300 0 0 {name=l402 lab=sel7}
C {devices/lab_pin.sym} 1420 3330 0 0 {name=l403 lab=t7_b}
C {devices/lab_pin.sym} 1420 3300 0 0 {name=l404 lab=vss}
T {one switch per tap on a shared node, so every path is alike} 1440 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3300 0 0 {name=MPPASS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 3270 0 0 {name=l405 lab=t7_b}
C {devices/lab_pin.sym} 1680 3300 0 0 {name=l406 lab=sel7_b}
C {devices/lab_pin.sym} 1720 3330 0 0 {name=l407 lab=m}
C {devices/lab_pin.sym} 1720 3300 0 0 {name=l408 lab=vdd}
T {restores the idle level} 1740 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3500 0 0 {name=MPOUT l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3470 0 0 {name=l409 lab=vdd}
C {devices/lab_pin.sym} 180 3500 0 0 {name=l410 lab=m}
C {devices/lab_pin.sym} 220 3530 0 0 {name=l411 lab=out}
C {devices/lab_pin.sym} 220 3500 0 0 {name=l412 lab=vdd}
T {drives the 2 um SAE NAND2} 240 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3500 0 0 {name=MNOUT l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 3470 0 0 {name=l413 lab=out}
C {devices/lab_pin.sym} 480 3500 0 0 {name=l414 lab=m}
C {devices/lab_pin.sym} 520 3530 0 0 {name=l415 lab=vss}
C {devices/lab_pin.sym} 520 3500 0 0 {name=l416 lab=vss}
T {drives the 2 um SAE NAND2} 540 3540 0 0 0.2 0.2 {}
