v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 60 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 60 90 0 0 {name=p2 lab=open}
C {devices/opin.sym} 60 120 0 0 {name=p3 lab=q}
C {devices/iopin.sym} 60 150 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 60 180 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPOPB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l2 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 320 230 0 1 {name=l3 sig_type=std_logic lab=open_b}
C {devices/lab_pin.sym} 320 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {local open inverter} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MNOPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 170 0 1 {name=l5 sig_type=std_logic lab=open_b}
C {devices/lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 580 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {local open inverter} 600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=MNPASS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 1 {name=l9 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 800 200 0 0 {name=l10 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 840 230 0 1 {name=l11 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 840 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input transmission gate} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 200 0 0 {name=MPPASS l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l13 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l14 sig_type=std_logic lab=open_b}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l15 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {input transmission gate} 1120 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 200 0 0 {name=MPFWD l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l18 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l19 sig_type=std_logic lab=m_b}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {storage inverter} 1380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNFWD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l21 sig_type=std_logic lab=m_b}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l22 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {storage inverter} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPFB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l26 sig_type=std_logic lab=m_b}
C {devices/lab_pin.sym} 320 430 0 1 {name=l27 sig_type=std_logic lab=fb_p}
C {devices/lab_pin.sym} 320 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {clocked keeper, minimum size} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=MPFB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 1 {name=l29 sig_type=std_logic lab=fb_p}
C {devices/lab_pin.sym} 540 400 0 0 {name=l30 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 580 430 0 1 {name=l31 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 580 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {feedback off while open} 600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 0 0 {name=MNFB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 1 {name=l33 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 800 400 0 0 {name=l34 sig_type=std_logic lab=open_b}
C {devices/lab_pin.sym} 840 430 0 1 {name=l35 sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 840 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {feedback off while open} 860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=MNFB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l37 sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l38 sig_type=std_logic lab=m_b}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {clocked keeper, minimum size} 1120 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 400 0 0 {name=MPQ l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l42 sig_type=std_logic lab=m_b}
C {devices/lab_pin.sym} 1360 430 0 1 {name=l43 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1360 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {drives four predecoder or write-driver gates} 1380 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l45 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l46 sig_type=std_logic lab=m_b}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {drives four predecoder or write-driver gates} 1640 440 0 0 0.2 0.2 {}
