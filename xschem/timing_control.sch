v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 60 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 60 90 0 0 {name=p2 lab=en}
C {devices/ipin.sym} 60 120 0 0 {name=p3 lab=we}
C {devices/ipin.sym} 60 150 0 0 {name=p4 lab=tap}
C {devices/opin.sym} 60 180 0 0 {name=p5 lab=pre_n}
C {devices/opin.sym} 60 210 0 0 {name=p6 lab=wlen}
C {devices/opin.sym} 60 240 0 0 {name=p7 lab=wen}
C {devices/opin.sym} 60 270 0 0 {name=p8 lab=rstart}
C {devices/opin.sym} 60 300 0 0 {name=p9 lab=sae}
C {devices/opin.sym} 60 330 0 0 {name=p10 lab=lat_open}
C {devices/iopin.sym} 60 360 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 60 390 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPWEB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l2 sig_type=std_logic lab=we}
C {devices/lab_pin.sym} 320 230 0 1 {name=l3 sig_type=std_logic lab=we_b}
C {devices/lab_pin.sym} 320 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {local inverter} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MNWEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 170 0 1 {name=l5 sig_type=std_logic lab=we_b}
C {devices/lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=we}
C {devices/lab_pin.sym} 580 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {local inverter} 600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 200 0 0 {name=MPCE0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 840 230 0 1 {name=l11 sig_type=std_logic lab=ce_b}
C {devices/lab_pin.sym} 840 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives PRE_N and both NOR2 gates} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 200 0 0 {name=MPCE1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l15 sig_type=std_logic lab=ce_b}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {drives PRE_N and both NOR2 gates} 1120 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 0 {name=MNCE0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l17 sig_type=std_logic lab=ce_b}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l18 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l19 sig_type=std_logic lab=ce_b_s0}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {drives PRE_N and both NOR2 gates} 1380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNCE1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l21 sig_type=std_logic lab=ce_b_s0}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {drives PRE_N and both NOR2 gates} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPPRE l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l26 sig_type=std_logic lab=ce_b}
C {devices/lab_pin.sym} 320 430 0 1 {name=l27 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 320 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {40 um of precharge PMOS gate} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MNPRE l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 1 {name=l29 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 540 400 0 0 {name=l30 sig_type=std_logic lab=ce_b}
C {devices/lab_pin.sym} 580 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {40 um of precharge PMOS gate} 600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 400 0 0 {name=MPRS0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 400 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 840 430 0 1 {name=l35 sig_type=std_logic lab=rstart_b}
C {devices/lab_pin.sym} 840 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {three in series, sized up} 860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 400 0 0 {name=MPRS1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l39 sig_type=std_logic lab=rstart_b}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {three in series, sized up} 1120 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 400 0 0 {name=MPRS2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l42 sig_type=std_logic lab=we_b}
C {devices/lab_pin.sym} 1360 430 0 1 {name=l43 sig_type=std_logic lab=rstart_b}
C {devices/lab_pin.sym} 1360 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {three in series, sized up} 1380 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNRS0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l45 sig_type=std_logic lab=rstart_b}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l47 sig_type=std_logic lab=rstart_b_s0}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {three in series, sized up} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNRS1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l49 sig_type=std_logic lab=rstart_b_s0}
C {devices/lab_pin.sym} 280 600 0 0 {name=l50 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 630 0 1 {name=l51 sig_type=std_logic lab=rstart_b_s1}
C {devices/lab_pin.sym} 320 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {three in series, sized up} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=MNRS2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 570 0 1 {name=l53 sig_type=std_logic lab=rstart_b_s1}
C {devices/lab_pin.sym} 540 600 0 0 {name=l54 sig_type=std_logic lab=we_b}
C {devices/lab_pin.sym} 580 630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {three in series, sized up} 600 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 600 0 0 {name=MPRS l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 600 0 0 {name=l58 sig_type=std_logic lab=rstart_b}
C {devices/lab_pin.sym} 840 630 0 1 {name=l59 sig_type=std_logic lab=rstart}
C {devices/lab_pin.sym} 840 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {seven stage resets, tap 0 and the SAE gate} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=MNRS l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l61 sig_type=std_logic lab=rstart}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l62 sig_type=std_logic lab=rstart_b}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {seven stage resets, tap 0 and the SAE gate} 1120 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 600 0 0 {name=MPSA0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 570 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l66 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1360 630 0 1 {name=l67 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 1360 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {drives the SAE inverter} 1380 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPSA1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l70 sig_type=std_logic lab=rstart}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l71 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {drives the SAE inverter} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNSA0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l73 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 280 800 0 0 {name=l74 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 320 830 0 1 {name=l75 sig_type=std_logic lab=sae_b_s0}
C {devices/lab_pin.sym} 320 800 0 1 {name=l76 sig_type=std_logic lab=vss}
T {drives the SAE inverter} 340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=MNSA1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 770 0 1 {name=l77 sig_type=std_logic lab=sae_b_s0}
C {devices/lab_pin.sym} 540 800 0 0 {name=l78 sig_type=std_logic lab=rstart}
C {devices/lab_pin.sym} 580 830 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 800 0 1 {name=l80 sig_type=std_logic lab=vss}
T {drives the SAE inverter} 600 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 800 0 0 {name=MPSAE l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 770 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 800 0 0 {name=l82 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 840 830 0 1 {name=l83 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 840 800 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {16 sense-amplifier SAE inputs} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=MNSAE l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l85 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l86 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 800 0 1 {name=l88 sig_type=std_logic lab=vss}
T {16 sense-amplifier SAE inputs} 1120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 800 0 0 {name=MPWL0 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 770 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l90 sig_type=std_logic lab=ce_b}
C {devices/lab_pin.sym} 1360 830 0 1 {name=l91 sig_type=std_logic lab=wlen_s0}
C {devices/lab_pin.sym} 1360 800 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {drives 8 predecoder inputs, two gates from CLK} 1380 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPWL1 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l93 sig_type=std_logic lab=wlen_s0}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l94 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l95 sig_type=std_logic lab=wlen}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {drives 8 predecoder inputs, two gates from CLK} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNWL0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l97 sig_type=std_logic lab=wlen}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l98 sig_type=std_logic lab=ce_b}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l100 sig_type=std_logic lab=vss}
T {drives 8 predecoder inputs, two gates from CLK} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=MNWL1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 970 0 1 {name=l101 sig_type=std_logic lab=wlen}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l102 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 580 1030 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1000 0 1 {name=l104 sig_type=std_logic lab=vss}
T {drives 8 predecoder inputs, two gates from CLK} 600 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1000 0 0 {name=MPWN0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 970 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l106 sig_type=std_logic lab=ce_b}
C {devices/lab_pin.sym} 840 1030 0 1 {name=l107 sig_type=std_logic lab=wen_b_s0}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {first gate of the WEN chain} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1000 0 0 {name=MPWN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l109 sig_type=std_logic lab=wen_b_s0}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l110 sig_type=std_logic lab=we_b}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l111 sig_type=std_logic lab=wen_b}
C {devices/lab_pin.sym} 1100 1000 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {first gate of the WEN chain} 1120 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1000 0 0 {name=MNWN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 970 0 1 {name=l113 sig_type=std_logic lab=wen_b}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l114 sig_type=std_logic lab=ce_b}
C {devices/lab_pin.sym} 1360 1030 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
T {first gate of the WEN chain} 1380 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MNWN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l117 sig_type=std_logic lab=wen_b}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l118 sig_type=std_logic lab=we_b}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
T {first gate of the WEN chain} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPWE1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l122 sig_type=std_logic lab=wen_b}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l123 sig_type=std_logic lab=wen_m}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {WEN buffer} 340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=MNWE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1170 0 1 {name=l125 sig_type=std_logic lab=wen_m}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l126 sig_type=std_logic lab=wen_b}
C {devices/lab_pin.sym} 580 1230 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l128 sig_type=std_logic lab=vss}
T {WEN buffer} 600 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1200 0 0 {name=MPWE2 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 1170 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l130 sig_type=std_logic lab=wen_m}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l131 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 840 1200 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {32 write-driver NMOS gates} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1200 0 0 {name=MNWE2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l133 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l134 sig_type=std_logic lab=wen_m}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l136 sig_type=std_logic lab=vss}
T {32 write-driver NMOS gates} 1120 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1200 0 0 {name=MPLN0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 1170 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l138 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1360 1230 0 1 {name=l139 sig_type=std_logic lab=open_b_s0}
C {devices/lab_pin.sym} 1360 1200 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {opens only after WLEN has fallen} 1380 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPLN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l141 sig_type=std_logic lab=open_b_s0}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l142 sig_type=std_logic lab=wlen}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l143 sig_type=std_logic lab=open_b}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {opens only after WLEN has fallen} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MNLN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l145 sig_type=std_logic lab=open_b}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l146 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l148 sig_type=std_logic lab=vss}
T {opens only after WLEN has fallen} 340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1400 0 0 {name=MNLN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1370 0 1 {name=l149 sig_type=std_logic lab=open_b}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l150 sig_type=std_logic lab=wlen}
C {devices/lab_pin.sym} 580 1430 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1400 0 1 {name=l152 sig_type=std_logic lab=vss}
T {opens only after WLEN has fallen} 600 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1400 0 0 {name=MPLO1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 1370 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l154 sig_type=std_logic lab=open_b}
C {devices/lab_pin.sym} 840 1430 0 1 {name=l155 sig_type=std_logic lab=open_m}
C {devices/lab_pin.sym} 840 1400 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {latch enable buffer} 860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1400 0 0 {name=MNLO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1370 0 1 {name=l157 sig_type=std_logic lab=open_m}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l158 sig_type=std_logic lab=open_b}
C {devices/lab_pin.sym} 1100 1430 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1400 0 1 {name=l160 sig_type=std_logic lab=vss}
T {latch enable buffer} 1120 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1400 0 0 {name=MPLO2 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 1370 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l162 sig_type=std_logic lab=open_m}
C {devices/lab_pin.sym} 1360 1430 0 1 {name=l163 sig_type=std_logic lab=lat_open}
C {devices/lab_pin.sym} 1360 1400 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {25 input latches} 1380 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MNLO2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l165 sig_type=std_logic lab=lat_open}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l166 sig_type=std_logic lab=open_m}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l168 sig_type=std_logic lab=vss}
T {25 input latches} 1640 1440 0 0 0.2 0.2 {}
