v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=we}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=tap}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=pre_n}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=wlen}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=wen}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=rstart}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=sae}
C {devices/opin.sym} -200 360 0 0 {name=p10 lab=lat_open}
C {devices/iopin.sym} -200 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPWEB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=we}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=we_b}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {local inverter} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNWEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=we_b}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=we}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {local inverter} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MPCE0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=ce_b}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vdd}
T {drives PRE_N and both NOR2 gates} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MPCE1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l15 lab=ce_b}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16 lab=vdd}
T {drives PRE_N and both NOR2 gates} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNCE0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l17 lab=ce_b}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l19 lab=ce_b_s0}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l20 lab=vss}
T {drives PRE_N and both NOR2 gates} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNCE1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=ce_b_s0}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vss}
T {drives PRE_N and both NOR2 gates} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPPRE l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 lab=ce_b}
C {devices/lab_pin.sym} 220 330 0 0 {name=l27 lab=pre_n}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vdd}
T {24 um of precharge PMOS gate} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNPRE l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l29 lab=pre_n}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 lab=ce_b}
C {devices/lab_pin.sym} 520 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l32 lab=vss}
T {24 um of precharge PMOS gate} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPRS0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=rstart_b}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
T {three in series, sized up} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MPRS1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l39 lab=rstart_b}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l40 lab=vdd}
T {three in series, sized up} 1140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPRS2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l42 lab=we_b}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l43 lab=rstart_b}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l44 lab=vdd}
T {three in series, sized up} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MNRS0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l45 lab=rstart_b}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l47 lab=rstart_b_s0}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l48 lab=vss}
T {three in series, sized up} 1740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNRS1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l49 lab=rstart_b_s0}
C {devices/lab_pin.sym} 180 500 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 220 530 0 0 {name=l51 lab=rstart_b_s1}
C {devices/lab_pin.sym} 220 500 0 0 {name=l52 lab=vss}
T {three in series, sized up} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MNRS2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l53 lab=rstart_b_s1}
C {devices/lab_pin.sym} 480 500 0 0 {name=l54 lab=we_b}
C {devices/lab_pin.sym} 520 530 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 520 500 0 0 {name=l56 lab=vss}
T {three in series, sized up} 540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPRS l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l58 lab=rstart_b}
C {devices/lab_pin.sym} 820 530 0 0 {name=l59 lab=rstart}
C {devices/lab_pin.sym} 820 500 0 0 {name=l60 lab=vdd}
T {seven stage resets, tap 0 and the SAE gate} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MNRS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l61 lab=rstart}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l62 lab=rstart_b}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l64 lab=vss}
T {seven stage resets, tap 0 and the SAE gate} 1140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPSA0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l66 lab=tap}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l67 lab=sae_b}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l68 lab=vdd}
T {drives the SAE inverter} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 0 0 {name=MPSA1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l70 lab=rstart}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l71 lab=sae_b}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l72 lab=vdd}
T {drives the SAE inverter} 1740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MNSA0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l73 lab=sae_b}
C {devices/lab_pin.sym} 180 700 0 0 {name=l74 lab=tap}
C {devices/lab_pin.sym} 220 730 0 0 {name=l75 lab=sae_b_s0}
C {devices/lab_pin.sym} 220 700 0 0 {name=l76 lab=vss}
T {drives the SAE inverter} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MNSA1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 0 {name=l77 lab=sae_b_s0}
C {devices/lab_pin.sym} 480 700 0 0 {name=l78 lab=rstart}
C {devices/lab_pin.sym} 520 730 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 520 700 0 0 {name=l80 lab=vss}
T {drives the SAE inverter} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MPSAE l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 780 700 0 0 {name=l82 lab=sae_b}
C {devices/lab_pin.sym} 820 730 0 0 {name=l83 lab=sae}
C {devices/lab_pin.sym} 820 700 0 0 {name=l84 lab=vdd}
T {16 sense-amplifier SAE inputs, about 75 fF} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MNSAE l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l85 lab=sae}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l86 lab=sae_b}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l88 lab=vss}
T {16 sense-amplifier SAE inputs, about 75 fF} 1140 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MPWL0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l90 lab=ce_b}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l91 lab=wlen_s0}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l92 lab=vdd}
T {drives 8 predecoder inputs, two gates from CLK} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=MPWL1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l93 lab=wlen_s0}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l94 lab=sae}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l95 lab=wlen}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l96 lab=vdd}
T {drives 8 predecoder inputs, two gates from CLK} 1740 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MNWL0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l97 lab=wlen}
C {devices/lab_pin.sym} 180 900 0 0 {name=l98 lab=ce_b}
C {devices/lab_pin.sym} 220 930 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l100 lab=vss}
T {drives 8 predecoder inputs, two gates from CLK} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MNWL1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l101 lab=wlen}
C {devices/lab_pin.sym} 480 900 0 0 {name=l102 lab=sae}
C {devices/lab_pin.sym} 520 930 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 520 900 0 0 {name=l104 lab=vss}
T {drives 8 predecoder inputs, two gates from CLK} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPWN0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l106 lab=ce_b}
C {devices/lab_pin.sym} 820 930 0 0 {name=l107 lab=wen_b_s0}
C {devices/lab_pin.sym} 820 900 0 0 {name=l108 lab=vdd}
T {first gate of the WEN chain} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MPWN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l109 lab=wen_b_s0}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l110 lab=we_b}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l111 lab=wen_b}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l112 lab=vdd}
T {first gate of the WEN chain} 1140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MNWN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l113 lab=wen_b}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l114 lab=ce_b}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l116 lab=vss}
T {first gate of the WEN chain} 1440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=MNWN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l117 lab=wen_b}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l118 lab=we_b}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l120 lab=vss}
T {first gate of the WEN chain} 1740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MPWE1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l122 lab=wen_b}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l123 lab=wen_m}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l124 lab=vdd}
T {WEN buffer} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=MNWE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l125 lab=wen_m}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l126 lab=wen_b}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l128 lab=vss}
T {WEN buffer} 540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MPWE2 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l130 lab=wen_m}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l131 lab=wen}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l132 lab=vdd}
T {32 write-driver NMOS gates} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MNWE2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l133 lab=wen}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l134 lab=wen_m}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l136 lab=vss}
T {32 write-driver NMOS gates} 1140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPLN0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l138 lab=clk}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l139 lab=open_b_s0}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l140 lab=vdd}
T {opens only after WLEN has fallen} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1100 0 0 {name=MPLN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l141 lab=open_b_s0}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l142 lab=wlen}
C {devices/lab_pin.sym} 1720 1130 0 0 {name=l143 lab=open_b}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l144 lab=vdd}
T {opens only after WLEN has fallen} 1740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MNLN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l145 lab=open_b}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l146 lab=clk}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l148 lab=vss}
T {opens only after WLEN has fallen} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=MNLN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l149 lab=open_b}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l150 lab=wlen}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l152 lab=vss}
T {opens only after WLEN has fallen} 540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MPLO1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l154 lab=open_b}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l155 lab=open_m}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l156 lab=vdd}
T {latch enable buffer} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1300 0 0 {name=MNLO1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l157 lab=open_m}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l158 lab=open_b}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l160 lab=vss}
T {latch enable buffer} 1140 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MPLO2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l162 lab=open_m}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l163 lab=lat_open}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l164 lab=vdd}
T {25 input latches} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1300 0 0 {name=MNLO2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l165 lab=lat_open}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l166 lab=open_m}
C {devices/lab_pin.sym} 1720 1330 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1720 1300 0 0 {name=l168 lab=vss}
T {25 input latches} 1740 1340 0 0 0.2 0.2 {}
