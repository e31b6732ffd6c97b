# Loop and offset results

The reference's amplifier drives the PMOS mirror gate (pg) and takes the two core nodes A and B as its inputs, so the loop runs from pg through the mirror into the core and back through both stages of the amplifier. The plan asks for an amplifier DC gain of at least 70 dB, a stable loop into 10 pF on VREF at every corner, and an input offset of 0.3 mV sigma with its load (design review F1). This page gives the figures from two benches, benches/loop.tcl and benches/offset.tcl, on the schematic's netlist at the mid codes (10 0000 0000 on both trims).

| part | size |
|---|---|
| input pair MN1, MN2 | NMOS 60/12 um, six fingers |
| first-stage load MP6, MP7 | PMOS 48/12 um, six fingers |
| tail MN6 | NMOS 8/10 um, two fingers, twice the current of MN5 (4/10 um) |
| second stage MP8 | PMOS 8 x 8/4 um |
| second-stage sink MN7 | sg13_hv_nmos 4 x 20/8 um, two fingers, biased by MP9 5/5 um (cascoded, gate on PGF) into MN10 20/8 um |
| Miller branch Cc, Rz | cap_cmim 130 x 130 um (about 26 pF) in series with rppd 0.5/250 um (129 kohm) |
| mirror | six cascoded units of 80/20 um on PG; MP5, MP9 and MPH (10/2.5 um) on PGF, 1 Mohm and 2 pF from PG |

## How the loop bench measures

The bench copies the netlist and breaks the loop at the amplifier's output. The drains of MP8 and MN7 and the Miller branch (Rz's end on pg) move to a new node pgo, and pg and pgo become ports of the copy. A voltage source and a current source at the break give Middlebrook's two injections, and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2), which keeps the load of the mirror gates on the second stage. The amplifier's gain is v(pgo) / (v(B) - v(A)) in the voltage run, read at 1 Hz, where the bench checks that its phase is within 10 degrees of zero. The sweep runs from 1 Hz to 100 MHz at 20 points a decade, and the phase margin is taken at the 0 dB crossing with the least margin.

Each point first runs a start deck, which solves the closed loop at 27 C from nodesets and follows the solution in steps of at most 5 C to the point's temperature (a DC sweep of temperature). The loop deck takes the nodesets of sixteen chosen nodes from the sweep's last point. Three things were needed to make the operating point at 120 C reliable, all found in the design study:

- The copy sets selft=0 on every npn13G2, which turns off the HBTs' self-heating. The start sweep finds each HBT's thermal node below 1 mK at these currents. With self-heating on, the first Newton iteration at 120 C gave the model's temperature limiter NaN.
- At 120 C each operating point is a 1 ms transient from the nodesets without Newton first (`optran 0 0 0 1u 1m 0`). Newton from the nodesets at 120 C failed in most decks, or reached, through gmin and source stepping, ngspice's own 10 us transient, which ended before the slow nodes settled and gave VREF from 0 to 0.78 V. Below 100 C Newton converges at once.
- The operating point must agree with the start sweep's last point within 0.1 mV at VREF and 1 mV at pg, or the point fails. A VREF outside 0.50 to 0.64 V also fails it (0.63 to 0.77 V before VREF was lowered for the cascoded mirror).

tests/test_loop.tcl checks the figures against a hand calculation: a three-pole loop of ideal elements (T0 = 500, poles at 1 kHz, 1 MHz and 10 MHz, amplifier gain 1000) run through the bench's own control block in ngspice gives DC 53.98 dB, UGF 454.6 kHz, PM 63.06 degrees and GM 26.86 dB, against 53.98 dB, 454.7 kHz, 63.07 degrees and 26.86 dB by hand, and 60.00 dB for the amplifier. The same loop with the feedback's sign turned is refused as positive feedback.

## Loop results

From `tclsh benches/loop.tcl -jobs 2 -corners "tt slow_cold"`, `tclsh benches/loop.tcl -jobs 2 -corners "fast_hot ss_bcs_low ff_wcs ff_bcs_low" -temps "-40 27"` and `tclsh benches/loop.tcl -jobs 2 -corners "ss_bcs_low ff_wcs ff_bcs_low" -temps 120`, on the schematic with the redrawn start-up and amplifier bias (Bandgap reference, section Start-up and settling), mid codes, 10 pF on VREF, 26 December 2026:

| corner | MOS | passives | VDD (V) | temp (C) | VREF (V) | pg (V) | a - b (mV) | loop gain (dB) | UGF (kHz) | PM (deg) | GM (dB) | amplifier gain (dB) | limits |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | mos_tt | typ | 1.2 | -40 | 0.5660 | 0.762 | 0.0269 | 87.8 | 153.6 | 61.2 | 10.3 | 88.1 | met |
| tt | mos_tt | typ | 1.2 | 27 | 0.5668 | 0.791 | 0.0339 | 85.2 | 71.0 | 77.9 | 15.6 | 87.7 | met |
| tt | mos_tt | typ | 1.2 | 120 | 0.5677 | 0.850 | 0.0454 | 81.5 | 37.6 | 65.3 | 21.9 | 86.0 | met |
| slow_cold | mos_ss | wcs | 1.08 | -40 | 0.5684 | 0.600 | 0.0194 | 88.0 | 146.6 | 64.0 | 10.4 | 87.0 | met |
| slow_cold | mos_ss | wcs | 1.08 | 27 | 0.5699 | 0.628 | 0.0230 | 86.2 | 63.1 | 84.5 | 15.7 | 86.9 | met |
| slow_cold | mos_ss | wcs | 1.08 | 120 | 0.5718 | 0.687 | 0.0309 | 84.0 | 32.3 | 69.9 | 21.9 | 86.0 | met |
| fast_hot | mos_ff | bcs | 1.32 | -40 | 0.5645 | 0.926 | 0.0336 | 86.3 | 163.5 | 57.2 | 10.0 | 88.2 | met |
| fast_hot | mos_ff | bcs | 1.32 | 27 | 0.5648 | 0.954 | 0.0462 | 82.0 | 81.3 | 70.6 | 15.3 | 86.9 | met |
| ss_bcs_low | mos_ss | bcs | 1.08 | -40 | 0.5646 | 0.590 | 0.0157 | 87.0 | 147.5 | 63.1 | 11.0 | 86.4 | met |
| ss_bcs_low | mos_ss | bcs | 1.08 | 27 | 0.5651 | 0.617 | 0.0159 | 85.3 | 72.0 | 71.5 | 16.3 | 86.3 | met |
| ss_bcs_low | mos_ss | bcs | 1.08 | 120 | 0.5656 | 0.673 | 0.0177 | 83.2 | 41.7 | 59.3 | 22.7 | 85.7 | met |
| ff_wcs | mos_ff | wcs | 1.32 | -40 | 0.5683 | 0.935 | 0.0364 | 84.0 | 161.5 | 57.4 | 9.5 | 88.6 | met |
| ff_wcs | mos_ff | wcs | 1.32 | 27 | 0.5696 | 0.965 | 0.0516 | 81.5 | 74.7 | 81.8 | 14.8 | 87.0 | met |
| ff_wcs | mos_ff | wcs | 1.32 | 120 | 0.5714 | 1.026 | 0.0849 | 78.7 | 40.7 | 75.2 | 20.3 | 83.2 | met |
| ff_bcs_low | mos_ff | bcs | 1.08 | -40 | 0.5645 | 0.685 | 0.0440 | 84.1 | 158.9 | 58.1 | 10.1 | 85.6 | met |
| ff_bcs_low | mos_ff | bcs | 1.08 | 27 | 0.5647 | 0.714 | 0.0577 | 80.3 | 79.3 | 70.5 | 15.4 | 84.7 | met |
| ff_bcs_low | mos_ff | bcs | 1.08 | 120 | 0.5651 | 0.773 | 0.0848 | 75.7 | 45.8 | 60.5 | 21.5 | 82.2 | met |
| fast_hot | mos_ff | bcs | 1.32 | 120 | no operating point | | | | | | | | failed |

Every point that ran holds the amplifier gain of 70 dB and the bench's 45 degrees of phase margin, but four points fall below the 60 degrees we hold the loop to (57.2 to 59.3 degrees, pending ``nemap:loop_pm_60``). The least margin, 57.2 degrees at fast_hot and -40 C, is below the 60 degrees that the first cascoded design kept (73.9 degrees with Cc 120 um, Rz 0.5/300 um and half the tail): the tail was doubled for the loop's bandwidth at 120 C, which the settling row needs, and Cc and Rz were then set for the margin at -40 C, where the UGF is highest. On netlist copies with twice the tail, the bench gave:

| Cc | Rz | least PM at -40 C (deg) | least PM at 120 C (deg) | settling at fast_hot (us) |
|---|---|---|---|---|
| 120 um | 0.5/300 um | 44.4 (fast_hot) | 65.3 (fast_hot) | 48.2 |
| 120 um | 0.5/450 um | 16.8 (fast_hot) | not run | not run |
| 120 um | 0.5/200 um | 52.5 (fast_hot) | 46.7 (fast_hot) | 54.3 |
| 120 um | 0.5/150 um | 44.2 (fast_hot) | 37.0 (fast_hot) | not run |
| 120 um | 0.5/250 um | 51.7 (fast_hot) | 56.4 (fast_hot) | 49.5 |
| 130 um | 0.5/250 um (adopted) | 57.1 (fast_hot) | 60.6 (fast_hot) | 52.4, 47.0 with MS6 0.15/4 um |

Those copies had MS6 at 0.15/10 um and MS11 at 0.15/4 um; both are off in the working point, so the loop's figures do not depend on them. The settling figures come from copies of the startup deck at fast_hot.

At fast_hot and 120 C the loop deck's operating point did not converge on this netlist: Newton from the start sweep's nodesets and ngspice's transient fallback ran for more than 20 minutes and were stopped, twice. The same point on the netlist copy with Cc 130 um and Rz 0.5/250 um (the table above, MS6 0.15/10 um, MS11 0.15/4 um, RB 1 Mohm) converged and gave a phase margin of 60.6 degrees, a UGF of 46.1 kHz, a gain margin of 21.5 dB and an amplifier gain of 83.7 dB; the start-up devices are off in the working point, and RB moves the cascode gate by about 40 mV, so we take that point as the figure there, not as a run of this netlist (pending ``nemap:loop_crossings``).

The first schematic's figures, with 5/20 um mirror units and a 6 pF Miller capacitor, were 67.1 to 77.1 degrees and 84.3 to 88.6 dB at the same points. The first cascoded design gave 73.9 to 92.2 degrees at the three corners and 74.2 degrees at least at ff_bcs_low.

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
