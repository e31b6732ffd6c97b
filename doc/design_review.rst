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
     - The arrays exist: npn_1to8_7x7 (49 Q1, 392 Q2) and npn_plain_7x7 (49 Q3) pass drc, lvs and the npn bench in ``signoff run signoff/primitives.toml``. The spread bench in ``signoff run signoff/bandgap.toml`` (40 fixed-seed samples at each corner, schematic) gives sigma/mean 0.612 % at tt, 0.569 % at slow_cold and 0.702 % at fast_hot against 0.833 %. The fast_hot figure misses the 0.70 % target by 0.002 %. With one mismatch group at a time at fast_hot (``tclsh benches/spread_budget.tcl``) the HBTs give 4.31 mV, the amplifier 2.60 mV, the mirrors 1.74 mV and the resistors 1.50 mV sigma. The amplifier is above its 2.1 mV share, while the offset bench gives 0.210 mV sigma at tt. The design change waits for the mirror's redesign (pending ``nemap:spread_budget``).
   * - F2
     - Ladders at the grounded end with NMOS switches leak about 150 kohm across the 512 LSB segment at ff and 120 C, so the TC is about 200 ppm/C. An NMOS at the R4 node cannot close at ss and -40 C.
     - blocks tc_trimmed
     - Every ladder uses CMOS transmission gates, each PMOS in its own n-well tied to the node-side terminal. The schematic changed the fix in two ways (see the schematic's findings below): the NMOS is thick-oxide (sg13_hv_nmos 40/0.45 um), and R2's ladder sits at a tap at 0.35 of the node voltage, because at the node end neither device of a gate is well on at slow_cold and -40 C.
     - The ladder bench (``tclsh benches/ladder.tcl -run schematic``, six corners and crossings): R2's ladder 7 of 18 figures within the limits, R4's 2 of 18, both missing at the slow MOS corners (closed gates up to 0.94 % and 1.78 % of the trimmed resistor). The tc bench holds 20 ppm/C at all three corners all the same (0.55 to 4.20 ppm/C). The misses are pending (``nemap:ladder_bench``).
   * - F3
     - Equal PTAT and CTAT halves give about +400 ppm/C at the mid code, and zero TC needs R2 22 to 25 % lower, beyond a 20 % trim.
     - blocks tc_trimmed
     - R2 is sized for zero TC at the mid code at tt, and its trim spans about 12 % each way.
     - The tc bench in ``signoff run signoff/bandgap.toml`` found R2 codes 512 (tt), 472 (slow_cold) and 494 (fast_hot), clear of both rails. The study of the codes over 40 samples is not run yet (pending ``nemap:trimmed_spread_study``).
   * - F4
     - A bisection on R2 and a golden-section search on R4 take 51 to 53 sweeps against a bound of 48, only re-tilt the curve, and exit non-zero at a rail, which would make the R1 fault a crash.
     - blocks tc_trimmed and the R1 fault
     - A model of Vref(T) linear in 1/R2 and 1/R4 is fitted from three sweeps, its least box TC is found without simulation, checked with a sweep and refitted once. The bound is 16 sweeps by count, and a rail code is a valid result with status 0.
     - The search is built and its tests pass on synthetic Vref(T) tables (optimum inside, beyond each rail of each code, a flat curve, a bent core that the model cannot fit) through a stand-in simulator, and on a behavioural core in ngspice (tests/test_trim.tcl). It used 4 to 8 sweeps. On the schematic the tc bench used 8 sweeps a corner and the R1 fault ended at R2 code 0 with status 0 and 253 to 289 ppm/C, caught by tc_trimmed. The model missed its sweeps by 53 to 754 uV against its 20 uV tolerance, so the search returned the best swept pair (pending ``nemap:trim_model_accuracy``).
   * - F5
     - With the start-up device removed the core stays at 0 V. Judged against the run's own last point it reports started = 1 and a settling time of 0.
     - startup and settling rows, start-up fault
     - Started is 1 only inside a window of 0.63 to 0.77 V written in the deck at the end of the 1 ms ramp. Settling is measured against the same target, a missing crossing gives the run's length, and that measure is in may_fail.
     - The startup bench (xschem/tb_startup.sch) takes its target from the working point at the same corner, writes the window 0.63 to 0.77 V in the deck, and lists the crossing measures in may_fail. The settling routine reports the run's length for a signal that ends outside the band, and a core that stays at 0 V is one of its tests (tests/test_measure.tcl, tests/test_testbenches.tcl). In ``signoff run signoff/bandgap.toml`` on the schematic every core started at the three corners (settling 18.23, 14.53 and 22.09 us at tt, slow_cold and fast_hot), and with the start-up's pull-down removed (tests/faults/startup_removed.patch) the core stayed at 0 V and started was 0 at all three, so the fault fails the startup row.
   * - F6
     - Separate rppd bodies are legal from 0.18 to 0.36 um and from 0.82 um up, so a cut from 0.82 to 0.30 um passes the deck.
     - the spacing fault
     - The resistor array picks its marker style in one place, and the fault cuts to 0.60 um (separate markers, Sal.b and EXTB.b) or 0.15 um (shared markers, Gat.b).
     - Not built yet (pending ``nemap:fault_rppd_spacing``, ``nemap:resistor_array``).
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
     - The final value comes from an operating point at the same corner and must lie in 0.63 to 0.77 V. The settling time is the last entry into 1 % of it that holds to the end of a run of at least 200 us.
     - The settling routine takes the last entry into 1 % that holds to the end and refuses a run shorter than the caller's minimum. Its tests include a slow creep, an entry into the window followed by a 40 us creep, and 5 % ringing (tests/test_measure.tcl). The startup bench takes its target from the working point at the same corner and runs the 10 us ramp to 300 us with a minimum of 200 us. In ``signoff run signoff/bandgap.toml`` it gave 18.23, 14.53 and 22.09 us at tt, slow_cold and fast_hot against 50 us.
   * - S3
     - Code 01 1111 1111 closes nine R2 gates. The NMOS drive follows VDD, so a trimmed part can reach about 3.3 mV/V while the mid code shows a tenth of that.
     - line_regulation row
     - The line bench sweeps VDD at R2 codes 0, 511, 512 and 1023 and reports each. The gate budget limits the change of the closed gates from 1.08 to 1.32 V to 0.05 % of the trimmed resistor.
     - The line bench sweeps at the four codes. It misses at each, and mostly not because of the gates: at tt code 0, with every R2 gate open, it gives 5.2 mV/V, because the output mirror's VDS differs from the core's (finding N9). At code 1023 it gives 40.91, 24.47 and 67.03 mV/V at tt, slow_cold and fast_hot. The ladder bench's VDD figure still misses at the slow corners (pending ``nemap:ladder_bench``).

The fourth case (S4) claimed that a reset after alterparam draws the mismatch again, so that the sweeps of one trim search would come from different parts. It did not hold here. In ngspice 45 with the kit's mismatch libraries and a fixed seed, the run of benches/reset_study.sp (``signoff sim benches/reset_study.toml reset_study --corner tt --samples 4``, 25 December 2026) printed the same delta-Vbe after a plain reset and after an alterparam, reset and return, to the last printed digit (0.1 uV) in every sample, while the samples differed from each other (53.95 to 60.18 mV for the 1:8 tile). The trim search still returns to the mid codes after its other sweeps and fails when the first sweep does not come back within 1 uV. Its tests hold that with a stand-in simulator whose output moves by 0.24 uV (passes) and 0.26 uV (fails) at each reset. On the schematic, every run of the tc bench in ``signoff run signoff/bandgap.toml`` repeated the mid codes within 1 uV at all three corners.

After the first arrays
----------------------

The first signed-off arrays ran no mismatch, and the resistor arrays had no row, so a strap in series with one group would have passed. Three rows were locked for this: npn_dvbe_mismatch (delta-Vbe of the reference array over 20 samples, at most 2 % sigma/mean), res_ratio_error (each extracted resistor array's group ratio against kit devices, 0.2 %) and res_ratio_mismatch (the R2a to R2b ratio over 20 samples, 0.2 % sigma/mean). Their benches are not built yet (pending ``primitives:spec:npn_dvbe_mismatch``, ``primitives:spec:res_ratio_error``, ``primitives:spec:res_ratio_mismatch``).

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
     - The ladder NMOS is sg13_hv_nmos.
     - The ladder bench shows at most 2.3 nA of leak after the change (it was 140 nA).
   * - N4
     - With the node at 0.67 V at slow_cold and -40 C, a transmission gate at the node end has 0.41 V of NMOS drive and 0.67 V of PMOS drive, and the review's trial gate (NMOS 20/0.13 um, PMOS 80/0.13 um) measured 37 kohm there.
     - tc_trimmed
     - R2's ladder sits at a tap at 0.35 of the node voltage. R4's ladder has no such point and stays at the node, with a wider PMOS.
     - The ladder bench (R4 still misses its limits, pending ``nemap:ladder_bench``).
   * - N5
     - During start-up the amplifier drives the mirror gate up against the start-up device, and in the design study a strong start-up device with the amplifier fighting it held the core in a latched state.
     - start-up
     - While ST is high a PMOS holds the second stage off, and the start-up device is 0.5/2 um.
     - No transient has been run yet (pending ``nemap:review_s1_startup``).
   * - N6
     - The thin-oxide NMOS has an Early voltage of 3 to 12 V at these currents whatever its length (``tclsh benches/device_study.tcl``), so with a thin-oxide sink the amplifier's DC gain was 68.0 dB at slow_cold (loop bench on the first schematic), below the plan's 70 dB. With 1 pF of Miller capacitance the loop had no phase margin at any corner (-25 to -45 degrees): about 6 pF of mirror gates on the second stage's output put its pole near 10 kHz, and the core adds one near 400 kHz.
     - line_regulation, psrr, settling
     - The second stage's sink is two sg13_hv_nmos of 20/8 um with their own bias (MP9 into MN10), the second stage four PMOS of 8/4 um, and the Miller branch 6 pF in series with 155 kohm of rppd.
     - The loop bench (Loop and offset results): amplifier gain 84.3 to 88.6 dB and phase margin 67.1 to 77.1 degrees at the three corners from -40 to 120 C.
   * - N7
     - With the core off at fast_hot and 120 C, the start-up's eight NMOS of 1/2 um leak 171 nA out of ST with their gates at 6 mV, more than the 71 nA of the weak PMOS, so ST stays low and the core has a stable off state (VREF 0.8 mV).
     - startup
     - Four NMOS of 1/8 um (32 nA of leak there) against a PMOS of 0.15/40 um (144 nA), with the first mirror's NMOS also 1/8 um.
     - Single devices in ``tclsh benches/device_study.tcl`` at ff and 120 C, and the loop bench no longer finds the off state. The startup bench is not built yet (pending ``nemap:review_s1_startup``).
   * - N8
     - The leakage twin with all three terminals on node A made the operating point at 120 C fail to converge in most decks; ngspice named its internal nodes in its singular-matrix warnings.
     - every bench at 120 C
     - Base and emitter on VSS. One device then leaks 0.301 nA at 120 C and 0.4 V instead of 0.281 nA (``tclsh benches/device_study.tcl``); the twin was not re-centred for the 7 %.
     - The loop bench's operating points at 120 C; the tc bench after the change (Bandgap reference, section TC after trim).
   * - N9
     - VREF sits at 0.70 V and the core nodes at 0.38 to 0.66 V, so the output mirror (MP4) has less VDS than the core's (MP1, MP2), and at 1.08 V MP4 (5/20 um at about 0.3 V of overdrive) is close to the edge of saturation. Their output conductances differ by about 1 %/V, so VREF moves with VDD while node A does not: 5.20, 14.01, 12.92 and 40.91 mV/V at tt and R2 codes 0, 511, 512 and 1023, while node A moves by 10 uV. The higher the code, the higher VREF and the closer MP4 is to triode.
     - line_regulation, psrr
     - None adopted yet. Widening the mirror to 20/20 um and cascoding it (gates 0.12 V below the mirror gate) gave 1.8 to 3.6 mV/V at tt with 4 um cascodes and 1.1 to 5.9 mV/V with 12 um ones (``tclsh benches/line_study.tcl``), which still misses 2 mV/V, and the cascode leaves 0.13 V of headroom at slow_cold and code 1023.
     - The line bench in ``signoff run signoff/bandgap.toml`` (pending ``bandgap:spec:line_regulation``).
   * - N10
     - On the 1 ms supply ramp the start-up hunts near VDD = 0.59 V. It lets go once Q1 carries its share, the core cannot yet hold its current at that supply and falls back, and the start-up takes hold again, a cycle of a few microseconds. ngspice's step control then collapsed on the edges (time step 1e-18 s at 0.496 ms, at tt).
     - startup (simulation), and the supply current during a slow ramp
     - None in the circuit yet. The startup bench holds the time step to 250 ns, with which every run went through. Hysteresis on ST would end the hunting.
     - The startup bench (pending ``nemap:startup_hunting``).

