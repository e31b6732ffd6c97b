* Ideal trim ladders for tests/test_ladder.tcl: ideal resistors and switches only

* A bit of 1 closes its switch and shorts its segment of 2^i LSB, bit 9 next to p.
* gate is the resistance in series with each switch, leak a current from vdd
* into the node between the segments of bits 1 and 0.
.subckt ideal_ladder p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 lsb=182.3 gate=1e-3 leak=0
R9 p s1 {512 * lsb}
S9 p g9 t9 vss short
Rg9 g9 s1 {gate}
R8 s1 s2 {256 * lsb}
S8 s1 g8 t8 vss short
Rg8 g8 s2 {gate}
R7 s2 s3 {128 * lsb}
S7 s2 g7 t7 vss short
Rg7 g7 s3 {gate}
R6 s3 s4 {64 * lsb}
S6 s3 g6 t6 vss short
Rg6 g6 s4 {gate}
R5 s4 s5 {32 * lsb}
S5 s4 g5 t5 vss short
Rg5 g5 s5 {gate}
R4 s5 s6 {16 * lsb}
S4 s5 g4 t4 vss short
Rg4 g4 s6 {gate}
R3 s6 s7 {8 * lsb}
S3 s6 g3 t3 vss short
Rg3 g3 s7 {gate}
R2 s7 s8 {4 * lsb}
S2 s7 g2 t2 vss short
Rg2 g2 s8 {gate}
R1 s8 s9 {2 * lsb}
S1 s8 g1 t1 vss short
Rg1 g1 s9 {gate}
R0 s9 n {1 * lsb}
S0 s9 g0 t0 vss short
Rg0 g0 n {gate}
Ileak vdd s9 {leak}
.ends

* ron and roff keep the ladder within 1e-7 of its ideal value, and ron is not
* smaller because the solver resolves a node only to about 1e-16 V
.model short sw vt=0.5 vh=0 ron=1e-3 roff=1e12

* pins in another order, as a schematic may write them
.subckt ideal_r2 vdd vss p n t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0]
Xladder p n vdd vss t[0] t[1] t[2] t[3] t[4] t[5] t[6] t[7] t[8] t[9] ideal_ladder lsb=182.3
.ends

.subckt ideal_r4 n p vss vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
Xladder p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 ideal_ladder lsb=195.5
.ends

* 20 nA into the ladder near n, about 3 % of the R2 current
.subckt leaky_r2 p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
Xladder p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 ideal_ladder lsb=182.3 leak=20n
.ends

* 300 ohm a closed gate, so the closed ladder is 2484 ohm, 0.318 % of R2
.subckt lossy_r2 p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
Xladder p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 ideal_ladder lsb=182.3 gate=300
.ends
