# Written by xschem/trim_code.tcl; do not edit.
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VSS}
C {opin.sym} -400 -520 0 0 {name=p2 lab=T2[9:0]}
C {opin.sym} -400 -480 0 0 {name=p3 lab=T4[9:0]}
C {bsource.sym} 0 0 0 0 {name=Br2_9 VAR=V FUNC="V(VDD,VSS)*(floor(code_r2/512)-2*floor(code_r2/1024))" m=1}
N 0 -30 0 -60 {}
C {lab_pin.sym} 0 -60 0 1 {name=l6 lab=T2[9]}
N 0 30 0 60 {}
C {lab_pin.sym} 0 60 0 1 {name=l8 lab=VSS}
C {bsource.sym} 120 0 0 0 {name=Br2_8 VAR=V FUNC="V(VDD,VSS)*(floor(code_r2/256)-2*floor(code_r2/512))" m=1}
N 120 -30 120 -60 {}
C {lab_pin.sym} 120 -60 0 1 {name=l11 lab=T2[8]}
N 120 30 120 60 {}
C {lab_pin.sym} 120 60 0 1 {name=l13 lab=VSS}
C {bsource.sym} 240 0 0 0 {name=Br2_7 VAR=V FUNC="V(VDD,VSS)*(floor(code_r2/128)-2*floor(code_r2/256))" m=1}
N 240 -30 240 -60 {}
C {lab_pin.sym} 240 -60 0 1 {name=l16 lab=T2[7]}
N 240 30 240 60 {}
C {lab_pin.sym} 240 60 0 1 {name=l18 lab=VSS}
C {bsource.sym} 360 0 0 0 {name=Br2_6 VAR=V FUNC="V(VDD,VSS)*(floor(code_r2/64)-2*floor(code_r2/128))" m=1}
N 360 -30 360 -60 {}
C {lab_pin.sym} 360 -60 0 1 {name=l21 lab=T2[6]}
N 360 30 360 60 {}
C {lab_pin.sym} 360 60 0 1 {name=l23 lab=VSS}
C {bsource.sym} 480 0 0 0 {name=Br2_5 VAR=V FUNC="V(VDD,VSS)*(floor(code_r2/32)-2*floor(code_r2/64))" m=1}
N 480 -30 480 -60 {}
C {lab_pin.sym} 480 -60 0 1 {name=l26 lab=T2[5]}
N 480 30 480 60 {}
C {lab_pin.sym} 480 60 0 1 {name=l28 lab=VSS}
C {bsource.sym} 600 0 0 0 {name=Br2_4 VAR=V FUNC="V(VDD,VSS)*(floor(code_r2/16)-2*floor(code_r2/32))" m=1}
N 600 -30 600 -60 {}
C {lab_pin.sym} 600 -60 0 1 {name=l31 lab=T2[4]}
N 600 30 600 60 {}
C {lab_pin.sym} 600 60 0 1 {name=l33 lab=VSS}
C {bsource.sym} 720 0 0 0 {name=Br2_3 VAR=V FUNC="V(VDD,VSS)*(floor(code_r2/8)-2*floor(code_r2/16))" m=1}
N 720 -30 720 -60 {}
C {lab_pin.sym} 720 -60 0 1 {name=l36 lab=T2[3]}
N 720 30 720 60 {}
C {lab_pin.sym} 720 60 0 1 {name=l38 lab=VSS}
C {bsource.sym} 840 0 0 0 {name=Br2_2 VAR=V FUNC="V(VDD,VSS)*(floor(code_r2/4)-2*floor(code_r2/8))" m=1}
N 840 -30 840 -60 {}
C {lab_pin.sym} 840 -60 0 1 {name=l41 lab=T2[2]}
N 840 30 840 60 {}
C {lab_pin.sym} 840 60 0 1 {name=l43 lab=VSS}
C {bsource.sym} 960 0 0 0 {name=Br2_1 VAR=V FUNC="V(VDD,VSS)*(floor(code_r2/2)-2*floor(code_r2/4))" m=1}
N 960 -30 960 -60 {}
C {lab_pin.sym} 960 -60 0 1 {name=l46 lab=T2[1]}
N 960 30 960 60 {}
C {lab_pin.sym} 960 60 0 1 {name=l48 lab=VSS}
C {bsource.sym} 1080 0 0 0 {name=Br2_0 VAR=V FUNC="V(VDD,VSS)*(floor(code_r2/1)-2*floor(code_r2/2))" m=1}
N 1080 -30 1080 -60 {}
C {lab_pin.sym} 1080 -60 0 1 {name=l51 lab=T2[0]}
N 1080 30 1080 60 {}
C {lab_pin.sym} 1080 60 0 1 {name=l53 lab=VSS}
C {bsource.sym} 1200 0 0 0 {name=Br4_9 VAR=V FUNC="V(VDD,VSS)*(floor(code_r4/512)-2*floor(code_r4/1024))" m=1}
N 1200 -30 1200 -60 {}
C {lab_pin.sym} 1200 -60 0 1 {name=l56 lab=T4[9]}
N 1200 30 1200 60 {}
C {lab_pin.sym} 1200 60 0 1 {name=l58 lab=VSS}
C {bsource.sym} 1320 0 0 0 {name=Br4_8 VAR=V FUNC="V(VDD,VSS)*(floor(code_r4/256)-2*floor(code_r4/512))" m=1}
N 1320 -30 1320 -60 {}
C {lab_pin.sym} 1320 -60 0 1 {name=l61 lab=T4[8]}
N 1320 30 1320 60 {}
C {lab_pin.sym} 1320 60 0 1 {name=l63 lab=VSS}
C {bsource.sym} 1440 0 0 0 {name=Br4_7 VAR=V FUNC="V(VDD,VSS)*(floor(code_r4/128)-2*floor(code_r4/256))" m=1}
N 1440 -30 1440 -60 {}
C {lab_pin.sym} 1440 -60 0 1 {name=l66 lab=T4[7]}
N 1440 30 1440 60 {}
C {lab_pin.sym} 1440 60 0 1 {name=l68 lab=VSS}
C {bsource.sym} 1560 0 0 0 {name=Br4_6 VAR=V FUNC="V(VDD,VSS)*(floor(code_r4/64)-2*floor(code_r4/128))" m=1}
N 1560 -30 1560 -60 {}
C {lab_pin.sym} 1560 -60 0 1 {name=l71 lab=T4[6]}
N 1560 30 1560 60 {}
C {lab_pin.sym} 1560 60 0 1 {name=l73 lab=VSS}
C {bsource.sym} 1680 0 0 0 {name=Br4_5 VAR=V FUNC="V(VDD,VSS)*(floor(code_r4/32)-2*floor(code_r4/64))" m=1}
N 1680 -30 1680 -60 {}
C {lab_pin.sym} 1680 -60 0 1 {name=l76 lab=T4[5]}
N 1680 30 1680 60 {}
C {lab_pin.sym} 1680 60 0 1 {name=l78 lab=VSS}
C {bsource.sym} 1800 0 0 0 {name=Br4_4 VAR=V FUNC="V(VDD,VSS)*(floor(code_r4/16)-2*floor(code_r4/32))" m=1}
N 1800 -30 1800 -60 {}
C {lab_pin.sym} 1800 -60 0 1 {name=l81 lab=T4[4]}
N 1800 30 1800 60 {}
C {lab_pin.sym} 1800 60 0 1 {name=l83 lab=VSS}
C {bsource.sym} 1920 0 0 0 {name=Br4_3 VAR=V FUNC="V(VDD,VSS)*(floor(code_r4/8)-2*floor(code_r4/16))" m=1}
N 1920 -30 1920 -60 {}
C {lab_pin.sym} 1920 -60 0 1 {name=l86 lab=T4[3]}
N 1920 30 1920 60 {}
C {lab_pin.sym} 1920 60 0 1 {name=l88 lab=VSS}
C {bsource.sym} 2040 0 0 0 {name=Br4_2 VAR=V FUNC="V(VDD,VSS)*(floor(code_r4/4)-2*floor(code_r4/8))" m=1}
N 2040 -30 2040 -60 {}
C {lab_pin.sym} 2040 -60 0 1 {name=l91 lab=T4[2]}
N 2040 30 2040 60 {}
C {lab_pin.sym} 2040 60 0 1 {name=l93 lab=VSS}
C {bsource.sym} 2160 0 0 0 {name=Br4_1 VAR=V FUNC="V(VDD,VSS)*(floor(code_r4/2)-2*floor(code_r4/4))" m=1}
N 2160 -30 2160 -60 {}
C {lab_pin.sym} 2160 -60 0 1 {name=l96 lab=T4[1]}
N 2160 30 2160 60 {}
C {lab_pin.sym} 2160 60 0 1 {name=l98 lab=VSS}
C {bsource.sym} 2280 0 0 0 {name=Br4_0 VAR=V FUNC="V(VDD,VSS)*(floor(code_r4/1)-2*floor(code_r4/2))" m=1}
N 2280 -30 2280 -60 {}
C {lab_pin.sym} 2280 -60 0 1 {name=l101 lab=T4[0]}
N 2280 30 2280 60 {}
C {lab_pin.sym} 2280 60 0 1 {name=l103 lab=VSS}
T {Trim code of the testbenches: bit i of code_r2 and code_r4 at V(VDD) or 0.} 0 -200 0 0 0.3 0.3 {}
