npn array bench: dVbe of each extracted array against kit npn13G2 devices
* Written by benches/npn_bench.tcl from the npn cases in tests/cases; do not edit.
* A 1:8 array gets 1 uA into each of its two nodes. A plain array is built twice and
* gets 1 uA and 8 uA, so its dVbe comes from the current ratio. The kit devices are
* the same numbers of separate npn13G2 instances, fed the same way. The bias
* hangs from the supply rail, as the core's PMOS mirror feeds these nodes.

Vdd vdd 0 {vdd}

* npn_1to8_1x1
Xa1 a1_q1 a1_q2 0 npn_1to8_1x1
Ia1_q1 vdd a1_q1 1u
Ik1_q1 vdd k1_q1 1u
Xk1_q1_1 k1_q1 k1_q1 0 0 npn13G2 Nx=1
Ia1_q2 vdd a1_q2 1u
Ik1_q2 vdd k1_q2 1u
Xk1_q2_1 k1_q2 k1_q2 0 0 npn13G2 Nx=1
Xk1_q2_2 k1_q2 k1_q2 0 0 npn13G2 Nx=1
Xk1_q2_3 k1_q2 k1_q2 0 0 npn13G2 Nx=1
Xk1_q2_4 k1_q2 k1_q2 0 0 npn13G2 Nx=1
Xk1_q2_5 k1_q2 k1_q2 0 0 npn13G2 Nx=1
Xk1_q2_6 k1_q2 k1_q2 0 0 npn13G2 Nx=1
Xk1_q2_7 k1_q2 k1_q2 0 0 npn13G2 Nx=1
Xk1_q2_8 k1_q2 k1_q2 0 0 npn13G2 Nx=1

* npn_1to8_2x2
Xa2 a2_q1 a2_q2 0 npn_1to8_2x2
Ia2_q1 vdd a2_q1 1u
Ik2_q1 vdd k2_q1 1u
Xk2_q1_1 k2_q1 k2_q1 0 0 npn13G2 Nx=1
Xk2_q1_2 k2_q1 k2_q1 0 0 npn13G2 Nx=1
Xk2_q1_3 k2_q1 k2_q1 0 0 npn13G2 Nx=1
Xk2_q1_4 k2_q1 k2_q1 0 0 npn13G2 Nx=1
Ia2_q2 vdd a2_q2 1u
Ik2_q2 vdd k2_q2 1u
Xk2_q2_1 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_2 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_3 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_4 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_5 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_6 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_7 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_8 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_9 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_10 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_11 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_12 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_13 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_14 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_15 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_16 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_17 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_18 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_19 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_20 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_21 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_22 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_23 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_24 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_25 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_26 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_27 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_28 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_29 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_30 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_31 k2_q2 k2_q2 0 0 npn13G2 Nx=1
Xk2_q2_32 k2_q2 k2_q2 0 0 npn13G2 Nx=1

* npn_1to8_7x7
Xa3 a3_q1 a3_q2 0 npn_1to8_7x7
Ia3_q1 vdd a3_q1 1u
Ik3_q1 vdd k3_q1 1u
Xk3_q1_1 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_2 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_3 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_4 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_5 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_6 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_7 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_8 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_9 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_10 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_11 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_12 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_13 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_14 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_15 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_16 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_17 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_18 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_19 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_20 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_21 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_22 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_23 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_24 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_25 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_26 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_27 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_28 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_29 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_30 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_31 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_32 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_33 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_34 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_35 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_36 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_37 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_38 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_39 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_40 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_41 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_42 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_43 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_44 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_45 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_46 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_47 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_48 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Xk3_q1_49 k3_q1 k3_q1 0 0 npn13G2 Nx=1
Ia3_q2 vdd a3_q2 1u
Ik3_q2 vdd k3_q2 1u
Xk3_q2_1 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_2 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_3 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_4 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_5 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_6 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_7 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_8 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_9 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_10 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_11 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_12 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_13 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_14 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_15 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_16 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_17 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_18 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_19 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_20 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_21 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_22 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_23 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_24 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_25 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_26 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_27 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_28 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_29 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_30 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_31 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_32 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_33 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_34 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_35 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_36 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_37 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_38 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_39 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_40 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_41 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_42 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_43 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_44 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_45 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_46 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_47 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_48 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_49 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_50 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_51 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_52 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_53 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_54 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_55 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_56 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_57 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_58 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_59 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_60 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_61 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_62 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_63 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_64 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_65 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_66 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_67 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_68 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_69 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_70 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_71 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_72 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_73 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_74 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_75 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_76 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_77 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_78 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_79 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_80 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_81 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_82 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_83 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_84 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_85 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_86 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_87 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_88 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_89 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_90 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_91 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_92 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_93 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_94 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_95 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_96 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_97 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_98 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_99 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_100 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_101 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_102 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_103 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_104 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_105 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_106 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_107 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_108 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_109 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_110 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_111 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_112 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_113 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_114 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_115 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_116 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_117 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_118 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_119 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_120 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_121 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_122 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_123 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_124 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_125 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_126 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_127 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_128 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_129 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_130 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_131 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_132 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_133 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_134 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_135 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_136 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_137 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_138 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_139 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_140 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_141 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_142 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_143 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_144 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_145 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_146 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_147 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_148 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_149 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_150 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_151 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_152 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_153 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_154 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_155 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_156 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_157 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_158 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_159 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_160 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_161 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_162 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_163 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_164 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_165 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_166 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_167 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_168 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_169 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_170 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_171 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_172 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_173 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_174 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_175 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_176 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_177 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_178 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_179 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_180 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_181 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_182 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_183 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_184 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_185 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_186 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_187 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_188 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_189 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_190 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_191 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_192 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_193 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_194 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_195 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_196 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_197 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_198 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_199 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_200 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_201 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_202 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_203 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_204 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_205 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_206 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_207 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_208 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_209 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_210 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_211 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_212 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_213 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_214 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_215 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_216 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_217 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_218 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_219 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_220 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_221 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_222 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_223 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_224 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_225 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_226 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_227 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_228 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_229 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_230 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_231 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_232 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_233 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_234 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_235 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_236 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_237 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_238 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_239 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_240 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_241 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_242 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_243 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_244 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_245 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_246 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_247 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_248 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_249 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_250 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_251 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_252 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_253 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_254 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_255 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_256 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_257 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_258 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_259 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_260 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_261 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_262 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_263 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_264 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_265 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_266 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_267 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_268 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_269 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_270 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_271 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_272 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_273 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_274 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_275 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_276 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_277 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_278 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_279 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_280 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_281 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_282 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_283 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_284 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_285 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_286 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_287 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_288 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_289 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_290 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_291 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_292 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_293 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_294 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_295 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_296 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_297 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_298 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_299 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_300 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_301 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_302 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_303 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_304 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_305 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_306 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_307 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_308 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_309 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_310 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_311 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_312 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_313 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_314 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_315 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_316 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_317 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_318 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_319 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_320 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_321 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_322 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_323 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_324 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_325 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_326 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_327 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_328 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_329 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_330 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_331 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_332 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_333 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_334 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_335 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_336 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_337 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_338 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_339 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_340 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_341 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_342 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_343 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_344 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_345 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_346 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_347 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_348 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_349 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_350 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_351 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_352 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_353 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_354 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_355 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_356 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_357 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_358 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_359 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_360 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_361 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_362 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_363 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_364 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_365 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_366 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_367 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_368 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_369 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_370 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_371 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_372 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_373 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_374 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_375 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_376 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_377 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_378 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_379 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_380 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_381 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_382 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_383 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_384 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_385 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_386 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_387 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_388 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_389 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_390 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_391 k3_q2 k3_q2 0 0 npn13G2 Nx=1
Xk3_q2_392 k3_q2 k3_q2 0 0 npn13G2 Nx=1

* npn_plain_7x7
Xa4_i1 a4_i1 0 npn_plain_7x7
Xa4_i8 a4_i8 0 npn_plain_7x7
Ia4_i1 vdd a4_i1 1u
Ik4_i1 vdd k4_i1 1u
Xk4_i1_1 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_2 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_3 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_4 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_5 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_6 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_7 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_8 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_9 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_10 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_11 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_12 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_13 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_14 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_15 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_16 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_17 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_18 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_19 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_20 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_21 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_22 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_23 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_24 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_25 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_26 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_27 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_28 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_29 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_30 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_31 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_32 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_33 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_34 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_35 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_36 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_37 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_38 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_39 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_40 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_41 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_42 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_43 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_44 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_45 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_46 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_47 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_48 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Xk4_i1_49 k4_i1 k4_i1 0 0 npn13G2 Nx=1
Ia4_i8 vdd a4_i8 8u
Ik4_i8 vdd k4_i8 8u
Xk4_i8_1 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_2 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_3 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_4 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_5 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_6 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_7 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_8 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_9 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_10 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_11 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_12 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_13 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_14 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_15 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_16 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_17 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_18 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_19 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_20 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_21 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_22 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_23 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_24 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_25 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_26 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_27 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_28 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_29 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_30 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_31 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_32 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_33 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_34 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_35 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_36 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_37 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_38 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_39 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_40 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_41 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_42 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_43 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_44 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_45 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_46 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_47 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_48 k4_i8 k4_i8 0 0 npn13G2 Nx=1
Xk4_i8_49 k4_i8 k4_i8 0 0 npn13G2 Nx=1

.control
op
let dvbe_array = v(a1_q1) - v(a1_q2)
let dvbe_kit = v(k1_q1) - v(k1_q2)
let error_pct = 100 * abs(dvbe_array - dvbe_kit) / dvbe_kit
let dvbe_mv = 1000 * dvbe_array
echo npn_1to8_1x1
echo dvbe_mv = $&dvbe_mv
echo dvbe_error_pct = $&error_pct
let dvbe_array = v(a2_q1) - v(a2_q2)
let dvbe_kit = v(k2_q1) - v(k2_q2)
let error_pct = 100 * abs(dvbe_array - dvbe_kit) / dvbe_kit
let dvbe_mv = 1000 * dvbe_array
echo npn_1to8_2x2
echo dvbe_mv = $&dvbe_mv
echo dvbe_error_pct = $&error_pct
let dvbe_array = v(a3_q1) - v(a3_q2)
let dvbe_kit = v(k3_q1) - v(k3_q2)
let error_pct = 100 * abs(dvbe_array - dvbe_kit) / dvbe_kit
let dvbe_mv = 1000 * dvbe_array
echo npn_1to8_7x7
echo dvbe_mv = $&dvbe_mv
echo dvbe_error_pct = $&error_pct
let dvbe_array = v(a4_i8) - v(a4_i1)
let dvbe_kit = v(k4_i8) - v(k4_i1)
let error_pct = 100 * abs(dvbe_array - dvbe_kit) / dvbe_kit
let dvbe_mv = 1000 * dvbe_array
echo npn_plain_7x7
echo dvbe_mv = $&dvbe_mv
echo dvbe_error_pct = $&error_pct
.endc
.end
