# Bandgap reference

The reference is a current-mode bandgap that gives about 0.70 V from a 1.08 to 1.32 V supply, with curvature correction and two 10-bit trims. It follows the scheme of "A sub-1 V high-precision CMOS bandgap voltage reference" (Liao, Zhao, Geng), sections 3 and 4. The schematic is xschem/bandgap.sch, with its symbol xschem/bandgap.sym and the two trim ladders xschem/trim_ladder_r2.sch and trim_ladder_r4.sch, which xschem/trim_ladder.tcl writes. `make netlists` writes build/spice/bandgap.spice from them. This page covers the schematic only. The layout is not drawn yet.

## How it works

Two core nodes, A and B, are held at the same voltage by an amplifier that drives the gate of a PMOS mirror. The mirror feeds the same current into A, B, the curvature node C and the output.

- Node A carries Q1 (49 npn13G2 units, each a diode) and R2a to ground.
- Node B carries R1 in series with Q2 (392 units) and R2b to ground.
- Node C carries Q3 (49 units), fed with twice the branch current, and is tied to A and to B by R4a and R4b.
- The output carries R3 and up to 10 pF outside.

Because A and B sit at the same voltage and R4a and R4b are equal, Q1 and Q2 carry the same current, so R1 sees the delta-Vbe of a 1:8 density ratio and carries a PTAT current. R2a and R2b carry Vbe1/R2, which falls with temperature. R4a and R4b carry (Vbe3 - Vbe1)/R4 out of C, where Vbe3 belongs to a device with a nearly constant current and Vbe1 to one with a PTAT current. Their difference holds the curvature of Vbe (equation (9) of that paper), so each branch carries

    I = dVbe/R1 + Vbe1/R2 - (Vbe3 - Vbe1)/R4

and the output is Vref = 2 R3 I, because the output mirror is two units. R1, R2, R3 and R4 are all rppd, so their ratios do not move with temperature.

We feed R4 into both core nodes rather than into one. A single R4 into node B made B rise above A at low currents, so the amplifier held the core off, and the working point shrank to a few millivolts of A - B at fast_hot. A single R4 into node A gives the curvature term the wrong sign.

The amplifier has two stages. An NMOS pair (gates A and B, 60/12 um, six fingers) works into a PMOS mirror (24/12 um). The second stage is a PMOS common source (two of 24/12 um) with an NMOS sink, and its output is the mirror gate. A 1 pF MIM capacitor from the first stage's output to the mirror gate sets the dominant pole, and another 1 pF holds the mirror gate to VDD. The amplifier's bias comes from the mirror itself (MP5 into MN5).

The start-up senses the current in Q1, never a node voltage, because the CTAT resistors conduct long before the HBTs do. A single npn13G2 (Nx = 2, QS) shares Q1's base-emitter voltage. A copy of its current, scaled up 32 times by two mirrors, pulls the node ST low against a weak PMOS (0.15/80 um). While Q1 carries little, ST stays high, an NMOS pulls the mirror gate down and a PMOS holds the amplifier's second stage off, so the two cannot fight. Once Q1 carries a fair share of its current, ST falls and both let go.

Node A also carries 50 npn13G2 of Nx = 10, with all three terminals on A (QL in the schematic). Q2's 392 collector-substrate junctions leak about 54 pA each at 120 C, which is 3.5 % of a unit's current. That current is lost to Q2 only, so dVbe grew by 5.5 % above kT/q ln 8 at 120 C and Vref turned up by 5 mV between 100 and 120 C. The leakage twin puts about the same junction leakage on node A. The count, 50, is the one that flattened the hot end at tt in the design study (45 devices still left an upturn, 55 a downturn of 0.4 mV). It costs area, about 5,000 um2 once drawn.

| port | direction | meaning |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| VREF | output | about 0.70 V, up to 10 pF |
| TRIM_R2[9:0] | input | series trim of R2a and R2b, the same code for both |
| TRIM_R4[9:0] | input | series trim of R4a and R4b, the same code for both |

## Operating point

At the mid codes (10 0000 0000 on both trims), each corner at its own temperature. Made by `tclsh benches/op_points.tcl` on build/spice/bandgap.spice.

| corner | T (C) | VDD (V) | VREF (V) | node A (V) | node C (V) | mirror gate (V) | A - B (mV) | supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.20 | 0.7074 | 0.5517 | 0.5866 | 0.4966 | -0.017 | 10.29 |
| slow_cold | -40 | 1.08 | 0.7090 | 0.6686 | 0.7009 | 0.3535 | 0.026 | 9.38 |
| fast_hot | 120 | 1.32 | 0.7050 | 0.3830 | 0.4196 | 0.6559 | -0.077 | 11.40 |

The branch current is about 1.3 uA at tt. The headroom is tightest at slow_cold, where the core nodes sit at 0.67 V under a 1.08 V supply and the mirror gate at 0.35 V.

## Trim

Each trimmed resistor carries a ladder of ten rppd segments of 1, 2, 4 up to 512 LSB. Each segment is bridged by a transmission gate, and a bit of 1 closes the gate and shorts the segment, so the trim resistance is (1023 - code) LSB.

| ladder | LSB | span | resistor at the mid code | sits |
|---|---|---|---|---|
| R2 (in R2a and R2b) | 182.3 ohm | 12 % each way | 761.3 kohm | at a tap 65 % of the way down from the node, at 0.14 to 0.23 V |
| R4 (in R4a and R4b) | 195.5 ohm | 20 % each way | 490.8 kohm | at node A or B, at 0.38 to 0.67 V |

The resistor values in this table are those of the kit's model for the drawn sizes. The big resistors were sized in the design study with 260 ohm a square on the drawn width, so they come out 1 to 2 % below the values the study aimed at. The design was centred with the same sizes, so only the numbers quoted differ. The ladder segments use the model's own figure (260 ohm a square over w + 0.012 um, plus 70 ohm of heads at 1 um width), and each is within half a grid step of 2^i LSB.

The gates differ from the plan in two ways. The NMOS of each gate is a thick-oxide sg13_hv_nmos (40/0.45 um, four fingers), because a thin-oxide NMOS with its gate at VDD passes gate current into the ladder: 14 nA for 20/0.3 um at fast_hot and 120 C, up to 140 nA into R2's tap with all gates closed, which is 28 % of R2's current. And R2's ladder sits at a tap rather than at the node end, because at slow_cold and -40 C the node is at 0.67 V and neither device of a gate is well on there (the NMOS has 0.41 V of drive, the PMOS 0.67 V). At the tap the thick-oxide NMOS has 0.85 V of drive. The open NMOS at the tap leaks little, because its source sits 0.14 V above its gate even at fast_hot. R4 has no such point, so its ladder stays at the node. Its PMOS (60/0.3 um) carries the closed state at cold, the NMOS at hot. Each PMOS sits in its own n-well, tied to the segment's node-side terminal.

The ladder bench holds each ladder at the bias it sees in the core and measures it at codes 0, 512, 511 and 1023 at six corners. Its results are in Trim ladder results, section Results, from `tclsh benches/ladder.tcl -run schematic`:

| ladder | closed gates, worst corner | change -40 to 120 C, worst corner | change 1.08 to 1.32 V, worst corner | figures within limits |
|---|---|---|---|---|
| R2 | 0.94 % (slow_cold) | -0.51 % (slow_cold) | -0.17 % (slow MOS, fast passives) | 7 of 18 |
| R4 | 1.78 % (slow_cold) | 1.34 % (slow_cold) | -0.08 % (fast_hot) | 2 of 18 |

The limits are 0.3 %, 0.05 % and 0.05 % of the trimmed resistor. Both ladders miss them at the slow MOS corners, and R4's misses almost everywhere. Wider gates shrink the figures but cannot reach the 0.05 % limits at slow_cold in any size that we tried (the earlier thin-oxide ladder of R4 with NMOS of 100/1 um met 8 of 18 and pushed 0.8 uA of gate current into node A). The effect on the trimmed TC is small, because only some gates are closed at the codes the search picks and R4 sets only the curvature current, about 5 % of the branch current. The misses stay on the pending list.

## Sizes

| part | size | why |
|---|---|---|
| Q1, Q3 | 49 npn13G2, Nx = 1 each | spread: each instance draws its own area error |
| Q2 | 392 npn13G2, Nx = 1 each | 1:8 with Q1 |
| R1 | rppd 0.5/161.54 um, 83.7 kohm | sets the PTAT current, about 0.64 uA at tt |
| R2a, R2b | rppd 0.5/971.25 um above the ladder, 0.5/343.85 um below it | zero TC at the mid code at tt |
| R4a, R4b | ladder plus rppd 0.5/769.42 um | between the curvature optima at tt (456 kohm) and fast_hot (553 kohm) |
| R3 | rppd 0.5/526.93 um | Vref about 0.70 V |
| mirror | PMOS 5/20 um a unit; 1 to A, 1 to B, 2 to Q3, 2 to the output, 0.5 to the bias | long devices for matching and output resistance |
| Q3 current | 2 units, twice the branch current | I3/I1 above e, so that Vbe3 - Vbe1 rises with temperature (design review F8) |
| input pair | NMOS 60/12 um | offset, and a common mode from 0.38 to 0.67 V |
| first-stage load | PMOS 24/12 um | a long device has a low threshold here (0.45 V at slow_cold and -40 C for 20/8 um), which keeps the input pair in saturation at 1.08 V |
| QL | 50 npn13G2, Nx = 10 | leakage twin of Q2 |

R2 was set by a search over R2 and R4 at tt with the codes at the mid (the design study), so the mid code is at zero TC there (design review F3). The codes that the tc bench finds for R2 lie between 488 and 535, clear of both rails.

R4 was left all rppd. The mix study ran the tc bench at tt with part of each R4 body drawn as rsil (`tclsh benches/r4_mix_study.tcl 0.02 0.05`):

| rsil share of R4 | codes R2, R4 | TC after trim (ppm/C) |
|---|---|---|
| 0 (all rppd) | 535, 67 | 1.04 |
| 2 % | 539, 86 | 1.03 |
| 5 % | 544, 116 | 1.29 |

The rsil share neither sharpened nor weakened the correction by more than the search's own scatter. With the ratio we chose, Vbe3 - Vbe1 rises only slowly with temperature, so the term that 1/R4(T) adds is small. Because rsil is 7 ohm a square, a 5 % share is about 3,500 squares of it. We kept R4 all rppd.

## Results

### TC after trim

The tc bench is a signoff command bench (benches/tc.tcl). For each corner it writes a deck around the netlist, runs the trim search of the measurement package in one ngspice process, and prints the codes, the box TC on a 5 C grid from -40 to 120 C and the number of sweeps. From `signoff run signoff/bandgap.toml` on the schematic:

| corner | code R2 | code R4 | TC (ppm/C) | sweeps | model error (uV) |
|---|---|---|---|---|---|
| tt | 535 | 67 | 1.04 | 8 | 53 |
| slow_cold | 488 | 1023 | 2.82 | 8 | 315 |
| fast_hot | 518 | 0 | 3.49 | 8 | 754 |

Every corner holds the specification's 20 ppm/C, and the stretch row of 5 ppm/C as well. The R2 codes are clear of the rails. The R4 codes are not: the search ends at R4's rails at slow_cold and fast_hot, in opposite directions, and near one at tt. Within R4's range the TC changes by a few ppm/C at most, and the model misses its sweeps by 50 to 750 uV against the 20 uV it is held to, so the search returns the best swept pair. The model errors come mainly from the closed gates, whose resistance changes with the code and with temperature, so that Vref is not linear in the ideal ladder's conductance. Each search ended with the mid codes repeated within 1 uV of the first sweep, so the sample kept its mismatch across alterparam and reset (second review S4).

### The R1 fault

tests/faults/r1_scaled.patch draws R1 1.3 times as long. In the same signoff run the search ended at R2 code 0 at every corner, with status 0 and 7 sweeps, and reported 268.7 ppm/C at tt, 253.4 at slow_cold and 288.7 at fast_hot, so the fault fails tc_trimmed as it must.

### Amplifier

The loop and offset figures come from the loop and offset benches (Loop and offset results).

## Open points

- In the design study the core showed a second DC state in which the mirror gate sits near ground and B is far above A. The amplifier's bias grows with the mirror current, and the first stage's output cannot fall below its tail node, so the second stage's sink wins over its PMOS. The tc bench gives its first sweep point nodesets next to the working state, and an operating point from scratch at 120 C at fast_hot failed to converge. No transient power-up has been run on this schematic yet. The startup bench will show whether a power-up can reach that state.
- The amplifier's input pair draws about 1 nA of gate current at fast_hot and 120 C from each core node.
- The trim model misses its tolerance on this circuit, as above.
