# Primitive cells

## npn13G2 arrays

The reference's core needs three diode-connected HBT groups: Q1 with 49 units, its 1:8 partner Q2 with 392 units, and Q3 with 49 units. The npn array generator builds them from the kit's npn13G2 cell, read from the kit's primitive GDS with `gds readonly true` so that its layers reach the GDS unchanged. Magic's own npn generator is not used, because the DRC deck refuses its output.

A 1:8 array is made of M x N tiles of 3x3 units. Q1 is the centre unit of each tile and the eight units around it belong to Q2, so both groups share one centroid at the centre of the array. A plain array holds M x N units of one device. Either kind is surrounded by one ring of dummy units and then by a closed ptap guard ring.

Every unit is its own instance, on a pitch of 6.70 um by 7.11 um (1340 and 1422 steps of the 5 nm grid), which is the kit cell's outline, so neighbouring units abut. The wiring of a unit is the same everywhere:

- a Metal1 strap to the right of the device joins base and collector;
- the emitter's Metal2 pad lies under a 1 um Metal2 column that runs through every unit of a column to the VSS rails, which sit on Metal2 over the top and bottom of the guard ring;
- a Via1 and Via2 stack lifts the node to one of two Metal3 tracks in the row, one for Q1 and one for Q2, and each net's tracks end on a Metal4 trunk right of the array;
- a dummy's strap is tied to its own emitter pad, so all of its terminals sit at VSS;
- the kit cell's own p+ ring gets a row of contacts and Metal1, and two Via1 cuts at its top and bottom join it to the emitter column, so every unit has a substrate tie within a few um.

The Metal2 landing under each node via is 0.3 by 0.5 um, because a 0.3 um square breaks the Metal2 minimum area (M2.d, 0.144 um2).

| port | layer | meaning |
|---|---|---|
| Q1 | Metal4 trunk | base and collector of the Q1 units (1:8 arrays) |
| Q2 | Metal4 trunk | base and collector of the Q2 units (1:8 arrays) |
| Q | Metal4 trunk | base and collector of all units (plain arrays) |
| VSS | Metal1 guard ring | emitters, substrate, dummies and ring |

Each parameter set is a file in tests/cases, for example:

    generator npn_array
    cell npn_1to8_7x7
    pattern 1to8
    tiles 7 7

A plain array takes `pattern plain` and `units M N`. Tiles run from 1 to 16 and plain units from 1 to 48 in each direction. The cell's name must equal the file's name.

## Results

The figures below come from `signoff run signoff/primitives.toml` in the CI run of 25 December 2026 (signoff 1.6c). Each array is clean in the kit's DRC deck (main and extra rules), matches its generated netlist in LVS and meets the row npn_dvbe_error at every corner. The rows of the mirrors and pairs have no bench yet and stand in signoff/pending, and the resistor arrays have their own section below. The area is the figure that the lvs check reports.

| cell | units (active, dummy) | outline | area | dVbe at tt | dVbe at slow_cold | dVbe at fast_hot | largest dVbe error |
|---|---|---|---|---|---|---|---|
| npn_1to8_1x1 | 1 + 8, 16 | 40.3 x 38.8 um | 1566 um2 | 55.06 mV | 42.31 mV | 73.25 mV | 8e-9 % |
| npn_1to8_2x2 | 4 + 32, 28 | 60.4 x 60.1 um | 3636 um2 | 55.04 mV | 42.28 mV | 73.27 mV | 5e-8 % |
| npn_1to8_7x7 | 49 + 392, 88 | 160.9 x 166.7 um | 26847 um2 | 55.06 mV | 42.29 mV | 73.89 mV | 3.6e-6 % |
| npn_plain_7x7 | 49, 32 | 65.5 x 67.2 um | 4409 um2 | 55.04 mV | 42.28 mV | 73.30 mV | 3e-7 % |

The specification's limit on the dVbe error is 0.2 %. The npn bench (benches/npn.sp) drives 1 uA into each node of a 1:8 array and into the same numbers of separate kit npn13G2 devices in the same deck. A plain array has no pair, so the bench builds it twice, at 1 uA and at 8 uA, and takes dVbe from that current ratio. The error is |dVbe(array) - dVbe(kit)| / dVbe(kit). With the dummies tied off and no wire resistance given to npn wires, the extracted arrays track the kit devices to numerical noise.

Two hand calculations bound these figures. At 27 C, n VT ln 8 with the model's n of 1.018 gives 54.7 mV, against 55.06 mV simulated. At 120 C it gives 71.7 mV against 73.25 mV, and at -40 C 42.5 mV against 42.31 mV. The remaining differences come from the base current at 20 nA a unit and from the HBT corners. Note that at fast_hot the reference array's dVbe is 0.6 mV above that of the single tile, and the kit devices in the same bench show the same, so it comes from the device count at these currents (2.6 nA a Q2 unit) and not from the layout. Its cause has not been studied yet. The outline of npn_1to8_1x1 from the pitch, trunks and ring is 40.30 by 38.75 um, or 1561.6 um2, and the lvs figure of 1566.4 um2 adds the 0.03 um by which the ring's pSD grows on each side.

## Resistor arrays

The reference's matched resistors are rppd: R1 with R3, R2a with R2b, and the rppd part of R4a with that of R4b, which the plan puts in series with rsil. The resistor array generator draws them as one row of vertical segments, each an instance of the kit's rppd or rsil drawn by the kit's Magic device procedure (sg13g2::rppd or sg13g2::rsil, without its own guard ring, vias or bar contacts). Every segment of a group has the same width and length, and the segments of each group are joined head to head into one series string. An end dummy sits at each end of the row. It is the same segment as its neighbour, with both heads and its substrate tied to the guard ring. A closed ptap ring from the guard ring generator surrounds the row.

The segments of one device sit 0.30 um apart, body edge to body edge, so their SalBlock, pSD and EXTBlock merge across the row. The kit's deck allows separate rppd bodies from 0.18 to 0.36 um apart, where the markers merge, and from 0.82 um up, where each keeps its own. The choice is one variable of the generator, and nothing else depends on it. An rppd next to an rsil keeps 1.0 um, which clears the rsil's pSD space (Rsil.d) and the EXTBlock to pSD space (EXTB.c).

Each string starts at the bottom head of its group's first segment and runs through the group's segments in row order, changing sides at every segment. Every link between two segments goes up a Metal1 stub from each head to a Via1 and across on a Metal2 track, also between neighbours. That way each segment of every group carries the same strap, so the straps cancel in a ratio. Links that overlap in x take separate tracks, and each pin gets a full-width Metal2 track of its own, outside the links. Groups joined by `series` form one string, with the joint as a port.

Magic writes rppd without EXTBlock (111/0), and it reads a GDS body back as rppd only where EXTBlock covers it. So the build adds an EXTBlock box, 0.18 um around the poly, to the GDS structure of every rppd segment that the kit's procedure made. Boxes of neighbouring segments overlap, which is the merged style.

| port | layer | meaning |
|---|---|---|
| A1, A2 (one pair for each string) | Metal2 track | ends of the string of group A |
| AC (a joint of `series AC`) | Metal2 track | between the last segment of group A and the first of group C |
| VSS | Metal1 guard ring | substrate, ring and dummies |

A case names its groups by one capital letter each. Device, width, length and segment count take one value for every group or one for each group, and `order` gives the row from left to right. A word of the order may carry a count (8*ABBA), and an order shorter than the row repeats. For example, the R2 pair:

    generator resistor_array
    cell res_r2_pair
    device rppd
    width 0.5
    length 40.83
    groups A B
    segments 32 32
    order ABBA
    dummies 1 1

Widths and lengths must be whole multiples of 10 nm, so that the body's centre lies on the 5 nm grid, and at least the kit's 0.5 um. The generator refuses an unknown device, a group without segments, an order that names a group the case does not hold or gives a group the wrong count, and a series that names an unknown group, before any file is written.

### Cases

The sizes come from the reference's schematic. One segment of rppd 0.5 um wide has 260 ohm a square over w + 12 nm and 70 ohm a head in the kit's model, so 0.5/40.83 um is 20.87 kohm.

| cell | groups | segment | order | outline | area |
|---|---|---|---|---|---|
| res_r2_pair | A, B: 32 each, R2a and R2b | rppd 0.5/40.83 um | ABBA | 56.2 x 49.6 um | 2786 um2 |
| res_r1_r3 | A: 10 (R1), B: 26 (R3) | rppd 1/31.54 um | a row symmetric about its centre | 52.8 x 40.3 um | 2127 um2 |
| res_r4_pair | A, B: 16 rppd each; C, D: 36 rsil each; strings AC and BD | rppd 0.5/47.83 um, rsil 0.5/47.99 um | 9*CDDC 8*ABBA 9*CDDC | 89.5 x 59.0 um | 5283 um2 |
| res_small_pair | A, B: 2 each | rppd 0.5/10 um | ABBA | 8.2 x 17.6 um | 143 um2 |
| res_rsil_single | A: 1 | rsil 0.5/10 um | A | 5.7 x 15.0 um | 86 um2 |

Each R2 group holds the schematic's R2ha and R2a (0.5/971.25 and 0.5/343.85 um) as one string of 667.97 kohm, 0.020 % below the two pieces. The schematic puts the trim ladder between those two pieces, at 74 % of the fixed rppd, which is no whole number of the 32 segments, so the reference's layout still needs a tap or two arrays (pending `nemap:r2_array_tap`). R1 and R3 are 10 and 26 segments 1 um wide, as the schematic has drawn them since the amplifier's share of the spread was cut (Bandgap reference, section Untrimmed spread), a ratio of 2.6 against the schematic's 2.6068 (0.26 % low), which lowers VREF by about 1.5 mV. That is the closest whole ratio of a row symmetric about its centre with fewer than 40 segments (23:60 would give 0.07 % with 83 segments of 6.76 um, whose heads are 4 % of each segment). The R4 pair's rsil is about 5 % of R4 at the mid code, the larger of the two shares that the mix study tried. The schematic's R4 is still all rppd, and the issue of the scheme's rppd and rsil ratio chooses the share.

All five cells are clean in the kit's DRC deck, match their generated netlists in LVS with device sizes, extract with wire resistance (parasitics = "rc") and pass the layout check (`signoff run signoff/primitives.toml` and `make check-layout` in the work tree on 26 December 2026).

### Ratio against kit devices

The res bench (benches/res.sp, written by benches/res_bench.tcl from the cases) drives 1 uA from the supply rail into each string of every extracted array, with the string's far end on ground. The same segments as separate kit instances, strung the same way, get the same currents in the same deck. The bench prints each group's resistance in the array and in the kit string, and the ratio of each string to the first against the same ratio of the kit strings. An array of one string has no ratio. The figures are from `signoff run signoff/primitives.toml` in the work tree on 26 December 2026.

| cell | ratio | error at tt | error at slow_cold | error at fast_hot |
|---|---|---|---|---|
| res_r2_pair | 1.00002 | 0.0020 % | 0.0019 % | 0.0022 % |
| res_r1_r3 | 2.59965 | 0.0136 % | 0.0125 % | 0.0149 % |
| res_r4_pair | 1.00008 | 0.0079 % | 0.0073 % | 0.0085 % |
| res_small_pair | 1.00004 | 0.0036 % | 0.0033 % | 0.0040 % |

The specification's limit is 0.2 % at every corner (row res_ratio_error).

Magic finds the straps in series with each group, and the bench shows them as the difference between the array's group and its kit string. At tt:

| cell | group | array | kit string | added by the layout |
|---|---|---|---|---|
| res_r2_pair | A | 668.971 kohm | 667.968 kohm | 1003 ohm |
| res_r2_pair | B | 668.985 kohm | 667.968 kohm | 1017 ohm |
| res_r1_r3 | A (R1) | 81.951 kohm | 81.732 kohm | 219 ohm |
| res_r1_r3 | B (R3) | 213.043 kohm | 212.502 kohm | 541 ohm |
| res_r4_pair | A, B (rppd) | 391.366, 391.379 kohm | 390.859 kohm | 507, 520 ohm |
| res_r4_pair | C, D (rsil) | 25.046, 25.066 kohm | 23.905 kohm | 1141, 1161 ohm |
| res_small_pair | A, B | 10.499 kohm | 10.436 kohm | 62 ohm |
| res_rsil_single | A | 183.0 ohm | 152.6 ohm | 30 ohm |

A link between two segments extracts as 49.06 to 49.09 ohm in res_small_pair (`signoff extract signoff/primitives.toml res_small_pair`). By hand, from the extraction rules of the kit's Magic technology, a poly contact is 15 ohm and a Via1 cut 9 ohm at each head, the Metal1 stubs add 0.39 to 0.83 ohm (0.11 ohm a square, 0.3 um wide, 0.53 or 1.13 um to the track) and the Metal2 track 0.23 to 0.70 ohm (0.088 ohm a square), which gives 49.06 and 49.09 ohm. A pin adds about 25 ohm. With parasitics, signoff gives the kit's model postsim=1, which drops 9 ohm from each head of a 0.5 um segment (rppd and rsil alike), because the extraction brings the contact. For R2's group A that is 31 links and two pins, about 1572 ohm, less 64 heads of 9 ohm, about 996 ohm against the 1003 ohm in the table. The contacts dominate, so the added resistance is nearly the same for every segment, whatever the link's length.

In an rppd group the straps add 0.13 to 0.39 % and cancel in the ratios. On rsil they add 4.8 % at tt (6.0 % at slow_cold and 3.6 % at fast_hot), because an rsil segment of 48 um is only 664 ohm. In the R4 pair that raises each R4 by 0.4 % and its rsil share from 5.8 to 6.0 % of the string, which the tc bench will see once the reference runs on the extracted layout.

The kit strings at tt agree with the model by hand (260 ohm a square over w + 12 nm and 70 ohm a head for rppd, 7 ohm a square over w + 20 nm and 9 ohm a head for rsil) within 0.01 % for every group of rppd and of rsil, and the test holds every group to 2 %.

### Mismatch of the R2 pair

The res_match bench (benches/res_match.sp) drives 1 uA into each string of the extracted res_r2_pair and prints the ratio of R2a to R2b. signoff runs it over 20 fixed-seed mismatch samples at each corner, against the specification's limit of 0.2 % on sigma/mean (row res_ratio_mismatch). From `signoff run signoff/primitives.toml` in the work tree on 26 December 2026:

| corner | mean ratio | sigma | sigma/mean |
|---|---|---|---|
| tt | 1.00010 | 0.00102 | 0.102 % |
| slow_cold | 1.00011 | 0.00102 | 0.102 % |
| fast_hot | 1.00010 | 0.00102 | 0.102 % |

The kit draws every rppd instance's sheet resistance with 1.5 % sigma over the square root of its area in um2, its width with 0.01 um over the square root of its length in um, and its length with 0.01 um over the square root of its width. By hand, a segment of 0.5/40.83 um varies by 0.33 % in sheet resistance, 0.31 % in width and 0.03 % in length, so a group of 32 varies by 0.080 % and the ratio of two groups by 0.113 %. The samples give 0.102 %, within the 16 % that a sigma from 20 samples is uncertain by. The mismatch is relative, so the same seeds give the same sigma/mean at every corner.

### The spacing fault

The requirements ask that an rppd spacing cut fails DRC. The patch tests/faults/rppd_spacing_cut.patch moves the R2 array's segments from the row's centre on by 0.15 um to the left, so two neighbouring bodies are 0.15 um apart, inside the merged style. On that patched copy, with drc and lvs run on res_r2_pair alone (26 December 2026), the kit's DRC reported Gat.b (GatPoly space 0.18 um) twice, on the poly of the two heads at y = -20.63 and 20.63 um, and no other rule, and LVS passed. The entry in signoff/primitives.toml asks for drc:res_r2_pair/Gat.b, so the fault counts only if that rule fires, and `signoff run signoff/primitives.toml` (work tree, 26 December 2026) reports it caught.

A cut into the legal window from 0.18 to 0.36 um would pass the deck. The separate style was built once on a copy of the generator with that variable changed, outside CI (signoff run with drc and lvs on res_r2_pair, res_r4_pair and res_rsil_single, 26 December 2026). It was clean, with the R2 pair at 4355 um2 against 2786 um2 merged. Cut to 0.60 um there, the deck reported EXTB.b only. Sal.b did not fire, because Magic's GDS output closes SalBlock gaps below 0.42 um itself, so a fault for that style has to name EXTB.b.

## Guard ring

The guard ring generator draws a closed ptap ring around a box, or around a cell already drawn in Magic. Its four sides are p+ active with a row of contacts and Metal1, and they overlap at the corners. The ring is 0.6 um wide by default (0.6 um is also the least width it accepts) and lies 1 um outside the box. Around a cell drawn in Magic the box is Magic's bounding box, which for the kit's npn13G2 lies 70 nm inside the cell's GDS outline, so the ring keeps 0.93 um of clearance there. The n-well (ntap) form is not built yet.

## Mismatch of the reference array

The npn_match bench (benches/npn_match.sp) drives 1 uA into each node of the extracted npn_1to8_7x7 and prints dVbe. signoff runs it over 20 fixed-seed mismatch samples at each corner, against the specification's limit of 2 % on sigma/mean of dVbe (row npn_dvbe_mismatch). The figures are from `signoff run signoff/primitives.toml` in the work tree on 26 December 2026.

| corner | mean dVbe | sigma | sigma/mean |
|---|---|---|---|
| tt | 55.21 mV | 0.487 mV | 0.882 % |
| slow_cold | 42.41 mV | 0.374 mV | 0.882 % |
| fast_hot | 74.10 mV | 0.651 mV | 0.878 % |

The kit draws the area of every npn13G2 from a normal distribution with 10 % sigma. By hand, the areas of Q1 (49 units) and Q2 (392 units) then vary by 1.43 % and 0.51 %, so ln(8) = 2.079 moves by 1.52 % of one, which is 0.73 % of dVbe at any temperature. The samples give 0.88 %, and sigma/mean is the same at the three corners, as an area-only mismatch predicts. A sigma from 20 samples is itself uncertain by about 16 %.

## Layout check

The layout check reads a built GDS, never the generator's description, so a damaged file is judged as it is. `make check-layout` runs it on every case, one cell to a call:

    tclsh lib/nemap/check_layout.tcl build/gds/npn_1to8_7x7.gds npn_1to8_7x7

Magic reads the GDS, flattens the cell and extracts it, and the check reads the flattened cell and the extraction. It prints one figure line and one verdict line, and exits 1 unless the cell passes. A missing or cut-off GDS, a GDS without the cell, a cell with no ring, no label or no matched group, a line of Magic's files that the check cannot parse, and a non-Manhattan shape on a tap or Metal1 layer all fail with a message.

Rings are found from the tap diffusion alone (p+ taps, and n+ taps for n-well rings, with their contacts). The check splits it into connected pieces, where two shapes join only along an edge, never at a corner, and counts the holes of each piece. A piece with a hole is a ring, and over its whole loop the Metal1 must be closed as well, and the contacts must have no gap of more than 0.45 um edge to edge. The rows of cuts that Magic writes leave at most 0.385 um, at a corner of npn_1to8_1x1's ring (the check, run on the four built cells on 26 December 2026 with this limit set to 380 nm, failed that ring, and with 390 nm passed every ring), and one missing cut leaves at least 0.52 um by the kit's cut size and spacing. A tap piece with no hole whose box holds a device is a ring with a gap. One closed ring must hold every device, which means that each device has that ring to its left, right, top and bottom.

Matched groups come from the extraction. Devices of one model and size whose terminals reach the same labelled nets form a group, so the Q1 units, the Q2 units and the dummies tied to VSS are three groups. A terminal on an unlabelled net of its own counts as open (Magic finds the npn13G2's emitter so), and devices that share an unlabelled net, such as the segments of a resistor string, count as one string. The centroid of a group is the mean of its device positions, where Magic places each device at the lower left corner of its first tile. For an npn13G2 that is the corner of the base region, 1.015 um left of and 2.470 um below the emitter's centre. Every unit of a group has the same offset, so the differences between groups do not depend on it. Groups of one kind are compared in pairs, in whole grid steps, and a difference of more than one step (5 nm) in x or in y fails.

| cell | rings | groups (units) | centroid of every group | largest difference |
|---|---|---|---|---|
| npn_1to8_1x1 | 26 | Q1 (1), Q2 (8), VSS (16) | 12.385, 11.750 um | 0.0 nm |
| npn_1to8_2x2 | 65 | Q1 (4), Q2 (32), VSS (28) | 22.435, 22.415 um | 0.0 nm |
| npn_1to8_7x7 | 530 | Q1 (49), Q2 (392), VSS (88) | 72.685, 75.740 um | 0.0 nm |
| npn_plain_7x7 | 82 | Q (49), VSS (32) | 25.785, 25.970 um | 0.0 nm |
| res_r2_pair | 1 | A1/A2 (32), B1/B2 (32), VSS (2) | 25.750, -20.415 um | 0.0 nm |
| res_r1_r3 | 1 | A1/A2 (10), B1/B2 (26), VSS (2) | 14.550, -7.955 um | 0.0 nm |
| res_r4_pair, rppd | 1 | A1/AC (16), B1/BD (16) | 42.450, -23.915 um | 0.0 nm |
| res_r4_pair, rsil | 1 | AC/C2 (36), BD/D2 (36), VSS (2) | 42.450, -23.995 um | 0.0 nm |
| res_small_pair | 1 | A1/A2 (2), B1/B2 (2), VSS (2) | 1.750, -5.000 um | 0.0 nm |
| res_rsil_single | 1 | A1/A2 (1), VSS (2) | 0.550, -5.000 um | 0.0 nm |

Each npn array has one ring of its own and one in every unit, where the kit cell's p+ ring gets contacts and Metal1. A resistor array has its own ring only. Magic places a resistor at the lower left corner of its body, so R2's groups sit at the centre of the row (26.0 um, from 66 segments on a pitch of 0.8 um) less half a segment's width and half its length, which is (25.750, -20.415) um. The rppd and rsil groups of the R4 pair are of different kinds and are not compared with each other, and they differ by 80 nm in y because the rsil segments are 0.16 um longer. The figures are from `make check-layout` in the work tree on 26 December 2026. By hand, the reference array's units sit on a pitch of 6.70 by 7.11 um with 23 units a side, and Q1 holds columns and rows 2, 5, ... 20, so every group's mean column and row is 11. With the offset above, that is (72.685, 75.740) um, which the tests compare with the figure line.

The requirements name two faults for the check. Each is a patch in tests/faults, and `signoff run signoff/primitives.toml` applies it to a copy, rebuilds every cell and runs `make check-layout`. The kit's DRC and LVS were run on the same patched copies with `signoff run signoff/primitives.toml --only drc,lvs`.

| fault | the layout check | kit DRC | kit LVS |
|---|---|---|---|
| the right side of npn_1to8_2x2's guard ring deleted | fails: the ring is open and no closed ring holds every device | passes | passes |
| in npn_1to8_7x7, the first tile's Q1 unit swapped with the Q2 unit to its right | fails: the centroids of Q1 and Q2 are 153.8 nm apart in x | passes | passes |

Neither fault breaks a rule or the netlist, because the other three sides still join the ring to VSS and the swapped units keep their counts. By hand, the swap moves Q1 by 6.7 um / 49 = 136.7 nm and Q2 by 6.7 um / 392 = 17.1 nm the other way, 153.8 nm in all.

The resistor arrays' tests (tests/test_resistor_array.tcl) build a pair in the order AABB, where the check fails the centroids of A and B by 1600.0 nm in x, which is two pitches by hand. The tests of the check (tests/test_layout_check.tcl) draw a 1:8 tile in Magic and cut its ring by 5 nm, which fails, and move the Q1 unit or the eight Q2 units by one and by two grid steps in x and in y, where one step passes and two fail. They also run the check on made-up shapes (contacts 450 nm apart pass and 455 nm fail, a ring along an L that holds a point in its hole but not one in its notch, pairs of groups in both orders) and on a missing GDS, a cut-off GDS, a cell without labels and garbled records.

Two limits of the check are known. A device's position is a corner of its first tile, so two units of one kind drawn mirrored would differ by the tile's size, which no generator does yet (pending `nemap:layout_check_mirrored`). The ring test reads tap diffusion, so a ring drawn only in Metal1 is not a ring.
