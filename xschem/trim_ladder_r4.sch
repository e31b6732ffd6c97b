# Written by xschem/trim_ladder.tcl; do not edit.
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 0 {name=p0 lab=P}
C {iopin.sym} -700 -160 0 0 {name=p1 lab=N}
C {iopin.sym} -700 -120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -80 0 0 {name=p3 lab=G[9:0]}
C {ipin.sym} -700 -40 0 0 {name=p4 lab=GB[9:0]}
T {trim_ladder_r4: ten binary rppd segments, LSB 195.5 ohm, segment 0 at P. A high G with a low GB closes the gate and shorts its segment.} -700 -320 0 0 0.4 0.4 {}
N 0 0 0 -20 {}
C {lab_pin.sym} 0 -20 0 1 {name=l7 lab=P}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R0 w=1u l=0.49u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 0 0 120 {}
N 0 180 0 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=MN0 w=20u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 120 -280 50 {}
N -280 50 0 50 {}
N -280 180 -280 250 {}
N -280 250 0 250 {}
N -280 150 -240 150 {}
N -240 150 -240 200 {}
N -240 200 -240 220 {}
C {lab_pin.sym} -240 220 0 1 {name=l19 lab=VSS}
N -320 150 -340 150 {}
C {lab_pin.sym} -340 150 0 0 {name=l21 lab=G[0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 2 0 {name=MP0 w=20u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 120 280 50 {}
N 280 50 0 50 {}
N 280 180 280 250 {}
N 280 250 0 250 {}
N 280 150 250 150 {}
N 250 150 250 50 {}
N 320 150 340 150 {}
C {lab_pin.sym} 340 150 0 1 {name=l30 lab=GB[0]}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R1 w=1u l=1.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 300 0 420 {}
N 0 480 0 600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 450 0 0 {name=MN1 w=20u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 420 -280 350 {}
N -280 350 0 350 {}
N -280 480 -280 550 {}
N -280 550 0 550 {}
N -280 450 -240 450 {}
N -240 450 -240 500 {}
N -240 500 -240 520 {}
C {lab_pin.sym} -240 520 0 1 {name=l42 lab=VSS}
N -320 450 -340 450 {}
C {lab_pin.sym} -340 450 0 0 {name=l44 lab=G[1]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 2 0 {name=MP1 w=20u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 420 280 350 {}
N 280 350 0 350 {}
N 280 480 280 550 {}
N 280 550 0 550 {}
N 280 450 250 450 {}
N 250 450 250 350 {}
N 320 450 340 450 {}
C {lab_pin.sym} 340 450 0 1 {name=l53 lab=GB[1]}
N 0 300 -20 300 {}
C {lab_pin.sym} -20 300 0 0 {name=l55 lab=s1}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R2 w=1u l=2.77u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 600 0 720 {}
N 0 780 0 900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 750 0 0 {name=MN2 w=20u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 720 -280 650 {}
N -280 650 0 650 {}
N -280 780 -280 850 {}
N -280 850 0 850 {}
N -280 750 -240 750 {}
N -240 750 -240 800 {}
N -240 800 -240 820 {}
C {lab_pin.sym} -240 820 0 1 {name=l67 lab=VSS}
N -320 750 -340 750 {}
C {lab_pin.sym} -340 750 0 0 {name=l69 lab=G[2]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 2 0 {name=MP2 w=20u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 720 280 650 {}
N 280 650 0 650 {}
N 280 780 280 850 {}
N 280 850 0 850 {}
N 280 750 250 750 {}
N 250 750 250 650 {}
N 320 750 340 750 {}
C {lab_pin.sym} 340 750 0 1 {name=l78 lab=GB[2]}
N 0 600 -20 600 {}
C {lab_pin.sym} -20 600 0 0 {name=l80 lab=s2}
C {sg13g2_pr/rppd.sym} 0 1050 0 0 {name=R3 w=1u l=5.815u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 900 0 1020 {}
N 0 1080 0 1200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1050 0 0 {name=MN3 w=20u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 1020 -280 950 {}
N -280 950 0 950 {}
N -280 1080 -280 1150 {}
N -280 1150 0 1150 {}
N -280 1050 -240 1050 {}
N -240 1050 -240 1100 {}
N -240 1100 -240 1120 {}
C {lab_pin.sym} -240 1120 0 1 {name=l92 lab=VSS}
N -320 1050 -340 1050 {}
C {lab_pin.sym} -340 1050 0 0 {name=l94 lab=G[3]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1050 2 0 {name=MP3 w=20u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 1020 280 950 {}
N 280 950 0 950 {}
N 280 1080 280 1150 {}
N 280 1150 0 1150 {}
N 280 1050 250 1050 {}
N 250 1050 250 950 {}
N 320 1050 340 1050 {}
C {lab_pin.sym} 340 1050 0 1 {name=l103 lab=GB[3]}
N 0 900 -20 900 {}
C {lab_pin.sym} -20 900 0 0 {name=l105 lab=s3}
C {sg13g2_pr/rppd.sym} 0 1350 0 0 {name=R4 w=1u l=11.905u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1200 0 1320 {}
N 0 1380 0 1500 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1350 0 0 {name=MN4 w=20u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 1320 -280 1250 {}
N -280 1250 0 1250 {}
N -280 1380 -280 1450 {}
N -280 1450 0 1450 {}
N -280 1350 -240 1350 {}
N -240 1350 -240 1400 {}
N -240 1400 -240 1420 {}
C {lab_pin.sym} -240 1420 0 1 {name=l117 lab=VSS}
N -320 1350 -340 1350 {}
C {lab_pin.sym} -340 1350 0 0 {name=l119 lab=G[4]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1350 2 0 {name=MP4 w=20u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 1320 280 1250 {}
N 280 1250 0 1250 {}
N 280 1380 280 1450 {}
N 280 1450 0 1450 {}
N 280 1350 250 1350 {}
N 250 1350 250 1250 {}
N 320 1350 340 1350 {}
C {lab_pin.sym} 340 1350 0 1 {name=l128 lab=GB[4]}
N 0 1200 -20 1200 {}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=s4}
C {sg13g2_pr/rppd.sym} 0 1650 0 0 {name=R5 w=1u l=24.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1500 0 1620 {}
N 0 1680 0 1800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1650 0 0 {name=MN5 w=20u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 1620 -280 1550 {}
N -280 1550 0 1550 {}
N -280 1680 -280 1750 {}
N -280 1750 0 1750 {}
N -280 1650 -240 1650 {}
N -240 1650 -240 1700 {}
N -240 1700 -240 1720 {}
C {lab_pin.sym} -240 1720 0 1 {name=l142 lab=VSS}
N -320 1650 -340 1650 {}
C {lab_pin.sym} -340 1650 0 0 {name=l144 lab=G[5]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1650 2 0 {name=MP5 w=20u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 1620 280 1550 {}
N 280 1550 0 1550 {}
N 280 1680 280 1750 {}
N 280 1750 0 1750 {}
N 280 1650 250 1650 {}
N 250 1650 250 1550 {}
N 320 1650 340 1650 {}
C {lab_pin.sym} 340 1650 0 1 {name=l153 lab=GB[5]}
N 0 1500 -20 1500 {}
C {lab_pin.sym} -20 1500 0 0 {name=l155 lab=s5}
C {sg13g2_pr/rppd.sym} 0 1950 0 0 {name=R6 w=1u l=48.43u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 1800 0 1920 {}
N 0 1980 0 2100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1950 0 0 {name=MN6 w=20u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 1920 -280 1850 {}
N -280 1850 0 1850 {}
N -280 1980 -280 2050 {}
N -280 2050 0 2050 {}
N -280 1950 -240 1950 {}
N -240 1950 -240 2000 {}
N -240 2000 -240 2020 {}
C {lab_pin.sym} -240 2020 0 1 {name=l167 lab=VSS}
N -320 1950 -340 1950 {}
C {lab_pin.sym} -340 1950 0 0 {name=l169 lab=G[6]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1950 2 0 {name=MP6 w=20u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 1920 280 1850 {}
N 280 1850 0 1850 {}
N 280 1980 280 2050 {}
N 280 2050 0 2050 {}
N 280 1950 250 1950 {}
N 250 1950 250 1850 {}
N 320 1950 340 1950 {}
C {lab_pin.sym} 340 1950 0 1 {name=l178 lab=GB[6]}
N 0 1800 -20 1800 {}
C {lab_pin.sym} -20 1800 0 0 {name=l180 lab=s6}
C {sg13g2_pr/rppd.sym} 0 2250 0 0 {name=R7 w=1u l=97.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 2100 0 2220 {}
N 0 2280 0 2400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2250 0 0 {name=MN7 w=20u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 2220 -280 2150 {}
N -280 2150 0 2150 {}
N -280 2280 -280 2350 {}
N -280 2350 0 2350 {}
N -280 2250 -240 2250 {}
N -240 2250 -240 2300 {}
N -240 2300 -240 2320 {}
C {lab_pin.sym} -240 2320 0 1 {name=l192 lab=VSS}
N -320 2250 -340 2250 {}
C {lab_pin.sym} -340 2250 0 0 {name=l194 lab=G[7]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2250 2 0 {name=MP7 w=20u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 2220 280 2150 {}
N 280 2150 0 2150 {}
N 280 2280 280 2350 {}
N 280 2350 0 2350 {}
N 280 2250 250 2250 {}
N 250 2250 250 2150 {}
N 320 2250 340 2250 {}
C {lab_pin.sym} 340 2250 0 1 {name=l203 lab=GB[7]}
N 0 2100 -20 2100 {}
C {lab_pin.sym} -20 2100 0 0 {name=l205 lab=s7}
C {sg13g2_pr/rppd.sym} 0 2550 0 0 {name=R8 w=1u l=194.53u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 2400 0 2520 {}
N 0 2580 0 2700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2550 0 0 {name=MN8 w=20u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 2520 -280 2450 {}
N -280 2450 0 2450 {}
N -280 2580 -280 2650 {}
N -280 2650 0 2650 {}
N -280 2550 -240 2550 {}
N -240 2550 -240 2600 {}
N -240 2600 -240 2620 {}
C {lab_pin.sym} -240 2620 0 1 {name=l217 lab=VSS}
N -320 2550 -340 2550 {}
C {lab_pin.sym} -340 2550 0 0 {name=l219 lab=G[8]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2550 2 0 {name=MP8 w=20u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 2520 280 2450 {}
N 280 2450 0 2450 {}
N 280 2580 280 2650 {}
N 280 2650 0 2650 {}
N 280 2550 250 2550 {}
N 250 2550 250 2450 {}
N 320 2550 340 2550 {}
C {lab_pin.sym} 340 2550 0 1 {name=l228 lab=GB[8]}
N 0 2400 -20 2400 {}
C {lab_pin.sym} -20 2400 0 0 {name=l230 lab=s8}
C {sg13g2_pr/rppd.sym} 0 2850 0 0 {name=R9 w=1u l=389.33u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 2700 0 2820 {}
N 0 2880 0 3000 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2850 0 0 {name=MN9 w=20u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 2820 -280 2750 {}
N -280 2750 0 2750 {}
N -280 2880 -280 2950 {}
N -280 2950 0 2950 {}
N -280 2850 -240 2850 {}
N -240 2850 -240 2900 {}
N -240 2900 -240 2920 {}
C {lab_pin.sym} -240 2920 0 1 {name=l242 lab=VSS}
N -320 2850 -340 2850 {}
C {lab_pin.sym} -340 2850 0 0 {name=l244 lab=G[9]}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2850 2 0 {name=MP9 w=20u l=0.3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 2820 280 2750 {}
N 280 2750 0 2750 {}
N 280 2880 280 2950 {}
N 280 2950 0 2950 {}
N 280 2850 250 2850 {}
N 250 2850 250 2750 {}
N 320 2850 340 2850 {}
C {lab_pin.sym} 340 2850 0 1 {name=l253 lab=GB[9]}
N 0 2700 -20 2700 {}
C {lab_pin.sym} -20 2700 0 0 {name=l255 lab=s9}
N 0 3000 0 3020 {}
C {lab_pin.sym} 0 3020 0 1 {name=l257 lab=N}
