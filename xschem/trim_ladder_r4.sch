# Written by xschem/trim_ladder.tcl; do not edit.
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 0 {name=p0 lab=P}
C {iopin.sym} -700 -160 0 0 {name=p1 lab=N}
C {iopin.sym} -700 -120 0 0 {name=p2 lab=VDD}
C {iopin.sym} -700 -80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -700 -40 0 0 {name=p4 lab=TRIM[9:0]}
T {trim_ladder_r4: ten binary rppd segments, LSB 195.5 ohm. A high bit closes its gate and shorts its segment.} -700 -320 0 0 0.4 0.4 {}
N 0 0 0 -20 {}
C {lab_pin.sym} 0 -20 0 1 {name=l7 lab=P}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R9 w=1u l=389.33u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 0 0 120 {}
N 0 180 0 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 150 0 0 {name=MN9 w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 120 -280 50 {}
N -280 50 0 50 {}
N -280 180 -280 250 {}
N -280 250 0 250 {}
N -280 150 -240 150 {}
N -240 150 -240 200 {}
N -240 200 -240 220 {}
C {lab_pin.sym} -240 220 0 1 {name=l19 lab=VSS}
N -320 150 -340 150 {}
C {lab_pin.sym} -340 150 0 0 {name=l21 lab=TRIM[9]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 2 0 {name=MP9 w=60u l=0.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 120 280 50 {}
N 280 50 0 50 {}
N 280 180 280 250 {}
N 280 250 0 250 {}
N 280 150 250 150 {}
N 250 150 250 50 {}
N 320 150 340 150 {}
C {lab_pin.sym} 340 150 0 1 {name=l30 lab=tb9}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=MI9p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MI9n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 80 780 220 {}
N 820 110 820 190 {}
N 780 150 760 150 {}
C {lab_pin.sym} 760 150 0 0 {name=l36 lab=TRIM[9]}
N 820 150 840 150 {}
C {lab_pin.sym} 840 150 0 1 {name=l38 lab=tb9}
N 820 50 820 30 {}
C {lab_pin.sym} 820 30 0 1 {name=l40 lab=VDD}
N 820 80 850 80 {}
N 850 80 850 40 {}
N 850 40 820 40 {}
N 820 250 820 270 {}
C {lab_pin.sym} 820 270 0 1 {name=l45 lab=VSS}
N 820 220 850 220 {}
N 850 220 850 260 {}
N 850 260 820 260 {}
N 0 300 -20 300 {}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=s1}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R8 w=1u l=194.53u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 300 0 420 {}
N 0 480 0 600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 450 0 0 {name=MN8 w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 420 -280 350 {}
N -280 350 0 350 {}
N -280 480 -280 550 {}
N -280 550 0 550 {}
N -280 450 -240 450 {}
N -240 450 -240 500 {}
N -240 500 -240 520 {}
C {lab_pin.sym} -240 520 0 1 {name=l62 lab=VSS}
N -320 450 -340 450 {}
C {lab_pin.sym} -340 450 0 0 {name=l64 lab=TRIM[8]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 2 0 {name=MP8 w=60u l=0.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 420 280 350 {}
N 280 350 0 350 {}
N 280 480 280 550 {}
N 280 550 0 550 {}
N 280 450 250 450 {}
N 250 450 250 350 {}
N 320 450 340 450 {}
C {lab_pin.sym} 340 450 0 1 {name=l73 lab=tb8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 380 0 0 {name=MI8p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MI8n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 380 780 520 {}
N 820 410 820 490 {}
N 780 450 760 450 {}
C {lab_pin.sym} 760 450 0 0 {name=l79 lab=TRIM[8]}
N 820 450 840 450 {}
C {lab_pin.sym} 840 450 0 1 {name=l81 lab=tb8}
N 820 350 820 330 {}
C {lab_pin.sym} 820 330 0 1 {name=l83 lab=VDD}
N 820 380 850 380 {}
N 850 380 850 340 {}
N 850 340 820 340 {}
N 820 550 820 570 {}
C {lab_pin.sym} 820 570 0 1 {name=l88 lab=VSS}
N 820 520 850 520 {}
N 850 520 850 560 {}
N 850 560 820 560 {}
N 0 600 -20 600 {}
C {lab_pin.sym} -20 600 0 0 {name=l93 lab=s2}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R7 w=1u l=97.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 600 0 720 {}
N 0 780 0 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 750 0 0 {name=MN7 w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 720 -280 650 {}
N -280 650 0 650 {}
N -280 780 -280 850 {}
N -280 850 0 850 {}
N -280 750 -240 750 {}
N -240 750 -240 800 {}
N -240 800 -240 820 {}
C {lab_pin.sym} -240 820 0 1 {name=l105 lab=VSS}
N -320 750 -340 750 {}
C {lab_pin.sym} -340 750 0 0 {name=l107 lab=TRIM[7]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 2 0 {name=MP7 w=60u l=0.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 720 280 650 {}
N 280 650 0 650 {}
N 280 780 280 850 {}
N 280 850 0 850 {}
N 280 750 250 750 {}
N 250 750 250 650 {}
N 320 750 340 750 {}
C {lab_pin.sym} 340 750 0 1 {name=l116 lab=tb7}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 680 0 0 {name=MI7p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=MI7n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 680 780 820 {}
N 820 710 820 790 {}
N 780 750 760 750 {}
C {lab_pin.sym} 760 750 0 0 {name=l122 lab=TRIM[7]}
N 820 750 840 750 {}
C {lab_pin.sym} 840 750 0 1 {name=l124 lab=tb7}
N 820 650 820 630 {}
C {lab_pin.sym} 820 630 0 1 {name=l126 lab=VDD}
N 820 680 850 680 {}
N 850 680 850 640 {}
N 850 640 820 640 {}
N 820 850 820 870 {}
C {lab_pin.sym} 820 870 0 1 {name=l131 lab=VSS}
N 820 820 850 820 {}
N 850 820 850 860 {}
N 850 860 820 860 {}
N 0 900 -20 900 {}
C {lab_pin.sym} -20 900 0 0 {name=l136 lab=s3}
C {sg13g2_pr/rppd.sym} 0 1050 0 0 {name=R6 w=1u l=48.43u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 900 0 1020 {}
N 0 1080 0 1200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1050 0 0 {name=MN6 w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 1020 -280 950 {}
N -280 950 0 950 {}
N -280 1080 -280 1150 {}
N -280 1150 0 1150 {}
N -280 1050 -240 1050 {}
N -240 1050 -240 1100 {}
N -240 1100 -240 1120 {}
C {lab_pin.sym} -240 1120 0 1 {name=l148 lab=VSS}
N -320 1050 -340 1050 {}
C {lab_pin.sym} -340 1050 0 0 {name=l150 lab=TRIM[6]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1050 2 0 {name=MP6 w=60u l=0.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 1020 280 950 {}
N 280 950 0 950 {}
N 280 1080 280 1150 {}
N 280 1150 0 1150 {}
N 280 1050 250 1050 {}
N 250 1050 250 950 {}
N 320 1050 340 1050 {}
C {lab_pin.sym} 340 1050 0 1 {name=l159 lab=tb6}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 980 0 0 {name=MI6p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=MI6n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 980 780 1120 {}
N 820 1010 820 1090 {}
N 780 1050 760 1050 {}
C {lab_pin.sym} 760 1050 0 0 {name=l165 lab=TRIM[6]}
N 820 1050 840 1050 {}
C {lab_pin.sym} 840 1050 0 1 {name=l167 lab=tb6}
N 820 950 820 930 {}
C {lab_pin.sym} 820 930 0 1 {name=l169 lab=VDD}
N 820 980 850 980 {}
N 850 980 850 940 {}
N 850 940 820 940 {}
N 820 1150 820 1170 {}
C {lab_pin.sym} 820 1170 0 1 {name=l174 lab=VSS}
N 820 1120 850 1120 {}
N 850 1120 850 1160 {}
N 850 1160 820 1160 {}
N 0 1200 -20 1200 {}
C {lab_pin.sym} -20 1200 0 0 {name=l179 lab=s4}
C {sg13g2_pr/rppd.sym} 0 1350 0 0 {name=R5 w=1u l=24.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1200 0 1320 {}
N 0 1380 0 1500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1350 0 0 {name=MN5 w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 1320 -280 1250 {}
N -280 1250 0 1250 {}
N -280 1380 -280 1450 {}
N -280 1450 0 1450 {}
N -280 1350 -240 1350 {}
N -240 1350 -240 1400 {}
N -240 1400 -240 1420 {}
C {lab_pin.sym} -240 1420 0 1 {name=l191 lab=VSS}
N -320 1350 -340 1350 {}
C {lab_pin.sym} -340 1350 0 0 {name=l193 lab=TRIM[5]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1350 2 0 {name=MP5 w=60u l=0.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 1320 280 1250 {}
N 280 1250 0 1250 {}
N 280 1380 280 1450 {}
N 280 1450 0 1450 {}
N 280 1350 250 1350 {}
N 250 1350 250 1250 {}
N 320 1350 340 1350 {}
C {lab_pin.sym} 340 1350 0 1 {name=l202 lab=tb5}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1280 0 0 {name=MI5p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1420 0 0 {name=MI5n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1280 780 1420 {}
N 820 1310 820 1390 {}
N 780 1350 760 1350 {}
C {lab_pin.sym} 760 1350 0 0 {name=l208 lab=TRIM[5]}
N 820 1350 840 1350 {}
C {lab_pin.sym} 840 1350 0 1 {name=l210 lab=tb5}
N 820 1250 820 1230 {}
C {lab_pin.sym} 820 1230 0 1 {name=l212 lab=VDD}
N 820 1280 850 1280 {}
N 850 1280 850 1240 {}
N 850 1240 820 1240 {}
N 820 1450 820 1470 {}
C {lab_pin.sym} 820 1470 0 1 {name=l217 lab=VSS}
N 820 1420 850 1420 {}
N 850 1420 850 1460 {}
N 850 1460 820 1460 {}
N 0 1500 -20 1500 {}
C {lab_pin.sym} -20 1500 0 0 {name=l222 lab=s5}
C {sg13g2_pr/rppd.sym} 0 1650 0 0 {name=R4 w=1u l=11.905u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1500 0 1620 {}
N 0 1680 0 1800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1650 0 0 {name=MN4 w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 1620 -280 1550 {}
N -280 1550 0 1550 {}
N -280 1680 -280 1750 {}
N -280 1750 0 1750 {}
N -280 1650 -240 1650 {}
N -240 1650 -240 1700 {}
N -240 1700 -240 1720 {}
C {lab_pin.sym} -240 1720 0 1 {name=l234 lab=VSS}
N -320 1650 -340 1650 {}
C {lab_pin.sym} -340 1650 0 0 {name=l236 lab=TRIM[4]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1650 2 0 {name=MP4 w=60u l=0.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 1620 280 1550 {}
N 280 1550 0 1550 {}
N 280 1680 280 1750 {}
N 280 1750 0 1750 {}
N 280 1650 250 1650 {}
N 250 1650 250 1550 {}
N 320 1650 340 1650 {}
C {lab_pin.sym} 340 1650 0 1 {name=l245 lab=tb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1580 0 0 {name=MI4p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1720 0 0 {name=MI4n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1580 780 1720 {}
N 820 1610 820 1690 {}
N 780 1650 760 1650 {}
C {lab_pin.sym} 760 1650 0 0 {name=l251 lab=TRIM[4]}
N 820 1650 840 1650 {}
C {lab_pin.sym} 840 1650 0 1 {name=l253 lab=tb4}
N 820 1550 820 1530 {}
C {lab_pin.sym} 820 1530 0 1 {name=l255 lab=VDD}
N 820 1580 850 1580 {}
N 850 1580 850 1540 {}
N 850 1540 820 1540 {}
N 820 1750 820 1770 {}
C {lab_pin.sym} 820 1770 0 1 {name=l260 lab=VSS}
N 820 1720 850 1720 {}
N 850 1720 850 1760 {}
N 850 1760 820 1760 {}
N 0 1800 -20 1800 {}
C {lab_pin.sym} -20 1800 0 0 {name=l265 lab=s6}
C {sg13g2_pr/rppd.sym} 0 1950 0 0 {name=R3 w=1u l=5.815u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1800 0 1920 {}
N 0 1980 0 2100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1950 0 0 {name=MN3 w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 1920 -280 1850 {}
N -280 1850 0 1850 {}
N -280 1980 -280 2050 {}
N -280 2050 0 2050 {}
N -280 1950 -240 1950 {}
N -240 1950 -240 2000 {}
N -240 2000 -240 2020 {}
C {lab_pin.sym} -240 2020 0 1 {name=l277 lab=VSS}
N -320 1950 -340 1950 {}
C {lab_pin.sym} -340 1950 0 0 {name=l279 lab=TRIM[3]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1950 2 0 {name=MP3 w=60u l=0.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 1920 280 1850 {}
N 280 1850 0 1850 {}
N 280 1980 280 2050 {}
N 280 2050 0 2050 {}
N 280 1950 250 1950 {}
N 250 1950 250 1850 {}
N 320 1950 340 1950 {}
C {lab_pin.sym} 340 1950 0 1 {name=l288 lab=tb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1880 0 0 {name=MI3p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2020 0 0 {name=MI3n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1880 780 2020 {}
N 820 1910 820 1990 {}
N 780 1950 760 1950 {}
C {lab_pin.sym} 760 1950 0 0 {name=l294 lab=TRIM[3]}
N 820 1950 840 1950 {}
C {lab_pin.sym} 840 1950 0 1 {name=l296 lab=tb3}
N 820 1850 820 1830 {}
C {lab_pin.sym} 820 1830 0 1 {name=l298 lab=VDD}
N 820 1880 850 1880 {}
N 850 1880 850 1840 {}
N 850 1840 820 1840 {}
N 820 2050 820 2070 {}
C {lab_pin.sym} 820 2070 0 1 {name=l303 lab=VSS}
N 820 2020 850 2020 {}
N 850 2020 850 2060 {}
N 850 2060 820 2060 {}
N 0 2100 -20 2100 {}
C {lab_pin.sym} -20 2100 0 0 {name=l308 lab=s7}
C {sg13g2_pr/rppd.sym} 0 2250 0 0 {name=R2 w=1u l=2.77u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 2100 0 2220 {}
N 0 2280 0 2400 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 2250 0 0 {name=MN2 w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 2220 -280 2150 {}
N -280 2150 0 2150 {}
N -280 2280 -280 2350 {}
N -280 2350 0 2350 {}
N -280 2250 -240 2250 {}
N -240 2250 -240 2300 {}
N -240 2300 -240 2320 {}
C {lab_pin.sym} -240 2320 0 1 {name=l320 lab=VSS}
N -320 2250 -340 2250 {}
C {lab_pin.sym} -340 2250 0 0 {name=l322 lab=TRIM[2]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2250 2 0 {name=MP2 w=60u l=0.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 2220 280 2150 {}
N 280 2150 0 2150 {}
N 280 2280 280 2350 {}
N 280 2350 0 2350 {}
N 280 2250 250 2250 {}
N 250 2250 250 2150 {}
N 320 2250 340 2250 {}
C {lab_pin.sym} 340 2250 0 1 {name=l331 lab=tb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2180 0 0 {name=MI2p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2320 0 0 {name=MI2n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 2180 780 2320 {}
N 820 2210 820 2290 {}
N 780 2250 760 2250 {}
C {lab_pin.sym} 760 2250 0 0 {name=l337 lab=TRIM[2]}
N 820 2250 840 2250 {}
C {lab_pin.sym} 840 2250 0 1 {name=l339 lab=tb2}
N 820 2150 820 2130 {}
C {lab_pin.sym} 820 2130 0 1 {name=l341 lab=VDD}
N 820 2180 850 2180 {}
N 850 2180 850 2140 {}
N 850 2140 820 2140 {}
N 820 2350 820 2370 {}
C {lab_pin.sym} 820 2370 0 1 {name=l346 lab=VSS}
N 820 2320 850 2320 {}
N 850 2320 850 2360 {}
N 850 2360 820 2360 {}
N 0 2400 -20 2400 {}
C {lab_pin.sym} -20 2400 0 0 {name=l351 lab=s8}
C {sg13g2_pr/rppd.sym} 0 2550 0 0 {name=R1 w=1u l=1.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 2400 0 2520 {}
N 0 2580 0 2700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 2550 0 0 {name=MN1 w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 2520 -280 2450 {}
N -280 2450 0 2450 {}
N -280 2580 -280 2650 {}
N -280 2650 0 2650 {}
N -280 2550 -240 2550 {}
N -240 2550 -240 2600 {}
N -240 2600 -240 2620 {}
C {lab_pin.sym} -240 2620 0 1 {name=l363 lab=VSS}
N -320 2550 -340 2550 {}
C {lab_pin.sym} -340 2550 0 0 {name=l365 lab=TRIM[1]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2550 2 0 {name=MP1 w=60u l=0.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 2520 280 2450 {}
N 280 2450 0 2450 {}
N 280 2580 280 2650 {}
N 280 2650 0 2650 {}
N 280 2550 250 2550 {}
N 250 2550 250 2450 {}
N 320 2550 340 2550 {}
C {lab_pin.sym} 340 2550 0 1 {name=l374 lab=tb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2480 0 0 {name=MI1p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2620 0 0 {name=MI1n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 2480 780 2620 {}
N 820 2510 820 2590 {}
N 780 2550 760 2550 {}
C {lab_pin.sym} 760 2550 0 0 {name=l380 lab=TRIM[1]}
N 820 2550 840 2550 {}
C {lab_pin.sym} 840 2550 0 1 {name=l382 lab=tb1}
N 820 2450 820 2430 {}
C {lab_pin.sym} 820 2430 0 1 {name=l384 lab=VDD}
N 820 2480 850 2480 {}
N 850 2480 850 2440 {}
N 850 2440 820 2440 {}
N 820 2650 820 2670 {}
C {lab_pin.sym} 820 2670 0 1 {name=l389 lab=VSS}
N 820 2620 850 2620 {}
N 850 2620 850 2660 {}
N 850 2660 820 2660 {}
N 0 2700 -20 2700 {}
C {lab_pin.sym} -20 2700 0 0 {name=l394 lab=s9}
C {sg13g2_pr/rppd.sym} 0 2850 0 0 {name=R0 w=1u l=0.49u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 2700 0 2820 {}
N 0 2880 0 3000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 2850 0 0 {name=MN0 w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 2820 -280 2750 {}
N -280 2750 0 2750 {}
N -280 2880 -280 2950 {}
N -280 2950 0 2950 {}
N -280 2850 -240 2850 {}
N -240 2850 -240 2900 {}
N -240 2900 -240 2920 {}
C {lab_pin.sym} -240 2920 0 1 {name=l406 lab=VSS}
N -320 2850 -340 2850 {}
C {lab_pin.sym} -340 2850 0 0 {name=l408 lab=TRIM[0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2850 2 0 {name=MP0 w=60u l=0.3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 2820 280 2750 {}
N 280 2750 0 2750 {}
N 280 2880 280 2950 {}
N 280 2950 0 2950 {}
N 280 2850 250 2850 {}
N 250 2850 250 2750 {}
N 320 2850 340 2850 {}
C {lab_pin.sym} 340 2850 0 1 {name=l417 lab=tb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2780 0 0 {name=MI0p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2920 0 0 {name=MI0n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 2780 780 2920 {}
N 820 2810 820 2890 {}
N 780 2850 760 2850 {}
C {lab_pin.sym} 760 2850 0 0 {name=l423 lab=TRIM[0]}
N 820 2850 840 2850 {}
C {lab_pin.sym} 840 2850 0 1 {name=l425 lab=tb0}
N 820 2750 820 2730 {}
C {lab_pin.sym} 820 2730 0 1 {name=l427 lab=VDD}
N 820 2780 850 2780 {}
N 850 2780 850 2740 {}
N 850 2740 820 2740 {}
N 820 2950 820 2970 {}
C {lab_pin.sym} 820 2970 0 1 {name=l432 lab=VSS}
N 820 2920 850 2920 {}
N 850 2920 850 2960 {}
N 850 2960 820 2960 {}
N 0 3000 0 3020 {}
C {lab_pin.sym} 0 3020 0 1 {name=l437 lab=N}
