# Trim ladder bench: its figures, limits, netlist handling, bias and ideal ladders in ngspice

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $harness::root benches ladder.tcl]

set root $harness::root
set folder [harness::folder ladder]
set bench [file join $root benches ladder.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# two lists of numbers, equal element by element
proc same {values expected} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values number $expected {
        if {$value != $number} {
            return 0
        }
    }
    return 1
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

# gate current and open-gate margin

# four NMOS gates of +44 pA and four PMOS gates of -78 pA carry 488 pA
test gate_current_by_hand {
    set currents {4.4e-11 -7.8e-11 4.4e-11 -7.8e-11 4.4e-11 -7.8e-11 4.4e-11 -7.8e-11}
    expect {[close_to [ladder::gate_current $currents] 4.88e-10 1e-20]} [ladder::gate_current $currents]
    expect {[close_to [ladder::gate_current [lreverse $currents]] 4.88e-10 1e-20]} "reversed"
    expect {[close_to [ladder::gate_current {-1e-9}] 1e-9 1e-21]} "a negative current counts whole"
    expect_error {ladder::gate_current {}} "no gate currents"
    expect_error {ladder::gate_current {1e-11 1e-1l}} "not a number"
}

# VH 0.7402 V on the lowest gate over a string from 0.3829 to 0.3979 V
test margin_by_hand {
    set gates {0.7410 0.7402 0.7405}
    set nodes {0.3829 0.3979 0.3900}
    expect {[close_to [ladder::margin $gates $nodes] 0.3423 1e-12]} [ladder::margin $gates $nodes]
    expect {[close_to [ladder::margin [lreverse $gates] [lreverse $nodes]] 0.3423 1e-12]} "reversed"
    expect {[ladder::margin {0.3} {0.5}] < 0} "a gate below the string gives a positive margin"
    expect_error {ladder::margin {} $nodes} "no gate or no node"
    expect_error {ladder::margin $gates {}} "no gate or no node"
    expect_error {ladder::margin {0.74 O.74} $nodes} "not a number"
}

# limits

test limits_are_the_agreed_ones {
    expect {[dict get $ladder::limits closed] == 0.3} "closed gates"
    expect {[dict get $ladder::limits temperature] == 0.05} "temperature"
    expect {[dict get $ladder::limits supply] == 0.05} "supply"
    expect {[dict get $ladder::limits gate] == 1e-9} "gate current"
    expect {[dict get $ladder::limits margin] == 0.3} "margin"
}

test within_just_inside_and_just_past {
    foreach {key inside past} {closed 0.2999 0.3001 temperature 0.0499 0.0501 supply 0.0499 0.0501
            gate 0.999e-9 1.001e-9} {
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

test at_least_just_inside_and_just_past {
    set limit [dict get $ladder::limits margin]
    expect {[ladder::at_least 0.3001 $limit]} "0.3001 V"
    expect {[ladder::at_least $limit $limit]} "at the limit"
    expect {![ladder::at_least 0.2999 $limit]} "0.2999 V"
    expect {![ladder::at_least -0.5 $limit]} "-0.5 V"
    expect_error {ladder::at_least 0,3 $limit} "not a number"
}

# worst, largest and pick, in both orders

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

test pick_in_either_order {
    set pairs {{1.2e-9 {R2 fast_hot}} {0.08e-9 {R2 slow_cold}} {-1.5e-9 {R4 tt}}}
    foreach order [list $pairs [lreverse $pairs]] {
        foreach {mode value place} {max 1.2e-9 {R2 fast_hot} min -1.5e-9 {R4 tt} largest -1.5e-9 {R4 tt}} {
            lassign [ladder::pick $order $mode] found where
            expect {$found == $value && $where eq $place} "$mode $found at $where"
        }
    }
    expect {[lindex [ladder::pick {{0.34 a} {0.33 b}} min] 1] eq "b"} "min forward"
    expect {[lindex [ladder::pick {{0.33 b} {0.34 a}} min] 1] eq "b"} "min backward"
    expect_error {ladder::pick {} max} "nothing to pick"
    expect_error {ladder::pick {{0.1 a} {x b}} max} "not a number"
    expect_error {ladder::pick {{0.1 a}} most} "unknown way"
}

# figures of one corner from results

# Results for R2 at 1.2 V: the code 1023 resistance at -40 and 120 C, the
# code 511 resistance at 1.08 and 1.32 V, the code 0 resistance less the
# ideal at -40 and 120 C, and at 120 C the gate current of code 1023 and the
# margin and leakage of code 0. The margin at -40 and 27 C is 0.5 V unless
# given at -40 C, and so is the gate current, 0 A. Closed gates are 0 ohm at 27 C.
proc results {closed_cold closed_hot low high open_cold open_hot {gate 1e-10} {margin 0.4}
        {leakage -10} {cold_margin 0.5} {cold_gate 0}} {
    set results {}
    set ideal [expr {1023 * 182.3}]
    foreach {temp closed open gates edge} [list -40 $closed_cold $open_cold $cold_gate $cold_margin \
            27 0 0 0 0.5 120 $closed_hot $open_hot $gate $margin] {
        dict set results [list $temp 1.2 1023] [dict create ohms $closed leak 1e-9 gate $gates \
            gate_net [expr {-$gates}]]
        dict set results [list $temp 1.2 0] [dict create ohms [expr {$ideal + $open}] leak 0 \
            gate 0 gate_net 0 margin $edge bare $ideal leakage 0]
    }
    dict set results {120 1.2 0} leakage $leakage
    dict set results {27 1.08 511} [dict create ohms [expr {512 * 182.3 + $low}] leak -3e-9 gate 0]
    dict set results {27 1.32 511} [dict create ohms [expr {512 * 182.3 + $high}] leak 2e-9 gate 0]
    return $results
}

test figures_just_inside {
    # 0.2999 % and 0.0499 % of 761.3 kohm
    set figures [ladder::figures r2 [results 2283.1387 2000 0 379.8887 0 0 0.999e-9 0.3001] 1.2]
    expect {[close_to [dict get $figures closed] 0.2999 1e-9]} "closed [dict get $figures closed]"
    expect {[dict get $figures closed_ok]} "closed judged a miss"
    expect {[close_to [dict get $figures supply] 0.0499 1e-9]} "supply [dict get $figures supply]"
    expect {[dict get $figures supply_ok]} "supply judged a miss"
    expect {[dict get $figures gate] == 0.999e-9 && [dict get $figures gate_ok]} "gate judged a miss"
    expect {[dict get $figures margin] == 0.3001 && [dict get $figures margin_ok]} "margin judged a miss"
    set figures [ladder::figures r2 [results 2000 2379.8887 0 0 0 0] 1.2]
    expect {[close_to [dict get $figures temperature] 0.0499 1e-9]} "temperature [dict get $figures temperature]"
    expect {[dict get $figures temperature_ok]} "temperature judged a miss"
}

test figures_just_past {
    # 0.3001 % and 0.0501 % of 761.3 kohm
    set figures [ladder::figures r2 [results 2000 2284.6613 381.4113 0 0 0 1.001e-9 0.2999] 1.2]
    expect {[close_to [dict get $figures closed] 0.3001 1e-9]} "closed [dict get $figures closed]"
    expect {![dict get $figures closed_ok]} "closed judged within"
    expect {[close_to [dict get $figures supply] -0.0501 1e-9]} "supply [dict get $figures supply]"
    expect {![dict get $figures supply_ok]} "supply judged within"
    expect {[dict get $figures gate] == 1.001e-9 && ![dict get $figures gate_ok]} "gate judged within"
    expect {[dict get $figures margin] == 0.2999 && ![dict get $figures margin_ok]} "margin judged within"
    set figures [ladder::figures r2 [results 2381.4113 2000 0 0 0 0] 1.2]
    expect {[close_to [dict get $figures temperature] -0.0501 1e-9]} "temperature [dict get $figures temperature]"
    expect {![dict get $figures temperature_ok]} "temperature judged within"
}

# the worst closed gates, the largest code 0 error and the least margin, hot or cold
test figures_pick_either_temperature {
    set cold [ladder::figures r2 [results 1500 1000 0 0 -364.6 182.3 1e-10 0.4 -10 0.45] 1.2]
    set hot [ladder::figures r2 [results 1000 1500 0 0 182.3 -364.6 1e-10 0.45 -10 0.4] 1.2]
    foreach figures [list $cold $hot] {
        expect {[close_to [dict get $figures closed] [expr {100 * 1500 / 761.3e3}] 1e-9]} \
            "closed [dict get $figures closed]"
        expect {[close_to [dict get $figures open] -2.0 1e-9]} "open [dict get $figures open]"
    }
    expect {[dict get $cold least_margin] == 0.4 && [dict get $cold least_margin_temp] == 120} \
        "least margin [dict get $cold least_margin] at [dict get $cold least_margin_temp]"
    expect {[dict get $hot least_margin] == 0.4 && [dict get $hot least_margin_temp] == -40} \
        "least margin [dict get $hot least_margin] at [dict get $hot least_margin_temp]"
    expect {[dict get $hot margin] == 0.45} "the judged margin is not the one at 120 C"
    expect {[dict get $cold temperature] < 0 && [dict get $hot temperature] > 0} "sign of the change"
    expect {[dict get $cold leak] == -3e-9} "largest leak [dict get $cold leak]"
}

test largest_gate_current_at_either_temperature {
    set cold [ladder::figures r2 [results 1000 1000 0 0 0 0 1.2e-9 0.4 -10 0.5 1.4e-9] 1.2]
    set hot [ladder::figures r2 [results 1000 1000 0 0 0 0 1.4e-9 0.4 -10 0.5 1.2e-9] 1.2]
    expect {[dict get $cold most_gate] == 1.4e-9 && [dict get $cold most_gate_temp] == -40} \
        "largest [dict get $cold most_gate] at [dict get $cold most_gate_temp]"
    expect {[dict get $hot most_gate] == 1.4e-9 && [dict get $hot most_gate_temp] == 120} \
        "largest [dict get $hot most_gate] at [dict get $hot most_gate_temp]"
    expect {[dict get $cold gate] == 1.2e-9} "the judged gate current is not the one at 120 C"
}

# 1500 ohm over 0 ohm at 27 C, then a peak of 3000 ohm at 27 C over 1000 ohm
test closed_gate_span {
    set figures [ladder::figures r2 [results 1500 1000 0 0 0 0] 1.2]
    expect {[close_to [dict get $figures span] [expr {100 * 1500 / 761.3e3}] 1e-9]} "span [dict get $figures span]"
    set results [results 1000 1000 0 0 0 0]
    dict set results {27 1.2 1023} ohms 3000
    set figures [ladder::figures r2 $results 1.2]
    expect {[close_to [dict get $figures span] [expr {100 * 2000 / 761.3e3}] 1e-9]} "span [dict get $figures span]"
    expect {[dict get $figures temperature] == 0} "temperature [dict get $figures temperature]"
}

# -10 ohm of 761.3 kohm
test leakage_in_percent {
    set figures [ladder::figures r2 [results 1000 1000 0 0 0 0 1e-10 0.4 -10] 1.2]
    expect {[close_to [dict get $figures leakage] -0.00131354 1e-8]} "leakage [dict get $figures leakage]"
    expect {[dict get $figures gate_net] == -1e-10} "net gate current [dict get $figures gate_net]"
}

test figures_need_every_run {
    set results [results 1000 1000 0 0 0 0]
    dict unset results {27 1.32 511}
    expect_error {ladder::figures r2 $results 1.2} "no ohms at 27 C, VDD 1.32 V, code 511"
    set results [results 1000 1000 0 0 0 0]
    dict set results {120 1.2 0} [dict remove [dict get $results {120 1.2 0}] margin]
    expect_error {ladder::figures r2 $results 1.2} "no margin at 120 C, VDD 1.2 V, code 0"
    set results [results 1000 1000 0 0 0 0]
    dict set results {120 1.2 1023} gate 1e-1O
    expect_error {ladder::figures r2 $results 1.2} "not a number"
}

# bias

test bias_by_ladder_corner_and_temperature {
    set saved $ladder::bias
    set ladder::bias {
        tt {temps {-40 {r2 {0.23 0.88e-6} r4 {0.66 -0.066e-6} vh 0.79}
                120 {r2 {0.14 0.5e-6} r4 {0.39 -0.074e-6} vh 0.78}
                27 {r2 {0.19 0.72e-6} vh 0.79}}
            supplies {1.08 0.791 1.32 0.795}}
    }
    set failed [catch {
        expect {[same [ladder::bias_at r2 tt -40] {0.23 0.88e-6 0.79}]} "R2 at -40 C: [ladder::bias_at r2 tt -40]"
        expect {[same [ladder::bias_at r4 tt 120] {0.39 -0.074e-6 0.78}]} "R4 at 120 C: [ladder::bias_at r4 tt 120]"
        expect {[ladder::supply_vh tt 1.32] == 0.795 && [ladder::supply_vh tt 1.08] == 0.791} "VH by supply"
        expect_error {ladder::bias_at r4 tt 27} "no bias of r4 at 27"
        expect_error {ladder::bias_at r2 tt 0} "no bias at 0"
        expect_error {ladder::bias_at r2 tt cold} "not a number"
        expect_error {ladder::bias_at r2 slow_cold -40} "no bias for corner slow_cold"
        expect_error {ladder::supply_vh tt 1.2} "no VH at VDD 1.2"
    } message]
    set ladder::bias $saved
    if {$failed} {
        error $message
    }
}

# R2's ladder sits at a tap well below node A, R4's at node A, and VH above both
test bias_covers_every_corner {
    foreach corner [dict keys $ladder::corners] {
        set vdd [dict get $ladder::corners $corner vdd]
        foreach temp $ladder::temps {
            foreach ladder {r2 r4} {
                lassign [ladder::bias_at $ladder $corner $temp] node current vh
                expect {$node > 0.1 && $node < 0.8 && $vh > $node} "$ladder $corner $temp: $node $current $vh"
                expect {($ladder eq "r2") == ($current > 0)} "$ladder $corner $temp: current $current"
            }
        }
        foreach supply $ladder::supplies {
            set vh [ladder::supply_vh $corner $supply]
            if {abs($supply - $vdd) < 1e-9} {
                expect {$vh == [lindex [ladder::bias_at r2 $corner 27] 2]} "$corner VH at $supply V"
            }
        }
    }
}

# A small testbench of the supply bench's form: R2's ladder at a tap, R4's
# with its pins in the order N P and its line continued.
proc testbench {args} {
    set options [dict merge {param ".param code_r2=512 code_r4=512 vset={vdd}" r4 XL4a r4_model trim_ladder_r4} $args]
    set g [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {format "d%d" $bit}]]
    set gb [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {format "e%d" $bit}]]
    set g_pins [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {format {G[%d]} $bit}]]
    set gb_pins [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {format {GB[%d]} $bit}]]
    set lines [list "** sch_path: tb.sch" "Xdut vdd 0 vref bandgap" [dict get $options param] \
        {.include $ROOT/build/spice/thermal_nodesets.spice} .control "dc temp 27 120 5" .endc \
        ".subckt bandgap VDD VSS VREF" "R2h a ah 1k" \
        "XL2a ah a2 VSS $g $gb trim_ladder_r2" "XL2b bh b2 VSS $g $gb trim_ladder_r2" \
        "[dict get $options r4] a4 a VSS $g\n+ $gb [dict get $options r4_model]" "R1 a 0 1k" .ends \
        ".subckt trim_ladder_r2 P N VSS $g_pins $gb_pins" "R0 P N 1k" .ends \
        ".subckt trim_ladder_r4 N P VSS $g_pins $gb_pins" "R0 P N 1k" .ends .end]
    join $lines \n
}

test bias_netlist_senses_the_ladders {
    global root
    set netlist [ladder::bias_netlist [write_file tb.spice [testbench]\n]]
    set lines [dict get $netlist lines]
    set text [join $lines \n]
    expect {[lsearch -regexp $lines {^XL2a ah a2_sense VSS d9 }] >= 0} "R2 ladder:\n$text"
    expect {[lsearch -exact $lines "Vsense_r2 a2_sense a2 0"] >= 0} "R2 sense:\n$text"
    expect {[lsearch -regexp $lines {^XL4a a4_sense a VSS d9 }] >= 0} "R4 ladder, pins N P:\n$text"
    expect {[lsearch -exact $lines "Vsense_r4 a4_sense a4 0"] >= 0} "R4 sense:\n$text"
    expect {[lsearch -regexp $lines {^XL2b bh b2 VSS}] >= 0} "ladder at node B changed:\n$text"
    expect {[dict get $netlist nets] eq {r2 ah r4 a}} "P nets [dict get $netlist nets]"
    expect {[lsearch -exact $lines ".include $root/build/spice/thermal_nodesets.spice"] >= 0} \
        "ROOT not replaced:\n$text"
    expect {![regexp {(?i)\.control|dc temp|sch_path|\n\.end\n|\n\.end$} $text]} "too much kept:\n$text"
}

test bias_netlist_refuses_other_testbenches {
    expect_error {ladder::bias_netlist [write_file tb511.spice [testbench param \
        ".param code_r2=511 code_r4=512"]\n]} "code_r2=512 and code_r4=512"
    expect_error {ladder::bias_netlist [write_file tbcode.spice [testbench param ".param vset=1"]\n]} \
        "code_r2=512"
    expect_error {ladder::bias_netlist [write_file tbname.spice [testbench r4 XL4c]\n]} \
        "0 instances XL4a"
    expect_error {ladder::bias_netlist [write_file tbcell.spice [testbench r4_model trim_ladder_r2]\n]} \
        "XL4a in * is no trim_ladder_r4"
    set text [string map {"XL2b bh" "XL2a bh"} [testbench]]
    expect_error {ladder::bias_netlist [write_file tb2.spice $text\n]} "2 instances XL2a"
    expect_error {ladder::bias_netlist [file join $::folder none.spice]} "missing"
}

# each analysis starts at 27 C and reaches its end in steps of at most 5 C or 40 mV
test bias_deck_sweeps {
    foreach corner {tt slow_cold} {
        set deck [ladder::bias_deck {lines {"R1 a 0 1k"} nets {r2 ah r4 a}} $corner]
        set lines [split $deck \n]
        set option [lsearch -exact $lines "option temp=27"]
        set first [lsearch -regexp $lines {^(dc |op$)}]
        expect {$option >= 0 && $option < $first} "$corner: option temp=27 after the first analysis"
        expect {[lsearch -exact $lines ".param vdd=[dict get $ladder::corners $corner vdd]"] >= 0} \
            "$corner: no vdd parameter"
        expect {[lsearch -exact $lines "let p_r2_m40 = v(xdut.ah)\[last\]"] >= 0} "$corner: R2's P"
        set ends {}
        foreach line $lines {
            if {[regexp {^dc (\S+) (\S+) (\S+) (\S+)$} $line -> source start stop step]} {
                set count [expr {round(($stop - $start) / $step)}]
                expect {abs($start + $count * $step - $stop) < 1e-9} "$corner: $line misses its end"
                expect {abs($step) <= ($source eq "temp" ? 5 : 0.04) + 1e-12} "$corner: $line steps too far"
                expect {$source ne "temp" || $start == 27} "$corner: $line"
                lappend ends $source $stop
            }
        }
        set expected [expr {$corner eq "tt" ? {temp -40 temp 120 vdd 1.08 vdd 1.32}
            : {temp -40 temp 120 vdd 1.32}}]
        expect {$ends eq $expected} "$corner sweeps $ends"
    }
}

proc bias_output {args} {
    set values [dict merge {
        temp_m40 -40 node_m40 0.6644 p_r2_m40 0.2339 r2_m40 8.8e-07 p_r4_m40 0.6644 r4_m40 -6.6e-08
        vh_m40 0.7964 vref_m40 0.5657
        temp_27 27 node_27 0.5517 p_r2_27 0.1942 r2_27 7.2e-07 p_r4_27 0.5517 r4_27 -7.1e-08
        vh_27 0.7934 vref_27 0.5663
        temp_120 1.1999999996e+02 node_120 0.3872 p_r2_120 0.1362 r2_120 5.0e-07 p_r4_120 0.3872
        r4_120 -7.4e-08 vh_120 0.7824 vref_120 0.5676
        supply_1v08 1.08 vh_1v08 0.7915 supply_1v32 1.32 vh_1v32 0.7947} $args]
    join [lmap {name value} $values {format "%s = %s" $name $value}] \n
}

test bias_read {
    set bias [ladder::read_bias [bias_output] tt]
    set hot [dict get $bias temps 120]
    expect {[same [dict get $hot r2] {0.1362 5.0e-07}] && [same [dict get $hot r4] {0.3872 -7.4e-08}]
        && [dict get $hot vh] == 0.7824} "120 C: $hot"
    set cold [dict get $bias temps -40]
    expect {[same [dict get $cold r2] {0.2339 8.8e-07}] && [dict get $cold vh] == 0.7964} "-40 C: $cold"
    expect {[same [dict get $bias supplies] {1.08 0.7915 1.32 0.7947}]} "supplies [dict get $bias supplies]"
    expect {[dict get $bias vref 27] == 0.5663 && [dict get $bias node 27] == 0.5517} "Vref and node A"
}

test bias_read_missing_or_garbled {
    set text [bias_output]
    expect_error {ladder::read_bias [join [lrange [split $text \n] 1 end] \n] tt} "printed no temp_m40"
    expect_error {ladder::read_bias [bias_output vh_27 0.79.34] tt} "not a number"
    expect_error {ladder::read_bias [bias_output p_r2_120 {}] tt} "printed no p_r2_120"
    expect_error {ladder::read_bias "$text\nnode_27 = 0.5" tt} "node_27 2 times"
    expect_error {ladder::read_bias [bias_output temp_m40 -3.521428577e+01] tt} "ends at -35.2"
    expect_error {ladder::read_bias [bias_output supply_1v32 1.28] tt} "ends at 1.28 V"
    expect_error {ladder::read_bias "" tt} "printed no"
}

# netlist

set bus_g [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {format {G[%d]} $bit}]]
set bus_gb [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {format {GB[%d]} $bit}]]

test pins_by_name {
    global bus_g bus_gb
    set path [write_file pins.sp [join [list \
        ".subckt schematic P N VSS $bus_g $bus_gb" .ends \
        ".subckt plain gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 vss n p g0 g1 g2 g3 g4 g5 g6 g7 g8 g9" .ends \
        ".subckt old p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9" .ends \
        ".subckt wide P N VSS $bus_g G\[10\] $bus_gb" .ends \
        ".subckt twice P N VSS $bus_g G8 $bus_gb" .ends \
        ".subckt short P N VSS [join [lrange $bus_g 1 end]] $bus_gb" .ends \
        ".subckt nopin P VSS $bus_g $bus_gb" .ends \
        ".subckt open P N VSS"] \n]\n]
    set expected [concat p n vss [lmap bit {9 8 7 6 5 4 3 2 1 0} {set bit g$bit}] \
        [lmap bit {9 8 7 6 5 4 3 2 1 0} {set bit gb$bit}]]
    expect {[ladder::cell_pins $path schematic] eq $expected} "pins of the schematic's form"
    expect {[ladder::cell_pins $path plain] eq {gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 vss n p g0 g1 g2 g3 g4 g5 g6 g7 g8 g9}} \
        "plain pins in another order"
    expect_error {ladder::cell_pins $path old} "pin 'vdd'"
    expect_error {ladder::cell_pins $path wide} "pin 'G?10?'"
    expect_error {ladder::cell_pins $path twice} "g8 twice"
    expect_error {ladder::cell_pins $path short} "no pin for g9"
    expect_error {ladder::cell_pins $path nopin} "no pin n"
    expect_error {ladder::cell_pins $path open} "no .ends"
    expect_error {ladder::cell_pins $path lad4} "no subcircuit lad4"
    expect_error {ladder::cell_pins [file join $folder none.sp] lad4} "missing"
}

test driver_pins_by_name {
    global bus_g bus_gb
    set trim [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {format {TRIM[%d]} $bit}]]
    set path [write_file driver.sp [join [list \
        ".subckt trim_driver VH VSS $trim $bus_g $bus_gb" .ends \
        ".subckt novh VDD VSS $trim $bus_g $bus_gb" .ends] \n]\n]
    set pins [ladder::driver_pins $path trim_driver]
    expect {[lrange $pins 0 2] eq {vh vss trim9} && [lindex $pins end] eq "gb0" && [llength $pins] == 32} \
        "driver pins $pins"
    expect_error {ladder::driver_pins $path novh} "pin 'VDD'"
}

# A ladder of the schematic's form: segment 0 at P, an NMOS on G and a PMOS
# on GB across each segment, one NMOS line continued. A MOS from VSS stands
# for a device that is not a pass gate.
proc kit_ladder {} {
    global bus_g bus_gb
    set lines [list ".subckt lad P N VSS $bus_g $bus_gb"]
    set nodes {P s1 s2 s3 s4 s5 s6 s7 s8 s9 N}
    for {set bit 0} {$bit <= 9} {incr bit} {
        set a [lindex $nodes $bit]
        set b [lindex $nodes [expr {$bit + 1}]]
        lappend lines "XR$bit $a $b VSS rppd w=1u l=[expr {1 << $bit}]u m=1 b=0"
        lappend lines "XMN$bit $a G\[$bit\] $b VSS sg13_lv_nmos\n+ w=20u l=0.3u ng=4 m=1"
        lappend lines "XMP$bit $a GB\[$bit\] $b $a sg13_lv_pmos w=20u l=0.3u ng=4 m=1"
    }
    lappend lines "XMK s5 P VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1" ".ends"
    join $lines \n
}

proc read_back {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

test resize_pass_gates_only {
    set source [write_file kit_ladder.sp "[kit_ladder]\n.subckt drv VH VSS\n.ends\n"]
    set sizes {sg13_lv_nmos {60 1} sg13_lv_pmos {40 0.3}}
    set text [read_back [ladder::copy_netlist $source lad drv [file join $folder resized.sp] $sizes]]
    set cell [lindex [regexp -inline {\.subckt lad .*?\.ends} $text] 0]
    expect {[regexp -all {sg13_lv_nmos  ?w=60u l=1u} $cell] == 10} "pass NMOS"
    expect {[regexp -all {sg13_lv_pmos w=40u l=0.3u} $cell] == 10} "pass PMOS"
    expect {[regexp -all {w=0.3u l=0.5u} $cell] == 1} "the device from VSS changed"
    set text [read_back [ladder::copy_netlist $source lad drv [file join $folder plain.sp] {}]]
    expect {[regexp -all {w=20u l=0.3u} $text] == 20} "sizes changed without being asked"
}

test copy_keeps_the_cells_the_driver_and_the_bare_ladder {
    global bus_g bus_gb
    set trim [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {format {TRIM[%d]} $bit}]]
    set source [write_file full.sp ".param unit=1\n[kit_ladder]\n.subckt other a b\n.param inner=2\nR1 a b 1k\n.ends\n.subckt inv a y vh vss\nXMp y a vh vh sg13_lv_pmos w=0.5u l=0.5u\n.ends\n.subckt drv VH VSS $trim $bus_g $bus_gb\nXI0 TRIM\[0\] GB\[0\] VH VSS inv\n.ends\n.subckt top P N VSS $bus_g $bus_gb\nXlad P N VSS $bus_g $bus_gb lad\n.ends\nXtop a b 0 $bus_g $bus_gb top\n.end\n"]
    set text [read_back [ladder::copy_netlist $source lad drv [file join $folder lad.sp] {}]]
    foreach cell {lad drv inv lad_bare} {
        expect {[regexp "\n\\.subckt $cell " $text]} "subcircuit $cell lost:\n$text"
    }
    expect {[regexp {\n\.param unit=1\n} $text]} "parameter lost"
    expect {![regexp {other|inner|Xtop|\.subckt top|\n\.end\n} $text]} "too much copied:\n$text"

    # a wrapper has no switches of its own to leave out
    expect_error {ladder::copy_netlist $source top drv [file join $folder top.sp] {}} "subcircuit top has no switches"
}

test bare_ladder_has_no_switches {
    set lines [nemap::spice_lines [write_file bare_source.sp [kit_ladder]\n]]
    set bare [ladder::bare $lines lad bare_source.sp]
    expect {[string match {.subckt lad_bare P N VSS G?9?*} [lindex $bare 0]]} "header [lindex $bare 0]"
    expect {[llength [lsearch -all -regexp $bare {^XR}]] == 10} "resistors lost"
    expect {[lsearch -regexp $bare {sg13_lv}] < 0} "MOS kept"
    expect {[lindex $bare end] eq ".ends"} "no .ends"
    set path [write_file noswitch.sp ".subckt rs P N VSS\nR0 P N 1k\n.ends\n"]
    expect_error {ladder::bare [nemap::spice_lines $path] rs $path} "no switches"
}

test string_nodes_of_the_resistors {
    set path [write_file string.sp "[kit_ladder]\n.subckt none P N VSS\nXM1 P VSS N VSS sg13_lv_nmos w=1u l=1u\n.ends\n"]
    expect {[ladder::string_nodes $path lad] eq {s1 s2 s3 s4 s5 s6 s7 s8 s9}} [ladder::string_nodes $path lad]
    expect_error {ladder::string_nodes $path none} "no resistor string"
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
    expect_error {ladder::parse {-mode op}} "unknown mode"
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

proc output {code {nodes {}}} {
    set lines [list "rest_into_$code = 1.0e-11" "rest_out_$code = 2.0e-09" "dv_$code = 6.5e-02" \
        "into_$code = 7.0e-07" "out_$code = 7.02e-07"]
    foreach bit {0 1 2 3 4 5 6 7 8 9} {
        lappend lines "ig_${code}_$bit = 4.4e-11" "igb_${code}_$bit = -7.8e-11"
    }
    if {$code == 0} {
        foreach bit {0 1 2 3 4 5 6 7 8 9} {
            lappend lines "vgb_${code}_$bit = 0.74"
        }
        foreach node [concat p n $nodes] {
            lappend lines "vnode_${code}_$node = 0.38"
        }
        lappend lines "bare_dv_$code = 6.5e-02" "bare_current_$code = 7.0e-07"
    }
    join $lines \n
}

set good [output 511]

test output_read {
    set raw [ladder::read_output $good 511 {s1} deck]
    expect {[dict get $raw 511 dv] == 0.065 && [dict get $raw 511 rest_out] == 2e-9} "read $raw"
    expect {[llength [dict get $raw 511 gates]] == 20} "gate currents [dict get $raw 511 gates]"
    set raw [ladder::read_output [output 0 {s1 s2}] 0 {s1 s2} deck]
    expect {[llength [dict get $raw 0 opens]] == 10 && [llength [dict get $raw 0 nodes]] == 4} "open code $raw"
    expect {[dict get $raw 0 bare_current] == 7e-7} "bare current"
}

# a singular matrix on the way to an operating point, as r3_cmc gave at -40 C
test output_read_past_a_singular_matrix {
    global good
    set text "Warning: singular matrix:  check node n.xbare.xr8.nr1#i2\nNote: Dynamic gmin stepping completed\n$good"
    expect {[dict get [ladder::read_output $text 511 {} deck] 511 dv] == 0.065} "not read"
}

test output_missing_or_garbled {
    global good
    expect_error {ladder::read_output $good {511 1023} {} deck} "no dv_1023"
    expect_error {ladder::read_output [string map {7.02e-07 7.0.2e-07} $good] 511 {} deck} "not a number"
    expect_error {ladder::read_output [string map {7.02e-07 nan} $good] 511 {} deck} "not a number"
    expect_error {ladder::read_output [string map {"ig_511_3 = 4.4e-11" "ig_511_3 = 4.4e-11 A"} $good] \
        511 {} deck} "not a number"
    expect_error {ladder::read_output "$good\ndv_511 = 1e-3\n" 511 {} deck} "twice"
    expect_error {ladder::read_output "Error: no such vector ohms\n$good" 511 {} deck} "line 1"
    expect_error {ladder::read_output "Warning: source stepping failed\n$good" 511 {} deck} "failed"
    expect_error {ladder::read_output "doAnalyses: TRAN:  Timestep too small\n$good" 511 {} deck} "too small"
    expect_error {ladder::read_output [string map {"igb_511_9 = -7.8e-11" ""} $good] 511 {} deck} \
        "no igb_511_9"
    expect_error {ladder::read_output [output 0] 0 {s1} deck} "no vnode_0_s1"
    expect_error {ladder::read_output [string map {"vgb_0_4 = 0.74" ""} [output 0]] 0 {} deck} "no vgb_0_4"
    expect_error {ladder::read_output [string map {"bare_dv_0 = 6.5e-02" ""} [output 0]] 0 {} deck} \
        "no bare_dv_0"
    expect_error {ladder::read_output "" 511 {} deck} "no dv_511"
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
        511 {} missing.sp} "missing.sp"
}

# ideal ladders and driver in ngspice

# A flat ladder of ideal resistors and switches with segment 0 at P. Each
# switch closes on its G and has ron and roff. A resistor rg from each G and
# rgb from each GB to the segment's P side stand for gate current.
proc ideal_cell {name lsb pins args} {
    set options [dict merge {ron 1e-3 roff 1e12 rg {} rgb {}} $args]
    set lines [list ".subckt $name $pins"]
    set nodes {P s1 s2 s3 s4 s5 s6 s7 s8 s9 N}
    set bus [string match {*\[*} $pins]
    for {set bit 0} {$bit <= 9} {incr bit} {
        set a [lindex $nodes $bit]
        set b [lindex $nodes [expr {$bit + 1}]]
        set g [expr {$bus ? "G\[$bit\]" : "g$bit"}]
        set gb [expr {$bus ? "GB\[$bit\]" : "gb$bit"}]
        lappend lines "R$bit $a $b [expr {(1 << $bit) * $lsb}]"
        lappend lines "S$bit $a $b $g VSS switch_$name"
        if {[dict get $options rg] ne ""} {
            lappend lines "Rg$bit $g $a [dict get $options rg]"
        }
        if {[dict get $options rgb] ne ""} {
            lappend lines "Rgb$bit $gb $a [dict get $options rgb]"
        }
    }
    lappend lines ".ends" \
        ".model switch_$name sw vt=0.4 vh=0 ron=[dict get $options ron] roff=[dict get $options roff]"
    join $lines \n
}

# ron and roff keep the closed ladder within 0.03 ohm of nothing and the
# open one within 1e-7 of its resistors
proc ideal_netlist {} {
    global bus_g bus_gb
    set plain [join [concat P N VSS [lmap bit {0 1 2 3 4 5 6 7 8 9} {set bit g$bit}] \
        [lmap bit {0 1 2 3 4 5 6 7 8 9} {set bit gb$bit}]]]
    set lines [list "* ideal trim ladders and driver"]
    lappend lines [ideal_cell ideal_r2 182.3 "$bus_gb VSS N P $bus_g"]
    lappend lines [ideal_cell ideal_r4 195.5 $plain]

    # 300 ohm a closed switch across each segment, so the closed ladder is
    # 2482.5 ohm, 0.326 % of R2
    lappend lines [ideal_cell lossy_r2 182.3 $plain ron 300]

    # 1 Gohm from each G and 2 Gohm from each GB into the string
    lappend lines [ideal_cell gated_r2 182.3 $plain rg 1e9 rgb 2e9]
    lappend lines [ideal_cell leaky_r2 182.3 $plain roff 1e8]
    set trim [lmap bit {9 8 7 6 5 4 3 2 1 0} {set bit trim$bit}]
    set g [lmap bit {9 8 7 6 5 4 3 2 1 0} {set bit g$bit}]
    set gb [lmap bit {9 8 7 6 5 4 3 2 1 0} {set bit gb$bit}]
    lappend lines ".subckt ideal_driver VH VSS [join $trim] [join $g] [join $gb]"
    foreach bit {0 1 2 3 4 5 6 7 8 9} {
        lappend lines "Bg$bit g$bit VSS V = v(trim$bit) > 0.5 ? v(vh) : 0"
        lappend lines "Bgb$bit gb$bit VSS V = v(trim$bit) > 0.5 ? 0 : v(vh)"
    }
    lappend lines ".ends"
    join $lines \n
}

set ideal [write_file ideal.sp [ideal_netlist]\n]

# the cell copied as the bench copies it, with its bare ladder and the driver
proc ideal_job {name ladder cell codes args} {
    global ideal folder
    lassign [ladder::bias_at $ladder tt 27] node current vh
    set netlist [ladder::copy_netlist $ideal $cell ideal_driver [file join $folder $name.sp] {}]
    dict merge [dict create name $name ladder $ladder cell $cell driver ideal_driver netlist $netlist \
        corner tt temp 27 vdd 1.2 vh $vh node $node current $current codes $codes] $args
}

# (1023 - code) LSB to 0.01 %, the current near the circuit's, the closed
# switches within 0.03 ohm of nothing, and the open switches on VH
foreach {ladder cell} {r2 ideal_r2 r4 ideal_r4} {
    test ideal_${cell}_by_hand {
        global folder
        set lsb [dict get $ladder::ladders $ladder lsb]
        set job [ideal_job $cell $ladder $cell {0 512 511 1023}]
        set result [ladder::measure $folder $job]
        foreach code {0 512 511} {
            set ohms [dict get $result $code ohms]
            set hand [expr {(1023 - $code) * $lsb}]
            puts "  $cell code $code: $ohms ohm, by hand $hand ohm"
            expect {abs($ohms - $hand) <= 1e-4 * $hand} "code $code: $ohms ohm, by hand $hand"
            set current [dict get $result $code current]
            expect {abs($current - [dict get $job current]) <= 0.01 * abs([dict get $job current])} \
                "code $code at $current A"
        }
        set ohms [dict get $result 1023 ohms]
        expect {$ohms < 0.03} "code 1023: $ohms ohm"
        expect {[dict get $result 1023 gate] < 1e-15} "gate current [dict get $result 1023 gate] A"
        expect {abs([dict get $result 0 leakage]) < 1e-4 * 1023 * $lsb} "leakage [dict get $result 0 leakage]"
    }
}

# With all gates open the highest node is P when the current runs from P to
# N (R2), and N when it runs the other way (R4).
test open_gate_margin_by_hand {
    global folder
    foreach {ladder cell} {r2 ideal_r2 r4 ideal_r4} {
        set job [ideal_job margin_$cell $ladder $cell 0]
        dict with job {
            set top [expr {$current > 0 ? $node : $node - $current * 1023 * [dict get $ladder::ladders $ladder lsb]}]
        }
        set hand [expr {[dict get $job vh] - $top}]
        set margin [dict get [ladder::measure $folder $job] 0 margin]
        puts "  $cell margin $margin V, by hand $hand V"
        expect {abs($margin - $hand) < 1e-4} "$cell margin $margin V, by hand $hand V"
    }
}

# All closed, the string sits at the node voltage, so each G resistor
# carries (VH - node) / 1 Gohm into it and each GB resistor node / 2 Gohm out.
test gate_current_by_hand_in_ngspice {
    global folder
    set job [ideal_job gated r2 gated_r2 1023]
    set hand [expr {10 * ([dict get $job vh] - [dict get $job node]) / 1e9 + 10 * [dict get $job node] / 2e9}]
    set net [expr {10 * ([dict get $job vh] - [dict get $job node]) / 1e9 - 10 * [dict get $job node] / 2e9}]
    set result [dict get [ladder::measure $folder $job] 1023]
    puts "  gate current [dict get $result gate] A, by hand $hand A"
    expect {abs([dict get $result gate] - $hand) < 1e-3 * $hand} "gate current [dict get $result gate] A, by hand $hand A"
    expect {abs([dict get $result gate_net] - $net) < 1e-3 * abs($net)} "net [dict get $result gate_net] A, by hand $net A"
    expect {[dict get $result gate] > 1e-9} "the hand case must lie past the limit"
}

# Each open segment of 2^i LSB in parallel with 100 Mohm
test open_leakage_by_hand_in_ngspice {
    global folder
    set lsb [dict get $ladder::ladders r2 lsb]
    set hand 0.0
    foreach bit {0 1 2 3 4 5 6 7 8 9} {
        set segment [expr {(1 << $bit) * $lsb}]
        set hand [expr {$hand + $segment * 1e8 / ($segment + 1e8) - $segment}]
    }
    set result [dict get [ladder::measure $folder [ideal_job leaky r2 leaky_r2 0]] 0]
    puts "  open leakage [dict get $result leakage] ohm, by hand $hand ohm"
    expect {abs([dict get $result leakage] - $hand) < 0.01 * abs($hand)} \
        "leakage [dict get $result leakage] ohm, by hand $hand ohm"
    expect {abs([dict get $result bare] - 1023 * $lsb) < 1e-3} "bare [dict get $result bare] ohm"
}

# a whole run on the ideal ladders

proc run_bench {name cell_r2 args} {
    global bench ideal folder
    set failed [catch {exec [info nameofexecutable] $bench -netlist $ideal -cell_r2 $cell_r2 \
        -cell_r4 ideal_r4 -driver ideal_driver -corners tt -folder [file join $folder $name] {*}$args} output]
    list $failed $output
}

test bench_run_within_limits {
    lassign [run_bench run_ideal ideal_r2] failed output
    expect {!$failed} "the bench failed: $output"
    expect {[lindex [split $output \n] end] eq "ladder: 10 of 10 figures within limits"} \
        "last line '[lindex [split $output \n] end]'"
    expect {[regexp {\| open-gate margin at 120 C, code 0 \(V\) \| 0\.\d{3} ok \| R\d \| tt \|} $output]} \
        "no worst margin in\n$output"
}

test bench_run_prints_a_miss {
    lassign [run_bench run_lossy lossy_r2] failed output
    expect {!$failed} "a miss made the bench fail: $output"
    expect {[regexp {\| R2 \| tt \| 0\.3261 miss \|} $output]} "no closed gate miss in\n$output"
    expect {[regexp {\| closed gates \(% of trimmed R\) \| 0\.3261 miss \| R2 \| tt \|} $output]} \
        "no worst closed gates in\n$output"
    expect {[lindex [split $output \n] end] eq "ladder: 9 of 10 figures within limits"} \
        "last line '[lindex [split $output \n] end]'"
}

test bench_run_prints_a_gate_current_miss {
    lassign [run_bench run_gated gated_r2 -ladders r2] failed output
    expect {!$failed} "a miss made the bench fail: $output"
    expect {[regexp {\| gate current at 120 C, code 1023 \(nA\) \| \d+\.\d{3} miss \| R2 \| tt \|} $output]} \
        "no gate current miss in\n$output"
    expect {[lindex [split $output \n] end] eq "ladder: 4 of 5 figures within limits"} \
        "last line '[lindex [split $output \n] end]'"
}

test bench_run_fails_on_a_missing_netlist {
    global bench folder
    set failed [catch {exec [info nameofexecutable] $bench -netlist [file join $folder none.sp] \
        -corners tt -folder [file join $folder run_none]} output]
    expect {$failed && [string match *missing* $output]} "no failure: $output"
}

test bench_run_fails_on_a_missing_driver {
    lassign [run_bench run_nodriver ideal_r2 -driver trim_driver] failed output
    expect {$failed && [string match "*no subcircuit trim_driver*" $output]} "no failure: $output"
}

summary
