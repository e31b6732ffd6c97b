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

The figures below come from `signoff run signoff/primitives.toml` in the CI run of 25 December 2026 (signoff 1.6c). Each array is clean in the kit's DRC deck (main and extra rules), matches its generated netlist in LVS and meets the row npn_dvbe_error at every corner. The run ends with SIGNOFF OPEN, because the three rows locked since (npn_dvbe_mismatch, res_ratio_error and res_ratio_mismatch) have no bench yet and stand in signoff/pending. The area is the figure that the lvs check reports.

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
