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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -820 0 0 {name=MP1 w=80u l=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -850 120 -880 {}
N 120 -820 150 -820 {}
N 150 -820 150 -880 {}
N 80 -820 60 -820 {}
C {lab_pin.sym} 60 -820 0 0 {name=l9 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -720 0 0 {name=MC1 w=40u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -790 120 -750 {}
N 120 -770 100 -770 {}
C {lab_pin.sym} 100 -770 0 0 {name=l400 lab=m1}
N 120 -720 150 -720 {}
N 150 -720 150 -820 {}
N 80 -720 60 -720 {}
C {lab_pin.sym} 60 -720 0 0 {name=l401 lab=vcg}
N 60 -620 950 -620 {}
C {lab_pin.sym} 60 -620 0 0 {name=l11 lab=a}
N 120 -690 120 -620 {}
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
C {sg13g2_pr/rppd.sym} 600 -210 0 0 {name=R2a w=0.5u l=343.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 600 -270 580 -270 {}
C {lab_pin.sym} 580 -270 0 0 {name=l46 lab=a2}
N 600 -180 600 -160 {}
C {lab_pin.sym} 600 -160 0 1 {name=l48 lab=VSS}
C {trim_ladder_r4.sym} 950 -500 0 0 {name=XL4a}
N 950 -620 950 -580 {}
N 890 -520 870 -520 {}
C {lab_pin.sym} 870 -520 0 0 {name=l52 lab=d4g[9:0]}
N 890 -480 870 -480 {}
C {lab_pin.sym} 870 -480 0 0 {name=l53 lab=d4gb[9:0]}
N 1010 -500 1030 -500 {}
C {lab_pin.sym} 1030 -500 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/rppd.sym} 950 -330 0 0 {name=R4pa w=0.5u l=769.42u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 950 -420 950 -360 {}
N 950 -390 930 -390 {}
C {lab_pin.sym} 930 -390 0 0 {name=l60 lab=a4}
N 950 -300 950 -280 {}
C {lab_pin.sym} 950 -280 0 1 {name=l62 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -820 0 0 {name=MP2 w=80u l=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -850 1320 -880 {}
N 1320 -820 1350 -820 {}
N 1350 -820 1350 -880 {}
N 1280 -820 1260 -820 {}
C {lab_pin.sym} 1260 -820 0 0 {name=l68 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -720 0 0 {name=MC2 w=40u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -790 1320 -750 {}
N 1320 -770 1300 -770 {}
C {lab_pin.sym} 1300 -770 0 0 {name=l402 lab=m2}
N 1320 -720 1350 -720 {}
N 1350 -720 1350 -820 {}
N 1280 -720 1260 -720 {}
C {lab_pin.sym} 1260 -720 0 0 {name=l403 lab=vcg}
N 1260 -620 1950 -620 {}
C {lab_pin.sym} 1260 -620 0 0 {name=l70 lab=b}
C {sg13g2_pr/rppd.sym} 1320 -540 0 0 {name=R1 w=1u l=319.57u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1320 -690 1320 -620 {}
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
C {sg13g2_pr/rppd.sym} 1600 -210 0 0 {name=R2b w=0.5u l=343.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 -270 1580 -270 {}
C {lab_pin.sym} 1580 -270 0 0 {name=l100 lab=b2}
N 1600 -180 1600 -160 {}
C {lab_pin.sym} 1600 -160 0 1 {name=l102 lab=VSS}
C {trim_ladder_r4.sym} 1950 -500 0 0 {name=XL4b}
N 1950 -620 1950 -580 {}
N 1890 -520 1870 -520 {}
C {lab_pin.sym} 1870 -520 0 0 {name=l106 lab=d4g[9:0]}
N 1890 -480 1870 -480 {}
C {lab_pin.sym} 1870 -480 0 0 {name=l107 lab=d4gb[9:0]}
N 2010 -500 2030 -500 {}
C {lab_pin.sym} 2030 -500 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/rppd.sym} 1950 -330 0 0 {name=R4pb w=0.5u l=769.42u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1950 -420 1950 -360 {}
N 1950 -390 1930 -390 {}
C {lab_pin.sym} 1930 -390 0 0 {name=l114 lab=b4}
N 1950 -300 1950 -280 {}
C {lab_pin.sym} 1950 -280 0 1 {name=l116 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -820 0 0 {name=MP3A w=80u l=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2320 -850 2320 -880 {}
N 2320 -820 2350 -820 {}
N 2350 -820 2350 -880 {}
N 2280 -820 2260 -820 {}
C {lab_pin.sym} 2260 -820 0 0 {name=l122 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -720 0 0 {name=MC3A w=40u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2320 -790 2320 -750 {}
N 2320 -770 2300 -770 {}
C {lab_pin.sym} 2300 -770 0 0 {name=l404 lab=m3a}
N 2320 -720 2350 -720 {}
N 2350 -720 2350 -820 {}
N 2280 -720 2260 -720 {}
C {lab_pin.sym} 2260 -720 0 0 {name=l405 lab=vcg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -820 0 0 {name=MP3B w=80u l=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 -850 2520 -880 {}
N 2520 -820 2550 -820 {}
N 2550 -820 2550 -880 {}
N 2480 -820 2460 -820 {}
C {lab_pin.sym} 2460 -820 0 0 {name=l406 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -720 0 0 {name=MC3B w=40u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 -790 2520 -750 {}
N 2520 -770 2500 -770 {}
C {lab_pin.sym} 2500 -770 0 0 {name=l407 lab=m3b}
N 2520 -720 2550 -720 {}
N 2550 -720 2550 -820 {}
N 2480 -720 2460 -720 {}
C {lab_pin.sym} 2460 -720 0 0 {name=l408 lab=vcg}
C {sg13g2_pr/npn13G2.sym} 2300 -450 0 0 {name=Q3[48:0] model=npn13G2 spiceprefix=X Nx=1}
N 2320 -690 2320 -480 {}
N 2280 -450 2280 -510 {}
N 2280 -510 2320 -510 {}
N 2320 -420 2320 -400 {}
C {lab_pin.sym} 2320 -400 0 1 {name=l128 lab=VSS}
N 2320 -450 2350 -450 {}
N 2350 -450 2350 -410 {}
N 2350 -410 2320 -410 {}
N 2520 -690 2520 -620 {}
N 2320 -620 2520 -620 {}
N 2520 -620 2540 -620 {}
C {lab_pin.sym} 2540 -620 0 1 {name=l133 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -820 0 0 {name=MP5 w=5u l=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 -850 2720 -880 {}
N 2720 -820 2750 -820 {}
N 2750 -820 2750 -880 {}
N 2680 -820 2660 -820 {}
C {lab_pin.sym} 2660 -820 0 0 {name=l139 lab=pgf}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -720 0 0 {name=MC5 w=20u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 -790 2720 -750 {}
N 2720 -770 2700 -770 {}
C {lab_pin.sym} 2700 -770 0 0 {name=l409 lab=m5}
N 2720 -720 2750 -720 {}
N 2750 -720 2750 -820 {}
N 2680 -720 2660 -720 {}
C {lab_pin.sym} 2660 -720 0 0 {name=l410 lab=vcg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -250 0 0 {name=MN5 w=4u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 -690 2720 -280 {}
N 2680 -250 2680 -310 {}
N 2680 -310 2720 -310 {}
N 2720 -220 2720 -200 {}
C {lab_pin.sym} 2720 -200 0 1 {name=l145 lab=VSS}
N 2720 -250 2750 -250 {}
N 2750 -250 2750 -210 {}
N 2750 -210 2720 -210 {}
N 2720 -400 2740 -400 {}
C {lab_pin.sym} 2740 -400 0 1 {name=l150 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -560 0 1 {name=MP6 w=96u l=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -560 0 0 {name=MP7 w=96u l=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -400 0 0 {name=MN1 w=120u l=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -400 0 1 {name=MN2 w=120u l=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -230 0 0 {name=MN6 w=8u l=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -560 0 0 {name=MP8[15:0] w=8u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -230 0 0 {name=MN7[3:0] w=20u l=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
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
N 3300 -530 3300 -360 {}
N 3300 -300 3300 -260 {}
N 3300 -280 3320 -280 {}
C {lab_pin.sym} 3320 -280 0 1 {name=l7104 lab=s7[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -330 0 0 {name=MN8[3:0] w=20u l=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3260 -330 3240 -330 {}
C {lab_pin.sym} 3240 -330 0 0 {name=l7105 lab=nbc}
N 3300 -330 3330 -330 {}
C {lab_pin.sym} 3330 -330 0 1 {name=l7106 lab=VSS}
N 3300 -420 3320 -420 {}
C {lab_pin.sym} 3320 -420 0 1 {name=l216 lab=pg}
C {sg13g2_pr/cap_cmim.sym} 3600 -420 0 0 {name=Cc model=cap_cmim w=150u l=150u m=1 spiceprefix=X}
N 3600 -450 3600 -470 {}
C {lab_pin.sym} 3600 -470 0 1 {name=l220 lab=x2}
N 3600 -390 3600 -370 {}
C {lab_pin.sym} 3600 -370 0 1 {name=l224 lab=ccz}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -230 0 0 {name=MS6 w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4520 -260 4520 -280 {}
C {lab_pin.sym} 4520 -280 0 1 {name=l283 lab=pg}
N 4480 -230 4460 -230 {}
C {lab_pin.sym} 4460 -230 0 0 {name=l285 lab=st}
N 4520 -200 4520 -180 {}
C {lab_pin.sym} 4520 -180 0 1 {name=l287 lab=VSS}
N 4520 -230 4550 -230 {}
N 4550 -230 4550 -190 {}
N 4550 -190 4520 -190 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -450 0 0 {name=MS11 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4520 -480 4520 -500 {}
C {lab_pin.sym} 4520 -500 0 1 {name=l411 lab=VDD}
N 4480 -450 4460 -450 {}
C {lab_pin.sym} 4460 -450 0 0 {name=l412 lab=stb}
N 4520 -420 4520 -400 {}
C {lab_pin.sym} 4520 -400 0 1 {name=l413 lab=nb}
N 4520 -450 4550 -450 {}
N 4550 -450 4550 -490 {}
N 4550 -490 4520 -490 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -560 0 0 {name=MS9 w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4820 -590 4820 -610 {}
C {lab_pin.sym} 4820 -610 0 1 {name=l311 lab=VDD}
N 4820 -560 4850 -560 {}
N 4850 -560 4850 -600 {}
N 4850 -600 4820 -600 {}
N 4780 -560 4760 -560 {}
C {lab_pin.sym} 4760 -560 0 0 {name=l316 lab=stb}
N 4820 -530 4820 -510 {}
C {lab_pin.sym} 4820 -510 0 1 {name=l318 lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -820 0 0 {name=MP4A w=80u l=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5120 -850 5120 -880 {}
N 5120 -820 5150 -820 {}
N 5150 -820 5150 -880 {}
N 5080 -820 5060 -820 {}
C {lab_pin.sym} 5060 -820 0 0 {name=l324 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -720 0 0 {name=MC4A w=40u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5120 -790 5120 -750 {}
N 5120 -770 5100 -770 {}
C {lab_pin.sym} 5100 -770 0 0 {name=l414 lab=m4a}
N 5120 -720 5150 -720 {}
N 5150 -720 5150 -820 {}
N 5080 -720 5060 -720 {}
C {lab_pin.sym} 5060 -720 0 0 {name=l415 lab=vcg}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -820 0 0 {name=MP4B w=80u l=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5320 -850 5320 -880 {}
N 5320 -820 5350 -820 {}
N 5350 -820 5350 -880 {}
N 5280 -820 5260 -820 {}
C {lab_pin.sym} 5260 -820 0 0 {name=l416 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -720 0 0 {name=MC4B w=40u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5320 -790 5320 -750 {}
N 5320 -770 5300 -770 {}
C {lab_pin.sym} 5300 -770 0 0 {name=l417 lab=m4b}
N 5320 -720 5350 -720 {}
N 5350 -720 5350 -820 {}
N 5280 -720 5260 -720 {}
C {lab_pin.sym} 5260 -720 0 0 {name=l418 lab=vcg}
C {sg13g2_pr/rppd.sym} 5120 -300 0 0 {name=R3 w=1u l=833.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 5120 -690 5120 -600 {}
N 5120 -600 5120 -330 {}
N 5120 -270 5120 -250 {}
C {lab_pin.sym} 5120 -250 0 1 {name=l328 lab=VSS}
N 5320 -690 5320 -600 {}
N 5120 -600 5320 -600 {}
N 5320 -600 5440 -600 {}
C {opin.sym} 5440 -600 0 0 {name=p5 lab=VREF}
N 80 -880 5350 -880 {}
C {lab_pin.sym} 80 -880 0 0 {name=l332 lab=VDD}
C {sg13g2_pr/rppd.sym} 600 -560 0 0 {name=R2ha w=0.5u l=971.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 600 -620 600 -590 {}
C {trim_ladder_r2.sym} 600 -450 0 0 {name=XL2a}
N 600 -530 580 -530 {}
C {lab_pin.sym} 580 -530 0 0 {name=l7000 lab=ah}
N 540 -470 520 -470 {}
C {lab_pin.sym} 520 -470 0 0 {name=l7001 lab=d2g[9:0]}
N 540 -430 520 -430 {}
C {lab_pin.sym} 520 -430 0 0 {name=l7002 lab=d2gb[9:0]}
N 660 -450 680 -450 {}
C {lab_pin.sym} 680 -450 0 1 {name=l7003 lab=VSS}
N 600 -370 600 -240 {}
C {sg13g2_pr/rppd.sym} 1600 -560 0 0 {name=R2hb w=0.5u l=971.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 -620 1600 -590 {}
C {trim_ladder_r2.sym} 1600 -450 0 0 {name=XL2b}
N 1600 -530 1580 -530 {}
C {lab_pin.sym} 1580 -530 0 0 {name=l7100 lab=bh}
N 1540 -470 1520 -470 {}
C {lab_pin.sym} 1520 -470 0 0 {name=l7101 lab=d2g[9:0]}
N 1540 -430 1520 -430 {}
C {lab_pin.sym} 1520 -430 0 0 {name=l7102 lab=d2gb[9:0]}
N 1660 -450 1680 -450 {}
C {lab_pin.sym} 1680 -450 0 1 {name=l7103 lab=VSS}
N 1600 -370 1600 -240 {}
T {bandgap: sub-1 V current-mode reference with two 10-bit trims} 60 -1180 0 0 0.8 0.8 {}
T {mirror} 60 -960 0 0 0.6 0.6 {}
T {core} 160 -600 0 0 0.6 0.6 {}
T {trims} 560 -700 0 0 0.6 0.6 {}
T {amplifier} 2800 -700 0 0 0.6 0.6 {}
T {start-up} 3900 -700 0 0 0.6 0.6 {}
T {output} 5140 -960 0 0 0.6 0.6 {}
T {Every mirror device has a cascode on vcg. MP5, MP9 and MPH take their gate from pgf,
the mirror gate after Rf and Cf, and MPH feeds the ladder drivers' supply vh.} 60 -1080 0 0 0.4 0.4 {}
T {QL: 50 npn13G2 Nx=10, collector on node A, base and emitter on VSS. Their collector-substrate
leakage matches that of Q2's 392 units, so Q1 and Q2 lose the same current at 120 C.} 60 -120 0 0 0.4 0.4 {}
T {Until the core starts, MS6 pulls pg down, MS11 feeds the tail bias nb
and MS9 holds x2 up weakly.} 3900 -100 0 0 0.4 0.4 {}
T {cascode bias} 60 0 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MPB w=1.2u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 120 220 100 {}
C {lab_pin.sym} 220 100 0 1 {name=l420 lab=VDD}
N 220 150 250 150 {}
N 250 150 250 110 {}
N 250 110 220 110 {}
N 180 150 180 210 {}
N 180 210 220 210 {}
N 220 180 220 370 {}
N 220 280 240 280 {}
C {lab_pin.sym} 240 280 0 1 {name=l421 lab=vcg}
C {sg13g2_pr/rppd.sym} 220 400 0 0 {name=RB w=0.5u l=2500u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 220 430 220 450 {}
C {lab_pin.sym} 220 450 0 1 {name=l423 lab=VSS}
T {filtered mirror gate and VH} 560 0 0 0 0.6 0.6 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=Rf w=0.5u l=1923.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 600 170 600 150 {}
C {lab_pin.sym} 600 150 0 1 {name=l424 lab=pg}
N 600 230 600 300 {}
N 600 300 800 300 {}
N 600 300 600 320 {}
C {lab_pin.sym} 600 320 0 1 {name=l425 lab=pgf}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=Cf model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 800 170 800 150 {}
C {lab_pin.sym} 800 150 0 1 {name=l426 lab=VDD}
N 800 230 800 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPH w=10u l=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 170 1020 150 {}
C {lab_pin.sym} 1020 150 0 1 {name=l427 lab=VDD}
N 1020 200 1050 200 {}
N 1050 200 1050 160 {}
N 1050 160 1020 160 {}
N 980 200 960 200 {}
C {lab_pin.sym} 960 200 0 0 {name=l428 lab=pgf}
N 1020 230 1020 320 {}
N 1020 280 1040 280 {}
C {lab_pin.sym} 1040 280 0 1 {name=l429 lab=vh}
C {sg13g2_pr/rppd.sym} 1020 350 0 0 {name=RH w=0.5u l=1187.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1020 380 1020 400 {}
C {lab_pin.sym} 1020 400 0 1 {name=l430 lab=VSS}
T {ladder drivers} 1460 0 0 0 0.6 0.6 {}
C {trim_driver.sym} 1600 250 0 0 {name=XD2}
N 1600 170 1600 150 {}
C {lab_pin.sym} 1600 150 0 1 {name=l431 lab=vh}
N 1600 330 1600 350 {}
C {lab_pin.sym} 1600 350 0 1 {name=l432 lab=VSS}
N 1520 250 1500 250 {}
C {lab_pin.sym} 1500 250 0 0 {name=l433 lab=TRIM_R2[9:0]}
N 1680 230 1700 230 {}
C {lab_pin.sym} 1700 230 0 1 {name=l434 lab=d2g[9:0]}
N 1680 270 1700 270 {}
C {lab_pin.sym} 1700 270 0 1 {name=l435 lab=d2gb[9:0]}
C {trim_driver.sym} 2100 250 0 0 {name=XD4}
N 2100 170 2100 150 {}
C {lab_pin.sym} 2100 150 0 1 {name=l436 lab=vh}
N 2100 330 2100 350 {}
C {lab_pin.sym} 2100 350 0 1 {name=l437 lab=VSS}
N 2020 250 2000 250 {}
C {lab_pin.sym} 2000 250 0 0 {name=l438 lab=TRIM_R4[9:0]}
N 2180 230 2200 230 {}
C {lab_pin.sym} 2200 230 0 1 {name=l439 lab=d4g[9:0]}
N 2180 270 2200 270 {}
C {lab_pin.sym} 2200 270 0 1 {name=l440 lab=d4gb[9:0]}
T {second-stage bias and Miller zero} 3340 0 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 150 0 0 {name=MP9 w=5u l=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3420 120 3420 100 {}
C {lab_pin.sym} 3420 100 0 1 {name=l900 lab=VDD}
N 3420 150 3450 150 {}
N 3450 150 3450 110 {}
N 3450 110 3420 110 {}
N 3380 150 3360 150 {}
C {lab_pin.sym} 3360 150 0 0 {name=l901 lab=pgf}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 250 0 0 {name=MC9 w=20u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3420 180 3420 220 {}
N 3420 200 3400 200 {}
C {lab_pin.sym} 3400 200 0 0 {name=l441 lab=m9}
N 3420 250 3450 250 {}
N 3450 250 3450 150 {}
N 3380 250 3360 250 {}
C {lab_pin.sym} 3360 250 0 0 {name=l442 lab=vcg}
N 3420 280 3420 300 {}
C {lab_pin.sym} 3420 300 0 1 {name=l7107 lab=nbc}
N 3420 330 3420 420 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 350 0 0 {name=MN11 w=20u l=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3580 320 3580 300 {}
C {lab_pin.sym} 3580 300 0 1 {name=l7108 lab=nbc}
N 3540 350 3520 350 {}
C {lab_pin.sym} 3520 350 0 0 {name=l7109 lab=nbc}
N 3580 380 3580 400 {}
C {lab_pin.sym} 3580 400 0 1 {name=l7110 lab=nbh}
N 3580 350 3610 350 {}
C {lab_pin.sym} 3610 350 0 1 {name=l7111 lab=VSS}
N 3420 340 3440 340 {}
C {lab_pin.sym} 3440 340 0 1 {name=l902 lab=nbh}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 450 0 0 {name=MN10 w=20u l=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3380 450 3380 390 {}
N 3380 390 3420 390 {}
N 3420 480 3420 500 {}
C {lab_pin.sym} 3420 500 0 1 {name=l903 lab=VSS}
N 3420 450 3450 450 {}
N 3450 450 3450 490 {}
N 3450 490 3420 490 {}
C {sg13g2_pr/rppd.sym} 3700 150 0 0 {name=Rz w=0.5u l=200u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3700 120 3700 100 {}
C {lab_pin.sym} 3700 100 0 1 {name=l904 lab=ccz}
N 3700 180 3700 200 {}
C {lab_pin.sym} 3700 200 0 1 {name=l905 lab=pg}
