# Bandgap reference

The reference is a current-mode bandgap that gives about 0.57 V from a 1.08 to 1.32 V supply, with curvature correction and two 10-bit trims. It follows the scheme of "A sub-1 V high-precision CMOS bandgap voltage reference" (Liao, Zhao, Geng), sections 3 and 4. The schematic is xschem/bandgap.sch, with its symbol xschem/bandgap.sym, the two trim ladders xschem/trim_ladder_r2.sch and trim_ladder_r4.sch and their gate driver xschem/trim_driver.sch, which xschem/trim_ladder.tcl writes. `make netlists` writes build/spice/bandgap.spice from them. This page covers the schematic only. The layout is not drawn yet.

## How it works

Two core nodes, A and B, are held at the same voltage by an amplifier that drives the gate of a PMOS mirror. The mirror feeds the same current into A, B, the curvature node C and the output, each through a cascode.

- Node A carries Q1 (49 npn13G2 units, each a diode) and R2a to ground.
- Node B carries R1 in series with Q2 (392 units) and R2b to ground.
- Node C carries Q3 (49 units), fed with twice the branch current, and is tied to A and to B by R4a and R4b.
- The output carries R3 and up to 10 pF outside.

Because A and B sit at the same voltage and R4a and R4b are equal, Q1 and Q2 carry the same current, so R1 sees the delta-Vbe of a 1:8 density ratio and carries a PTAT current. R2a and R2b carry Vbe1/R2, which falls with temperature. R4a and R4b carry (Vbe3 - Vbe1)/R4 out of C, where Vbe3 belongs to a device with a nearly constant current and Vbe1 to one with a PTAT current. Their difference holds the curvature of Vbe (equation (9) of that paper), so each branch carries

    I = dVbe/R1 + Vbe1/R2 - (Vbe3 - Vbe1)/R4

and the output is Vref = 2 R3 I, because the output mirror is two units. R3 was shortened from the first schematic's 0.70 V to about 0.57 V, to make room for the cascodes at 1.08 V (see Mirror and cascodes). R1, R2, R3 and R4 are all rppd, so their ratios do not move with temperature.

We feed R4 into both core nodes rather than into one. A single R4 into node B made B rise above A at low currents, so the amplifier held the core off, and the working point shrank to a few millivolts of A - B at fast_hot. A single R4 into node A gives the curvature term the wrong sign.

The amplifier has two stages. An NMOS pair (gates A and B, 60/12 um, six fingers) works into a PMOS mirror (24/12 um). The second stage is a PMOS common source (eight of 8/4 um) with a thick-oxide NMOS sink (four sg13_hv_nmos of 20/8 um), and its output is the mirror gate PG. The sink has its own bias: MP9 (5/5 um, cascoded) feeds a thick-oxide diode (MN10, 20/8 um). A 120 um square MIM capacitor (Cc, about 22 pF) in series with 155 kohm of rppd (Rz, 0.5/300 um) runs from the first stage's output to the mirror gate. It sets the dominant pole, and Rz moves the Miller zero into the left half-plane. The first stage's tail is biased from the mirror (MP5, 5/5 um and cascoded, into MN5).

MP5, MP9 and the VH source MPH do not hang on PG itself but on PGF, which follows PG through a low-pass of 1 Mohm of rppd (Rf, 0.5/1923.08 um) and a 36.5 um square MIM capacitor (Cf, about 2 pF) to VDD. Without it the amplifier's own bias closes a second path through PG, because a step on PG moves the tail and the sink at once, and in the loop study on netlist copies that path cost most of the phase margin once the mirror was widened. Cf also holds the bias devices' VSG to VDD above about 80 kHz. The capacitor that held PG to VDD in the first schematic is gone, because the cascodes now do that job for the mirror outputs.

The thin-oxide NMOS is a poor current source at these currents: its Early voltage is 3 to 12 V whatever its length (at 2 uA and 0.5 V at tt, 4/10 um has 0.373 uS of output conductance and 1/20 um 0.181 uS, from `tclsh benches/device_study.tcl`). With a thin-oxide sink the amplifier's gain was 68 to 76 dB, below the 70 dB that the plan asks for at slow_cold. The thick-oxide sink (20/8 um at 1.5 uA and 0.35 V: 0.045 to 0.064 uS over the three corners, same run) lifted it to 84 to 89 dB on the first schematic, and it is 81 to 88 dB on the cascoded mirror (loop bench). The first design, with 1 pF of Miller capacitance and no Rz, had no phase margin at all, because the mirror gate carries about 6 pF of mirror gates and the core nodes add a pole near 400 kHz. The loop's figures are under Amplifier below.

The start-up senses the current in Q1, never a node voltage, because the CTAT resistors conduct long before the HBTs do. A single npn13G2 (Nx = 2, QS) shares Q1's base-emitter voltage. A copy of its current, scaled up 16 times by two mirrors (1:4 in PMOS of 1/2 um, then 1:4 in NMOS of 1/8 um), pulls the node ST low against a weak PMOS (0.15/40 um). While Q1 carries little, ST stays high, an NMOS (MS6, 0.15/10 um) pulls the mirror gate down, another (MS10, 0.15/10 um) pulls the cascode gate down, and a PMOS holds the amplifier's second stage off, so the two cannot fight. Once Q1 carries a fair share of its current, ST falls and all three let go.

The first sizes (eight NMOS of 1/2 um against a PMOS of 0.15/80 um) failed at fast_hot. With the core off at 120 C, the eight NMOS leaked 171 nA out of ST with their gates at 6 mV, against 71 nA from the PMOS, so ST stayed low and the core had a second, stable state with VREF at 0.8 mV. The loop bench found it. The NMOS of 1/8 um, four of them, leak 32 nA there against 144 nA from a PMOS of 0.15/40 um. These currents come from single devices in `tclsh benches/device_study.tcl`, which also gives 21 nA against 123 nA at fs and 120 C. The PMOS then draws 0.1 to 0.2 uA more while the core runs, and, estimated from the mirror ratios and these currents, ST is released when Q1 carries about a fifth of its current rather than a twentieth. The startup bench has since powered the core up at every corner (Start-up and settling).

Node A also carries 50 npn13G2 of Nx = 10, each with its collector on A and its base and emitter on VSS (QL in the schematic). Q2's 392 collector-substrate junctions leak about 54 pA each at 120 C, which is 3.5 % of a unit's current. That current is lost to Q2 only, so dVbe grew by 5.5 % above kT/q ln 8 at 120 C and Vref turned up by 5 mV between 100 and 120 C. The leakage twin puts about the same junction leakage on node A. The count, 50, is the one that flattened the hot end at tt in the design study (45 devices still left an upturn, 55 a downturn of 0.4 mV). It costs area, about 5,000 um2 once drawn. QL was first drawn with all three terminals on A. With that connection the operating point at 120 C failed to converge in most decks of the loop study, and ngspice named QL's internal nodes in its singular-matrix warnings. An operating point at fast_hot and 120 C with QL removed converged at once. With base and emitter on VSS, one device leaks 0.301 nA at 120 C and 0.4 V (bcs), against 0.281 nA with all terminals on A (`tclsh benches/device_study.tcl`), because its base-collector junction is now reverse biased too. The 7 % more leakage was not re-centred.

| port | direction | meaning |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| VREF | output | about 0.57 V, up to 10 pF |
| TRIM_R2[9:0] | input | series trim of R2a and R2b, the same code for both |
| TRIM_R4[9:0] | input | series trim of R4a and R4b, the same code for both |

## Mirror and cascodes

Line regulation asks that no current into the core or the output changes by more than about half a nanoampere from 1.08 to 1.32 V. The first schematic's output mirror (5/20 um units) sat at VREF while the core's sat at Vbe, so their VDS differed by 0.1 to 0.3 V, and the output current followed VDD by 0.5 to 1.3 %/V (finding N9 of the design review). Every mirror output is now cascoded:

| device | size | drain | gate |
|---|---|---|---|
| MP1, MP2 | 80/20 um, 8 fingers | m1, m2 | PG |
| MP3A, MP3B | 80/20 um, 8 fingers each | m3a, m3b | PG |
| MP4A, MP4B | 80/20 um, 8 fingers each | m4a, m4b | PG |
| MC1, MC2, MC3A, MC3B, MC4A, MC4B | 40/1 um, 4 fingers | A, B, C, C, VREF, VREF | VCG |
| MP5, MP9 | 5/5 um | m5, m9 | PGF |
| MC5, MC9 | 20/1 um, 2 fingers | NB, NBH | VCG |
| MPB | 1.2/8 um, diode | VCG | VCG |
| MNB0 | 4/10 um | VCG | NB |
| MS10 | 0.15/10 um | VCG | ST |

The mirror units run in weak to moderate inversion, so that a unit and its cascode fit in the 0.41 V that VDD - VREF leaves at 1.08 V. The cascode gate VCG comes from a branch of its own: MPB, a long diode-connected PMOS, carries a copy of the tail bias through MNB0, so VCG draws nothing from PG and follows the PMOS threshold over temperature and process. MS10 pulls VCG down while the start-up holds ST high, so that the cascodes conduct before the core has a current of its own. The units are 80/20 um rather than 40/10 um, which had the same headroom, because in weak inversion the mirror's current error is gm/I times the threshold mismatch, and the 40/10 um units took the untrimmed spread at fast_hot to 0.896 % sigma/mean against 0.833 % (`signoff sim signoff/bandgap.toml spread --samples 40 --corner fast_hot` on that netlist).

The headroom bench (`tclsh benches/headroom.tcl`, Headroom results) reads VDS less its saturation voltage for every mirror, cascode and amplifier device at 1.08 and 1.32 V, at R2 codes 0 and 1023, at the three corners and at the crossings. Every point keeps at least 50 mV:

| point | tightest device | headroom at 1.08 V (mV) |
|---|---|---|
| least of all, ff with wcs passives, -40 C, code 0 | MP3A (MP1 to MP4B within 0.5 mV) | 64.8 |
| slow_cold, code 0 | MP3A | 65.3 |
| fast_hot, code 1023 | MC4A | 75.8 |
| cascodes, least (ss with bcs passives, 120 C, code 1023) | MC4A | 71.7 |
| amplifier, least (ff with wcs passives, 120 C, code 0) | MP7 | 70.4 |

The output cascodes are the ones that VREF squeezes, because they have it on their drains. With R3 at its first length they had none left at fast_hot and code 1023, and that is what the lower VREF buys.

## Operating point

At the mid codes (10 0000 0000 on both trims), each corner at its own temperature. Made by `tclsh benches/op_points.tcl` on build/spice/bandgap.spice.

| corner | T (C) | VDD (V) | VREF (V) | node A (V) | node C (V) | mirror gate (V) | cascode gate (V) | VH (V) | A - B (mV) | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.20 | 0.5668 | 0.5517 | 0.5866 | 0.7905 | 0.6259 | 0.7940 | 0.037 | 12.30 |
| slow_cold | -40 | 1.08 | 0.5684 | 0.6686 | 0.7009 | 0.5998 | 0.4685 | 0.7997 | 0.023 | 11.23 |
| fast_hot | 120 | 1.32 | 0.5654 | 0.3829 | 0.4196 | 1.0126 | 0.8023 | 0.7408 | 0.041 | 13.51 |

The branch current is about 1.3 uA at tt. The mirror gate sits 0.41 V below VDD at tt, and the cascode gate 0.16 V below the mirror gate, so each mirror unit has about 0.2 V of VDS.

## Trim

Each trimmed resistor carries a ladder of ten rppd segments of 1, 2, 4 up to 512 LSB. Each segment is bridged by a transmission gate, and a bit of 1 closes the gate and shorts the segment, so the trim resistance is (1023 - code) LSB.

| ladder | LSB | span | resistor at the mid code | sits |
|---|---|---|---|---|
| R2 (in R2a and R2b) | 182.3 ohm | 12 % each way | 761.3 kohm | at a tap between R2ha and R2a, at 0.13 to 0.24 V |
| R4 (in R4a and R4b) | 195.5 ohm | 20 % each way | 490.8 kohm | at node A or B, at 0.38 to 0.67 V |

The resistor values in this table are those of the kit's model for the drawn sizes. The ladder segments use the model's own figure (260 ohm a square over w + 0.012 um, plus 70 ohm of heads at 1 um width), and each is within half a grid step of 2^i LSB.

Each gate is an sg13_lv_nmos and an sg13_lv_pmos of 20/0.3 um (four fingers), the PMOS in its own n-well tied to the segment's node-side terminal. The gates no longer follow VDD. The driver subcircuit (trim_driver, one for each trim) has two inverters a bit, powered from VH, so a closed NMOS has its gate at VH and an open PMOS has its gate at VH too. VH is the current of one mirror unit (MPH, 80/20 um, on PGF) in RH (rppd 0.5/1187.5 um), 0.74 to 0.80 V at the mid code over the three corners, and it moves by a few millivolts from 1.08 to 1.32 V. The inverters' NMOS are stacks of three 0.3/0.5 um devices and their PMOS are 0.5/0.5 um, to keep the drivers' own leakage at 120 C small against MPH's 1.3 uA. The first schematic's thick-oxide NMOS took its gate from VDD, which a gate current of the thin-oxide device would have turned into line regulation, and its closed resistance at slow_cold was high.

R2's ladder sits at the tap, where the open PMOS has its gate 0.6 V above the string and the closed NMOS 0.55 V of drive. At the node end, which we tried first, the NMOS had only 0.12 V of drive at slow_cold and -40 C, the closed gates were 0.72 to 1.29 % of the trimmed resistor, and the tc bench gave 11.18 ppm/C at slow_cold against 2.82 ppm/C with the ladder at the tap (`signoff sim signoff/bandgap.toml tc` on both netlists, 40/10 um mirror units). R4's ladder stays at the node end, because R4 runs between A and C and has no low point.

The ladder bench holds each ladder at the bias it has in the core and measures it at codes 0, 512, 511 and 1023 at six corners. Its method and every figure are in Trim ladder results, from `tclsh benches/ladder.tcl -run schematic` with the bias of the netlist with 40/10 um mirror units (the ladders' node voltages and currents do not depend on the units' size, because their ratios are the same):

| ladder | closed gates, worst corner | change -40 to 120 C, worst | change 1.08 to 1.32 V, worst | gate current of the closed gates at 120 C, worst | open PMOS gate above the string at 120 C, least |
|---|---|---|---|---|---|
| R2 | 0.336 % (slow MOS, fast passives) | -0.101 % (slow MOS, fast passives) | -0.0035 % (slow_cold) | 5.28 nA (fast_hot) | 0.599 V |
| R4 | 1.970 % (slow MOS, fast passives) | 0.325 % (slow_cold) | -0.0022 % (fast_hot) | 1.22 nA (fast_hot) | 0.328 V |
| limit | 0.3 % | 0.05 % | 0.05 % | 1 nA | 0.3 V |

The VDD figure now holds everywhere, at a twentieth of its limit, because the gates no longer follow VDD. The open gates hold their margin at 120 C. The closed gates' resistance and its change with temperature still miss at the slow MOS corners, and the closed NMOS of R2 pass 0.5 nA each of gate current into the tap at fast_hot, 5.3 nA for the whole ladder at code 1023. R2's open NMOS at the tap leak at 120 C, because their sources sit only 0.04 to 0.14 V above their gates: the open ladder reads 1.3 % low at fast_hot and 1.8 % low with fast MOS and slow passives. Both are temperature terms that the trim search sees in its sweeps, and the TC after trim still holds with margin (TC after trim, below). At -40 C R4's open PMOS has its gate only 0.11 to 0.13 V above the string, where its leakage is below 0.001 % of the trimmed resistor. The misses stay on the pending list.

## Sizes

| part | size | why |
|---|---|---|
| Q1, Q3 | 49 npn13G2, Nx = 1 each | spread: each instance draws its own area error |
| Q2 | 392 npn13G2, Nx = 1 each | 1:8 with Q1 |
| R1 | rppd 0.5/161.54 um, 83.7 kohm | sets the PTAT current, about 0.64 uA at tt |
| R2a, R2b | rppd 0.5/971.25 um above the ladder, 0.5/343.85 um below it | zero TC at the mid code at tt |
| R4a, R4b | ladder plus rppd 0.5/769.42 um | between the curvature optima at tt (456 kohm) and fast_hot (553 kohm) |
| R3 | rppd 0.5/421.54 um | Vref about 0.57 V, which leaves room for the cascoded output at 1.08 V |
| mirror | PMOS 80/20 um (8 fingers) a unit; 1 to A, 1 to B, 2 to Q3, 2 to the output, each with a 40/1 um cascode | weak to moderate inversion for headroom, and area for the spread (Mirror and cascodes) |
| Q3 current | 2 units, twice the branch current | I3/I1 above e, so that Vbe3 - Vbe1 rises with temperature (design review F8) |
| input pair | NMOS 60/12 um | offset, and a common mode from 0.38 to 0.67 V |
| first-stage load | PMOS 24/12 um | a long device has a low threshold here (0.45 V at slow_cold and -40 C for 20/8 um), which keeps the input pair in saturation at 1.08 V |
| second stage | PMOS 8 x 8/4 um | the current density of the first-stage load |
| second-stage sink | sg13_hv_nmos 4 x 20/8 um | Early voltage of 23 to 33 V against 3 to 12 V for the thin-oxide NMOS (device study bench), for the amplifier's DC gain |
| amplifier bias | MP5 and MP9 5/5 um on PGF, each with a 20/1 um cascode, into MN5 (4/10 um) and MN10 (sg13_hv_nmos 20/8 um) | tail 4/10 um |
| Miller branch | cap_cmim 120 x 120 um (about 22 pF) in series with rppd 0.5/300 um (155 kohm) | phase margin of 60 degrees at every corner, see Amplifier |
| PGF low-pass | rppd 0.5/1923.08 um (1 Mohm) and cap_cmim 36.5 x 36.5 um (about 2 pF) to VDD | keeps the bias devices out of the loop (How it works) |
| cascode bias | MPB 1.2/8 um diode, MNB0 4/10 um, MS10 0.15/10 um | Mirror and cascodes |
| gate drivers | VH from MPH 80/20 um into RH rppd 0.5/1187.5 um; inverters of PMOS 0.5/0.5 um and three NMOS 0.3/0.5 um in series | Trim |
| start-up | QS Nx = 2; PMOS 1/2 um 1:4; NMOS 1/8 um 1:4; pull-up 0.15/40 um; pull-down MS6 0.15/10 um | leakage at fast_hot, see How it works; MS6 was 0.5/2 um, and with the cascoded mirror that strong a pull-down made the core overshoot and ring at ff and -40 C in the design study |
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

The tc bench is a signoff command bench (benches/tc.tcl). For each corner it writes a deck around the netlist, runs the trim search of the measurement package in one ngspice process, and prints the codes, the box TC on a 5 C grid from -40 to 120 C and the number of sweeps. From `signoff run signoff/bandgap.toml` on the schematic (26 December 2026):

| corner | code R2 | code R4 | TC (ppm/C) | sweeps | model error (uV) |
|---|---|---|---|---|---|
| tt | 570 | 32 | 2.18 | 8 | 68 |
| slow_cold | 615 | 2 | 2.91 | 8 | 215 |
| fast_hot | 527 | 576 | 1.69 | 8 | 300 |

Every corner holds the specification's 20 ppm/C, and the stretch row of 5 ppm/C as well. R4's code at slow_cold is 2 LSB from the bottom rail, and the search reports no rail. The model misses its sweeps by 68 to 300 uV against the 20 uV it is held to, so the search returns the best swept pair. The model errors come mainly from the gates, whose resistance changes with the code and with temperature, and from the leak of R2's open NMOS at 120 C, so that Vref is not linear in the ideal ladder's conductance. Each search ended with the mid codes repeated within 1 uV of the first sweep, so the sample kept its mismatch across alterparam and reset (second review S4).

The first schematic gave 0.95, 4.20 and 0.55 ppm/C. With R2's ladder at the node end instead of the tap the cascoded design gave 11.18 ppm/C at slow_cold (Trim).

### The R1 fault

tests/faults/r1_scaled.patch draws R1 1.3 times as long. In the same signoff run the search ended at R2 code 0 at every corner, with status 0 and 7 sweeps, and reported 258.3 ppm/C at tt, 240.7 at slow_cold and 261.4 at fast_hot, so the fault fails tc_trimmed as it must.

### Amplifier

The loop and offset figures come from the loop and offset benches, and Loop and offset results gives the method and every point. From `tclsh benches/loop.tcl -jobs 2` on the cascoded mirror, at the mid codes with 10 pF on VREF, at -40, 27 and 120 C:

| corner | amplifier gain (dB), least | phase margin (deg), least | UGF (kHz) | gain margin (dB), least |
|---|---|---|---|---|
| tt | 85.0 | 79.6 | 25 to 93 | 13.9 |
| slow_cold | 85.5 | 82.9 | 20 to 88 | 13.9 |
| fast_hot | 81.4 | 73.9 | 29 to 102 | 13.8 |

The Miller capacitor grew from 6 pF to about 22 pF with the cascoded mirror, whose 80/20 um units put four times the gate capacitance of 40/10 um units on PG (Loop and offset results has the sweep of Cc). The crossing ff_bcs_low gives 74.2 degrees at least, and ss_bcs_low and ff_wcs have not been run on the cascoded mirror.

The input offset over 40 mismatch samples at tt was 0.210 mV sigma against the plan's 0.3 mV (design review F1), with a mean of 0.044 mV (`tclsh benches/offset.tcl -jobs 6`, on the first schematic, whose input pair and load are unchanged; not run again).

### Testbenches

The line, supply, spread, psrr and startup benches are xschem testbenches (xschem/tb_line.sch and the others), which `make netlists` turns into plain ngspice decks in build/spice. Each places the bandgap symbol as Xdut with 10 pF on VREF, a supply source, and the trim-code source of xschem/trim_code.sch, whose bits follow VDD as a trim register on the same supply would. Signoff supplies the models, corner, seed and cell. Two scripts read what the decks write and print the judged figures: benches/line_post.tcl (our line routine on each sweep) and benches/startup_post.tcl (our settling routine on both ramps).

Newton's method from nodesets fails at 120 C, and at -40 C for some codes at slow_cold, while it holds near 27 C at every corner. So each deck finds its working point near 27 C and carries it to the corner's temperature with a DC temperature sweep in steps of 5 C, as the first schematic's decks did from -41 C. The nodesets are the top-level nodes (mirror gate, cascode gate, VH and the drivers' gates relative to the supply) and the self-heating node of every HBT at 0 K. Without the latter the kit model's temperature limiter got NaN in the first Newton step at 120 C and 1.32 V, and gmin and source stepping then failed too. xschem/thermal_nodesets.tcl writes those from the netlist into a code block of each testbench, because signoff drops a deck's own include lines. The AC analysis of the psrr bench cannot start from a sweep, so it uses ngspice's transient operating point, and the deck prints how far that point lies from the sweep's end point (Line regulation and PSRR).

| bench | figure | what the deck does |
|---|---|---|
| line | line_mv_per_v | R2 codes 0, 511, 512 and 1023 (R4 at 512). VDD is the outer sweep, 1.08 to 1.32 V in 40 mV steps, and at each supply the temperature sweep ends at the corner's. Our routine takes max - min of VREF over the points at the corner's temperature, and the post script fails if the deck's own figure differs by more than 0.1 %. |
| supply | idd_ua | the supply current at the end of the temperature sweep, at 1.2 V |
| spread | vref_v | VREF at the end of the temperature sweep at the corner's VDD, mid codes, 40 fixed-seed samples |
| psrr | psrr_1k_db, psrr_op_difference_uv | AC from VDD to VREF, read at 1 kHz, and the largest difference between the transient and the DC operating point over 41 nodes |
| startup | settle_us, started | the target from the sweep, which must lie in the window 0.50 to 0.64 V written in the deck, then a 10 us ramp from 0 V run to 300 us and a 1 ms ramp run to 1.5 ms, both from every node at 0 V |

The settling time is the last entry into 1 % of the target that holds to the end of the 300 us run, timed from the start of the ramp. Started is 1 when the target lies in the window, and the 1 ms ramp's output ends within 1 % of it and inside the window, having held there for the last 200 us. A target outside the window gives started = 0 and a settling time equal to the run's length. The two crossing measures of the deck (the last crossings of the band's edges) are listed in the bench's may_fail, because a core that never starts crosses neither.

### Every row on the schematic

From `signoff run signoff/bandgap.toml` on the schematic on 26 December 2026, in the work tree. The margin is the distance to the specification's limit, negative where the row misses. The layout is not drawn, so no row is judged after extraction yet.

| row | limit | tt | slow_cold | fast_hot | least margin |
|---|---|---|---|---|---|
| tc_trimmed (ppm/C) | at most 20 | 2.18 | 2.91 | 1.69 | 17.09 |
| tc_trimmed_stretch (ppm/C, stretch) | at most 5 | 2.18 | 2.91 | 1.69 | 2.09 |
| line_regulation (mV/V, worst of four R2 codes) | at most 2 | 0.383 | 0.340 | 0.493 | 1.507 |
| supply_current (uA, at 1.2 V) | at most 15 | 12.30 | 11.30 | 13.45 | 1.55 |
| untrimmed_spread (sigma/mean, %, 40 samples) | at most 0.833 | 0.716 | 0.659 | 0.823 | 0.010 |
| psrr (dB at 1 kHz) | at most -40 | -70.80 | -75.27 | -45.29 | 5.29 |
| settling (us) | at most 50 | 74.9 | no figure | 69.2 | -24.9 |
| startup (1 = started) | at least 1 | 1 | no figure | 1 | not met at slow_cold |
| startup_mismatch (10 samples a corner) | at least 1 | 1 in the 6 that ran | 1 in the 5 that ran | 1 in all 10 | 9 samples without a figure |
| model_tracking (mV) | at most 1 | not measured, no model yet | | | |
| area (um2, stretch) | at most 50000 | not measured, no layout yet | | | |

Line regulation and PSRR, the aim of the cascoded mirror, hold with margin. The TC, supply and spread rows still hold, the spread at fast_hot with a margin of only 0.010 %. Settling misses at every corner, and the start-up transients at slow_cold and in 9 of the 30 samples stop in simulation (Start-up and settling). Those rows held on the first schematic.

The TC after trim, over temperature at each corner, as the tc bench swept it at the chosen codes (`python3 benches/vref_plot.py`, from the same run's trimmed.txt):

![Vref(T) after trim at each corner](vref_trimmed.png)

### Line regulation and PSRR

Line regulation now holds 2 mV/V at every corner and code, with the worst at 0.49 mV/V (fast_hot), from the line bench in the same signoff run:

| R2 code | tt (mV/V) | slow_cold (mV/V) | fast_hot (mV/V) |
|---|---|---|---|
| 0 | 0.361 | 0.213 | 0.493 |
| 511 | 0.383 | 0.340 | 0.452 |
| 512 | 0.364 | 0.224 | 0.493 |
| 1023 | 0.375 | 0.289 | 0.440 |

The first schematic gave 5.20 to 67.03 mV/V at the same points.

What is left moves VREF up with VDD by 0.05 to 0.12 mV over the sweep. We took it apart at R2 codes 0 and 1023 on copies of the line deck that also wrote A, B and VH, and on copies with VH from an ideal source (MPH and RH replaced), at each corner's temperature:

| corner, R2 code | VREF change (mV) | with VH ideal (mV) | change of A - B (uV) | amplifier's share (mV) | the rest (mV) |
|---|---|---|---|---|---|
| tt, 0 | +0.087 | +0.086 | -11.3 | +0.066 | +0.020 |
| tt, 1023 | +0.090 | +0.088 | -10.7 | +0.062 | +0.026 |
| slow_cold, 0 | +0.051 | +0.051 | -7.3 | +0.042 | +0.009 |
| slow_cold, 1023 | +0.069 | +0.054 | -7.1 | +0.041 | +0.013 |
| fast_hot, 0 | +0.118 | +0.117 | -17.1 | +0.099 | +0.019 |

The amplifier's share is the change of A - B times the offset gain 2 R3/R1 + 2 R3/R2, about 5.8 from the sizes, with VREF rising as A - B falls. The mirror gate rises by nearly the full 0.24 V of the sweep, and 0.24 V over about 85 dB of loop gain is 13 uV at the input, which is what we see. The gates' drive (VH rises 2.7 to 5.5 mV over the sweep) matters only at slow_cold and code 1023, where it is 0.015 mV. The rest, the mirror's and the cascodes' output conductance and every other current into the core, is at most 0.026 mV. The fast_hot run at code 1023 was stopped before it finished. The first schematic's decomposition (from the study that led to this change) had the output mirror at 1.2 to 16.3 mV of the same sweep.

PSRR at 1 kHz is -70.80 dB at tt, -75.27 dB at slow_cold and -45.29 dB at fast_hot in the same run, against -35.38, -31.33 and -44.67 dB on the first schematic. Its AC operating point comes from Newton at tt and slow_cold and from ngspice's transient at fast_hot, and the deck prints the largest difference from the DC sweep's end point over 41 nodes, among them ST, PGF, VH and the drivers' stacks: 0.39 uV at tt (at VH), 179 uV at slow_cold (at m5, the source of the tail bias's cascode, a branch of a fraction of a microampere) and 46 uV at fast_hot (at VH). Only fast_hot used the transient (at tt and slow_cold Newton converged from the nodesets), and signoff notes that the fallback may leave a node unsettled. The comparison answers that note for these 41 nodes, not for every node of the netlist. The second method (`tclsh benches/psrr_tone.tcl`, at tt) puts a 10 mV sine at 1 kHz on VDD from 300 us after a power-up from 0 V and reads VREF's and VDD's 1 kHz components coherently over five whole periods, with the time step held to 50 ns. It gives -70.74 dB against -70.80 dB from the AC analysis of the same run, 0.06 dB apart, with VREF's tone at 2.90 uV and its neighbours at 800 and 1200 Hz 69 dB below it.

### Supply current

The whole block draws 12.30 uA at tt, 11.30 uA at slow_cold and 13.45 uA at fast_hot, all at 1.2 V (supply bench in the same signoff run), against 15 uA. The first schematic drew 11.68 uA at tt, so the new branches (cascode bias, VH and its drivers, the larger second stage) cost 0.62 uA net.

### Untrimmed spread

The spread bench in the same signoff run gives sigma/mean of VREF over 40 fixed-seed samples at the mid codes:

| corner | mean (V) | sigma (mV) | sigma/mean (%) |
|---|---|---|---|
| tt | 0.56738 | 4.061 | 0.716 |
| slow_cold | 0.56904 | 3.749 | 0.659 |
| fast_hot | 0.56602 | 4.656 | 0.823 |

The limit is 0.833 %, and fast_hot holds it by 0.010 %. The first schematic gave 0.612, 0.569 and 0.702 % (4.32, 4.03 and 4.93 mV on 0.70 V). The sigma in millivolts hardly fell although VREF fell by a fifth, so the relative spread grew. The mirror units are the reason we know of: in weak inversion a unit's current error is gm/I times its threshold mismatch, and by our estimate from the bias (not a measurement) gm/I is about three times that of the first schematic's 5/20 um units in moderate inversion. With 40/10 um units the spread at fast_hot was 0.896 %, and the 80/20 um units brought it back below the limit. The budget study by mismatch group (`tclsh benches/spread_budget.tcl`) was run on the first schematic only:

| group | devices | sigma (mV), first schematic | plan's budget (mV) |
|---|---|---|---|
| HBTs (Q1, Q2, Q3, QL, QS) | 541 | 4.31 | 4.1 (3.9, 1.0 and 0.8 together) |
| amplifier | 13 | 2.60 | 2.1 |
| mirrors | 8 | 1.74 | 1.7 with the resistors |
| resistors | 29 | 1.50 | |
| ladder gates, start-up, capacitors | 97 | 0.02 | |

Its groups now cover the cascodes, the bias branches and the drivers too, but it has not been run on the cascoded mirror (pending ``nemap:spread_budget``).

After trim, the spread no longer matters for the TC. On the first schematic the trim search on the 40 samples at tt found R2 codes from 410 to 570 and R4 codes from 221 to 976, clear of both rails, and a worst TC of 2.46 ppm/C (Trimmed spread at tt, made by `tclsh benches/trimmed_spread.tcl`); that study has not been run on the cascoded mirror.

### Start-up and settling

In the same signoff run the startup bench found every core started on the 1 ms ramp, at every corner and in every mismatch sample, but the settling time on the 10 us ramp misses its 50 us at every corner:

| corner | target (V) | settling on the 10 us ramp (us) | started on the 1 ms ramp | 10 mismatch samples |
|---|---|---|---|---|
| tt | 0.5668 | 74.9 | 1 | started in the 6 that ran (73.0 to 75.9 us); 4 stopped on ngspice's step control |
| slow_cold | 0.5684 | no figure, the 1 ms ramp stopped on ngspice's step control at 0.62 ms | no figure | started in the 5 that ran (99.7 to 103.5 us); 5 stopped |
| fast_hot | 0.5654 | 69.2 | 1 | started in all 10 (56.9 to 71.6 us) |

The runs that stopped did so on the 1 ms ramp, at 0.50 to 0.62 ms (VDD of 0.54 to 0.67 V), with ngspice naming the start-up's sense device QS, where the first schematic's start-up hunted too (finding N10). They give no figure, so startup and startup_mismatch are not met at slow_cold and tt either.

The start-up itself works as before. While ST is high, MS6 pulls PG down, MS10 pulls VCG down and MS9 holds the second stage off, so the sink pulls PG down as well. When Q1 carries its share and ST falls, the mirror is fully on and VREF overshoots to about 1.1 V (at 35 to 45 us on the 10 us ramp). The loop then has to raise PG, which carries the gates of six 80/20 um units, through the first stage, whose 0.33 uA of tail current slews the 22 pF Miller capacitor at about 15 mV/us. At slow_cold ST takes hold once more during the overshoot. After it VREF undershoots by about 1.5 % and creeps back with a time constant of about 25 us, whose cause we have not isolated. The first schematic, with 5/20 um units and 6 pF, settled in 14.5 to 22.1 us.

We tried the compensation and the units on copies of the startup deck (10 us ramp, the deck's own steps):

| mirror units, Cc | tt (us) | slow_cold (us) | fast_hot (us) | least phase margin |
|---|---|---|---|---|
| 80/20 um, 80 um | 47.6 | 72.3 | 54.0 | 44.9 degrees (fast_hot, 27 C) |
| 56/14 um, 80 um | 42.7 | 90.1 | 38.9 | 51.4 degrees (fast_hot, -40 C) |
| 56/14 um, 100 um | 47.8 | 64.2 | 48.3 | 70.4 degrees (fast_hot, -40 C) |
| 80/20 um, 120 um (adopted) | 74.9 | about 100 (samples) | 69.2 | 73.9 degrees (fast_hot, -40 C) |

A tail three times wider (12/10 um) with 120 um gave 48.7 us at tt but moved VREF by -11 mV, because the second stage's balance sets the systematic offset. With 56/14 um and 100 um the 1 ms ramp at tt stopped at 0.5 ms on ngspice's step control, and a run with the steps raised to 100 ns and 1 us gave 32 us at slow_cold instead of 64 us, so the start-up's path is sensitive to the time step there. None of the trials holds 50 us at slow_cold. We kept the phase margin, the spread and a clean start on both ramps, and the settling row stays open (pending ``bandgap:spec:settling/schematic``). The fix we expect to need is in the start-up: releasing PG gradually, or hysteresis on ST (finding N10), rather than more current in the amplifier.

The start-up fault (tests/faults/startup_removed.patch) ran in the same signoff run, but signoff could not judge it, because the startup row already fails without it at slow_cold (pending ``bandgap:faults:startup_removed``). The patch now removes both pull-downs, MS6 on the mirror gate and MS10 on the cascode gate, because with MS10 alone left the cascodes would still conduct. On copies of the startup deck with both removed, the core stayed off at tt (started = 0) and came up on the 1 ms ramp at fast_hot, so the fault fails the startup row. The R1 fault (tests/faults/r1_scaled.patch) was redrawn on the new schematic too.

## Open points

- Settling misses 50 us at every corner, and the 1 ms ramp stops on ngspice's step control at slow_cold and in 9 of 30 mismatch samples, where the start-up hunts (Start-up and settling). The start-up needs a gradual release of the mirror gate or hysteresis on ST.
- The second DC state, with the mirror gate near ground and B far above A, was seen on the first schematic's netlist copies. It has not been looked for on the cascoded mirror. Every power-up that ran through ended in the working state.
- The amplifier's input pair draws about 1 nA of gate current at fast_hot and 120 C from each core node (first schematic; the pair is unchanged).
- The closed ladder gates still miss the ladder bench's limits at the slow MOS corners, R2's closed NMOS pass 5.3 nA of gate current into the tap at fast_hot, and R2's open NMOS leak at 120 C (Trim).
- The trim model misses its tolerance on this circuit, as above.
- The untrimmed spread at fast_hot holds by 0.010 % only, and its budget by group has not been measured on the cascoded mirror.
