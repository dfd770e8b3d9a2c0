v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=open}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPOPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=open}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=open_b}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {local open inverter} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNOPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=open_b}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=open}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {local open inverter} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNPASS l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=open}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=d}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vss}
T {input transmission gate} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MPPASS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l13 lab=d}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l14 lab=open_b}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l15 lab=m}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16 lab=vdd}
T {input transmission gate} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPFWD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l18 lab=m}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l19 lab=m_b}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l20 lab=vdd}
T {storage inverter} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNFWD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=m_b}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l22 lab=m}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vss}
T {storage inverter} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPFB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 lab=m_b}
C {devices/lab_pin.sym} 220 330 0 0 {name=l27 lab=fb_p}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vdd}
T {clocked keeper, minimum size} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MPFB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l29 lab=fb_p}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 lab=open}
C {devices/lab_pin.sym} 520 330 0 0 {name=l31 lab=m}
C {devices/lab_pin.sym} 520 300 0 0 {name=l32 lab=vdd}
T {feedback off while open} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNFB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=m}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=open_b}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=fb_n}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {feedback off while open} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MNFB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l37 lab=fb_n}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l38 lab=m_b}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l40 lab=vss}
T {clocked keeper, minimum size} 1140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPQ l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l42 lab=m_b}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l43 lab=q}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l44 lab=vdd}
T {drives four predecoder or write-driver gates} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MNQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l45 lab=q}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l46 lab=m_b}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l48 lab=vss}
T {drives four predecoder or write-driver gates} 1740 340 0 0 0.2 0.2 {}
