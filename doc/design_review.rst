Design review
=============

The plan of the reference was reviewed before design work, by reading and arithmetic, and fixed for each fault below. The table keeps each fault with its failing case, the fix and the test or run that covers it. Where that test is not built yet, the row names its entry in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The spread was worked at 27 C with 16 Q1 units. At 120 C every HBT term is 31 % larger, and Q1 also reaches Vref through Vbe1 into R2 and R4, so sigma/mean is 1.0 to 1.1 % at fast_hot against 0.833 %.
     - blocks untrimmed_spread
     - Q1 and Q3 are 49 units each and Q2 is 392 (7 x 7 tiles of 3x3), and the amplifier's offset is held to 0.3 mV sigma. The budget is worked at 120 C to 0.70 %.
     - The arrays exist: npn_1to8_7x7 (49 Q1, 392 Q2) and npn_plain_7x7 (49 Q3) pass drc, lvs and the npn bench in ``signoff run signoff/primitives.toml``. The spread bench in ``signoff run signoff/bandgap.toml`` (40 fixed-seed samples at each corner, work tree, 27 December 2026) gives sigma/mean 0.573 % at tt, 0.516 % at slow_cold and 0.679 % at fast_hot against 0.833 %, within the 0.70 % target at fast_hot since the amplifier and R1 and R3 were made larger (row D4). The first schematic gave 0.612, 0.569 and 0.702 %, and the cascoded mirror before row D4 0.751 % at fast_hot. The budget by group is in Bandgap reference, section Untrimmed spread; the HBTs alone take 0.613 % at fast_hot (pending ``nemap:spread_budget``).
   * - F2
     - Ladders at the grounded end with NMOS switches leak about 150 kohm across the 512 LSB segment at ff and 120 C, so the TC is about 200 ppm/C. An NMOS at the R4 node cannot close at ss and -40 C.
     - blocks tc_trimmed
     - Every ladder uses CMOS transmission gates, each PMOS in its own n-well tied to the node-side terminal. The schematic changed the fix in two ways (see the schematic's findings below): the NMOS is thick-oxide (sg13_hv_nmos 40/0.45 um), and R2's ladder sits at a tap at 0.35 of the node voltage, because at the node end neither device of a gate is well on at slow_cold and -40 C.
     - The ladder bench (``tclsh benches/ladder.tcl -run schematic``, six corners and crossings) on the lv gates driven from VH (row L2): 39 of 60 figures within the limits, the closed gates and their change with temperature still missing at the slow MOS corners (up to 0.34 % of R2 and 1.97 % of R4). The tc bench holds 20 ppm/C at all three corners (Bandgap reference, section TC after trim). The misses are pending (``nemap:ladder_bench``).
   * - F3
     - Equal PTAT and CTAT halves give about +400 ppm/C at the mid code, and zero TC needs R2 22 to 25 % lower, beyond a 20 % trim.
     - blocks tc_trimmed
     - R2 is sized for zero TC at the mid code at tt, and its trim spans about 12 % each way.
     - The tc bench in ``signoff run signoff/bandgap.toml`` found R2 codes 570 (tt), 615 (slow_cold) and 527 (fast_hot) on the cascoded mirror, clear of both rails. The trim search over 40 samples at tt found R2 codes from 410 to 570 on the first schematic (Trimmed spread at tt) and has not been run on the cascoded mirror (pending ``nemap:trimmed_spread_cascoded``).
   * - F4
     - A bisection on R2 and a golden-section search on R4 take 51 to 53 sweeps against a bound of 48, only re-tilt the curve, and exit non-zero at a rail, which would make the R1 fault a crash.
     - blocks tc_trimmed and the R1 fault
     - A model of Vref(T) linear in 1/R2 and 1/R4 is fitted from three sweeps, its least box TC is found without simulation, checked with a sweep and refitted once. The bound is 16 sweeps by count, and a rail code is a valid result with status 0.
     - The search is built and its tests pass on synthetic Vref(T) tables (optimum inside, beyond each rail of each code, a flat curve, a bent core that the model cannot fit) through a stand-in simulator, and on a behavioural core in ngspice (tests/test_trim.tcl). It used 4 to 8 sweeps. On the schematic the tc bench used 8 sweeps a corner and the R1 fault ended at R2 code 0 with status 0 and 253 to 289 ppm/C, caught by tc_trimmed. The model missed its sweeps by 53 to 754 uV against its 20 uV tolerance, so the search returned the best swept pair (pending ``nemap:trim_model_accuracy``).
   * - F5
     - With the start-up device removed the core stays at 0 V. Judged against the run's own last point it reports started = 1 and a settling time of 0.
     - startup and settling rows, start-up fault
     - Started is 1 only inside a window written in the deck at the end of the 1 ms ramp (0.63 to 0.77 V, and 0.50 to 0.64 V since VREF was lowered to about 0.57 V for the cascoded mirror). Settling is measured against the same target, a missing crossing gives the run's length, and that measure is in may_fail.
     - The startup bench (xschem/tb_startup.sch) takes its target from the working point at the same corner, writes the window (now 0.50 to 0.64 V) in the deck, and lists the crossing measures in may_fail. The settling routine reports the run's length for a signal that ends outside the band, and a core that stays at 0 V is one of its tests (tests/test_measure.tcl, tests/test_testbenches.tcl). In ``signoff run signoff/bandgap.toml`` on the schematic every core started at the three corners (settling 18.23, 14.53 and 22.09 us at tt, slow_cold and fast_hot), and with the start-up's pull-down removed (tests/faults/startup_removed.patch) the core stayed at 0 V and started was 0 at all three, so the fault fails the startup row.
   * - F6
     - Separate rppd bodies are legal from 0.18 to 0.36 um and from 0.82 um up, so a cut from 0.82 to 0.30 um passes the deck.
     - the spacing fault
     - The resistor array picks its marker style in one place, and the fault cuts to 0.60 um (separate markers, Sal.b and EXTB.b) or 0.15 um (shared markers, Gat.b).
     - The resistor array generator keeps its rppd bodies 0.30 um apart, where the markers merge, and that spacing is one variable. The fault (tests/faults/rppd_spacing_cut.patch) cuts two neighbouring bodies of the R2 array to 0.15 um, and its entry asks for drc:res_r2_pair/Gat.b. On the patched copy, with drc and lvs run on res_r2_pair alone (26 December 2026), the kit's DRC reported Gat.b at both heads and no other rule, and ``signoff run signoff/primitives.toml`` (work tree, 26 December 2026) reports the fault caught. On a copy built with separate markers, outside CI, a cut to 0.60 um fired EXTB.b only, because Magic's output closes SalBlock gaps below 0.42 um itself (Primitive cells, section The spacing fault).
   * - F7
     - The kit's Magic nmos procedure left a terminal's Metal2 below 0.144 um2 and failed M2.d.
     - every MOS cell fails drc
     - The MOS generators draw each terminal's Metal2 to at least the minimum area, with a case for each device size.
     - Not built yet (pending ``nemap:mos_m2_area``, ``nemap:mirror``, ``nemap:diff_pair``). The npn arrays met the same rule on their Metal2 landings, which are 0.15 um2, and drc passes on every npn case.
   * - F8
     - With I3/I1 = 2 the nonlinear term falls with temperature, and the rsil share of R4 then opposes the correction, which costs the 5 ppm/C stretch row.
     - tc_trimmed_stretch
     - The Q3 to Q1 current ratio and the rppd/rsil mix are chosen by simulation so that the rsil share sharpens the correction, and the TC with R4 all rppd is recorded beside it.
     - Q3 gets twice the branch current, so I3/I1 is about 4. The tc bench at tt with 0, 2 and 5 % of each R4 body in rsil gave 1.04, 1.03 and 1.29 ppm/C after trim (``tclsh benches/r4_mix_study.tcl 0.02 0.05`` on the first schematic), so the rsil share did not sharpen the correction beyond the search's scatter, and R4 stays all rppd. The stretch row holds at all three corners (at most 4.20 ppm/C, slow_cold).

Second review
-------------

Four more cases came from a second reading of the plan and the specification, with nothing simulated. Three of them held for the plan, and the plan was changed for each. The parts that they concern are not built yet, so each rule stands in the fix column and each test in signoff/pending until it runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - At -40 C a start-up that lets go once A and B reach 0.45 V leaves Q1 and Q2 at a few picoamperes while R2a and R2b already conduct. The amplifier then sees about 0.02 mV against 0.3 mV sigma of offset, and in about half the parts VREF rests near 0.35 V. A start-up bench without mismatch does not show it.
     - startup and startup_mismatch rows
     - Start-up senses the current in Q1 and lets go only once Q1 carries a set share of its final current. The locked row startup_mismatch runs the start-up over 10 samples at each corner, and both ramps are run at every corner and crossing.
     - The locked row startup_mismatch runs the startup bench over 10 samples, which signoff draws at tt only because the row names no corners: started was 1 in every sample, with settling from 17.97 to 18.53 us. Both ramps ran at the three corners. Outside CI (``signoff sim signoff/bandgap.toml startup --corner slow_cold,fast_hot --samples 10 --schematic``) every sample started at slow_cold and 9 of 10 at fast_hot, where sample 1 failed in simulation at 0.53 ms of the 1 ms ramp. The crossings have not been run (pending ``nemap:review_s1_startup``).
   * - S2
     - Settling judged against the window 0.63 to 0.77 V reports about 15 us for an output that enters the window at 15 us and creeps to its final value with a 40 us time constant, and a loop that rings by 5 % passes.
     - settling and startup rows
     - The final value comes from an operating point at the same corner and must lie in the deck's window (0.50 to 0.64 V since VREF was lowered). The settling time is the last entry into 1 % of it that holds to the end of a run of at least 200 us.
     - The settling routine takes the last entry into 1 % that holds to the end and refuses a run shorter than the caller's minimum. Its tests include a slow creep, an entry into the window followed by a 40 us creep, and 5 % ringing (tests/test_measure.tcl). The startup bench takes its target from the working point at the same corner and runs the 10 us ramp to 300 us with a minimum of 200 us. In ``signoff run signoff/bandgap.toml`` it gave 18.23, 14.53 and 22.09 us at tt, slow_cold and fast_hot against 50 us.
   * - S3
     - Code 01 1111 1111 closes nine R2 gates. The NMOS drive follows VDD, so a trimmed part can reach about 3.3 mV/V while the mid code shows a tenth of that.
     - line_regulation row
     - The line bench sweeps VDD at R2 codes 0, 511, 512 and 1023 and reports each. The gate budget limits the change of the closed gates from 1.08 to 1.32 V to 0.05 % of the trimmed resistor.
     - The line bench sweeps at the four codes. On the first schematic it missed at each, mostly because of the output mirror (finding N9). With the cascoded mirror and the gates driven from VH it meets 2 mV/V at every corner and code (row N9), and the ladder bench's VDD figure is 0.0035 % of the trimmed resistor at most (Trim ladder results).

The fourth case (S4) claimed that a reset after alterparam draws the mismatch again, so that the sweeps of one trim search would come from different parts. It did not hold here. In ngspice 45 with the kit's mismatch libraries and a fixed seed, the run of benches/reset_study.sp (``signoff sim benches/reset_study.toml reset_study --corner tt --samples 4``, 25 December 2026) printed the same delta-Vbe after a plain reset and after an alterparam, reset and return, to the last printed digit (0.1 uV) in every sample, while the samples differed from each other (53.95 to 60.18 mV for the 1:8 tile). The trim search still returns to the mid codes after its other sweeps and fails when the first sweep does not come back within 1 uV. Its tests hold that with a stand-in simulator whose output moves by 0.24 uV (passes) and 0.26 uV (fails) at each reset. On the schematic, every run of the tc bench in ``signoff run signoff/bandgap.toml`` repeated the mid codes within 1 uV at all three corners.

After the first arrays
----------------------

A review of the first signed-off arrays found two cases, each with a locked row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - A1
     - The npn arrays exist for matching, but their configuration ran no mismatch. A 40-sample run of the npn bench gave 0.87 % sigma of delta-Vbe for the reference array at tt, a share of the spread budget that nothing held.
     - blocks untrimmed_spread
     - Row npn_dvbe_mismatch: delta-Vbe of the reference array at 1 uA a side over 20 fixed-seed samples at each corner, at most 2 % sigma/mean.
     - The npn_match bench in ``signoff run signoff/primitives.toml`` (work tree and CI on a fresh clone of 2b7ea74, 26 December 2026) gives 0.882 % at tt, 0.882 % at slow_cold and 0.878 % at fast_hot (Primitive cells, section Mismatch of the reference array).
   * - A2
     - The resistor arrays had no row, so a strap in series with one group, or a mismatch larger than the kit's figure, would have passed.
     - blocks tc_trimmed
     - Rows res_ratio_error (each extracted array's group ratio against kit devices, 0.2 %) and res_ratio_mismatch (the R2a to R2b ratio over 20 samples, 0.2 % sigma/mean).
     - The res bench (1 uA a string, against kit strings in the same deck) gives at most 0.0149 % ratio error at the three corners on the four resistor cases that have two strings (res_r1_r3 since its segments are 1 um wide, 0.0085 % before), because every link between segments has the same stubs, vias and contacts. The res_match bench gives 0.102 % sigma/mean at each corner over 20 samples, against 0.113 % from the kit's mismatch model by hand (``signoff run signoff/primitives.toml``, work tree, 26 December 2026; Primitive cells, section Resistor arrays).

The schematic's findings
------------------------

The schematic changed the plan in the ways below. Each was found by simulation on the kit's models while the circuit was designed, and none has had an independent review yet (pending ``nemap:review_schematic_changes``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - N1
     - A single R4 from Q3's node into node B makes B rise above A at every current below the working point, so the amplifier holds the core off and the working point is a pocket a few millivolts wide at fast_hot. A single R4 into node A gives the curvature term the wrong sign.
     - start-up, tc_trimmed
     - R4a and R4b run from Q3's node into A and into B, with the same trim code.
     - The open-loop sweep of A - B against the mirror gate (design study) is positive below the working point at every corner after the change.
   * - N2
     - Q2's 392 collector-substrate junctions leak about 54 pA each at 120 C, 3.5 % of a unit's current, and only Q2 loses it. dVbe is 5.5 % above kT/q ln 8 at 120 C and Vref turns up by 5 mV from 100 to 120 C, about 30 ppm/C.
     - tc_trimmed
     - 50 npn13G2 of Nx = 10 with their collectors on node A put about the same leakage there. They were first drawn with all terminals on A; base and emitter are now on VSS (see N8).
     - The tc bench at the three corners after the change (1.04 to 3.49 ppm/C with the first connection, 0.55 to 4.20 ppm/C with the second). It adds about 5,000 um2 of area.
   * - N3
     - A thin-oxide NMOS gate at VDD passes gate current into the ladder: 14 nA for 20/0.3 um at fast_hot and 120 C, 140 nA into R2's tap with ten gates closed, 28 % of R2's current. The trim model then missed by millivolts.
     - tc_trimmed
     - The ladder NMOS was sg13_hv_nmos in the first schematic. The cascoded design went back to sg13_lv_nmos with the gates driven from VH (0.74 to 0.80 V) instead of VDD (row L2).
     - The ladder bench: 5.28 nA for R2's closed gates and 1.22 nA for R4's at fast_hot and 120 C (pending ``nemap:ladder_bench``).
   * - N4
     - With the node at 0.67 V at slow_cold and -40 C, a transmission gate at the node end has 0.41 V of NMOS drive and 0.67 V of PMOS drive, and the review's trial gate (NMOS 20/0.13 um, PMOS 80/0.13 um) measured 37 kohm there.
     - tc_trimmed
     - R2's ladder sits at a tap at 0.35 of the node voltage. R4's ladder has no such point and stays at the node. With the gates driven from VH the cascoded design tried R2's ladder at the node end again and went back to the tap (Bandgap reference, section Trim).
     - The ladder bench (R4 still misses its limits, pending ``nemap:ladder_bench``).
   * - N5
     - During start-up the amplifier drives the mirror gate up against the start-up device, and in the design study a strong start-up device with the amplifier fighting it held the core in a latched state.
     - start-up
     - While ST is high a weak PMOS (MS9, 0.15/40 um) pulls the first stage's output up, so the second stage does not hold the mirror gate against the start-up device (MS6, 0.15/4 um); it was 0.3/2 um, which held the node at VDD and made VREF overshoot (section The start-up and the amplifier's bias, S1).
     - The startup bench in ``signoff run signoff/bandgap.toml``: every one of the 33 runs started on the 1 ms ramp. A copy without MS9 stayed at a VREF of 43 to 63 mV.
   * - N6
     - The thin-oxide NMOS has an Early voltage of 3 to 12 V at these currents whatever its length (``tclsh benches/device_study.tcl``), so with a thin-oxide sink the amplifier's DC gain was 68.0 dB at slow_cold (loop bench on the first schematic), below the plan's 70 dB. With 1 pF of Miller capacitance the loop had no phase margin at any corner (-25 to -45 degrees): about 6 pF of mirror gates on the second stage's output put its pole near 10 kHz, and the core adds one near 400 kHz.
     - line_regulation, psrr, settling
     - The second stage's sink is two sg13_hv_nmos of 20/8 um with their own bias (MP9 into MN10), the second stage four PMOS of 8/4 um, and the Miller branch 6 pF in series with 155 kohm of rppd. The thick-oxide sink was later replaced by a cascoded thin-oxide one (row D1).
     - The loop bench (Loop and offset results): amplifier gain 84.3 to 88.6 dB and phase margin 67.1 to 77.1 degrees at the three corners from -40 to 120 C.
   * - N7
     - With the core off at fast_hot and 120 C, the start-up's eight NMOS of 1/2 um leak 171 nA out of ST with their gates at 6 mV, more than the 71 nA of the weak PMOS, so ST stays low and the core has a stable off state (VREF 0.8 mV).
     - startup
     - Four NMOS of 1/8 um (32 nA of leak there) against a PMOS of 0.15/40 um (144 nA), with the first mirror's NMOS also 1/8 um.
     - Single devices in ``tclsh benches/device_study.tcl`` at ff and 120 C, and the loop bench no longer finds the off state. The startup bench starts the core at fast_hot in all 10 mismatch samples and the nominal run.
   * - N8
     - The leakage twin with all three terminals on node A made the operating point at 120 C fail to converge in most decks; ngspice named its internal nodes in its singular-matrix warnings.
     - every bench at 120 C
     - Base and emitter on VSS. One device then leaks 0.301 nA at 120 C and 0.4 V instead of 0.281 nA (``tclsh benches/device_study.tcl``); the twin was not re-centred for the 7 %.
     - The loop bench's operating points at 120 C; the tc bench after the change (Bandgap reference, section TC after trim).
   * - N9
     - VREF sits at 0.70 V and the core nodes at 0.38 to 0.66 V, so the output mirror (MP4) has less VDS than the core's (MP1, MP2), and at 1.08 V MP4 (5/20 um at about 0.3 V of overdrive) is close to the edge of saturation. Their output conductances differ by about 1 %/V, so VREF moves with VDD while node A does not: 5.20, 14.01, 12.92 and 40.91 mV/V at tt and R2 codes 0, 511, 512 and 1023, while node A moves by 10 uV. The higher the code, the higher VREF and the closer MP4 is to triode.
     - line_regulation, psrr
     - Every mirror output is cascoded: units of 80/20 um (eight fingers) with cascodes of 40/1 um, whose gate comes from a diode-connected PMOS (1.2/8 um) fed by its own NMOS on the tail bias, so that it draws nothing from the mirror gate. MP5, MP9 and the VH source sit on a low-pass copy of the mirror gate. R3 is shorter, so VREF is about 0.57 V and the output stack fits at 1.08 V. The trim gates take their drive from VH instead of VDD (rows L2 and L3 below).
     - The line bench in ``signoff run signoff/bandgap.toml``: 0.21 to 0.49 mV/V at the three corners and R2 codes 0, 511, 512 and 1023 (0.49 mV/V at fast_hot the worst), and psrr -45.29 to -75.27 dB. The headroom bench gives at least 64.8 mV at 1.08 V (MP3A, ff with wcs passives, -40 C, Headroom results).
   * - N10
     - On the 1 ms supply ramp the start-up hunts near VDD = 0.59 V. It lets go once Q1 carries its share, the core cannot yet hold its current at that supply and falls back, and the start-up takes hold again, a cycle of a few microseconds. ngspice's step control then collapsed on the edges (time step 1e-18 s at 0.496 ms, at tt).
     - startup (simulation), and the supply current during a slow ramp
     - The start-up was redrawn (section The start-up and the amplifier's bias): the cascode gate no longer jumps when it lets go, and the first stage's output is no longer held at VDD. It still hunts at slow_cold while the amplifier has no headroom (S5). Hysteresis on ST cut the cycles but cost settling at fast_hot, so it is not drawn. The startup bench holds the time step to 250 ns on the 1 ms ramp.
     - The startup bench: every one of the 33 runs finished and started. On copies the start-up took hold 5 to 9 times at slow_cold (pending ``nemap:startup_hunting``).

The cascoded mirror
-------------------

The review of the cascoded mirror and the trim gates found five cases, each checked against the schematic as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - With the lv sink that the device set asks for, the amplifier's gain falls to 66 to 71 dB. The mirror gate rises 0.24 V over the supply range, so the input-referred error moves by 60 to 106 uV, which is 1.7 to 3 mV/V at VREF from the loop alone.
     - line_regulation
     - The sink stayed thick-oxide in that change. It is now a cascoded thin-oxide sink (row D1), and the loop bench prints the change of A - B over the supply range at every point.
     - The loop bench gives an amplifier gain of 83.7 to 88.2 dB and a phase margin of 57.1 to 84.5 degrees at the three corners from -40 to 120 C (Loop and offset results; fast_hot at 120 C from a netlist copy), and the change of A - B over the supply range was 7 to 17 uV on the line deck's copies before the start-up was redrawn (Bandgap reference, section Line regulation and PSRR), above the 10 uV of the fix at fast_hot. The line bench holds 2 mV/V with the hv sink all the same (0.77 mV/V at worst).
   * - L2
     - A closed lv NMOS switch passes 19 to 67 nA of gate current at 120 C into R2 with its gate at VDD, which is 2 to 12 mV of VREF at the mid code and 18 to 96 mV between codes 511 and 512, a term the trim model cannot follow.
     - tc_trimmed
     - The gates are driven from VH (0.74 to 0.80 V) instead of VDD, and R2's ladder sits at the tap.
     - The ladder bench at code 1023 and 120 C: 5.28 nA for R2's ladder and 1.22 nA for R4's at fast_hot, against about 1 nA, so the row is not met (pending ``nemap:ladder_bench``). The tc bench holds 20 ppm/C with it, and 5 ppm/C too: 2.18, 2.91 and 1.69 ppm/C at tt, slow_cold and fast_hot.
   * - L3
     - An open PMOS with its gate held at its own well sits at VGS = 0 and shunts its segment at 120 C, about 0.4 % of R2 at the mid code, a hot-end error that no trim removes.
     - tc_trimmed
     - An open PMOS holds its gate at VH.
     - The ladder bench, all gates open at 120 C: the gate is at least 0.599 V above R2's string and 0.328 V above R4's at every corner. At -40 C R4's margin is 0.11 to 0.13 V, where the PMOS leaks below 0.001 % of the resistor (pending ``nemap:ladder_bench``). R2's open NMOS at the tap leak instead, 1.3 % of R2 at fast_hot, a term the trim sees in its sweeps.
   * - L4
     - The output stack's headroom is tightest at fast_hot and 1.08 V, where saturation voltages grow with kT/q, not at slow_cold, which the plan checked.
     - line_regulation
     - Headroom is held at both points, with a lower VREF (R3 0.5/421.54 um, about 0.57 V) as the reserve that was used.
     - ``tclsh benches/headroom.tcl`` at 1.08 and 1.32 V, R2 codes 0 and 1023, three corners and six crossings, on the schematic with the redrawn start-up and the cascode gate from RB: every device keeps at least 50 mV, the least 65.9 mV (MP3A, slow_cold, code 1023, 1.08 V) and 66.8 mV at fast_hot and 1.08 V (MC4A, code 1023) (Headroom results).
   * - L5
     - Two cores for 60 minutes give 120 CPU-minutes, and a bench budget of 100 leaves about 10 minutes for install, build, tests, DRC, LVS and extraction.
     - CI
     - Every stage is timed on two cores, and the benches are held to what is left with 20 % margin.
     - Held on the schematic, not yet timed after extraction. CI on a fresh clone of 8c1683c took 47 min 32 s on two cores: install and build 11 s, tests 50 s, ``make check-layout`` 17 s, ``signoff run signoff/primitives.toml`` 88 s, ``signoff run signoff/bandgap.toml`` 44 min 45 s (spec 2294 s, faults 391 s), and the bench runs of the bandgap's spec add up to 76 minutes, each run on one core, 49 of them in the startup bench. Before the decks' temperature sweeps went from 5 to 10 C steps, CI took 60 min 17 s (fresh clone of 4fc9b1f). In the work tree ``signoff run signoff/bandgap.toml`` took 103 CPU-minutes after the startup deck's runs were cut to 250 us and 1.2 ms, and 119 before. The startup bench is 33 runs of about 100 s each, and its time steps cannot be raised: 100 ns on the 10 us ramp stopped one sample at slow_cold, and 500 ns on the 1 ms ramp stopped the nominal run there (pending ``nemap:review_l5_ci_time``).


The start-up and the amplifier's bias
-------------------------------------

With the cascoded mirror the reference settled in 69 to 102 us against 50 us, and the start-up hunted on the 1 ms ramp at slow_cold until ngspice stopped (row N10). The start-up and the amplifier's bias were redrawn from a study on copies of the startup deck (Bandgap reference, section Start-up and settling). These are the cases that the study found, each run on the schematic as built; they have had no independent review (pending ``nemap:review_schematic_changes``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - While ST was high a PMOS of 0.3/2 um (MS9) held the first stage's output at VDD. When the start-up let go, the mirror ran at full current and the loop had to slew that node back through the Miller capacitor, so VREF overshot to about 1.1 V on the 10 us ramp. At slow_cold the same overshoot drove the core off again, a cycle of about 20 us that did not end at 1.08 V on a netlist copy with MPH on PG.
     - settling, startup
     - MS9 is 0.15/40 um, too weak to hold the node against the working amplifier. Without it the core stayed at a VREF of 43 to 63 mV at tt and slow_cold on copies, so it stays.
     - The startup bench in ``signoff run signoff/bandgap.toml``: every run started, and the overshoot on the 10 us ramp is at most 0.64 V (Bandgap reference, section Start-up and settling).
   * - S2
     - The cascode gate's bias took a copy of the tail bias (MNB0 on NB) and had its own start-up pull-down (MS10). When the start-up let go, NB was still low, so VCG jumped to 0.87 to 0.90 V at fast_hot (0.80 V in the working point) and the cascodes held the core to a third of its current for about 15 us. On the 1 ms ramp at slow_cold the jump made the start-up take hold again, many times.
     - settling, startup
     - VCG comes from MPB into a resistor (RB, 1.3 Mohm of rppd), so it is set as soon as VDD rises, and MS10 is gone.
     - Copies of the startup deck: VCG held 0.70 V through the start at fast_hot (RB at 1 Mohm). The headroom bench then found the output cascodes at 38.3 mV at fast_hot and code 1023, so RB is 1.3 Mohm (0.5/2500 um): 65.9 mV at least over 36 points (row L4).
   * - S3
     - MPH, an 80/20 um unit, hung its 1600 um2 of gate on PGF behind Rf's 1 Mohm, a pole of about 20 us. After every start the amplifier's bias and VH crept for tens of microseconds, and VREF with them (1 % at 60 us at tt).
     - settling
     - MPH is 10/2.5 um on PGF, with about the same current (VH 0.73 to 0.77 V at the three corners, against 0.74 to 0.80 V before).
     - Copies of the startup deck: the creep is gone.
   * - S4
     - The first stage's bias comes from the core, so while the core runs at a third of its current after the start-up lets go, the loop's bandwidth is a third of its own too, and at fast_hot VREF took 20 us to climb to its target.
     - settling
     - MS11 (0.15/10 um) feeds NB while ST is high, the tail is twice as wide (8/10 um) with a load twice as wide (48/12 um), so the first stage's balance is unchanged, and Cc and Rz were set again for the phase margin at -40 C (Cc 130 um, Rz 0.5/250 um).
     - The startup bench in ``signoff run signoff/bandgap.toml``: 40.8, 32.7 and 48.3 us at tt, slow_cold and fast_hot, and 46.8 to 50.5 us in fast_hot's samples. The loop bench: phase margin 57.2 degrees at least (Loop and offset results). The supply bench: 13.99 uA at fast_hot against 15.
   * - S5
     - On the 1 ms ramp at slow_cold the first stage has no headroom below a VDD of about 0.75 V, its output falls to its tail and the second stage pulls the mirror gate up. The start-up then takes hold and lets go. With MS11 at 0.15/4 um, 4 of 10 samples stopped on ngspice's step control at 0.73 ms.
     - startup_mismatch (simulation)
     - MS11 is 0.15/10 um. Hysteresis on ST (a second pull-up switched off by STB) was tried with the stronger MS11 and made three samples stop, so it was not taken.
     - The startup bench: all 30 samples started. On copies of the startup deck the start-up still took hold 5 to 9 times on the way up at slow_cold (samples 2 to 8 and the nominal run). Hysteresis with the adopted MS11 cut that to 2 to 4 but took the settling at fast_hot to 60.1 us (pending ``nemap:startup_hunting``).

The device set and the amplifier's share of the spread
------------------------------------------------------

The specification names thin-oxide MOS devices only, and the amplifier's sink and its bias diode were sg13_hv_nmos. At the same time the spread at fast_hot was 0.751 % sigma/mean against the plan's 0.70 %. These are the cases of that change, each run on the schematic as built or on netlist copies where the row says so. They have had no independent review (pending ``nemap:review_schematic_changes``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The second-stage sink MN7 (four of 20/8 um) and its bias diode MN10 were sg13_hv_nmos. With sg13_lv_nmos of the same sizes the sink's output conductance rises from 45 to 720 nS and the amplifier's gain falls to 66 to 71 dB, which costs 1.7 to 3 mV/V of line regulation through the loop (row L1).
     - device set, line_regulation
     - MN7 is four sg13_lv_nmos of 20/8 um under four cascodes of 20/8 um (MN8). The cascode gate comes from MP9 through two diodes in series, MN11 on MN10, both 20/8 um, so MN8 and MN11 run at the same current density and MN7's drain sits near MN10's. No sg13_hv device is left in build/spice/bandgap.spice.
     - The loop bench on the schematic (Loop and offset results, 27 December 2026): amplifier gain 77.4 to 93.2 dB over the three corners and the crossings from -40 to 120 C, and A - B moves by 1.9 to 10.1 uV from 1.08 to 1.32 V, against 7 to 17 uV with the thick-oxide sink on copies of the line deck. ff_wcs at 27 C misses the 10 uV by 0.11 uV, and two points at -40 C have no supply figure (pending ``nemap:loop_crossings``). The line bench in ``signoff run signoff/bandgap.toml`` gives 0.64 mV/V at worst (slow_cold, code 511).
   * - D2
     - At ff and 120 C the thin-oxide NMOS threshold is close to zero. MN10 carries its current at a VGS of 49 mV, under 1.5 times kT/q, and with cascodes of 20/1 um MN7's drain sat at 92 mV, so MN7 copied MN10 at a higher VDS with neither saturated. The supply at 1.32 V and fast_hot rose from 14.13 to 14.63 uA, the systematic A - B offset there went from +0.071 to -0.144 mV, and the TC after trim at fast_hot from 1.58 to 8.24 ppm/C (tc bench on that netlist).
     - supply_current, tc_trimmed_stretch, line_regulation
     - Cascodes and MN11 of 20/8 um instead of 20/1 um: MN7's drain sits at 68 mV, 19 mV above MN10's, the offset at fast_hot is -0.055 mV, the supply 14.41 uA at 1.32 V, and the tc bench gave 4.27 ppm/C at fast_hot on that netlist. With both at 20/4 um the figures were 76 mV, -0.089 mV and 14.49 uA. Three other trials were not adopted: MN11 alone at 20/4 and 20/8 um (MN7's drain at 105 and 117 mV, supply 14.70 and 14.75 uA); MN7 and MN10 at 2/8 um (a state with VREF at 0.155 V at slow_cold in the operating-point sweep, not looked into); and a low-voltage cascode mirror, with MN10's gate above a cascode of its own and the cascode gate from a separate 1/20 um diode (MN7's drain at 196 mV, but the offset at -0.260 mV and the supply at 15.02 uA). MN7 and MN10 are still not saturated at fast_hot (pending ``nemap:sink_saturation``).
     - ``tclsh benches/op_points.tcl`` on the schematic and on netlist copies (Bandgap reference, section Operating point); the tc bench (``signoff sim`` on each netlist, fast_hot).
   * - D3
     - The closed NMOS of R2's ladder pass 5.28 nA of gate current into the tap at fast_hot and 120 C, and R4's 1.22 nA, against about 1 nA (row L2). The gate current goes with the gate's area, and the closed gate's resistance with its length over its width.
     - tc_trimmed
     - Not fixed. Every ladder NMOS at 10/0.3, 20/0.13 and 8/0.13 um (`tclsh benches/ladder.tcl -nmos W/L`): R2's gate current fell to 2.70, 1.01 and 0.46 nA, but R2's closed gates rose to 0.69, 0.93 and 2.37 % of the trimmed resistor and their change with temperature to -0.23, -0.72 and -1.83 %, against 0.34 and -0.10 % with 20/0.3 um. The short devices conduct worse than the 0.3 um ones, because their threshold is higher. No trial was adopted, so the line and tc benches were not run on them.
     - The ladder bench (pending ``nemap:ladder_bench``).
   * - D4
     - The spread at fast_hot was 0.751 % against the plan's 0.70 %. The budget by group at fast_hot (``tclsh benches/spread_budget.tcl`` on the schematic before this change) gave the HBTs 3.481 mV, the amplifier 1.884 mV, the resistors 1.321 mV, the mirrors 0.751 mV and the gates 0.019 mV of 4.250 mV, so the HBTs alone take 0.615 % and leave 0.334 % for the rest. The cascoded lv sink took the spread to 0.773 %.
     - untrimmed_spread (plan's target)
     - The input pair is 120/12 um and the load 96/12 um, twice the area, with sixteen second-stage devices to keep the current densities, and R1 and R3 are 1 um wide (1/319.57 and 1/833.47 um). The larger amplifier lowered the phase margin at fast_hot and -40 C from 57.1 to 38.3 degrees, so Cc is 150 um and Rz 0.5/200 um (Loop and offset results).
     - The spread bench in ``signoff run signoff/bandgap.toml`` (work tree, 27 December 2026): 0.679 % at fast_hot, 0.573 % at tt and 0.516 % at slow_cold, and the budget by group at fast_hot gives the amplifier 1.353 mV and the resistors 0.616 mV (Bandgap reference, section Untrimmed spread). Trials on netlist copies at fast_hot (spread, then the least phase margin at -40 C): pair three times the area 0.729 % and 43.8 degrees; load three times 0.736 % and 40.5 degrees; both twice 0.705 % and 38.4 degrees; both three and four times 0.692 and 0.676 % with 27.1 and 19.0 degrees; R1 and R3 1 um wide alone 0.736 %. With Cc 150 um and Rz 0.5/200 um the margin is 58.4 degrees and settling at fast_hot 43.8 us; with Cc 170 um 67.8 degrees and 51.9 us.
