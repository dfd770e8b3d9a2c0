v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sets the reference, 10 legs
of 21.5 um, about 90 kohm and
5.6 uA at tt; rppd rather than
rhigh, because its corners are
+-10% against +-25% and it is
nearly flat with temperature,
which keeps the ss step near
1.6 times the tt step} 685 -215 0 0 0.2 0.2 {}
T {diode, 0.225/0.3, so each
starve device (0.28/0.3)
mirrors 1.24 times the
reference} 685 55 0 0 0.2 0.2 {}
T {EN switch in the diode's
source: with EN low no current
flows and nbias rests at VDD,
so after EN it settles from
above in 1.4 ns at tt; wide
for a drop of a few mV} 685 175 0 0 0.2 0.2 {}
T {ties pbias low, pull-ups
are not starved} 1085 75 0 0 0.2 0.2 {}
N -200 -240 1260 -240 {}
N -200 300 1260 300 {}
N 620 -160 620 -240 {}
N 620 -100 620 70 {}
N 580 100 580 40 {}
N 580 40 620 40 {}
N 620 20 1300 20 {}
N 620 130 620 170 {}
N 620 230 620 300 {}
N 620 100 640 100 {}
N 640 100 640 300 {}
N 620 200 640 200 {}
N -200 200 580 200 {}
N 1020 70 1020 50 {}
N 1020 50 1300 50 {}
N 1020 130 1020 300 {}
N 1020 100 1040 100 {}
N 1040 100 1040 300 {}
N 980 100 940 100 {}
C {devices/ipin.sym} -200 200 0 0 {name=p1 lab=en}
C {devices/opin.sym} 1300 20 0 0 {name=p2 lab=nbias}
C {devices/opin.sym} 1300 50 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} -200 -240 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 300 0 1 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 620 -130 0 0 {name=RBIAS w=0.5e-6 l=21.5e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNDIODE l=0.3u w=0.225u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNSW l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNTIE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 100 0 0 {name=l1 lab=vdd}
