# Measurement routines and the trim search

The reference's figures are computed by our own Tcl routines, and its two trim codes are found by our own search. Both are plain Tcl and need neither Magic nor the kit, so the benches load them with

    lappend auto_path lib
    package require nemap::measure
    package require nemap::trim

The routines take lists of numbers, usually the columns of a table that ngspice has written, and raise an error rather than return a figure from input they cannot trust.

## Routines

| routine | returns | definition |
|---|---|---|
| `box_tc temps values ?-from -to -reference?` | ppm/C | (max - min) / mean / (to - from), over the points from -40 to 120 C by default |
| `box_ppm spread reference span` | ppm/C | the same from three figures |
| `line_reg supplies values ?-from -to?` | mV/V | (max - min) / (to - from), over 1.08 to 1.32 V by default |
| `line_mv_per_v change span` | mV/V | the same from two figures |
| `trim_ohms code lsb` | ohm | sum of (1 - b) 2^i LSB over the ten bits |
| `trim_code code`, `trim_pattern code` | integer, pattern | a code in either form |
| `settle_time times values -start -target ?-band -min_run?` | dict of time and settled | last entry into target +-1 % that holds to the end, timed from start |
| `read_table path ?-min_rows -columns?` | dict of names and columns | a table written by wrdata or print |
| `printed output names` | dict of names and numbers | the figures that ngspice printed as `name = number`, each once |

The box TC is referred to the mean of the sweep's values, not to the value at 27 C, unless `-reference` gives a nominal value. Both the box TC and the line regulation use max - min, so a curve that bows between its end points is not read as flat. The sweep must reach both ends of the range, because a sweep that stops at 115 C would report a TC that is too low.

A trim code is given as its 10-bit pattern, MSB first with spaces allowed (`11 1011 0010`), or as an integer from 0 to 1023. Ten binary digits are always read as a pattern. A bit of 1 turns its gate on and shorts its segment, so code 0 leaves the whole ladder of 1023 LSB in series and code 1023 leaves none of it. Codes with 9 or 11 digits, hex, leading zeros on an integer and values past 1023 are refused.

The settling target comes from the caller. The startup bench takes it from an operating point at the same corner, never from the run's own last point, because a core that never starts would then be settled from the first point. A signal that ends outside the band has not settled, and its time is the run's length from the start. With `-min_run 200e-6` a shorter run is refused, so a slow creep or a ringing loop has time to show.

The table reader takes wrdata output (number columns, with or without a header of vector names) and print output (title, an `Index` header, page breaks with the header repeated). Print's index column must count up from 0 without a gap. A missing or empty file, a ragged row, a value that does not parse (including nan and inf), a second block of columns from a wide print and a stray line all fail with the file and line.

## Trim search

Vref(T) of the core is close to linear in the conductances 1/R2 and 1/R4, so three temperature sweeps give a model of Vref(T) at every pair of codes:

    Vref(T) = V0(T) + B(T) (G2 - G2,mid) + C(T) (G4 - G4,mid)

The first sweep is at the mid codes (512, 512), the second moves R2 by 128 codes and the third moves R4 by 128 codes. The least box TC of the model is found without simulation. The spread (max - min) of an affine family is convex in (G2, G4) and the mean is affine, so their ratio is quasiconvex. A ternary search over the R4 code, with a ternary search over the R2 code inside it, finds its least, and a local pass over the neighbouring codes settles integer ties. The pick is then swept. When the sweep and the model differ by more than 20 uV at any temperature, the model is fitted once more from the pick and one step of each code from it (the step turns inward at a rail), and the new pick is swept. The result is the pair with the least measured TC of all the pairs swept, and the TC printed is the one measured there.

Before it reports, the search sweeps the mid codes once more and fails if that sweep differs from the first by more than 1 uV at any temperature. Signoff keeps one sample's mismatch across alterparam and reset (design review S4), and this check makes any change of that a failure instead of a fit to noise.

At most 8 sweeps are needed: 3 for the model, 1 check, 2 for the refit, 1 more check and the repeat at the mid codes. The bound is 16 sweeps, counted in the sweep routine, and the search fails when a sweep past it would be needed. It also fails when the simulator fails to start, ends, prints an error, reports a row count other than the sweep's, or writes a table that the reader refuses. A code at a rail is a valid result, printed with the TC measured there, and the search then exits with status 0.

The search drives one ngspice process in pipe mode (`ngspice -p DECK`) in its run folder and sends, for each sweep:

    alterparam trim_r2=CODE
    alterparam trim_r4=CODE
    reset
    dc temp -40 120 5
    wrdata sweep_N.txt v(vref)

Each command is followed by an echoed marker, and its answer is read up to that marker. The deck must define `.param trim_r2=512 trim_r4=512` and decode them into the gate voltages, and the run folder must hold the `.spiceinit` for the kit's models. The caller gives each trimmed resistor as its value with every segment shorted and its LSB (`-r2 {BASE LSB}`), because the model works in conductance. Note that ngspice solves a DC sweep point only to reltol, and the chain of B-sources in the first test deck left errors of about 1 uV at the default reltol. The tc bench must therefore run with a tight reltol, or the model error will include solver noise. After the search, the tc bench writes the sweep at the chosen codes to trimmed.txt in its run folder (columns temp and vref), and fails if that sweep's box TC is not the one printed. benches/vref_plot.py draws the Vref(T) plot of the bandgap document from these files.

From a bench or a shell, on the behavioural test deck of the core (the nominal core of the synthetic model below, run in ngspice):

    tclsh lib/nemap/trim.tcl -deck tests/cases/trim_core.sp -folder build/example \
        -r2 "652167 173.84" -r4 "185645 90.714"

prints

    trim codes R2 10 0001 0001, R4 10 1010 0110
    code_r2 = 529
    code_r4 = 678
    tc_ppm = 0.6551
    sweeps = 5
    at_rail = 0
    model_error_uv = 2.84

and a line saying so when the refitted model still misses the sweep.

## Results

These figures come from `make test` on 25 December 2026 (tests/test_measure.tcl, tests/test_trim.tcl and tests/test_second_method.tcl).

The three answers that the requirements fix:

| routine | input | result | expected |
|---|---|---|---|
| box TC | 0.369 mV on 713.6 mV over -40 to 120 C | 3.2319 ppm/C | about 3.23 ppm/C |
| line regulation | 0.408 mV over 0.95 to 3 V | 0.19902 mV/V | 0.199 mV/V |
| trim decoder | 11 1011 0010, LSB 15.625 ohm | 1203.125 ohm | 1203.125 ohm |

Each routine was also compared with ngspice on the same data, in a test deck of ideal elements (tests/cases/second_method.sp):

| figure | ours | ngspice | method in ngspice | tolerance |
|---|---|---|---|---|
| box TC of a bowed Vref(T) | 3.35609 ppm/C | 3.35606 ppm/C | meas PP and AVG on the same sweep | 0.1 % |
| line regulation | 1.75208 mV/V | 1.75208 mV/V | meas PP on the same sweep | 0.001 % |
| trim at codes 946, 1, 512, 0, 1023 | 1203.125, 15968.75, 7984.375, 15984.375, 0 ohm | within 0.1 mohm of each | ladder of ideal resistors and switches, V/I | 0.01 ohm |

The box TC tolerance is wider because meas AVG integrates the curve while the routine averages the samples.

The search was run on synthetic Vref(T) tables from a Tcl model of the core (tests/core_model.tcl), served by a stand-in simulator that answers the same pipe commands (tests/fake_ngspice.tcl). The model has Q1 on a PTAT current and Q3 on a constant one, R4 with a TC of 1000 ppm/K, and its nominal optimum near codes 529 and 678. Each rail case moves R2 or R4 so that the optimum lies beyond that rail. The last column is the least TC that the core itself reaches within a few codes of the pick, where the test computed it.

| case | codes R2, R4 | TC (ppm/C) | sweeps | least nearby |
|---|---|---|---|---|
| optimum inside | 529, 678 | 0.6551 | 5 | 0.6535 at 528, 673 |
| R2 beyond code 0 | 0, 1023 | 39.55 | 7 | |
| R2 beyond code 1023 | 1023, 281 | 1.1036 | 8 | 1.1036 at the pick |
| R4 beyond code 0 | 893, 8 | 17.25 | 8 | 17.18 at 891, 0 |
| R4 beyond code 1023 | 451, 1020 | 3.7321 | 8 | 3.7321 at the pick |
| both beyond | 1023, 0 | 47.65 | 7 | |
| flat curve, R4 without effect | 512, 512 | 0 | 4 | |
| model cannot fit (bent core) | 516, 644 | 2.096 | 8 | |
| same core in ngspice (tests/cases/trim_core.sp) | 529, 678 | 0.6551 | 5 | |

Near an R4 rail the least TC can sit a few codes inside it, because one R2 LSB moves the tilt by a visible step and the best R2 code changes along the R4 axis. In the R4 case beyond code 0 the search stopped 8 codes inside the rail at a TC 0.4 % above the least nearby. The bent core has a term in the square of the R2 code that the model cannot follow, so its model still missed the sweep by 151 uV after the refit, and the search reported the best pair swept with status 0.

The tests also cover the limits of the search: a refit tolerance just above and just below the first check's error (2.84 uV), a bound of 5 sweeps that is just enough and 4 that is not, a drift at each reset of 0.24 uV (passes, 0.96 uV at the repeat) and 0.26 uV (fails), a sweep that fails, a simulator that ends, a garbled table and bad options. Deliberate errors put into copies of the routines and the search (a doubled figure, a swapped sense, max in place of min, the first settling entry in place of the last, no range check) each made at least one test fail. Those copies were run once, in a scratch folder outside the project, while the search was written, and they are not part of the tests.
