v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isolation, on until sae,
passes the bitline level to
the drain; small, it loads
sae} -560 -235 0 0 0.2 0.2 {}
T {isolation, mirror
of MPISOL} 345 -225 0 0 0.2 0.2 {}
T {input pair, 0.7 um2 for
about 8 mV offset sigma, two
fingers for the common
centroid; its gate loads the
bitline} -560 20 0 0 0.2 0.2 {}
T {input pair, mirror
of MNINL} 200 40 0 0 0.2 0.2 {}
T {latch load, long to cut its
share of the offset, two
fingers for the common
centroid} -560 -130 0 0 0.2 0.2 {}
T {latch load, mirror
of MPLDL} 200 -140 0 0 0.2 0.2 {}
T {tail, resolves the latch in
about 200 ps at tt; narrow
because sixteen of them load
sae and read energy} 65 215 0 0 0.2 0.2 {}
T {skewed detector,
threshold below
vdd/2 so the
common-mode dip does
not trip it} 645 75 0 0 0.2 0.2 {}
T {skewed detector
pull-up, minimum} 645 -125 0 0 0.2 0.2 {}
T {reset gate, only while sae is
high} 985 35 0 0 0.2 0.2 {}
T {reset when the bl side fell,
so the cell held 0} 985 135 0 0 0.2 0.2 {}
T {reset gate
pull-up, minimum
on sae} 985 -225 0 0 0.2 0.2 {}
T {reset gate pull-up} 1305 -225 0 0 0.2 0.2 {}
T {detector, mirror of
MNSENL} 1545 75 0 0 0.2 0.2 {}
T {detector, mirror of
MPSENL} 1545 -125 0 0 0.2 0.2 {}
T {set gate, only while sae is
high} 1885 35 0 0 0.2 0.2 {}
T {set when the blb side fell, so
the cell held 1} 1885 135 0 0 0.2 0.2 {}
T {set gate pull-up,
minimum on sae} 1885 -225 0 0 0.2 0.2 {}
T {set gate pull-up} 2205 -225 0 0 0.2 0.2 {}
T {output latch nand,
narrow for read energy} 2445 200 0 0 0.2 0.2 {}
T {output latch nand,
narrow for read energy} 3005 200 0 0 0.2 0.2 {}
T {output buffer into
a 10 fF load} 3505 75 0 0 0.2 0.2 {}
T {output buffer,
twice the NMOS for
equal edges} 3505 -125 0 0 0.2 0.2 {}
N -600 -340 3580 -340 {}
N -600 340 3580 340 {}
N -280 -440 -280 -230 {}
N 280 -440 280 -230 {}
N -280 -200 -300 -200 {}
N -300 -200 -300 -340 {}
N 280 -200 300 -200 {}
N 300 -200 300 -340 {}
N -240 -200 -200 -200 {}
N 240 -200 200 -200 {}
N -280 -170 -280 -60 {}
N -280 -60 -120 -60 {}
N 280 -170 280 -60 {}
N 280 -60 120 -60 {}
N -120 -150 -120 -340 {}
N 120 -150 120 -340 {}
N -120 -120 -140 -120 {}
N -140 -120 -140 -340 {}
N 120 -120 140 -120 {}
N 140 -120 140 -340 {}
N -120 60 -140 60 {}
N -140 60 -140 340 {}
N 120 60 140 60 {}
N 140 60 140 340 {}
N -120 -90 -120 30 {}
N 120 -90 120 30 {}
N -80 -120 -80 60 {}
N 80 -120 80 60 {}
N -120 -40 80 -40 {}
N 120 -20 -80 -20 {}
N -120 90 -120 140 {}
N -120 140 120 140 {}
N 120 140 120 90 {}
N 0 210 0 140 {}
N 0 270 0 340 {}
N 0 240 20 240 {}
N 20 240 20 340 {}
N -600 240 -40 240 {}
N 580 -130 580 -340 {}
N 580 -100 600 -100 {}
N 600 -100 600 -340 {}
N 580 130 580 340 {}
N 580 100 600 100 {}
N 600 100 600 340 {}
N 540 -100 540 100 {}
N 580 -70 580 70 {}
N 540 0 500 0 {}
N 580 0 760 0 {}
N 760 0 760 160 {}
N 760 160 880 160 {}
N 700 0 700 40 {}
N 920 -230 920 -340 {}
N 920 -200 940 -200 {}
N 940 -200 940 -340 {}
N 920 -170 920 -120 {}
N 1240 -230 1240 -340 {}
N 1240 -200 1260 -200 {}
N 1260 -200 1260 -340 {}
N 1240 -170 1240 -120 {}
N 920 -120 1240 -120 {}
N 920 30 920 -120 {}
N 920 90 920 130 {}
N 920 190 920 340 {}
N 920 60 940 60 {}
N 920 160 940 160 {}
N 940 60 940 340 {}
N 840 -240 840 60 {}
N 840 60 880 60 {}
N 880 -200 840 -200 {}
N 1200 -200 1180 -200 {}
N 1240 -120 1300 -120 {}
N 1480 -130 1480 -340 {}
N 1480 -100 1500 -100 {}
N 1500 -100 1500 -340 {}
N 1480 130 1480 340 {}
N 1480 100 1500 100 {}
N 1500 100 1500 340 {}
N 1440 -100 1440 100 {}
N 1480 -70 1480 70 {}
N 1440 0 1400 0 {}
N 1480 0 1660 0 {}
N 1660 0 1660 160 {}
N 1660 160 1780 160 {}
N 1600 0 1600 40 {}
N 1820 -230 1820 -340 {}
N 1820 -200 1840 -200 {}
N 1840 -200 1840 -340 {}
N 1820 -170 1820 -120 {}
N 2140 -230 2140 -340 {}
N 2140 -200 2160 -200 {}
N 2160 -200 2160 -340 {}
N 2140 -170 2140 -120 {}
N 1820 -120 2140 -120 {}
N 1820 30 1820 -120 {}
N 1820 90 1820 130 {}
N 1820 190 1820 340 {}
N 1820 60 1840 60 {}
N 1820 160 1840 160 {}
N 1840 60 1840 340 {}
N 1740 -240 1740 60 {}
N 1740 60 1780 60 {}
N 1780 -200 1740 -200 {}
N 2100 -200 2080 -200 {}
N 2140 -120 2300 -120 {}
N 2380 -230 2380 -340 {}
N 2380 -200 2400 -200 {}
N 2400 -200 2400 -340 {}
N 2380 -170 2380 -120 {}
N 2700 -230 2700 -340 {}
N 2700 -200 2720 -200 {}
N 2720 -200 2720 -340 {}
N 2700 -170 2700 -120 {}
N 2380 -120 2700 -120 {}
N 2380 30 2380 -120 {}
N 2380 90 2380 130 {}
N 2380 190 2380 340 {}
N 2380 60 2400 60 {}
N 2380 160 2400 160 {}
N 2400 60 2400 340 {}
N 2300 -240 2300 60 {}
N 2300 60 2340 60 {}
N 2340 -200 2300 -200 {}
N 2340 160 2300 160 {}
N 2660 -200 2640 -200 {}
N 2700 -120 2780 -120 {}
N 2780 -120 2780 160 {}
N 2780 160 2900 160 {}
N 2780 0 2740 0 {}
N 2940 -230 2940 -340 {}
N 2940 -200 2960 -200 {}
N 2960 -200 2960 -340 {}
N 2940 -170 2940 -120 {}
N 3260 -230 3260 -340 {}
N 3260 -200 3280 -200 {}
N 3280 -200 3280 -340 {}
N 3260 -170 3260 -120 {}
N 2940 -120 3260 -120 {}
N 2940 30 2940 -120 {}
N 2940 90 2940 130 {}
N 2940 190 2940 340 {}
N 2940 60 2960 60 {}
N 2940 160 2960 160 {}
N 2960 60 2960 340 {}
N 2860 -240 2860 60 {}
N 2860 60 2900 60 {}
N 2900 -200 2860 -200 {}
N 3220 -200 3200 -200 {}
N 3260 -120 3340 -120 {}
N 3340 -120 3340 0 {}
N 3340 0 3400 0 {}
N 3340 60 3340 0 {}
N 3440 -130 3440 -340 {}
N 3440 -100 3460 -100 {}
N 3460 -100 3460 -340 {}
N 3440 130 3440 340 {}
N 3440 100 3460 100 {}
N 3460 100 3460 340 {}
N 3400 -100 3400 100 {}
N 3440 -70 3440 70 {}
N 3440 0 3620 0 {}
C {devices/iopin.sym} -280 -440 3 0 {name=p1 lab=bl}
C {devices/iopin.sym} 280 -440 3 0 {name=p2 lab=blb}
C {devices/ipin.sym} -600 240 0 0 {name=p3 lab=sae}
C {devices/opin.sym} 3620 0 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -600 -340 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 340 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -200 0 1 {name=MPISOL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 0 {name=MPISOR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 1 {name=MNINL l=0.25u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MNINR l=0.25u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -120 0 1 {name=MPLDL l=0.2u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MPLDR l=0.2u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 240 0 0 {name=MNTAIL l=0.13u w=0.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 0 0 {name=MNSENL l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 0 {name=MPSENL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 100 0 0 {name=MNSENR l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -100 0 0 {name=MPSENR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=MNSETA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=MNSETB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPSETA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -200 0 0 {name=MPSETB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MNRSTA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MNRSTB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPRSTA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -200 0 0 {name=MPRSTB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 60 0 0 {name=MNQA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 160 0 0 {name=MNQB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -200 0 0 {name=MPQA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -200 0 0 {name=MPQB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 60 0 0 {name=MNQNA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 160 0 0 {name=MNQNB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -200 0 0 {name=MPQNA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -200 0 0 {name=MPQNB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 100 0 0 {name=MNOUT l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 -100 0 0 {name=MPOUT l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -200 -200 2 0 {name=l1 lab=sae}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l2 lab=sae}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l3 lab=sa}
C {devices/lab_pin.sym} 120 -20 2 0 {name=l4 lab=sab}
C {devices/lab_pin.sym} 120 140 2 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=sa}
C {devices/lab_pin.sym} 700 40 0 0 {name=l7 lab=fall_l}
C {devices/lab_pin.sym} 840 -240 0 0 {name=l8 lab=sae}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l9 lab=fall_l}
C {devices/lab_pin.sym} 1300 -120 2 0 {name=l10 lab=reset_n}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l11 lab=sab}
C {devices/lab_pin.sym} 1600 40 0 0 {name=l12 lab=fall_r}
C {devices/lab_pin.sym} 1740 -240 0 0 {name=l13 lab=sae}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l14 lab=fall_r}
C {devices/lab_pin.sym} 2300 -240 0 0 {name=l15 lab=set_n}
C {devices/lab_pin.sym} 2300 160 0 0 {name=l16 lab=hold_qn}
C {devices/lab_pin.sym} 2640 -200 0 0 {name=l17 lab=hold_qn}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l18 lab=hold_q}
C {devices/lab_pin.sym} 2860 -240 0 0 {name=l19 lab=reset_n}
C {devices/lab_pin.sym} 3200 -200 0 0 {name=l20 lab=hold_q}
C {devices/lab_pin.sym} 3340 60 0 0 {name=l21 lab=hold_qn}
