v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum width, L 1.5u keeps
the write trip above 100 mV
at sf beside the long access} -160 -100 0 0 0.2 0.2 {}
T {kept at 0.3/0.13u so the
read current is set by the
access device alone} -160 30 0 0 0.2 0.2 {}
T {matches MPUQ} 40 -70 0 0 0.2 0.2 {}
T {matches MPDQ} 40 50 0 0 0.2 0.2 {}
T {long device at the bitline:
minimum width, L 2.2u for
9 uA of read current at tt,
so a code step adds 50-100 mV} -640 -120 0 0 0.2 0.2 {}
T {short device at the node:
minimum size; its halo
threshold holds the standby
leak from the precharged
bitline to 0.4 nA at ff
(the long device alone
leaks 4.2 nA)} -640 30 0 0 0.2 0.2 {}
T {matches MPGQ, MPSQ} 460 -30 0 0 0.2 0.2 {}
N -600 -200 480 -200 {}
N -600 -140 480 -140 {}
N -600 140 480 140 {}
N -600 190 480 190 {}
N -440 -260 -440 200 {}
N 440 -260 440 200 {}
N -220 -90 -220 -140 {}
N -220 -60 -240 -60 {}
N -240 -60 -240 -140 {}
N 220 -90 220 -140 {}
N 220 -60 240 -60 {}
N 240 -60 240 -140 {}
N -220 90 -220 140 {}
N -220 60 -240 60 {}
N -240 60 -240 190 {}
N 220 90 220 140 {}
N 220 60 240 60 {}
N 240 60 240 190 {}
N -220 -30 -220 30 {}
N 220 -30 220 30 {}
N -180 -60 -180 60 {}
N 180 -60 180 60 {}
N -220 -10 180 -10 {}
N 220 10 -180 10 {}
N -260 0 -220 0 {}
N -430 0 -440 0 {}
N -370 0 -345 0 {}
N -345 0 -320 0 {}
N -400 -40 -400 -200 {}
N -290 -40 -290 -200 {}
N 260 0 220 0 {}
N 430 0 440 0 {}
N 370 0 345 0 {}
N 345 0 320 0 {}
N 400 -40 400 -200 {}
N 290 -40 290 -200 {}
N -400 0 -400 190 {}
N -290 0 -290 190 {}
N 400 0 400 190 {}
N 290 0 290 190 {}
C {devices/iopin.sym} -440 -260 3 0 {name=p1 lab=bl}
C {devices/iopin.sym} 440 -260 3 0 {name=p2 lab=blb}
C {devices/ipin.sym} -600 -200 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -600 250 0 1 {name=p4 lab=q}
C {devices/iopin.sym} -600 290 0 1 {name=p5 lab=qb}
C {devices/iopin.sym} -600 -140 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 140 0 1 {name=p7 lab=vssa}
C {devices/iopin.sym} -600 190 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 1 {name=MPUQ l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 1 {name=MPDQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPUQB l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MPDQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -20 3 1 {name=MPGQ l=2.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -290 -20 3 1 {name=MPSQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -20 1 0 {name=MPGQB l=2.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 290 -20 1 0 {name=MPSQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -345 0 3 0 {name=l3 lab=sq}
C {devices/lab_pin.sym} 345 0 3 0 {name=l4 lab=sqb}
C {devices/lab_pin.sym} -220 -10 0 0 {name=l1 lab=q}
C {devices/lab_pin.sym} 220 10 2 0 {name=l2 lab=qb}
