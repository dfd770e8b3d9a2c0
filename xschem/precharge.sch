v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {restores a full 30 fF swing in
about 0.6 ns at ss, small
because pre_n drives sixteen} -200 -100 0 0 0.2 0.2 {}
T {mirror of MPPREL} 465 -85 0 0 0.2 0.2 {}
T {equalizer, small because the
pull-ups set the level} 300 120 0 0 0.2 0.2 {}
N -300 -160 520 -160 {}
N 100 -90 100 -160 {}
N 400 -90 400 -160 {}
N 100 -60 80 -60 {}
N 80 -60 80 -160 {}
N 400 -60 420 -60 {}
N 420 -60 420 -160 {}
N 100 -30 100 220 {}
N 400 -30 400 220 {}
N -300 0 360 0 {}
N 140 -60 140 0 {}
N 360 -60 360 0 {}
N 250 40 250 0 {}
N 220 80 100 80 {}
N 280 80 400 80 {}
N 250 80 250 110 {}
C {devices/iopin.sym} 100 220 1 0 {name=p1 lab=bl}
C {devices/iopin.sym} 400 220 1 0 {name=p2 lab=blb}
C {devices/ipin.sym} -300 0 0 0 {name=p3 lab=pre_n}
C {devices/iopin.sym} -300 -160 0 1 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 1 {name=MPPREL l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -60 0 0 {name=MPPRER l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 60 1 0 {name=MPEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 250 110 0 0 {name=l1 lab=vdd}
