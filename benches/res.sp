resistor array bench: string ratios of each extracted array against kit devices
* Written by benches/res_bench.tcl from the resistor array cases in tests/cases; do not edit.
* Each string of an array (a group, or groups joined in series) gets 1 uA from
* the supply rail and ends on ground. The kit devices are the same segments as
* separate rppd and rsil instances, strung the same way. Each group's resistance
* is compared with its kit string, and the ratio of each string to the first
* with the same ratio of the kit strings. An array of one string has no ratio.

Vdd vdd 0 {vdd}

* res_r1_r3
Xa1 a1_a1 0 a1_b1 0 0 res_r1_r3
Xk1_RB_1 k1_b1 k1_b_1 0 rppd w=1u l=31.54u b=0
Xk1_RB_2 k1_b_1 k1_b_2 0 rppd w=1u l=31.54u b=0
Xk1_RA_1 k1_a1 k1_a_1 0 rppd w=1u l=31.54u b=0
Xk1_RB_3 k1_b_2 k1_b_3 0 rppd w=1u l=31.54u b=0
Xk1_RB_4 k1_b_3 k1_b_4 0 rppd w=1u l=31.54u b=0
Xk1_RA_2 k1_a_1 k1_a_2 0 rppd w=1u l=31.54u b=0
Xk1_RB_5 k1_b_4 k1_b_5 0 rppd w=1u l=31.54u b=0
Xk1_RB_6 k1_b_5 k1_b_6 0 rppd w=1u l=31.54u b=0
Xk1_RB_7 k1_b_6 k1_b_7 0 rppd w=1u l=31.54u b=0
Xk1_RA_3 k1_a_2 k1_a_3 0 rppd w=1u l=31.54u b=0
Xk1_RB_8 k1_b_7 k1_b_8 0 rppd w=1u l=31.54u b=0
Xk1_RB_9 k1_b_8 k1_b_9 0 rppd w=1u l=31.54u b=0
Xk1_RB_10 k1_b_9 k1_b_10 0 rppd w=1u l=31.54u b=0
Xk1_RA_4 k1_a_3 k1_a_4 0 rppd w=1u l=31.54u b=0
Xk1_RB_11 k1_b_10 k1_b_11 0 rppd w=1u l=31.54u b=0
Xk1_RB_12 k1_b_11 k1_b_12 0 rppd w=1u l=31.54u b=0
Xk1_RA_5 k1_a_4 k1_a_5 0 rppd w=1u l=31.54u b=0
Xk1_RB_13 k1_b_12 k1_b_13 0 rppd w=1u l=31.54u b=0
Xk1_RB_14 k1_b_13 k1_b_14 0 rppd w=1u l=31.54u b=0
Xk1_RA_6 k1_a_5 k1_a_6 0 rppd w=1u l=31.54u b=0
Xk1_RB_15 k1_b_14 k1_b_15 0 rppd w=1u l=31.54u b=0
Xk1_RB_16 k1_b_15 k1_b_16 0 rppd w=1u l=31.54u b=0
Xk1_RA_7 k1_a_6 k1_a_7 0 rppd w=1u l=31.54u b=0
Xk1_RB_17 k1_b_16 k1_b_17 0 rppd w=1u l=31.54u b=0
Xk1_RB_18 k1_b_17 k1_b_18 0 rppd w=1u l=31.54u b=0
Xk1_RB_19 k1_b_18 k1_b_19 0 rppd w=1u l=31.54u b=0
Xk1_RA_8 k1_a_7 k1_a_8 0 rppd w=1u l=31.54u b=0
Xk1_RB_20 k1_b_19 k1_b_20 0 rppd w=1u l=31.54u b=0
Xk1_RB_21 k1_b_20 k1_b_21 0 rppd w=1u l=31.54u b=0
Xk1_RB_22 k1_b_21 k1_b_22 0 rppd w=1u l=31.54u b=0
Xk1_RA_9 k1_a_8 k1_a_9 0 rppd w=1u l=31.54u b=0
Xk1_RB_23 k1_b_22 k1_b_23 0 rppd w=1u l=31.54u b=0
Xk1_RB_24 k1_b_23 k1_b_24 0 rppd w=1u l=31.54u b=0
Xk1_RA_10 k1_a_9 0 0 rppd w=1u l=31.54u b=0
Xk1_RB_25 k1_b_24 k1_b_25 0 rppd w=1u l=31.54u b=0
Xk1_RB_26 k1_b_25 0 0 rppd w=1u l=31.54u b=0
Ia1_a1 vdd a1_a1 1u
Ik1_a1 vdd k1_a1 1u
Ia1_b1 vdd a1_b1 1u
Ik1_b1 vdd k1_b1 1u

* res_r2_pair
Xa2 a2_a1 0 a2_b1 0 0 res_r2_pair
Xk2_RA_1 k2_a1 k2_a_1 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_1 k2_b1 k2_b_1 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_2 k2_b_1 k2_b_2 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_2 k2_a_1 k2_a_2 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_3 k2_a_2 k2_a_3 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_3 k2_b_2 k2_b_3 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_4 k2_b_3 k2_b_4 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_4 k2_a_3 k2_a_4 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_5 k2_a_4 k2_a_5 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_5 k2_b_4 k2_b_5 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_6 k2_b_5 k2_b_6 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_6 k2_a_5 k2_a_6 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_7 k2_a_6 k2_a_7 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_7 k2_b_6 k2_b_7 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_8 k2_b_7 k2_b_8 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_8 k2_a_7 k2_a_8 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_9 k2_a_8 k2_a_9 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_9 k2_b_8 k2_b_9 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_10 k2_b_9 k2_b_10 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_10 k2_a_9 k2_a_10 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_11 k2_a_10 k2_a_11 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_11 k2_b_10 k2_b_11 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_12 k2_b_11 k2_b_12 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_12 k2_a_11 k2_a_12 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_13 k2_a_12 k2_a_13 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_13 k2_b_12 k2_b_13 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_14 k2_b_13 k2_b_14 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_14 k2_a_13 k2_a_14 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_15 k2_a_14 k2_a_15 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_15 k2_b_14 k2_b_15 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_16 k2_b_15 k2_b_16 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_16 k2_a_15 k2_a_16 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_17 k2_a_16 k2_a_17 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_17 k2_b_16 k2_b_17 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_18 k2_b_17 k2_b_18 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_18 k2_a_17 k2_a_18 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_19 k2_a_18 k2_a_19 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_19 k2_b_18 k2_b_19 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_20 k2_b_19 k2_b_20 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_20 k2_a_19 k2_a_20 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_21 k2_a_20 k2_a_21 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_21 k2_b_20 k2_b_21 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_22 k2_b_21 k2_b_22 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_22 k2_a_21 k2_a_22 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_23 k2_a_22 k2_a_23 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_23 k2_b_22 k2_b_23 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_24 k2_b_23 k2_b_24 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_24 k2_a_23 k2_a_24 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_25 k2_a_24 k2_a_25 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_25 k2_b_24 k2_b_25 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_26 k2_b_25 k2_b_26 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_26 k2_a_25 k2_a_26 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_27 k2_a_26 k2_a_27 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_27 k2_b_26 k2_b_27 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_28 k2_b_27 k2_b_28 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_28 k2_a_27 k2_a_28 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_29 k2_a_28 k2_a_29 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_29 k2_b_28 k2_b_29 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_30 k2_b_29 k2_b_30 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_30 k2_a_29 k2_a_30 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_31 k2_a_30 k2_a_31 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_31 k2_b_30 k2_b_31 0 rppd w=0.5u l=40.83u b=0
Xk2_RB_32 k2_b_31 0 0 rppd w=0.5u l=40.83u b=0
Xk2_RA_32 k2_a_31 0 0 rppd w=0.5u l=40.83u b=0
Ia2_a1 vdd a2_a1 1u
Ik2_a1 vdd k2_a1 1u
Ia2_b1 vdd a2_b1 1u
Ik2_b1 vdd k2_b1 1u

* res_r4_pair
Xa3 a3_a1 a3_ac 0 a3_b1 a3_bd 0 0 res_r4_pair
Xk3_RC_1 k3_ac k3_c_1 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_1 k3_bd k3_d_1 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_2 k3_d_1 k3_d_2 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_2 k3_c_1 k3_c_2 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_3 k3_c_2 k3_c_3 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_3 k3_d_2 k3_d_3 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_4 k3_d_3 k3_d_4 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_4 k3_c_3 k3_c_4 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_5 k3_c_4 k3_c_5 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_5 k3_d_4 k3_d_5 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_6 k3_d_5 k3_d_6 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_6 k3_c_5 k3_c_6 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_7 k3_c_6 k3_c_7 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_7 k3_d_6 k3_d_7 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_8 k3_d_7 k3_d_8 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_8 k3_c_7 k3_c_8 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_9 k3_c_8 k3_c_9 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_9 k3_d_8 k3_d_9 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_10 k3_d_9 k3_d_10 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_10 k3_c_9 k3_c_10 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_11 k3_c_10 k3_c_11 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_11 k3_d_10 k3_d_11 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_12 k3_d_11 k3_d_12 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_12 k3_c_11 k3_c_12 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_13 k3_c_12 k3_c_13 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_13 k3_d_12 k3_d_13 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_14 k3_d_13 k3_d_14 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_14 k3_c_13 k3_c_14 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_15 k3_c_14 k3_c_15 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_15 k3_d_14 k3_d_15 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_16 k3_d_15 k3_d_16 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_16 k3_c_15 k3_c_16 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_17 k3_c_16 k3_c_17 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_17 k3_d_16 k3_d_17 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_18 k3_d_17 k3_d_18 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_18 k3_c_17 k3_c_18 0 rsil w=0.5u l=47.99u b=0
Xk3_RA_1 k3_a1 k3_a_1 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_1 k3_b1 k3_b_1 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_2 k3_b_1 k3_b_2 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_2 k3_a_1 k3_a_2 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_3 k3_a_2 k3_a_3 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_3 k3_b_2 k3_b_3 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_4 k3_b_3 k3_b_4 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_4 k3_a_3 k3_a_4 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_5 k3_a_4 k3_a_5 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_5 k3_b_4 k3_b_5 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_6 k3_b_5 k3_b_6 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_6 k3_a_5 k3_a_6 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_7 k3_a_6 k3_a_7 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_7 k3_b_6 k3_b_7 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_8 k3_b_7 k3_b_8 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_8 k3_a_7 k3_a_8 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_9 k3_a_8 k3_a_9 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_9 k3_b_8 k3_b_9 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_10 k3_b_9 k3_b_10 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_10 k3_a_9 k3_a_10 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_11 k3_a_10 k3_a_11 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_11 k3_b_10 k3_b_11 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_12 k3_b_11 k3_b_12 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_12 k3_a_11 k3_a_12 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_13 k3_a_12 k3_a_13 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_13 k3_b_12 k3_b_13 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_14 k3_b_13 k3_b_14 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_14 k3_a_13 k3_a_14 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_15 k3_a_14 k3_a_15 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_15 k3_b_14 k3_b_15 0 rppd w=0.5u l=47.83u b=0
Xk3_RB_16 k3_b_15 k3_bd 0 rppd w=0.5u l=47.83u b=0
Xk3_RA_16 k3_a_15 k3_ac 0 rppd w=0.5u l=47.83u b=0
Xk3_RC_19 k3_c_18 k3_c_19 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_19 k3_d_18 k3_d_19 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_20 k3_d_19 k3_d_20 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_20 k3_c_19 k3_c_20 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_21 k3_c_20 k3_c_21 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_21 k3_d_20 k3_d_21 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_22 k3_d_21 k3_d_22 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_22 k3_c_21 k3_c_22 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_23 k3_c_22 k3_c_23 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_23 k3_d_22 k3_d_23 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_24 k3_d_23 k3_d_24 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_24 k3_c_23 k3_c_24 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_25 k3_c_24 k3_c_25 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_25 k3_d_24 k3_d_25 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_26 k3_d_25 k3_d_26 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_26 k3_c_25 k3_c_26 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_27 k3_c_26 k3_c_27 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_27 k3_d_26 k3_d_27 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_28 k3_d_27 k3_d_28 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_28 k3_c_27 k3_c_28 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_29 k3_c_28 k3_c_29 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_29 k3_d_28 k3_d_29 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_30 k3_d_29 k3_d_30 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_30 k3_c_29 k3_c_30 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_31 k3_c_30 k3_c_31 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_31 k3_d_30 k3_d_31 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_32 k3_d_31 k3_d_32 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_32 k3_c_31 k3_c_32 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_33 k3_c_32 k3_c_33 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_33 k3_d_32 k3_d_33 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_34 k3_d_33 k3_d_34 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_34 k3_c_33 k3_c_34 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_35 k3_c_34 k3_c_35 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_35 k3_d_34 k3_d_35 0 rsil w=0.5u l=47.99u b=0
Xk3_RD_36 k3_d_35 0 0 rsil w=0.5u l=47.99u b=0
Xk3_RC_36 k3_c_35 0 0 rsil w=0.5u l=47.99u b=0
Ia3_a1 vdd a3_a1 1u
Ik3_a1 vdd k3_a1 1u
Ia3_b1 vdd a3_b1 1u
Ik3_b1 vdd k3_b1 1u

* res_rsil_single
Xa4 a4_a1 0 0 res_rsil_single
Xk4_RA_1 k4_a1 0 0 rsil w=0.5u l=10u b=0
Ia4_a1 vdd a4_a1 1u
Ik4_a1 vdd k4_a1 1u

* res_small_pair
Xa5 a5_a1 0 a5_b1 0 0 res_small_pair
Xk5_RA_1 k5_a1 k5_a_1 0 rppd w=0.5u l=10u b=0
Xk5_RB_1 k5_b1 k5_b_1 0 rppd w=0.5u l=10u b=0
Xk5_RB_2 k5_b_1 0 0 rppd w=0.5u l=10u b=0
Xk5_RA_2 k5_a_1 0 0 rppd w=0.5u l=10u b=0
Ia5_a1 vdd a5_a1 1u
Ik5_a1 vdd k5_a1 1u
Ia5_b1 vdd a5_b1 1u
Ik5_b1 vdd k5_b1 1u

.control
op
echo res_r1_r3
let r_array = (v(a1_a1)) / 1u
let r_kit = (v(k1_a1)) / 1u
let r_error_pct = 100 * abs(r_array - r_kit) / r_kit
let r_kohm = r_array / 1000
let r_kit_kohm = r_kit / 1000
let r_added_ohm = r_array - r_kit
echo group A
echo r_kohm = $&r_kohm
echo r_kit_kohm = $&r_kit_kohm
echo r_added_ohm = $&r_added_ohm
echo r_error_pct = $&r_error_pct
let r_array = (v(a1_b1)) / 1u
let r_kit = (v(k1_b1)) / 1u
let r_error_pct = 100 * abs(r_array - r_kit) / r_kit
let r_kohm = r_array / 1000
let r_kit_kohm = r_kit / 1000
let r_added_ohm = r_array - r_kit
echo group B
echo r_kohm = $&r_kohm
echo r_kit_kohm = $&r_kit_kohm
echo r_added_ohm = $&r_added_ohm
echo r_error_pct = $&r_error_pct
let ratio_array = (v(a1_b1)) / (v(a1_a1))
let ratio_kit = (v(k1_b1)) / (v(k1_a1))
let ratio_error_pct = 100 * abs(ratio_array - ratio_kit) / ratio_kit
echo ratio A to B
echo ratio = $&ratio_array
echo ratio_error_pct = $&ratio_error_pct
echo res_r2_pair
let r_array = (v(a2_a1)) / 1u
let r_kit = (v(k2_a1)) / 1u
let r_error_pct = 100 * abs(r_array - r_kit) / r_kit
let r_kohm = r_array / 1000
let r_kit_kohm = r_kit / 1000
let r_added_ohm = r_array - r_kit
echo group A
echo r_kohm = $&r_kohm
echo r_kit_kohm = $&r_kit_kohm
echo r_added_ohm = $&r_added_ohm
echo r_error_pct = $&r_error_pct
let r_array = (v(a2_b1)) / 1u
let r_kit = (v(k2_b1)) / 1u
let r_error_pct = 100 * abs(r_array - r_kit) / r_kit
let r_kohm = r_array / 1000
let r_kit_kohm = r_kit / 1000
let r_added_ohm = r_array - r_kit
echo group B
echo r_kohm = $&r_kohm
echo r_kit_kohm = $&r_kit_kohm
echo r_added_ohm = $&r_added_ohm
echo r_error_pct = $&r_error_pct
let ratio_array = (v(a2_b1)) / (v(a2_a1))
let ratio_kit = (v(k2_b1)) / (v(k2_a1))
let ratio_error_pct = 100 * abs(ratio_array - ratio_kit) / ratio_kit
echo ratio A to B
echo ratio = $&ratio_array
echo ratio_error_pct = $&ratio_error_pct
echo res_r4_pair
let r_array = (v(a3_a1) - v(a3_ac)) / 1u
let r_kit = (v(k3_a1) - v(k3_ac)) / 1u
let r_error_pct = 100 * abs(r_array - r_kit) / r_kit
let r_kohm = r_array / 1000
let r_kit_kohm = r_kit / 1000
let r_added_ohm = r_array - r_kit
echo group A
echo r_kohm = $&r_kohm
echo r_kit_kohm = $&r_kit_kohm
echo r_added_ohm = $&r_added_ohm
echo r_error_pct = $&r_error_pct
let r_array = (v(a3_b1) - v(a3_bd)) / 1u
let r_kit = (v(k3_b1) - v(k3_bd)) / 1u
let r_error_pct = 100 * abs(r_array - r_kit) / r_kit
let r_kohm = r_array / 1000
let r_kit_kohm = r_kit / 1000
let r_added_ohm = r_array - r_kit
echo group B
echo r_kohm = $&r_kohm
echo r_kit_kohm = $&r_kit_kohm
echo r_added_ohm = $&r_added_ohm
echo r_error_pct = $&r_error_pct
let r_array = (v(a3_ac)) / 1u
let r_kit = (v(k3_ac)) / 1u
let r_error_pct = 100 * abs(r_array - r_kit) / r_kit
let r_kohm = r_array / 1000
let r_kit_kohm = r_kit / 1000
let r_added_ohm = r_array - r_kit
echo group C
echo r_kohm = $&r_kohm
echo r_kit_kohm = $&r_kit_kohm
echo r_added_ohm = $&r_added_ohm
echo r_error_pct = $&r_error_pct
let r_array = (v(a3_bd)) / 1u
let r_kit = (v(k3_bd)) / 1u
let r_error_pct = 100 * abs(r_array - r_kit) / r_kit
let r_kohm = r_array / 1000
let r_kit_kohm = r_kit / 1000
let r_added_ohm = r_array - r_kit
echo group D
echo r_kohm = $&r_kohm
echo r_kit_kohm = $&r_kit_kohm
echo r_added_ohm = $&r_added_ohm
echo r_error_pct = $&r_error_pct
let ratio_array = (v(a3_b1)) / (v(a3_a1))
let ratio_kit = (v(k3_b1)) / (v(k3_a1))
let ratio_error_pct = 100 * abs(ratio_array - ratio_kit) / ratio_kit
echo ratio AC to BD
echo ratio = $&ratio_array
echo ratio_error_pct = $&ratio_error_pct
echo res_rsil_single
let r_array = (v(a4_a1)) / 1u
let r_kit = (v(k4_a1)) / 1u
let r_error_pct = 100 * abs(r_array - r_kit) / r_kit
let r_kohm = r_array / 1000
let r_kit_kohm = r_kit / 1000
let r_added_ohm = r_array - r_kit
echo group A
echo r_kohm = $&r_kohm
echo r_kit_kohm = $&r_kit_kohm
echo r_added_ohm = $&r_added_ohm
echo r_error_pct = $&r_error_pct
echo res_small_pair
let r_array = (v(a5_a1)) / 1u
let r_kit = (v(k5_a1)) / 1u
let r_error_pct = 100 * abs(r_array - r_kit) / r_kit
let r_kohm = r_array / 1000
let r_kit_kohm = r_kit / 1000
let r_added_ohm = r_array - r_kit
echo group A
echo r_kohm = $&r_kohm
echo r_kit_kohm = $&r_kit_kohm
echo r_added_ohm = $&r_added_ohm
echo r_error_pct = $&r_error_pct
let r_array = (v(a5_b1)) / 1u
let r_kit = (v(k5_b1)) / 1u
let r_error_pct = 100 * abs(r_array - r_kit) / r_kit
let r_kohm = r_array / 1000
let r_kit_kohm = r_kit / 1000
let r_added_ohm = r_array - r_kit
echo group B
echo r_kohm = $&r_kohm
echo r_kit_kohm = $&r_kit_kohm
echo r_added_ohm = $&r_added_ohm
echo r_error_pct = $&r_error_pct
let ratio_array = (v(a5_b1)) / (v(a5_a1))
let ratio_kit = (v(k5_b1)) / (v(k5_a1))
let ratio_error_pct = 100 * abs(ratio_array - ratio_kit) / ratio_kit
echo ratio A to B
echo ratio = $&ratio_array
echo ratio_error_pct = $&ratio_error_pct
.endc
.end
