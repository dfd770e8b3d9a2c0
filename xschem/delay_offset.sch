v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stacks of two minimum-length devices, as in the
decoder's NAND2 and NOR2, so the chain's gate delay
follows the wordline path over the corners; three
stacks and an inverter put code 0 0.12 ns after
the selected wordline at tt} 85 -560 0 0 0.2 0.2 {}
T {the timed edge falls through
the NMOS stacks of stages 1
and 3 (0.3 um) and rises
through the PMOS stack of
stage 2 (0.15 um), so like the
wordline it waits on weak
PMOS: without it code 0 at fs
ends the wordline below 50%} 585 -600 0 0 0.2 0.2 {}
T {sized as a stage's output
inverter, since it drives
stage 1 and lane 0 of the
tap multiplexer as a
stage drives the next} 785 -225 0 0 0.2 0.2 {}
N -100 -300 900 -300 {}
N -100 300 900 300 {}
N 120 -230 120 -300 {}
N 120 -170 120 -150 {}
N 120 -90 120 0 {}
N 120 0 120 90 {}
N 120 150 120 170 {}
N 120 230 120 300 {}
N 120 -200 140 -200 {}
N 140 -200 140 -300 {}
N 120 -120 140 -120 {}
N 140 -120 140 -200 {}
N 120 120 140 120 {}
N 140 120 140 200 {}
N 120 200 140 200 {}
N 140 200 140 300 {}
N 80 -200 80 -120 {}
N 80 -120 80 0 {}
N 80 0 80 120 {}
N 80 120 80 200 {}
N -100 0 80 0 {}
N 320 -230 320 -300 {}
N 320 -170 320 -150 {}
N 320 -90 320 0 {}
N 320 0 320 90 {}
N 320 150 320 170 {}
N 320 230 320 300 {}
N 320 -200 340 -200 {}
N 340 -200 340 -300 {}
N 320 -120 340 -120 {}
N 340 -120 340 -200 {}
N 320 120 340 120 {}
N 340 120 340 200 {}
N 320 200 340 200 {}
N 340 200 340 300 {}
N 280 -200 280 -120 {}
N 280 -120 280 0 {}
N 280 0 280 120 {}
N 280 120 280 200 {}
N 120 0 280 0 {}
N 520 -230 520 -300 {}
N 520 -170 520 -150 {}
N 520 -90 520 0 {}
N 520 0 520 90 {}
N 520 150 520 170 {}
N 520 230 520 300 {}
N 520 -200 540 -200 {}
N 540 -200 540 -300 {}
N 520 -120 540 -120 {}
N 540 -120 540 -200 {}
N 520 120 540 120 {}
N 540 120 540 200 {}
N 520 200 540 200 {}
N 540 200 540 300 {}
N 480 -200 480 -120 {}
N 480 -120 480 0 {}
N 480 0 480 120 {}
N 480 120 480 200 {}
N 320 0 480 0 {}
N 720 -150 720 -300 {}
N 720 -120 740 -120 {}
N 740 -120 740 -300 {}
N 720 150 720 300 {}
N 720 120 740 120 {}
N 740 120 740 300 {}
N 720 -90 720 0 {}
N 720 0 720 90 {}
N 680 -120 680 0 {}
N 680 0 680 120 {}
N 520 0 680 0 {}
N 720 0 900 0 {}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 900 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -100 -300 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -100 300 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MPB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MNA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MNB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MPB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MNA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=MPOUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MNOUT l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
