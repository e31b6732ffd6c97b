# Loop and offset results

The reference's amplifier drives the PMOS mirror gate (pg) and takes the two core nodes A and B as its inputs, so the loop runs from pg through the mirror into the core and back through both stages of the amplifier. The plan asks for an amplifier DC gain of at least 70 dB, a stable loop into 10 pF on VREF at every corner, and an input offset of 0.3 mV sigma with its load (design review F1). This page gives the figures from two benches, benches/loop.tcl and benches/offset.tcl, on the schematic's netlist at the mid codes (10 0000 0000 on both trims).

| part | size |
|---|---|
| input pair MN1, MN2 | NMOS 120/12 um, twelve fingers |
| first-stage load MP6, MP7 | PMOS 96/12 um, twelve fingers |
| tail MN6 | NMOS 8/10 um, two fingers, twice the current of MN5 (4/10 um) |
| second stage MP8 | PMOS 16 x 8/4 um |
| second-stage sink MN7, MN8 | NMOS 4 x 20/8 um (MN7) under 4 x 20/8 um cascodes (MN8), biased by MP9 5/5 um (cascoded, gate on PGF) into MN11 on MN10, both 20/8 um |
| Miller branch Cc, Rz | cap_cmim 150 x 150 um (about 35 pF) in series with rppd 0.5/200 um (about 103 kohm) |
| mirror | six cascoded units of 80/20 um on PG; MP5, MP9 and MPH (10/2.5 um) on PGF, 1 Mohm and 2 pF from PG |

## How the loop bench measures

The bench copies the netlist and breaks the loop at the amplifier's output. The drains of MP8 and of the sink's cascodes MN8 and the Miller branch (Rz's end on pg) move to a new node pgo, and pg and pgo become ports of the copy. A voltage source and a current source at the break give Middlebrook's two injections, and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2), which keeps the load of the mirror gates on the second stage. The amplifier's gain is v(pgo) / (v(B) - v(A)) in the voltage run, read at 1 Hz, where the bench checks that its phase is within 10 degrees of zero. The sweep runs from 1 Hz to 100 MHz at 20 points a decade, and the phase margin is taken at the 0 dB crossing with the least margin.

Each point first runs a start deck, which solves the closed loop at 27 C from nodesets and follows the solution in steps of at most 5 C to the point's temperature (a DC sweep of temperature). The loop deck takes the nodesets of sixteen chosen nodes from the sweep's last point. Three things were needed to make the operating point at 120 C reliable, all found in the design study:

- The copy sets selft=0 on every npn13G2, which turns off the HBTs' self-heating. The start sweep finds each HBT's thermal node below 1 mK at these currents. With self-heating on, the first Newton iteration at 120 C gave the model's temperature limiter NaN.
- At 120 C each operating point is a 1 ms transient from the nodesets without Newton first (`optran 0 0 0 1u 1m 0`). Newton from the nodesets at 120 C failed in most decks, or reached, through gmin and source stepping, ngspice's own 10 us transient, which ended before the slow nodes settled and gave VREF from 0 to 0.78 V. Below 100 C Newton converges at once.
- The operating point must agree with the start sweep's last point within 0.1 mV at VREF and 1 mV at pg, or the point fails. A VREF outside 0.50 to 0.64 V also fails it (0.63 to 0.77 V before VREF was lowered for the cascoded mirror).

After the loop deck, a third deck takes the same nodesets and sweeps VDD in 40 mV steps from the corner's supply to 1.32 V and then to 1.08 V at the point's temperature. Above 100 C Newton failed within that sweep, also in 10 mV steps, so there the deck solves one operating point at 1.32 V and one at 1.08 V, each a 1 ms transient from the same nodesets. The bench prints the change of A - B from 1.08 to 1.32 V, which is the loop's input-referred error caused by the supply: the mirror gate has to follow VDD by about 0.24 V, and what the amplifier's gain leaves of that shows up at its input. The bench holds it below 10 uV (design review L1). A first form of this deck swept the supply from 1.08 V with the bench's own nodesets; Newton failed there at tt, and ngspice's transient fallback ended in a state with 27 mV between A and B, so the sweeps now start where the loop deck's operating point is known to hold. tests/test_loop.tcl runs the deck on a stand-in core whose A - B is 20 uV/V times VDD and grows by 1 % a degree above 27 C, and reads 9.264 uV at 120 C against 9.264 uV by hand (4.8 uV if the deck had run at 27 C).

tests/test_loop.tcl checks the figures against a hand calculation: a three-pole loop of ideal elements (T0 = 500, poles at 1 kHz, 1 MHz and 10 MHz, amplifier gain 1000) run through the bench's own control block in ngspice gives DC 53.98 dB, UGF 454.6 kHz, PM 63.06 degrees and GM 26.86 dB, against 53.98 dB, 454.7 kHz, 63.07 degrees and 26.86 dB by hand, and 60.00 dB for the amplifier. The same loop with the feedback's sign turned is refused as positive feedback.

## Loop results

From `tclsh benches/loop.tcl -jobs 2 -corners "tt slow_cold fast_hot ss_bcs_low ff_wcs ff_bcs_low" -temps "-40 27 120"` on the schematic with the thin-oxide sink and the larger amplifier (Bandgap reference, design review D1, D2 and D4), mid codes, 10 pF on VREF, 27 December 2026:

| corner | MOS | passives | VDD (V) | temp (C) | VREF (V) | pg (V) | a - b (mV) | loop gain (dB) | UGF (kHz) | PM (deg) | GM (dB) | amplifier gain (dB) | a - b, 1.08 to 1.32 V (uV) | limits |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | mos_tt | typ | 1.2 | -40 | 0.5661 | 0.762 | 0.0223 | 91.6 | 127.2 | 64.6 | 10.1 | 93.2 | -4.77 | met |
| tt | mos_tt | typ | 1.2 | 27 | 0.5668 | 0.791 | 0.0313 | 88.1 | 55.0 | 78.0 | 15.8 | 91.8 | -6.50 | met |
| tt | mos_tt | typ | 1.2 | 120 | 0.5682 | 0.850 | -0.0187 | 79.7 | 32.5 | 68.0 | 21.7 | 82.4 | -1.90 | met |
| slow_cold | mos_ss | wcs | 1.08 | -40 | 0.5685 | 0.600 | 0.0132 | 92.6 | 120.0 | 68.3 | 10.3 | 92.6 | -2.65 | met |
| slow_cold | mos_ss | wcs | 1.08 | 27 | 0.5699 | 0.628 | 0.0195 | 89.8 | 47.0 | 83.9 | 16.0 | 91.5 | -4.14 | met |
| slow_cold | mos_ss | wcs | 1.08 | 120 | 0.5720 | 0.687 | -0.0004 | 81.9 | 26.5 | 69.0 | 22.4 | 83.2 | -4.15 | met |
| fast_hot | mos_ff | bcs | 1.32 | -40 | 0.5646 | 0.926 | 0.0308 | 89.0 | 137.2 | 59.8 | 9.9 | 91.8 | -6.65 | met |
| fast_hot | mos_ff | bcs | 1.32 | 27 | 0.5648 | 0.954 | 0.0448 | 83.8 | 65.4 | 71.2 | 15.5 | 89.2 | -8.55 | met |
| fast_hot | mos_ff | bcs | 1.32 | 120 | 0.5661 | 1.013 | -0.0550 | 75.2 | 41.2 | 67.9 | 20.3 | 79.7 | 4.76 | met |
| ss_bcs_low | mos_ss | bcs | 1.08 | -40 | 0.5647 | 0.590 | 0.0093 | 91.7 | 123.3 | 66.2 | 10.7 | 92.0 | not finished | loop met |
| ss_bcs_low | mos_ss | bcs | 1.08 | 27 | 0.5651 | 0.617 | 0.0125 | 89.1 | 58.6 | 71.7 | 16.5 | 91.0 | -2.45 | met |
| ss_bcs_low | mos_ss | bcs | 1.08 | 120 | 0.5657 | 0.673 | -0.0050 | 83.0 | 39.0 | 62.5 | 22.6 | 83.9 | -2.56 | met |
| ff_wcs | mos_ff | wcs | 1.32 | -40 | 0.5683 | 0.935 | 0.0340 | 86.0 | 132.9 | 60.8 | 9.4 | 91.7 | -7.56 | met |
| ff_wcs | mos_ff | wcs | 1.32 | 27 | 0.5696 | 0.965 | 0.0500 | 82.8 | 54.6 | 83.8 | 15.1 | 88.5 | -10.11 | supply moves a - b by 10 uV or more |
| ff_wcs | mos_ff | wcs | 1.32 | 120 | 0.5726 | 1.026 | -0.0761 | 74.7 | 32.8 | 79.8 | 19.2 | 78.6 | 7.82 | met |
| ff_bcs_low | mos_ff | bcs | 1.08 | -40 | 0.5645 | 0.685 | 0.0374 | 87.2 | 133.7 | 60.6 | 9.9 | 89.8 | not finished | loop met |
| ff_bcs_low | mos_ff | bcs | 1.08 | 27 | 0.5647 | 0.714 | 0.0534 | 82.3 | 64.1 | 71.1 | 15.6 | 87.5 | -8.55 | met |
| ff_bcs_low | mos_ff | bcs | 1.08 | 120 | 0.5662 | 0.772 | -0.0599 | 73.6 | 40.6 | 67.1 | 20.4 | 77.4 | 4.93 | met |

Every point holds the amplifier gain of 70 dB and the bench's 45 degrees of phase margin, and the loop at fast_hot and 120 C converges on this netlist, which the thick-oxide sink's did not. One point falls below the 60 degrees we hold the loop to: 59.8 degrees at fast_hot and -40 C (pending ``nemap:loop_pm_60``). The supply moves A - B by 1.9 to 10.1 uV; ff_wcs at 27 C misses the 10 uV of design review L1 by 0.11 uV. At the two crossings at 1.08 V and -40 C the line deck's supply sweep ran for more than 30 minutes and was stopped, so those two points have the loop's figures but no supply figure (pending ``nemap:loop_crossings``). At 120 C the amplifier gain is 77.4 to 83.9 dB, 2 to 5 dB below the thick-oxide sink's 82.2 to 86.0 dB, because the thin-oxide sink is not saturated at ff and 120 C (design review D2).

The phase margin of the thick-oxide sink's loop was 57.2 degrees at least (fast_hot, -40 C), with Cc 130 um and Rz 0.5/250 um. Doubling the input pair and the load for the spread took it to 38.3 degrees on a netlist copy, and the bench then gave, at fast_hot and -40 C:

| Cc | Rz | PM (deg) | UGF (kHz) | settling at fast_hot (us) |
|---|---|---|---|---|
| 130 um | 0.5/250 um | 38.3 | 183.0 | not run |
| 150 um | 0.5/300 um | 29.9 | 218.7 | not run |
| 170 um | 0.5/300 um | 32.1 | 220.0 | not run |
| 150 um | 0.5/250 um | 45.0 | 181.1 | not run |
| 170 um | 0.5/250 um | 49.4 | 180.6 | not run |
| 150 um | 0.5/200 um (adopted) | 58.4 | 136.3 | 43.8 |
| 170 um | 0.5/200 um | 67.8 | 129.7 | 51.9 |
| 190 um | 0.5/200 um | 75.1 | 125.5 | not run |

These copies had the thin-oxide sink with 20/1 um cascodes, R1 and R3 1 um wide, and the settling times come from the startup bench on the same copies (`signoff sim` at fast_hot). Above the Miller zero the loop gain stays at the first stage's gm times Rz, so Rz rather than Cc sets the UGF at -40 C, and a larger Cc buys margin only with a smaller Rz. Cc 170 um took settling at fast_hot past 50 us.

## How the design got there

The first schematic had an NMOS sink of 4/10 um from the tail's bias, a second stage of two 24/12 um PMOS, 1 pF of Miller capacitance and no Rz. The loop bench gave a phase margin below zero at every point (-25 to -45 degrees at the three corners) and an amplifier gain of 68.0 to 75.8 dB. A probe of the loop at tt and 27 C showed why:

- the first stage's gain was only about 35 dB and the second stage's 37 dB, because the thin-oxide NMOS has an Early voltage of about 4 V at these currents (MN1 and MN7 each had 0.19 uS of output conductance against 4 to 8 nS for the PMOS, in a probe deck of the design study that is not in the repository; `tclsh benches/device_study.tcl` gives 0.373 uS for 4/10 um at 2 uA);
- the second stage's pole sat near 10 kHz, with about 6 pF of mirror gates and 1 pF of Cd on pg against 15 uS of gm, and 3.3 pF of MP8's gate on the first stage's output;
- the core adds a pole of its own near 400 kHz: (B - A) / pg falls 3 dB by about 500 kHz.

A larger Miller capacitor alone did not help: with 2, 4 and 8 pF the worst phase margin over the three corners went to -34, -17 and +4.5 degrees (same bench, earlier netlist). The thick-oxide sink at 1.3 uA raised the gain to 84 to 89 dB and the second-stage pole, and the rppd in series with Cc gave the margin:

| Cc | Rz | worst PM at -40 and 27 C (deg) |
|---|---|---|
| 8 pF | none | 33.4 |
| 8 pF | 78 kohm | 58.1 |
| 8 pF | 155 kohm | 75.2 |
| 6 pF | 155 kohm | 65.8 |

These study runs used an earlier version of the bench, before the transient operating point at 120 C, so their 120 C rows are left out. We took 6 pF with 155 kohm, which saves 2,000 um2 of MIM against 8 pF.

## Offset

benches/offset.tcl runs the closed loop at tt, 1.2 V and 27 C with the kit's mismatch sections of all four model files, one sample for each seed from 1 to 40, and seed 1 once more. The loop holds A - B at the amplifier's input offset, load and second stage included, because its gain leaves only pg / A of it, a few uV. The bench checks that seed 1 gives the same offset twice (the seed fixes the sample) and that the 40 offsets all differ (the mismatch is drawn), and that each sample's VREF lies within 0.63 to 0.77 V. Where Newton fails (5 of 41 runs: seeds 2, 8, 19, 32 and 35) the operating point is a 1 ms transient from the nodesets; for seed 8 a 2 ms transient gave the same offset within 0.001 uV, and for seed 1 the transient and Newton agreed within 0.01 uV. Self-heating is off, as in the loop bench.

From `tclsh benches/offset.tcl -jobs 6`:

| samples | mean (mV) | sigma (mV) | largest (mV), seed | limit on sigma (mV) |
|---|---|---|---|---|
| 40 | 0.044 | 0.210 | 0.404, seed 3 | 0.3 |

Those figures are from the first schematic. The bench takes `-corner tt`, `slow_cold` or `fast_hot` now, and away from 27 C it solves each sample at 27 C and carries it to the corner's temperature with a DC sweep in steps of at most 5 C. On the schematic with the thin-oxide sink every run that finished failed its operating point (NaN at the HBTs after the transient fallback, at tt from seed 1 on, and at slow_cold), so there is no offset figure for it yet (pending ``nemap:offset_corners``). On the first schematic the offset was held to 0.3 mV sigma as the plan asks. The sample sigma of 40 draws has about 11 % of statistical error of its own, so the true sigma lies below 0.25 mV with about 90 % confidence (chi-squared bound with 39 degrees of freedom). The mean of 0.044 mV is the amplifier's systematic offset; it is 0.038 mV in the operating point without mismatch (Bandgap reference, section Operating point).
