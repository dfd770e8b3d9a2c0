v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drives PRE_N and both
NOR2 gates} 285 40 0 0 0.2 0.2 {}
T {24 um of precharge
PMOS gate} 885 -140 0 0 0.2 0.2 {}
T {three in series, sized
up} 285 895 0 0 0.2 0.2 {}
T {seven stage resets,
tap 0 and the SAE
gate} 1085 760 0 0 0.2 0.2 {}
T {drives the SAE inverter} 1585 940 0 0 0.2 0.2 {}
T {16 sense-amplifier
SAE inputs, about 75
fF} 2185 760 0 0 0.2 0.2 {}
T {local inverter} 285 1660 0 0 0.2 0.2 {}
T {first gate of the WEN
chain} 685 1635 0 0 0.2 0.2 {}
T {WEN buffer} 1285 1660 0 0 0.2 0.2 {}
T {32 write-driver NMOS
gates} 1585 1660 0 0 0.2 0.2 {}
T {drives the 16 wordline
drivers' enables, two
gates from CLK} 385 2535 0 0 0.2 0.2 {}
T {opens only after WLEN
has fallen} 1185 2535 0 0 0.2 0.2 {}
T {the selected tap, not SAE,
ends the wordline, so it falls
with SAE (51 ps after at tt)} 665 2855 0 0 0.2 0.2 {}
T {latch enable buffer} 1785 2560 0 0 0.2 0.2 {}
T {9 input latches and
the data-latch gate} 2085 2560 0 0 0.2 0.2 {}
N -200 -340 1120 -340 {}
N -200 340 1120 340 {}
N 220 -230 220 -340 {}
N 220 -200 240 -200 {}
N 240 -200 240 -340 {}
N 540 -230 540 -340 {}
N 540 -200 560 -200 {}
N 560 -200 560 -340 {}
N 220 190 220 340 {}
N 220 60 240 60 {}
N 220 160 240 160 {}
N 240 60 240 340 {}
N 220 -170 220 -120 {}
N 540 -170 540 -120 {}
N 220 -120 540 -120 {}
N 220 30 220 -120 {}
N 220 90 220 130 {}
N 140 -200 140 60 {}
N 140 60 180 60 {}
N 180 -200 140 -200 {}
N -200 -40 140 -40 {}
N -200 160 180 160 {}
N 500 -200 460 -200 {}
N 540 -120 700 -120 {}
N 700 -120 700 0 {}
N 700 0 780 0 {}
N 620 -120 620 -60 {}
N 820 -130 820 -340 {}
N 820 -100 840 -100 {}
N 840 -100 840 -340 {}
N 820 130 820 340 {}
N 820 100 840 100 {}
N 840 100 840 340 {}
N 780 -100 780 100 {}
N 820 -70 820 70 {}
N 820 0 1160 0 {}
N -200 560 2400 560 {}
N -200 1240 2400 1240 {}
N 220 710 220 560 {}
N 220 740 240 740 {}
N 240 740 240 560 {}
N 480 710 480 560 {}
N 480 740 500 740 {}
N 500 740 500 560 {}
N 740 710 740 560 {}
N 740 740 760 740 {}
N 760 740 760 560 {}
N 220 1150 220 1240 {}
N 220 920 240 920 {}
N 220 1020 240 1020 {}
N 220 1120 240 1120 {}
N 240 920 240 1240 {}
N 220 770 220 800 {}
N 180 740 140 740 {}
N 480 770 480 800 {}
N 440 740 400 740 {}
N 740 770 740 800 {}
N 700 740 660 740 {}
N 180 920 140 920 {}
N 180 1020 140 1020 {}
N 180 1120 140 1120 {}
N 220 800 740 800 {}
N 220 890 220 800 {}
N 220 950 220 990 {}
N 220 1050 220 1090 {}
N 740 800 900 800 {}
N 900 800 900 900 {}
N 900 900 980 900 {}
N 1020 770 1020 560 {}
N 1020 800 1040 800 {}
N 1040 800 1040 560 {}
N 1020 1030 1020 1240 {}
N 1020 1000 1040 1000 {}
N 1040 1000 1040 1240 {}
N 980 800 980 1000 {}
N 1020 830 1020 970 {}
N 1020 900 1380 900 {}
N 1380 900 1380 1060 {}
N 1380 1060 1480 1060 {}
N 1300 900 1300 1140 {}
N 1300 1140 1340 1140 {}
N 1520 670 1520 560 {}
N 1520 700 1540 700 {}
N 1540 700 1540 560 {}
N 1840 670 1840 560 {}
N 1840 700 1860 700 {}
N 1860 700 1860 560 {}
N 1520 1090 1520 1240 {}
N 1520 960 1540 960 {}
N 1520 1060 1540 1060 {}
N 1540 960 1540 1240 {}
N 1520 730 1520 780 {}
N 1840 730 1840 780 {}
N 1520 780 1840 780 {}
N 1520 930 1520 780 {}
N 1520 990 1520 1030 {}
N 1440 660 1440 960 {}
N 1440 960 1480 960 {}
N 1480 700 1440 700 {}
N 1800 700 1780 700 {}
N 1840 780 2000 780 {}
N 2000 780 2000 900 {}
N 2000 900 2080 900 {}
N 2120 770 2120 560 {}
N 2120 800 2140 800 {}
N 2140 800 2140 560 {}
N 2120 1030 2120 1240 {}
N 2120 1000 2140 1000 {}
N 2140 1000 2140 1240 {}
N 2080 800 2080 1000 {}
N 2120 830 2120 970 {}
N 2120 900 2440 900 {}
N -200 1460 1800 1460 {}
N -200 2140 1800 2140 {}
N 220 1670 220 1460 {}
N 220 1700 240 1700 {}
N 240 1700 240 1460 {}
N 220 1930 220 2140 {}
N 220 1900 240 1900 {}
N 240 1900 240 2140 {}
N 180 1700 180 1900 {}
N 220 1730 220 1870 {}
N -200 1800 180 1800 {}
N 220 1800 400 1800 {}
N 400 1800 400 1760 {}
N 400 1760 550 1760 {}
N 300 1800 300 1840 {}
N 620 1630 620 1460 {}
N 620 1920 620 2140 {}
N 620 1890 640 1890 {}
N 640 1890 640 2140 {}
N 940 1920 940 2140 {}
N 940 1890 960 1890 {}
N 960 1890 960 2140 {}
N 620 1660 640 1660 {}
N 620 1760 640 1760 {}
N 640 1760 640 1460 {}
N 620 1690 620 1730 {}
N 620 1790 620 1820 {}
N 620 1860 620 1820 {}
N 620 1820 940 1820 {}
N 940 1820 940 1860 {}
N 520 1660 580 1660 {}
N 520 1660 520 1890 {}
N 520 1890 580 1890 {}
N 550 1760 580 1760 {}
N 550 1760 550 1940 {}
N 550 1940 860 1940 {}
N 860 1940 860 1890 {}
N 860 1890 900 1890 {}
N 480 1660 520 1660 {}
N 940 1820 1180 1820 {}
N 1220 1670 1220 1460 {}
N 1220 1700 1240 1700 {}
N 1240 1700 1240 1460 {}
N 1220 1930 1220 2140 {}
N 1220 1900 1240 1900 {}
N 1240 1900 1240 2140 {}
N 1180 1700 1180 1900 {}
N 1220 1730 1220 1870 {}
N 1220 1800 1480 1800 {}
N 1520 1670 1520 1460 {}
N 1520 1700 1540 1700 {}
N 1540 1700 1540 1460 {}
N 1520 1930 1520 2140 {}
N 1520 1900 1540 1900 {}
N 1540 1900 1540 2140 {}
N 1480 1700 1480 1900 {}
N 1520 1730 1520 1870 {}
N 1520 1800 1840 1800 {}
N -200 2360 2300 2360 {}
N -200 3040 2300 3040 {}
N 320 2530 320 2360 {}
N 320 2820 320 3040 {}
N 320 2790 340 2790 {}
N 340 2790 340 3040 {}
N 640 2820 640 3040 {}
N 640 2790 660 2790 {}
N 660 2790 660 3040 {}
N 320 2560 340 2560 {}
N 320 2660 340 2660 {}
N 340 2660 340 2360 {}
N 320 2590 320 2630 {}
N 320 2690 320 2720 {}
N 320 2760 320 2720 {}
N 320 2720 640 2720 {}
N 640 2720 640 2760 {}
N 220 2560 280 2560 {}
N 220 2560 220 2790 {}
N 220 2790 280 2790 {}
N 250 2660 280 2660 {}
N 250 2660 250 2840 {}
N 250 2840 560 2840 {}
N 560 2840 560 2790 {}
N 560 2790 600 2790 {}
N 180 2560 220 2560 {}
N 180 2660 250 2660 {}
N 640 2720 900 2720 {}
N 900 2720 900 2660 {}
N 900 2660 1050 2660 {}
N 800 2720 800 2960 {}
N 800 2960 840 2960 {}
N 1120 2530 1120 2360 {}
N 1120 2820 1120 3040 {}
N 1120 2790 1140 2790 {}
N 1140 2790 1140 3040 {}
N 1440 2820 1440 3040 {}
N 1440 2790 1460 2790 {}
N 1460 2790 1460 3040 {}
N 1120 2560 1140 2560 {}
N 1120 2660 1140 2660 {}
N 1140 2660 1140 2360 {}
N 1120 2590 1120 2630 {}
N 1120 2690 1120 2720 {}
N 1120 2760 1120 2720 {}
N 1120 2720 1440 2720 {}
N 1440 2720 1440 2760 {}
N 1020 2560 1080 2560 {}
N 1020 2560 1020 2790 {}
N 1020 2790 1080 2790 {}
N 1050 2660 1080 2660 {}
N 1050 2660 1050 2840 {}
N 1050 2840 1360 2840 {}
N 1360 2840 1360 2790 {}
N 1360 2790 1400 2790 {}
N 980 2560 1020 2560 {}
N 1440 2720 1680 2720 {}
N 1720 2570 1720 2360 {}
N 1720 2600 1740 2600 {}
N 1740 2600 1740 2360 {}
N 1720 2830 1720 3040 {}
N 1720 2800 1740 2800 {}
N 1740 2800 1740 3040 {}
N 1680 2600 1680 2800 {}
N 1720 2630 1720 2770 {}
N 1720 2700 1980 2700 {}
N 2020 2570 2020 2360 {}
N 2020 2600 2040 2600 {}
N 2040 2600 2040 2360 {}
N 2020 2830 2020 3040 {}
N 2020 2800 2040 2800 {}
N 2040 2800 2040 3040 {}
N 1980 2600 1980 2800 {}
N 2020 2630 2020 2770 {}
N 2020 2700 2340 2700 {}
C {devices/ipin.sym} -200 -40 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 160 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -200 1800 0 0 {name=p3 lab=we}
C {devices/ipin.sym} -200 700 0 0 {name=p4 lab=tap}
C {devices/opin.sym} 1160 0 0 0 {name=p5 lab=pre_n}
C {devices/opin.sym} 840 2960 0 0 {name=p6 lab=wlen}
C {devices/opin.sym} 1840 1800 0 0 {name=p7 lab=wen}
C {devices/opin.sym} 1340 1140 0 0 {name=p8 lab=rstart}
C {devices/opin.sym} 2440 900 0 0 {name=p9 lab=sae}
C {devices/opin.sym} 2340 2700 0 0 {name=p10 lab=lat_open}
C {devices/iopin.sym} -200 -340 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 340 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MPWEB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MNWEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPCE0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MPCE1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNCE0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MNCE1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPPRE l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNPRE l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 740 0 0 {name=MPRS0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 740 0 0 {name=MPRS1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 740 0 0 {name=MPRS2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 920 0 0 {name=MNRS0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1020 0 0 {name=MNRS1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1120 0 0 {name=MNRS2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPRS l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MNRS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=MPSA0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 700 0 0 {name=MPSA1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 960 0 0 {name=MNSA0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1060 0 0 {name=MNSA1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MPSAE l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MNSAE l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2560 0 0 {name=MPWL0 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2660 0 0 {name=MPWL1 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2790 0 0 {name=MNWL0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2790 0 0 {name=MNWL1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1660 0 0 {name=MPWN0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1760 0 0 {name=MPWN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1890 0 0 {name=MNWN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1890 0 0 {name=MNWN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1700 0 0 {name=MPWE1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MNWE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1700 0 0 {name=MPWE2 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=MNWE2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2560 0 0 {name=MPLN0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2660 0 0 {name=MPLN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2790 0 0 {name=MNLN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 2790 0 0 {name=MNLN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2600 0 0 {name=MPLO1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2800 0 0 {name=MNLO1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2600 0 0 {name=MPLO2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2800 0 0 {name=MNLO2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l2 lab=ce_b}
C {devices/lab_pin.sym} -200 560 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -200 1240 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 140 740 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 400 740 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 660 740 0 0 {name=l7 lab=we_b}
C {devices/lab_pin.sym} 140 920 0 0 {name=l8 lab=clk}
C {devices/lab_pin.sym} 140 1020 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 140 1120 0 0 {name=l10 lab=we_b}
C {devices/lab_pin.sym} 1440 660 0 0 {name=l11 lab=tap}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l12 lab=rstart}
C {devices/lab_pin.sym} -200 1460 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -200 2140 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 300 1840 0 0 {name=l15 lab=we_b}
C {devices/lab_pin.sym} 480 1660 0 0 {name=l16 lab=ce_b}
C {devices/lab_pin.sym} -200 2360 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -200 3040 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 180 2560 0 0 {name=l19 lab=ce_b}
C {devices/lab_pin.sym} 180 2660 0 0 {name=l20 lab=tap}
C {devices/lab_pin.sym} 980 2560 0 0 {name=l21 lab=clk}
