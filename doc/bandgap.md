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

The amplifier has two stages. An NMOS pair (gates A and B, 120/12 um, twelve fingers) works into a PMOS mirror (96/12 um, twelve fingers). The second stage is a PMOS common source (sixteen of 8/4 um) with a cascoded NMOS sink: four sg13_lv_nmos of 20/8 um (MN7) under four more of 20/8 um (MN8), and its output is the mirror gate PG. The sink has its own bias: MP9 (5/5 um, cascoded) feeds two diodes in series, MN11 on top of MN10, both 20/8 um. MN10 gives the gate of MN7, and the pair gives the cascode gate NBC, so MN8 and MN11 run at the same current density and MN7's drain sits near MN10's. The cascodes are as long as the sink. With 1 um cascodes MN7's drain sat 43 mV above MN10's at fast_hot, and the block drew 0.22 uA more there than with 8 um cascodes (design review D2). A 150 um square MIM capacitor (Cc, about 35 pF) in series with about 103 kohm of rppd (Rz, 0.5/200 um) runs from the first stage's output to the mirror gate. It sets the dominant pole, and Rz moves the Miller zero into the left half-plane. The first stage's tail is biased from the mirror (MP5, 5/5 um and cascoded, into MN5), and the tail device MN6 (8/10 um, two fingers) carries twice MN5's current. The pair and the load are twice the size they had before this change, for the spread (Untrimmed spread), and the second stage has twice the devices, so that the load's and the second stage's current densities still match.

MP5, MP9 and the VH source MPH (10/2.5 um) do not hang on PG itself but on PGF, which follows PG through a low-pass of 1 Mohm of rppd (Rf, 0.5/1923.08 um) and a 36.5 um square MIM capacitor (Cf, about 2 pF) to VDD. MPH was an 80/20 um unit, whose 1600 um2 of gate behind Rf made PGF a pole of about 20 us, so the amplifier's bias and VH crept for tens of microseconds after every start. Without it the amplifier's own bias closes a second path through PG, because a step on PG moves the tail and the sink at once, and in the loop study on netlist copies that path cost most of the phase margin once the mirror was widened. Cf also holds the bias devices' VSG to VDD above about 80 kHz. The capacitor that held PG to VDD in the first schematic is gone, because the cascodes now do that job for the mirror outputs.

The thin-oxide NMOS is a poor current source at these currents: its Early voltage is 3 to 12 V whatever its length (at 2 uA and 0.5 V at tt, 4/10 um has 0.373 uS of output conductance and 1/20 um 0.181 uS, from `tclsh benches/device_study.tcl`). A plain thin-oxide sink gave the amplifier 68 to 76 dB on the first schematic, and on the cascoded mirror 66 to 71 dB with 720 nS of output conductance against 45 nS for the thick-oxide sg13_hv_nmos that stood in for it until this change. The specification names only thin-oxide MOS devices, so the sink is now cascoded instead, and the amplifier's gain is 87.5 to 93.2 dB at -40 and 27 C and 77.4 to 83.9 dB at 120 C over the corners and crossings (loop bench, Amplifier below). The supply moves the mirror gate by about 0.24 V from 1.08 to 1.32 V, and what the amplifier's gain leaves of that appears between A and B: 1.9 to 10.1 uV over those points, against 7 to 17 uV with the thick-oxide sink on copies of the line deck. At ff and 120 C the thin-oxide NMOS threshold is close to zero, so MN10 carries its current at a VGS of only 49 mV and MN7's drain sits at 68 mV, twice kT/q. Neither is saturated there. MN7 copies MN10 at a VDS 19 mV higher, so the second stage draws about 0.3 uA more at fast_hot than with the thick-oxide sink, and the loop's gain at 120 C is lower than it was (pending ``nemap:sink_saturation``). The first design, with 1 pF of Miller capacitance and no Rz, had no phase margin at all, because the mirror gate carries about 6 pF of mirror gates and the core nodes add a pole near 400 kHz. The loop's figures are under Amplifier below.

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

At the mid codes (10 0000 0000 on both trims), each corner at its own temperature. Made by `tclsh benches/op_points.tcl` on build/spice/bandgap.spice (27 December 2026, after the change of design review D1 and D4).

| corner | T (C) | VDD (V) | VREF (V) | node A (V) | node C (V) | mirror gate (V) | cascode gate (V) | VH (V) | sink bias (V) | sink cascode gate (V) | A - B (mV) | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.20 | 0.5668 | 0.5517 | 0.5866 | 0.7906 | 0.5988 | 0.7723 | 0.1416 | 0.3008 | 0.031 | 12.74 |
| slow_cold | -40 | 1.08 | 0.5685 | 0.6686 | 0.7009 | 0.5998 | 0.4664 | 0.7658 | 0.2220 | 0.4692 | 0.013 | 11.53 |
| fast_hot | 120 | 1.32 | 0.5661 | 0.3829 | 0.4197 | 1.0126 | 0.7422 | 0.7343 | 0.0488 | 0.1022 | -0.055 | 14.41 |

The branch current is about 1.3 uA at tt. The mirror gate sits 0.41 V below VDD at tt, and the cascode gate 0.19 V below the mirror gate, so each mirror unit has about 0.24 V of VDS. The sink's bias is the gate of MN7 and MN10, and its cascode gate the gate of MN8 and MN11. At fast_hot both sit near 0.1 V or below, because the thin-oxide NMOS threshold is close to zero at ff and 120 C (design review D2). The supply currents here come from this bench's own deck and differ from the supply bench's at 1.2 V (Supply current) because slow_cold and fast_hot run at their own VDD.

## Trim

Each trimmed resistor carries a ladder of ten rppd segments of 1, 2, 4 up to 512 LSB. Each segment is bridged by a transmission gate, and a bit of 1 closes the gate and shorts the segment, so the trim resistance is (1023 - code) LSB plus the resistance of the closed gates. That leaves the lowest bits lighter than 2^i LSB, most of all in R4, and makes the step at a major carry several LSB. In the ladder bench at tt and 27 C (`tclsh benches/ladder.tcl -run schematic`, Trim ladder results, with the earlier VH of 0.79 V) the ladder at code 1023 is 8.6 LSB in R2 and 37.1 LSB in R4 where the law gives 0, and the step from code 511 to 512 is 7.9 LSB in R2 and 27.7 LSB in R4. A trim routine built on 2^i LSB a bit can therefore miss its target, so the codes are found by sweeping VREF (TC after trim).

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
| R1 | rppd 1/319.57 um, about 82 kohm | sets the PTAT current, about 0.64 uA at tt; 1 um wide for the spread |
| R2a, R2b | rppd 0.5/971.25 um above the ladder, 0.5/343.85 um below it | zero TC at the mid code at tt |
| R4a, R4b | ladder plus rppd 0.5/769.42 um | between the curvature optima at tt (456 kohm) and fast_hot (553 kohm) |
| R3 | rppd 1/833.47 um | Vref about 0.57 V, which leaves room for the cascoded output at 1.08 V; 1 um wide for the spread |
| mirror | PMOS 80/20 um (8 fingers) a unit; 1 to A, 1 to B, 2 to Q3, 2 to the output, each with a 40/1 um cascode | weak to moderate inversion for headroom, and area for the spread (Mirror and cascodes) |
| Q3 current | 2 units, twice the branch current | I3/I1 above e, so that Vbe3 - Vbe1 rises with temperature (design review F8) |
| input pair | NMOS 120/12 um (12 fingers) | offset, and a common mode from 0.38 to 0.67 V |
| first-stage load | PMOS 96/12 um (12 fingers) | a long device has a low threshold here (0.45 V at slow_cold and -40 C for 20/8 um), which keeps the input pair in saturation at 1.08 V |
| second stage | PMOS 16 x 8/4 um | the current density of the first-stage load |
| second-stage sink | NMOS 4 x 20/8 um (MN7) under 4 x 20/8 um cascodes (MN8) | the amplifier's DC gain, since the thin-oxide NMOS has an Early voltage of 3 to 12 V (device study bench) |
| amplifier bias | MP5 and MP9 5/5 um on PGF, each with a 20/1 um cascode, into MN5 (4/10 um) and into the sink's bias, MN11 on MN10 (both 20/8 um) | tail 8/10 um (2 fingers), twice MN5's current, for the loop's bandwidth at 120 C (Start-up and settling) |
| Miller branch | cap_cmim 150 x 150 um (about 35 pF) in series with rppd 0.5/200 um (about 103 kohm) | phase margin at -40 C against settling at 120 C, see Amplifier |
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

The tc bench is a signoff command bench (benches/tc.tcl). For each corner it writes a deck around the netlist, runs the trim search of the measurement package in one ngspice process, and prints the codes, the box TC on a 5 C grid from -40 to 120 C and the number of sweeps. From `signoff run signoff/bandgap.toml` in the work tree on 27 December 2026, on the schematic with the thin-oxide sink and the larger amplifier (design review D1, D2 and D4):

| corner | code R2 | code R4 | TC (ppm/C) | sweeps | model error (uV) |
|---|---|---|---|---|---|
| tt | 569 | 619 | 0.77 | 8 | 60 |
| slow_cold | 620 | 68 | 2.58 | 8 | 96 |
| fast_hot | 560 | 15 | 4.27 | 8 | 108 |

Every corner holds the specification's 20 ppm/C, and the stretch row of 5 ppm/C as well, fast_hot by 0.73 ppm/C. R4's code at fast_hot is 15 LSB from the bottom rail and at slow_cold 68, and the search reports no rail. On the thick-oxide sink the codes were 159, 17 and 308. R4's range over the corners and crossings has not been studied. The model misses its sweeps by 60 to 108 uV against the 20 uV it is held to, so the search returns the best swept pair. The model errors come mainly from the gates, whose resistance changes with the code and with temperature, and from the leak of R2's open NMOS at 120 C, so that Vref is not linear in the ideal ladder's conductance. Each search ended with the mid codes repeated within 1 uV of the first sweep, so the sample kept its mismatch across alterparam and reset (second review S4).

The thick-oxide sink gave 2.83, 3.52 and 1.58 ppm/C, the cascoded mirror before the start-up was redrawn 2.18, 2.91 and 1.69 ppm/C, and the first schematic 0.95, 4.20 and 0.55 ppm/C. With the thin-oxide sink's cascodes at 20/1 um the tc bench gave 2.32, 1.86 and 8.24 ppm/C (design review D2). With R2's ladder at the node end instead of the tap the cascoded design gave 11.18 ppm/C at slow_cold (Trim).

### The R1 fault

tests/faults/r1_scaled.patch draws R1 1.3 times as long (1/415.44 um). In the same signoff run the search ended at R2 code 0 at every corner, at a rail, with 7 sweeps, and reported 252.5 ppm/C at tt, 236.7 at slow_cold and 251.5 at fast_hot, so the fault fails tc_trimmed as it must.

### Amplifier

The loop and offset figures come from the loop and offset benches, and Loop and offset results gives the method and every point. From `tclsh benches/loop.tcl` on the schematic as it stands, at the mid codes with 10 pF on VREF, at -40, 27 and 120 C (27 December 2026):

| corner | amplifier gain (dB), least | phase margin (deg), least | UGF (kHz) | gain margin (dB), least | A - B over the supply range (uV), largest |
|---|---|---|---|---|---|
| tt | 82.4 | 64.6 | 32.5 to 127.2 | 10.1 | 6.50 |
| slow_cold | 83.2 | 68.3 | 26.5 to 120.0 | 10.3 | 4.15 |
| fast_hot | 79.7 | 59.8 | 41.2 to 137.2 | 9.9 | 8.55 |
| crossings ss_bcs_low, ff_wcs, ff_bcs_low | 77.4 | 60.6 | 32.8 to 133.7 | 9.4 | 10.11 |

The loop at fast_hot and 120 C converges on this netlist, which the thick-oxide sink's did not. The phase margin is 59.8 degrees at fast_hot and -40 C, below the 60 degrees we aim for (pending ``nemap:loop_pm_60``), and 57.2 degrees was the least with the thick-oxide sink. The supply moves A - B by at most 10.11 uV (ff_wcs, 27 C), 0.11 uV over the 10 uV of design review L1; at two crossings at -40 C the supply sweep did not finish (pending ``nemap:loop_crossings``).

The offset bench now runs at each of the three corners, but on this netlist its operating points fail: at tt Newton from the nodesets fails and the 1 ms transient that follows ends in NaN at the HBTs, for seed 1 and seed 2 alike, and at slow_cold the runs stopped the same way, while at fast_hot 5 of 13 runs gave an offset before the run was stopped for time (`tclsh benches/offset.tcl -corner CORNER`, 27 December 2026). It has not been taken apart, so the amplifier's offset is known here only through its share of the spread at fast_hot, 1.353 mV of VREF over the 40 samples (Untrimmed spread), against 1.884 mV before the pair and load were doubled (pending ``nemap:offset_corners``). On the first schematic the offset at tt was 0.210 mV sigma against the plan's 0.3 mV (design review F1).

### Testbenches

The line, supply, spread, psrr and startup benches are xschem testbenches (xschem/tb_line.sch and the others), which `make netlists` turns into plain ngspice decks in build/spice. Each places the bandgap symbol as Xdut with 10 pF on VREF, a supply source, and the trim-code source of xschem/trim_code.sch, whose bits follow VDD as a trim register on the same supply would. Signoff supplies the models, corner, seed and cell. Two scripts read what the decks write and print the judged figures: benches/line_post.tcl (our line routine on each sweep) and benches/startup_post.tcl (our settling routine on both ramps).

Newton's method from nodesets fails at 120 C, and at -40 C for some codes at slow_cold, while it holds near 27 C at every corner. So each deck finds its working point near 27 C and carries it to the corner's temperature with a DC temperature sweep in steps of 10 C. The decks stepped by 5 C until CI took 60 min 17 s on two cores (fresh clone of 4fc9b1f), and with 10 C steps it took 47 min 32 s (fresh clone of 8c1683c), where the line bench's fast_hot run took 245 s instead of 516 s. The spread, supply, psrr and startup figures at slow_cold and fast_hot were the same to the printed digits with either step (`signoff sim signoff/bandgap.toml BENCH --corner CORNER`, all samples, 26 December 2026), and the line figures moved by at most 0.002 mV/V, which is 0.5 uV of VREF over the supply range, within the solver's tolerance. The nodesets are the top-level nodes (mirror gate, cascode gate, VH and the drivers' gates relative to the supply) and the self-heating node of every HBT at 0 K. Without the latter the kit model's temperature limiter got NaN in the first Newton step at 120 C and 1.32 V, and gmin and source stepping then failed too. xschem/thermal_nodesets.tcl writes those from the netlist into a code block of each testbench, because signoff drops a deck's own include lines. The AC analysis of the psrr bench cannot start from a sweep, so it takes an operating point of its own, with ngspice's transient as the fallback where Newton fails, and the deck prints how far that point lies from the sweep's end point (Line regulation and PSRR).

| bench | figure | what the deck does |
|---|---|---|
| line | line_mv_per_v | R2 codes 0, 511, 512 and 1023 (R4 at 512). VDD is the outer sweep, 1.08 to 1.32 V in 40 mV steps, and at each supply the temperature sweep ends at the corner's. Our routine takes max - min of VREF over the points at the corner's temperature, and the post script fails if the deck's own figure differs by more than 0.1 %. |
| supply | idd_ua | the supply current at the end of the temperature sweep, at 1.2 V |
| spread | vref_v | VREF at the end of the temperature sweep at the corner's VDD, mid codes, 40 fixed-seed samples |
| psrr | psrr_1k_db, psrr_op_difference_uv | AC from VDD to VREF, read at 1 kHz, and the largest difference between the transient and the DC operating point over 41 nodes |
| startup | settle_us, started | the target from the sweep, which must lie in the window 0.50 to 0.64 V written in the deck, then a 10 us ramp from 0 V run to 250 us and a 1 ms ramp run to 1.2 ms, both from every node at 0 V, with the time step held to 50 and 250 ns |

The settling time is the last entry into 1 % of the target that holds to the end of the 250 us run, timed from the start of the ramp, so a settling time near the limit is followed by 200 us in which a creep or a ringing would show. Started is 1 when the target lies in the window, and the 1 ms ramp's output ends within 1 % of it and inside the window, having held there for the last 200 us, so it must settle by the end of the ramp. The runs were 300 us and 1.5 ms before this change; they were cut for CI's time (design review L5). A target outside the window gives started = 0 and a settling time equal to the run's length. The two crossing measures of the deck (the last crossings of the band's edges) are listed in the bench's may_fail, because a core that never starts crosses neither.

### Every row on the schematic

From `signoff run signoff/bandgap.toml` in the work tree on 27 December 2026, on the schematic with the thin-oxide sink and the larger amplifier (design review D1 to D4). The margin is the distance to the specification's limit, negative where the row misses. The layout is not drawn, so no row is judged after extraction yet.

| row | limit | tt | slow_cold | fast_hot | least margin |
|---|---|---|---|---|---|
| tc_trimmed (ppm/C) | at most 20 | 0.77 | 2.58 | 4.27 | 15.73 |
| tc_trimmed_stretch (ppm/C, stretch) | at most 5 | 0.77 | 2.58 | 4.27 | 0.73 |
| line_regulation (mV/V, worst of four R2 codes) | at most 2 | 0.292 | 0.639 | 0.424 | 1.361 |
| supply_current (uA, at 1.2 V) | at most 15 | 12.74 | 11.66 | 14.27 | 0.73 |
| untrimmed_spread (sigma/mean, %, 40 samples) | at most 0.833 | 0.573 | 0.516 | 0.679 | 0.154 |
| psrr (dB at 1 kHz) | at most -40 | -75.23 | -81.85 | no valid figure (Line regulation and PSRR) | 35.23 at tt and slow_cold |
| settling (us) | at most 50 | 46.0 | 42.3 | 47.2 | misses at crossings (Start-up and settling) |
| startup (1 = started) | at least 1 | 1 | 1 | 1 | met |
| startup_mismatch (10 samples a corner) | at least 1 | 1 in all 10 | 1 in all 10 | 1 in all 10 | met |
| model_tracking (mV) | at most 1 | not measured, no model yet | | | |
| area (um2, stretch) | at most 50000 | not measured, no layout yet | | | |

Every row that the schematic can show holds at the three corners, except psrr at fast_hot, which has no valid figure (Line regulation and PSRR), and settling misses at crossings of the specification's ranges (Start-up and settling). Against the thick-oxide sink's run (CI on a fresh clone of 8c1683c, 26 December 2026) the spread at fast_hot fell from 0.751 to 0.679 %, below the plan's 0.70 %, and settling at fast_hot from 48.3 to 47.2 us, while settling at tt grew from 40.8 to 46.0 us. The supply at fast_hot grew from 13.99 to 14.27 uA, which leaves 0.73 uA (design review D2). The TC after trim at fast_hot grew from 1.58 to 4.27 ppm/C, and the stretch row holds there by 0.73 ppm/C. Line regulation moved by little, and PSRR at tt and slow_cold improved by 3.7 and 7.1 dB.

The TC after trim, over temperature at each corner, as the tc bench swept it at the chosen codes (`python3 benches/vref_plot.py`, from the same run's trimmed.txt):

![Vref(T) after trim at each corner](vref_trimmed.png)

### Line regulation and PSRR

Line regulation holds 2 mV/V at every corner and code, with the worst at 0.64 mV/V (slow_cold, code 511), from the line bench in the same signoff run:

| R2 code | tt (mV/V) | slow_cold (mV/V) | fast_hot (mV/V) |
|---|---|---|---|
| 0 | 0.212 | 0.064 | 0.344 |
| 511 | 0.292 | 0.639 | 0.406 |
| 512 | 0.216 | 0.087 | 0.330 |
| 1023 | 0.246 | 0.297 | 0.424 |

The thick-oxide sink gave 0.18 to 0.76 mV/V at the same points, the cascoded mirror before the start-up was redrawn 0.21 to 0.49 mV/V, and the first schematic 5.20 to 67.03 mV/V. The high figure at slow_cold and code 511 has not been taken apart. With the thin-oxide sink's cascodes at 20/1 um fast_hot gave 1.02 to 1.09 mV/V (design review D2).

On the cascoded mirror with the thick-oxide sink, before the start-up was redrawn, what was left moved VREF up with VDD by 0.05 to 0.12 mV over the sweep. We took it apart at R2 codes 0 and 1023 on copies of the line deck that also wrote A, B and VH, and on copies with VH from an ideal source (MPH and RH replaced), at each corner's temperature:

| corner, R2 code | VREF change (mV) | with VH ideal (mV) | change of A - B (uV) | amplifier's share (mV) | the rest (mV) |
|---|---|---|---|---|---|
| tt, 0 | +0.087 | +0.086 | -11.3 | +0.066 | +0.020 |
| tt, 1023 | +0.090 | +0.088 | -10.7 | +0.062 | +0.026 |
| slow_cold, 0 | +0.051 | +0.051 | -7.3 | +0.042 | +0.009 |
| slow_cold, 1023 | +0.069 | +0.054 | -7.1 | +0.041 | +0.013 |
| fast_hot, 0 | +0.118 | +0.117 | -17.1 | +0.099 | +0.019 |

The amplifier's share is the change of A - B times the offset gain 2 R3/R1 + 2 R3/R2, about 5.8 from the sizes, with VREF rising as A - B falls. The mirror gate rises by nearly the full 0.24 V of the sweep, and 0.24 V over about 85 dB of loop gain is 13 uV at the input, which is what we see. The gates' drive (VH rises 2.7 to 5.5 mV over the sweep) matters only at slow_cold and code 1023, where it is 0.015 mV. The rest, the mirror's and the cascodes' output conductance and every other current into the core, is at most 0.026 mV. The fast_hot run at code 1023 was stopped before it finished. The first schematic's decomposition (from the study that led to this change) had the output mirror at 1.2 to 16.3 mV of the same sweep.

PSRR at 1 kHz is -75.23 dB at tt and -81.85 dB at slow_cold in the same run, against -71.50 and -74.78 dB with the thick-oxide sink, -70.80 and -75.27 dB on the cascoded mirror before the start-up was redrawn and -35.38 and -31.33 dB on the first schematic. At fast_hot the AC analysis about ngspice's transient operating point gives -44.38 dB and about the same at low frequency, which contradicts the line bench's DC slope there (0.330 mV/V at code 512, about -70 dB), so that figure does not describe the circuit. The earlier schematics' fast_hot figures came from the bench's AC analysis as well and are left out with it. The deck's AC operating point comes from Newton at tt and slow_cold and from ngspice's transient at fast_hot, and the deck prints the largest difference from the DC sweep's end point over 42 nodes, among them ST, PGF, VH, the sink's cascode gate NBC and the drivers' stacks: 0.19 uV at tt (at VH), 2.6 uV at slow_cold (at NBC) and 15.8 uV at fast_hot (at VH). With the thick-oxide sink the figures were 0.17, 181 and 16 uV over 41 nodes. Only fast_hot used the transient (at tt and slow_cold Newton converged from the nodesets), and signoff notes that the fallback may leave a node unsettled. At fast_hot these 42 nodes agree with the sweep and the AC figure is still wrong, so the comparison does not show that an AC analysis about the transient's point is sound. The second method (`tclsh benches/psrr_tone.tcl`, at tt) puts a 10 mV sine at 1 kHz on VDD from 300 us after a power-up from 0 V and reads VREF's and VDD's 1 kHz components coherently over five whole periods, with the time step held to 50 ns. With the thick-oxide sink (`tclsh benches/psrr_tone.tcl`, 26 December 2026) it gave -71.56 dB against -71.51 dB from the bench's own AC analysis, 0.05 dB apart, with VREF's tone at 2.64 uV and its neighbours at 800 and 1200 Hz 87.9 dB below it. It has not been run on the thin-oxide sink. On the cascoded mirror before the start-up was redrawn it gave -70.74 against -70.80 dB.

### Supply current

The whole block draws 12.74 uA at tt, 11.66 uA at slow_cold and 14.27 uA at fast_hot, all at 1.2 V (supply bench in the same signoff run), against 15 uA. With the thick-oxide sink it drew 12.73, 11.66 and 13.99 uA; we put the 0.28 uA at fast_hot down to the sink's copy error at 120 C (design review D2), without having taken it apart. The cascoded mirror drew 12.30, 11.30 and 13.45 uA before the start-up was redrawn; the doubled tail and RB's branch (VCG over 1.3 Mohm) in place of MNB0's cost 0.4 to 0.5 uA net, and the first schematic drew 11.68 uA at tt.

### Untrimmed spread

The spread bench in the same signoff run gives sigma/mean of VREF over 40 fixed-seed samples at the mid codes:

| corner | mean (V) | sigma (mV) | sigma/mean (%) |
|---|---|---|---|
| tt | 0.56734 | 3.249 | 0.573 |
| slow_cold | 0.56907 | 2.935 | 0.516 |
| fast_hot | 0.56659 | 3.848 | 0.679 |

The limit is 0.833 %, and the plan's target at fast_hot is 0.70 % (design review F1), which fast_hot now holds by 0.021 %. The thick-oxide sink gave 0.654, 0.609 and 0.751 % (3.711, 3.462 and 4.250 mV), the cascoded mirror before the start-up was redrawn 0.716, 0.659 and 0.823 %, and the first schematic 0.612, 0.569 and 0.702 % on 0.70 V. The budget by mismatch group (`tclsh benches/spread_budget.tcl -jobs 3`, at fast_hot, each group's mismatch alone over the same 40 samples) shows where it comes from:

| group | sigma (mV), thick-oxide sink | sigma (mV), now | first schematic (mV) | plan's budget (mV) |
|---|---|---|---|---|
| all | 4.250 | 3.848 | 4.93 | |
| HBTs (Q1, Q2, Q3, QL, QS) | 3.481 | 3.474 | 4.31 | 4.1 (3.9, 1.0 and 0.8 together) |
| amplifier | 1.884 | 1.353 | 2.60 | 2.1 |
| mirrors, cascodes and bias branches | 0.751 | 0.747 | 1.74 | 1.7 with the resistors |
| resistors | 1.321 | 0.616 | 1.50 | |
| ladder gates | 0.019 | 0.019 | 0.02 with the start-up and capacitors | |
| start-up | not run | 0.004 | | |

The thick-oxide sink's column comes from the run of 26 December 2026 on that netlist, which was stopped before the start-up and capacitor groups; the capacitors carry no current at DC and come out equal in every sample. The HBTs alone take 0.613 % of the mean, which leaves about 0.33 % for every other group if the total is to stay at 0.70 %. So the input pair and its load now have twice the area (120/12 and 96/12 um, with sixteen second-stage devices to keep the current densities), and R1 and R3 are 1 um wide, which halves their mismatch. R1 and R3 took the resistors' share from 1.32 to 0.62 mV, and the amplifier's fell from 1.88 to 1.35 mV. The trials behind these sizes, and the compensation that the larger amplifier needed, are in design review D4.

After trim, the spread no longer matters for the TC. On the first schematic the trim search on the 40 samples at tt found R2 codes from 410 to 570 and R4 codes from 221 to 976, clear of both rails, and a worst TC of 2.46 ppm/C (Trimmed spread at tt, made by `tclsh benches/trimmed_spread.tcl`); that study has not been run on the cascoded mirror.

### Start-up and settling

Every core started on the 1 ms ramp, at every corner and in every mismatch sample. The settling time on the 10 us ramp holds 50 us at the three corners and misses it at crossings of the specification's ranges (fast or slow MOS at 120 C and 1.08 V, slow MOS at -40 C and 1.32 V, fast MOS with slow passives at 120 C). The startup bench in the same signoff run gave:

| corner | target (V) | settling on the 10 us ramp (us) | highest VREF on the 10 us ramp (V) | started on the 1 ms ramp | 10 mismatch samples |
|---|---|---|---|---|---|
| tt | 0.5668 | 46.0 | 0.577 | 1 | all started; settling 45.4 to 47.6 us |
| slow_cold | 0.5685 | 42.3 | 0.572 | 1 | all started; 41.3 to 43.4 us |
| fast_hot | 0.5661 | 47.2 | 0.604 | 1 | all started; 46.4 to 48.9 us |

Settling is judged at the three corners, where fast_hot holds 50 us by 2.8 us and tt by 4.0 us. The crossings are not in the bench's corner list, so signoff does not see the miss there, and the settling row stays on the pending list until the circuit meets 50 us at the crossings. The mismatch samples are judged for the start only, and at fast_hot the slowest of the ten took 48.9 us. With the thick-oxide sink the figures were 40.8, 32.7 and 48.3 us, and one sample at fast_hot took 50.5 us. We expect the larger Miller capacitor (150 um against 130 um) to be what slows the start at tt and slow_cold; that has not been taken apart.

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

The start-up fault (tests/faults/startup_removed.patch) removes MS6 alone, the start-up device. In the same signoff run the startup bench gave started = 0 at tt and slow_cold with it, where the core never came within 1 % of its target on the 10 us ramp, so the fault fails the startup row as it must. At fast_hot the core started without MS6 and settled in 110.7 us; with the thick-oxide sink it stayed off at all three corners. That core starts from the leakage and the other two start-up outputs alone at 120 C, which was not looked into further. The R1 fault failed tc_trimmed as before (The R1 fault).

## Open points

- At ff and 120 C the sink MN7 and its bias diode MN10 are not saturated, because the thin-oxide NMOS threshold is close to zero there. The second stage then draws more, and the amplifier's gain at 120 C is 2 to 5 dB below the thick-oxide sink's (design review D2).
- R4's code at fast_hot is 15 LSB from the bottom rail (TC after trim).
- Settling misses 50 us at crossings of the specification's ranges (Start-up and settling).
- PSRR at fast_hot has no valid figure, because the AC analysis about ngspice's transient operating point does not describe the circuit (Line regulation and PSRR).
- The start-up fault leaves a core that starts at fast_hot without MS6 (Start-up and settling).
- On the 1 ms ramp at slow_cold the start-up took hold and let go 5 to 9 times between a VDD of 0.6 and 0.75 V on the thick-oxide sink's netlist, where the amplifier has no headroom (finding S5). Every run of the startup bench finishes and starts; the cycles have not been counted on this netlist.
- The second DC state, with the mirror gate near ground and B far above A, was seen on the first schematic's netlist copies. It has not been looked for since. Every power-up that ran through ended in the working state.
- The amplifier's input pair, now twice the area, draws gate current from each core node at 120 C (about 1 nA for the first schematic's pair, not measured since).
- The closed ladder gates still miss the ladder bench's limits at the slow MOS corners, R2's closed NMOS pass 5.3 nA of gate current into the tap at fast_hot, and R2's open NMOS leak at 120 C (Trim). Smaller gates cut the gate current but raise the closed resistance (design review D3). The ladder bench ran with VH from the 80/20 um MPH, 2 to 3 % above today's.
- The trim model misses its tolerance on this circuit, as above.
