v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=vssa}
C {devices/iopin.sym} -300 -20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPUQ l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum width, L 0.4u raises the write trip and cuts standby leakage} 60 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=q}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MPDQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 x access width for read SNM, kept small for standby leakage} 60 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=q}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPUQB l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPUQ} 460 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=q}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l11 lab=qb}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MPDQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MPDQ} 460 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=qb}
C {devices/lab_pin.sym} 380 100 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 420 130 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=MPGQ l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.2 um leaks less than 0.15 um (narrow-width Vt drop) at the same drive} -240 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 70 0 0 {name=l17 lab=bl}
C {devices/lab_pin.sym} -320 100 0 0 {name=l18 lab=wl}
C {devices/lab_pin.sym} -280 130 0 0 {name=l19 lab=q}
C {devices/lab_pin.sym} -280 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MPGQB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MPGQ} 760 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 70 0 0 {name=l21 lab=blb}
C {devices/lab_pin.sym} 680 100 0 0 {name=l22 lab=wl}
C {devices/lab_pin.sym} 720 130 0 0 {name=l23 lab=qb}
C {devices/lab_pin.sym} 720 100 0 0 {name=l24 lab=vss}
