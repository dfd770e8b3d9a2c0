v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data inverter, minimum} 85 -85 0 0 0.2 0.2 {}
T {data inverter, twice the
NMOS} 85 -185 0 0 0.2 0.2 {}
T {pulls bl low to write 0, the
series pair well below the
write trip in 0.3 ns} 365 -85 0 0 0.2 0.2 {}
T {write enable, bl side} 365 35 0 0 0.2 0.2 {}
T {pulls blb low to write 1} 860 -85 0 0 0.2 0.2 {}
T {write enable, blb side} 860 35 0 0 0.2 0.2 {}
N -200 -240 100 -240 {}
N -200 160 840 160 {}
N 20 -190 20 -240 {}
N 20 -160 40 -160 {}
N 40 -160 40 -240 {}
N 20 -130 20 -90 {}
N 20 -30 20 160 {}
N 20 -60 40 -60 {}
N 40 -60 40 160 {}
N -20 -160 -20 -60 {}
N -200 -110 -20 -110 {}
N 20 -110 180 -110 {}
N 180 -110 180 -60 {}
N 180 -60 260 -60 {}
N -200 60 260 60 {}
N 300 -280 300 -90 {}
N 300 -30 300 30 {}
N 300 90 300 160 {}
N 300 -60 320 -60 {}
N 300 60 320 60 {}
N 320 -60 320 160 {}
N 300 0 260 0 {}
N 700 -280 700 -90 {}
N 700 -30 700 30 {}
N 700 90 700 160 {}
N 700 -60 680 -60 {}
N 700 60 680 60 {}
N 680 -60 680 160 {}
N 700 0 740 0 {}
N 740 -60 780 -60 {}
N 740 60 780 60 {}
C {devices/iopin.sym} 300 -280 3 0 {name=p1 lab=bl}
C {devices/iopin.sym} 700 -280 3 0 {name=p2 lab=blb}
C {devices/ipin.sym} -200 -110 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=wen}
C {devices/iopin.sym} -200 -240 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 160 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MNDINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPDINV l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -60 0 0 {name=MNBLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=MNBLE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -60 0 1 {name=MNBLBD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 1 {name=MNBLBE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 0 0 0 {name=l1 lab=bl_mid}
C {devices/lab_pin.sym} 740 0 2 0 {name=l2 lab=blb_mid}
C {devices/lab_pin.sym} 780 -60 2 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 780 60 2 0 {name=l4 lab=wen}
