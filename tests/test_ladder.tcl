# Trim ladder bench: its figures, limits, netlist handling and ideal ladders in ngspice

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $harness::root benches ladder.tcl]

set root $harness::root
set folder [harness::folder ladder]
set ideal [file join $root tests cases ladder_ideal.sp]
set bench [file join $root benches ladder.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# resistance from voltage and current

test resistance_by_hand {
    expect {[close_to [ladder::resistance 0.0655 0.7e-6] 93571.4286 1e-3]} "R2 sense"
    expect {[close_to [ladder::resistance -6.8e-3 -0.08e-6] 85000 1e-6]} "R4 sense"
}

test resistance_refuses_bad_input {
    expect_error {ladder::resistance 0.01 0} "no current"
    expect_error {ladder::resistance 0.01 -1e-6} "the other way"
    expect_error {ladder::resistance -0.01 1e-6} "the other way"
    expect_error {ladder::resistance 0.0x1 1e-6} "not a number"
    expect_error {ladder::resistance nan 1e-6} "not a number"
    expect_error {ladder::resistance 0.01 {}} "not a number"
}

# the pin with less rest current, in either order
test through_current_from_the_quieter_pin {
    set current [ladder::through 0.70e-6 0.72e-6 1e-11 20e-9]
    expect {[close_to $current [expr {0.70e-6 - 1e-11}] 1e-18]} "p side gives $current"
    set current [ladder::through 0.72e-6 0.70e-6 20e-9 1e-11]
    expect {[close_to $current [expr {0.70e-6 - 1e-11}] 1e-18]} "n side gives $current"
    set current [ladder::through -0.08e-6 -0.12e-6 -1e-12 -40e-9]
    expect {[close_to $current [expr {-0.08e-6 + 1e-12}] 1e-18]} "R4 sense gives $current"
    expect_error {ladder::through 1e-6 1e-6 0 garbled} "not a number"
}

# LSB and percent

test error_in_lsb {
    expect {[close_to [ladder::error_lsb [expr {513 * 183.2}] 511 183.2] 1.0 1e-9]} "code 511"
    expect {[close_to [ladder::error_lsb 183.2 1023 183.2] 1.0 1e-9]} "code 1023"
    expect {[close_to [ladder::error_lsb [expr {1022 * 165.8}] 0 165.8] -1.0 1e-9]} "code 0"
    expect {[close_to [ladder::error_lsb [expr {511 * 165.8}] 512 165.8] 0.0 1e-9]} "code 512"
    expect_error {ladder::error_lsb 100 1024 183.2} "trim code"
}

test percent_of_trimmed_resistor {
    expect {[close_to [ladder::percent 781 781e3] 0.1 1e-12]} "R2"
    expect {[close_to [ladder::percent -424 424e3] -0.1 1e-12]} "R4"
    expect_error {ladder::percent 781 0} "must be positive"
    expect_error {ladder::percent inf 781e3} "not a number"
}

# limits

test limits_are_the_agreed_ones {
    expect {[dict get $ladder::limits closed] == 0.3} "closed gates"
    expect {[dict get $ladder::limits temperature] == 0.05} "temperature"
    expect {[dict get $ladder::limits supply] == 0.05} "supply"
}

test within_just_inside_and_just_past {
    foreach {key inside past} {closed 0.2999 0.3001 temperature 0.0499 0.0501 supply 0.0499 0.0501} {
        set limit [dict get $ladder::limits $key]
        expect {[ladder::within $inside $limit]} "$key $inside"
        expect {![ladder::within $past $limit]} "$key $past"
        expect {[ladder::within -$inside $limit]} "$key -$inside"
        expect {![ladder::within -$past $limit]} "$key -$past"
        expect {![ladder::within $limit $limit]} "$key at the limit"
    }
    expect_error {ladder::within {} 0.3} "not a number"
    expect_error {ladder::within 0.1 0} "must be positive"
}

# worst and largest, in both orders

test worst_in_either_order {
    expect {[ladder::worst {0.1 0.3 0.2}] == 0.3} "forward"
    expect {[ladder::worst {0.2 0.3 0.1}] == 0.3} "backward"
    expect_error {ladder::worst {}} "no values"
    expect_error {ladder::worst {0.1 x}} "not a number"
}

test largest_in_either_order {
    expect {[ladder::largest {-5 3}] == -5} "forward"
    expect {[ladder::largest {3 -5}] == -5} "backward"
    expect {[ladder::largest {2 -1}] == 2} "positive"
    expect_error {ladder::largest {}} "no values"
}

# figures of one corner from results

# results for R2 with the code 1023 resistance at -40 and 120 C, the code 511
# resistance at 1.08 and 1.32 V and the code 0 resistance at -40 and 120 C
proc results {closed_cold closed_hot low high open_cold open_hot} {
    set results {}
    foreach {temp closed open} [list -40 $closed_cold $open_cold 27 0 0 120 $closed_hot $open_hot] {
        dict set results [list $temp 1.2 1023] [dict create ohms $closed leak 1e-9]
        dict set results [list $temp 1.2 0] [dict create ohms [expr {1023 * 182.3 + $open}] leak 0]
    }
    dict set results {27 1.08 511} [dict create ohms [expr {512 * 182.3 + $low}] leak -3e-9]
    dict set results {27 1.32 511} [dict create ohms [expr {512 * 182.3 + $high}] leak 2e-9]
    return $results
}

test figures_just_inside {
    # 0.2999 % and 0.0499 % of 761.3 kohm
    set figures [ladder::figures r2 [results 2283.1387 2000 0 379.8887 0 0] 1.2]
    expect {[close_to [dict get $figures closed] 0.2999 1e-9]} "closed [dict get $figures closed]"
    expect {[dict get $figures closed_ok]} "closed judged a miss"
    expect {[close_to [dict get $figures supply] 0.0499 1e-9]} "supply [dict get $figures supply]"
    expect {[dict get $figures supply_ok]} "supply judged a miss"
    set figures [ladder::figures r2 [results 2000 2379.8887 0 0 0 0] 1.2]
    expect {[close_to [dict get $figures temperature] 0.0499 1e-9]} "temperature [dict get $figures temperature]"
    expect {[dict get $figures temperature_ok]} "temperature judged a miss"
}

test figures_just_past {
    # 0.3001 % and 0.0501 % of 761.3 kohm
    set figures [ladder::figures r2 [results 2000 2284.6613 381.4113 0 0 0] 1.2]
    expect {[close_to [dict get $figures closed] 0.3001 1e-9]} "closed [dict get $figures closed]"
    expect {![dict get $figures closed_ok]} "closed judged within"
    expect {[close_to [dict get $figures supply] -0.0501 1e-9]} "supply [dict get $figures supply]"
    expect {![dict get $figures supply_ok]} "supply judged within"
    set figures [ladder::figures r2 [results 2381.4113 2000 0 0 0 0] 1.2]
    expect {[close_to [dict get $figures temperature] -0.0501 1e-9]} "temperature [dict get $figures temperature]"
    expect {![dict get $figures temperature_ok]} "temperature judged within"
}

# the worst closed gates and the largest code 0 error, hot or cold
test figures_pick_either_temperature {
    set cold [ladder::figures r2 [results 1500 1000 0 0 -364.6 182.3] 1.2]
    set hot [ladder::figures r2 [results 1000 1500 0 0 182.3 -364.6] 1.2]
    foreach figures [list $cold $hot] {
        expect {[close_to [dict get $figures closed] [expr {100 * 1500 / 761.3e3}] 1e-9]} \
            "closed [dict get $figures closed]"
        expect {[close_to [dict get $figures open] -2.0 1e-9]} "open [dict get $figures open]"
    }
    expect {[dict get $cold temperature] < 0 && [dict get $hot temperature] > 0} "sign of the change"
    expect {[dict get $cold leak] == -3e-9} "largest leak [dict get $cold leak]"
}

test figures_need_every_run {
    set results [results 1000 1000 0 0 0 0]
    dict unset results {27 1.32 511}
    expect_error {ladder::figures r2 $results 1.2} "no result at 27 C, VDD 1.32 V, code 511"
}

# bias

test bias_between_the_two_points {
    lassign [ladder::bias r2 -40] volts amps
    expect {$volts == 0.233 && $amps == 0.87e-6} "R2 at -40 C: $volts $amps"
    lassign [ladder::bias r2 27] volts amps
    expect {[close_to $volts 0.19280 1e-12] && [close_to $amps 0.71925e-6 1e-18]} "R2 at 27 C: $volts $amps"
    lassign [ladder::bias r4 27] volts amps
    expect {[close_to $volts 0.54984375 1e-12] && [close_to $amps -0.08e-6 1e-18]} "R4 at 27 C: $volts $amps"
    lassign [ladder::bias r4 120] volts amps
    expect {$volts == 0.39} "R4 at 120 C: $volts"
    expect_error {ladder::bias r2 121} "outside"
    expect_error {ladder::bias r2 cold} "not a number"
}

# netlist

test pins_by_name {
    expect {[ladder::cell_pins $ideal ideal_r2] eq {vdd vss p n t9 t8 t7 t6 t5 t4 t3 t2 t1 t0}} \
        "bus pins of ideal_r2"
    expect {[ladder::cell_pins $ideal IDEAL_R4] eq {n p vss vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9}} \
        "pins of ideal_r4"
    set bits [lmap bit {9 8 7 6 5 4 3 2 1 0} {format {TRIM[%d]} $bit}]
    set path [write_file pins.sp [join [list \
        ".subckt schematic P N VDD VSS [join $bits]" .ends \
        ".subckt bad p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10" .ends \
        ".subckt wide p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t\[10\]" .ends \
        ".subckt mixed p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 b9" .ends \
        ".subckt twice p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t\[8\]" .ends \
        ".subckt short p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8" .ends \
        ".subckt open p n vdd vss t0"] \n]\n]
    expect {[ladder::cell_pins $path schematic] eq {p n vdd vss t9 t8 t7 t6 t5 t4 t3 t2 t1 t0}} \
        "pins of the schematic's form"
    expect_error {ladder::cell_pins $path bad} "pin 't10'"
    expect_error {ladder::cell_pins $path wide} "pin 't?10?'"
    expect_error {ladder::cell_pins $path mixed} "several names"
    expect_error {ladder::cell_pins $path twice} "t8 twice"
    expect_error {ladder::cell_pins $path short} "no pin for t9"
    expect_error {ladder::cell_pins $path open} "no .ends"
    expect_error {ladder::cell_pins $path lad4} "no subcircuit lad4"
    expect_error {ladder::cell_pins [file join $folder none.sp] lad4} "missing"
}

# a ladder of the reference's form, one line of its pass NMOS continued
proc kit_ladder {} {
    set lines {".subckt lad p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9"}
    set nodes {p s1 s2 s3 s4 s5 s6 s7 s8 s9 n}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set a [lindex $nodes [expr {9 - $bit}]]
        set b [lindex $nodes [expr {10 - $bit}]]
        lappend lines "XR$bit $a $b vss rppd w=1.0u l=[expr {1 << $bit}]u"
        lappend lines "XMN$bit $a t$bit $b vss sg13_lv_nmos\n+ w=20u l=0.3u ng=1 m=1"
        lappend lines "XMP$bit $a tb$bit $b $a sg13_lv_pmos w=20u l=0.3u ng=1 m=1"
        lappend lines "XMI${bit}p tb$bit t$bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1"
        lappend lines "XMI${bit}n tb$bit t$bit vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1"
    }
    lappend lines ".ends"
    join $lines \n
}

test resize_pass_gates_only {
    set source [write_file kit_ladder.sp [kit_ladder]\n]
    set sizes {sg13_lv_nmos {60 1} sg13_lv_pmos {40 0.3}}
    set target [ladder::copy_netlist $source lad [file join $folder resized.sp] $sizes]
    set fh [open $target r]
    set text [read $fh]
    close $fh
    expect {[regexp -all {sg13_lv_nmos  ?w=60u l=1u} $text] == 10} "pass NMOS"
    expect {[regexp -all {sg13_lv_pmos w=40u l=0.3u} $text] == 10} "pass PMOS"
    expect {[regexp -all {w=0.15u l=0.13u} $text] == 10 && [regexp -all {w=0.3u l=0.13u} $text] == 10} \
        "inverters changed"
    set plain [ladder::copy_netlist $source lad [file join $folder plain.sp] {}]
    set fh [open $plain r]
    set text [read $fh]
    close $fh
    expect {[regexp -all {w=20u l=0.3u} $text] == 20} "sizes changed without being asked"
}

test copy_keeps_the_cell_and_its_subcircuits {
    set source [write_file full.sp ".param unit=1\n[kit_ladder]\n.subckt other a b\n.param inner=2\nR1 a b 1k\n.ends\n.subckt top p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9\nXlad p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 lad\n.ends\nXtop a b vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 top\n.end\n"]
    set target [ladder::copy_netlist $source top [file join $folder top.sp] {}]
    set fh [open $target r]
    set text [read $fh]
    close $fh
    expect {[regexp {\n\.subckt lad } $text] && [regexp {\n\.subckt top } $text]} "subcircuits lost"
    expect {[regexp {\n\.param unit=1\n} $text]} "parameter lost"
    expect {![regexp {other|inner|Xtop|\n\.end\n} $text]} "too much copied:\n$text"
}

test resize_fails_without_pass_gates {
    expect_error {ladder::copy_netlist $ideal ideal_ladder [file join $folder nogates.sp] \
        {sg13_lv_nmos {60 1}}} "0 sg13_lv_nmos pass devices"
}

# options and kit

test options_refused {
    expect_error {ladder::parse {-netlist}} "pairs"
    expect_error {ladder::parse {-cells lad2}} "unknown option"
    expect_error {ladder::parse {-corners {tt warm}}} "unknown corner"
    expect_error {ladder::parse {-ladders r3}} "unknown ladder"
    expect_error {ladder::parse {-nmos 60x1}} "not W/L"
    expect_error {ladder::parse {-pmos 0/0.3}} "not W/L"
    expect_error {ladder::parse {-run ../up}} "not a folder name"
    expect {[dict get [ladder::parse {-nmos 100/1}] sizes] eq {sg13_lv_nmos {100 1}}} "size read"
}

test wrong_kit_fails {
    global env
    set saved [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set env(PDK) nokit
    set failed [catch {ladder::models} message]
    if {$saved eq ""} {
        unset env(PDK)
    } else {
        set env(PDK) $saved
    }
    expect {$failed && [string match *nokit* $message]} "nokit accepted: $message"
}

# ngspice output

set good "rest_into_511 = 1.0e-11\nrest_out_511 = 2.0e-09\ndv_511 = 6.5e-02\ninto_511 = 7.0e-07\nout_511 = 7.02e-07\n"

test output_read {
    set raw [ladder::read_output $good 511 deck]
    expect {[dict get $raw 511 dv] == 0.065 && [dict get $raw 511 rest_out] == 2e-9} "read $raw"
}

test output_missing_or_garbled {
    expect_error {ladder::read_output $good {511 1023} deck} "no dv_1023"
    expect_error {ladder::read_output [string map {7.02e-07 7.0.2e-07} $good] 511 deck} "not a number"
    expect_error {ladder::read_output [string map {7.02e-07 nan} $good] 511 deck} "not a number"
    expect_error {ladder::read_output "$good\ndv_511 = 1e-3\n" 511 deck} "twice"
    expect_error {ladder::read_output "Error: no such vector ohms\n$good" 511 deck} "line 1"
    expect_error {ladder::read_output "Warning: source stepping failed\n$good" 511 deck} "failed"
    expect_error {ladder::read_output "" 511 deck} "no dv_511"
}

test simulator_failure {
    set saved $ladder::simulator
    set ladder::simulator [list [info nameofexecutable] [write_file fails.tcl "exit 3\n"]]
    set failed [catch {ladder::simulate $folder [file join $folder any.sp]} message]
    set ladder::simulator $saved
    expect {$failed && [string match *failed* $message]} "a failing simulator passed: $message"
}

test ngspice_refuses_a_missing_deck {
    expect_error {ladder::read_output [ladder::simulate $folder [file join $folder missing.sp]] \
        511 missing.sp} "missing.sp"
}

# ideal ladders in ngspice

ladder::write_spiceinit $folder

proc ideal_job {name ladder cell codes} {
    global ideal
    dict create name $name ladder $ladder cell $cell netlist $ideal \
        corner tt temp 27 vdd 1.2 codes $codes
}

# (1023 - code) LSB to 0.01 %, the current near the circuit's, and the closed
# switches within 0.03 ohm of nothing
foreach {ladder cell} {r2 ideal_r2 r4 ideal_r4 r2 leaky_r2} {
    test ideal_${cell}_by_hand {
        set lsb [dict get $ladder::ladders $ladder lsb]
        lassign [ladder::bias $ladder 27] volts amps
        set result [ladder::measure $folder [ideal_job $cell $ladder $cell {0 512 511 1023}]]
        foreach code {0 512 511} {
            set ohms [dict get $result $code ohms]
            set hand [expr {(1023 - $code) * $lsb}]
            puts "  $cell code $code: $ohms ohm, by hand $hand ohm"
            expect {abs($ohms - $hand) <= 1e-4 * $hand} "code $code: $ohms ohm, by hand $hand"
            set current [dict get $result $code current]
            expect {abs($current - $amps) <= 0.01 * abs($amps)} "code $code at $current A"
        }
        set ohms [dict get $result 1023 ohms]
        expect {$ohms < 0.03} "code 1023: $ohms ohm"
    }
}

test leak_is_reported {
    set result [ladder::measure $folder [ideal_job leaky_rest r2 leaky_r2 511]]
    set leak [dict get $result 511 leak]
    expect {abs($leak - 20e-9) < 1e-12} "leak $leak A"
}

# a whole run on the ideal ladders, one closing through 300 ohm gates

proc run_bench {name cell} {
    global bench ideal folder
    set failed [catch {exec [info nameofexecutable] $bench -netlist $ideal -cell_r2 $cell \
        -cell_r4 ideal_r4 -corners tt -folder [file join $folder $name]} output]
    list $failed $output
}

test bench_run_within_limits {
    lassign [run_bench run_ideal ideal_r2] failed output
    expect {!$failed} "the bench failed: $output"
    expect {[lindex [split $output \n] end] eq "ladder: 6 of 6 figures within limits"} \
        "last line '[lindex [split $output \n] end]'"
}

test bench_run_prints_a_miss {
    lassign [run_bench run_lossy lossy_r2] failed output
    expect {!$failed} "a miss made the bench fail: $output"
    expect {[regexp {\| R2 \| tt \| 0\.326\d miss \|} $output]} "no closed gate miss in\n$output"
    expect {[lindex [split $output \n] end] eq "ladder: 5 of 6 figures within limits"} \
        "last line '[lindex [split $output \n] end]'"
}

test bench_run_fails_on_a_missing_netlist {
    global bench folder
    set failed [catch {exec [info nameofexecutable] $bench -netlist [file join $folder none.sp] \
        -corners tt -folder [file join $folder run_none]} output]
    expect {$failed && [string match *missing* $output]} "no failure: $output"
}

summary
