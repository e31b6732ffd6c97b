# PSRR by a tone on the supply, against hand figures and an RC low pass in ngspice

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $harness::root benches psrr_tone.tcl]

set folder [harness::folder psrr_tone]
set pi [expr {acos(-1)}]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Times from 0 to 7.3 ms in steps of 0.4 to 1.6 us at random, and a table
# as wrdata writes it. Each column is a constant plus sines given as
# amplitude, phase in degrees and frequency.
proc run_times {} {
    expr {srand(11)}
    set times {}
    set t 0.0
    while {$t < 7.3e-3} {
        lappend times $t
        set t [expr {$t + 1e-6 * (0.4 + 1.2 * rand())}]
    }
    lappend times 7.3e-3
}

proc wave {times level sines} {
    global pi
    lmap t $times {
        set v $level
        foreach {amplitude phase frequency} $sines {
            set v [expr {$v + $amplitude * sin(2 * $pi * $frequency * $t + $phase * $pi / 180)}]
        }
        set v
    }
}

proc table {name names columns} {
    set lines [list [join $names]]
    foreach row [lmap a [lindex $columns 0] b [lindex $columns 1] c [lindex $columns 2] {list $a $b $c}] {
        lappend lines [join [lmap value $row {format %.15e $value}]]
    }
    write_file $name "[join $lines \n]\n"
}

# VDD 1.2 V with the tone, VREF with the tone ratio_db below it and the
# interferers given for it
proc supply_table {name ratio_db {interferers {}}} {
    set times [run_times]
    set out [expr {10e-3 * 10 ** ($ratio_db / 20.0)}]
    table $name {time v(vdd) v(vref)} [list $times [wave $times 1.2 {10e-3 0 1e3}] \
        [wave $times 0.566 [concat [list $out 140 1e3] $interferers]]]
}

proc window_start {} {
    lindex [psrr_tone::window] 0
}

# reading

test known_ratio {
    set tones [psrr_tone::read_tones [supply_table plain.txt -70] v(vdd) v(vref) [window_start] 5]
    puts [format "  -70 dB table: %.5f dB, neighbours %.1f dB" [dict get $tones ratio_db] [dict get $tones floor_db]]
    expect {[close_to [dict get $tones ratio_db] -70 0.005]} "[dict get $tones ratio_db] dB"
    expect {[close_to [dict get $tones input amplitude] 10e-3 1e-7]} "input [dict get $tones input amplitude] V"
    expect {[close_to [dict get $tones output mean] 0.566 1e-9]} "mean [dict get $tones output mean] V"
    expect {[dict get $tones floor_db] < -60} "neighbours [dict get $tones floor_db] dB"
}

test output_above_input {
    set times [run_times]
    set path [table up.txt {time v(in) v(out)} [list $times [wave $times 0 {1e-3 0 1e3}] [wave $times 0 {20e-3 -30 1e3}]]]
    set ratio [dict get [psrr_tone::read_tones $path v(in) v(out) 2e-3 5] ratio_db]
    expect {[close_to $ratio [expr {20 * log10(20)}] 0.005]} "$ratio dB, expected +26.02 dB"
}

# The larger neighbour counts, whichever side it is on.
test larger_neighbour_either_side {
    foreach {low high expected} {1e-7 3e-7 3e-7  3e-7 1e-7 3e-7} {
        set path [supply_table side.txt -70 [list $low 10 800 $high 50 1200]]
        set tones [psrr_tone::read_tones $path v(vdd) v(vref) [window_start] 5]
        set wanted [expr {20 * log10($expected / [dict get $tones output amplitude])}]
        expect {[close_to [dict get $tones floor_db] $wanted 0.1]} \
            "800 Hz $low V, 1200 Hz $high V: [dict get $tones floor_db] dB, expected $wanted dB"
    }
}

test one_period_has_no_neighbours {
    set path [supply_table short.txt -70]
    expect_error {psrr_tone::read_tones $path v(vdd) v(vref) [window_start] 1} "2 periods or more"
    expect_error {psrr_tone::read_tones $path v(vdd) v(vref) [window_start] 2.5} "not a positive integer"
}

test missing_or_garbled_table {
    global folder
    expect_error {psrr_tone::read_tones [file join $folder none.txt] v(vdd) v(vref) [window_start] 5} "missing"
    set path [supply_table good.txt -70]
    set fh [open $path r]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    set garbled [lreplace $lines 2000 2000 "[lindex [lindex $lines 2000] 0] 1.2 0.5.66e-01"]
    expect_error {psrr_tone::read_tones [write_file garbled.txt [join $garbled \n]] v(vdd) v(vref) [window_start] 5} \
        "not a number"
    set cut [lmap line $lines {lrange $line 0 1}]
    expect_error {psrr_tone::read_tones [write_file cut.txt [join $cut \n]] v(vdd) v(vref) [window_start] 5} \
        "expected 3"
    expect_error {psrr_tone::read_tones $path v(vdd) v(out) [window_start] 5} "has columns"
    expect_error {psrr_tone::read_tones $path v(vref) v(vdd) [window_start] 5} "has columns"
    set short [lrange $lines 0 end-200]
    expect_error {psrr_tone::read_tones [write_file short.txt [join $short \n]] v(vdd) v(vref) [window_start] 5} \
        "past the run's last point"
    set times [run_times]
    set weak [table weak.txt {time v(vdd) v(vref)} [list $times [wave $times 1.2 {1e-3 0 1e3}] [wave $times 0.566 {3e-7 0 1e3}]]]
    set tones [psrr_tone::read_tones $weak v(vdd) v(vref) [window_start] 5]
    expect_error {psrr_tone::input_amplitude [dict get $tones input amplitude]} "VDD's tone is 1 mV"
}

# checks

test neighbours_just_inside_and_outside {
    psrr_tone::clear_of_floor -20.01
    psrr_tone::clear_of_floor -Inf
    expect_error {psrr_tone::clear_of_floor -19.99} "less than 20 dB"
    expect_error {psrr_tone::clear_of_floor nan} "not a number"
    set tones [psrr_tone::read_tones [supply_table near.txt -70 {3.76e-7 0 1200}] v(vdd) v(vref) [window_start] 5]
    expect {[close_to [dict get $tones floor_db] -18.5 0.1]} "[dict get $tones floor_db] dB"
    expect_error {psrr_tone::clear_of_floor [dict get $tones floor_db]} "so the reading is noise"
}

test input_tone_amplitude {
    psrr_tone::input_amplitude 10.09e-3
    psrr_tone::input_amplitude 9.91e-3
    expect_error {psrr_tone::input_amplitude 10.11e-3} "not the source's 10 mV"
    expect_error {psrr_tone::input_amplitude 9.89e-3} "not the source's 10 mV"
    expect_error {psrr_tone::input_amplitude 5e-3} "not the source's"
}

test same_state_either_way {
    foreach {tran ac} {0.56637 0.566274  0.566274 0.56637} {
        psrr_tone::same_state $tran $ac
    }
    foreach {tran ac} {0.566376 0.566274  0.566274 0.566376} {
        expect_error {psrr_tone::same_state $tran $ac} "different states"
    }
    expect_error {psrr_tone::same_state 0.5662 {}} "not a number"
}

test verdict_just_inside_and_outside {
    foreach {tone ac difference status} {
        -69.01 -70.0 0.99 PASS  -70.99 -70.0 -0.99 PASS
        -68.99 -70.0 1.01 MISS  -71.01 -70.0 -1.01 MISS
        -35.0 -70.0 35.0 MISS  -70.0 -35.0 -35.0 MISS
    } {
        lassign [psrr_tone::verdict $tone $ac] found verdict
        expect {[close_to $found $difference 1e-9] && $verdict eq $status} \
            "tone $tone dB, AC $ac dB: $found dB $verdict, expected $difference dB $status"
    }
    expect_error {psrr_tone::verdict -69.0 nan} "not a number"
}

# the two runs

proc finished {name output failure} {
    dict create name $name folder [file join $::folder $name] output $output failure $failure
}

test failed_run_or_missing_figure_fails {
    set tone [finished tone "" ""]
    expect_error {psrr_tone::result [list [finished ac "" "ngspice failed on ac.sp (CHILDSTATUS 1)"] $tone]} \
        "ngspice failed on ac.sp"
    set meas "psrr_1k_db          =  -6.903642e+01"
    expect_error {psrr_tone::result [list [finished ac "ac_vref_v = 0.566\n$meas\n" ""] $tone]} \
        "printed no ac_psrr_db"
    set ac [finished ac "ac_vref_v = 0.566\n$meas\nac_psrr_db = -69.0364\n" ""]
    expect_error {psrr_tone::result [list $ac $tone]} "tone.txt is missing"
    file mkdir [file join $::folder tone]
    file copy -force [supply_table plain.txt -69.5] [file join $::folder tone tone.txt]
    set figures [psrr_tone::result [list $ac $tone]]
    expect {[close_to [dict get $figures ratio_db] -69.5 0.005] && [dict get $figures ac_psrr_db] == -69.0364} $figures
    psrr_tone::check $figures
    expect_error {psrr_tone::check [dict replace $figures ac_vref_v 0.5662]} "different states"
    expect_error {psrr_tone::check [dict replace $figures floor_db -19]} "reading is noise"
    expect_error {psrr_tone::check [dict replace $figures input {amplitude 0.0 phase 0 mean 1.2}]} "VDD's tone is 0 mV"
}

test decks_share_the_window {
    lassign [psrr_tone::window] start stop
    expect {[close_to $start 2.3e-3 1e-12] && [close_to $stop 7.3e-3 1e-12]} "window $start to $stop s"
    set ports [nemap::bench::ports [nemap::bench::read_netlist [file join $harness::root build spice bandgap.spice]]]
    set opts [nemap::bench::options $psrr_tone::defaults {}]
    set tone [psrr_tone::tone_deck $ports $opts]
    expect {[string first "tran 5e-08 0.0073 0 5e-08 uic" $tone] >= 0} "no tran to 7.3 ms in\n$tone"
    expect {[string first "sin(0 10e-3 1e3 300e-6)" $tone] >= 0} "no tone from 300 us in\n$tone"
    expect {[string first "option reltol" $tone] < 0} "reltol set by default"
    set tone [psrr_tone::tone_deck $ports [dict replace $opts reltol 1e-5 code_r2 1023]]
    expect {[string first "option reltol=1e-5\ntran" $tone] >= 0} "no reltol before the tran"
    expect {[regexp {Xdut vdd 0 vref( vdd){11}( 0){9} bandgap} $tone]} "trim ports of codes 1023 and 512"
    set nodesets [psrr_tone::nodesets [file join $harness::root build spice tb_psrr.spice]]
    set ac [psrr_tone::ac_deck $ports $nodesets $opts]
    expect {[string first ".param code_r2=512 code_r4=512 vset=\{vdd\}" $ac] >= 0} "no code parameters"
    expect {[regexp {optran 1 0 0 50n 300u 10u\nop\n} $ac]} "no optran"
    expect {[string first "meas ac psrr_1k_db find vdb(vref) at=1000" $ac] >= 0} "no meas at 1 kHz"
    expect_error {psrr_tone::nodesets [write_file bare.sp "* bare\nR1 a 0 1k\n.end\n"]} "no .nodeset line"
}

# An RC low pass with its corner at 1 kHz, driven at 1 kHz in ngspice, read
# by the same code, must give 1/sqrt(2), -3.0103 dB.
test rc_low_pass_in_ngspice {
    global folder
    set ngspice [auto_execok ngspice]
    expect {$ngspice ne ""} "ngspice is not on the path"
    set run [file join $folder rc]
    file mkdir $run
    write_file rc/.spiceinit "set num_threads=1\n"
    set here [pwd]
    cd $run
    set failed [catch {exec {*}$ngspice -b [file join $harness::root tests cases tone_rc.sp] 2>@1} output]
    cd $here
    expect {!$failed} "ngspice failed: [string range $output end-300 end]"
    set tones [psrr_tone::read_tones [file join $run tone_rc.txt] v(in) v(out) 2e-3 5]
    set corner [expr {1 / (2 * $::pi * 159.155e3 * 1e-9)}]
    puts [format "  RC at %.3f Hz: %.4f dB, by hand %.4f dB, neighbours %.1f dB" \
        $corner [dict get $tones ratio_db] [expr {20 * log10(sqrt(0.5))}] [dict get $tones floor_db]]
    expect {[close_to [dict get $tones ratio_db] [expr {20 * log10(sqrt(0.5))}] 0.05]} "[dict get $tones ratio_db] dB"
    psrr_tone::clear_of_floor [dict get $tones floor_db]
}

summary
