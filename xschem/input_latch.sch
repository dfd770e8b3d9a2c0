v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local open inverter} 85 55 0 0 0.2 0.2 {}
T {local open inverter} 85 175 0 0 0.2 0.2 {}
T {input transmission gate} 280 150 0 0 0.2 0.2 {}
T {input transmission gate} 280 -170 0 0 0.2 0.2 {}
T {storage inverter} 885 -125 0 0 0.2 0.2 {}
T {storage inverter} 885 75 0 0 0.2 0.2 {}
T {clocked keeper,
minimum size} 605 -255 0 0 0.2 0.2 {}
T {feedback off while
open} 605 -155 0 0 0.2 0.2 {}
T {feedback off while
open} 605 105 0 0 0.2 0.2 {}
T {clocked keeper,
minimum size} 605 205 0 0 0.2 0.2 {}
T {drives four predecoder
or write-driver gates} 1185 -125 0 0 0.2 0.2 {}
T {drives four predecoder
or write-driver gates} 1185 75 0 0 0.2 0.2 {}
N -200 -320 1300 -320 {}
N -200 320 1300 320 {}
N 20 50 20 -320 {}
N 20 80 40 80 {}
N 40 80 40 -320 {}
N 20 230 20 320 {}
N 20 200 40 200 {}
N 40 200 40 320 {}
N -20 80 -20 200 {}
N 20 110 20 170 {}
N -200 140 -20 140 {}
N 20 140 60 140 {}
N 220 -120 120 -120 {}
N 120 -120 120 120 {}
N 120 120 220 120 {}
N 280 -120 380 -120 {}
N 380 -120 380 120 {}
N 380 120 280 120 {}
N 80 0 120 0 {}
N 250 -120 250 -320 {}
N 250 120 250 320 {}
N 250 -80 250 -50 {}
N 250 -50 190 -50 {}
N 250 80 250 50 {}
N 250 50 190 50 {}
N 540 -260 540 -320 {}
N 540 -200 540 -160 {}
N 540 -100 540 100 {}
N 540 160 540 200 {}
N 540 260 540 320 {}
N 540 -230 560 -230 {}
N 540 -130 560 -130 {}
N 560 -130 560 -320 {}
N 540 130 560 130 {}
N 540 230 560 230 {}
N 560 130 560 320 {}
N 500 -230 460 -230 {}
N 500 -130 460 -130 {}
N 500 130 460 130 {}
N 500 230 460 230 {}
N 380 0 540 0 {}
N 540 0 780 0 {}
N 660 0 660 40 {}
N 820 -130 820 -320 {}
N 820 -100 840 -100 {}
N 840 -100 840 -320 {}
N 820 130 820 320 {}
N 820 100 840 100 {}
N 840 100 840 320 {}
N 780 -100 780 100 {}
N 820 -70 820 70 {}
N 1120 -130 1120 -320 {}
N 1120 -100 1140 -100 {}
N 1140 -100 1140 -320 {}
N 1120 130 1120 320 {}
N 1120 100 1140 100 {}
N 1140 100 1140 320 {}
N 1080 -100 1080 100 {}
N 1120 -70 1120 70 {}
N 820 0 1080 0 {}
N 960 0 960 40 {}
N 1120 0 1340 0 {}
C {devices/ipin.sym} 80 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 140 0 0 {name=p2 lab=open}
C {devices/opin.sym} 1340 0 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -200 -320 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 320 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MPOPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNOPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 1 0 {name=MNPASS l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -100 3 0 {name=MPPASS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPFWD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNFWD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -230 0 0 {name=MPFB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -130 0 0 {name=MPFB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 130 0 0 {name=MNFB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 230 0 0 {name=MNFB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPQ l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 140 2 0 {name=l1 lab=open_b}
C {devices/lab_pin.sym} 190 -50 0 0 {name=l2 lab=open_b}
C {devices/lab_pin.sym} 190 50 0 0 {name=l3 lab=open}
C {devices/lab_pin.sym} 460 -230 0 0 {name=l4 lab=m_b}
C {devices/lab_pin.sym} 460 -130 0 0 {name=l5 lab=open}
C {devices/lab_pin.sym} 460 130 0 0 {name=l6 lab=open_b}
C {devices/lab_pin.sym} 460 230 0 0 {name=l7 lab=m_b}
C {devices/lab_pin.sym} 660 40 0 0 {name=l8 lab=m}
C {devices/lab_pin.sym} 960 40 0 0 {name=l9 lab=m_b}
