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
     - The arrays exist: npn_1to8_7x7 (49 Q1, 392 Q2) and npn_plain_7x7 (49 Q3) pass drc, lvs and the npn bench in ``signoff run signoff/primitives.toml``. The spread bench is not built yet (pending ``bandgap:spec:untrimmed_spread``, ``nemap:spread_budget``).
   * - F2
     - Ladders at the grounded end with NMOS switches leak about 150 kohm across the 512 LSB segment at ff and 120 C, so the TC is about 200 ppm/C. An NMOS at the R4 node cannot close at ss and -40 C.
     - blocks tc_trimmed
     - Every ladder sits at the node end with CMOS transmission gates, each PMOS in its own n-well tied to the node-side terminal.
     - Not built yet (pending ``nemap:ladder_bench``, ``nemap:trim_ladder``, ``bandgap:spec:tc_trimmed``).
   * - F3
     - Equal PTAT and CTAT halves give about +400 ppm/C at the mid code, and zero TC needs R2 22 to 25 % lower, beyond a 20 % trim.
     - blocks tc_trimmed
     - R2 is sized for zero TC at the mid code at tt, and its trim spans about 12 % each way.
     - Not built yet (pending ``bandgap:spec:tc_trimmed``, ``nemap:trimmed_spread_study``).
   * - F4
     - A bisection on R2 and a golden-section search on R4 take 51 to 53 sweeps against a bound of 48, only re-tilt the curve, and exit non-zero at a rail, which would make the R1 fault a crash.
     - blocks tc_trimmed and the R1 fault
     - A model of Vref(T) linear in 1/R2 and 1/R4 is fitted from three sweeps, its least box TC is found without simulation, checked with a sweep and refitted once. The bound is 16 sweeps by count, and a rail code is a valid result with status 0.
     - The search is built and its tests pass on synthetic Vref(T) tables (optimum inside, beyond each rail of each code, a flat curve, a bent core that the model cannot fit) through a stand-in simulator, and on a behavioural core in ngspice (tests/test_trim.tcl). It used 4 to 8 sweeps. The tc bench and the R1 fault are not built yet (pending ``bandgap:spec:tc_trimmed``, ``nemap:fault_r1_scaled``).
   * - F5
     - With the start-up device removed the core stays at 0 V. Judged against the run's own last point it reports started = 1 and a settling time of 0.
     - startup and settling rows, start-up fault
     - Started is 1 only inside a window of 0.63 to 0.77 V written in the deck at the end of the 1 ms ramp. Settling is measured against the same target, a missing crossing gives the run's length, and that measure is in may_fail.
     - The settling routine is built. Its target comes from the caller, a signal that ends outside the band reports the run's length, and a core that stays at 0 V is one of its tests (tests/test_measure.tcl). The startup bench and the fault are not built yet (pending ``bandgap:spec:startup``, ``bandgap:spec:settling``, ``nemap:fault_startup_removed``).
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
     - Not built yet (pending ``nemap:r4_mix_study``, ``bandgap:spec:tc_trimmed``).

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
     - Not built yet (pending ``bandgap:spec:startup_mismatch``, ``nemap:review_s1_startup``).
   * - S2
     - Settling judged against the window 0.63 to 0.77 V reports about 15 us for an output that enters the window at 15 us and creeps to its final value with a 40 us time constant, and a loop that rings by 5 % passes.
     - settling and startup rows
     - The final value comes from an operating point at the same corner and must lie in 0.63 to 0.77 V. The settling time is the last entry into 1 % of it that holds to the end of a run of at least 200 us.
     - The settling routine takes the last entry into 1 % that holds to the end and refuses a run shorter than the caller's minimum. Its tests include a slow creep, an entry into the window followed by a 40 us creep, and 5 % ringing (tests/test_measure.tcl). The startup bench is not built yet (pending ``bandgap:spec:settling``, ``nemap:review_s2_settling``).
   * - S3
     - Code 01 1111 1111 closes nine R2 gates. The NMOS drive follows VDD, so a trimmed part can reach about 3.3 mV/V while the mid code shows a tenth of that.
     - line_regulation row
     - The line bench sweeps VDD at R2 codes 0, 511, 512 and 1023 and reports each. The gate budget limits the change of the closed gates from 1.08 to 1.32 V to 0.05 % of the trimmed resistor.
     - Not built yet (pending ``bandgap:spec:line_regulation``, ``nemap:review_s3_line_codes``).

The fourth case (S4) claimed that a reset after alterparam draws the mismatch again, so that the sweeps of one trim search would come from different parts. It did not hold here. In ngspice 45 with the kit's mismatch libraries and a fixed seed, the run of benches/reset_study.sp (``signoff sim benches/reset_study.toml reset_study --corner tt --samples 4``, 25 December 2026) printed the same delta-Vbe after a plain reset and after an alterparam, reset and return, to the last printed digit (0.1 uV) in every sample, while the samples differed from each other (53.95 to 60.18 mV for the 1:8 tile). The trim search still returns to the mid codes after its other sweeps and fails when the first sweep does not come back within 1 uV. Its tests hold that with a stand-in simulator whose output moves by 0.24 uV (passes) and 0.26 uV (fails) at each reset. It has not run on the reference in ngspice yet (pending ``nemap:review_s4_mid_code``).

After the first arrays
----------------------

The first signed-off arrays ran no mismatch, and the resistor arrays had no row, so a strap in series with one group would have passed. Three rows were locked for this: npn_dvbe_mismatch (delta-Vbe of the reference array over 20 samples, at most 2 % sigma/mean), res_ratio_error (each extracted resistor array's group ratio against kit devices, 0.2 %) and res_ratio_mismatch (the R2a to R2b ratio over 20 samples, 0.2 % sigma/mean). Their benches are not built yet (pending ``primitives:spec:npn_dvbe_mismatch``, ``primitives:spec:res_ratio_error``, ``primitives:spec:res_ratio_mismatch``).
