# Trim ladder results

R2 and R4 of the reference each carry a 10-bit series trim. The trim is a ladder of ten rppd segments of 2^i LSB in series, bit 9 next to the node side, and each segment is bridged by a CMOS transmission gate (NMOS 20/0.3 driven by the bit, PMOS 20/0.3 driven by its inverse, the PMOS n-well tied to the segment's node-side terminal). A bit of 1 closes its gate and shorts its segment, so an ideal ladder is (1023 - code) LSB. Whatever the gates add on top of that, or lose with temperature and supply, shows up as an error of the trimmed resistor.

| ladder | subcircuit | LSB | trimmed resistor at mid code | placed |
|---|---|---|---|---|
| R2 | lad2, trim_ladder_r2 in the schematics | 183.2 ohm | 781 kohm (R2a, R2b) | at the tap half way down R2 |
| R4 | lad4, trim_ladder_r4 in the schematics | 165.8 ohm | 424 kohm (R4a, R4b) | at node A or B |

The pins are p (node side), n (far side), vdd, vss and the ten bits.

## Bias

The bench holds p at the node voltage that the design simulation gave and sets n so that the ladder carries the circuit's current. Between -40 and 120 C both are interpolated linearly.

| ladder | p at -40 C | p at 27 C | p at 120 C | current at -40 C | current at 27 C | current at 120 C |
|---|---|---|---|---|---|---|
| R2 | 0.335 V | 0.2764 V | 0.195 V | 0.85 uA, p to n | 0.703 uA | 0.50 uA |
| R4 | 0.665 V | 0.5498 V | 0.39 V | 0.08 uA, n to p | 0.08 uA | 0.08 uA |

Note that R4's far pin sits only I R above node A, at most 15 mV at code 0. The 32 mV of the design simulation matches the drop across the whole of R4 (424 kohm at 0.08 uA is 34 mV), so the bench sets the current and not that voltage.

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

    PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk tclsh benches/ladder.tcl -netlist /work/briefs/bandgap_ref.sp \
        -cell_r2 lad2 -cell_r4 lad4 -run reference > build/ladder/reference.md

Without options the bench reads build/spice/bandgap.spice, the netlist of the xschem schematics, with trim_ladder_r2 and trim_ladder_r4. Pins are matched by name, and the ten bit pins may be named as t3 or as a bus bit such as TRIM[3]. A run with the defaults (`tclsh benches/ladder.tcl -run schematic`) on that netlist, as it stood when these results were taken, ended on the same line as the run below, with every figure within 0.0001 % and 0.2 LSB of it.

## Results

| ladder | corner | closed gates (% of trimmed R) | change -40 to 120 C (% of trimmed R) | change 1.08 to 1.32 V (% of trimmed R) | code 0 error (LSB) | largest leak (nA) |
|---|---|---|---|---|---|---|
| R2 | tt | 0.1035 ok | 0.0292 ok | -0.0199 ok | -21.4 | 18.5 |
| R2 | slow_cold | 0.1306 ok | 0.0171 ok | -0.0242 ok | 108.1 | 3.0 |
| R2 | fast_hot | 0.0893 ok | 0.0306 ok | -0.0162 ok | -121.1 | 139.7 |
| R2 | slow_mos_fast_passives | 0.1290 ok | 0.0168 ok | -0.0251 ok | -121.1 | 3.0 |
| R2 | fast_mos_slow_passives | 0.0901 ok | 0.0311 ok | -0.0155 ok | 88.8 | 139.7 |
| R2 | fast_hot_low_supply | 0.1118 ok | 0.0261 ok | -0.0162 ok | -121.1 | 46.4 |
| R4 | tt | 0.3993 miss | -0.1501 miss | -0.2132 miss | -21.5 | 5.3 |
| R4 | slow_cold | 1.3634 miss | -0.9987 miss | -0.3415 miss | 109.4 | 0.5 |
| R4 | fast_hot | 0.1946 ok | 0.0024 ok | -0.1400 miss | -121.2 | 46.9 |
| R4 | slow_mos_fast_passives | 1.3208 miss | -0.9620 miss | -0.3274 miss | -121.2 | 0.5 |
| R4 | fast_mos_slow_passives | 0.1967 ok | 0.0026 ok | -0.1445 miss | 109.4 | 46.9 |
| R4 | fast_hot_low_supply | 0.5464 miss | -0.2727 miss | -0.1400 miss | -121.2 | 9.2 |

Limits: closed gates below 0.3 %, change with temperature below 0.05 %, change with VDD below 0.05 % of the trimmed resistor.

    ladder: 22 of 36 figures within limits

R2's ladder meets every limit at every corner. Its ten closed gates are 458 ohm (fast_hot, -40 C) to 1020 ohm (slow_cold, 120 C), or 46 to 102 ohm a gate, close to what the quick study gave.

R4's ladder meets 4 of its 18 figures. The closed gates miss at tt (1693 ohm, 0.40 %, at -40 C) and wherever the MOS are slow or VDD is 1.08 V. The worst is slow_cold at -40 C with 5781 ohm (1.36 %), which is about 0.58 kohm a gate and not the tens of kohm a gate that the quick study expected. The same gates lose about 1 % of R4 from -40 to 120 C at slow_cold and slow_mos_fast_passives. The change with VDD misses at every corner (-0.14 to -0.34 %). At node A the NMOS gate drive is only VDD less 0.55 V at 27 C, and it follows VDD.

The leak is a circuit effect that no limit here covers. The ladder of R2 pushes up to 140 nA into its tap at fast_hot and 120 C with all gates closed, which is 28 % of the 0.5 uA in R2. The ladder of R4 pushes up to 47 nA into node A or B, against the 0.08 uA in R4. The current comes from the bit lines through the gate oxide of the closed NMOS (it vanished with the gate current switched off), and it enters the core at those nodes.

The code 0 error follows the rppd corner (-121 LSB at bcs, +78 to +109 LSB at wcs) and the rppd TC (-21 LSB at -40 C to +2 LSB at 120 C at tt). Note that at tt and 27 C both ladders are 12 LSB short at code 0. One 512 LSB segment of lad2 (w=1u, l=360.5447u) gives 92.70 kohm in the kit's model against 512 LSB = 93.80 kohm, so the segment lengths of the reference netlist are about 1.2 % short.

### Resistance per code

The current is positive from p to n, and the leak is positive out of the ladder. The error in % is of the trimmed resistor.

| ladder | corner | T (C) | VDD (V) | code | R (ohm) | error (LSB) | error (% of trimmed R) | current (uA) | leak (nA) |
|---|---|---|---|---|---|---|---|---|---|
| R2 | tt | -40 | 1.20 | 0 | 183500.6 | -21.36 | -0.5010 | 0.8500 | 0.10 |
| R2 | tt | -40 | 1.20 | 512 | 91744.0 | -10.21 | -0.2396 | 0.8500 | 0.37 |
| R2 | tt | -40 | 1.20 | 511 | 92264.3 | -8.37 | -0.1964 | 0.8500 | 2.50 |
| R2 | tt | -40 | 1.20 | 1023 | 579.9 | 3.17 | 0.0743 | 0.8500 | 2.77 |
| R2 | tt | 27 | 1.08 | 511 | 93328.6 | -2.56 | -0.0602 | 0.7034 | 2.76 |
| R2 | tt | 27 | 1.20 | 0 | 185225.8 | -11.94 | -0.2801 | 0.7034 | 0.20 |
| R2 | tt | 27 | 1.20 | 512 | 92592.7 | -5.58 | -0.1309 | 0.7034 | 0.84 |
| R2 | tt | 27 | 1.20 | 511 | 93234.2 | -3.08 | -0.0722 | 0.7034 | 5.93 |
| R2 | tt | 27 | 1.20 | 1023 | 657.3 | 3.59 | 0.0842 | 0.7034 | 6.57 |
| R2 | tt | 27 | 1.32 | 511 | 93172.8 | -3.41 | -0.0801 | 0.7034 | 11.91 |
| R2 | tt | 120 | 1.20 | 0 | 187795.8 | 2.09 | 0.0489 | 0.5000 | 0.40 |
| R2 | tt | 120 | 1.20 | 512 | 94189.4 | 3.13 | 0.0735 | 0.5000 | 2.21 |
| R2 | tt | 120 | 1.20 | 511 | 94687.2 | 4.85 | 0.1138 | 0.5000 | 16.71 |
| R2 | tt | 120 | 1.20 | 1023 | 808.2 | 4.41 | 0.1035 | 0.5000 | 18.53 |
| R2 | slow_cold | -40 | 1.08 | 0 | 201775.7 | 78.40 | 1.8389 | 0.8500 | 0.02 |
| R2 | slow_cold | -40 | 1.08 | 512 | 100880.9 | 39.66 | 0.9303 | 0.8500 | 0.05 |
| R2 | slow_cold | -40 | 1.08 | 511 | 101597.1 | 42.57 | 0.9986 | 0.8500 | 0.27 |
| R2 | slow_cold | -40 | 1.08 | 1023 | 885.9 | 4.84 | 0.1134 | 0.8500 | 0.30 |
| R2 | slow_cold | 27 | 1.08 | 0 | 203678.5 | 88.78 | 2.0826 | 0.7034 | 0.04 |
| R2 | slow_cold | 27 | 1.08 | 512 | 101811.7 | 44.74 | 1.0495 | 0.7034 | 0.11 |
| R2 | slow_cold | 27 | 1.08 | 511 | 102645.4 | 48.29 | 1.1328 | 0.7034 | 0.66 |
| R2 | slow_cold | 27 | 1.08 | 1023 | 899.4 | 4.91 | 0.1152 | 0.7034 | 0.73 |
| R2 | slow_cold | 27 | 1.32 | 511 | 102456.7 | 47.26 | 1.1086 | 0.7034 | 2.96 |
| R2 | slow_cold | 120 | 1.08 | 0 | 207213.9 | 108.08 | 2.5353 | 0.5000 | 0.05 |
| R2 | slow_cold | 120 | 1.08 | 512 | 103672.6 | 54.90 | 1.2878 | 0.5000 | 0.26 |
| R2 | slow_cold | 120 | 1.08 | 511 | 104599.0 | 58.96 | 1.3829 | 0.5000 | 1.90 |
| R2 | slow_cold | 120 | 1.08 | 1023 | 1019.7 | 5.57 | 0.1306 | 0.5000 | 2.11 |
| R2 | fast_hot | -40 | 1.32 | 0 | 165226.4 | -121.11 | -2.8409 | 0.8500 | 0.46 |
| R2 | fast_hot | -40 | 1.32 | 512 | 82625.7 | -59.99 | -1.4071 | 0.8500 | 2.63 |
| R2 | fast_hot | -40 | 1.32 | 511 | 83021.7 | -58.82 | -1.3799 | 0.8500 | 19.97 |
| R2 | fast_hot | -40 | 1.32 | 1023 | 457.8 | 2.50 | 0.0586 | 0.8500 | 22.14 |
| R2 | fast_hot | 27 | 1.08 | 511 | 84029.4 | -53.32 | -1.2508 | 0.7034 | 11.17 |
| R2 | fast_hot | 27 | 1.32 | 0 | 166773.6 | -112.66 | -2.6428 | 0.7034 | 0.93 |
| R2 | fast_hot | 27 | 1.32 | 512 | 83383.9 | -55.85 | -1.3100 | 0.7034 | 5.98 |
| R2 | fast_hot | 27 | 1.32 | 511 | 83902.9 | -54.01 | -1.2670 | 0.7034 | 46.35 |
| R2 | fast_hot | 27 | 1.32 | 1023 | 546.9 | 2.99 | 0.0700 | 0.7034 | 51.40 |
| R2 | fast_hot | 120 | 1.32 | 0 | 167790.8 | -107.11 | -2.5125 | 0.5000 | 2.00 |
| R2 | fast_hot | 120 | 1.32 | 512 | 84602.2 | -49.20 | -1.1540 | 0.5000 | 15.78 |
| R2 | fast_hot | 120 | 1.32 | 511 | 84503.3 | -50.74 | -1.1902 | 0.5000 | 125.93 |
| R2 | fast_hot | 120 | 1.32 | 1023 | 697.2 | 3.81 | 0.0893 | 0.5000 | 139.71 |
| R2 | slow_mos_fast_passives | -40 | 1.08 | 0 | 165224.5 | -121.12 | -2.8411 | 0.8500 | 0.02 |
| R2 | slow_mos_fast_passives | -40 | 1.08 | 512 | 82678.2 | -59.70 | -1.4004 | 0.8500 | 0.05 |
| R2 | slow_mos_fast_passives | -40 | 1.08 | 511 | 83269.0 | -57.48 | -1.3482 | 0.8500 | 0.27 |
| R2 | slow_mos_fast_passives | -40 | 1.08 | 1023 | 876.8 | 4.79 | 0.1123 | 0.8500 | 0.30 |
| R2 | slow_mos_fast_passives | 27 | 1.08 | 0 | 166773.4 | -112.67 | -2.6428 | 0.7034 | 0.04 |
| R2 | slow_mos_fast_passives | 27 | 1.08 | 512 | 83432.8 | -55.58 | -1.3038 | 0.7034 | 0.11 |
| R2 | slow_mos_fast_passives | 27 | 1.08 | 511 | 84130.5 | -52.77 | -1.2379 | 0.7034 | 0.66 |
| R2 | slow_mos_fast_passives | 27 | 1.08 | 1023 | 889.9 | 4.86 | 0.1139 | 0.7034 | 0.73 |
| R2 | slow_mos_fast_passives | 27 | 1.32 | 511 | 83934.3 | -53.84 | -1.2630 | 0.7034 | 2.96 |
| R2 | slow_mos_fast_passives | 120 | 1.08 | 0 | 169746.1 | -96.44 | -2.2622 | 0.5000 | 0.05 |
| R2 | slow_mos_fast_passives | 120 | 1.08 | 512 | 84957.0 | -47.26 | -1.1086 | 0.5000 | 0.26 |
| R2 | slow_mos_fast_passives | 120 | 1.08 | 511 | 85782.7 | -43.75 | -1.0263 | 0.5000 | 1.90 |
| R2 | slow_mos_fast_passives | 120 | 1.08 | 1023 | 1007.7 | 5.50 | 0.1290 | 0.5000 | 2.11 |
| R2 | fast_mos_slow_passives | -40 | 1.32 | 0 | 201778.5 | 78.41 | 1.8393 | 0.8500 | 0.46 |
| R2 | fast_mos_slow_passives | -40 | 1.32 | 512 | 100825.9 | 39.36 | 0.9233 | 0.8500 | 2.63 |
| R2 | fast_mos_slow_passives | -40 | 1.32 | 511 | 101366.8 | 41.31 | 0.9691 | 0.8500 | 19.97 |
| R2 | fast_mos_slow_passives | -40 | 1.32 | 1023 | 460.6 | 2.51 | 0.0590 | 0.8500 | 22.14 |
| R2 | fast_mos_slow_passives | 27 | 1.08 | 511 | 102548.4 | 47.76 | 1.1204 | 0.7034 | 11.17 |
| R2 | fast_mos_slow_passives | 27 | 1.32 | 0 | 203675.1 | 88.76 | 2.0821 | 0.7034 | 0.93 |
| R2 | fast_mos_slow_passives | 27 | 1.32 | 512 | 101757.9 | 44.45 | 1.0426 | 0.7034 | 5.98 |
| R2 | fast_mos_slow_passives | 27 | 1.32 | 511 | 102427.1 | 47.10 | 1.1048 | 0.7034 | 46.35 |
| R2 | fast_mos_slow_passives | 27 | 1.32 | 1023 | 550.9 | 3.01 | 0.0705 | 0.7034 | 51.40 |
| R2 | fast_mos_slow_passives | 120 | 1.32 | 0 | 203522.9 | 87.93 | 2.0626 | 0.5000 | 2.00 |
| R2 | fast_mos_slow_passives | 120 | 1.32 | 512 | 103111.4 | 51.84 | 1.2159 | 0.5000 | 15.78 |
| R2 | fast_mos_slow_passives | 120 | 1.32 | 511 | 102562.6 | 47.84 | 1.1222 | 0.5000 | 125.93 |
| R2 | fast_mos_slow_passives | 120 | 1.32 | 1023 | 703.5 | 3.84 | 0.0901 | 0.5000 | 139.71 |
| R2 | fast_hot_low_supply | -40 | 1.08 | 0 | 165225.9 | -121.11 | -2.8409 | 0.8500 | 0.27 |
| R2 | fast_hot_low_supply | -40 | 1.08 | 512 | 82650.7 | -59.85 | -1.4039 | 0.8500 | 0.74 |
| R2 | fast_hot_low_supply | -40 | 1.08 | 511 | 83153.8 | -58.10 | -1.3629 | 0.8500 | 4.55 |
| R2 | fast_hot_low_supply | -40 | 1.08 | 1023 | 668.9 | 3.65 | 0.0856 | 0.8500 | 5.03 |
| R2 | fast_hot_low_supply | 27 | 1.08 | 0 | 166772.5 | -112.67 | -2.6429 | 0.7034 | 0.55 |
| R2 | fast_hot_low_supply | 27 | 1.08 | 512 | 83407.6 | -55.72 | -1.3070 | 0.7034 | 1.73 |
| R2 | fast_hot_low_supply | 27 | 1.08 | 511 | 84029.4 | -53.32 | -1.2508 | 0.7034 | 11.17 |
| R2 | fast_hot_low_supply | 27 | 1.08 | 1023 | 731.7 | 3.99 | 0.0937 | 0.7034 | 12.35 |
| R2 | fast_hot_low_supply | 27 | 1.32 | 511 | 83902.9 | -54.01 | -1.2670 | 0.7034 | 46.35 |
| R2 | fast_hot_low_supply | 120 | 1.08 | 0 | 167788.5 | -107.12 | -2.5128 | 0.5000 | 1.21 |
| R2 | fast_hot_low_supply | 120 | 1.08 | 512 | 84628.2 | -49.06 | -1.1507 | 0.5000 | 4.72 |
| R2 | fast_hot_low_supply | 120 | 1.08 | 511 | 84629.7 | -50.05 | -1.1740 | 0.5000 | 32.81 |
| R2 | fast_hot_low_supply | 120 | 1.08 | 1023 | 873.1 | 4.77 | 0.1118 | 0.5000 | 36.32 |
| R4 | tt | -40 | 1.20 | 0 | 166049.3 | -21.50 | -0.8406 | -0.0800 | 0.02 |
| R4 | tt | -40 | 1.20 | 512 | 83166.5 | -9.39 | -0.3673 | -0.0800 | -0.00 |
| R4 | tt | -40 | 1.20 | 511 | 84621.0 | -1.62 | -0.0634 | -0.0800 | -0.18 |
| R4 | tt | -40 | 1.20 | 1023 | 1692.9 | 10.21 | 0.3993 | -0.0800 | -0.20 |
| R4 | tt | 27 | 1.08 | 511 | 85563.3 | 4.06 | 0.1589 | -0.0800 | 0.05 |
| R4 | tt | 27 | 1.20 | 0 | 167606.4 | -12.10 | -0.4734 | -0.0800 | 0.08 |
| R4 | tt | 27 | 1.20 | 512 | 83858.1 | -5.22 | -0.2042 | -0.0800 | 0.14 |
| R4 | tt | 27 | 1.20 | 511 | 84944.5 | 0.33 | 0.0130 | -0.0800 | 0.65 |
| R4 | tt | 27 | 1.20 | 1023 | 1178.9 | 7.11 | 0.2781 | -0.0800 | 0.71 |
| R4 | tt | 27 | 1.32 | 511 | 84659.3 | -1.39 | -0.0543 | -0.0800 | 1.94 |
| R4 | tt | 120 | 1.20 | 0 | 170736.6 | 6.77 | 0.2649 | -0.0800 | 0.19 |
| R4 | tt | 120 | 1.20 | 512 | 85379.7 | 3.96 | 0.1547 | -0.0800 | 0.70 |
| R4 | tt | 120 | 1.20 | 511 | 86417.4 | 9.21 | 0.3603 | -0.0800 | 4.78 |
| R4 | tt | 120 | 1.20 | 1023 | 1056.3 | 6.37 | 0.2491 | -0.0800 | 5.29 |
| R4 | slow_cold | -40 | 1.08 | 0 | 182579.4 | 78.20 | 3.0580 | -0.0800 | 0.00 |
| R4 | slow_cold | -40 | 1.08 | 512 | 92005.0 | 43.92 | 1.7173 | -0.0800 | -0.01 |
| R4 | slow_cold | -40 | 1.08 | 511 | 96379.0 | 69.30 | 2.7098 | -0.0800 | -0.11 |
| R4 | slow_cold | -40 | 1.08 | 1023 | 5781.0 | 34.87 | 1.3634 | -0.0800 | -0.13 |
| R4 | slow_cold | 27 | 1.08 | 0 | 184296.4 | 88.56 | 3.4630 | -0.0800 | 0.01 |
| R4 | slow_cold | 27 | 1.08 | 512 | 92351.5 | 46.01 | 1.7990 | -0.0800 | 0.01 |
| R4 | slow_cold | 27 | 1.08 | 511 | 94618.7 | 58.68 | 2.2946 | -0.0800 | -0.00 |
| R4 | slow_cold | 27 | 1.08 | 1023 | 2583.1 | 15.58 | 0.6092 | -0.0800 | -0.00 |
| R4 | slow_cold | 27 | 1.32 | 511 | 93170.8 | 49.95 | 1.9531 | -0.0800 | 0.45 |
| R4 | slow_cold | 120 | 1.08 | 0 | 187745.5 | 109.36 | 4.2764 | -0.0800 | -0.02 |
| R4 | slow_cold | 120 | 1.08 | 512 | 93911.5 | 55.41 | 2.1669 | -0.0800 | 0.03 |
| R4 | slow_cold | 120 | 1.08 | 511 | 95404.9 | 63.42 | 2.4800 | -0.0800 | 0.39 |
| R4 | slow_cold | 120 | 1.08 | 1023 | 1546.6 | 9.33 | 0.3648 | -0.0800 | 0.43 |
| R4 | fast_hot | -40 | 1.32 | 0 | 149520.0 | -121.19 | -4.7390 | -0.0800 | 0.13 |
| R4 | fast_hot | -40 | 1.32 | 512 | 74826.0 | -59.70 | -2.3344 | -0.0800 | 0.25 |
| R4 | fast_hot | -40 | 1.32 | 511 | 75515.0 | -56.54 | -2.2110 | -0.0800 | 1.17 |
| R4 | fast_hot | -40 | 1.32 | 1023 | 814.6 | 4.91 | 0.1921 | -0.0800 | 1.29 |
| R4 | fast_hot | 27 | 1.08 | 511 | 76777.7 | -48.93 | -1.9132 | -0.0800 | 0.39 |
| R4 | fast_hot | 27 | 1.32 | 0 | 150917.8 | -112.76 | -4.4093 | -0.0800 | 0.42 |
| R4 | fast_hot | 27 | 1.32 | 512 | 75494.3 | -55.67 | -2.1768 | -0.0800 | 1.26 |
| R4 | fast_hot | 27 | 1.32 | 511 | 76184.2 | -52.51 | -2.0532 | -0.0800 | 7.99 |
| R4 | fast_hot | 27 | 1.32 | 1023 | 762.7 | 4.60 | 0.1799 | -0.0800 | 8.83 |
| R4 | fast_hot | 120 | 1.32 | 0 | 153729.3 | -95.80 | -3.7462 | -0.0800 | 1.22 |
| R4 | fast_hot | 120 | 1.32 | 512 | 76872.7 | -47.35 | -1.8517 | -0.0800 | 5.78 |
| R4 | fast_hot | 120 | 1.32 | 511 | 77670.2 | -43.54 | -1.7027 | -0.0800 | 42.29 |
| R4 | fast_hot | 120 | 1.32 | 1023 | 825.0 | 4.98 | 0.1946 | -0.0800 | 46.85 |
| R4 | slow_mos_fast_passives | -40 | 1.08 | 0 | 149518.5 | -121.20 | -4.7394 | -0.0800 | 0.00 |
| R4 | slow_mos_fast_passives | -40 | 1.08 | 512 | 75543.3 | -55.37 | -2.1652 | -0.0800 | -0.01 |
| R4 | slow_mos_fast_passives | -40 | 1.08 | 511 | 79596.4 | -31.93 | -1.2484 | -0.0800 | -0.11 |
| R4 | slow_mos_fast_passives | -40 | 1.08 | 1023 | 5600.4 | 33.78 | 1.3208 | -0.0800 | -0.13 |
| R4 | slow_mos_fast_passives | 27 | 1.08 | 0 | 150915.2 | -112.78 | -4.4100 | -0.0800 | 0.01 |
| R4 | slow_mos_fast_passives | 27 | 1.08 | 512 | 75731.6 | -54.24 | -2.1208 | -0.0800 | 0.01 |
| R4 | slow_mos_fast_passives | 27 | 1.08 | 511 | 77782.4 | -42.87 | -1.6762 | -0.0800 | -0.00 |
| R4 | slow_mos_fast_passives | 27 | 1.08 | 1023 | 2527.7 | 15.25 | 0.5962 | -0.0800 | -0.00 |
| R4 | slow_mos_fast_passives | 27 | 1.32 | 511 | 76394.0 | -51.24 | -2.0037 | -0.0800 | 0.45 |
| R4 | slow_mos_fast_passives | 120 | 1.08 | 0 | 153730.1 | -95.80 | -3.7461 | -0.0800 | -0.02 |
| R4 | slow_mos_fast_passives | 120 | 1.08 | 512 | 76974.4 | -46.74 | -1.8277 | -0.0800 | 0.03 |
| R4 | slow_mos_fast_passives | 120 | 1.08 | 511 | 78296.7 | -39.76 | -1.5549 | -0.0800 | 0.39 |
| R4 | slow_mos_fast_passives | 120 | 1.08 | 1023 | 1521.5 | 9.18 | 0.3589 | -0.0800 | 0.43 |
| R4 | fast_mos_slow_passives | -40 | 1.32 | 0 | 182581.6 | 78.22 | 3.0585 | -0.0800 | 0.13 |
| R4 | fast_mos_slow_passives | -40 | 1.32 | 512 | 91284.3 | 39.57 | 1.5473 | -0.0800 | 0.25 |
| R4 | fast_mos_slow_passives | -40 | 1.32 | 511 | 92127.1 | 43.65 | 1.7070 | -0.0800 | 1.17 |
| R4 | fast_mos_slow_passives | -40 | 1.32 | 1023 | 823.0 | 4.96 | 0.1941 | -0.0800 | 1.29 |
| R4 | fast_mos_slow_passives | 27 | 1.08 | 511 | 93567.8 | 52.34 | 2.0467 | -0.0800 | 0.39 |
| R4 | fast_mos_slow_passives | 27 | 1.32 | 0 | 184300.2 | 88.58 | 3.4639 | -0.0800 | 0.42 |
| R4 | fast_mos_slow_passives | 27 | 1.32 | 512 | 92110.5 | 44.55 | 1.7421 | -0.0800 | 1.26 |
| R4 | fast_mos_slow_passives | 27 | 1.32 | 511 | 92955.2 | 48.65 | 1.9023 | -0.0800 | 7.99 |
| R4 | fast_mos_slow_passives | 27 | 1.32 | 1023 | 770.4 | 4.65 | 0.1817 | -0.0800 | 8.83 |
| R4 | fast_mos_slow_passives | 120 | 1.32 | 0 | 187744.5 | 109.36 | 4.2762 | -0.0800 | 1.22 |
| R4 | fast_mos_slow_passives | 120 | 1.32 | 512 | 93802.1 | 54.75 | 2.1411 | -0.0800 | 5.78 |
| R4 | fast_mos_slow_passives | 120 | 1.32 | 511 | 94756.9 | 59.51 | 2.3272 | -0.0800 | 42.29 |
| R4 | fast_mos_slow_passives | 120 | 1.32 | 1023 | 833.9 | 5.03 | 0.1967 | -0.0800 | 46.85 |
| R4 | fast_hot_low_supply | -40 | 1.08 | 0 | 149519.6 | -121.19 | -4.7391 | -0.0800 | 0.02 |
| R4 | fast_hot_low_supply | -40 | 1.08 | 512 | 75021.0 | -58.52 | -2.2884 | -0.0800 | -0.10 |
| R4 | fast_hot_low_supply | -40 | 1.08 | 511 | 76868.5 | -48.38 | -1.8918 | -0.0800 | -1.04 |
| R4 | fast_hot_low_supply | -40 | 1.08 | 1023 | 2316.5 | 13.97 | 0.5464 | -0.0800 | -1.16 |
| R4 | fast_hot_low_supply | 27 | 1.08 | 0 | 150917.1 | -112.76 | -4.4095 | -0.0800 | 0.18 |
| R4 | fast_hot_low_supply | 27 | 1.08 | 512 | 75582.0 | -55.14 | -2.1561 | -0.0800 | 0.20 |
| R4 | fast_hot_low_supply | 27 | 1.08 | 511 | 76777.7 | -48.93 | -1.9132 | -0.0800 | 0.39 |
| R4 | fast_hot_low_supply | 27 | 1.08 | 1023 | 1418.6 | 8.56 | 0.3346 | -0.0800 | 0.42 |
| R4 | fast_hot_low_supply | 27 | 1.32 | 511 | 76184.2 | -52.51 | -2.0532 | -0.0800 | 7.99 |
| R4 | fast_hot_low_supply | 120 | 1.08 | 0 | 153727.7 | -95.81 | -3.7466 | -0.0800 | 0.63 |
| R4 | fast_hot_low_supply | 120 | 1.08 | 512 | 76917.2 | -47.08 | -1.8412 | -0.0800 | 1.48 |
| R4 | fast_hot_low_supply | 120 | 1.08 | 511 | 77967.6 | -41.75 | -1.6325 | -0.0800 | 8.33 |
| R4 | fast_hot_low_supply | 120 | 1.08 | 1023 | 1160.2 | 7.00 | 0.2736 | -0.0800 | 9.19 |

## Wider gates for R4

The same bench resizes the ten pass NMOS and PMOS of a ladder (`-nmos W/L -pmos W/L`, in um) and leaves the inverters as they are. R4's ladder was run with NMOS 60/1 and 100/1, each with PMOS 40/0.3:

    PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk tclsh benches/ladder.tcl -netlist /work/briefs/bandgap_ref.sp \
        -cell_r4 lad4 -ladders r4 -nmos 60/1 -pmos 40/0.3 -run r4_nmos60 > build/ladder/r4_nmos60.md
    PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk tclsh benches/ladder.tcl -netlist /work/briefs/bandgap_ref.sp \
        -cell_r4 lad4 -ladders r4 -nmos 100/1 -pmos 40/0.3 -run r4_nmos100 > build/ladder/r4_nmos100.md

They ended on `ladder: 4 of 18 figures within limits` and `ladder: 8 of 18 figures within limits`.

| corner | pass gates (NMOS, PMOS) | closed gates (%) | change -40 to 120 C (%) | change 1.08 to 1.32 V (%) | largest leak (nA) |
|---|---|---|---|---|---|
| tt | 20/0.3, 20/0.3 | 0.3993 miss | -0.1501 miss | -0.2132 miss | 5.3 |
| tt | 60/1, 40/0.3 | 0.2347 ok | 0.0031 ok | -0.1185 miss | 59.3 |
| tt | 100/1, 40/0.3 | 0.1431 ok | 0.0030 ok | -0.0721 miss | 100.4 |
| slow_cold | 20/0.3, 20/0.3 | 1.3634 miss | -0.9987 miss | -0.3415 miss | 0.5 |
| slow_cold | 60/1, 40/0.3 | 0.6670 miss | -0.3537 miss | -0.1633 miss | 6.1 |
| slow_cold | 100/1, 40/0.3 | 0.3962 miss | -0.2056 miss | -0.0979 miss | 10.4 |
| fast_hot | 20/0.3, 20/0.3 | 0.1946 ok | 0.0024 ok | -0.1400 miss | 46.9 |
| fast_hot | 60/1, 40/0.3 | 0.1903 ok | 0.0546 miss | -0.0861 miss | 483.5 |
| fast_hot | 100/1, 40/0.3 | 0.1164 ok | 0.0335 ok | -0.0531 miss | 815.7 |
| slow_mos_fast_passives | 20/0.3, 20/0.3 | 1.3208 miss | -0.9620 miss | -0.3274 miss | 0.5 |
| slow_mos_fast_passives | 60/1, 40/0.3 | 0.6521 miss | -0.3434 miss | -0.1578 miss | 6.1 |
| slow_mos_fast_passives | 100/1, 40/0.3 | 0.3896 miss | -0.2010 miss | -0.0952 miss | 10.4 |
| fast_mos_slow_passives | 20/0.3, 20/0.3 | 0.1967 ok | 0.0026 ok | -0.1445 miss | 46.9 |
| fast_mos_slow_passives | 60/1, 40/0.3 | 0.1923 ok | 0.0555 miss | -0.0882 miss | 483.5 |
| fast_mos_slow_passives | 100/1, 40/0.3 | 0.1173 ok | 0.0339 ok | -0.0539 miss | 815.7 |
| fast_hot_low_supply | 20/0.3, 20/0.3 | 0.5464 miss | -0.2727 miss | -0.1400 miss | 9.2 |
| fast_hot_low_supply | 60/1, 40/0.3 | 0.3061 miss | -0.0511 miss | -0.0861 miss | 106.5 |
| fast_hot_low_supply | 100/1, 40/0.3 | 0.1920 ok | -0.0356 ok | -0.0531 miss | 181.1 |

The 20/0.3 rows repeat the full run above. With 60/1 the closed figure falls below 0.3 % at tt, fast_hot and fast_mos_slow_passives, and 100/1 adds fast_hot_low_supply. slow_cold and slow_mos_fast_passives still reach 0.39 % with 100/1, the change with VDD misses at every corner (-0.053 % at best), and 60/1 moves the change with temperature past its limit at the two fast corners (0.055 %). The leak grows with the NMOS gate area, to 816 nA into node A or B at fast_hot and 120 C with 100/1, ten times the current in R4. A wider NMOS therefore trades the closed-gate figure for a leak into the core's nodes.
