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

The amplifier has two stages. An NMOS pair (gates A and B, 60/12 um, six fingers) works into a PMOS mirror (48/12 um, six fingers). The second stage is a PMOS common source (eight of 8/4 um) with a thick-oxide NMOS sink (four sg13_hv_nmos of 20/8 um), and its output is the mirror gate PG. The sink has its own bias: MP9 (5/5 um, cascoded) feeds a thick-oxide diode (MN10, 20/8 um). A 130 um square MIM capacitor (Cc, about 26 pF) in series with 129 kohm of rppd (Rz, 0.5/250 um) runs from the first stage's output to the mirror gate. It sets the dominant pole, and Rz moves the Miller zero into the left half-plane. The first stage's tail is biased from the mirror (MP5, 5/5 um and cascoded, into MN5), and the tail device MN6 (8/10 um, two fingers) carries twice MN5's current. The load is twice as wide as the first schematic's 24/12 um so that its current density, and with it the first stage's balance against the second stage, is what it was with half the tail.

MP5, MP9 and the VH source MPH (10/2.5 um) do not hang on PG itself but on PGF, which follows PG through a low-pass of 1 Mohm of rppd (Rf, 0.5/1923.08 um) and a 36.5 um square MIM capacitor (Cf, about 2 pF) to VDD. MPH was an 80/20 um unit, whose 1600 um2 of gate behind Rf made PGF a pole of about 20 us, so the amplifier's bias and VH crept for tens of microseconds after every start. Without it the amplifier's own bias closes a second path through PG, because a step on PG moves the tail and the sink at once, and in the loop study on netlist copies that path cost most of the phase margin once the mirror was widened. Cf also holds the bias devices' VSG to VDD above about 80 kHz. The capacitor that held PG to VDD in the first schematic is gone, because the cascodes now do that job for the mirror outputs.

The thin-oxide NMOS is a poor current source at these currents: its Early voltage is 3 to 12 V whatever its length (at 2 uA and 0.5 V at tt, 4/10 um has 0.373 uS of output conductance and 1/20 um 0.181 uS, from `tclsh benches/device_study.tcl`). With a thin-oxide sink the amplifier's gain was 68 to 76 dB, below the 70 dB that the plan asks for at slow_cold. The thick-oxide sink (20/8 um at 1.5 uA and 0.35 V: 0.045 to 0.064 uS over the three corners, same run) lifted it to 84 to 89 dB on the first schematic, and it is 81 to 88 dB on the cascoded mirror (loop bench). The first design, with 1 pF of Miller capacitance and no Rz, had no phase margin at all, because the mirror gate carries about 6 pF of mirror gates and the core nodes add a pole near 400 kHz. The loop's figures are under Amplifier below.

The start-up senses the current in Q1, never a node voltage, because the CTAT resistors conduct long before the HBTs do. A single npn13G2 (Nx = 2, QS) shares Q1's base-emitter voltage. A copy of its current, scaled up 16 times by two mirrors (1:4 in PMOS of 1/2 um, then 1:4 in NMOS of 1/8 um), pulls the node ST low against a weak PMOS (0.15/40 um). While Q1 carries little, ST stays high and its inverse STB low. Then an NMOS (MS6, 0.15/4 um) pulls the mirror gate down, a PMOS (MS11, 0.15/4 um) feeds the first stage's tail bias NB, so that the amplifier works before the core has a current of its own, and a weak PMOS (MS9, 0.15/40 um) pulls the first stage's output up, so that the second stage does not hold the mirror gate up against MS6. Once Q1 carries a fair share of its current, ST falls and all three let go. MS9 is weak on purpose: the first schematic's 0.3/2 um held the first stage's output at VDD, and when it let go the loop had to slew it back down while the mirror ran at full current, so VREF overshot to about 1.1 V (Start-up and settling).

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
| RB | rppd 0.5/2500 um, 1.3 Mohm, VCG to VSS | | |

The mirror units run in weak to moderate inversion, so that a unit and its cascode fit in the 0.41 V that VDD - VREF leaves at 1.08 V. The cascode gate VCG comes from a branch of its own: MPB, a long diode-connected PMOS, carries the current of RB (1.3 Mohm of rppd, 0.5/2500 um, VCG over RB, about 0.36 to 0.57 uA over the three corners), so VCG draws nothing from PG and follows the PMOS threshold over temperature and process. The branch needs no current from the core, so the cascodes are biased as soon as VDD rises. Its first form took a copy of the tail bias (MNB0, 4/10 um, on NB) and had its own start-up pull-down (MS10): when the start-up let go, NB was still low, VCG jumped to 0.87 to 0.90 V at fast_hot (0.80 V in the working point) and the cascodes choked the core for about 15 us; on the 1 ms ramp at slow_cold the same jump made the start-up take hold again and again. The units are 80/20 um rather than 40/10 um, which had the same headroom, because in weak inversion the mirror's current error is gm/I times the threshold mismatch, and the 40/10 um units took the untrimmed spread at fast_hot to 0.896 % sigma/mean against 0.833 % (`signoff sim signoff/bandgap.toml spread --samples 40 --corner fast_hot` on that netlist).

The headroom bench (`tclsh benches/headroom.tcl`, Headroom results) reads VDS less its saturation voltage for every mirror, cascode and amplifier device at 1.08 and 1.32 V, at R2 codes 0 and 1023, at the three corners and at the crossings. Every point keeps at least 50 mV:

| point | tightest device | headroom at 1.08 V (mV) |
|---|---|---|
| least of all, slow_cold, code 1023 | MP3A (MP1 to MP4B within 0.1 mV) | 65.9 |
| fast_hot, code 1023 | MC4A | 66.8 |
| cascodes, least apart from fast_hot (ff with wcs passives, 120 C, code 1023) | MC4A | 74.1 |
| amplifier, least (ff with wcs passives, 120 C, code 0) | MP7 | 71.4 |

From `tclsh benches/headroom.tcl -jobs 2` on the schematic as it stands (26 December 2026). RB sets VCG with a fixed current, so VCG does not follow the core's current over temperature as the first bias (a copy of the tail bias) did: with RB at 1 Mohm the output cascodes had 38.3 mV at fast_hot, and with 2 Mohm the units had 36.4 mV at slow_cold. RB is 1.3 Mohm (0.5/2500 um), which holds both.

The output cascodes are the ones that VREF squeezes, because they have it on their drains. With R3 at its first length they had none left at fast_hot and code 1023, and that is what the lower VREF buys.

## Operating point

At the mid codes (10 0000 0000 on both trims), each corner at its own temperature. Made by `tclsh benches/op_points.tcl` on build/spice/bandgap.spice.

| corner | T (C) | VDD (V) | VREF (V) | node A (V) | node C (V) | mirror gate (V) | cascode gate (V) | VH (V) | A - B (mV) | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.20 | 0.5668 | 0.5517 | 0.5866 | 0.7906 | 0.5988 | 0.7722 | 0.034 | 12.73 |
| slow_cold | -40 | 1.08 | 0.5684 | 0.6686 | 0.7009 | 0.5998 | 0.4664 | 0.7658 | 0.019 | 11.52 |
| fast_hot | 120 | 1.32 | 0.5652 | 0.3828 | 0.4196 | 1.0127 | 0.7422 | 0.7331 | 0.071 | 14.13 |

The branch current is about 1.3 uA at tt. The mirror gate sits 0.41 V below VDD at tt, and the cascode gate 0.19 V below the mirror gate, so each mirror unit has about 0.24 V of VDS. The supply currents here come from this bench's own deck and differ from the supply bench's at 1.2 V (Supply current) because slow_cold and fast_hot run at their own VDD.

## Trim

Each trimmed resistor carries a ladder of ten rppd segments of 1, 2, 4 up to 512 LSB. Each segment is bridged by a transmission gate, and a bit of 1 closes the gate and shorts the segment, so the trim resistance is (1023 - code) LSB.

| ladder | LSB | span | resistor at the mid code | sits |
|---|---|---|---|---|
| R2 (in R2a and R2b) | 182.3 ohm | 12 % each way | 761.3 kohm | at a tap between R2ha and R2a, at 0.13 to 0.24 V |
| R4 (in R4a and R4b) | 195.5 ohm | 20 % each way | 490.8 kohm | at node A or B, at 0.38 to 0.67 V |

The resistor values in this table are those of the kit's model for the drawn sizes. The ladder segments use the model's own figure (260 ohm a square over w + 0.012 um, plus 70 ohm of heads at 1 um width), and each is within half a grid step of 2^i LSB.

Each gate is an sg13_lv_nmos and an sg13_lv_pmos of 20/0.3 um (four fingers), the PMOS in its own n-well tied to the segment's node-side terminal. The gates no longer follow VDD. The driver subcircuit (trim_driver, one for each trim) has two inverters a bit, powered from VH, so a closed NMOS has its gate at VH and an open PMOS has its gate at VH too. VH is the current of MPH (10/2.5 um, on PGF, about one mirror unit's current) in RH (rppd 0.5/1187.5 um), 0.73 to 0.77 V at the mid code over the three corners (Operating point), and it moves by a few millivolts from 1.08 to 1.32 V. MPH was an 80/20 um unit until the start-up was redrawn (Start-up and settling); VH was then 0.74 to 0.80 V, and the ladder bench below ran with that bias. The inverters' NMOS are stacks of three 0.3/0.5 um devices and their PMOS are 0.5/0.5 um, to keep the drivers' own leakage at 120 C small against MPH's 1.2 to 1.3 uA. The first schematic's thick-oxide NMOS took its gate from VDD, which a gate current of the thin-oxide device would have turned into line regulation, and its closed resistance at slow_cold was high.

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
| first-stage load | PMOS 48/12 um (6 fingers) | a long device has a low threshold here (0.45 V at slow_cold and -40 C for 20/8 um), which keeps the input pair in saturation at 1.08 V |
| second stage | PMOS 8 x 8/4 um | the current density of the first-stage load |
| second-stage sink | sg13_hv_nmos 4 x 20/8 um | Early voltage of 23 to 33 V against 3 to 12 V for the thin-oxide NMOS (device study bench), for the amplifier's DC gain |
| amplifier bias | MP5 and MP9 5/5 um on PGF, each with a 20/1 um cascode, into MN5 (4/10 um) and MN10 (sg13_hv_nmos 20/8 um) | tail 8/10 um (2 fingers), twice MN5's current, for the loop's bandwidth at 120 C (Start-up and settling) |
| Miller branch | cap_cmim 130 x 130 um (about 26 pF) in series with rppd 0.5/250 um (129 kohm) | phase margin at -40 C against settling at 120 C, see Amplifier |
| PGF low-pass | rppd 0.5/1923.08 um (1 Mohm) and cap_cmim 36.5 x 36.5 um (about 2 pF) to VDD | keeps the bias devices out of the loop (How it works) |
| cascode bias | MPB 1.2/8 um diode into RB, rppd 0.5/2500 um | headroom at fast_hot and slow_cold, Mirror and cascodes |
| gate drivers | VH from MPH 10/2.5 um on PGF into RH rppd 0.5/1187.5 um; inverters of PMOS 0.5/0.5 um and three NMOS 0.3/0.5 um in series | Trim |
| start-up | QS Nx = 2; PMOS 1/2 um 1:4; NMOS 1/8 um 1:4; pull-up 0.15/40 um; MS6 0.15/4 um on PG; MS11 0.15/4 um into NB; MS9 0.15/40 um on the first stage's output | leakage at fast_hot, see How it works; the three outputs, see Start-up and settling |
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
| tt | 568 | 159 | 2.83 | 8 | 121 |
| slow_cold | 618 | 17 | 3.52 | 8 | 168 |
| fast_hot | 530 | 308 | 1.58 | 8 | 187 |

Every corner holds the specification's 20 ppm/C, and the stretch row of 5 ppm/C as well. R4's code at slow_cold is 17 LSB from the bottom rail, and the search reports no rail. The model misses its sweeps by 121 to 187 uV against the 20 uV it is held to, so the search returns the best swept pair. The model errors come mainly from the gates, whose resistance changes with the code and with temperature, and from the leak of R2's open NMOS at 120 C, so that Vref is not linear in the ideal ladder's conductance. Each search ended with the mid codes repeated within 1 uV of the first sweep, so the sample kept its mismatch across alterparam and reset (second review S4).

The cascoded mirror before the start-up was redrawn gave 2.18, 2.91 and 1.69 ppm/C, and the first schematic 0.95, 4.20 and 0.55 ppm/C. With R2's ladder at the node end instead of the tap the cascoded design gave 11.18 ppm/C at slow_cold (Trim).

### The R1 fault

tests/faults/r1_scaled.patch draws R1 1.3 times as long. In the same signoff run the search ended at R2 code 0 at every corner, at a rail, with 7 sweeps, and reported 258.7 ppm/C at tt, 239.4 at slow_cold and 264.3 at fast_hot, so the fault fails tc_trimmed as it must.

### Amplifier

The loop and offset figures come from the loop and offset benches, and Loop and offset results gives the method and every point. From `tclsh benches/loop.tcl` on the schematic as it stands, at the mid codes with 10 pF on VREF, at -40, 27 and 120 C:

| corner | amplifier gain (dB), least | phase margin (deg), least | UGF (kHz) | gain margin (dB), least |
|---|---|---|---|---|
| tt | 86.0 | 61.2 | 37.6 to 153.6 | 10.3 |
| slow_cold | 86.0 | 64.0 | 32.3 to 146.6 | 10.4 |
| fast_hot (-40 and 27 C) | 86.9 | 57.2 | 81.3 to 163.5 | 10.0 |
| fast_hot, 120 C, on a netlist copy | 83.7 | 60.6 | 46.1 | 21.5 |
| crossings ss_bcs_low, ff_wcs, ff_bcs_low | 82.2 | 57.4 | 40.7 to 161.5 | 9.5 |

The tail was doubled and Cc and Rz set again when the start-up was redrawn, for the loop's bandwidth at 120 C that the settling row needs (Start-up and settling); the phase margin fell from 73.9 degrees at least to 57.2 degrees (fast_hot, -40 C), above the bench's 45 but below the 60 degrees we aim for at four points (pending ``nemap:loop_pm_60``). At fast_hot and 120 C the loop deck found no operating point on this netlist, and the figure there is from a copy that differs in the start-up devices and RB (Loop and offset results).

The input offset over 40 mismatch samples at tt was 0.210 mV sigma against the plan's 0.3 mV (design review F1), with a mean of 0.044 mV (`tclsh benches/offset.tcl -jobs 6`, on the first schematic, whose input pair and load are unchanged; not run again).

### Testbenches

The line, supply, spread, psrr and startup benches are xschem testbenches (xschem/tb_line.sch and the others), which `make netlists` turns into plain ngspice decks in build/spice. Each places the bandgap symbol as Xdut with 10 pF on VREF, a supply source, and the trim-code source of xschem/trim_code.sch, whose bits follow VDD as a trim register on the same supply would. Signoff supplies the models, corner, seed and cell. Two scripts read what the decks write and print the judged figures: benches/line_post.tcl (our line routine on each sweep) and benches/startup_post.tcl (our settling routine on both ramps).

Newton's method from nodesets fails at 120 C, and at -40 C for some codes at slow_cold, while it holds near 27 C at every corner. So each deck finds its working point near 27 C and carries it to the corner's temperature with a DC temperature sweep in steps of 10 C. The decks stepped by 5 C until CI took 60 min 17 s on two cores (fresh clone of 4fc9b1f), and with 10 C steps it took 47 min 32 s (fresh clone of 8c1683c), where the line bench's fast_hot run took 245 s instead of 516 s. The spread, supply, psrr and startup figures at slow_cold and fast_hot were the same to the printed digits with either step (`signoff sim signoff/bandgap.toml BENCH --corner CORNER`, all samples, 26 December 2026), and the line figures moved by at most 0.002 mV/V, which is 0.5 uV of VREF over the supply range, within the solver's tolerance. The nodesets are the top-level nodes (mirror gate, cascode gate, VH and the drivers' gates relative to the supply) and the self-heating node of every HBT at 0 K. Without the latter the kit model's temperature limiter got NaN in the first Newton step at 120 C and 1.32 V, and gmin and source stepping then failed too. xschem/thermal_nodesets.tcl writes those from the netlist into a code block of each testbench, because signoff drops a deck's own include lines. The AC analysis of the psrr bench cannot start from a sweep, so it uses ngspice's transient operating point, and the deck prints how far that point lies from the sweep's end point (Line regulation and PSRR).

| bench | figure | what the deck does |
|---|---|---|
| line | line_mv_per_v | R2 codes 0, 511, 512 and 1023 (R4 at 512). VDD is the outer sweep, 1.08 to 1.32 V in 40 mV steps, and at each supply the temperature sweep ends at the corner's. Our routine takes max - min of VREF over the points at the corner's temperature, and the post script fails if the deck's own figure differs by more than 0.1 %. |
| supply | idd_ua | the supply current at the end of the temperature sweep, at 1.2 V |
| spread | vref_v | VREF at the end of the temperature sweep at the corner's VDD, mid codes, 40 fixed-seed samples |
| psrr | psrr_1k_db, psrr_op_difference_uv | AC from VDD to VREF, read at 1 kHz, and the largest difference between the transient and the DC operating point over 41 nodes |
| startup | settle_us, started | the target from the sweep, which must lie in the window 0.50 to 0.64 V written in the deck, then a 10 us ramp from 0 V run to 250 us and a 1 ms ramp run to 1.2 ms, both from every node at 0 V, with the time step held to 50 and 250 ns |

The settling time is the last entry into 1 % of the target that holds to the end of the 250 us run, timed from the start of the ramp, so a settling time near the limit is followed by 200 us in which a creep or a ringing would show. Started is 1 when the target lies in the window, and the 1 ms ramp's output ends within 1 % of it and inside the window, having held there for the last 200 us, so it must settle by the end of the ramp. The runs were 300 us and 1.5 ms before this change; they were cut for CI's time (design review L5). A target outside the window gives started = 0 and a settling time equal to the run's length. The two crossing measures of the deck (the last crossings of the band's edges) are listed in the bench's may_fail, because a core that never starts crosses neither.

### Every row on the schematic

From `signoff run signoff/bandgap.toml` on the schematic, in the CI run of 26 December 2026 on a fresh clone of 8c1683c. The figures are those of the earlier run in the work tree, except line regulation at slow_cold and fast_hot, which moved by up to 0.002 mV/V when the decks' temperature sweeps went to 10 C steps. The margin is the distance to the specification's limit, negative where the row misses. The layout is not drawn, so no row is judged after extraction yet.

| row | limit | tt | slow_cold | fast_hot | least margin |
|---|---|---|---|---|---|
| tc_trimmed (ppm/C) | at most 20 | 2.83 | 3.52 | 1.58 | 16.48 |
| tc_trimmed_stretch (ppm/C, stretch) | at most 5 | 2.83 | 3.52 | 1.58 | 1.48 |
| line_regulation (mV/V, worst of four R2 codes) | at most 2 | 0.383 | 0.759 | 0.407 | 1.241 |
| supply_current (uA, at 1.2 V) | at most 15 | 12.73 | 11.66 | 13.99 | 1.01 |
| untrimmed_spread (sigma/mean, %, 40 samples) | at most 0.833 | 0.654 | 0.609 | 0.751 | 0.082 |
| psrr (dB at 1 kHz) | at most -40 | -71.50 | -74.78 | -43.65 | 3.65 |
| settling (us) | at most 50 | 40.8 | 32.7 | 48.3 | 1.7 |
| startup (1 = started) | at least 1 | 1 | 1 | 1 | met |
| startup_mismatch (10 samples a corner) | at least 1 | 1 in all 10 | 1 in all 10 | 1 in all 10 | met |
| model_tracking (mV) | at most 1 | not measured, no model yet | | | |
| area (um2, stretch) | at most 50000 | not measured, no layout yet | | | |

Every row that the schematic can show now holds. The settling row, which the cascoded mirror had lost, holds with 1.7 us to spare at fast_hot. The doubled tail costs supply current, whose margin at fast_hot is now 1.01 uA, line regulation at slow_cold and R2 code 511 grew from 0.34 to 0.76 mV/V, and PSRR at fast_hot fell from -45.29 to -43.65 dB. The spread at fast_hot has more margin than before (0.082 % against 0.010 %).

The TC after trim, over temperature at each corner, as the tc bench swept it at the chosen codes (`python3 benches/vref_plot.py`, from the same run's trimmed.txt):

![Vref(T) after trim at each corner](vref_trimmed.png)

### Line regulation and PSRR

Line regulation holds 2 mV/V at every corner and code, with the worst at 0.76 mV/V (slow_cold, code 511), from the line bench in the same signoff run:

| R2 code | tt (mV/V) | slow_cold (mV/V) | fast_hot (mV/V) |
|---|---|---|---|
| 0 | 0.300 | 0.178 | 0.407 |
| 511 | 0.383 | 0.759 | 0.317 |
| 512 | 0.307 | 0.206 | 0.396 |
| 1023 | 0.344 | 0.426 | 0.276 |

The cascoded mirror before the start-up was redrawn gave 0.21 to 0.49 mV/V at the same points, and the first schematic 5.20 to 67.03 mV/V. The rise at slow_cold and code 511 has not been taken apart.

On the cascoded mirror before the start-up was redrawn, what was left moved VREF up with VDD by 0.05 to 0.12 mV over the sweep. We took it apart at R2 codes 0 and 1023 on copies of the line deck that also wrote A, B and VH, and on copies with VH from an ideal source (MPH and RH replaced), at each corner's temperature:

| corner, R2 code | VREF change (mV) | with VH ideal (mV) | change of A - B (uV) | amplifier's share (mV) | the rest (mV) |
|---|---|---|---|---|---|
| tt, 0 | +0.087 | +0.086 | -11.3 | +0.066 | +0.020 |
| tt, 1023 | +0.090 | +0.088 | -10.7 | +0.062 | +0.026 |
| slow_cold, 0 | +0.051 | +0.051 | -7.3 | +0.042 | +0.009 |
| slow_cold, 1023 | +0.069 | +0.054 | -7.1 | +0.041 | +0.013 |
| fast_hot, 0 | +0.118 | +0.117 | -17.1 | +0.099 | +0.019 |

The amplifier's share is the change of A - B times the offset gain 2 R3/R1 + 2 R3/R2, about 5.8 from the sizes, with VREF rising as A - B falls. The mirror gate rises by nearly the full 0.24 V of the sweep, and 0.24 V over about 85 dB of loop gain is 13 uV at the input, which is what we see. The gates' drive (VH rises 2.7 to 5.5 mV over the sweep) matters only at slow_cold and code 1023, where it is 0.015 mV. The rest, the mirror's and the cascodes' output conductance and every other current into the core, is at most 0.026 mV. The fast_hot run at code 1023 was stopped before it finished. The first schematic's decomposition (from the study that led to this change) had the output mirror at 1.2 to 16.3 mV of the same sweep.

PSRR at 1 kHz is -71.50 dB at tt, -74.78 dB at slow_cold and -43.65 dB at fast_hot in the same run, against -70.80, -75.27 and -45.29 dB on the cascoded mirror before the start-up was redrawn and -35.38, -31.33 and -44.67 dB on the first schematic. Its AC operating point comes from Newton at tt and slow_cold and from ngspice's transient at fast_hot, and the deck prints the largest difference from the DC sweep's end point over 41 nodes, among them ST, PGF, VH and the drivers' stacks: 0.17 uV at tt (at VREF), 181 uV at slow_cold (at m5, the source of the tail bias's cascode, a branch of a fraction of a microampere) and 16 uV at fast_hot (at VH). Only fast_hot used the transient (at tt and slow_cold Newton converged from the nodesets), and signoff notes that the fallback may leave a node unsettled. The comparison answers that note for these 41 nodes, not for every node of the netlist. The second method (`tclsh benches/psrr_tone.tcl`, at tt) puts a 10 mV sine at 1 kHz on VDD from 300 us after a power-up from 0 V and reads VREF's and VDD's 1 kHz components coherently over five whole periods, with the time step held to 50 ns. On the schematic as it stands (`tclsh benches/psrr_tone.tcl`, 26 December 2026, after the signoff run above) it gives -71.56 dB against -71.51 dB from the bench's own AC analysis, 0.05 dB apart, with VREF's tone at 2.64 uV and its neighbours at 800 and 1200 Hz 87.9 dB below it. On the cascoded mirror before the start-up was redrawn it gave -70.74 against -70.80 dB.

### Supply current

The whole block draws 12.73 uA at tt, 11.66 uA at slow_cold and 13.99 uA at fast_hot, all at 1.2 V (supply bench in the same signoff run), against 15 uA. The cascoded mirror drew 12.30, 11.30 and 13.45 uA before the start-up was redrawn; the doubled tail and RB's branch (VCG over 1.3 Mohm) in place of MNB0's cost 0.4 to 0.5 uA net, and the first schematic drew 11.68 uA at tt.

### Untrimmed spread

The spread bench in the same signoff run gives sigma/mean of VREF over 40 fixed-seed samples at the mid codes:

| corner | mean (V) | sigma (mV) | sigma/mean (%) |
|---|---|---|---|
| tt | 0.56726 | 3.711 | 0.654 |
| slow_cold | 0.56892 | 3.462 | 0.609 |
| fast_hot | 0.56565 | 4.250 | 0.751 |

The limit is 0.833 %, and fast_hot holds it by 0.082 %. Before the start-up and the amplifier's bias were redrawn the cascoded mirror gave 0.716, 0.659 and 0.823 % (4.06, 3.75 and 4.66 mV); the first stage's load, now twice the area, is the change we expect to have lowered it, but the budget by group has not been run again. The first schematic gave 0.612, 0.569 and 0.702 % (4.32, 4.03 and 4.93 mV on 0.70 V). The sigma in millivolts hardly fell although VREF fell by a fifth, so the relative spread grew. The mirror units are the reason we know of: in weak inversion a unit's current error is gm/I times its threshold mismatch, and by our estimate from the bias (not a measurement) gm/I is about three times that of the first schematic's 5/20 um units in moderate inversion. With 40/10 um units the spread at fast_hot was 0.896 %, and the 80/20 um units brought it back below the limit. The budget study by mismatch group (`tclsh benches/spread_budget.tcl`) was run on the first schematic only:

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

From the startup bench in the same signoff run. Every core started on the 1 ms ramp, at every corner and in every mismatch sample, and the settling time on the 10 us ramp holds 50 us at the three corners:

| corner | target (V) | settling on the 10 us ramp (us) | highest VREF on the 10 us ramp (V) | started on the 1 ms ramp | 10 mismatch samples |
|---|---|---|---|---|---|
| tt | 0.5668 | 40.8 | 0.588 | 1 | all started; settling 39.6 to 41.7 us |
| slow_cold | 0.5684 | 32.7 | 0.571 | 1 | all started; 30.3 to 33.7 us |
| fast_hot | 0.5652 | 48.3 | 0.636 | 1 | all started; 46.8 to 50.5 us |

Settling is judged at the three corners, where fast_hot holds 50 us by 1.7 us. The mismatch samples are judged for the start only; at fast_hot one of the ten took 50.5 us, so the margin does not cover the amplifier's offset and the mirror's mismatch at that corner (pending ``nemap:review_s2_settling``).

The start-up as drawn now: while ST is high, MS6 (0.15/4 um) pulls the mirror gate down, MS11 (0.15/10 um) feeds the tail bias NB and MS9 (0.15/40 um) pulls the first stage's output up weakly; VCG is set by MPB and RB from the moment VDD rises. The cascoded design's start-up, which this replaces, settled in 74.9 us at tt and 69.2 us at fast_hot, and at slow_cold and in 9 of 30 samples the 1 ms ramp stopped on ngspice's step control. We took it apart on copies of the startup deck (the deck's own steps, 50 ns on the 10 us ramp and 250 ns on the 1 ms ramp), changing one thing at a time:

| netlist copy | tt (us) | slow_cold (us) | fast_hot (us) | 1 ms ramp | what it showed |
|---|---|---|---|---|---|
| cascoded design as it was | 74.9 | 101.9 | 69.3 | stopped at slow_cold | VREF overshoots to 1.13 V when MS9 lets go of the first stage's output; VCG jumps when MS10 lets go; VH and the bias creep through the PGF pole |
| MPH on PG | 50.9 | none, cycles every 20 us at 1.08 V | 62.9 | not run | the creep is MPH's gate behind Rf (finding S3); the overshoot drives the core off again at slow_cold (S1) |
| and MS9 removed | 64.2 | 64.7 | 88.1 | all three ran | no overshoot, but the core climbs slowly while the amplifier's bias comes from a core at a third of its current (S4) |
| and MS6 0.3/2 or 0.5/2 um | none | none | not run | not run | at 300 us the core sits at a VREF of 0.24 to 0.37 V, held by the second stage against MS6 (one run stopped at 26 us) |
| MS9 removed, MS11 0.15/4 um added | 51.7 | 55.8 | not run | not run | the amplifier has a tail from the start |
| and MS9 0.15/40 um | 45.8 | 43.9 | 61.9 | all three ran | at fast_hot VCG jumps to 0.89 V when the start-up lets go (S2) |
| and MS6 0.15/4 um | 45.3 | 31.7 | 58.4 | stopped at slow_cold, the start-up hunting with VCG | |
| VCG from MPB into RB, MS10 removed, MPH 10/2.5 um on PGF, MS6 0.15/10 um again | 41.7 | 43.9 | 61.6 | all three ran | at fast_hot the loop is slow at a third of the current (S4) |
| and tail 8/10 um with load 48/12 um | 41.1 | 42.4 | 48.2 | all three ran | phase margin 44.4 degrees at fast_hot and -40 C |
| and Cc 130 um, Rz 0.5/250 um, MS6 0.15/4 um | 38.9 | 40.6 | 47.0 | all three ran | 4 of 10 samples at slow_cold stopped at 0.73 ms in the signoff run (S5) |
| and MS11 0.15/10 um (adopted) | 40.8 | 32.7 | 48.3 | all three ran, and samples 1 to 8 at slow_cold | the start-up takes hold 5 to 8 times on the way up at slow_cold |

A run without MS9 and with MS11 stayed at a VREF of 43 to 63 mV at tt and slow_cold: with the tail fed and nothing on the first stage's output, the second stage holds the mirror gate up against MS6, so MS9 stays, weak enough that the working amplifier overrides it. Larger time steps do not work on the 1 ms ramp: 1 us or 500 ns stopped at 0.45 to 0.63 ms at tt or slow_cold, also with ngspice's gear integration, so the deck holds 250 ns there and 100 ns on the 10 us ramp, where 100 ns gave the same settling times as 50 ns within 0.1 us at the three corners and in three samples.

At slow_cold the start-up still hunts on the 1 ms ramp. Below a VDD of about 0.75 V the first stage has no headroom, its output falls to its tail and the second stage pulls the mirror gate up, so the core's current falls, ST rises and MS6 takes hold again. In samples 2 to 8 and the nominal run at slow_cold that happened 5 to 9 times between 0.6 and 0.75 V before the loop took over; each of those runs finished and started, but with the first size of MS11 four samples stopped there on ngspice's step control. Hysteresis on ST (MS5 split into two halves of 0.15/80 um, one switched off by STB) made samples 2, 3 and 4 stop earlier, at 0.63 to 0.64 ms, with the first size of MS11. With the adopted size it cut the cycles to 2 to 4 in the same samples, but the settling on the 10 us ramp grew to 45.7 us at tt and 60.1 us at fast_hot, so it is not in the schematic (pending ``nemap:startup_hunting``).

The start-up fault (tests/faults/startup_removed.patch) now removes MS6 alone, the start-up device. In the same signoff run the startup bench gave started = 0 at all three corners with it, and the core never came within 1 % of its target on the 10 us ramp, so the fault fails the startup row as it must. The R1 fault failed tc_trimmed as before (The R1 fault).

## Open points

- Settling holds 50 us at fast_hot by only 1.7 us, and one of fast_hot's ten mismatch samples took 50.5 us (Start-up and settling).
- On the 1 ms ramp at slow_cold the start-up takes hold and lets go 5 to 9 times between a VDD of 0.6 and 0.75 V, where the amplifier has no headroom; every run finishes and starts, but larger time steps stop ngspice there (finding S5).
- The loop bench's operating point at fast_hot and 120 C does not converge on this netlist (the run was stopped after 20 minutes); the figure there comes from a netlist copy that differs only in the start-up devices (Amplifier).
- The second DC state, with the mirror gate near ground and B far above A, was seen on the first schematic's netlist copies. It has not been looked for on the cascoded mirror. Every power-up that ran through ended in the working state.
- The amplifier's input pair draws about 1 nA of gate current at fast_hot and 120 C from each core node (first schematic; the pair is unchanged).
- The closed ladder gates still miss the ladder bench's limits at the slow MOS corners, R2's closed NMOS pass 5.3 nA of gate current into the tap at fast_hot, and R2's open NMOS leak at 120 C (Trim). The ladder bench ran with VH from the 80/20 um MPH, 2 to 3 % above today's.
- The trim model misses its tolerance on this circuit, as above.
- The budget of the untrimmed spread by group has not been measured on the cascoded mirror.
