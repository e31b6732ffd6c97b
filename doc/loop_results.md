# Loop and offset results

The reference's amplifier drives the PMOS mirror gate (pg) and takes the two core nodes A and B as its inputs, so the loop runs from pg through the mirror into the core and back through both stages of the amplifier. The plan asks for an amplifier DC gain of at least 70 dB, a stable loop into 10 pF on VREF at every corner, and an input offset of 0.3 mV sigma with its load (design review F1). This page gives the figures from two benches, benches/loop.tcl and benches/offset.tcl, on the schematic's netlist at the mid codes (10 0000 0000 on both trims).

| part | size |
|---|---|
| input pair MN1, MN2 | NMOS 60/12 um, six fingers |
| first-stage load MP6, MP7 | PMOS 24/12 um, three fingers |
| second stage MP8 | PMOS 4 x 8/4 um |
| second-stage sink MN7 | sg13_hv_nmos 2 x 20/8 um, two fingers, biased by MP9 2.5/20 um into MN10 20/8 um |
| Miller branch Cc, Rz | cap_cmim 63 x 63 um (6 pF) in series with rppd 0.5/300 um (155 kohm) |
| Cd | cap_cmim 25.82 x 25.82 um (1 pF), mirror gate to VDD |

## How the loop bench measures

The bench copies the netlist and breaks the loop at the amplifier's output. The drains of MP8 and MN7 and the Miller branch (Rz's end on pg) move to a new node pgo, and pg and pgo become ports of the copy. A voltage source and a current source at the break give Middlebrook's two injections, and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2), which keeps the load of the mirror gates on the second stage. The amplifier's gain is v(pgo) / (v(B) - v(A)) in the voltage run, read at 1 Hz, where the bench checks that its phase is within 10 degrees of zero. The sweep runs from 1 Hz to 100 MHz at 20 points a decade, and the phase margin is taken at the 0 dB crossing with the least margin.

Each point first runs a start deck, which solves the closed loop at 27 C from nodesets and follows the solution in steps of at most 5 C to the point's temperature (a DC sweep of temperature). The loop deck takes the nodesets of sixteen chosen nodes from the sweep's last point. Three things were needed to make the operating point at 120 C reliable, all found in the design study:

- The copy sets selft=0 on every npn13G2, which turns off the HBTs' self-heating. The start sweep finds each HBT's thermal node below 1 mK at these currents. With self-heating on, the first Newton iteration at 120 C gave the model's temperature limiter NaN.
- At 120 C each operating point is a 1 ms transient from the nodesets without Newton first (`optran 0 0 0 1u 1m 0`). Newton from the nodesets at 120 C failed in most decks, or reached, through gmin and source stepping, ngspice's own 10 us transient, which ended before the slow nodes settled and gave VREF from 0 to 0.78 V. Below 100 C Newton converges at once.
- The operating point must agree with the start sweep's last point within 0.1 mV at VREF and 1 mV at pg, or the point fails. A VREF outside 0.63 to 0.77 V also fails it.

tests/test_loop.tcl checks the figures against a hand calculation: a three-pole loop of ideal elements (T0 = 500, poles at 1 kHz, 1 MHz and 10 MHz, amplifier gain 1000) run through the bench's own control block in ngspice gives DC 53.98 dB, UGF 454.6 kHz, PM 63.06 degrees and GM 26.86 dB, against 53.98 dB, 454.7 kHz, 63.07 degrees and 26.86 dB by hand, and 60.00 dB for the amplifier. The same loop with the feedback's sign turned is refused as positive feedback.

## Loop results

From `tclsh benches/loop.tcl` (three corners at -40, 27 and 120 C, 10 pF on VREF):

| corner | VDD (V) | temp (C) | VREF (V) | loop gain (dB) | UGF (kHz) | PM (deg) | GM (dB) | amplifier gain (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | -40 | 0.7069 | 78.3 | 170.7 | 72.5 | 10.7 | 86.9 |
| tt | 1.2 | 27 | 0.7068 | 76.6 | 110.5 | 71.9 | 12.1 | 86.8 |
| tt | 1.2 | 120 | 0.7068 | 73.4 | 71.1 | 69.6 | 12.4 | 86.6 |
| slow_cold | 1.08 | -40 | 0.7089 | 77.1 | 150.1 | 77.1 | 11.1 | 84.5 |
| slow_cold | 1.08 | 27 | 0.7085 | 75.5 | 95.2 | 75.5 | 12.6 | 84.3 |
| slow_cold | 1.08 | 120 | 0.7061 | 74.6 | 65.8 | 73.2 | 13.2 | 84.3 |
| fast_hot | 1.32 | -40 | 0.7051 | 78.5 | 196.7 | 67.1 | 10.4 | 88.6 |
| fast_hot | 1.32 | 27 | 0.7045 | 75.4 | 129.8 | 67.3 | 11.6 | 88.1 |
| fast_hot | 1.32 | 120 | 0.7036 | 71.6 | 93.2 | 67.5 | 12.0 | 86.7 |

Every point holds the amplifier gain of 70 dB (least 84.3 dB, slow_cold) and a phase margin of 45 degrees (least 67.1 degrees, fast_hot at -40 C). The gain margin is at least 10.4 dB. The corners' own temperatures are -40 C for slow_cold and 120 C for fast_hot; the other temperatures are run as well because the UGF moves by 2.5 times from -40 to 120 C.

The crossings of the ladder bench were run as well (`tclsh benches/loop.tcl -jobs 4 -corners "ss_bcs_low ff_wcs ff_bcs_low"`; ss_bcs_low and ff_bcs_low at 1.08 V, ff_wcs at 1.32 V):

| corner | VDD (V) | temp (C) | VREF (V) | loop gain (dB) | UGF (kHz) | PM (deg) | GM (dB) | amplifier gain (dB) |
|---|---|---|---|---|---|---|---|---|
| ss_bcs_low | 1.08 | -40 | 0.7037 | 75.4 | 183.8 | 69.1 | 10.6 | 83.7 |
| ss_bcs_low | 1.08 | 27 | 0.7012 | 73.8 | 121.4 | 69.5 | 11.8 | 83.4 |
| ss_bcs_low | 1.08 | 120 | 0.6955 | 71.9 | 79.0 | 68.4 | 12.1 | 83.1 |
| ff_wcs | 1.32 | -40 | 0.7098 | 78.5 | 162.8 | 75.3 | 10.9 | 89.0 |
| ff_wcs | 1.32 | 27 | 0.7105 | 75.9 | 102.6 | 73.8 | 12.5 | 88.5 |
| ff_wcs | 1.32 | 120 | not measured | | | | | |
| ff_bcs_low | 1.08 | -40 | 0.7040 | 75.0 | 193.0 | 67.5 | 10.2 | 84.8 |
| ff_bcs_low | 1.08 | 27 | 0.7011 | 72.4 | 128.0 | 68.4 | 11.5 | 84.6 |
| ff_bcs_low | 1.08 | 120 | 0.6956 | 67.8 | 82.8 | 67.4 | 11.9 | 83.8 |

The eight crossing points that ran meet both limits, the least margin 67.4 degrees (ff_bcs_low at 120 C) and the least gain 83.1 dB (ss_bcs_low at 120 C). At ff_wcs and 120 C the loop deck's transient operating points ran for 48 minutes without finishing and the run was stopped, so that point has no figures; the bench reported it as a failed run. It is not one of the three corners of the specification.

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

The offset is held to 0.3 mV sigma as the plan asks. The sample sigma of 40 draws has about 11 % of statistical error of its own, so the true sigma lies below 0.25 mV with about 90 % confidence (chi-squared bound with 39 degrees of freedom). The mean of 0.044 mV is the amplifier's systematic offset; it is 0.038 mV in the operating point without mismatch (Bandgap reference, section Operating point).
