# Nemap

Nemap is a Tcl library of Magic layout generators for the 1.2 V devices of IHP SG13G2. Each generator draws a cell from one description and writes both its GDS and the SPICE netlist that LVS compares it with. The first block built with it is a sub-1 V current-mode bandgap reference with curvature compensation and two 10-bit trims. A class-AB rail-to-rail buffer follows at schematic level.

The reference's schematic is in xschem/ (bandgap.sch, its symbol, the two trim ladders and their gate drivers), and `make` netlists it with xschem to build/spice/bandgap.spice. The testbenches of signoff's line, supply, spread, psrr and startup benches are xschem schematics too (xschem/tb_*.sch, with the trim-code source that xschem/trim_code.tcl writes and the HBTs' self-heating nodesets that xschem/thermal_nodesets.tcl writes), and `make` netlists each to a plain deck in build/spice. The document Bandgap reference describes the design and its figures, which so far are at schematic level: every row of the specification at the three corners, the trim ladders, the amplifier's loop and offset, the spread budget, and the R1 and start-up faults. The benches that signoff does not run are not part of CI. Each runs from the project's root with `PDK=ihp-sg13g2`:

| command | figures | notes |
|---|---|---|
| `tclsh benches/loop.tcl -jobs 4` | loop gain, phase and gain margin, amplifier gain and the supply's change of A - B at three corners and three temperatures (`-corners` adds the crossings) | the 120 C points take longest, and the supply sweep at -40 C and 1.08 V did not finish within 30 minutes at two crossings |
| `tclsh benches/offset.tcl -corner tt -jobs 6` | input offset over 40 mismatch samples at tt, slow_cold or fast_hot | samples where Newton fails take a 1 ms transient; on the present schematic the operating points fail (pending `nemap:offset_corners`) |
| `tclsh benches/ladder.tcl -run schematic` | the trim ladders' closed and open resistance | six corners, four codes each |
| `tclsh benches/op_points.tcl` | the operating point at each corner | about a minute |
| `tclsh benches/device_study.tcl` | single-device figures behind the sink, start-up and leakage-twin sizes | a few seconds |
| `tclsh benches/spread_budget.tcl -jobs 4` | untrimmed spread at fast_hot with one mismatch group at a time | about 7 minutes on 4 cores |
| `tclsh benches/trimmed_spread.tcl -jobs 3` | the trim search on 40 mismatch samples at tt, written to doc/trimmed_spread.md | about 40 minutes on 3 cores |
| `tclsh benches/headroom.tcl` | the headroom of every mirror, cascode and amplifier device at 1.08 and 1.32 V, at the corners and crossings, R2 codes 0 and 1023 | about 3 minutes on 2 cores |
| `tclsh benches/psrr_tone.tcl` | PSRR at 1 kHz at tt from a 10 mV sine on VDD, against the AC figure | see Bandgap reference, section Line regulation and PSRR |
| `python3 benches/vref_plot.py` | doc/vref_trimmed.png from the tc bench's runs in build/signoff/bandgap | needs matplotlib |

The library so far holds the npn13G2 array generator (1:8 common-centroid tiles of 3x3, or a plain array, each in a ring of dummy units), the resistor array generator (rppd or rsil segments in one row, each group a series string, with end dummies), the ptap guard ring generator and the layout check, which reads a built GDS in Magic and fails a cell whose guard ring is open or whose matched groups have centroids more than one grid step apart. The document Primitive cells describes the arrays, the check and their figures. The decks of the npn and res benches are written from the cases by benches/npn_bench.tcl and benches/res_bench.tcl (`make benches`). Three further packages serve the benches and need neither Magic nor the kit: `nemap::measure` (box TC, line regulation, trim decoder, settling time, the coherent single-tone reader and the reader for ngspice tables), `nemap::trim` (the search for the two trim codes) and `nemap::bench` (netlist edits, nodesets and the ngspice job pool that the benches share). The document Measurement routines and the trim search describes them.

## Use

On a fresh machine, from the project's root:

    make                # every layout and netlist of tests/cases, one cell to a file in build/gds and build/spice
    make test           # the tests
    make check-layout   # the layout check on every cell of tests/cases

The build needs Magic, xschem, the kit in `$PDK_ROOT/ihp-sg13g2` and tclsh. The Makefile sets `PDK=ihp-sg13g2`, which the kit's `.spiceinit` also reads. A generator can be run on one case by itself:

    PDK=ihp-sg13g2 tclsh lib/nemap/build.tcl tests/cases/npn_1to8_7x7.case build

and the layout check on one built cell:

    PDK=ihp-sg13g2 tclsh lib/nemap/check_layout.tcl build/gds/npn_1to8_7x7.gds npn_1to8_7x7

In Magic, started with the kit's rc file (`$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`), the package loads with `lappend auto_path lib; package require nemap`.

## Sign-off

Sign-off is the command `signoff`, which the project needs and does not contain. It is configured in signoff/primitives.toml, signoff/bandgap.toml and signoff/buffer.toml, each of which includes its locked limits file:

    signoff run signoff/primitives.toml

Only a run whose last line is SIGNOFF PASS is signed off. What is not met or not built yet is listed with its reason in signoff/pending, which CI prints. CI is `.ci/run`.

## Layout of the project

| folder | contents |
|---|---|
| lib/nemap | the Tcl package `nemap` |
| tests/cases | one parameter set a file, each built by make |
| tests | Tcl tests, each ending on a line `N passed, N failed` |
| benches | ngspice decks, and the scripts that write the generated ones |
| signoff | sign-off configurations, locked limits and the pending list |
| xschem | schematics and symbols |
| doc | datasheets, the design review table and reports |
