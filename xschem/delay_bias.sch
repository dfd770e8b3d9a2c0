v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local enable inverter} 85 -105 0 0 0.2 0.2 {}
T {local enable inverter} 85 55 0 0 0.2 0.2 {}
T {enable switch, small beside
the 26 kohm resistor} 685 -175 0 0 0.2 0.2 {}
T {sets the reference, about 105
kohm and 5.5 uA at tt, low
because the bias runs whenever
EN is high} 820 -80 0 0 0.2 0.2 {}
T {diode, 0.375 of a starve
device, so each stage mirrors
2.7 times the reference} 685 75 0 0 0.2 0.2 {}
T {holds nbias at vss with EN
low, starve devices off} 385 75 0 0 0.2 0.2 {}
T {ties pbias low, pull-ups
are not starved} 1085 75 0 0 0.2 0.2 {}
N -200 -240 1260 -240 {}
N -200 200 1260 200 {}
N 20 -110 20 -240 {}
N 20 -80 40 -80 {}
N 40 -80 40 -240 {}
N 20 110 20 200 {}
N 20 80 40 80 {}
N 40 80 40 200 {}
N 20 -50 20 50 {}
N -20 -80 -20 80 {}
N -200 0 -20 0 {}
N 20 0 240 0 {}
N 240 -150 240 100 {}
N 240 -150 580 -150 {}
N 240 100 280 100 {}
N 620 -180 620 -240 {}
N 620 -150 640 -150 {}
N 640 -150 640 -240 {}
N 620 -120 620 -70 {}
N 620 -10 620 70 {}
N 620 130 620 200 {}
N 620 100 640 100 {}
N 640 100 640 200 {}
N 580 100 580 40 {}
N 320 70 320 40 {}
N 320 40 620 40 {}
N 320 130 320 200 {}
N 320 100 340 100 {}
N 340 100 340 200 {}
N 620 20 1300 20 {}
N 1020 70 1020 50 {}
N 1020 50 1300 50 {}
N 1020 130 1020 200 {}
N 1020 100 1040 100 {}
N 1040 100 1040 200 {}
N 980 100 940 100 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} 1300 20 0 0 {name=p2 lab=nbias}
C {devices/opin.sym} 1300 50 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} -200 -240 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 200 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPENB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNENB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MPSW l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 620 -40 0 0 {name=RBIAS w=0.5e-6 l=36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNDIODE l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNTIE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 100 0 0 {name=l1 lab=vdd}
