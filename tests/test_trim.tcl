# Trim search on the synthetic core, through the fake simulator and ngspice

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $harness::root tests core_model.tcl]
package require nemap::trim

set root $harness::root
set folder [harness::folder trim]
set fake [list tclsh [file join $root tests fake_ngspice.tcl]]

# a run folder holding the core with some parameters changed, as the fake's deck
proc write_core {name changes} {
    global folder
    set params [dict merge $core::nominal $changes]
    set path [file join $folder $name]
    file mkdir $path
    set fh [open [file join $path core.tcl] w]
    puts $fh $params
    close $fh
    list $params $path
}

proc run_search {name changes args} {
    global fake
    lassign [write_core $name $changes] params path
    set result [nemap::trim::search -simulator $fake -deck [file join $path core.tcl] \
        -folder $path -r2 [core::resistor $params r2] -r4 [core::resistor $params r4] {*}$args]
    puts "  $name: codes [dict get $result codes], [format %.4f [dict get $result tc_ppm]] ppm/C, [dict get $result sweeps] sweeps"
    dict set result params $params
    return $result
}

# The reported TC is the core's own at the reported codes. Tables carry nine
# digits, 1 nV here, which is 1e-5 of the spread at the optimum.
proc expect_measured {result} {
    set direct [core::tc [dict get $result params] {*}[dict get $result codes]]
    expect {abs([dict get $result tc_ppm] - $direct) < 1e-4 * $direct + 1e-9} \
        "reported [dict get $result tc_ppm] ppm/C, the core gives $direct at [dict get $result codes]"
}

# no pair within window codes of the pick does better than slack
proc expect_local_best {result window slack} {
    lassign [dict get $result codes] code2 code4
    set best Inf
    for {set c2 [expr {max(0, $code2 - $window)}]} {$c2 <= min(1023, $code2 + $window)} {incr c2} {
        for {set c4 [expr {max(0, $code4 - $window)}]} {$c4 <= min(1023, $code4 + $window)} {incr c4} {
            set tc [core::tc [dict get $result params] $c2 $c4]
            if {$tc < $best} {
                set best $tc
                set where [list $c2 $c4]
            }
        }
    }
    puts "    least within $window codes: [format %.4f $best] ppm/C at $where"
    expect {[dict get $result tc_ppm] <= $best * (1 + $slack)} \
        "[dict get $result tc_ppm] ppm/C at [dict get $result codes], but $best ppm/C lies within $window codes"
}

# optimum inside

test inside_range {
    set result [run_search inside {}]
    lassign [dict get $result codes] code2 code4
    expect {$code2 > 16 && $code2 < 1007 && $code4 > 16 && $code4 < 1007} \
        "codes [dict get $result codes] are not inside the range"
    expect {[dict get $result tc_ppm] < 1.0} "[dict get $result tc_ppm] ppm/C, the core reaches 0.65"
    expect {[dict get $result sweeps] <= 16} "[dict get $result sweeps] sweeps"
    expect {[dict get $result fit]} "the model missed on a core that it fits"
    expect_measured $result
    expect_local_best $result 6 0.02
}

test inside_beats_coarse_grid {
    set result [run_search coarse {}]
    set best Inf
    for {set c2 0} {$c2 <= 1023} {incr c2 64} {
        for {set c4 0} {$c4 <= 1023} {incr c4 64} {
            set best [expr {min($best, [core::tc [dict get $result params] $c2 $c4])}]
        }
    }
    expect {[dict get $result tc_ppm] <= $best} \
        "[dict get $result tc_ppm] ppm/C, a grid of 64 codes reaches $best"
}

# beyond each rail of each code; R2's LSB moves the tilt in steps, so the
# least TC next to an R4 rail can sit a few codes inside it

test r2_beyond_code_0 {
    set result [run_search r2_low {r2mid 630e3}]
    expect {[lindex [dict get $result codes] 0] == 0} "R2 code [lindex [dict get $result codes] 0]"
    expect {[dict get $result tc_ppm] > 20} "[dict get $result tc_ppm] ppm/C"
    expect_measured $result
}

test r2_beyond_code_1023 {
    set result [run_search r2_high {r2mid 852e3}]
    expect {[lindex [dict get $result codes] 0] == 1023} "R2 code [lindex [dict get $result codes] 0]"
    expect_measured $result
    expect_local_best $result 4 0.02
}

test r4_beyond_code_0 {
    set result [run_search r4_low {r4mid 80e3}]
    expect {[lindex [dict get $result codes] 1] <= 16} "R4 code [lindex [dict get $result codes] 1]"
    expect_measured $result
    expect_local_best $result 8 0.01
}

test r4_beyond_code_1023 {
    set result [run_search r4_high {r4mid 360e3}]
    expect {[lindex [dict get $result codes] 1] >= 1007} "R4 code [lindex [dict get $result codes] 1]"
    expect_measured $result
    expect_local_best $result 8 0.01
}

test both_beyond_rails {
    set result [run_search both_rails {r4mid 60e3}]
    expect {[dict get $result codes] eq {1023 0}} "codes [dict get $result codes]"
    expect_measured $result
}

# flat curve, where R4 also has no effect

test flat_curve {
    set result [run_search flat {flat 0.7}]
    expect {[dict get $result codes] eq {512 512}} "codes [dict get $result codes]"
    expect {[dict get $result tc_ppm] == 0} "[dict get $result tc_ppm] ppm/C"
    expect {[dict get $result sweeps] == 4} "[dict get $result sweeps] sweeps, the mid pick needs none"
}

# a core that the model cannot follow: one refit, then the best swept pair

test model_cannot_fit {
    set result [run_search bent {bend 2e-2}]
    expect {![dict get $result fit]} "the model fitted a bent core"
    expect {[dict get $result model_error_uv] > 20} "model error [dict get $result model_error_uv] uV"
    expect {[dict get $result fits] == 2} "[dict get $result fits] fits"
    expect {[dict get $result sweeps] == 8} "[dict get $result sweeps] sweeps"
    set swept [lmap entry [dict get $result log] {lrange $entry 1 2}]
    expect {[dict get $result codes] in $swept} "codes [dict get $result codes] were never swept"
    expect_measured $result
    expect {[string match "*best swept pair*" [nemap::trim::report $result]]} "the report hides the miss"
}

# refit tolerance, either side of the first check's error (2.84 uV)

test tolerance_just_above_error {
    set result [run_search tolerance_above {} -tolerance 2.9e-6]
    expect {[dict get $result fits] == 1 && [dict get $result sweeps] == 5} \
        "[dict get $result fits] fits, [dict get $result sweeps] sweeps"
}

test tolerance_just_below_error {
    set result [run_search tolerance_below {} -tolerance 2.8e-6]
    expect {[dict get $result fits] == 2 && [dict get $result sweeps] > 5} \
        "[dict get $result fits] fits, [dict get $result sweeps] sweeps"
}

# sweep bound, counted

test bound_just_enough {
    set result [run_search bound_5 {} -bound 5]
    expect {[dict get $result sweeps] == 5} "[dict get $result sweeps] sweeps"
}

test bound_reached {
    expect_error {run_search bound_4 {} -bound 4} "bound of 4 sweeps is reached"
}

# mid codes again: the output may come back within 1 uV, no more

test mid_code_repeat_within {
    set result [run_search drift_small {drift 0.24e-6}]
    expect {[dict get $result sweeps] == 5} "[dict get $result sweeps] sweeps"
}

test mid_code_repeat_past {
    expect_error {run_search drift_large {drift 0.26e-6}} "did not keep its mismatch"
}

# failing simulations

test sweep_fails {
    expect_error {run_search failed {fail 2}} "no convergence"
}

test simulator_ends {
    expect_error {run_search ended {die 3}} "simulator ended"
}

test garbled_table {
    expect_error {run_search garbled {garble 1}} "is not a number"
}

test missing_deck {
    expect_error {nemap::trim::search -simulator $fake -deck [file join $folder none.tcl] \
        -folder $folder -r2 {1e5 10} -r4 {1e5 10}} "is missing"
}

test missing_simulator {
    lassign [write_core no_simulator {}] params path
    expect_error {nemap::trim::search -simulator [file join $folder nosim] \
        -deck [file join $path core.tcl] -folder $path -r2 {1e5 10} -r4 {1e5 10}} "simulator"
}

test bad_options {
    set deck [file join $root tests cases trim_core.sp]
    expect_error {nemap::trim::search -deck $deck -r2 {1e5} -r4 {1e5 10}} "-r2 must be"
    expect_error {nemap::trim::search -deck $deck -r2 {1e5 10} -r4 {1e5 -1}} "positive"
    expect_error {nemap::trim::search -deck $deck -r2 {1e5 10} -r4 {1e5 10} -step 512} "-step"
    expect_error {nemap::trim::search -deck $deck -r2 {1e5 10} -r4 {1e5 10} -bound 0} "-bound"
    expect_error {nemap::trim::search -deck $deck -r2 {1e5 10} -r4 {1e5 10} -mid {512 1024}} "trim code"
    expect_error {nemap::trim::search -deck $deck -r2 {1e5 10} -r4 {1e5 10} -tolerence 1} "unknown option"
}

# the same core in ngspice, through the pipe

test ngspice_matches_fake {
    set path [file join $folder ngspice]
    file mkdir $path
    set fh [open [file join $path .spiceinit] w]
    puts $fh "set num_threads=1"
    close $fh
    set params $core::nominal
    set result [nemap::trim::search -deck [file join $root tests cases trim_core.sp] \
        -folder $path -r2 [core::resistor $params r2] -r4 [core::resistor $params r4]]
    set fake_result [run_search fake_twin {}]
    puts "  ngspice: codes [dict get $result codes], [format %.4f [dict get $result tc_ppm]] ppm/C, [dict get $result sweeps] sweeps"
    expect {[dict get $result codes] eq [dict get $fake_result codes]} \
        "ngspice picks [dict get $result codes], the fake [dict get $fake_result codes]"
    expect {abs([dict get $result tc_ppm] - [dict get $fake_result tc_ppm]) < 1e-3} \
        "ngspice [dict get $result tc_ppm] ppm/C, the fake [dict get $fake_result tc_ppm]"
    expect {[dict get $result sweeps] == [dict get $fake_result sweeps]} "sweep counts differ"
}

test ngspice_bad_vector {
    set path [file join $folder ngspice_vector]
    file mkdir $path
    set params $core::nominal
    expect_error {nemap::trim::search -deck [file join $root tests cases trim_core.sp] \
        -folder $path -vector v(nonode) \
        -r2 [core::resistor $params r2] -r4 [core::resistor $params r4]} "trim:"
}

# least, and the best swept pair, with the smaller value first and then last

proc distance {target x} {
    list [expr {abs($x - $target)}]
}

test least_either_side {
    expect {[lindex [nemap::trim::least {distance 300} 0 1023 512] 1] == 300} "least of |x - 300|"
    expect {[lindex [nemap::trim::least {distance 700} 0 1023 512] 1] == 700} "least of |x - 700|"
    expect {[lindex [nemap::trim::least {distance -50} 0 1023 512] 1] == 0} "below the range"
    expect {[lindex [nemap::trim::least {distance 2000} 0 1023 512] 1] == 1023} "above the range"
}

proc level {x} {
    list 1.0
}

test least_tie_goes_to_preferred {
    expect {[lindex [nemap::trim::least level 0 1023 512] 1] == 512} "a flat function"
}

test best_swept_either_order {
    set low {0.7 0.7001 0.7}
    set high {0.7 0.7002 0.7}
    set first [nemap::trim::best_swept [dict create {1 1} $low {2 2} $high]]
    set last [nemap::trim::best_swept [dict create {2 2} $high {1 1} $low]]
    expect {[lindex $first 0] eq {1 1} && [lindex $last 0] eq {1 1}} "[lindex $first 0] and [lindex $last 0]"
}

test step_turns_at_the_rail {
    expect {[nemap::trim::step_from 512 128] == 640} "inside"
    expect {[nemap::trim::step_from 1000 128] == 872} "near 1023"
    expect {[nemap::trim::step_from 0 128] == 128} "at 0"
}

test conductance_by_hand {
    set g [nemap::trim::conductance {1e5 100} 512]
    expect {abs($g - 1.0 / (1e5 + 511 * 100)) < 1e-15} "$g S"
}

# as a command: status 0 at a rail, 1 when a sweep fails

proc run_command {name changes} {
    global fake root
    lassign [write_core $name $changes] params path
    set status [catch {exec tclsh [file join $root lib nemap trim.tcl] -simulator $fake \
        -deck [file join $path core.tcl] -folder $path \
        -r2 [core::resistor $params r2] -r4 [core::resistor $params r4] 2>@1} output]
    list $status $output
}

test command_at_rail {
    lassign [run_command command_rail {r2mid 630e3}] status output
    expect {$status == 0} "status $status: $output"
    expect {[string match "*code_r2 = 0\n*" $output] && [string match "*at_rail = 1*" $output]} $output
}

test command_sweep_fails {
    lassign [run_command command_fail {fail 1}] status output
    expect {$status != 0} "status 0 after a failed sweep: $output"
}

test ngspice_deck_fails_to_load {
    set path [file join $folder ngspice_bad_deck]
    file mkdir $path
    set fh [open [file join $path bad.sp] w]
    puts $fh "deck with an unknown subcircuit\nX1 a b nosuch\n.end"
    close $fh
    expect_error {nemap::trim::search -deck [file join $path bad.sp] -folder $path \
        -r2 {1e5 10} -r4 {1e5 10}} "unknown subckt"
}

# printed figures

test report_lines {
    set text [nemap::trim::report [dict create codes {946 0} tc_ppm 3.23 sweeps 7 \
        model_error_uv 1.5 fit 1]]
    foreach line {"code_r2 = 946" "code_r4 = 0" "tc_ppm = 3.2300" "sweeps = 7" "at_rail = 1"} {
        expect {[string first $line $text] >= 0} "no line '$line' in\n$text"
    }
    expect {[string match "*R2 11 1011 0010*" $text]} "no pattern of code 946"
}

summary
