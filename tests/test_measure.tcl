# Measurement routines: box TC, line regulation, trim decoder, settling, tones, tables

source [file join [file dirname [file normalize [info script]]] harness.tcl]
package require nemap::measure
namespace import nemap::measure::*

set folder [harness::folder measure]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc grid {from to step} {
    set points {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [expr {$from + $index * $step}]
    }
    return $points
}

# box TC

test box_paper_case {
    set tc [box_ppm 0.369e-3 713.6e-3 160]
    puts "  box TC of 0.369 mV on 713.6 mV over 160 C: $tc ppm/C"
    expect {[close_to $tc 3.2319 0.0005]} "$tc ppm/C"
}

# a ramp of 0.369 mV whose mean is 713.6 mV, rising and falling
test box_table_both_senses {
    set temps [grid -40 120 5]
    set rising [lmap t $temps {expr {0.7134155 + 0.369e-3 * ($t + 40) / 160.0}}]
    set falling [lreverse $rising]
    foreach values [list $rising $falling] {
        set tc [box_tc $temps $values]
        expect {[close_to $tc 3.2319 0.0005]} "$tc ppm/C"
    }
}

test box_peak_and_dip_in_either_order {
    set temps [grid -40 120 5]
    set bow [lmap t $temps {expr {0.7136 - 0.2e-3 * (($t - 40) / 80.0) ** 2}}]
    set tc1 [box_tc $temps $bow]
    set tc2 [box_tc [lreverse $temps] [lreverse $bow]]
    set dip [lmap v $bow {expr {1.4272 - $v}}]
    set tc3 [box_tc $temps $dip]
    set low [tcl::mathfunc::min {*}$bow]
    set mean [expr {[tcl::mathop::+ {*}$bow] / [llength $bow]}]
    set expected [expr {1e6 * (0.7136 - $low) / $mean / 160}]
    expect {[close_to $tc1 $expected 1e-9] && [close_to $tc2 $expected 1e-9]} "$tc1 and $tc2, expected $expected"
    expect {[close_to $tc3 $tc1 0.01]} "a dip gives $tc3, the bow $tc1"
}

test box_nominal_reference {
    set temps [grid -40 120 5]
    set values [lmap t $temps {expr {0.7 + 0.369e-3 * ($t + 40) / 160.0}}]
    set tc [box_tc $temps $values -reference 0.7136]
    expect {[close_to $tc 3.2319 0.0005]} "$tc ppm/C"
}

test box_range_just_short {
    set temps [grid -40 115 5]
    set values [lmap t $temps {expr {0.7}}]
    expect_error {box_tc $temps $values} "not -40 to 120"
    set temps [grid -39.9 120 0.1]
    set values [lmap t $temps {expr {0.7}}]
    expect_error {box_tc $temps $values} "not -40 to 120"
}

test box_range_exact {
    set temps [grid -40 120 160]
    expect {[box_tc $temps {0.7 0.7001}] > 0} "two points at the ends"
}

test box_bad_input {
    expect_error {box_tc {} {}} "covers"
    expect_error {box_tc {-40 120} {0.7}} "sweep points"
    expect_error {box_tc {-40 40 120} {0.7 abc 0.7}} "not a number"
    expect_error {box_tc {-40 40 120} {0.7 NaN 0.7}} "not a number"
    expect_error {box_tc {-40 40 120} {-0.7 -0.7 -0.7}} "must be positive"
    expect_error {box_ppm 1e-3 0 160} "must be positive"
    expect_error {box_ppm -1e-3 0.7 160} "negative"
    expect_error {box_tc {-40 120} {0.7 0.7} -reference median} "not a number"
    expect_error {box_tc {-40 120} {0.7 0.7} -span 160} "unknown option"
}

# line regulation

test line_paper_case {
    set regulation [line_mv_per_v 0.408e-3 [expr {3 - 0.95}]]
    puts "  line regulation of 0.408 mV over 0.95 to 3 V: $regulation mV/V"
    expect {[close_to $regulation 0.1990 0.0001]} "$regulation mV/V"
}

test line_table_both_senses {
    set supplies [grid 0.95 3 0.05]
    set rising [lmap s $supplies {expr {0.7136 + 0.408e-3 * ($s - 0.95) / 2.05}}]
    foreach values [list $rising [lreverse $rising]] {
        set regulation [line_reg $supplies $values -from 0.95 -to 3]
        expect {[close_to $regulation 0.1990 0.0001]} "$regulation mV/V"
    }
}

test line_not_monotonic {
    set supplies [grid 1.08 1.32 0.01]
    set values [lmap s $supplies {expr {0.7 + 1e-3 * sin(3.14159265 * ($s - 1.08) / 0.24)}}]
    set regulation [line_reg $supplies $values]
    expect {[close_to $regulation [expr {1.0 / 0.24}] 0.01]} \
        "$regulation mV/V, the peak is 1 mV over 0.24 V though the ends are equal"
}

test line_range_just_short {
    set supplies [grid 1.08 1.31 0.01]
    expect_error {line_reg $supplies [lmap s $supplies {expr {0.7}}]} "not 1.08 to 1.32"
    set supplies [grid 1.09 1.32 0.01]
    expect_error {line_reg $supplies [lmap s $supplies {expr {0.7}}]} "not 1.08 to 1.32"
}

test line_ignores_points_outside_range {
    set supplies [grid 0.9 1.5 0.01]
    set values [lmap s $supplies {expr {$s < 1.08 ? 0.5 : 0.7 + 1e-3 * ($s - 1.08)}}]
    set regulation [line_reg $supplies $values]
    expect {[close_to $regulation 1.0 1e-6]} "$regulation mV/V"
}

test line_bad_input {
    expect_error {line_reg {1.08 1.32} {0.7}} "sweep points"
    expect_error {line_reg {1.08 1.2 1.32} {0.7 0.7x 0.7}} "not a number"
    expect_error {line_mv_per_v 1e-3 0} "must be positive"
    expect_error {line_reg {1.08 1.32} {0.7 0.7} -from 1.32 -to 1.08} "empty"
}

# trim decoder

test decoder_paper_case {
    set ohms [trim_ohms "11 1011 0010" 15.625]
    puts "  trim of code 11 1011 0010 with a 15.625 ohm LSB: $ohms ohm"
    expect {$ohms == 1203.125} "$ohms ohm"
    expect {[trim_ohms 946 15.625] == 1203.125} "as an integer"
    expect {[trim_ohms 1110110010 15.625] == 1203.125} "without spaces"
}

# a bit of 1 shorts its segment, MSB first
test decoder_sense_and_order {
    expect {[trim_ohms 0 1.0] == 1023} "code 0 leaves every segment in"
    expect {[trim_ohms 1023 1.0] == 0} "code 1023 shorts every segment"
    expect {[trim_ohms "00 0000 0001" 1.0] == 1022} "the last digit is the 1 LSB segment"
    expect {[trim_ohms "10 0000 0000" 1.0] == 511} "the first digit is the 512 LSB segment"
    expect {[trim_pattern 946] eq "11 1011 0010"} "pattern [trim_pattern 946]"
}

test decoder_code_limits {
    expect {[trim_code 1023] == 1023 && [trim_code 0] == 0} "the end codes"
    expect_error {trim_code 1024} "neither"
    expect_error {trim_code -1} "neither"
}

test decoder_refuses {
    foreach code {"11 1011 001" "11 1011 00100" "" "0x3b2" "3b2" "12.5" "0012" "11 1011 0012" "1 2" "946 "} {
        if {$code eq "946 "} {
            expect {[trim_code $code] == 946} "surrounding spaces are trimmed"
            continue
        }
        expect_error [list trim_code $code] "neither"
    }
    expect_error {trim_ohms 946 0} "must be positive"
    expect_error {trim_ohms 946 -15.625} "must be positive"
    expect_error {trim_ohms 946 abc} "not a number"
}

# settling

proc step_response {tau length step} {
    set times {}
    set values {}
    foreach t [grid 0 $length $step] {
        lappend times $t
        lappend values [expr {0.7 * (1 - exp(-$t / $tau))}]
    }
    list $times $values
}

test settle_first_order_closed_form {
    lassign [step_response 10e-6 200e-6 0.1e-6] times values
    set result [settle_time $times $values -start 0 -target 0.7]
    set expected [expr {10e-6 * log(100)}]
    expect {[dict get $result settled] && [close_to [dict get $result time] $expected 0.01e-6]} \
        "[dict get $result time] s, expected $expected s"
}

test settle_from_a_later_start {
    lassign [step_response 10e-6 200e-6 0.1e-6] times values
    set result [settle_time $times $values -start 20e-6 -target 0.7]
    expect {[close_to [dict get $result time] [expr {10e-6 * log(100) - 20e-6}] 0.01e-6]} \
        "[dict get $result time] s"
}

# reaches 0.64 V at 15 us, then creeps to 0.70 V by 40 us
test settle_slow_creep {
    set times [grid 0 200e-6 0.5e-6]
    set values [lmap t $times {expr {$t < 15e-6 ? 0.64 * $t / 15e-6
        : ($t < 40e-6 ? 0.64 + 0.06 * ($t - 15e-6) / 25e-6 : 0.70)}}]
    set result [settle_time $times $values -start 0 -target 0.70]
    set expected [expr {15e-6 + 25e-6 * (0.693 - 0.64) / 0.06}]
    expect {[close_to [dict get $result time] $expected 0.01e-6]} "[dict get $result time] s, expected $expected s"
}

# enters the window 0.63 to 0.77 V at 15 us, then creeps with 40 us
test settle_creep_after_window {
    set times [grid 0 300e-6 0.25e-6]
    set values [lmap t $times {expr {$t < 15e-6 ? 0.64 * $t / 15e-6
        : 0.70 - 0.06 * exp(-($t - 15e-6) / 40e-6)}}]
    set result [settle_time $times $values -start 0 -target 0.70]
    set expected [expr {15e-6 + 40e-6 * log(0.06 / 0.007)}]
    expect {[close_to [dict get $result time] $expected 0.05e-6]} "[dict get $result time] s, expected $expected s"
}

# rings by 5 % with a 20 us decay: in 1 % once the envelope is below it
test settle_ringing {
    set times [grid 0 300e-6 0.05e-6]
    set values [lmap t $times {expr {0.7 * (1 + 0.05 * exp(-$t / 20e-6) * cos(2 * 3.14159265 * $t / 10e-6))}}]
    set result [settle_time $times $values -start 0 -target 0.7]
    set envelope [expr {20e-6 * log(5)}]
    expect {[dict get $result time] > $envelope - 10e-6 && [dict get $result time] <= $envelope} \
        "[dict get $result time] s, the envelope enters 1 % at $envelope s"
}

# over from above and under from below
test settle_last_entry_either_side {
    set times {0 1 2 3 4 5 6}
    set result [settle_time $times {0 0.7 0.72 0.7 0.7 0.7 0.7} -start 0 -target 0.7]
    expect {[close_to [dict get $result time] [expr {2 + (0.72 - 0.707) / 0.02}] 1e-9]} \
        "from above: [dict get $result time]"
    set result [settle_time $times {0 0.7 0.68 0.7 0.7 0.7 0.7} -start 0 -target 0.7]
    expect {[close_to [dict get $result time] [expr {2 + (0.693 - 0.68) / 0.02}] 1e-9]} \
        "from below: [dict get $result time]"
}

test settle_band_edge {
    set times {0 1 2 3}
    set inside [settle_time $times {0 0.7 0.706993 0.706993} -start 0 -target 0.7]
    expect {[dict get $inside settled]} "0.999 % off is inside"
    set outside [settle_time $times {0 0.7 0.707007 0.707007} -start 0 -target 0.7]
    expect {![dict get $outside settled] && [dict get $outside time] == 3} \
        "1.001 % off at the end: [dict get $outside time]"
}

# a dead core stays at 0 V, so it never settles and reports the run's length
test settle_dead_core {
    set times [grid 0 200e-6 1e-6]
    set values [lmap t $times {expr {0.0}}]
    set result [settle_time $times $values -start 10e-6 -target 0.7]
    expect {![dict get $result settled] && [close_to [dict get $result time] 190e-6 1e-12]} \
        "[dict get $result time] s"
}

test settle_run_length {
    lassign [step_response 10e-6 200e-6 1e-6] times values
    expect {[dict get [settle_time $times $values -start 0 -target 0.7 -min_run 200e-6] settled]} \
        "a run of 200 us"
    lassign [step_response 10e-6 199e-6 1e-6] times values
    expect_error {settle_time $times $values -start 0 -target 0.7 -min_run 200e-6} "less than"
}

test settle_bad_input {
    expect_error {settle_time {0 1} {0 0.7} -start 0} "needs -target"
    expect_error {settle_time {0 1} {0 0.7} -target 0.7} "needs -start"
    expect_error {settle_time {0 1} {0 0.7} -start 0 -target 0} "no width"
    expect_error {settle_time {0 1} {0 0.7} -start 0 -target 0.7 -band 1.5} "band"
    expect_error {settle_time {0 1 2} {0 0.7} -start 0 -target 0.7} "times"
    expect_error {settle_time {0 2 1} {0 0.7 0.7} -start 0 -target 0.7} "backwards"
    expect_error {settle_time {0 1 2} {0 0.7 0.7} -start 3 -target 0.7} "outside the run"
    expect_error {settle_time {0 1 2} {0 0.7 oops} -start 0 -target 0.7} "not a number"
    expect_error {settle_time {0} {0} -start 0 -target 0.7} "two points"
}

# tables

test table_wrdata {
    set path [write_file wrdata.txt " -4.00000000e+01  7.21574746e-01 -4.00000000e+01  1.5e+00 \n\
        -3.50000000e+01  7.21545322e-01 -3.50000000e+01  1.6e+00 \n"]
    set table [read_table $path]
    expect {[column $table 1] eq {0.721574746 0.721545322}} "values [column $table 1]"
    expect {[llength [dict get $table columns]] == 4} "columns"
}

test table_wrdata_names {
    set path [write_file names.txt "temp-sweep v(vref)\n-40 0.72\n-35 0.73\n"]
    set table [read_table $path]
    expect {[dict get $table names] eq {temp-sweep v(vref)}} "names [dict get $table names]"
    set path [write_file names_short.txt "v(vref)\n-40 0.72\n-35 0.73\n"]
    expect_error {read_table $path} "names 1 columns"
}

test table_print_pages {
    set text "                 title\n                 DC transfer characteristic  date\n"
    append text [string repeat - 80]\n "Index   temp-sweep      v(a)            \n" [string repeat - 80]\n
    for {set index 0} {$index < 60} {incr index} {
        if {$index == 54} {
            append text "\f\nIndex   temp-sweep      v(a)            \n" [string repeat - 80]\n
        }
        append text "$index\t[expr {$index - 40}]\t[expr {0.7 + $index * 1e-4}]\t\n"
    }
    set table [read_table [write_file print.txt $text]]
    expect {[dict get $table names] eq {temp-sweep v(a)}} "names [dict get $table names]"
    expect {[llength [column $table 0]] == 60} "[llength [column $table 0]] rows"
    expect {[lindex [column $table 1] 59] == 0.7059} "last value [lindex [column $table 1] 59]"
}

test table_print_lost_row {
    set text "Index   x   v(a)\n----\n0\t1\t2\n2\t3\t4\n"
    expect_error {read_table [write_file print_lost.txt $text]} "expected 1"
}

test table_print_second_block {
    set text "Index   x   v(a)\n----\n0\t1\t2\n1\t3\t4\nIndex   x   v(b)\n----\n0\t1\t2\n"
    expect_error {read_table [write_file print_block.txt $text]} "second block"
}

test table_print_stray_line {
    set text "Index   x   v(a)\n----\n0\t1\t2\nWarning: something\n1\t3\t4\n"
    expect_error {read_table [write_file print_stray.txt $text]} "index 'Warning:'"
}

test table_rows_limit {
    set path [write_file three.txt "1 2\n3 4\n5 6\n"]
    expect {[llength [column [read_table $path -min_rows 3] 0]] == 3} "three rows"
    expect_error {read_table $path -min_rows 4} "fewer than 4"
}

test table_bad_input {
    expect_error {read_table [file join $folder none.txt]} "missing"
    expect_error {read_table [write_file empty.txt ""]} "0 rows"
    expect_error {read_table [write_file ragged.txt "1 2\n3 4\n5\n"]} "line 3 has 1 values"
    expect_error {read_table [write_file garbled.txt "1 2\n3 7.2.1e-01\n"]} "not a number"
    expect_error {read_table [write_file nan.txt "1 2\n3 nan\n"]} "not a number"
    expect_error {read_table [write_file width.txt "1 2\n3 4\n"] -columns 3} "expected 3"
    expect_error {column [read_table [write_file one.txt "1 2\n3 4\n"]] 2} "no column 2"
}

# tones

# from 0 to length in steps of step, or of 0.2 to 1.8 step at random
proc run_times {length step uneven} {
    expr {srand(7)}
    set times {}
    set t 0.0
    while {$t <= $length} {
        lappend times $t
        if {$uneven} {
            set t [expr {$t + $step * (0.2 + 1.6 * rand())}]
        } else {
            set t [expr {[llength $times] * $step}]
        }
    }
    return $times
}

# amplitude times cos(2 pi frequency t + phase), phase in degrees
proc sine {times amplitude phase {frequency 1e3}} {
    set radians [expr {$phase * acos(-1) / 180}]
    lmap t $times {expr {$amplitude * cos(2 * acos(-1) * $frequency * $t + $radians)}}
}

proc add {first second} {
    lmap a $first b $second {expr {$a + $b}}
}

# distance between two tones as phasors
proc tone_distance {found amplitude phase} {
    set radians [expr {[dict get $found phase] * acos(-1) / 180}]
    set expected [expr {$phase * acos(-1) / 180}]
    expr {hypot([dict get $found amplitude] * cos($radians) - $amplitude * cos($expected),
        [dict get $found amplitude] * sin($radians) - $amplitude * sin($expected))}
}

proc wrap_degrees {angle} {
    expr {$angle - 360 * round($angle / 360.0)}
}

# The window starts between time points, so both edges are interpolated.
set tone_start 1.30217e-3

test tone_pure_sine {
    global tone_start
    foreach uneven {0 1} {
        set times [run_times 8e-3 5e-6 $uneven]
        set found [tone $times [sine $times 10e-3 30] -frequency 1e3 -start $tone_start -periods 5]
        set error [expr {[tone_distance $found 10e-3 30] / 10e-3}]
        puts [format "  %s grid of %d points: %.7f mV at %.5f deg, off by %.2g of the amplitude" \
            [expr {$uneven ? "uneven" : "uniform"}] [llength $times] \
            [expr {1e3 * [dict get $found amplitude]}] [dict get $found phase] $error]
        expect {$error < 1e-4} "off by $error"
        expect {abs([dict get $found mean]) < 1e-7} "mean [dict get $found mean]"
    }
}

test tone_phase_sense {
    set times [run_times 8e-3 5e-6 0]
    foreach phase {-150 -90 0 90 150} {
        set found [tone $times [sine $times 10e-3 $phase] -frequency 1e3 -start 1e-3 -periods 3]
        expect {[close_to [wrap_degrees [expr {[dict get $found phase] - $phase}]] 0 1e-3]} \
            "[dict get $found phase] deg for $phase deg"
    }
}

test tone_offset {
    global tone_start
    foreach uneven {0 1} {
        set times [run_times 8e-3 5e-6 $uneven]
        set values [sine $times 10e-3 30]
        set plain [tone $times $values -frequency 1e3 -start $tone_start -periods 5]
        set raised [tone $times [lmap v $values {expr {$v + 0.7}}] -frequency 1e3 -start $tone_start -periods 5]
        set leak [tone_distance $raised [dict get $plain amplitude] [dict get $plain phase]]
        expect {$leak <= 0.7e-6} "0.7 V moves the tone by $leak V"
        expect {[tone_distance $raised 10e-3 30] / 10e-3 < 1e-4} "off by [tone_distance $raised 10e-3 30] V"
        expect {[close_to [dict get $raised mean] 0.7 1e-7]} "mean [dict get $raised mean]"
    }
}

# A ramp of height D over N whole periods has a component of exactly
# D / (pi N) at the tone's frequency, 63.7 uV for 1 mV over 5 periods.
test tone_offset_and_drift {
    global tone_start
    set estimate [expr {1e-3 / (acos(-1) * 5)}]
    foreach uneven {0 1} {
        set times [run_times 8e-3 5e-6 $uneven]
        set drift [lmap t $times {expr {0.7 + 1e-3 * ($t - $tone_start) / 5e-3}}]
        set found [tone $times [add [sine $times 10e-3 30] $drift] -frequency 1e3 -start $tone_start -periods 5]
        set error [tone_distance $found 10e-3 30]
        puts [format "  1 mV drift on the %s grid: off by %.2f uV (%.3f %%, %.4f mV at %.3f deg), estimate %.2f uV" \
            [expr {$uneven ? "uneven" : "uniform"}] [expr {1e6 * $error}] [expr {1e2 * $error / 10e-3}] \
            [expr {1e3 * [dict get $found amplitude]}] [dict get $found phase] [expr {1e6 * $estimate}]]
        expect {abs($error / $estimate - 1) < 0.01} "off by $error V, estimate $estimate V"
        expect {[close_to [dict get $found mean] 0.7005 1e-7]} "mean [dict get $found mean]"
    }
}

test tone_second_harmonic {
    global tone_start
    foreach uneven {0 1} {
        set times [run_times 8e-3 5e-6 $uneven]
        set values [sine $times 10e-3 30]
        set plain [tone $times $values -frequency 1e3 -start $tone_start -periods 5]
        set both [tone $times [add $values [sine $times 100e-3 -70 2e3]] -frequency 1e3 -start $tone_start -periods 5]
        set change [expr {[tone_distance $both [dict get $plain amplitude] [dict get $plain phase]] / 10e-3}]
        puts [format "  second harmonic of 100 mV on the %s grid moves the tone by %.2g of it" \
            [expr {$uneven ? "uneven" : "uniform"}] $change]
        expect {$change < 1e-4} "moved by $change"
    }
}

test tone_windows_in_either_order {
    set times [run_times 10e-3 5e-6 1]
    set values [sine $times 10e-3 30]
    foreach {first periods1 second periods2} {1.30217e-3 3 4.6e-3 5  1.30217e-3 5 6.4e-3 3} {
        set one [tone $times $values -frequency 1e3 -start $first -periods $periods1]
        set two [tone $times $values -frequency 1e3 -start $second -periods $periods2]
        set change [expr {abs([dict get $two amplitude] / [dict get $one amplitude] - 1)}]
        expect {$change < 1e-4} "$periods1 periods give [dict get $one amplitude], $periods2 give [dict get $two amplitude]"
        expect {[close_to [dict get $two phase] [dict get $one phase] 1e-2]} \
            "phases [dict get $one phase] and [dict get $two phase] deg"
    }
}

test tone_ratio {
    set times [run_times 8e-3 5e-6 1]
    set output [tone $times [sine $times 20e-6 -120] -frequency 1e3 -start 2e-3 -periods 5]
    set input [tone $times [sine $times 10e-3 0] -frequency 1e3 -start 2e-3 -periods 5]
    set ratio [tone_ratio_db $output $input]
    set swapped [tone_ratio_db $input $output]
    puts [format "  20 uV over 10 mV: %.4f dB, swapped %.4f dB" $ratio $swapped]
    expect {[close_to $ratio [expr {20 * log10(0.002)}] 0.01]} "$ratio dB"
    expect {[close_to $ratio -53.98 0.01] && [close_to $swapped 53.98 0.01]} "$ratio and $swapped dB"
    expect {[tone_ratio_db {amplitude 20e-6 phase 0} {amplitude 10e-3 phase 0}] == 20 * log10(0.002)} "from amplitudes"
}

test tone_window_edges {
    set times [run_times 6e-3 5e-6 0]
    set values [sine $times 10e-3 30]
    expect {[dict exists [tone $times $values -frequency 1e3 -start 0 -periods 6] amplitude]} "the whole run"
    expect_error {tone $times $values -frequency 1e3 -start -1e-9 -periods 5} "before the run's first point"
    expect {[dict exists [tone $times $values -frequency 1e3 -start 1e-3 -periods 5] amplitude]} "up to the last point"
    expect_error {tone $times $values -frequency 1e3 -start 1.000001e-3 -periods 5} "past the run's last point"
    expect_error {tone $times $values -frequency 1e3 -start 1e-3 -periods 6} "past the run's last point"
    expect_error {tone $times $values -frequency 1e3 -start 7e-3 -periods 1} "past the run's last point"
}

# count points in each 1 ms period from start, and one point beyond each edge
proc period_times {start counts} {
    set times [list [expr {$start - 0.1e-3}]]
    set index 0
    foreach count $counts {
        for {set point 0} {$point < $count} {incr point} {
            lappend times [expr {$start + 1e-3 * ($index + ($point + 0.5) / $count)}]
        }
        incr index
    }
    lappend times [expr {$start + 1e-3 * ($index + 0.1)}]
}

test tone_too_coarse {
    set times [period_times 1e-3 {20 20 20 20 20}]
    expect {[dict exists [tone $times [sine $times 10e-3 0] -frequency 1e3 -start 1e-3 -periods 5] amplitude]} \
        "20 points in every period"
    set times [period_times 1e-3 {19 40 40 40 40}]
    expect_error {tone $times [sine $times 10e-3 0] -frequency 1e3 -start 1e-3 -periods 5} "too coarse, period 1 of 5 holds 19"
    set times [period_times 1e-3 {40 40 40 40 19}]
    expect_error {tone $times [sine $times 10e-3 0] -frequency 1e3 -start 1e-3 -periods 5} "too coarse, period 5 of 5 holds 19"
    set times [run_times 6e-3 [expr {1e-3 / 19}] 0]
    expect_error {tone $times [sine $times 10e-3 0] -frequency 1e3 -start 0.5e-3 -periods 5} "too coarse"
    set times [period_times 1e-3 {40 40 40 40 40}]
    expect_error {tone $times [sine $times 10e-3 0] -frequency 1e3 -start 1e-3 -periods 5 -min_points 41} "needs 41"
}

test tone_bad_input {
    set times [run_times 6e-3 5e-6 0]
    set values [sine $times 10e-3 30]
    foreach periods {0 -1 2.5 3.0 abc 0x3} {
        expect_error {tone $times $values -frequency 1e3 -start 0 -periods $periods} "not a positive integer"
    }
    expect_error {tone $times $values -frequency 0 -start 0 -periods 3} "must be positive"
    expect_error {tone $times $values -frequency -1e3 -start 0 -periods 3} "must be positive"
    expect_error {tone $times $values -frequency 1kHz -start 0 -periods 3} "not a number"
    expect_error {tone $times $values -frequency 1e3 -start 1m -periods 3} "not a number"
    expect_error {tone $times $values -start 0 -periods 3} "needs -frequency"
    expect_error {tone $times $values -frequency 1e3 -periods 3} "needs -start"
    expect_error {tone $times $values -frequency 1e3 -start 0} "needs -periods"
    expect_error {tone $times $values -frequency 1e3 -start 0 -periods 3 -window 3} "unknown option"
    expect_error {tone [lrange $times 1 end] $values -frequency 1e3 -start 0 -periods 3} "times and"
    expect_error {tone $times [lrange $values 1 end] -frequency 1e3 -start 0 -periods 3} "times and"
    expect_error {tone {} {} -frequency 1e3 -start 0 -periods 3} "two points"
    expect_error {tone [lreplace $times 600 600 3.1e-3] $values -frequency 1e3 -start 0 -periods 3} "do not rise at"
    expect_error {tone [lreplace $times 600 600 [lindex $times 599]] $values -frequency 1e3 -start 0 -periods 3} "do not rise at"
    expect_error {tone [lreverse $times] $values -frequency 1e3 -start 0 -periods 3} "do not rise at"
    expect_error {tone $times [lreplace $values 600 600 7.1.0e-03] -frequency 1e3 -start 0 -periods 3} "not a number"
    expect_error {tone $times [lreplace $values 600 600 NaN] -frequency 1e3 -start 0 -periods 3} "not a number"
    expect_error {tone [lreplace $times 600 600 abc] $values -frequency 1e3 -start 0 -periods 3} "not a number"
}

test tone_ratio_bad_input {
    set tone {amplitude 10e-3 phase 0}
    expect_error {tone_ratio_db $tone {amplitude 0 phase 0}} "input tone is zero"
    expect_error {tone_ratio_db {amplitude 0.0 phase 0} $tone} "output tone is zero"
    expect_error {tone_ratio_db $tone 10e-3} "no amplitude"
    expect_error {tone_ratio_db {phase 0} $tone} "no amplitude"
    expect_error {tone_ratio_db $tone {amplitude -1e-3 phase 0}} "negative"
    expect_error {tone_ratio_db {amplitude nan phase 0} $tone} "not a number"
}

# An RC low pass with its corner at 1 kHz in ngspice, read at 1 kHz, must
# give 1/sqrt(2) (-3.0103 dB) and -45 deg.
test tone_rc_in_ngspice {
    global folder
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on the path"
    }
    set deck [file join $harness::root tests cases tone_rc.sp]
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$ngspice -b $deck 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: [string range $output end-300 end]"
    }
    set table [read_table [file join $folder tone_rc.txt] -columns 3]
    expect {[dict get $table names] eq {time v(in) v(out)}} "columns [dict get $table names]"

    set times [column $table 0]
    set input [tone $times [column $table 1] -frequency 1e3 -start 2e-3 -periods 5]
    set output [tone $times [column $table 2] -frequency 1e3 -start 2e-3 -periods 5]
    set gain [tone_ratio_db $output $input]
    set shift [wrap_degrees [expr {[dict get $output phase] - [dict get $input phase]}]]
    set corner [expr {1 / (2 * acos(-1) * 159.155e3 * 1e-9)}]
    puts [format "  ngspice, %d points: in %.5f mV at %.3f deg, out %.5f mV at %.3f deg" [llength $times] \
        [expr {1e3 * [dict get $input amplitude]}] [dict get $input phase] \
        [expr {1e3 * [dict get $output amplitude]}] [dict get $output phase]]
    puts [format "  gain %.4f dB, phase %.3f deg; by hand %.4f dB, %.3f deg (corner %.3f Hz)" $gain $shift \
        [expr {20 * log10(sqrt(0.5))}] -45.0 $corner]
    expect {[close_to [dict get $input amplitude] 10e-3 1e-6]} "input [dict get $input amplitude] V"
    expect {[close_to [dict get $input phase] -90 0.01]} "input phase [dict get $input phase] deg, a sine is -90 deg"
    expect {[close_to $gain [expr {20 * log10(sqrt(0.5))}] 0.05]} "gain $gain dB"
    expect {[close_to $shift -45 0.5]} "phase $shift deg"
}

# printed figures

test printed_figures {
    set output "No. of Data Rows : 1\nvref = 7.07e-01\n  idd = 1.168e-05\n"
    set found [nemap::measure::printed $output {vref idd}]
    expect {[dict get $found vref] == 0.707 && [dict get $found idd] == 1.168e-05} $found
    expect_error {nemap::measure::printed $output {vref psrr}} "printed no psrr"
    expect_error {nemap::measure::printed "$output\nvref = 7.1e-01\n" {vref}} "vref 2 times"
    expect_error {nemap::measure::printed "vref = 7.0.7e-01\n" {vref}} "not a number"
    expect_error {nemap::measure::printed "vref = nan\n" {vref}} "not a number"
}

summary
