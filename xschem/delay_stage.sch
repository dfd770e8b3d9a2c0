v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unstarved reset of x
while rstart is low} 705 -245 0 0 0.2 0.2 {}
T {pull-up starve position,
on with pbias low} 365 -285 0 0 0.2 0.2 {}
T {holds x high before the
edge arrives} 365 -185 0 0 0.2 0.2 {}
T {input switch next to x,
narrow to load the stage
before it lightly} 365 -25 0 0 0.2 0.2 {}
T {blocks the pull-down
during reset} 365 75 0 0 0.2 0.2 {}
T {starve device at the foot:
its source stays at vss, so
firing does not pull nbias;
0.28/0.3 mirrors 1.24 times
the bias diode} 365 175 0 0 0.2 0.2 {}
T {threshold above
mid-supply so x travels
less} 985 -185 0 0 0.2 0.2 {}
T {small, every fF on x
adds to the step} 985 -25 0 0 0.2 0.2 {}
N -100 -340 1260 -340 {}
N -100 300 1260 300 {}
N 300 -290 300 -340 {}
N 300 -230 300 -190 {}
N 300 -130 300 -30 {}
N 300 30 300 70 {}
N 300 130 300 170 {}
N 300 230 300 300 {}
N 300 -260 320 -260 {}
N 300 -160 320 -160 {}
N 320 -160 320 -340 {}
N 300 0 320 0 {}
N 300 100 320 100 {}
N 300 200 320 200 {}
N 320 0 320 300 {}
N 300 -210 270 -210 {}
N 300 -80 270 -80 {}
N 300 50 270 50 {}
N 300 150 270 150 {}
N -100 -260 260 -260 {}
N -100 100 260 100 {}
N -100 200 260 200 {}
N -100 -60 200 -60 {}
N 200 -160 200 0 {}
N 200 -160 260 -160 {}
N 200 0 260 0 {}
N 640 -250 640 -340 {}
N 640 -220 660 -220 {}
N 660 -220 660 -340 {}
N 600 -220 570 -220 {}
N 640 -190 640 -80 {}
N 300 -80 880 -80 {}
N 920 -190 920 -340 {}
N 920 -160 940 -160 {}
N 940 -160 940 -340 {}
N 920 30 920 300 {}
N 920 0 940 0 {}
N 940 0 940 300 {}
N 880 -160 880 0 {}
N 920 -130 920 -30 {}
N 920 -80 1300 -80 {}
C {devices/ipin.sym} -100 -60 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1300 -80 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -100 100 0 0 {name=p3 lab=rstart}
C {devices/ipin.sym} -100 200 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} -100 -260 0 0 {name=p5 lab=pbias}
C {devices/iopin.sym} -100 -340 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -100 300 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -220 0 0 {name=MPRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -260 0 0 {name=MPTOP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -160 0 0 {name=MPIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MNIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 100 0 0 {name=MNRST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MNSTARVE l=0.3u w=0.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=MPOUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNOUT l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -210 0 0 {name=l1 lab=pull}
C {devices/lab_pin.sym} 270 -80 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} 270 50 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 270 150 0 0 {name=l4 lab=foot}
C {devices/lab_pin.sym} 570 -220 0 0 {name=l5 lab=rstart}
