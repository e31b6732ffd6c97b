# The bandgap's testbenches: the line and startup post scripts, and the trim code in ngspice

source [file join [file dirname [file normalize [info script]]] harness.tcl]
package require nemap::measure
source [file join $harness::root benches line_post.tcl]
source [file join $harness::root benches startup_post.tcl]

set root $harness::root
set folder [harness::folder testbenches]

# line bench

# a sweep from 0 to 1.32 V in 20 mV steps, vref given as an expression of vdd,
# at one temperature; columns as the deck writes them: temperature, VDD,
# temperature, VREF
proc sweep {name expression} {
    set rows {}
    for {set step 0} {$step <= 66} {incr step} {
        set vdd [expr {$step * 0.02}]
        lappend rows [format "27 %.10g 27 %.12g" $vdd [expr $expression]]
    }
    write_file $name [join $rows \n]\n
}

# a run folder with the four sweeps and the lines that ngspice would print
proc line_run {subfolder slopes {meas {}}} {
    global folder
    set lines {}
    foreach code {0 511 512 1023} slope $slopes {
        sweep $subfolder/line_$code "0.7 + $slope * (\$vdd - 1.08)"
        set value [expr {1e3 * $slope}]
        if {[dict exists $meas $code]} {
            set value [dict get $meas $code]
        }
        lappend lines "line_vector_$code = $value"
    }
    write_file $subfolder/run.log [join $lines \n]\n
    file join $folder $subfolder
}

test line_against_hand_calculation {
    # 1 mV over 0.24 V is 4.1667 mV/V; a slope of 2 mV/V reads 2 mV/V
    set figures [line_post::figures [line_run hand {0.002 0.004166667 0.0005 0.001}]]
    expect {[llength $figures] == 8} "four codes expected, got $figures"
    foreach {code expected} {0 2.0 511 4.166667 512 0.5 1023 1.0} {
        set value [dict get $figures $code]
        expect {abs($value - $expected) < 1e-6} "code $code gives $value mV/V, expected $expected"
    }
}

test line_reads_max_minus_min {
    # a curve bowing inside the range: flat ends, 0.48 mV bump at 1.2 V
    sweep bow/line_0 {0.7 + 0.00048 * exp(-1.0 * pow(($vdd - 1.2) / 0.03, 2))}
    foreach code {511 512 1023} {
        sweep bow/line_$code {0.7}
    }
    write_file bow/run.log "line_vector_0 = 2.0\nline_vector_511 = 0\nline_vector_512 = 0\nline_vector_1023 = 0\n"
    set figures [line_post::figures [file join $folder bow]]
    expect {abs([dict get $figures 0] - 2.0) < 1e-3} "bow gives [dict get $figures 0] mV/V, expected 2.0"
}

test line_takes_the_corner_temperature {
    # at each VDD a sweep from 25 C to the corner's 120 C; 10 mV/V at 25 C and
    # 2 mV/V at 120 C
    foreach code {0 511 512 1023} {
        set rows {}
        for {set step 0} {$step <= 6} {incr step} {
            set vdd [expr {1.08 + $step * 0.04}]
            foreach temp {25 72.5 120} slope {0.010 0.006 0.002} {
                lappend rows [format "%g %.10g %g %.12g" $temp $vdd $temp [expr {0.7 + $slope * ($vdd - 1.08)}]]
            }
        }
        write_file corner/line_$code [join $rows \n]\n
    }
    write_file corner/run.log "line_vector_0 = 2\nline_vector_511 = 2\nline_vector_512 = 2\nline_vector_1023 = 2\n"
    set figures [line_post::figures [file join $folder corner]]
    expect {abs([dict get $figures 512] - 2.0) < 1e-6} "the corner's rows give [dict get $figures 512] mV/V, expected 2"
}

test line_ngspice_disagreeing_fails {
    # 0.1 % is allowed; 0.11 % is not
    line_post::figures [line_run agree {0.002 0.002 0.002 0.002} {512 2.002}]
    expect_error {line_post::figures [line_run differ {0.002 0.002 0.002 0.002} {512 2.0022}]} \
        "R2 code 512"
}

test line_missing_meas_fails {
    set path [line_run nomeas {0.002 0.002 0.002 0.002}]
    write_file nomeas/run.log "line_vector_0 = 2\nline_vector_511 = 2\nline_vector_512 = 2\n"
    expect_error {line_post::figures $path} "printed no line_vector_1023"
}

test line_missing_sweep_fails {
    set path [line_run nosweep {0.002 0.002 0.002 0.002}]
    file delete [file join $path line_511]
    expect_error {line_post::figures $path} "missing"
}

test line_garbled_sweep_fails {
    set path [line_run garbled {0.002 0.002 0.002 0.002}]
    write_file garbled/line_1023 "27 0 27 0.1\n27 0.02 27 nan\n"
    expect_error {line_post::figures $path} "not a number"
}

test line_short_sweep_fails {
    # a sweep that stops at 1.3 V does not cover the range
    set path [line_run short {0.002 0.002 0.002 0.002}]
    set rows {}
    for {set step 0} {$step <= 65} {incr step} {
        lappend rows "27 [expr {$step * 0.02}] 27 0.7"
    }
    write_file short/line_0 [join $rows \n]\n
    expect_error {line_post::figures $path} "sweep covers"
}

test line_against_meas_in_ngspice {
    # A diode fed from VDD through 100 kohm stands in for the reference. The
    # testbench's nested sweep goes through the post script, and a plain sweep
    # at 27 C through ngspice's meas.
    set stand_in [join [list "Vdd vdd 0 1.2" "R1 vdd out 100k" "D1 out 0 dmod" \
        ".model dmod d is=1e-15 n=1.5" ".temp 27" ".option reltol=1e-7"] \n]
    set sweeps {}
    foreach code {0 511 512 1023} {
        lappend sweeps "dc temp -41 27 17 vdd 1.08 1.32 0.02" "wrdata line_$code v(vdd) v(out)" \
            "let output = vector(13)" "let index = 0" "while index < 13" \
            "let output\[index\] = v(out)\[index * 5 + 4\]" "let index = index + 1" end \
            "let change = 1000 * (vecmax(output) - vecmin(output)) / 0.24" \
            "echo line_vector_$code = \$&change"
    }
    write_file meas/nested.sp [join [list "nested sweep" $stand_in .control {*}$sweeps .endc .end] \n]\n
    write_file meas/plain.sp [join [list "plain sweep" $stand_in .control "dc vdd 1.08 1.32 0.02" \
        "meas dc high max v(out)" "meas dc low min v(out)" \
        "let meas_line = 1000 * (high - low) / 0.24" "print meas_line" .endc .end] \n]\n
    write_file meas/.spiceinit "set num_threads=1\nset numdgt=12\n"
    set path [file join $folder meas]
    write_file meas/run.log [exec sh -c "cd $path && ngspice -b nested.sp 2>&1"]
    set plain [exec sh -c "cd $path && ngspice -b plain.sp 2>&1"]
    if {![regexp {meas_line = (\S+)} $plain -> expected]} {
        error "ngspice printed no meas_line:\n$plain"
    }
    set figures [line_post::figures $path]
    foreach code {0 1023} {
        set value [dict get $figures $code]
        expect {abs($value - $expected) < 1e-5 * $expected} "code $code gives $value mV/V, meas $expected mV/V"
    }
    expect {$expected > 1} "the stand-in's line figure $expected mV/V is too small to test"
}

# startup bench

# a wave of n points over length seconds, value as an expression of t
proc wave {length expression {points 601}} {
    set times {}
    set values {}
    for {set index 0} {$index < $points} {incr index} {
        set t [expr {$length * $index / ($points - 1.0)}]
        lappend times $t
        lappend values [expr $expression]
    }
    list $times $values
}

# an output that rises to 0.7 V with a 5 us time constant after 10 us
set rising {$t < 10e-6 ? 0.07 * $t / 1e-6 : 0.7 - 0.7 * exp(-($t - 10e-6) / 5e-6)}
set dead {0.0}

test startup_settling_against_hand_calculation {
    # within 1 % once exp(-(t - 10 us) / 5 us) < 0.01, at 10 + 5 ln 100 = 33.03 us
    set fast [wave 300e-6 $::rising 30001]
    set slow [wave 1.5e-3 {$t < 1e-3 ? 0.0 : 0.7}]
    set result [startup_post::judge 0.63 0.77 0.7 $fast $slow]
    set settle [dict get $result settle_us]
    expect {abs($settle - 33.026) < 0.02} "settling $settle us, expected 33.03 us"
    expect {[dict get $result started] == 1} "the core started"
}

test startup_dead_core {
    set fast [wave 300e-6 $::dead]
    set slow [wave 1.5e-3 $::dead]
    set result [startup_post::judge 0.63 0.77 0.7 $fast $slow]
    expect {[dict get $result started] == 0} "a dead core reported started"
    expect {abs([dict get $result settle_us] - 300) < 1e-6} "a dead core settles in [dict get $result settle_us] us"
}

test startup_target_at_window_edges {
    set fast [wave 300e-6 {0.63}]
    set slow [wave 1.5e-3 {0.63}]
    expect {[dict get [startup_post::judge 0.63 0.77 0.63 $fast $slow] started] == 1} "0.63 V lies in the window"
    expect {[dict get [startup_post::judge 0.63 0.77 0.6299 $fast $slow] started] == 0} "0.6299 V lies outside"
    set fast [wave 300e-6 {0.77}]
    set slow [wave 1.5e-3 {0.77}]
    expect {[dict get [startup_post::judge 0.63 0.77 0.77 $fast $slow] started] == 1} "0.77 V lies in the window"
    set result [startup_post::judge 0.63 0.77 0.7701 $fast $slow]
    expect {[dict get $result started] == 0} "0.7701 V lies outside"
    expect {abs([dict get $result settle_us] - 300) < 1e-6} "outside the window settling is the run's length"
}

test startup_end_outside_window {
    # within 1 % of a 0.77 V target, but above the window at the end
    set fast [wave 300e-6 {0.7760}]
    set slow [wave 1.5e-3 {0.7760}]
    expect {[dict get [startup_post::judge 0.63 0.77 0.77 $fast $slow] started] == 0} \
        "an output above the window reported started"
}

test startup_must_hold {
    # enters the band at 1.301 ms (held 199 us) and at 1.299 ms (held 201 us)
    set fast [wave 300e-6 {0.7}]
    set late [wave 1.5e-3 {$t < 1.301e-3 ? 0.5 : 0.7} 15001]
    set early [wave 1.5e-3 {$t < 1.299e-3 ? 0.5 : 0.7} 15001]
    expect {[dict get [startup_post::judge 0.63 0.77 0.7 $fast $late] started] == 0} "held 199 us"
    expect {[dict get [startup_post::judge 0.63 0.77 0.7 $fast $early] started] == 1} "held 201 us"
}

test startup_ringing_is_not_settled {
    # 5 % ringing that never decays: its last entry into the band lies within
    # one period of the end
    set fast [wave 300e-6 {0.7 * (1 + 0.05 * sin(2 * 3.14159265 * $t / 20e-6))} 6001]
    set slow [wave 1.5e-3 {0.7}]
    set result [startup_post::judge 0.63 0.77 0.7 $fast $slow]
    expect {[dict get $result settle_us] > 280} "ringing settles in [dict get $result settle_us] us"
}

test startup_short_run_fails {
    set fast [wave 150e-6 {0.7}]
    set slow [wave 1.5e-3 {0.7}]
    expect_error {startup_post::judge 0.63 0.77 0.7 $fast $slow} "less than"
}

test startup_empty_window_fails {
    set fast [wave 300e-6 {0.7}]
    expect_error {startup_post::judge 0.77 0.63 0.7 $fast $fast} "empty"
}

test startup_missing_and_garbled_files_fail {
    write_file startup/run.log "startup_window_low_v = 0.63\nstartup_window_high_v = 0.77\nstartup_final_v = 0.7\n"
    write_file startup/startup_fast.txt "0 0\n1e-4 0.7\n3e-4 0.7\n"
    expect_error {startup_post::figures [file join $folder startup]} "startup_slow.txt is missing"
    write_file startup/startup_slow.txt "0 0\n1e-3 garbled\n"
    expect_error {startup_post::figures [file join $folder startup]} "not a number"
    write_file startup/run.log "startup_window_low_v = 0.63\nstartup_final_v = 0.7\n"
    expect_error {startup_post::figures [file join $folder startup]} "printed no startup_window_high_v"
}

# trim code of the testbenches, in ngspice

test trim_code_bits_follow_vdd {
    set path [file join $root build spice tb_spread.spice]
    expect {[file readable $path]} "$path is missing; run make netlists"
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {![regexp {(?w)^\.subckt trim_code .*?^\.ends} $text subckt]} {
        error "no trim_code subcircuit in $path"
    }
    # R2 11 1011 0010 and R4 00 0000 0001, at 1.1 V
    set deck [join [list "trim code check" ".param code_r2=946 code_r4=1" \
        "Vdd vdd 0 1.1" $subckt \
        "Xcode vdd 0 [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat t2_ $bit}] [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat t4_ $bit}] trim_code" \
        ".control" op \
        {*}[lmap name {t2 t4} {string cat "print " [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat v( $name _ $bit )}]]}] \
        ".endc" ".end"] \n]
    write_file trim_code.sp $deck\n
    write_file .spiceinit "set num_threads=1\n"
    set output [exec sh -c "cd $folder && ngspice -b trim_code.sp 2>&1"]
    foreach {name pattern} {t2 1110110010 t4 0000000001} {
        set index 0
        foreach bit {9 8 7 6 5 4 3 2 1 0} {
            if {![regexp "v\\($name\\_$bit\\) = (\\S+)" $output -> value]} {
                error "ngspice printed no v(${name}_$bit)"
            }
            set expected [expr {[string index $pattern $index] eq "1" ? 1.1 : 0.0}]
            expect {abs($value - $expected) < 1e-9} "${name} bit $bit is $value V, expected $expected V"
            incr index
        }
    }
}

summary
