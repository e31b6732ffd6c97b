v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -920 0 0 {name=p3 lab=TRIM_R2[9:0]}
C {ipin.sym} -300 -880 0 0 {name=p4 lab=TRIM_R4[9:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -820 0 0 {name=MP1 w=5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -850 120 -880 {}
N 120 -820 150 -820 {}
N 150 -820 150 -880 {}
N 80 -820 60 -820 {}
C {lab_pin.sym} 60 -820 0 0 {name=l9 lab=pg}
N 60 -620 950 -620 {}
C {lab_pin.sym} 60 -620 0 0 {name=l11 lab=a}
N 120 -790 120 -620 {}
C {sg13g2_pr/npn13G2.sym} 100 -450 0 0 {name=Q1[48:0] model=npn13G2 spiceprefix=X Nx=1}
N 120 -620 120 -480 {}
N 80 -450 80 -510 {}
N 80 -510 120 -510 {}
N 120 -420 120 -400 {}
C {lab_pin.sym} 120 -400 0 1 {name=l18 lab=VSS}
N 120 -450 150 -450 {}
N 150 -450 150 -410 {}
N 150 -410 120 -410 {}
C {sg13g2_pr/npn13G2.sym} 300 -450 0 0 {name=QL[49:0] model=npn13G2 spiceprefix=X Nx=10}
N 320 -620 320 -480 {}
N 280 -450 260 -450 {}
C {lab_pin.sym} 260 -450 0 0 {name=l26 lab=VSS}
N 320 -420 320 -400 {}
C {lab_pin.sym} 320 -400 0 1 {name=l27 lab=VSS}
N 320 -450 360 -450 {}
N 360 -450 360 -400 {}
C {lab_pin.sym} 360 -400 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 -530 0 0 {name=R2ha w=0.5u l=971.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 600 -620 600 -560 {}
C {trim_ladder_r2.sym} 600 -370 0 0 {name=XL2a}
N 600 -500 600 -450 {}
N 600 -480 580 -480 {}
C {lab_pin.sym} 580 -480 0 0 {name=l36 lab=ah}
N 660 -400 680 -400 {}
C {lab_pin.sym} 680 -400 0 1 {name=l38 lab=VDD}
N 660 -340 680 -340 {}
C {lab_pin.sym} 680 -340 0 1 {name=l40 lab=VSS}
N 540 -370 500 -370 {}
C {lab_pin.sym} 500 -370 0 0 {name=l42 lab=TRIM_R2[9:0]}
C {sg13g2_pr/rppd.sym} 600 -210 0 0 {name=R2a w=0.5u l=343.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 600 -290 600 -240 {}
N 600 -270 580 -270 {}
C {lab_pin.sym} 580 -270 0 0 {name=l46 lab=a2}
N 600 -180 600 -160 {}
C {lab_pin.sym} 600 -160 0 1 {name=l48 lab=VSS}
C {trim_ladder_r4.sym} 950 -460 0 0 {name=XL4a}
N 950 -620 950 -540 {}
N 1010 -490 1030 -490 {}
C {lab_pin.sym} 1030 -490 0 1 {name=l52 lab=VDD}
N 1010 -430 1030 -430 {}
C {lab_pin.sym} 1030 -430 0 1 {name=l54 lab=VSS}
N 890 -460 850 -460 {}
C {lab_pin.sym} 850 -460 0 0 {name=l56 lab=TRIM_R4[9:0]}
C {sg13g2_pr/rppd.sym} 950 -300 0 0 {name=R4pa w=0.5u l=769.42u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 950 -380 950 -330 {}
N 950 -360 930 -360 {}
C {lab_pin.sym} 930 -360 0 0 {name=l60 lab=a4}
N 950 -270 950 -250 {}
C {lab_pin.sym} 950 -250 0 1 {name=l62 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -820 0 0 {name=MP2 w=5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -850 1320 -880 {}
N 1320 -820 1350 -820 {}
N 1350 -820 1350 -880 {}
N 1280 -820 1260 -820 {}
C {lab_pin.sym} 1260 -820 0 0 {name=l68 lab=pg}
N 1260 -620 1950 -620 {}
C {lab_pin.sym} 1260 -620 0 0 {name=l70 lab=b}
C {sg13g2_pr/rppd.sym} 1320 -540 0 0 {name=R1 w=0.5u l=161.54u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1320 -790 1320 -620 {}
N 1320 -620 1320 -570 {}
C {sg13g2_pr/npn13G2.sym} 1300 -400 0 0 {name=Q2[391:0] model=npn13G2 spiceprefix=X Nx=1}
N 1320 -510 1320 -430 {}
N 1320 -480 1300 -480 {}
C {lab_pin.sym} 1300 -480 0 0 {name=l77 lab=bq}
N 1280 -400 1280 -450 {}
N 1280 -450 1320 -450 {}
N 1320 -370 1320 -350 {}
C {lab_pin.sym} 1320 -350 0 1 {name=l81 lab=VSS}
N 1320 -400 1350 -400 {}
N 1350 -400 1350 -360 {}
N 1350 -360 1320 -360 {}
C {sg13g2_pr/rppd.sym} 1600 -530 0 0 {name=R2hb w=0.5u l=971.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 -620 1600 -560 {}
C {trim_ladder_r2.sym} 1600 -370 0 0 {name=XL2b}
N 1600 -500 1600 -450 {}
N 1600 -480 1580 -480 {}
C {lab_pin.sym} 1580 -480 0 0 {name=l90 lab=bh}
N 1660 -400 1680 -400 {}
C {lab_pin.sym} 1680 -400 0 1 {name=l92 lab=VDD}
N 1660 -340 1680 -340 {}
C {lab_pin.sym} 1680 -340 0 1 {name=l94 lab=VSS}
N 1540 -370 1500 -370 {}
C {lab_pin.sym} 1500 -370 0 0 {name=l96 lab=TRIM_R2[9:0]}
C {sg13g2_pr/rppd.sym} 1600 -210 0 0 {name=R2b w=0.5u l=343.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 -290 1600 -240 {}
N 1600 -270 1580 -270 {}
C {lab_pin.sym} 1580 -270 0 0 {name=l100 lab=b2}
N 1600 -180 1600 -160 {}
C {lab_pin.sym} 1600 -160 0 1 {name=l102 lab=VSS}
C {trim_ladder_r4.sym} 1950 -460 0 0 {name=XL4b}
N 1950 -620 1950 -540 {}
N 2010 -490 2030 -490 {}
C {lab_pin.sym} 2030 -490 0 1 {name=l106 lab=VDD}
N 2010 -430 2030 -430 {}
C {lab_pin.sym} 2030 -430 0 1 {name=l108 lab=VSS}
N 1890 -460 1850 -460 {}
C {lab_pin.sym} 1850 -460 0 0 {name=l110 lab=TRIM_R4[9:0]}
C {sg13g2_pr/rppd.sym} 1950 -300 0 0 {name=R4pb w=0.5u l=769.42u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1950 -380 1950 -330 {}
N 1950 -360 1930 -360 {}
C {lab_pin.sym} 1930 -360 0 0 {name=l114 lab=b4}
N 1950 -270 1950 -250 {}
C {lab_pin.sym} 1950 -250 0 1 {name=l116 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -820 0 0 {name=MP3[1:0] w=5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2320 -850 2320 -880 {}
N 2320 -820 2350 -820 {}
N 2350 -820 2350 -880 {}
N 2280 -820 2260 -820 {}
C {lab_pin.sym} 2260 -820 0 0 {name=l122 lab=pg}
C {sg13g2_pr/npn13G2.sym} 2300 -450 0 0 {name=Q3[48:0] model=npn13G2 spiceprefix=X Nx=1}
N 2320 -790 2320 -480 {}
N 2280 -450 2280 -510 {}
N 2280 -510 2320 -510 {}
N 2320 -420 2320 -400 {}
C {lab_pin.sym} 2320 -400 0 1 {name=l128 lab=VSS}
N 2320 -450 2350 -450 {}
N 2350 -450 2350 -410 {}
N 2350 -410 2320 -410 {}
N 2320 -620 2340 -620 {}
C {lab_pin.sym} 2340 -620 0 1 {name=l133 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -820 0 0 {name=MP5 w=2.5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 -850 2720 -880 {}
N 2720 -820 2750 -820 {}
N 2750 -820 2750 -880 {}
N 2680 -820 2660 -820 {}
C {lab_pin.sym} 2660 -820 0 0 {name=l139 lab=pg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -250 0 0 {name=MN5 w=4u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 -790 2720 -280 {}
N 2680 -250 2680 -310 {}
N 2680 -310 2720 -310 {}
N 2720 -220 2720 -200 {}
C {lab_pin.sym} 2720 -200 0 1 {name=l145 lab=VSS}
N 2720 -250 2750 -250 {}
N 2750 -250 2750 -210 {}
N 2750 -210 2720 -210 {}
N 2720 -400 2740 -400 {}
C {lab_pin.sym} 2740 -400 0 1 {name=l150 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -560 0 1 {name=MP6 w=24u l=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -560 0 0 {name=MP7 w=24u l=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -400 0 0 {name=MN1 w=60u l=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -400 0 1 {name=MN2 w=60u l=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -230 0 0 {name=MN6 w=4u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2940 -590 2940 -610 {}
C {lab_pin.sym} 2940 -610 0 1 {name=l157 lab=VDD}
N 2940 -560 2910 -560 {}
N 2910 -560 2910 -600 {}
N 2910 -600 2940 -600 {}
N 3100 -590 3100 -610 {}
C {lab_pin.sym} 3100 -610 0 1 {name=l162 lab=VDD}
N 3100 -560 3130 -560 {}
N 3130 -560 3130 -600 {}
N 3130 -600 3100 -600 {}
N 2980 -560 3060 -560 {}
N 3020 -560 3020 -500 {}
N 3020 -500 2940 -500 {}
N 2940 -530 2940 -430 {}
N 3100 -530 3100 -430 {}
N 2940 -370 2940 -330 {}
N 2940 -330 3100 -330 {}
N 3100 -330 3100 -370 {}
N 3020 -260 3020 -330 {}
N 2940 -400 2970 -400 {}
N 2970 -400 2970 -450 {}
C {lab_pin.sym} 2970 -450 0 1 {name=l177 lab=VSS}
N 3100 -400 3070 -400 {}
N 3070 -400 3070 -450 {}
C {lab_pin.sym} 3070 -450 0 0 {name=l180 lab=VSS}
N 2900 -400 2880 -400 {}
C {lab_pin.sym} 2880 -400 0 0 {name=l182 lab=a}
N 3140 -400 3160 -400 {}
C {lab_pin.sym} 3160 -400 0 1 {name=l184 lab=b}
N 2980 -230 2960 -230 {}
C {lab_pin.sym} 2960 -230 0 0 {name=l186 lab=nb}
N 3020 -200 3020 -180 {}
C {lab_pin.sym} 3020 -180 0 1 {name=l188 lab=VSS}
N 3020 -230 3050 -230 {}
N 3050 -230 3050 -190 {}
N 3050 -190 3020 -190 {}
N 2940 -470 2920 -470 {}
C {lab_pin.sym} 2920 -470 0 0 {name=l193 lab=x1}
N 3100 -470 3120 -470 {}
C {lab_pin.sym} 3120 -470 0 1 {name=l195 lab=x2}
N 3020 -300 3040 -300 {}
C {lab_pin.sym} 3040 -300 0 1 {name=l197 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -560 0 0 {name=MP8[3:0] w=8u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 -230 0 0 {name=MN7[1:0] w=20u l=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3300 -590 3300 -610 {}
C {lab_pin.sym} 3300 -610 0 1 {name=l201 lab=VDD}
N 3300 -560 3330 -560 {}
N 3330 -560 3330 -600 {}
N 3330 -600 3300 -600 {}
N 3300 -200 3300 -180 {}
C {lab_pin.sym} 3300 -180 0 1 {name=l206 lab=VSS}
N 3300 -230 3330 -230 {}
N 3330 -230 3330 -190 {}
N 3330 -190 3300 -190 {}
N 3260 -560 3240 -560 {}
C {lab_pin.sym} 3240 -560 0 0 {name=l211 lab=x2}
N 3260 -230 3240 -230 {}
C {lab_pin.sym} 3240 -230 0 0 {name=l213 lab=nbh}
N 3300 -530 3300 -260 {}
N 3300 -420 3320 -420 {}
C {lab_pin.sym} 3320 -420 0 1 {name=l216 lab=pg}
C {sg13g2_pr/cap_cmim.sym} 3460 -420 0 0 {name=Cc model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3600 -420 0 0 {name=Cd model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
N 3460 -450 3460 -470 {}
C {lab_pin.sym} 3460 -470 0 1 {name=l220 lab=x2}
N 3600 -450 3600 -470 {}
C {lab_pin.sym} 3600 -470 0 1 {name=l222 lab=VDD}
N 3300 -360 3600 -360 {}
N 3460 -390 3490 -390 {}
C {lab_pin.sym} 3490 -390 0 1 {name=l224 lab=ccz}
N 3600 -390 3600 -360 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 -560 0 1 {name=MS1 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 -560 0 0 {name=MS2[3:0] w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 3980 -230 0 0 {name=Qs model=npn13G2 spiceprefix=X Nx=2}
N 4000 -590 4000 -610 {}
C {lab_pin.sym} 4000 -610 0 1 {name=l230 lab=VDD}
N 4000 -560 3970 -560 {}
N 3970 -560 3970 -600 {}
N 3970 -600 4000 -600 {}
N 4160 -590 4160 -610 {}
C {lab_pin.sym} 4160 -610 0 1 {name=l235 lab=VDD}
N 4160 -560 4190 -560 {}
N 4190 -560 4190 -600 {}
N 4190 -600 4160 -600 {}
N 4040 -560 4120 -560 {}
N 4080 -560 4080 -500 {}
N 4080 -500 4000 -500 {}
N 4000 -530 4000 -260 {}
N 3960 -230 3940 -230 {}
C {lab_pin.sym} 3940 -230 0 0 {name=l244 lab=a}
N 4000 -200 4000 -180 {}
C {lab_pin.sym} 4000 -180 0 1 {name=l246 lab=VSS}
N 4000 -230 4030 -230 {}
N 4030 -230 4030 -190 {}
N 4030 -190 4000 -190 {}
N 4000 -420 3980 -420 {}
C {lab_pin.sym} 3980 -420 0 0 {name=l251 lab=sc}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 -230 0 1 {name=MS3 w=1u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -230 0 0 {name=MS4[3:0] w=1u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4160 -530 4160 -260 {}
N 4200 -230 4280 -230 {}
N 4240 -230 4240 -290 {}
N 4240 -290 4160 -290 {}
N 4160 -200 4160 -180 {}
C {lab_pin.sym} 4160 -180 0 1 {name=l259 lab=VSS}
N 4160 -230 4130 -230 {}
N 4130 -230 4130 -190 {}
N 4130 -190 4160 -190 {}
N 4320 -200 4320 -180 {}
C {lab_pin.sym} 4320 -180 0 1 {name=l264 lab=VSS}
N 4320 -230 4350 -230 {}
N 4350 -230 4350 -190 {}
N 4350 -190 4320 -190 {}
N 4160 -420 4180 -420 {}
C {lab_pin.sym} 4180 -420 0 1 {name=l269 lab=sg}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -560 0 0 {name=MS5 w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4320 -590 4320 -610 {}
C {lab_pin.sym} 4320 -610 0 1 {name=l272 lab=VDD}
N 4320 -560 4350 -560 {}
N 4350 -560 4350 -600 {}
N 4350 -600 4320 -600 {}
N 4280 -560 4260 -560 {}
C {lab_pin.sym} 4260 -560 0 0 {name=l277 lab=VSS}
N 4320 -530 4320 -260 {}
N 4320 -420 4340 -420 {}
C {lab_pin.sym} 4340 -420 0 1 {name=l280 lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -230 0 0 {name=MS6 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4520 -260 4520 -280 {}
C {lab_pin.sym} 4520 -280 0 1 {name=l283 lab=pg}
N 4480 -230 4460 -230 {}
C {lab_pin.sym} 4460 -230 0 0 {name=l285 lab=st}
N 4520 -200 4520 -180 {}
C {lab_pin.sym} 4520 -180 0 1 {name=l287 lab=VSS}
N 4520 -230 4550 -230 {}
N 4550 -230 4550 -190 {}
N 4550 -190 4520 -190 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -560 0 0 {name=MS7 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 -230 0 0 {name=MS8 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4660 -590 4660 -610 {}
C {lab_pin.sym} 4660 -610 0 1 {name=l294 lab=VDD}
N 4660 -560 4690 -560 {}
N 4690 -560 4690 -600 {}
N 4690 -600 4660 -600 {}
N 4660 -200 4660 -180 {}
C {lab_pin.sym} 4660 -180 0 1 {name=l299 lab=VSS}
N 4660 -230 4690 -230 {}
N 4690 -230 4690 -190 {}
N 4690 -190 4660 -190 {}
N 4620 -560 4620 -230 {}
N 4660 -530 4660 -260 {}
N 4620 -400 4600 -400 {}
C {lab_pin.sym} 4600 -400 0 0 {name=l306 lab=st}
N 4660 -400 4680 -400 {}
C {lab_pin.sym} 4680 -400 0 1 {name=l308 lab=stb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -560 0 0 {name=MS9 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4820 -590 4820 -610 {}
C {lab_pin.sym} 4820 -610 0 1 {name=l311 lab=VDD}
N 4820 -560 4850 -560 {}
N 4850 -560 4850 -600 {}
N 4850 -600 4820 -600 {}
N 4780 -560 4760 -560 {}
C {lab_pin.sym} 4760 -560 0 0 {name=l316 lab=stb}
N 4820 -530 4820 -510 {}
C {lab_pin.sym} 4820 -510 0 1 {name=l318 lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -820 0 0 {name=MP4[1:0] w=5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5120 -850 5120 -880 {}
N 5120 -820 5150 -820 {}
N 5150 -820 5150 -880 {}
N 5080 -820 5060 -820 {}
C {lab_pin.sym} 5060 -820 0 0 {name=l324 lab=pg}
C {sg13g2_pr/rppd.sym} 5120 -300 0 0 {name=R3 w=0.5u l=526.925u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 5120 -790 5120 -330 {}
N 5120 -270 5120 -250 {}
C {lab_pin.sym} 5120 -250 0 1 {name=l328 lab=VSS}
N 5120 -600 5240 -600 {}
C {opin.sym} 5240 -600 0 0 {name=p5 lab=VREF}
N 80 -880 5150 -880 {}
C {lab_pin.sym} 80 -880 0 0 {name=l332 lab=VDD}
T {bandgap: sub-1 V current-mode reference with two 10-bit trims} 60 -1100 0 0 0.8 0.8 {}
T {mirror} 60 -960 0 0 0.6 0.6 {}
T {core} 60 -700 0 0 0.6 0.6 {}
T {trims} 560 -700 0 0 0.6 0.6 {}
T {amplifier} 2760 -700 0 0 0.6 0.6 {}
T {start-up} 3900 -700 0 0 0.6 0.6 {}
T {output} 5140 -700 0 0 0.6 0.6 {}
T {QL: 50 npn13G2 Nx=10, collector on node A, base and emitter on VSS. Their collector-substrate
leakage matches that of Q2's 392 units, so Q1 and Q2 lose the same current at 120 C.} 60 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 100 0 0 {name=MP9 w=2.5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3420 70 3420 50 {}
C {lab_pin.sym} 3420 50 0 1 {name=l900 lab=VDD}
N 3420 100 3450 100 {}
N 3450 100 3450 60 {}
N 3450 60 3420 60 {}
N 3380 100 3360 100 {}
C {lab_pin.sym} 3360 100 0 0 {name=l901 lab=pg}
N 3420 130 3420 370 {}
N 3420 250 3440 250 {}
C {lab_pin.sym} 3440 250 0 1 {name=l902 lab=nbh}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 400 0 0 {name=MN10 w=20u l=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3380 400 3380 340 {}
N 3380 340 3420 340 {}
N 3420 430 3420 450 {}
C {lab_pin.sym} 3420 450 0 1 {name=l903 lab=VSS}
N 3420 400 3450 400 {}
N 3450 400 3450 440 {}
N 3450 440 3420 440 {}
C {sg13g2_pr/rppd.sym} 3700 100 0 0 {name=Rz w=0.5u l=300u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3700 70 3700 50 {}
C {lab_pin.sym} 3700 50 0 1 {name=l904 lab=ccz}
N 3700 130 3700 150 {}
C {lab_pin.sym} 3700 150 0 1 {name=l905 lab=pg}
T {second-stage bias and Miller zero} 3340 -20 0 0 0.4 0.4 {}
