# Trim ladder results

R2 and R4 of the reference each carry a 10-bit series trim. The trim is a ladder of ten rppd segments of 2^i LSB in series, with segment 0 at the ladder's P pin. Each segment is bridged by a pair of thin-oxide switches, an sg13_lv_nmos of 20/0.3 um (four fingers) on G and an sg13_lv_pmos of the same size on GB. The PMOS bulk is tied to the segment's P side. A bit of 1 closes its pair and shorts its segment, so an ideal ladder is (1023 - code) LSB. Whatever the switches add on top of that, or lose with temperature and supply, shows up as an error of the trimmed resistor.

The gates come from trim_driver, two inverters a bit supplied from node VH (PMOS 0.5/0.5 um, three NMOS of 0.3/0.5 um in series). The TRIM input is at VDD or 0, and a bit of 1 puts G at VH and GB at 0. VH is set by a mirror branch (MPH into RH) and sits at 0.74 to 0.80 V, so a closed NMOS has its gate at VH rather than at VDD. An open PMOS has its gate at VH, which must lie well above every node of the string to keep it off.

| pin | ladder | driver |
|---|---|---|
| P | upper end, towards node A or B | |
| N | lower end | |
| VSS | NMOS bulk and rppd body | inverter NMOS |
| VH | | inverter supply |
| TRIM[9:0] | | bits, at VDD or 0 |
| G[9:0] | NMOS gates | VH for a bit of 1 |
| GB[9:0] | PMOS gates | 0 for a bit of 1 |

R2's ladder sits at a tap. The R2 string runs from node A through R2ha (rppd 0.5/971.25 um) to ah, through the ladder to a2 and through R2a (rppd 0.5/343.85 um) to VSS, so P sits at about 0.35 of node A's voltage (0.13 to 0.24 V). R4's ladder sits at the node end. The R4 string runs from node A through the ladder to a4 and through R4pa to node C. R4 carries 60 to 82 nA from C into node A, so its N pin is the highest node of its string. Node B has the same two strings.

| ladder | subcircuit | instance on node A's side | LSB | trimmed resistor at mid code |
|---|---|---|---|---|
| R2 | trim_ladder_r2 | XL2a | 182.3 ohm | 761.3 kohm (668.1 kohm of R2ha and R2a, and 511 LSB) |
| R4 | trim_ladder_r4 | XL4a | 195.5 ohm | 490.8 kohm (390.9 kohm of R4pa, and 511 LSB) |

## Bias

The bench holds P at the voltage it has in the circuit and sets N so that the ladder carries the circuit's current. Both come from the whole bandgap at code 512/512, from `tclsh benches/ladder.tcl -mode bias -run bias`. That run takes the supply testbench (build/spice/tb_supply.spice) with its nodesets, drops its control block and puts a zero-volt source at the N pin of XL2a and of XL4a. It solves the operating point at 27 C with option temp=27 and carries it to -40 and 120 C by dc temperature sweeps in steps of at most 5 C, and to each supply of the VDD figure by dc sweeps of VDD in steps of at most 40 mV at 27 C. The current of R2's ladder is thus the current of the R2 string, and R4's is the current in R4. The corners differ from tt by up to 11 % in current, 7 mV at the ladders' P and 46 mV in VH, so each corner has its own bias. The bench holds these numbers in its bias table.

| corner | T (C) | VDD (V) | node A (V) | R2's P (V) | R2 string (uA) | R4's P (V) | R4 (uA) | VH (V) | Vref (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.20 | 0.6644 | 0.2339 | 0.8811 | 0.6644 | -0.0663 | 0.7967 | 0.5660 |
| tt | 27 | 1.20 | 0.5517 | 0.1942 | 0.7247 | 0.5517 | -0.0710 | 0.7939 | 0.5668 |
| tt | 120 | 1.20 | 0.3872 | 0.1362 | 0.4995 | 0.3872 | -0.0738 | 0.7822 | 0.5678 |
| slow_cold | -40 | 1.08 | 0.6686 | 0.2354 | 0.8061 | 0.6686 | -0.0604 | 0.8011 | 0.5684 |
| slow_cold | 27 | 1.08 | 0.5571 | 0.1961 | 0.6653 | 0.5571 | -0.0648 | 0.8005 | 0.5698 |
| slow_cold | 120 | 1.08 | 0.3943 | 0.1388 | 0.4621 | 0.3943 | -0.0676 | 0.7977 | 0.5717 |
| fast_hot | -40 | 1.32 | 0.6619 | 0.2331 | 0.9753 | 0.6619 | -0.0735 | 0.7911 | 0.5646 |
| fast_hot | 27 | 1.32 | 0.5484 | 0.1932 | 0.8007 | 0.5484 | -0.0787 | 0.7838 | 0.5648 |
| fast_hot | 120 | 1.32 | 0.3829 | 0.1345 | 0.5500 | 0.3829 | -0.0816 | 0.7396 | 0.5654 |
| slow_mos_fast_passives | -40 | 1.08 | 0.6619 | 0.2331 | 0.9750 | 0.6619 | -0.0735 | 0.7952 | 0.5646 |
| slow_mos_fast_passives | 27 | 1.08 | 0.5484 | 0.1931 | 0.8001 | 0.5484 | -0.0786 | 0.7933 | 0.5650 |
| slow_mos_fast_passives | 120 | 1.08 | 0.3829 | 0.1348 | 0.5483 | 0.3829 | -0.0815 | 0.7893 | 0.5655 |
| fast_mos_slow_passives | -40 | 1.32 | 0.6686 | 0.2354 | 0.8064 | 0.6686 | -0.0605 | 0.7961 | 0.5683 |
| fast_mos_slow_passives | 27 | 1.32 | 0.5571 | 0.1962 | 0.6658 | 0.5571 | -0.0649 | 0.7893 | 0.5696 |
| fast_mos_slow_passives | 120 | 1.32 | 0.3943 | 0.1385 | 0.4638 | 0.3943 | -0.0677 | 0.7380 | 0.5717 |
| fast_hot_low_supply | -40 | 1.08 | 0.6619 | 0.2331 | 0.9753 | 0.6619 | -0.0735 | 0.7872 | 0.5645 |
| fast_hot_low_supply | 27 | 1.08 | 0.5484 | 0.1932 | 0.8007 | 0.5484 | -0.0788 | 0.7805 | 0.5647 |
| fast_hot_low_supply | 120 | 1.08 | 0.3828 | 0.1345 | 0.5500 | 0.3828 | -0.0816 | 0.7367 | 0.5653 |

A positive current runs from P to N. VH at 27 C for each supply of the VDD figure:

| corner | VH at 1.08 V, 27 C (V) | VH at 1.32 V, 27 C (V) |
|---|---|---|
| tt | 0.7920 | 0.7952 |
| slow_cold | 0.8005 | 0.8037 |
| fast_hot | 0.7805 | 0.7838 |
| slow_mos_fast_passives | 0.7933 | 0.7964 |
| fast_mos_slow_passives | 0.7859 | 0.7893 |
| fast_hot_low_supply | 0.7805 | 0.7838 |

## How the bench measures

benches/ladder.tcl copies the ladder, its driver and a bare copy of the ladder without its switches from the netlist into the run folder. For each ladder, corner and temperature it writes one ngspice deck holding codes 0, 512, 511 (01 1111 1111) and 1023 at the corner's VDD, and at 27 C one more deck for code 511 at each of 1.08 V and 1.32 V (the corner deck itself stands in where the corner's VDD is one of them). Each deck runs in its own folder under build/ladder with a .spiceinit that loads the kit's OSDI models and sets one thread. The decks load the kit's corner sections of cornerMOSlv.lib, cornerMOShv.lib, cornerRES.lib, cornerCAP.lib and cornerHBT.lib.

In each deck one trim_driver runs from a VH source at the bias table's VH, with its TRIM inputs on sources at VDD or 0. A zero-volt source in each of the twenty lines from the driver to the ladder measures the gate current into the ladder. P and N are held by voltage sources. The VDD figure moves the ladder only through VH and the TRIM levels, so its two decks keep the bias of 27 C and take VH at 1.08 V and at 1.32 V.

For each code an operating point is first taken with both pins at P's voltage (the rest point). Then N is set from a first guess of (1023 - code) LSB plus 1 kohm a closed switch, and twice more from the resistance just found, so the current lands on the circuit's current to the four digits printed. The gates exchange current with the string, and the two pins then do not carry the same current. The resistance is therefore taken as (v(P) - v(N)) divided by the current at the pin that carries less of this leak at rest, less its rest current.

At code 0 the deck also records the GB voltages and every node of the string, and then holds the bare ladder at the open ladder's pin voltages. The open ladder's resistance less the bare ladder's is the error that the leakage of the open switches causes.

| figure | definition | limit |
|---|---|---|
| closed gates | R at code 1023 in % of the trimmed resistor, the largest of the three temperatures | below 0.3 % |
| change with temperature | R at code 1023 at 120 C less R at -40 C, in % of the trimmed resistor | magnitude below 0.05 % |
| change with VDD | R at code 511 at 1.32 V less R at 1.08 V, at 27 C, in % of the trimmed resistor | magnitude below 0.05 % |
| gate current | the magnitudes of the twenty gate currents summed, at code 1023 and 120 C | below 1 nA |
| open-gate margin | the lowest GB less the highest node of the string, at code 0 and 120 C | at least 0.3 V |
| open leakage | R at code 0 less R of the bare ladder, at 120 C, in % of the trimmed resistor | none |
| net gate current | the twenty gate currents with their signs, positive into the ladder, at code 1023 and 120 C | none |
| least open-gate margin | the open-gate margin at the temperature where it is least | none |
| largest gate current | the gate current at code 1023 at the temperature where it is largest | none |
| closed gates, span over temperature | the largest less the smallest R at code 1023 of the three temperatures, in % of the trimmed resistor | none |
| code 0 error | R at code 0 less 1023 LSB, in LSB, the largest magnitude of the three temperatures | none |
| largest leak | current out of the ladder through both pins at rest, the largest magnitude over the corner's runs | none |

The gate current is summed by magnitude because the NMOS gates push current into the string and the PMOS gates draw it out, and a signed sum would hide much of both. A figure outside its limit is printed as a miss, and the worst of each figure over ladders and corners is printed with its place. The bench exits non-zero only when ngspice fails, prints an error or a failed convergence step, or leaves a figure missing or garbled. A singular-matrix warning on the way to an operating point is not a failure (rppd's r3_cmc gave one at slow_cold and -40 C, and gmin stepping then converged). tests/test_ladder.tcl checks the resistance, the gate current, the margin and the open leakage on ideal ladders and an ideal driver in ngspice against hand calculations.

## Results

Made by `PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk tclsh benches/ladder.tcl -run schematic` with ngspice-45 on build/spice/bandgap.spice, the netlist that `make netlists` writes from the schematics (50 decks). The run ends with "ladder: 39 of 60 figures within limits".

| ladder | corner | closed gates (% of trimmed R) | change -40 to 120 C (% of trimmed R) | change 1.08 to 1.32 V (% of trimmed R) | gate current at 120 C (nA) | net gate current at 120 C (nA) | open-gate margin at 120 C (V) | open leakage at 120 C (% of trimmed R) | least open-gate margin (V, at C) | largest gate current at code 1023 (nA, at C) | closed gates, span over temperature (% of trimmed R) | code 0 error (LSB) | largest leak (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R2 | tt | 0.2388 ok | -0.0317 ok | -0.0023 ok | 1.689 miss | 1.609 | 0.646 ok | -0.5329 | 0.563 at -40 | 1.689 at 120 | 0.0326 | -9.5 | 1.578 |
| R2 | slow_cold | 0.3346 miss | -0.0981 miss | -0.0035 ok | 0.424 ok | 0.404 | 0.659 ok | -0.1529 | 0.566 at -40 | 0.424 at 120 | 0.0981 | 116.8 | 0.377 |
| R2 | fast_hot | 0.1978 ok | 0.0152 ok | -0.0017 ok | 5.278 miss | 4.955 | 0.605 ok | -1.3364 | 0.558 at -40 | 5.278 at 120 | 0.0246 | -140.4 | 4.910 |
| R2 | slow_mos_fast_passives | 0.3355 miss | -0.1005 miss | -0.0034 ok | 0.410 ok | 0.391 | 0.654 ok | -0.1081 | 0.562 at -40 | 0.410 at 120 | 0.1005 | -110.5 | 0.364 |
| R2 | fast_mos_slow_passives | 0.2041 ok | 0.0209 ok | -0.0018 ok | 5.057 miss | 4.724 | 0.599 ok | -1.8361 | 0.561 at -40 | 5.057 at 120 | 0.0296 | 101.0 | 4.681 |
| R2 | fast_hot_low_supply | 0.1992 ok | 0.0132 ok | -0.0017 ok | 5.162 miss | 4.839 | 0.602 ok | -1.3362 | 0.554 at -40 | 5.162 at 120 | 0.0241 | -140.4 | 4.795 |
| R4 | tt | 1.4770 miss | 0.0369 ok | -0.0011 ok | 0.337 ok | -0.063 | 0.380 ok | -0.0077 | 0.119 at -40 | 0.443 at -40 | 0.5754 | 19.1 | -0.442 |
| R4 | slow_cold | 1.9393 miss | 0.3251 miss | -0.0004 ok | 0.079 ok | -0.024 | 0.388 ok | -0.0081 | 0.119 at -40 | 0.141 at -40 | 0.8463 | 123.0 | -0.140 |
| R4 | fast_hot | 1.1256 miss | 0.0394 ok | -0.0022 ok | 1.217 miss | -0.345 | 0.342 ok | -0.0088 | 0.116 at -40 | 1.380 at -40 | 0.3841 | -110.5 | -1.376 |
| R4 | slow_mos_fast_passives | 1.9702 miss | 0.2658 miss | -0.0004 ok | 0.076 ok | -0.018 | 0.391 ok | -0.0054 | 0.120 at -40 | 0.135 at -40 | 0.8768 | -110.5 | -0.135 |
| R4 | fast_mos_slow_passives | 1.1231 miss | 0.1031 miss | -0.0020 ok | 1.204 miss | -0.469 | 0.328 ok | -0.0135 | 0.114 at -40 | 1.430 at -40 | 0.3789 | 122.9 | -1.427 |
| R4 | fast_hot_low_supply | 1.1282 miss | 0.0512 miss | -0.0022 ok | 1.201 miss | -0.360 | 0.339 ok | -0.0089 | 0.112 at -40 | 1.380 at -40 | 0.3868 | -110.5 | -1.376 |

The worst of each figure over both ladders and all six corners:

| figure | worst | ladder | corner | limit |
|---|---|---|---|---|
| closed gates (% of trimmed R) | 1.9702 miss | R4 | slow_mos_fast_passives | below 0.3 |
| change -40 to 120 C (% of trimmed R) | 0.3251 miss | R4 | slow_cold | magnitude below 0.05 |
| change 1.08 to 1.32 V (% of trimmed R) | -0.0035 ok | R2 | slow_cold | magnitude below 0.05 |
| gate current at 120 C, code 1023 (nA) | 5.278 miss | R2 | fast_hot | below 1 |
| open-gate margin at 120 C, code 0 (V) | 0.328 ok | R4 | fast_mos_slow_passives | at least 0.3 |
| open leakage at 120 C (% of trimmed R) | -1.8361 | R2 | fast_mos_slow_passives | none |
| least open-gate margin, any temperature (V) | 0.112 | R4 | fast_hot_low_supply | none |
| largest gate current at code 1023, any temperature (nA) | 5.278 | R2 | fast_hot | none |
| closed gates, span over temperature (% of trimmed R) | 0.8768 | R4 | slow_mos_fast_passives | none |

R2's ladder, at the tap, meets the closed-gate limit at tt and at the fast MOS corners (0.20 to 0.24 %) and misses it at the two slow MOS corners, with 0.3346 % at slow_cold and 0.3355 % at slow_mos_fast_passives, both at -40 C (2.55 kohm). There the change with temperature misses too (-0.0981 % and -0.1005 %). At the tap the NMOS of a closed pair has 0.55 to 0.66 V of gate drive (VH less 0.13 to 0.24 V) and carries the closed state.

The same drive costs gate current. Each closed NMOS of R2 passes about 0.51 nA from VH into the string at fast_hot and 120 C, against 16 pA drawn out by each closed PMOS, so the ten pairs pass 5.28 nA (1 % of R2's 0.55 uA). The gate current misses at tt (1.69 nA) and at the three fast MOS corners (5.06 to 5.28 nA), and is 0.41 to 0.42 nA at the slow MOS corners.

The open R2 ladder leaks through its NMOS. At 120 C its string sits at 0.04 to 0.14 V, and an open NMOS with its gate at 0 V is then only just off. The open ladder reads 0.53 % of the trimmed resistor low at tt, 1.34 % at fast_hot and 1.84 % at fast_mos_slow_passives, against at most 0.022 % at 27 C and 0.0004 % at -40 C. A copy of the fast_hot deck at 120 C with the ten NMOS removed gave -27 ohm (-0.004 %), so the PMOS leak is small. The open-gate margin, which covers the PMOS only, is 0.60 to 0.66 V at 120 C and meets its limit.

R4's ladder, at node A, misses the closed-gate limit at every corner, with 1.12 to 1.97 % of the trimmed resistor (3.6 to 9.7 kohm). Neither switch of a pair has much gate drive there. The NMOS has VH less the node voltage, 0.13 V at -40 C and 0.34 to 0.41 V at 120 C, and the PMOS has only the node voltage, 0.66 V at -40 C and 0.38 to 0.39 V at 120 C. The closed resistance is therefore highest near 27 C (7.2 kohm at tt, against 4.4 kohm at -40 C and 4.6 kohm at 120 C). The change with temperature misses at slow_cold (0.325 %), slow_mos_fast_passives (0.266 %), fast_mos_slow_passives (0.103 %) and fast_hot_low_supply (0.051 %). This figure compares only -40 and 120 C and so passes over the peak at 27 C. Over the three temperatures the closed R4 ladder spans 0.38 to 0.88 % of the trimmed resistor, and the closed R2 ladder 0.02 to 0.10 %.

R4's gate current misses at the three fast MOS corners with 1.20 to 1.22 nA at 120 C. Each closed PMOS draws about 78 pA out of the string and each closed NMOS pushes about 44 pA in, so the net is -0.35 nA at fast_hot. At -40 C the gate current is larger, up to 1.43 nA at fast_mos_slow_passives, because the string sits higher. R4 carries only 68 to 82 nA at 120 C, so at the fast MOS corners its gate current is 1.5 to 1.8 % of its current.

R4's open-gate margin at 120 C meets its limit, with 0.328 V at least (fast_mos_slow_passives). It is smallest at -40 C, where VH is near 0.79 V and node A at 0.66 V, with 0.112 V at fast_hot_low_supply. The open leakage there is below 0.001 % of the trimmed resistor, and at 120 C it is 0.005 to 0.014 %.

The change with VDD is within its limit in both ladders (0.0035 % at most), because VH moves by only 3 mV between 1.08 and 1.32 V. The code 0 error follows the rppd corner (about -110 LSB at bcs and +123 LSB at wcs in R4) and the rppd TC, and in R2 also the open NMOS leak at 120 C (-140 LSB at fast_hot). It is reported but not judged.

An earlier run of this bench on the schematic that had R2's ladder at node A, as R4's is, gave for R2 0.72 to 1.29 % with the gates closed, 1.20 to 1.22 nA of gate current at the fast MOS corners and at most 0.008 % of open leakage. The tap trades the closed-gate miss for gate current and open leakage. The effect of the misses on the trimmed reference has not been run with these ladders. The misses stay on the pending list.

### Open ladder

| ladder | corner | T (C) | R (ohm) | R of the resistors alone (ohm) | open leakage (% of trimmed R) | open-gate margin (V) |
|---|---|---|---|---|---|---|
| R2 | tt | -40 | 184752.3 | 184752.9 | -0.0001 | 0.563 |
| R2 | tt | 27 | 186461.9 | 186490.9 | -0.0038 | 0.600 |
| R2 | tt | 120 | 185952.2 | 190009.1 | -0.5329 | 0.646 |
| R2 | slow_cold | -40 | 203153.6 | 203153.7 | -0.0000 | 0.566 |
| R2 | slow_cold | 27 | 205065.4 | 205070.0 | -0.0006 | 0.604 |
| R2 | slow_cold | 120 | 207782.1 | 208946.2 | -0.1529 | 0.659 |
| R2 | fast_hot | -40 | 166349.9 | 166352.1 | -0.0003 | 0.558 |
| R2 | fast_hot | 27 | 167794.1 | 167911.8 | -0.0155 | 0.591 |
| R2 | fast_hot | 120 | 160898.3 | 171072.0 | -1.3364 | 0.605 |
| R2 | slow_mos_fast_passives | -40 | 166352.0 | 166352.1 | -0.0000 | 0.562 |
| R2 | slow_mos_fast_passives | 27 | 167908.6 | 167911.8 | -0.0004 | 0.600 |
| R2 | slow_mos_fast_passives | 120 | 170249.2 | 171072.0 | -0.1081 | 0.654 |
| R2 | fast_mos_slow_passives | -40 | 203150.6 | 203153.7 | -0.0004 | 0.561 |
| R2 | fast_mos_slow_passives | 27 | 204901.7 | 205070.0 | -0.0221 | 0.593 |
| R2 | fast_mos_slow_passives | 120 | 194967.7 | 208946.2 | -1.8361 | 0.599 |
| R2 | fast_hot_low_supply | -40 | 166349.9 | 166352.1 | -0.0003 | 0.554 |
| R2 | fast_hot_low_supply | 27 | 167794.2 | 167911.8 | -0.0155 | 0.587 |
| R2 | fast_hot_low_supply | 120 | 160899.2 | 171072.0 | -1.3362 | 0.602 |
| R4 | tt | -40 | 198130.5 | 198131.0 | -0.0001 | 0.119 |
| R4 | tt | 27 | 199997.6 | 199998.6 | -0.0002 | 0.228 |
| R4 | tt | 120 | 203739.2 | 203777.0 | -0.0077 | 0.380 |
| R4 | slow_cold | -40 | 217869.5 | 217869.7 | -0.0000 | 0.119 |
| R4 | slow_cold | 27 | 219928.1 | 219928.4 | -0.0001 | 0.229 |
| R4 | slow_cold | 120 | 224051.2 | 224090.9 | -0.0081 | 0.388 |
| R4 | fast_hot | -40 | 178390.5 | 178392.4 | -0.0004 | 0.116 |
| R4 | fast_hot | 27 | 180065.6 | 180068.7 | -0.0006 | 0.221 |
| R4 | fast_hot | 120 | 183420.0 | 183463.1 | -0.0088 | 0.342 |
| R4 | slow_mos_fast_passives | -40 | 178392.3 | 178392.4 | -0.0000 | 0.120 |
| R4 | slow_mos_fast_passives | 27 | 180068.5 | 180068.7 | -0.0000 | 0.231 |
| R4 | slow_mos_fast_passives | 120 | 183436.5 | 183463.1 | -0.0054 | 0.391 |
| R4 | fast_mos_slow_passives | -40 | 217866.8 | 217869.7 | -0.0006 | 0.114 |
| R4 | fast_mos_slow_passives | 27 | 219923.7 | 219928.4 | -0.0010 | 0.218 |
| R4 | fast_mos_slow_passives | 120 | 224024.8 | 224090.9 | -0.0135 | 0.328 |
| R4 | fast_hot_low_supply | -40 | 178390.5 | 178392.4 | -0.0004 | 0.112 |
| R4 | fast_hot_low_supply | 27 | 180065.6 | 180068.7 | -0.0006 | 0.218 |
| R4 | fast_hot_low_supply | 120 | 183419.7 | 183463.1 | -0.0089 | 0.339 |

### Resistance per code

| ladder | corner | T (C) | VDD (V) | VH (V) | code | R (ohm) | error (LSB) | error (% of trimmed R) | current (uA) | leak (nA) | gate current (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| R2 | tt | -40 | 1.20 | 0.7967 | 0 | 184752.3 | -9.55 | -0.2286 | 0.8811 | 0.046 | 0.053 |
| R2 | tt | -40 | 1.20 | 0.7967 | 512 | 92434.4 | -3.95 | -0.0947 | 0.8811 | 0.070 | 0.108 |
| R2 | tt | -40 | 1.20 | 0.7967 | 511 | 94055.6 | 3.94 | 0.0943 | 0.8811 | 0.257 | 0.300 |
| R2 | tt | -40 | 1.20 | 0.7967 | 1023 | 1818.3 | 9.97 | 0.2388 | 0.8812 | 0.281 | 0.327 |
| R2 | tt | 27 | 1.08 | 0.7920 | 511 | 94736.2 | 7.67 | 0.1837 | 0.7247 | 0.565 | 0.625 |
| R2 | tt | 27 | 1.20 | 0.7939 | 0 | 186461.9 | -0.17 | -0.0041 | 0.7247 | 0.092 | 0.101 |
| R2 | tt | 27 | 1.20 | 0.7939 | 512 | 93286.0 | 0.72 | 0.0172 | 0.7247 | 0.145 | 0.205 |
| R2 | tt | 27 | 1.20 | 0.7939 | 511 | 94725.7 | 7.61 | 0.1823 | 0.7247 | 0.574 | 0.634 |
| R2 | tt | 27 | 1.20 | 0.7939 | 1023 | 1569.8 | 8.61 | 0.2062 | 0.7247 | 0.628 | 0.694 |
| R2 | tt | 27 | 1.32 | 0.7952 | 511 | 94718.5 | 7.58 | 0.1814 | 0.7247 | 0.581 | 0.641 |
| R2 | tt | 120 | 1.20 | 0.7822 | 0 | 185952.2 | -2.97 | -0.0710 | 0.4995 | 0.166 | 0.205 |
| R2 | tt | 120 | 1.20 | 0.7822 | 512 | 94618.4 | 8.03 | 0.1922 | 0.4995 | 0.307 | 0.420 |
| R2 | tt | 120 | 1.20 | 0.7822 | 511 | 95430.0 | 11.48 | 0.2748 | 0.4995 | 1.436 | 1.541 |
| R2 | tt | 120 | 1.20 | 0.7822 | 1023 | 1576.9 | 8.65 | 0.2071 | 0.4995 | 1.578 | 1.689 |
| R2 | slow_cold | -40 | 1.08 | 0.8011 | 0 | 203153.6 | 91.39 | 2.1885 | 0.8061 | 0.012 | 0.014 |
| R2 | slow_cold | -40 | 1.08 | 0.8011 | 512 | 101632.2 | 46.50 | 1.1135 | 0.8061 | 0.018 | 0.027 |
| R2 | slow_cold | -40 | 1.08 | 0.8011 | 511 | 103929.1 | 58.10 | 1.3912 | 0.8061 | 0.061 | 0.072 |
| R2 | slow_cold | -40 | 1.08 | 0.8011 | 1023 | 2547.1 | 13.97 | 0.3346 | 0.8063 | 0.066 | 0.078 |
| R2 | slow_cold | 27 | 1.08 | 0.8005 | 0 | 205065.4 | 101.88 | 2.4396 | 0.6653 | 0.025 | 0.027 |
| R2 | slow_cold | 27 | 1.08 | 0.8005 | 512 | 102565.9 | 51.62 | 1.2361 | 0.6653 | 0.037 | 0.052 |
| R2 | slow_cold | 27 | 1.08 | 0.8005 | 511 | 104406.2 | 60.72 | 1.4539 | 0.6653 | 0.137 | 0.152 |
| R2 | slow_cold | 27 | 1.08 | 0.8005 | 1023 | 1970.2 | 10.81 | 0.2588 | 0.6653 | 0.149 | 0.166 |
| R2 | slow_cold | 27 | 1.32 | 0.8037 | 511 | 104379.9 | 60.57 | 1.4505 | 0.6653 | 0.141 | 0.156 |
| R2 | slow_cold | 120 | 1.08 | 0.7977 | 0 | 207782.1 | 116.78 | 2.7964 | 0.4621 | 0.028 | 0.056 |
| R2 | slow_cold | 120 | 1.08 | 0.7977 | 512 | 104373.4 | 61.54 | 1.4735 | 0.4621 | 0.062 | 0.111 |
| R2 | slow_cold | 120 | 1.08 | 0.7977 | 511 | 105929.3 | 69.07 | 1.6540 | 0.4621 | 0.342 | 0.387 |
| R2 | slow_cold | 120 | 1.08 | 0.7977 | 1023 | 1800.1 | 9.87 | 0.2365 | 0.4621 | 0.377 | 0.424 |
| R2 | fast_hot | -40 | 1.32 | 0.7911 | 0 | 166349.9 | -110.49 | -2.6459 | 0.9753 | 0.172 | 0.198 |
| R2 | fast_hot | -40 | 1.32 | 0.7911 | 512 | 83248.2 | -54.34 | -1.3013 | 0.9753 | 0.266 | 0.416 |
| R2 | fast_hot | -40 | 1.32 | 0.7911 | 511 | 84442.2 | -48.80 | -1.1685 | 0.9753 | 1.017 | 1.186 |
| R2 | fast_hot | -40 | 1.32 | 0.7911 | 1023 | 1390.0 | 7.62 | 0.1826 | 0.9754 | 1.110 | 1.296 |
| R2 | fast_hot | 27 | 1.08 | 0.7805 | 511 | 85181.8 | -44.74 | -1.0713 | 0.8007 | 2.169 | 2.410 |
| R2 | fast_hot | 27 | 1.32 | 0.7838 | 0 | 167794.1 | -102.57 | -2.4562 | 0.8007 | 0.337 | 0.375 |
| R2 | fast_hot | 27 | 1.32 | 0.7838 | 512 | 84013.3 | -50.15 | -1.2008 | 0.8007 | 0.547 | 0.778 |
| R2 | fast_hot | 27 | 1.32 | 0.7838 | 511 | 85168.7 | -44.81 | -1.0730 | 0.8007 | 2.232 | 2.473 |
| R2 | fast_hot | 27 | 1.32 | 0.7838 | 1023 | 1318.7 | 7.23 | 0.1732 | 0.8007 | 2.442 | 2.706 |
| R2 | fast_hot | 120 | 1.32 | 0.7396 | 0 | 160898.3 | -140.40 | -3.3620 | 0.5512 | 0.624 | 0.699 |
| R2 | fast_hot | 120 | 1.32 | 0.7396 | 512 | 84429.9 | -47.86 | -1.1461 | 0.5500 | 1.053 | 1.362 |
| R2 | fast_hot | 120 | 1.32 | 0.7396 | 511 | 83952.4 | -51.48 | -1.2328 | 0.5501 | 4.482 | 4.820 |
| R2 | fast_hot | 120 | 1.32 | 0.7396 | 1023 | 1505.9 | 8.26 | 0.1978 | 0.5500 | 4.910 | 5.278 |
| R2 | slow_mos_fast_passives | -40 | 1.08 | 0.7952 | 0 | 166352.0 | -110.48 | -2.6456 | 0.9750 | 0.012 | 0.014 |
| R2 | slow_mos_fast_passives | -40 | 1.08 | 0.7952 | 512 | 83309.1 | -54.01 | -1.2933 | 0.9750 | 0.017 | 0.026 |
| R2 | slow_mos_fast_passives | -40 | 1.08 | 0.7952 | 511 | 85454.4 | -43.24 | -1.0355 | 0.9750 | 0.059 | 0.069 |
| R2 | slow_mos_fast_passives | -40 | 1.08 | 0.7952 | 1023 | 2554.4 | 14.01 | 0.3355 | 0.9754 | 0.064 | 0.076 |
| R2 | slow_mos_fast_passives | 27 | 1.08 | 0.7933 | 0 | 167908.6 | -101.94 | -2.4411 | 0.8001 | 0.024 | 0.027 |
| R2 | slow_mos_fast_passives | 27 | 1.08 | 0.7933 | 512 | 84063.0 | -49.88 | -1.1943 | 0.8001 | 0.036 | 0.051 |
| R2 | slow_mos_fast_passives | 27 | 1.08 | 0.7933 | 511 | 85748.4 | -41.63 | -0.9969 | 0.8001 | 0.132 | 0.147 |
| R2 | slow_mos_fast_passives | 27 | 1.08 | 0.7933 | 1023 | 1970.1 | 10.81 | 0.2588 | 0.8002 | 0.143 | 0.160 |
| R2 | slow_mos_fast_passives | 27 | 1.32 | 0.7964 | 511 | 85722.9 | -41.77 | -1.0002 | 0.8001 | 0.135 | 0.150 |
| R2 | slow_mos_fast_passives | 120 | 1.08 | 0.7893 | 0 | 170249.2 | -89.10 | -2.1337 | 0.5483 | 0.027 | 0.056 |
| R2 | slow_mos_fast_passives | 120 | 1.08 | 0.7893 | 512 | 85545.7 | -41.74 | -0.9995 | 0.5483 | 0.061 | 0.107 |
| R2 | slow_mos_fast_passives | 120 | 1.08 | 0.7893 | 511 | 86984.1 | -34.85 | -0.8346 | 0.5483 | 0.330 | 0.374 |
| R2 | slow_mos_fast_passives | 120 | 1.08 | 0.7893 | 1023 | 1789.2 | 9.81 | 0.2350 | 0.5483 | 0.364 | 0.410 |
| R2 | fast_mos_slow_passives | -40 | 1.32 | 0.7961 | 0 | 203150.6 | 91.37 | 2.1881 | 0.8064 | 0.173 | 0.200 |
| R2 | fast_mos_slow_passives | -40 | 1.32 | 0.7961 | 512 | 101574.3 | 46.18 | 1.1059 | 0.8064 | 0.270 | 0.423 |
| R2 | fast_mos_slow_passives | -40 | 1.32 | 0.7961 | 511 | 102922.9 | 52.58 | 1.2591 | 0.8064 | 1.042 | 1.213 |
| R2 | fast_mos_slow_passives | -40 | 1.32 | 0.7961 | 1023 | 1394.6 | 7.65 | 0.1832 | 0.8064 | 1.138 | 1.325 |
| R2 | fast_mos_slow_passives | 27 | 1.08 | 0.7859 | 511 | 103841.8 | 57.62 | 1.3798 | 0.6658 | 2.211 | 2.456 |
| R2 | fast_mos_slow_passives | 27 | 1.32 | 0.7893 | 0 | 204901.7 | 100.98 | 2.4181 | 0.6658 | 0.338 | 0.377 |
| R2 | fast_mos_slow_passives | 27 | 1.32 | 0.7893 | 512 | 102515.5 | 51.34 | 1.2295 | 0.6658 | 0.554 | 0.792 |
| R2 | fast_mos_slow_passives | 27 | 1.32 | 0.7893 | 511 | 103828.2 | 57.55 | 1.3780 | 0.6658 | 2.277 | 2.522 |
| R2 | fast_mos_slow_passives | 27 | 1.32 | 0.7893 | 1023 | 1328.1 | 7.29 | 0.1745 | 0.6658 | 2.493 | 2.760 |
| R2 | fast_mos_slow_passives | 120 | 1.32 | 0.7380 | 0 | 194967.7 | 46.49 | 1.1132 | 0.4634 | 0.614 | 0.691 |
| R2 | fast_mos_slow_passives | 120 | 1.32 | 0.7380 | 512 | 102858.9 | 53.23 | 1.2746 | 0.4638 | 1.020 | 1.331 |
| R2 | fast_mos_slow_passives | 120 | 1.32 | 0.7380 | 511 | 101930.6 | 47.14 | 1.1287 | 0.4638 | 4.275 | 4.621 |
| R2 | fast_mos_slow_passives | 120 | 1.32 | 0.7380 | 1023 | 1553.4 | 8.52 | 0.2041 | 0.4638 | 4.681 | 5.057 |
| R2 | fast_hot_low_supply | -40 | 1.08 | 0.7872 | 0 | 166349.9 | -110.49 | -2.6459 | 0.9753 | 0.171 | 0.196 |
| R2 | fast_hot_low_supply | -40 | 1.08 | 0.7872 | 512 | 83249.7 | -54.34 | -1.3011 | 0.9753 | 0.260 | 0.407 |
| R2 | fast_hot_low_supply | -40 | 1.08 | 0.7872 | 511 | 84465.5 | -48.67 | -1.1654 | 0.9753 | 0.979 | 1.149 |
| R2 | fast_hot_low_supply | -40 | 1.08 | 0.7872 | 1023 | 1416.6 | 7.77 | 0.1861 | 0.9754 | 1.069 | 1.255 |
| R2 | fast_hot_low_supply | 27 | 1.08 | 0.7805 | 0 | 167794.2 | -102.57 | -2.4562 | 0.8007 | 0.334 | 0.372 |
| R2 | fast_hot_low_supply | 27 | 1.08 | 0.7805 | 512 | 84014.4 | -50.14 | -1.2007 | 0.8007 | 0.538 | 0.765 |
| R2 | fast_hot_low_supply | 27 | 1.08 | 0.7805 | 511 | 85181.8 | -44.74 | -1.0713 | 0.8007 | 2.169 | 2.410 |
| R2 | fast_hot_low_supply | 27 | 1.08 | 0.7805 | 1023 | 1333.6 | 7.32 | 0.1752 | 0.8007 | 2.373 | 2.636 |
| R2 | fast_hot_low_supply | 27 | 1.32 | 0.7838 | 511 | 85168.7 | -44.81 | -1.0730 | 0.8007 | 2.232 | 2.473 |
| R2 | fast_hot_low_supply | 120 | 1.08 | 0.7367 | 0 | 160899.2 | -140.39 | -3.3618 | 0.5512 | 0.619 | 0.694 |
| R2 | fast_hot_low_supply | 120 | 1.08 | 0.7367 | 512 | 84431.0 | -47.86 | -1.1460 | 0.5500 | 1.037 | 1.342 |
| R2 | fast_hot_low_supply | 120 | 1.08 | 0.7367 | 511 | 83961.7 | -51.43 | -1.2316 | 0.5501 | 4.377 | 4.715 |
| R2 | fast_hot_low_supply | 120 | 1.08 | 0.7367 | 1023 | 1516.8 | 8.32 | 0.1992 | 0.5500 | 4.795 | 5.162 |
| R4 | tt | -40 | 1.20 | 0.7967 | 0 | 198130.5 | -9.54 | -0.3802 | -0.0663 | -0.012 | 0.036 |
| R4 | tt | -40 | 1.20 | 0.7967 | 512 | 99551.6 | -1.78 | -0.0711 | -0.0663 | -0.055 | 0.078 |
| R4 | tt | -40 | 1.20 | 0.7967 | 511 | 102989.8 | 14.80 | 0.5896 | -0.0663 | -0.399 | 0.402 |
| R4 | tt | -40 | 1.20 | 0.7967 | 1023 | 4425.5 | 22.64 | 0.9017 | -0.0663 | -0.442 | 0.443 |
| R4 | tt | 27 | 1.08 | 0.7920 | 511 | 106310.9 | 31.79 | 1.2663 | -0.0710 | -0.297 | 0.307 |
| R4 | tt | 27 | 1.20 | 0.7939 | 0 | 199997.6 | 0.01 | 0.0002 | -0.0710 | 0.004 | 0.060 |
| R4 | tt | 27 | 1.20 | 0.7939 | 512 | 100902.0 | 5.12 | 0.2041 | -0.0710 | -0.029 | 0.089 |
| R4 | tt | 27 | 1.20 | 0.7939 | 511 | 106307.9 | 31.77 | 1.2657 | -0.0710 | -0.297 | 0.307 |
| R4 | tt | 27 | 1.20 | 0.7939 | 1023 | 7249.3 | 37.08 | 1.4770 | -0.0710 | -0.330 | 0.335 |
| R4 | tt | 27 | 1.32 | 0.7952 | 511 | 106305.8 | 31.76 | 1.2652 | -0.0710 | -0.297 | 0.307 |
| R4 | tt | 120 | 1.20 | 0.7822 | 0 | 203739.2 | 19.14 | 0.7626 | -0.0738 | 0.012 | 0.121 |
| R4 | tt | 120 | 1.20 | 0.7822 | 512 | 102382.0 | 12.69 | 0.5056 | -0.0738 | -0.002 | 0.142 |
| R4 | tt | 120 | 1.20 | 0.7822 | 511 | 105992.1 | 30.16 | 1.2013 | -0.0738 | -0.112 | 0.315 |
| R4 | tt | 120 | 1.20 | 0.7822 | 1023 | 4606.6 | 23.56 | 0.9386 | -0.0738 | -0.125 | 0.337 |
| R4 | slow_cold | -40 | 1.08 | 0.8011 | 0 | 217869.5 | 91.42 | 3.6416 | -0.0604 | -0.003 | 0.009 |
| R4 | slow_cold | -40 | 1.08 | 0.8011 | 512 | 109512.1 | 49.16 | 1.9584 | -0.0604 | -0.017 | 0.022 |
| R4 | slow_cold | -40 | 1.08 | 0.8011 | 511 | 113699.6 | 69.58 | 2.7717 | -0.0604 | -0.127 | 0.127 |
| R4 | slow_cold | -40 | 1.08 | 0.8011 | 1023 | 5364.4 | 27.44 | 1.0930 | -0.0604 | -0.140 | 0.141 |
| R4 | slow_cold | 27 | 1.08 | 0.8005 | 0 | 219928.1 | 101.95 | 4.0611 | -0.0648 | 0.001 | 0.015 |
| R4 | slow_cold | 27 | 1.08 | 0.8005 | 512 | 111181.1 | 57.70 | 2.2984 | -0.0648 | -0.008 | 0.023 |
| R4 | slow_cold | 27 | 1.08 | 0.8005 | 511 | 118199.3 | 92.60 | 3.6885 | -0.0648 | -0.085 | 0.087 |
| R4 | slow_cold | 27 | 1.08 | 0.8005 | 1023 | 9518.2 | 48.69 | 1.9393 | -0.0648 | -0.095 | 0.095 |
| R4 | slow_cold | 27 | 1.32 | 0.8037 | 511 | 118197.6 | 92.59 | 3.6882 | -0.0648 | -0.085 | 0.087 |
| R4 | slow_cold | 120 | 1.08 | 0.7977 | 0 | 224051.2 | 123.04 | 4.9011 | -0.0676 | -0.039 | 0.031 |
| R4 | slow_cold | 120 | 1.08 | 0.7977 | 512 | 112892.8 | 66.46 | 2.6472 | -0.0676 | -0.043 | 0.036 |
| R4 | slow_cold | 120 | 1.08 | 0.7977 | 511 | 118172.4 | 92.46 | 3.6830 | -0.0676 | -0.078 | 0.074 |
| R4 | slow_cold | 120 | 1.08 | 0.7977 | 1023 | 6960.2 | 35.60 | 1.4181 | -0.0676 | -0.082 | 0.079 |
| R4 | fast_hot | -40 | 1.32 | 0.7911 | 0 | 178390.5 | -110.52 | -4.4022 | -0.0735 | -0.052 | 0.147 |
| R4 | fast_hot | -40 | 1.32 | 0.7911 | 512 | 89613.8 | -52.62 | -2.0959 | -0.0735 | -0.185 | 0.274 |
| R4 | fast_hot | -40 | 1.32 | 0.7911 | 511 | 92407.2 | -39.33 | -1.5666 | -0.0735 | -1.244 | 1.256 |
| R4 | fast_hot | -40 | 1.32 | 0.7911 | 1023 | 3638.9 | 18.61 | 0.7414 | -0.0735 | -1.376 | 1.380 |
| R4 | fast_hot | 27 | 1.08 | 0.7805 | 511 | 94865.5 | -26.75 | -1.0657 | -0.0787 | -1.035 | 1.082 |
| R4 | fast_hot | 27 | 1.32 | 0.7838 | 0 | 180065.6 | -101.95 | -4.0609 | -0.0787 | 0.007 | 0.245 |
| R4 | fast_hot | 27 | 1.32 | 0.7838 | 512 | 90718.6 | -46.97 | -1.8708 | -0.0787 | -0.108 | 0.343 |
| R4 | fast_hot | 27 | 1.32 | 0.7838 | 511 | 94854.6 | -26.81 | -1.0679 | -0.0787 | -1.034 | 1.083 |
| R4 | fast_hot | 27 | 1.32 | 0.7838 | 1023 | 5524.3 | 28.26 | 1.1256 | -0.0787 | -1.150 | 1.176 |
| R4 | fast_hot | 120 | 1.32 | 0.7396 | 0 | 183420.0 | -84.79 | -3.3774 | -0.0816 | 0.170 | 0.444 |
| R4 | fast_hot | 120 | 1.32 | 0.7396 | 512 | 92134.4 | -39.72 | -1.5823 | -0.0816 | 0.112 | 0.521 |
| R4 | fast_hot | 120 | 1.32 | 0.7396 | 511 | 95130.1 | -25.40 | -1.0118 | -0.0816 | -0.353 | 1.139 |
| R4 | fast_hot | 120 | 1.32 | 0.7396 | 1023 | 3832.5 | 19.60 | 0.7809 | -0.0816 | -0.411 | 1.217 |
| R4 | slow_mos_fast_passives | -40 | 1.08 | 0.7952 | 0 | 178392.3 | -110.51 | -4.4018 | -0.0735 | -0.003 | 0.008 |
| R4 | slow_mos_fast_passives | -40 | 1.08 | 0.7952 | 512 | 89871.0 | -51.30 | -2.0435 | -0.0735 | -0.016 | 0.022 |
| R4 | slow_mos_fast_passives | -40 | 1.08 | 0.7952 | 511 | 93863.8 | -31.88 | -1.2698 | -0.0735 | -0.121 | 0.122 |
| R4 | slow_mos_fast_passives | -40 | 1.08 | 0.7952 | 1023 | 5366.0 | 27.45 | 1.0933 | -0.0735 | -0.135 | 0.135 |
| R4 | slow_mos_fast_passives | 27 | 1.08 | 0.7933 | 0 | 180068.5 | -101.93 | -4.0603 | -0.0786 | 0.002 | 0.014 |
| R4 | slow_mos_fast_passives | 27 | 1.08 | 0.7933 | 512 | 91412.1 | -43.42 | -1.7295 | -0.0786 | -0.007 | 0.022 |
| R4 | slow_mos_fast_passives | 27 | 1.08 | 0.7933 | 511 | 98254.4 | -9.42 | -0.3752 | -0.0786 | -0.080 | 0.082 |
| R4 | slow_mos_fast_passives | 27 | 1.08 | 0.7933 | 1023 | 9669.5 | 49.46 | 1.9702 | -0.0786 | -0.089 | 0.089 |
| R4 | slow_mos_fast_passives | 27 | 1.32 | 0.7964 | 511 | 98252.5 | -9.43 | -0.3756 | -0.0786 | -0.080 | 0.082 |
| R4 | slow_mos_fast_passives | 120 | 1.08 | 0.7893 | 0 | 183436.5 | -84.71 | -3.3741 | -0.0815 | -0.037 | 0.031 |
| R4 | slow_mos_fast_passives | 120 | 1.08 | 0.7893 | 512 | 92646.6 | -37.10 | -1.4780 | -0.0815 | -0.041 | 0.035 |
| R4 | slow_mos_fast_passives | 120 | 1.08 | 0.7893 | 511 | 97515.1 | -13.20 | -0.5259 | -0.0815 | -0.072 | 0.072 |
| R4 | slow_mos_fast_passives | 120 | 1.08 | 0.7893 | 1023 | 6670.6 | 34.12 | 1.3591 | -0.0815 | -0.076 | 0.076 |
| R4 | fast_mos_slow_passives | -40 | 1.32 | 0.7961 | 0 | 217866.8 | 91.41 | 3.6411 | -0.0605 | -0.056 | 0.149 |
| R4 | fast_mos_slow_passives | -40 | 1.32 | 0.7961 | 512 | 109268.0 | 47.92 | 1.9086 | -0.0605 | -0.193 | 0.282 |
| R4 | fast_mos_slow_passives | -40 | 1.32 | 0.7961 | 511 | 112244.3 | 62.14 | 2.4752 | -0.0605 | -1.289 | 1.302 |
| R4 | fast_mos_slow_passives | -40 | 1.32 | 0.7961 | 1023 | 3652.5 | 18.68 | 0.7442 | -0.0605 | -1.427 | 1.430 |
| R4 | fast_mos_slow_passives | 27 | 1.08 | 0.7859 | 511 | 114884.2 | 75.64 | 3.0131 | -0.0649 | -1.091 | 1.136 |
| R4 | fast_mos_slow_passives | 27 | 1.32 | 0.7893 | 0 | 219923.7 | 101.93 | 4.0601 | -0.0649 | 0.001 | 0.249 |
| R4 | fast_mos_slow_passives | 27 | 1.32 | 0.7893 | 512 | 110546.8 | 54.46 | 2.1692 | -0.0649 | -0.120 | 0.353 |
| R4 | fast_mos_slow_passives | 27 | 1.32 | 0.7893 | 511 | 114874.3 | 75.59 | 3.0111 | -0.0649 | -1.090 | 1.137 |
| R4 | fast_mos_slow_passives | 27 | 1.32 | 0.7893 | 1023 | 5512.1 | 28.19 | 1.1231 | -0.0649 | -1.211 | 1.236 |
| R4 | fast_mos_slow_passives | 120 | 1.32 | 0.7380 | 0 | 224024.8 | 122.91 | 4.8957 | -0.0677 | 0.148 | 0.439 |
| R4 | fast_mos_slow_passives | 120 | 1.32 | 0.7380 | 512 | 112397.1 | 63.92 | 2.5462 | -0.0677 | 0.080 | 0.516 |
| R4 | fast_mos_slow_passives | 120 | 1.32 | 0.7380 | 511 | 115797.3 | 80.31 | 3.1991 | -0.0677 | -0.468 | 1.127 |
| R4 | fast_mos_slow_passives | 120 | 1.32 | 0.7380 | 1023 | 4158.3 | 21.27 | 0.8473 | -0.0677 | -0.537 | 1.204 |
| R4 | fast_hot_low_supply | -40 | 1.08 | 0.7872 | 0 | 178390.5 | -110.52 | -4.4022 | -0.0735 | -0.053 | 0.146 |
| R4 | fast_hot_low_supply | -40 | 1.08 | 0.7872 | 512 | 89613.8 | -52.62 | -2.0959 | -0.0735 | -0.185 | 0.274 |
| R4 | fast_hot_low_supply | -40 | 1.08 | 0.7872 | 511 | 92407.1 | -39.33 | -1.5666 | -0.0735 | -1.244 | 1.256 |
| R4 | fast_hot_low_supply | -40 | 1.08 | 0.7872 | 1023 | 3638.9 | 18.61 | 0.7414 | -0.0735 | -1.376 | 1.380 |
| R4 | fast_hot_low_supply | 27 | 1.08 | 0.7805 | 0 | 180065.6 | -101.95 | -4.0609 | -0.0788 | 0.006 | 0.244 |
| R4 | fast_hot_low_supply | 27 | 1.08 | 0.7805 | 512 | 90720.2 | -46.96 | -1.8705 | -0.0788 | -0.110 | 0.342 |
| R4 | fast_hot_low_supply | 27 | 1.08 | 0.7805 | 511 | 94865.5 | -26.75 | -1.0657 | -0.0788 | -1.035 | 1.082 |
| R4 | fast_hot_low_supply | 27 | 1.08 | 0.7805 | 1023 | 5537.4 | 28.32 | 1.1282 | -0.0788 | -1.151 | 1.176 |
| R4 | fast_hot_low_supply | 27 | 1.32 | 0.7838 | 511 | 94854.6 | -26.81 | -1.0679 | -0.0788 | -1.034 | 1.083 |
| R4 | fast_hot_low_supply | 120 | 1.08 | 0.7367 | 0 | 183419.7 | -84.79 | -3.3775 | -0.0816 | 0.167 | 0.441 |
| R4 | fast_hot_low_supply | 120 | 1.08 | 0.7367 | 512 | 92143.6 | -39.68 | -1.5805 | -0.0816 | 0.108 | 0.517 |
| R4 | fast_hot_low_supply | 120 | 1.08 | 0.7367 | 511 | 95179.0 | -25.15 | -1.0018 | -0.0816 | -0.366 | 1.125 |
| R4 | fast_hot_low_supply | 120 | 1.08 | 0.7367 | 1023 | 3890.4 | 19.90 | 0.7927 | -0.0816 | -0.426 | 1.201 |
