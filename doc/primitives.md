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

The figures below come from `signoff run signoff/primitives.toml` in the CI run of 25 December 2026 (signoff 1.6c). Each array is clean in the kit's DRC deck (main and extra rules), matches its generated netlist in LVS and meets the row npn_dvbe_error at every corner. The rows of the resistor arrays, mirrors and pairs have no bench yet and stand in signoff/pending. The area is the figure that the lvs check reports.

| cell | units (active, dummy) | outline | area | dVbe at tt | dVbe at slow_cold | dVbe at fast_hot | largest dVbe error |
|---|---|---|---|---|---|---|---|
| npn_1to8_1x1 | 1 + 8, 16 | 40.3 x 38.8 um | 1566 um2 | 55.06 mV | 42.31 mV | 73.25 mV | 8e-9 % |
| npn_1to8_2x2 | 4 + 32, 28 | 60.4 x 60.1 um | 3636 um2 | 55.04 mV | 42.28 mV | 73.27 mV | 5e-8 % |
| npn_1to8_7x7 | 49 + 392, 88 | 160.9 x 166.7 um | 26847 um2 | 55.06 mV | 42.29 mV | 73.89 mV | 3.6e-6 % |
| npn_plain_7x7 | 49, 32 | 65.5 x 67.2 um | 4409 um2 | 55.04 mV | 42.28 mV | 73.30 mV | 3e-7 % |

The specification's limit on the dVbe error is 0.2 %. The npn bench (benches/npn.sp) drives 1 uA into each node of a 1:8 array and into the same numbers of separate kit npn13G2 devices in the same deck. A plain array has no pair, so the bench builds it twice, at 1 uA and at 8 uA, and takes dVbe from that current ratio. The error is |dVbe(array) - dVbe(kit)| / dVbe(kit). With the dummies tied off and no wire resistance given to npn wires, the extracted arrays track the kit devices to numerical noise.

Two hand calculations bound these figures. At 27 C, n VT ln 8 with the model's n of 1.018 gives 54.7 mV, against 55.06 mV simulated. At 120 C it gives 71.7 mV against 73.25 mV, and at -40 C 42.5 mV against 42.31 mV. The remaining differences come from the base current at 20 nA a unit and from the HBT corners. Note that at fast_hot the reference array's dVbe is 0.6 mV above that of the single tile, and the kit devices in the same bench show the same, so it comes from the device count at these currents (2.6 nA a Q2 unit) and not from the layout. Its cause has not been studied yet. The outline of npn_1to8_1x1 from the pitch, trunks and ring is 40.30 by 38.75 um, or 1561.6 um2, and the lvs figure of 1566.4 um2 adds the 0.03 um by which the ring's pSD grows on each side.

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

Each array has one ring of its own and one in every unit, where the kit cell's p+ ring gets contacts and Metal1. The figures are from `make check-layout` in the work tree on 26 December 2026. By hand, the reference array's units sit on a pitch of 6.70 by 7.11 um with 23 units a side, and Q1 holds columns and rows 2, 5, ... 20, so every group's mean column and row is 11. With the offset above, that is (72.685, 75.740) um, which the tests compare with the figure line.

The requirements name two faults for the check. Each is a patch in tests/faults, and `signoff run signoff/primitives.toml` applies it to a copy, rebuilds every cell and runs `make check-layout`. The kit's DRC and LVS were run on the same patched copies with `signoff run signoff/primitives.toml --only drc,lvs`.

| fault | the layout check | kit DRC | kit LVS |
|---|---|---|---|
| the right side of npn_1to8_2x2's guard ring deleted | fails: the ring is open and no closed ring holds every device | passes | passes |
| in npn_1to8_7x7, the first tile's Q1 unit swapped with the Q2 unit to its right | fails: the centroids of Q1 and Q2 are 153.8 nm apart in x | passes | passes |

Neither fault breaks a rule or the netlist, because the other three sides still join the ring to VSS and the swapped units keep their counts. By hand, the swap moves Q1 by 6.7 um / 49 = 136.7 nm and Q2 by 6.7 um / 392 = 17.1 nm the other way, 153.8 nm in all.

The tests of the check (tests/test_layout_check.tcl) draw a 1:8 tile in Magic and cut its ring by 5 nm, which fails, and move the Q1 unit or the eight Q2 units by one and by two grid steps in x and in y, where one step passes and two fail. They also run the check on made-up shapes (contacts 450 nm apart pass and 455 nm fail, a ring along an L that holds a point in its hole but not one in its notch, pairs of groups in both orders) and on a missing GDS, a cut-off GDS, a cell without labels and garbled records.

Two limits of the check are known. A device's position is a corner of its first tile, so two units of one kind drawn mirrored would differ by the tile's size, which no generator does yet (pending `nemap:layout_check_mirrored`). The ring test reads tap diffusion, so a ring drawn only in Metal1 is not a ring.
