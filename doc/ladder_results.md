# Trim ladder results

R2 and R4 of the reference each carry a 10-bit series trim. The trim is a ladder of ten rppd segments of 2^i LSB in series, bit 9 next to the node side, and each segment is bridged by a transmission gate. The NMOS of each gate is a thick-oxide sg13_hv_nmos of 40/0.45 um (four fingers) driven by the bit, and the PMOS an sg13_lv_pmos driven by its inverse, with its n-well tied to the segment's node-side terminal (20/0.3 um in R2's ladder, 60/0.3 um in R4's). A bit of 1 closes its gate and shorts its segment, so an ideal ladder is (1023 - code) LSB. Whatever the gates add on top of that, or lose with temperature and supply, shows up as an error of the trimmed resistor.

| ladder | subcircuit | LSB | trimmed resistor at mid code | placed |
|---|---|---|---|---|
| R2 | trim_ladder_r2 | 182.3 ohm | 761.3 kohm (R2a, R2b) | at a tap 65 % of the way down R2, so its node side sits at 0.35 of node A's voltage |
| R4 | trim_ladder_r4 | 195.5 ohm | 490.8 kohm (R4a, R4b) | at node A or B |

The first ladders had thin-oxide NMOS of 20/0.3 um. They met every limit below in R2, but each closed gate passed about 14 nA of gate current from the bit line into the ladder at fast_hot and 120 C (up to 140 nA for ten gates, 28 % of R2's current), which bent Vref(T) and the trim model. The thick-oxide gates pass none, at the cost of more on-resistance at slow_cold.

## Bias

The bench holds the node-side pin at the node voltage of the design simulation and sets the far pin so that the ladder carries the circuit's current. Between -40 and 120 C both are interpolated linearly.

| ladder | node-side pin at -40 C | at 120 C | current at -40 C | at 120 C |
|---|---|---|---|---|
| R2 | 0.233 V | 0.137 V | 0.87 uA, node side to far side | 0.51 uA |
| R4 | 0.665 V | 0.39 V | 0.08 uA, far side to node side | 0.08 uA |

## How the bench measures

benches/ladder.tcl writes one ngspice deck for each ladder, corner and temperature, holding codes 0, 512, 511 (01 1111 1111) and 1023 at the corner's VDD, and two more decks at 27 C for code 511 at 1.08 V and 1.32 V (one of them is the corner deck itself where the corner's VDD is 1.08 or 1.32 V). The decks load the kit's corner sections of cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib and cornerHBT.lib and run in their own folder under build/ladder with a .spiceinit that loads the four OSDI models and sets one thread. The bits are driven by sources at VDD or 0, and p and n by voltage sources.

For each code an operating point is first taken with both pins at the node voltage (the rest point). Then n is set from a first guess of (1023 - code) LSB plus 100 ohm a closed gate, and twice more from the resistance just found, so the current lands on the circuit's current to the four digits printed. The closed NMOS gates leak from the bit lines into the ladder, and at 120 C and 1.32 V this leak is a sizeable part of the current, so the two pins do not carry the same current. The resistance is therefore taken as (v(p) - v(n)) divided by the current at the pin that carries less of the leak at rest, less its rest current. We checked this against runs with the kit's gate current switched off (swigate = 0 in a scratch copy of the MOS parameters), at tt and fast_hot with the 20/0.3 gates and at fast_hot with 100/1 NMOS. The leak then vanished, and the resistances agreed with the bench's within 0.015 % of the trimmed resistor for the 20/0.3 gates and within 0.07 % for 100/1 NMOS at 120 C. The mean of the two pins, taken instead, was off by up to 0.30 % with the 20/0.3 gates.

| figure | definition | limit |
|---|---|---|
| closed gates | R at code 1023 in % of the trimmed resistor, the largest of the three temperatures | below 0.3 % |
| change with temperature | R at code 1023 at 120 C less R at -40 C, in % of the trimmed resistor | magnitude below 0.05 % |
| change with VDD | R at code 511 at 1.32 V less R at 1.08 V, at 27 C, in % of the trimmed resistor | magnitude below 0.05 % |
| code 0 error | R at code 0 less 1023 LSB, in LSB, the largest magnitude of the three temperatures | none |
| largest leak | current out of the ladder through both pins at rest, the largest magnitude over the corner's runs | none |

A figure outside its limit is printed as a miss. The bench exits non-zero only when ngspice fails, prints an error or a failed convergence step, or leaves a figure missing or garbled.

The results below come from this command, run with ngspice-45 on the design-time reference netlist that the study script wrote (50 decks):

## Results

Made by `PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk tclsh benches/ladder.tcl -run schematic` on build/spice/bandgap.spice, the netlist that `make netlists` writes from the schematics.

| ladder | corner | closed gates (% of trimmed R) | change -40 to 120 C (% of trimmed R) | change 1.08 to 1.32 V (% of trimmed R) | code 0 error (LSB) | largest leak (nA) |
|---|---|---|---|---|---|---|
| R2 | tt | 0.2519 ok | -0.0111 ok | -0.1079 miss | 19.1 | 0.5 |
| R2 | slow_cold | 0.9369 miss | -0.5141 miss | -0.1618 miss | 123.0 | 0.1 |
| R2 | fast_hot | 0.1646 ok | 0.0362 ok | -0.0746 miss | -110.5 | 2.3 |
| R2 | slow_mos_fast_passives | 0.9073 miss | -0.4942 miss | -0.1740 miss | -110.5 | 0.1 |
| R2 | fast_mos_slow_passives | 0.1668 ok | 0.0370 ok | -0.0708 miss | 122.9 | 2.3 |
| R2 | fast_hot_low_supply | 0.3030 miss | -0.0463 ok | -0.0746 miss | -110.5 | 1.4 |
| R4 | tt | 0.6734 miss | 0.3235 miss | -0.0570 miss | 18.8 | -1.3 |
| R4 | slow_cold | 1.7751 miss | 1.3400 miss | -0.0250 ok | 122.7 | -0.4 |
| R4 | fast_hot | 0.3552 miss | 0.0623 miss | -0.0783 miss | -110.5 | -4.3 |
| R4 | slow_mos_fast_passives | 1.7129 miss | 1.2856 miss | -0.0256 ok | -110.5 | -0.4 |
| R4 | fast_mos_slow_passives | 0.3610 miss | 0.0640 miss | -0.0786 miss | 122.7 | -4.3 |
| R4 | fast_hot_low_supply | 0.6183 miss | 0.3343 miss | -0.0783 miss | -110.5 | -4.3 |

Limits: closed gates below 0.3 %, change with temperature below 0.05 %, change with VDD below 0.05 % of the trimmed resistor.

    ladder: 9 of 36 figures within limits

R2's ladder meets the closed-gate limit at tt, fast_hot and fast_mos_slow_passives and misses it at the slow MOS corners (0.94 % at slow_cold), where the thick-oxide NMOS has 0.77 V of gate drive at -40 C. Its change with temperature misses there too (-0.51 %). Its change with VDD misses at every corner (-0.07 to -0.17 %), because the NMOS drive follows VDD.

R4's ladder misses almost everywhere. At node A the NMOS has only VDD less 0.55 to 0.67 V of gate drive and the PMOS only the node voltage, so at slow_cold and -40 C neither is well on (1.78 % closed, 1.34 % change with temperature).

The effect on the reference is far smaller than these percentages suggest, for two reasons. At the codes the search picks only some of the ten gates are closed, and R4 sets only the curvature current, about 5 % of the branch current, so 1 % of R4 moves Vref by about 0.05 %. The tc bench gives 0.55 to 4.20 ppm/C after trim at the three corners on the present schematic, whose ladders are the ones measured here (`signoff run signoff/bandgap.toml`, Bandgap reference, section Results). The misses stay on the pending list.

The code 0 error follows the rppd corner (-110 LSB at bcs, +123 LSB at wcs) and the rppd TC, and is reported but not judged.

### Resistance per code

| ladder | corner | T (C) | VDD (V) | code | R (ohm) | error (LSB) | error (% of trimmed R) | current (uA) | leak (nA) |
|---|---|---|---|---|---|---|---|---|---|
| R2 | tt | -40 | 1.20 | 0 | 184753.6 | -9.54 | -0.2285 | 0.8700 | 0.13 |
| R2 | tt | -40 | 1.20 | 512 | 92530.6 | -3.43 | -0.0821 | 0.8700 | 0.11 |
| R2 | tt | -40 | 1.20 | 511 | 93625.7 | 1.58 | 0.0378 | 0.8700 | -0.01 |
| R2 | tt | -40 | 1.20 | 1023 | 1917.9 | 10.52 | 0.2519 | 0.8700 | -0.02 |
| R2 | tt | 27 | 1.08 | 511 | 95139.7 | 9.89 | 0.2367 | 0.7192 | -0.01 |
| R2 | tt | 27 | 1.20 | 0 | 186492.1 | -0.00 | -0.0001 | 0.7193 | 0.25 |
| R2 | tt | 27 | 1.20 | 512 | 93363.3 | 1.14 | 0.0273 | 0.7193 | 0.22 |
| R2 | tt | 27 | 1.20 | 511 | 94606.4 | 6.96 | 0.1667 | 0.7192 | -0.00 |
| R2 | tt | 27 | 1.20 | 1023 | 1804.5 | 9.90 | 0.2370 | 0.7192 | -0.03 |
| R2 | tt | 27 | 1.32 | 511 | 94318.6 | 5.38 | 0.1289 | 0.7192 | 0.00 |
| R2 | tt | 120 | 1.20 | 0 | 189980.6 | 19.13 | 0.4581 | 0.5100 | 0.50 |
| R2 | tt | 120 | 1.20 | 512 | 95086.8 | 10.60 | 0.2537 | 0.5100 | 0.45 |
| R2 | tt | 120 | 1.20 | 511 | 96541.9 | 17.58 | 0.4209 | 0.5100 | 0.01 |
| R2 | tt | 120 | 1.20 | 1023 | 1833.0 | 10.06 | 0.2408 | 0.5100 | -0.05 |
| R2 | slow_cold | -40 | 1.08 | 0 | 203153.9 | 91.39 | 2.1885 | 0.8700 | 0.03 |
| R2 | slow_cold | -40 | 1.08 | 512 | 102520.9 | 51.37 | 1.2302 | 0.8700 | 0.02 |
| R2 | slow_cold | -40 | 1.08 | 511 | 104380.8 | 60.58 | 1.4506 | 0.8700 | -0.00 |
| R2 | slow_cold | -40 | 1.08 | 1023 | 7132.5 | 39.13 | 0.9369 | 0.8690 | -0.01 |
| R2 | slow_cold | 27 | 1.08 | 0 | 205070.3 | 101.91 | 2.4402 | 0.7193 | 0.05 |
| R2 | slow_cold | 27 | 1.08 | 512 | 102977.5 | 53.88 | 1.2902 | 0.7192 | 0.05 |
| R2 | slow_cold | 27 | 1.08 | 511 | 105056.9 | 64.29 | 1.5394 | 0.7192 | -0.00 |
| R2 | slow_cold | 27 | 1.08 | 1023 | 4360.8 | 23.92 | 0.5728 | 0.7192 | -0.01 |
| R2 | slow_cold | 27 | 1.32 | 511 | 103825.3 | 57.53 | 1.3776 | 0.7192 | 0.00 |
| R2 | slow_cold | 120 | 1.08 | 0 | 208917.4 | 123.01 | 2.9456 | 0.5100 | 0.10 |
| R2 | slow_cold | 120 | 1.08 | 512 | 104702.9 | 63.34 | 1.5168 | 0.5100 | 0.09 |
| R2 | slow_cold | 120 | 1.08 | 511 | 106899.5 | 74.39 | 1.7814 | 0.5100 | -0.00 |
| R2 | slow_cold | 120 | 1.08 | 1023 | 3219.0 | 17.66 | 0.4228 | 0.5100 | -0.02 |
| R2 | fast_hot | -40 | 1.32 | 0 | 166354.2 | -110.47 | -2.6453 | 0.8700 | 0.58 |
| R2 | fast_hot | -40 | 1.32 | 512 | 83250.5 | -54.33 | -1.3010 | 0.8700 | 0.51 |
| R2 | fast_hot | -40 | 1.32 | 511 | 83926.6 | -51.62 | -1.2362 | 0.8700 | -0.02 |
| R2 | fast_hot | -40 | 1.32 | 1023 | 977.2 | 5.36 | 0.1284 | 0.8700 | -0.09 |
| R2 | fast_hot | 27 | 1.08 | 511 | 85421.1 | -43.43 | -1.0399 | 0.7193 | -0.05 |
| R2 | fast_hot | 27 | 1.32 | 0 | 167915.8 | -101.90 | -2.4402 | 0.7192 | 1.11 |
| R2 | fast_hot | 27 | 1.32 | 512 | 84022.1 | -50.10 | -1.1997 | 0.7192 | 0.99 |
| R2 | fast_hot | 27 | 1.32 | 511 | 84853.3 | -46.54 | -1.1144 | 0.7193 | -0.00 |
| R2 | fast_hot | 27 | 1.32 | 1023 | 1079.7 | 5.92 | 0.1418 | 0.7192 | -0.13 |
| R2 | fast_hot | 120 | 1.32 | 0 | 171039.7 | -84.77 | -2.0299 | 0.5100 | 2.32 |
| R2 | fast_hot | 120 | 1.32 | 512 | 85584.6 | -41.53 | -0.9944 | 0.5100 | 2.07 |
| R2 | fast_hot | 120 | 1.32 | 511 | 86618.8 | -36.86 | -0.8825 | 0.5100 | 0.08 |
| R2 | fast_hot | 120 | 1.32 | 1023 | 1252.8 | 6.87 | 0.1646 | 0.5100 | -0.17 |
| R2 | slow_mos_fast_passives | -40 | 1.08 | 0 | 166352.2 | -110.48 | -2.6456 | 0.8700 | 0.03 |
| R2 | slow_mos_fast_passives | -40 | 1.08 | 512 | 84191.4 | -49.17 | -1.1775 | 0.8700 | 0.02 |
| R2 | slow_mos_fast_passives | -40 | 1.08 | 511 | 86172.2 | -39.31 | -0.9412 | 0.8700 | -0.00 |
| R2 | slow_mos_fast_passives | -40 | 1.08 | 1023 | 6906.9 | 37.89 | 0.9073 | 0.8692 | -0.01 |
| R2 | slow_mos_fast_passives | 27 | 1.08 | 0 | 167912.0 | -101.92 | -2.4407 | 0.7192 | 0.05 |
| R2 | slow_mos_fast_passives | 27 | 1.08 | 512 | 84472.1 | -47.63 | -1.1406 | 0.7193 | 0.05 |
| R2 | slow_mos_fast_passives | 27 | 1.08 | 511 | 86521.0 | -37.39 | -0.8954 | 0.7193 | -0.00 |
| R2 | slow_mos_fast_passives | 27 | 1.08 | 1023 | 4246.1 | 23.29 | 0.5577 | 0.7192 | -0.01 |
| R2 | slow_mos_fast_passives | 27 | 1.32 | 511 | 85196.3 | -44.66 | -1.0694 | 0.7193 | 0.00 |
| R2 | slow_mos_fast_passives | 120 | 1.08 | 0 | 171052.6 | -84.70 | -2.0281 | 0.5100 | 0.10 |
| R2 | slow_mos_fast_passives | 120 | 1.08 | 512 | 85843.6 | -40.11 | -0.9604 | 0.5100 | 0.09 |
| R2 | slow_mos_fast_passives | 120 | 1.08 | 511 | 87919.3 | -29.72 | -0.7117 | 0.5100 | -0.00 |
| R2 | slow_mos_fast_passives | 120 | 1.08 | 1023 | 3144.7 | 17.25 | 0.4131 | 0.5100 | -0.02 |
| R2 | fast_mos_slow_passives | -40 | 1.32 | 0 | 203156.9 | 91.41 | 2.1889 | 0.8700 | 0.58 |
| R2 | fast_mos_slow_passives | -40 | 1.32 | 512 | 101577.9 | 46.20 | 1.1063 | 0.8700 | 0.51 |
| R2 | fast_mos_slow_passives | -40 | 1.32 | 511 | 102381.8 | 49.61 | 1.1880 | 0.8700 | -0.02 |
| R2 | fast_mos_slow_passives | -40 | 1.32 | 1023 | 988.2 | 5.42 | 0.1298 | 0.8700 | -0.09 |
| R2 | fast_mos_slow_passives | 27 | 1.08 | 511 | 104033.6 | 58.67 | 1.4050 | 0.7192 | -0.05 |
| R2 | fast_mos_slow_passives | 27 | 1.32 | 0 | 205076.0 | 101.94 | 2.4410 | 0.7193 | 1.11 |
| R2 | fast_mos_slow_passives | 27 | 1.32 | 512 | 102527.3 | 51.41 | 1.2311 | 0.7193 | 0.99 |
| R2 | fast_mos_slow_passives | 27 | 1.32 | 511 | 103494.9 | 55.72 | 1.3342 | 0.7192 | -0.00 |
| R2 | fast_mos_slow_passives | 27 | 1.32 | 1023 | 1092.9 | 6.00 | 0.1436 | 0.7192 | -0.13 |
| R2 | fast_mos_slow_passives | 120 | 1.32 | 0 | 208889.9 | 122.86 | 2.9419 | 0.5100 | 2.32 |
| R2 | fast_mos_slow_passives | 120 | 1.32 | 512 | 104442.4 | 61.91 | 1.4826 | 0.5100 | 2.07 |
| R2 | fast_mos_slow_passives | 120 | 1.32 | 511 | 105611.0 | 67.33 | 1.6122 | 0.5100 | 0.08 |
| R2 | fast_mos_slow_passives | 120 | 1.32 | 1023 | 1270.1 | 6.97 | 0.1668 | 0.5100 | -0.17 |
| R2 | fast_hot_low_supply | -40 | 1.08 | 0 | 166353.6 | -110.47 | -2.6454 | 0.8700 | 0.36 |
| R2 | fast_hot_low_supply | -40 | 1.08 | 512 | 83422.6 | -53.39 | -1.2784 | 0.8700 | 0.31 |
| R2 | fast_hot_low_supply | -40 | 1.08 | 511 | 84583.1 | -48.02 | -1.1499 | 0.8700 | -0.05 |
| R2 | fast_hot_low_supply | -40 | 1.08 | 1023 | 2306.7 | 12.65 | 0.3030 | 0.8700 | -0.09 |
| R2 | fast_hot_low_supply | 27 | 1.08 | 0 | 167914.7 | -101.91 | -2.4403 | 0.7193 | 0.69 |
| R2 | fast_hot_low_supply | 27 | 1.08 | 512 | 84143.8 | -49.43 | -1.1837 | 0.7192 | 0.61 |
| R2 | fast_hot_low_supply | 27 | 1.08 | 511 | 85421.1 | -43.43 | -1.0399 | 0.7193 | -0.05 |
| R2 | fast_hot_low_supply | 27 | 1.08 | 1023 | 2032.3 | 11.15 | 0.2670 | 0.7192 | -0.13 |
| R2 | fast_hot_low_supply | 27 | 1.32 | 511 | 84853.3 | -46.54 | -1.1144 | 0.7193 | -0.00 |
| R2 | fast_hot_low_supply | 120 | 1.08 | 0 | 171037.6 | -84.78 | -2.0301 | 0.5100 | 1.44 |
| R2 | fast_hot_low_supply | 120 | 1.08 | 512 | 85674.2 | -41.04 | -0.9827 | 0.5100 | 1.28 |
| R2 | fast_hot_low_supply | 120 | 1.08 | 511 | 87125.4 | -34.08 | -0.8160 | 0.5100 | -0.01 |
| R2 | fast_hot_low_supply | 120 | 1.08 | 1023 | 1953.9 | 10.72 | 0.2567 | 0.5100 | -0.17 |
| R4 | tt | -40 | 1.20 | 0 | 198132.0 | -9.54 | -0.3799 | -0.0800 | 0.13 |
| R4 | tt | -40 | 1.20 | 512 | 99184.4 | -3.66 | -0.1459 | -0.0800 | -0.01 |
| R4 | tt | -40 | 1.20 | 511 | 100617.1 | 2.67 | 0.1062 | -0.0800 | -1.20 |
| R4 | tt | -40 | 1.20 | 1023 | 1717.5 | 8.79 | 0.3499 | -0.0800 | -1.35 |
| R4 | tt | 27 | 1.08 | 511 | 102599.8 | 12.81 | 0.5101 | -0.0800 | -0.87 |
| R4 | tt | 27 | 1.20 | 0 | 200000.7 | 0.02 | 0.0009 | -0.0800 | 0.32 |
| R4 | tt | 27 | 1.20 | 512 | 100263.2 | 1.86 | 0.0739 | -0.0800 | 0.19 |
| R4 | tt | 27 | 1.20 | 511 | 102581.7 | 12.71 | 0.5065 | -0.0800 | -0.86 |
| R4 | tt | 27 | 1.20 | 1023 | 2944.2 | 15.06 | 0.5999 | -0.0800 | -1.00 |
| R4 | tt | 27 | 1.32 | 511 | 102319.9 | 11.38 | 0.4531 | -0.0800 | -0.85 |
| R4 | tt | 120 | 1.20 | 0 | 203679.5 | 18.84 | 0.7504 | -0.0800 | 0.87 |
| R4 | tt | 120 | 1.20 | 512 | 102146.6 | 11.49 | 0.4576 | -0.0800 | 0.72 |
| R4 | tt | 120 | 1.20 | 511 | 104839.4 | 24.26 | 0.9665 | -0.0800 | -0.47 |
| R4 | tt | 120 | 1.20 | 1023 | 3305.1 | 16.91 | 0.6734 | -0.0800 | -0.62 |
| R4 | slow_cold | -40 | 1.08 | 0 | 217869.9 | 91.42 | 3.6417 | -0.0800 | 0.02 |
| R4 | slow_cold | -40 | 1.08 | 512 | 109069.8 | 46.90 | 1.8682 | -0.0800 | -0.02 |
| R4 | slow_cold | -40 | 1.08 | 511 | 110860.9 | 55.06 | 2.1933 | -0.0800 | -0.37 |
| R4 | slow_cold | -40 | 1.08 | 1023 | 2135.5 | 10.92 | 0.4351 | -0.0800 | -0.42 |
| R4 | slow_cold | 27 | 1.08 | 0 | 219929.0 | 101.96 | 4.0612 | -0.0800 | 0.06 |
| R4 | slow_cold | 27 | 1.08 | 512 | 110347.5 | 53.44 | 2.1286 | -0.0800 | 0.03 |
| R4 | slow_cold | 27 | 1.08 | 511 | 113461.0 | 68.36 | 2.7231 | -0.0800 | -0.24 |
| R4 | slow_cold | 27 | 1.08 | 1023 | 4077.0 | 20.85 | 0.8307 | -0.0800 | -0.27 |
| R4 | slow_cold | 27 | 1.32 | 511 | 113338.3 | 67.74 | 2.6981 | -0.0800 | -0.23 |
| R4 | slow_cold | 120 | 1.08 | 0 | 223976.5 | 122.66 | 4.8859 | -0.0800 | 0.17 |
| R4 | slow_cold | 120 | 1.08 | 512 | 113123.5 | 67.64 | 2.6942 | -0.0800 | 0.13 |
| R4 | slow_cold | 120 | 1.08 | 511 | 119269.5 | 98.07 | 3.9066 | -0.0800 | -0.13 |
| R4 | slow_cold | 120 | 1.08 | 1023 | 8712.0 | 44.56 | 1.7751 | -0.0800 | -0.16 |
| R4 | fast_hot | -40 | 1.32 | 0 | 178395.9 | -110.49 | -4.4011 | -0.0800 | 0.69 |
| R4 | fast_hot | -40 | 1.32 | 512 | 89315.6 | -54.14 | -2.1567 | -0.0800 | 0.19 |
| R4 | fast_hot | -40 | 1.32 | 511 | 90437.7 | -49.40 | -1.9679 | -0.0800 | -3.77 |
| R4 | fast_hot | -40 | 1.32 | 1023 | 1385.0 | 7.08 | 0.2822 | -0.0800 | -4.26 |
| R4 | fast_hot | 27 | 1.08 | 511 | 92011.1 | -41.35 | -1.6473 | -0.0800 | -3.11 |
| R4 | fast_hot | 27 | 1.32 | 0 | 180076.4 | -101.89 | -4.0587 | -0.0800 | 1.60 |
| R4 | fast_hot | 27 | 1.32 | 512 | 90179.0 | -49.73 | -1.9807 | -0.0800 | 1.09 |
| R4 | fast_hot | 27 | 1.32 | 511 | 91626.7 | -43.32 | -1.7256 | -0.0800 | -3.04 |
| R4 | fast_hot | 27 | 1.32 | 1023 | 1743.3 | 8.92 | 0.3552 | -0.0800 | -3.55 |
| R4 | fast_hot | 120 | 1.32 | 0 | 183392.3 | -84.93 | -3.3831 | -0.0800 | 4.22 |
| R4 | fast_hot | 120 | 1.32 | 512 | 91818.9 | -41.34 | -1.6466 | -0.0800 | 3.55 |
| R4 | fast_hot | 120 | 1.32 | 511 | 93252.9 | -35.00 | -1.3943 | -0.0800 | -1.80 |
| R4 | fast_hot | 120 | 1.32 | 1023 | 1690.9 | 8.65 | 0.3445 | -0.0800 | -2.47 |
| R4 | slow_mos_fast_passives | -40 | 1.08 | 0 | 178392.6 | -110.51 | -4.4018 | -0.0800 | 0.02 |
| R4 | slow_mos_fast_passives | -40 | 1.08 | 512 | 89405.8 | -53.68 | -2.1383 | -0.0800 | -0.02 |
| R4 | slow_mos_fast_passives | -40 | 1.08 | 511 | 91024.6 | -46.40 | -1.8483 | -0.0800 | -0.37 |
| R4 | slow_mos_fast_passives | -40 | 1.08 | 1023 | 2097.3 | 10.73 | 0.4273 | -0.0800 | -0.42 |
| R4 | slow_mos_fast_passives | 27 | 1.08 | 0 | 180069.1 | -101.93 | -4.0602 | -0.0800 | 0.06 |
| R4 | slow_mos_fast_passives | 27 | 1.08 | 512 | 90492.3 | -48.12 | -1.9169 | -0.0800 | 0.03 |
| R4 | slow_mos_fast_passives | 27 | 1.08 | 511 | 93395.0 | -34.28 | -1.3653 | -0.0800 | -0.24 |
| R4 | slow_mos_fast_passives | 27 | 1.08 | 1023 | 3974.1 | 20.33 | 0.8097 | -0.0800 | -0.27 |
| R4 | slow_mos_fast_passives | 27 | 1.32 | 511 | 93269.3 | -34.92 | -1.3909 | -0.0800 | -0.23 |
| R4 | slow_mos_fast_passives | 120 | 1.08 | 0 | 183387.0 | -84.96 | -3.3842 | -0.0800 | 0.17 |
| R4 | slow_mos_fast_passives | 120 | 1.08 | 512 | 92892.5 | -35.85 | -1.4279 | -0.0800 | 0.13 |
| R4 | slow_mos_fast_passives | 120 | 1.08 | 511 | 98676.7 | -7.26 | -0.2892 | -0.0800 | -0.13 |
| R4 | slow_mos_fast_passives | 120 | 1.08 | 1023 | 8407.1 | 43.00 | 1.7129 | -0.0800 | -0.16 |
| R4 | fast_mos_slow_passives | -40 | 1.32 | 0 | 217874.9 | 91.45 | 3.6427 | -0.0800 | 0.69 |
| R4 | fast_mos_slow_passives | -40 | 1.32 | 512 | 108980.1 | 46.44 | 1.8500 | -0.0800 | 0.19 |
| R4 | fast_mos_slow_passives | -40 | 1.32 | 511 | 110263.9 | 52.01 | 2.0717 | -0.0800 | -3.77 |
| R4 | fast_mos_slow_passives | -40 | 1.32 | 1023 | 1404.3 | 7.18 | 0.2861 | -0.0800 | -4.26 |
| R4 | fast_mos_slow_passives | 27 | 1.08 | 511 | 112043.9 | 61.11 | 2.4344 | -0.0800 | -3.11 |
| R4 | fast_mos_slow_passives | 27 | 1.32 | 0 | 219939.8 | 102.01 | 4.0634 | -0.0800 | 1.60 |
| R4 | fast_mos_slow_passives | 27 | 1.32 | 512 | 110034.6 | 51.84 | 2.0648 | -0.0800 | 1.09 |
| R4 | fast_mos_slow_passives | 27 | 1.32 | 511 | 111658.1 | 59.14 | 2.3558 | -0.0800 | -3.04 |
| R4 | fast_mos_slow_passives | 27 | 1.32 | 1023 | 1771.9 | 9.06 | 0.3610 | -0.0800 | -3.55 |
| R4 | fast_mos_slow_passives | 120 | 1.32 | 0 | 223984.1 | 122.70 | 4.8874 | -0.0800 | 4.22 |
| R4 | fast_mos_slow_passives | 120 | 1.32 | 512 | 112047.4 | 62.13 | 2.4749 | -0.0800 | 3.55 |
| R4 | fast_mos_slow_passives | 120 | 1.32 | 511 | 113637.3 | 69.26 | 2.7590 | -0.0800 | -1.80 |
| R4 | fast_mos_slow_passives | 120 | 1.32 | 1023 | 1718.5 | 8.79 | 0.3501 | -0.0800 | -2.47 |
| R4 | fast_hot_low_supply | -40 | 1.08 | 0 | 178394.6 | -110.50 | -4.4014 | -0.0800 | 0.37 |
| R4 | fast_hot_low_supply | -40 | 1.08 | 512 | 89310.1 | -54.17 | -2.1578 | -0.0800 | -0.10 |
| R4 | fast_hot_low_supply | -40 | 1.08 | 511 | 90443.2 | -49.37 | -1.9667 | -0.0800 | -3.80 |
| R4 | fast_hot_low_supply | -40 | 1.08 | 1023 | 1393.9 | 7.13 | 0.2840 | -0.0800 | -4.26 |
| R4 | fast_hot_low_supply | 27 | 1.08 | 0 | 180073.6 | -101.91 | -4.0593 | -0.0800 | 0.89 |
| R4 | fast_hot_low_supply | 27 | 1.08 | 512 | 90244.3 | -49.39 | -1.9674 | -0.0800 | 0.45 |
| R4 | fast_hot_low_supply | 27 | 1.08 | 511 | 92011.1 | -41.35 | -1.6473 | -0.0800 | -3.11 |
| R4 | fast_hot_low_supply | 27 | 1.08 | 1023 | 2244.2 | 11.48 | 0.4573 | -0.0800 | -3.55 |
| R4 | fast_hot_low_supply | 27 | 1.32 | 511 | 91626.7 | -43.32 | -1.7256 | -0.0800 | -3.04 |
| R4 | fast_hot_low_supply | 120 | 1.08 | 0 | 183385.4 | -84.97 | -3.3845 | -0.0800 | 2.45 |
| R4 | fast_hot_low_supply | 120 | 1.08 | 512 | 91999.6 | -40.41 | -1.6098 | -0.0800 | 1.96 |
| R4 | fast_hot_low_supply | 120 | 1.08 | 511 | 94394.9 | -29.16 | -1.1616 | -0.0800 | -1.98 |
| R4 | fast_hot_low_supply | 120 | 1.08 | 1023 | 3034.5 | 15.52 | 0.6183 | -0.0800 | -2.47 |

