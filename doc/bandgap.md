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

The amplifier has two stages. An NMOS pair (gates A and B, 60/12 um, six fingers) works into a PMOS mirror (24/12 um). The second stage is a PMOS common source (four of 8/4 um) with a thick-oxide NMOS sink (two sg13_hv_nmos of 20/8 um), and its output is the mirror gate. The sink has its own bias: MP9 (2.5/20 um) on the mirror gate feeds a thick-oxide diode (MN10, 20/8 um). A 6 pF MIM capacitor (63 um square) in series with 155 kohm of rppd (Rz, 0.5/300 um) runs from the first stage's output to the mirror gate. It sets the dominant pole, and Rz moves the Miller zero into the left half-plane. Another 1 pF holds the mirror gate to VDD. The first stage's tail is biased from the mirror itself (MP5 into MN5).

The thin-oxide NMOS is a poor current source at these currents: its Early voltage is 3 to 12 V whatever its length (at 2 uA and 0.5 V at tt, 4/10 um has 0.373 uS of output conductance and 1/20 um 0.181 uS, from `tclsh benches/device_study.tcl`). With a thin-oxide sink the amplifier's gain was 68 to 76 dB, below the 70 dB that the plan asks for at slow_cold. The thick-oxide sink (20/8 um at 1.5 uA and 0.35 V: 0.045 to 0.064 uS over the three corners, same run) lifts it to 84 to 89 dB (loop bench). The first design, with 1 pF of Miller capacitance and no Rz, had no phase margin at all, because the mirror gate carries about 6 pF of mirror gates and the core nodes add a pole near 400 kHz. The loop's figures are under Amplifier below.

The start-up senses the current in Q1, never a node voltage, because the CTAT resistors conduct long before the HBTs do. A single npn13G2 (Nx = 2, QS) shares Q1's base-emitter voltage. A copy of its current, scaled up 16 times by two mirrors (1:4 in PMOS of 1/2 um, then 1:4 in NMOS of 1/8 um), pulls the node ST low against a weak PMOS (0.15/40 um). While Q1 carries little, ST stays high, an NMOS pulls the mirror gate down and a PMOS holds the amplifier's second stage off, so the two cannot fight. Once Q1 carries a fair share of its current, ST falls and both let go.

The first sizes (eight NMOS of 1/2 um against a PMOS of 0.15/80 um) failed at fast_hot. With the core off at 120 C, the eight NMOS leaked 171 nA out of ST with their gates at 6 mV, against 71 nA from the PMOS, so ST stayed low and the core had a second, stable state with VREF at 0.8 mV. The loop bench found it. The NMOS of 1/8 um, four of them, leak 32 nA there against 144 nA from a PMOS of 0.15/40 um. These currents come from single devices in `tclsh benches/device_study.tcl`, which also gives 21 nA against 123 nA at fs and 120 C. The PMOS then draws 0.1 to 0.2 uA more while the core runs, and, estimated from the mirror ratios and these currents, ST is released when Q1 carries about a fifth of its current rather than a twentieth. The startup bench has not been run yet, so this fix is not proven by a power-up.

Node A also carries 50 npn13G2 of Nx = 10, each with its collector on A and its base and emitter on VSS (QL in the schematic). Q2's 392 collector-substrate junctions leak about 54 pA each at 120 C, which is 3.5 % of a unit's current. That current is lost to Q2 only, so dVbe grew by 5.5 % above kT/q ln 8 at 120 C and Vref turned up by 5 mV between 100 and 120 C. The leakage twin puts about the same junction leakage on node A. The count, 50, is the one that flattened the hot end at tt in the design study (45 devices still left an upturn, 55 a downturn of 0.4 mV). It costs area, about 5,000 um2 once drawn. QL was first drawn with all three terminals on A. With that connection the operating point at 120 C failed to converge in most decks of the loop study, and ngspice named QL's internal nodes in its singular-matrix warnings. An operating point at fast_hot and 120 C with QL removed converged at once. With base and emitter on VSS, one device leaks 0.301 nA at 120 C and 0.4 V (bcs), against 0.281 nA with all terminals on A (`tclsh benches/device_study.tcl`), because its base-collector junction is now reverse biased too. The 7 % more leakage was not re-centred.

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
| tt | 27 | 1.20 | 0.7068 | 0.5517 | 0.5866 | 0.4967 | 0.038 | 11.68 |
| slow_cold | -40 | 1.08 | 0.7089 | 0.6686 | 0.7009 | 0.3535 | 0.032 | 10.68 |
| fast_hot | 120 | 1.32 | 0.7036 | 0.3829 | 0.4195 | 0.6564 | 0.038 | 12.89 |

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
| second stage | PMOS 4 x 8/4 um | the current density of the first-stage load, with a quarter of its gate capacitance on the first stage's output |
| second-stage sink | sg13_hv_nmos 2 x 20/8 um, about 1.3 uA | Early voltage of 23 to 33 V against 3 to 12 V for the thin-oxide NMOS (device study bench), for the amplifier's DC gain |
| sink bias | MP9 2.5/20 um into MN10 sg13_hv_nmos 20/8 um | half a mirror unit |
| Miller branch | cap_cmim 63 x 63 um (6 pF) in series with rppd 0.5/300 um (155 kohm) | phase margin at every corner, see Amplifier |
| mirror gate to VDD | cap_cmim 25.82 x 25.82 um (1 pF) | holds the mirror devices' VSG to VDD above the loop's bandwidth, for PSRR (the plan, section on line regulation and PSRR) |
| start-up | QS Nx = 2; PMOS 1/2 um 1:4; NMOS 1/8 um 1:4; pull-up 0.15/40 um | leakage at fast_hot, see How it works |
| QL | 50 npn13G2, Nx = 10, base and emitter on VSS | leakage twin of Q2 |

R2 was set by a search over R2 and R4 at tt with the codes at the mid (the design study), so the mid code is at zero TC there (design review F3). The codes that the tc bench finds for R2 lie between 472 and 512, clear of both rails.

R4 was left all rppd. The mix study ran the tc bench at tt with part of each R4 body drawn as rsil (`tclsh benches/r4_mix_study.tcl 0.02 0.05`, on the first schematic, before the changes of the Amplifier section):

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
| tt | 512 | 529 | 0.95 | 8 | 150 |
| slow_cold | 472 | 1003 | 4.20 | 8 | 9 |
| fast_hot | 494 | 334 | 0.55 | 8 | 89 |

Every corner holds the specification's 20 ppm/C, and the stretch row of 5 ppm/C as well. No code is at a rail, though R4's code at slow_cold is 20 LSB from the top. The model misses its sweeps by 89 and 150 uV at tt and fast_hot against the 20 uV it is held to, so the search returns the best swept pair there. The model errors come mainly from the closed gates, whose resistance changes with the code and with temperature, so that Vref is not linear in the ideal ladder's conductance. Each search ended with the mid codes repeated within 1 uV of the first sweep, so the sample kept its mismatch across alterparam and reset (second review S4).

The first schematic (before the amplifier, start-up and QL changes of this page) gave 1.04, 2.82 and 3.49 ppm/C with R4 at or near its rails (codes 67, 1023 and 0). The R4 codes moved with the changes to QL's connection, whose leakage at 120 C is 7 % higher, and the amplifier's new systematic offset (A - B of 0.03 to 0.04 mV at the three corners instead of -0.08 to 0.03 mV).

### The R1 fault

tests/faults/r1_scaled.patch draws R1 1.3 times as long. In the same signoff run the search ended at R2 code 0 (and R4 code 0) at every corner, with status 0 and 7 sweeps, and reported 276.3 ppm/C at tt, 260.3 at slow_cold and 297.4 at fast_hot, so the fault fails tc_trimmed as it must.

### Amplifier

The loop and offset figures come from the loop and offset benches, and Loop and offset results gives the method and every point. From `tclsh benches/loop.tcl`, at the mid codes with 10 pF on VREF, at -40, 27 and 120 C:

| corner | amplifier gain (dB), least | phase margin (deg), least | UGF (kHz) | gain margin (dB), least |
|---|---|---|---|---|
| tt | 86.6 | 69.6 | 71 to 171 | 10.7 |
| slow_cold | 84.3 | 73.2 | 66 to 150 | 11.1 |
| fast_hot | 86.7 | 67.1 | 93 to 197 | 10.4 |

The input offset over 40 mismatch samples at tt is 0.210 mV sigma against the plan's 0.3 mV (design review F1), with a mean of 0.044 mV (`tclsh benches/offset.tcl -jobs 6`).

### Testbenches

The line, supply, spread, psrr and startup benches are xschem testbenches (xschem/tb_line.sch and the others), which `make netlists` turns into plain ngspice decks in build/spice. Each places the bandgap symbol as Xdut with 10 pF on VREF, a supply source, and the trim-code source of xschem/trim_code.sch, whose bits follow VDD as a trim register on the same supply would. Signoff supplies the models, corner, seed and cell. Two scripts read what the decks write and print the judged figures: benches/line_post.tcl (our line routine on each sweep) and benches/startup_post.tcl (our settling routine on both ramps).

Newton's method from nodesets fails at 120 C, and at 27 C for some mismatch samples (3 of 40 at tt with the tc bench's nodesets). Each time the kit's HBT model first reports a NaN in its self-heating node, and gmin and source stepping then fail too. A DC sweep of VDD from 0 V, with no nodesets, reached the working point in every case we tried, so the line, supply, spread and startup decks take their operating point from such a sweep (20 mV steps). The AC analysis of the psrr bench cannot start from a sweep, so it uses ngspice's transient operating point (a 10 us supply ramp run to 300 us in steps of at most 50 ns).

| bench | figure | what the deck does |
|---|---|---|
| line | line_mv_per_v | DC sweep of VDD from 0 to 1.32 V at R2 codes 0, 511, 512 and 1023 (R4 at 512). Our routine takes max - min of VREF from 1.08 to 1.32 V at each code, and the post script fails if ngspice's meas on the same sweep differs by more than 0.1 %. |
| supply | idd_ua | the supply current at the end of the sweep to 1.2 V |
| spread | vref_v | VREF at the end of the sweep to the corner's VDD, mid codes, 40 fixed-seed samples |
| psrr | psrr_1k_db | AC from VDD to VREF, read at 1 kHz |
| startup | settle_us, started | the target from the sweep, which must lie in the window 0.63 to 0.77 V written in the deck, then a 10 us ramp from 0 V run to 300 us and a 1 ms ramp run to 1.5 ms, both from every node at 0 V |

The settling time is the last entry into 1 % of the target that holds to the end of the 300 us run, timed from the start of the ramp. Started is 1 when the target lies in the window, and the 1 ms ramp's output ends within 1 % of it and inside the window, having held there for the last 200 us. A target outside the window gives started = 0 and a settling time equal to the run's length. The two crossing measures of the deck (the last crossings of the band's edges) are listed in the bench's may_fail, because a core that never starts crosses neither.

### Every row on the schematic

From `signoff run signoff/bandgap.toml` on the schematic on 25 December 2026, except the line figures at fast_hot, which come from `signoff sim signoff/bandgap.toml line --corner fast_hot --schematic` with the same deck (that corner of the run was stopped while the deck was being changed). The margin is the distance to the specification's limit, negative where the row misses. The layout is not drawn, so no row is judged after extraction yet. Signoff draws the samples of startup_mismatch at tt only, because the row names no corners.

| row | limit | tt | slow_cold | fast_hot | least margin |
|---|---|---|---|---|---|
| tc_trimmed (ppm/C) | at most 20 | 0.95 | 4.20 | 0.55 | 15.80 |
| tc_trimmed_stretch (ppm/C, stretch) | at most 5 | 0.95 | 4.20 | 0.55 | 0.80 |
| line_regulation (mV/V, worst of four R2 codes) | at most 2 | 40.91 | 24.47 | 67.03 | -65.03 |
| supply_current (uA, at 1.2 V) | at most 15 | 11.68 | 10.74 | 12.84 | 2.16 |
| untrimmed_spread (sigma/mean, %, 40 samples) | at most 0.833 | 0.612 | 0.569 | 0.702 | 0.131 |
| psrr (dB at 1 kHz) | at most -40 | -35.38 | -31.33 | -44.67 | -8.67 |
| settling (us) | at most 50 | 18.23 | 14.53 | 22.09 | 27.91 |
| startup (1 = started) | at least 1 | 1 | 1 | 1 | met |
| startup_mismatch (10 samples) | at least 1 | 1 in every sample | not run | not run | met at tt |
| model_tracking (mV) | at most 1 | not measured, no model yet | | | |
| area (um2, stretch) | at most 50000 | not measured, no layout yet | | | |

The TC after trim, over temperature at each corner, as the tc bench swept it at the chosen codes (`python3 benches/vref_plot.py`, from the same run's trimmed.txt):

![Vref(T) after trim at each corner](vref_trimmed.png)

### Line regulation and PSRR

Line regulation misses at every corner, and badly at the high R2 codes:

| R2 code | tt (mV/V) | slow_cold (mV/V) | fast_hot (mV/V) |
|---|---|---|---|
| 0 | 5.20 | 0.14 | 17.86 |
| 511 | 14.01 | 7.17 | 33.82 |
| 512 | 12.92 | 5.16 | 33.13 |
| 1023 | 40.91 | 24.47 | 67.03 |

Node A hardly moves with VDD (10 uV over the sweep at tt and code 0, against 1.25 mV at VREF), so the core and its loop are not the cause. VREF follows the output mirror's current, and the output mirror (MP4) sits at 0.70 V while the core's mirror devices (MP1, MP2) sit at Vbe, 0.38 to 0.66 V. At 1.08 V MP4 is close to the edge of saturation (5/20 um at about 0.3 V of overdrive), and its output conductance is about 1 %/V of its current higher than MP1's. The higher the code, the higher VREF, and the closer MP4 comes to triode, so code 1023 is the worst. The closed gates add a little on top, as the second review predicted (S3).

We tried cascodes on edited copies of the netlist (`tclsh benches/line_study.tcl`, at tt). The mirror was widened to 20/20 um and each device got a cascode whose gate sits 0.12 V below the mirror gate (a copy of MN5's current through 360 um of rppd from the mirror gate):

| netlist | R2 code 0 | 511 | 512 | 1023 |
|---|---|---|---|---|
| schematic | 5.20 | 14.01 | 12.92 | 40.91 |
| cascodes of 20/4 um | 3.56 | 1.76 | 3.07 | 1.71 |
| the same, with MP5 and MP9 cascoded too | 3.58 | 1.78 | 3.09 | 1.67 |
| cascodes of 20/12 um, MP5 and MP9 cascoded | 2.99 | 1.08 | 2.04 | 5.93 |

None of them holds 2 mV/V at every code, and at slow_cold and code 1023 a cascode leaves only about 0.13 V of headroom, so none is adopted. The schematic is unchanged by this issue, and the row stays open (finding N9 of the design review).

PSRR at 1 kHz follows the line figure, because the loop's bandwidth is far above 1 kHz. Its operating point comes from ngspice's transient, and signoff notes that such a point may leave a node unsettled. The figure moved with the transient's settings, from -39.2 to -44.7 dB at fast_hot and from -33.7 to -31.3 dB at slow_cold, so it is good to about 5 dB only. Our guess is that ST, a node held by nanoamperes, is not at its DC value at the end of the transient.

### Supply current

The whole block draws 11.68 uA at tt, 10.74 uA at slow_cold and 12.84 uA at fast_hot, all at 1.2 V (supply bench in `signoff run signoff/bandgap.toml`, 25 December 2026), against 15 uA.

### Untrimmed spread

The spread bench in the same signoff run gives sigma/mean of VREF over 40 fixed-seed samples at the mid codes:

| corner | mean (V) | sigma (mV) | sigma/mean (%) |
|---|---|---|---|
| tt | 0.70604 | 4.317 | 0.612 |
| slow_cold | 0.70812 | 4.029 | 0.569 |
| fast_hot | 0.70272 | 4.933 | 0.702 |

The limit is 0.833 %. The plan's budget aims at 0.70 % at fast_hot, so that 40 samples pass with margin, and we are 0.002 % above it. `tclsh benches/spread_budget.tcl -samples 40` ran the fast_hot corner with one mismatch group at a time, switching the others off with the kit's mm_ok=0:

| group | devices | sigma (mV) | plan's budget (mV) |
|---|---|---|---|
| HBTs (Q1, Q2, Q3, QL, QS) | 541 | 4.31 | 4.1 (3.9, 1.0 and 0.8 together) |
| amplifier | 13 | 2.60 | 2.1 |
| mirrors | 8 | 1.74 | 1.7 with the resistors |
| resistors | 29 | 1.50 | |
| ladder gates, start-up, capacitors | 97 | 0.02 | |
| root-sum-square of the groups | | 5.54 | 4.9 |
| all mismatch on | 688 | 4.93 | |

A device with mm_ok=0 takes no random draw, so each group's run has samples of its own, and the root-sum-square agrees with the run with everything on only within the sampling error (0.87 standard errors). The amplifier is the one clear excess. At 120 C its input offset is larger than the 0.210 mV sigma that the offset bench gives at tt. A larger input pair and load would bring it back, but they also move the loop, so that change waits for the mirror's redesign above.

After trim, the spread no longer matters for the TC. The trim search on the 40 samples at tt found R2 codes from 410 to 570 and R4 codes from 221 to 976, clear of both rails, and a worst TC of 2.46 ppm/C (Trimmed spread at tt, made by `tclsh benches/trimmed_spread.tcl`).

### Start-up and settling

In the same signoff run the startup bench found every core started, on both ramps, at every corner:

| corner | target (V) | settling on the 10 us ramp (us) | started on the 1 ms ramp |
|---|---|---|---|
| tt | 0.7068 | 18.23 | 1 |
| slow_cold | 0.7089 | 14.53 | 1 |
| fast_hot | 0.7036 | 22.09 | 1 |

Over 10 mismatch samples at tt the settling time was 17.97 to 18.53 us and started was 1 in every sample. Signoff draws these samples at tt only, so slow_cold and fast_hot were run outside CI with `signoff sim signoff/bandgap.toml startup --corner slow_cold,fast_hot --samples 10 --schematic`. Every sample started at slow_cold (settling 11.2 to 16.3 us). At fast_hot 9 of 10 started, and sample 1 gave no figure, because ngspice's step control failed at 0.53 ms on the 1 ms ramp, as in finding N10. The settling times depend on the time step that the bench holds. With 250 ns instead of 50 ns slow_cold gave 15.4 us instead of 14.5 us, so the figures are good to about 1 us, well inside the 50 us limit.

The start-up fault (tests/faults/startup_removed.patch, the pull-down MS6 removed from the schematic) ran in the same signoff run. The core stayed off at all three corners, started was 0 at each, and the fault failed the startup row as it must. The R1 fault still fails tc_trimmed in the same run.

On the 1 ms ramp the start-up hunts near VDD = 0.59 V. It lets go once Q1 carries its share, the core cannot yet hold its current at that supply and falls back, and the start-up takes hold again, in a cycle of a few microseconds, until VDD is high enough. The core then starts and stays up. The hunting does no harm in itself, but ngspice's step control collapsed on its edges, which is why the bench holds the time step. Hysteresis on ST would end it (finding N10).


## Open points

- In the design study the core showed a second DC state in which the mirror gate sits near ground and B is far above A. The amplifier's bias grows with the mirror current, and the first stage's output cannot fall below its tail node, so the second stage's sink wins over its PMOS. Every power-up of the startup bench that ran through ended in the working state (sample 1 at fast_hot failed in simulation), but the state itself is still there.
- The amplifier's input pair draws about 1 nA of gate current at fast_hot and 120 C from each core node.
- The trim model misses its tolerance on this circuit, as above.
