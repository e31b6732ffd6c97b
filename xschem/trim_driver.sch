# Written by xschem/trim_ladder.tcl; do not edit.
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 0 {name=p0 lab=VH}
C {iopin.sym} -700 -160 0 0 {name=p1 lab=VSS}
C {ipin.sym} -700 -120 0 0 {name=p2 lab=TRIM[9:0]}
C {opin.sym} -700 -80 0 0 {name=p3 lab=G[9:0]}
C {opin.sym} -700 -40 0 0 {name=p4 lab=GB[9:0]}
T {trim_driver: two inverters a bit on the VH supply, TRIM to GB and GB to G. PMOS 0.5/0.5 um, NMOS 3 in series of 0.3/0.5 um.} -700 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 0 0 0 {name=MA0p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 40 -30 40 -50 {}
C {lab_pin.sym} 40 -50 0 1 {name=l8 lab=VH}
N 40 0 120 0 {}
N 120 0 140 0 {}
C {lab_pin.sym} 140 0 0 1 {name=l11 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 100 0 0 {name=MA0n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 30 40 70 {}
N 40 100 120 100 {}
N 40 50 60 50 {}
C {lab_pin.sym} 60 50 0 1 {name=l16 lab=GB[0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 180 0 0 {name=MA0n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 130 40 150 {}
N 40 180 120 180 {}
N 40 140 60 140 {}
C {lab_pin.sym} 60 140 0 1 {name=l21 lab=nA0_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 260 0 0 {name=MA0n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 210 40 230 {}
N 40 260 120 260 {}
N 40 220 60 220 {}
C {lab_pin.sym} 60 220 0 1 {name=l26 lab=nA0_2}
N 0 0 0 100 {}
N 0 100 0 180 {}
N 0 180 0 260 {}
N 0 50 -20 50 {}
C {lab_pin.sym} -20 50 0 0 {name=l31 lab=TRIM[0]}
N 120 100 120 290 {}
N 120 290 40 290 {}
N 40 290 40 310 {}
C {lab_pin.sym} 40 310 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MB0p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 -30 340 -50 {}
C {lab_pin.sym} 340 -50 0 1 {name=l38 lab=VH}
N 340 0 420 0 {}
N 420 0 440 0 {}
C {lab_pin.sym} 440 0 0 1 {name=l41 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=MB0n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 30 340 70 {}
N 340 100 420 100 {}
N 340 50 360 50 {}
C {lab_pin.sym} 360 50 0 1 {name=l46 lab=G[0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 180 0 0 {name=MB0n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 130 340 150 {}
N 340 180 420 180 {}
N 340 140 360 140 {}
C {lab_pin.sym} 360 140 0 1 {name=l51 lab=nB0_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MB0n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 210 340 230 {}
N 340 260 420 260 {}
N 340 220 360 220 {}
C {lab_pin.sym} 360 220 0 1 {name=l56 lab=nB0_2}
N 300 0 300 100 {}
N 300 100 300 180 {}
N 300 180 300 260 {}
N 300 50 280 50 {}
C {lab_pin.sym} 280 50 0 0 {name=l61 lab=GB[0]}
N 420 100 420 290 {}
N 420 290 340 290 {}
N 340 290 340 310 {}
C {lab_pin.sym} 340 310 0 1 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 670 0 0 0 {name=MA1p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 690 -30 690 -50 {}
C {lab_pin.sym} 690 -50 0 1 {name=l68 lab=VH}
N 690 0 770 0 {}
N 770 0 790 0 {}
C {lab_pin.sym} 790 0 0 1 {name=l71 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 100 0 0 {name=MA1n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 690 30 690 70 {}
N 690 100 770 100 {}
N 690 50 710 50 {}
C {lab_pin.sym} 710 50 0 1 {name=l76 lab=GB[1]}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 180 0 0 {name=MA1n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 690 130 690 150 {}
N 690 180 770 180 {}
N 690 140 710 140 {}
C {lab_pin.sym} 710 140 0 1 {name=l81 lab=nA1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 260 0 0 {name=MA1n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 690 210 690 230 {}
N 690 260 770 260 {}
N 690 220 710 220 {}
C {lab_pin.sym} 710 220 0 1 {name=l86 lab=nA1_2}
N 650 0 650 100 {}
N 650 100 650 180 {}
N 650 180 650 260 {}
N 650 50 630 50 {}
C {lab_pin.sym} 630 50 0 0 {name=l91 lab=TRIM[1]}
N 770 100 770 290 {}
N 770 290 690 290 {}
N 690 290 690 310 {}
C {lab_pin.sym} 690 310 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 0 0 0 {name=MB1p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 990 -30 990 -50 {}
C {lab_pin.sym} 990 -50 0 1 {name=l98 lab=VH}
N 990 0 1070 0 {}
N 1070 0 1090 0 {}
C {lab_pin.sym} 1090 0 0 1 {name=l101 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 970 100 0 0 {name=MB1n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 990 30 990 70 {}
N 990 100 1070 100 {}
N 990 50 1010 50 {}
C {lab_pin.sym} 1010 50 0 1 {name=l106 lab=G[1]}
C {sg13g2_pr/sg13_lv_nmos.sym} 970 180 0 0 {name=MB1n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 990 130 990 150 {}
N 990 180 1070 180 {}
N 990 140 1010 140 {}
C {lab_pin.sym} 1010 140 0 1 {name=l111 lab=nB1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 970 260 0 0 {name=MB1n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 990 210 990 230 {}
N 990 260 1070 260 {}
N 990 220 1010 220 {}
C {lab_pin.sym} 1010 220 0 1 {name=l116 lab=nB1_2}
N 950 0 950 100 {}
N 950 100 950 180 {}
N 950 180 950 260 {}
N 950 50 930 50 {}
C {lab_pin.sym} 930 50 0 0 {name=l121 lab=GB[1]}
N 1070 100 1070 290 {}
N 1070 290 990 290 {}
N 990 290 990 310 {}
C {lab_pin.sym} 990 310 0 1 {name=l125 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MA2p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1340 -30 1340 -50 {}
C {lab_pin.sym} 1340 -50 0 1 {name=l128 lab=VH}
N 1340 0 1420 0 {}
N 1420 0 1440 0 {}
C {lab_pin.sym} 1440 0 0 1 {name=l131 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 100 0 0 {name=MA2n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 30 1340 70 {}
N 1340 100 1420 100 {}
N 1340 50 1360 50 {}
C {lab_pin.sym} 1360 50 0 1 {name=l136 lab=GB[2]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 180 0 0 {name=MA2n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 130 1340 150 {}
N 1340 180 1420 180 {}
N 1340 140 1360 140 {}
C {lab_pin.sym} 1360 140 0 1 {name=l141 lab=nA2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 260 0 0 {name=MA2n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 210 1340 230 {}
N 1340 260 1420 260 {}
N 1340 220 1360 220 {}
C {lab_pin.sym} 1360 220 0 1 {name=l146 lab=nA2_2}
N 1300 0 1300 100 {}
N 1300 100 1300 180 {}
N 1300 180 1300 260 {}
N 1300 50 1280 50 {}
C {lab_pin.sym} 1280 50 0 0 {name=l151 lab=TRIM[2]}
N 1420 100 1420 290 {}
N 1420 290 1340 290 {}
N 1340 290 1340 310 {}
C {lab_pin.sym} 1340 310 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 0 0 0 {name=MB2p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1640 -30 1640 -50 {}
C {lab_pin.sym} 1640 -50 0 1 {name=l158 lab=VH}
N 1640 0 1720 0 {}
N 1720 0 1740 0 {}
C {lab_pin.sym} 1740 0 0 1 {name=l161 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 100 0 0 {name=MB2n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 30 1640 70 {}
N 1640 100 1720 100 {}
N 1640 50 1660 50 {}
C {lab_pin.sym} 1660 50 0 1 {name=l166 lab=G[2]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 180 0 0 {name=MB2n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 130 1640 150 {}
N 1640 180 1720 180 {}
N 1640 140 1660 140 {}
C {lab_pin.sym} 1660 140 0 1 {name=l171 lab=nB2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 260 0 0 {name=MB2n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 210 1640 230 {}
N 1640 260 1720 260 {}
N 1640 220 1660 220 {}
C {lab_pin.sym} 1660 220 0 1 {name=l176 lab=nB2_2}
N 1600 0 1600 100 {}
N 1600 100 1600 180 {}
N 1600 180 1600 260 {}
N 1600 50 1580 50 {}
C {lab_pin.sym} 1580 50 0 0 {name=l181 lab=GB[2]}
N 1720 100 1720 290 {}
N 1720 290 1640 290 {}
N 1640 290 1640 310 {}
C {lab_pin.sym} 1640 310 0 1 {name=l185 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1970 0 0 0 {name=MA3p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1990 -30 1990 -50 {}
C {lab_pin.sym} 1990 -50 0 1 {name=l188 lab=VH}
N 1990 0 2070 0 {}
N 2070 0 2090 0 {}
C {lab_pin.sym} 2090 0 0 1 {name=l191 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 1970 100 0 0 {name=MA3n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1990 30 1990 70 {}
N 1990 100 2070 100 {}
N 1990 50 2010 50 {}
C {lab_pin.sym} 2010 50 0 1 {name=l196 lab=GB[3]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1970 180 0 0 {name=MA3n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1990 130 1990 150 {}
N 1990 180 2070 180 {}
N 1990 140 2010 140 {}
C {lab_pin.sym} 2010 140 0 1 {name=l201 lab=nA3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1970 260 0 0 {name=MA3n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1990 210 1990 230 {}
N 1990 260 2070 260 {}
N 1990 220 2010 220 {}
C {lab_pin.sym} 2010 220 0 1 {name=l206 lab=nA3_2}
N 1950 0 1950 100 {}
N 1950 100 1950 180 {}
N 1950 180 1950 260 {}
N 1950 50 1930 50 {}
C {lab_pin.sym} 1930 50 0 0 {name=l211 lab=TRIM[3]}
N 2070 100 2070 290 {}
N 2070 290 1990 290 {}
N 1990 290 1990 310 {}
C {lab_pin.sym} 1990 310 0 1 {name=l215 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2270 0 0 0 {name=MB3p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2290 -30 2290 -50 {}
C {lab_pin.sym} 2290 -50 0 1 {name=l218 lab=VH}
N 2290 0 2370 0 {}
N 2370 0 2390 0 {}
C {lab_pin.sym} 2390 0 0 1 {name=l221 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 2270 100 0 0 {name=MB3n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2290 30 2290 70 {}
N 2290 100 2370 100 {}
N 2290 50 2310 50 {}
C {lab_pin.sym} 2310 50 0 1 {name=l226 lab=G[3]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2270 180 0 0 {name=MB3n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2290 130 2290 150 {}
N 2290 180 2370 180 {}
N 2290 140 2310 140 {}
C {lab_pin.sym} 2310 140 0 1 {name=l231 lab=nB3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2270 260 0 0 {name=MB3n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2290 210 2290 230 {}
N 2290 260 2370 260 {}
N 2290 220 2310 220 {}
C {lab_pin.sym} 2310 220 0 1 {name=l236 lab=nB3_2}
N 2250 0 2250 100 {}
N 2250 100 2250 180 {}
N 2250 180 2250 260 {}
N 2250 50 2230 50 {}
C {lab_pin.sym} 2230 50 0 0 {name=l241 lab=GB[3]}
N 2370 100 2370 290 {}
N 2370 290 2290 290 {}
N 2290 290 2290 310 {}
C {lab_pin.sym} 2290 310 0 1 {name=l245 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 0 0 0 {name=MA4p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2640 -30 2640 -50 {}
C {lab_pin.sym} 2640 -50 0 1 {name=l248 lab=VH}
N 2640 0 2720 0 {}
N 2720 0 2740 0 {}
C {lab_pin.sym} 2740 0 0 1 {name=l251 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 100 0 0 {name=MA4n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 30 2640 70 {}
N 2640 100 2720 100 {}
N 2640 50 2660 50 {}
C {lab_pin.sym} 2660 50 0 1 {name=l256 lab=GB[4]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 180 0 0 {name=MA4n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 130 2640 150 {}
N 2640 180 2720 180 {}
N 2640 140 2660 140 {}
C {lab_pin.sym} 2660 140 0 1 {name=l261 lab=nA4_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 260 0 0 {name=MA4n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 210 2640 230 {}
N 2640 260 2720 260 {}
N 2640 220 2660 220 {}
C {lab_pin.sym} 2660 220 0 1 {name=l266 lab=nA4_2}
N 2600 0 2600 100 {}
N 2600 100 2600 180 {}
N 2600 180 2600 260 {}
N 2600 50 2580 50 {}
C {lab_pin.sym} 2580 50 0 0 {name=l271 lab=TRIM[4]}
N 2720 100 2720 290 {}
N 2720 290 2640 290 {}
N 2640 290 2640 310 {}
C {lab_pin.sym} 2640 310 0 1 {name=l275 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 0 0 0 {name=MB4p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2940 -30 2940 -50 {}
C {lab_pin.sym} 2940 -50 0 1 {name=l278 lab=VH}
N 2940 0 3020 0 {}
N 3020 0 3040 0 {}
C {lab_pin.sym} 3040 0 0 1 {name=l281 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 100 0 0 {name=MB4n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2940 30 2940 70 {}
N 2940 100 3020 100 {}
N 2940 50 2960 50 {}
C {lab_pin.sym} 2960 50 0 1 {name=l286 lab=G[4]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 180 0 0 {name=MB4n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2940 130 2940 150 {}
N 2940 180 3020 180 {}
N 2940 140 2960 140 {}
C {lab_pin.sym} 2960 140 0 1 {name=l291 lab=nB4_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 260 0 0 {name=MB4n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2940 210 2940 230 {}
N 2940 260 3020 260 {}
N 2940 220 2960 220 {}
C {lab_pin.sym} 2960 220 0 1 {name=l296 lab=nB4_2}
N 2900 0 2900 100 {}
N 2900 100 2900 180 {}
N 2900 180 2900 260 {}
N 2900 50 2880 50 {}
C {lab_pin.sym} 2880 50 0 0 {name=l301 lab=GB[4]}
N 3020 100 3020 290 {}
N 3020 290 2940 290 {}
N 2940 290 2940 310 {}
C {lab_pin.sym} 2940 310 0 1 {name=l305 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3270 0 0 0 {name=MA5p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3290 -30 3290 -50 {}
C {lab_pin.sym} 3290 -50 0 1 {name=l308 lab=VH}
N 3290 0 3370 0 {}
N 3370 0 3390 0 {}
C {lab_pin.sym} 3390 0 0 1 {name=l311 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 3270 100 0 0 {name=MA5n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3290 30 3290 70 {}
N 3290 100 3370 100 {}
N 3290 50 3310 50 {}
C {lab_pin.sym} 3310 50 0 1 {name=l316 lab=GB[5]}
C {sg13g2_pr/sg13_lv_nmos.sym} 3270 180 0 0 {name=MA5n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3290 130 3290 150 {}
N 3290 180 3370 180 {}
N 3290 140 3310 140 {}
C {lab_pin.sym} 3310 140 0 1 {name=l321 lab=nA5_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3270 260 0 0 {name=MA5n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3290 210 3290 230 {}
N 3290 260 3370 260 {}
N 3290 220 3310 220 {}
C {lab_pin.sym} 3310 220 0 1 {name=l326 lab=nA5_2}
N 3250 0 3250 100 {}
N 3250 100 3250 180 {}
N 3250 180 3250 260 {}
N 3250 50 3230 50 {}
C {lab_pin.sym} 3230 50 0 0 {name=l331 lab=TRIM[5]}
N 3370 100 3370 290 {}
N 3370 290 3290 290 {}
N 3290 290 3290 310 {}
C {lab_pin.sym} 3290 310 0 1 {name=l335 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3570 0 0 0 {name=MB5p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3590 -30 3590 -50 {}
C {lab_pin.sym} 3590 -50 0 1 {name=l338 lab=VH}
N 3590 0 3670 0 {}
N 3670 0 3690 0 {}
C {lab_pin.sym} 3690 0 0 1 {name=l341 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 3570 100 0 0 {name=MB5n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3590 30 3590 70 {}
N 3590 100 3670 100 {}
N 3590 50 3610 50 {}
C {lab_pin.sym} 3610 50 0 1 {name=l346 lab=G[5]}
C {sg13g2_pr/sg13_lv_nmos.sym} 3570 180 0 0 {name=MB5n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3590 130 3590 150 {}
N 3590 180 3670 180 {}
N 3590 140 3610 140 {}
C {lab_pin.sym} 3610 140 0 1 {name=l351 lab=nB5_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3570 260 0 0 {name=MB5n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3590 210 3590 230 {}
N 3590 260 3670 260 {}
N 3590 220 3610 220 {}
C {lab_pin.sym} 3610 220 0 1 {name=l356 lab=nB5_2}
N 3550 0 3550 100 {}
N 3550 100 3550 180 {}
N 3550 180 3550 260 {}
N 3550 50 3530 50 {}
C {lab_pin.sym} 3530 50 0 0 {name=l361 lab=GB[5]}
N 3670 100 3670 290 {}
N 3670 290 3590 290 {}
N 3590 290 3590 310 {}
C {lab_pin.sym} 3590 310 0 1 {name=l365 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 0 0 0 {name=MA6p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3940 -30 3940 -50 {}
C {lab_pin.sym} 3940 -50 0 1 {name=l368 lab=VH}
N 3940 0 4020 0 {}
N 4020 0 4040 0 {}
C {lab_pin.sym} 4040 0 0 1 {name=l371 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 100 0 0 {name=MA6n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3940 30 3940 70 {}
N 3940 100 4020 100 {}
N 3940 50 3960 50 {}
C {lab_pin.sym} 3960 50 0 1 {name=l376 lab=GB[6]}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 180 0 0 {name=MA6n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3940 130 3940 150 {}
N 3940 180 4020 180 {}
N 3940 140 3960 140 {}
C {lab_pin.sym} 3960 140 0 1 {name=l381 lab=nA6_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 260 0 0 {name=MA6n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3940 210 3940 230 {}
N 3940 260 4020 260 {}
N 3940 220 3960 220 {}
C {lab_pin.sym} 3960 220 0 1 {name=l386 lab=nA6_2}
N 3900 0 3900 100 {}
N 3900 100 3900 180 {}
N 3900 180 3900 260 {}
N 3900 50 3880 50 {}
C {lab_pin.sym} 3880 50 0 0 {name=l391 lab=TRIM[6]}
N 4020 100 4020 290 {}
N 4020 290 3940 290 {}
N 3940 290 3940 310 {}
C {lab_pin.sym} 3940 310 0 1 {name=l395 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4220 0 0 0 {name=MB6p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4240 -30 4240 -50 {}
C {lab_pin.sym} 4240 -50 0 1 {name=l398 lab=VH}
N 4240 0 4320 0 {}
N 4320 0 4340 0 {}
C {lab_pin.sym} 4340 0 0 1 {name=l401 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 100 0 0 {name=MB6n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4240 30 4240 70 {}
N 4240 100 4320 100 {}
N 4240 50 4260 50 {}
C {lab_pin.sym} 4260 50 0 1 {name=l406 lab=G[6]}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 180 0 0 {name=MB6n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4240 130 4240 150 {}
N 4240 180 4320 180 {}
N 4240 140 4260 140 {}
C {lab_pin.sym} 4260 140 0 1 {name=l411 lab=nB6_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 260 0 0 {name=MB6n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4240 210 4240 230 {}
N 4240 260 4320 260 {}
N 4240 220 4260 220 {}
C {lab_pin.sym} 4260 220 0 1 {name=l416 lab=nB6_2}
N 4200 0 4200 100 {}
N 4200 100 4200 180 {}
N 4200 180 4200 260 {}
N 4200 50 4180 50 {}
C {lab_pin.sym} 4180 50 0 0 {name=l421 lab=GB[6]}
N 4320 100 4320 290 {}
N 4320 290 4240 290 {}
N 4240 290 4240 310 {}
C {lab_pin.sym} 4240 310 0 1 {name=l425 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4570 0 0 0 {name=MA7p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4590 -30 4590 -50 {}
C {lab_pin.sym} 4590 -50 0 1 {name=l428 lab=VH}
N 4590 0 4670 0 {}
N 4670 0 4690 0 {}
C {lab_pin.sym} 4690 0 0 1 {name=l431 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 4570 100 0 0 {name=MA7n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4590 30 4590 70 {}
N 4590 100 4670 100 {}
N 4590 50 4610 50 {}
C {lab_pin.sym} 4610 50 0 1 {name=l436 lab=GB[7]}
C {sg13g2_pr/sg13_lv_nmos.sym} 4570 180 0 0 {name=MA7n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4590 130 4590 150 {}
N 4590 180 4670 180 {}
N 4590 140 4610 140 {}
C {lab_pin.sym} 4610 140 0 1 {name=l441 lab=nA7_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4570 260 0 0 {name=MA7n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4590 210 4590 230 {}
N 4590 260 4670 260 {}
N 4590 220 4610 220 {}
C {lab_pin.sym} 4610 220 0 1 {name=l446 lab=nA7_2}
N 4550 0 4550 100 {}
N 4550 100 4550 180 {}
N 4550 180 4550 260 {}
N 4550 50 4530 50 {}
C {lab_pin.sym} 4530 50 0 0 {name=l451 lab=TRIM[7]}
N 4670 100 4670 290 {}
N 4670 290 4590 290 {}
N 4590 290 4590 310 {}
C {lab_pin.sym} 4590 310 0 1 {name=l455 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4870 0 0 0 {name=MB7p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4890 -30 4890 -50 {}
C {lab_pin.sym} 4890 -50 0 1 {name=l458 lab=VH}
N 4890 0 4970 0 {}
N 4970 0 4990 0 {}
C {lab_pin.sym} 4990 0 0 1 {name=l461 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 4870 100 0 0 {name=MB7n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4890 30 4890 70 {}
N 4890 100 4970 100 {}
N 4890 50 4910 50 {}
C {lab_pin.sym} 4910 50 0 1 {name=l466 lab=G[7]}
C {sg13g2_pr/sg13_lv_nmos.sym} 4870 180 0 0 {name=MB7n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4890 130 4890 150 {}
N 4890 180 4970 180 {}
N 4890 140 4910 140 {}
C {lab_pin.sym} 4910 140 0 1 {name=l471 lab=nB7_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4870 260 0 0 {name=MB7n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4890 210 4890 230 {}
N 4890 260 4970 260 {}
N 4890 220 4910 220 {}
C {lab_pin.sym} 4910 220 0 1 {name=l476 lab=nB7_2}
N 4850 0 4850 100 {}
N 4850 100 4850 180 {}
N 4850 180 4850 260 {}
N 4850 50 4830 50 {}
C {lab_pin.sym} 4830 50 0 0 {name=l481 lab=GB[7]}
N 4970 100 4970 290 {}
N 4970 290 4890 290 {}
N 4890 290 4890 310 {}
C {lab_pin.sym} 4890 310 0 1 {name=l485 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5220 0 0 0 {name=MA8p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5240 -30 5240 -50 {}
C {lab_pin.sym} 5240 -50 0 1 {name=l488 lab=VH}
N 5240 0 5320 0 {}
N 5320 0 5340 0 {}
C {lab_pin.sym} 5340 0 0 1 {name=l491 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 100 0 0 {name=MA8n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5240 30 5240 70 {}
N 5240 100 5320 100 {}
N 5240 50 5260 50 {}
C {lab_pin.sym} 5260 50 0 1 {name=l496 lab=GB[8]}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 180 0 0 {name=MA8n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5240 130 5240 150 {}
N 5240 180 5320 180 {}
N 5240 140 5260 140 {}
C {lab_pin.sym} 5260 140 0 1 {name=l501 lab=nA8_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 260 0 0 {name=MA8n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5240 210 5240 230 {}
N 5240 260 5320 260 {}
N 5240 220 5260 220 {}
C {lab_pin.sym} 5260 220 0 1 {name=l506 lab=nA8_2}
N 5200 0 5200 100 {}
N 5200 100 5200 180 {}
N 5200 180 5200 260 {}
N 5200 50 5180 50 {}
C {lab_pin.sym} 5180 50 0 0 {name=l511 lab=TRIM[8]}
N 5320 100 5320 290 {}
N 5320 290 5240 290 {}
N 5240 290 5240 310 {}
C {lab_pin.sym} 5240 310 0 1 {name=l515 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 0 0 0 {name=MB8p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5540 -30 5540 -50 {}
C {lab_pin.sym} 5540 -50 0 1 {name=l518 lab=VH}
N 5540 0 5620 0 {}
N 5620 0 5640 0 {}
C {lab_pin.sym} 5640 0 0 1 {name=l521 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 100 0 0 {name=MB8n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5540 30 5540 70 {}
N 5540 100 5620 100 {}
N 5540 50 5560 50 {}
C {lab_pin.sym} 5560 50 0 1 {name=l526 lab=G[8]}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 180 0 0 {name=MB8n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5540 130 5540 150 {}
N 5540 180 5620 180 {}
N 5540 140 5560 140 {}
C {lab_pin.sym} 5560 140 0 1 {name=l531 lab=nB8_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 260 0 0 {name=MB8n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5540 210 5540 230 {}
N 5540 260 5620 260 {}
N 5540 220 5560 220 {}
C {lab_pin.sym} 5560 220 0 1 {name=l536 lab=nB8_2}
N 5500 0 5500 100 {}
N 5500 100 5500 180 {}
N 5500 180 5500 260 {}
N 5500 50 5480 50 {}
C {lab_pin.sym} 5480 50 0 0 {name=l541 lab=GB[8]}
N 5620 100 5620 290 {}
N 5620 290 5540 290 {}
N 5540 290 5540 310 {}
C {lab_pin.sym} 5540 310 0 1 {name=l545 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5870 0 0 0 {name=MA9p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5890 -30 5890 -50 {}
C {lab_pin.sym} 5890 -50 0 1 {name=l548 lab=VH}
N 5890 0 5970 0 {}
N 5970 0 5990 0 {}
C {lab_pin.sym} 5990 0 0 1 {name=l551 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 5870 100 0 0 {name=MA9n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5890 30 5890 70 {}
N 5890 100 5970 100 {}
N 5890 50 5910 50 {}
C {lab_pin.sym} 5910 50 0 1 {name=l556 lab=GB[9]}
C {sg13g2_pr/sg13_lv_nmos.sym} 5870 180 0 0 {name=MA9n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5890 130 5890 150 {}
N 5890 180 5970 180 {}
N 5890 140 5910 140 {}
C {lab_pin.sym} 5910 140 0 1 {name=l561 lab=nA9_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5870 260 0 0 {name=MA9n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5890 210 5890 230 {}
N 5890 260 5970 260 {}
N 5890 220 5910 220 {}
C {lab_pin.sym} 5910 220 0 1 {name=l566 lab=nA9_2}
N 5850 0 5850 100 {}
N 5850 100 5850 180 {}
N 5850 180 5850 260 {}
N 5850 50 5830 50 {}
C {lab_pin.sym} 5830 50 0 0 {name=l571 lab=TRIM[9]}
N 5970 100 5970 290 {}
N 5970 290 5890 290 {}
N 5890 290 5890 310 {}
C {lab_pin.sym} 5890 310 0 1 {name=l575 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6170 0 0 0 {name=MB9p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6190 -30 6190 -50 {}
C {lab_pin.sym} 6190 -50 0 1 {name=l578 lab=VH}
N 6190 0 6270 0 {}
N 6270 0 6290 0 {}
C {lab_pin.sym} 6290 0 0 1 {name=l581 lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 6170 100 0 0 {name=MB9n1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6190 30 6190 70 {}
N 6190 100 6270 100 {}
N 6190 50 6210 50 {}
C {lab_pin.sym} 6210 50 0 1 {name=l586 lab=G[9]}
C {sg13g2_pr/sg13_lv_nmos.sym} 6170 180 0 0 {name=MB9n2 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6190 130 6190 150 {}
N 6190 180 6270 180 {}
N 6190 140 6210 140 {}
C {lab_pin.sym} 6210 140 0 1 {name=l591 lab=nB9_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 6170 260 0 0 {name=MB9n3 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6190 210 6190 230 {}
N 6190 260 6270 260 {}
N 6190 220 6210 220 {}
C {lab_pin.sym} 6210 220 0 1 {name=l596 lab=nB9_2}
N 6150 0 6150 100 {}
N 6150 100 6150 180 {}
N 6150 180 6150 260 {}
N 6150 50 6130 50 {}
C {lab_pin.sym} 6130 50 0 0 {name=l601 lab=GB[9]}
N 6270 100 6270 290 {}
N 6270 290 6190 290 {}
N 6190 290 6190 310 {}
C {lab_pin.sym} 6190 310 0 1 {name=l605 lab=VSS}
