v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=pre_n}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPPREL l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=pre_n}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=bl}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {restores a full 30 fF swing in about 0.6 ns at ss, small because pre_n drives sixteen} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPPRER l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=pre_n}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=blb}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vdd}
T {mirror of MPPREL} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MPEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l9 lab=blb}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=pre_n}
C {devices/lab_pin.sym} 820 130 0 0 {name=l11 lab=bl}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vdd}
T {equalizer, small because the pull-ups set the level} 840 140 0 0 0.2 0.2 {}
