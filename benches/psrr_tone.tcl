#!/usr/bin/env tclsh
# PSRR at 1 kHz at tt from a tone on the supply in a transient, against the AC figure

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap
package require nemap::measure
package require nemap::bench

namespace eval psrr_tone {
    variable corner {name tt mos mos_tt passive typ vdd 1.2 temp 27}
    variable defaults {
        netlist build/spice/bandgap.spice testbench build/spice/tb_psrr.spice
        folder build/psrr_tone code_r2 512 code_r4 512 load 10p
        step 50e-9 reltol {} jobs 2
    }
    variable frequency 1e3
    variable amplitude 10e-3
    variable ramp 10e-6
    variable settle 300e-6
    variable skip 2
    variable periods 5
    variable agree_db 1.0
    # the tone's neighbours one bin either side, at least 20 dB below it
    variable floor_db -20.0
    # transient VREF against the AC operating point
    variable same_state_v 1e-4
}

# numbers

proc psrr_tone::positive {value what} {
    set number [nemap::measure::number $value $what]
    if {$number <= 0} {
        error "psrr_tone: $what $value must be positive"
    }
    return $number
}

# The window read: from skip whole periods after the tone starts, for
# periods whole periods, and the run ends with it.
proc psrr_tone::window {} {
    variable frequency
    variable settle
    variable skip
    variable periods
    set start [expr {$settle + $skip / $frequency}]
    list $start [expr {$start + $periods / $frequency}]
}

# decks

proc psrr_tone::circuit {title ports opts} {
    variable corner
    join [list "* $title" \
        [nemap::bench::model_lines [dict get $corner mos] [dict get $corner passive]] \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include dut.sp" \
        [nemap::bench::instance $ports [dict get $opts code_r2] [dict get $opts code_r4]] \
        "Cload vref 0 [dict get $opts load]"] \n
}

# The .nodeset lines of the psrr testbench, whose values follow the
# parameters vset, code_r2 and code_r4.
proc psrr_tone::nodesets {path} {
    set lines [lsearch -all -inline -regexp [nemap::bench::read_netlist $path] {(?i)^\.nodeset\s}]
    if {[llength $lines] == 0} {
        error "psrr_tone: $path has no .nodeset line"
    }
    return $lines
}

# The operating point and the AC analysis as the psrr testbench runs them.
# optran tries Newton from the nodesets first, and only where that fails
# is the operating point the transient's.
proc psrr_tone::ac_deck {ports nodesets opts} {
    variable frequency
    set code_r2 [nemap::measure::trim_code [dict get $opts code_r2]]
    set code_r4 [nemap::measure::trim_code [dict get $opts code_r4]]
    join [list [circuit "PSRR of the bandgap by AC" $ports $opts] \
        "Vdd vdd 0 dc {vdd} ac 1" \
        ".param code_r2=$code_r2 code_r4=$code_r4 vset={vdd}" \
        {*}$nodesets \
        .control \
        "optran 1 0 0 50n 300u 10u" \
        op \
        "let ac_vref_v = v(vref)" \
        "echo ac_vref_v = \$&ac_vref_v" \
        "ac dec 20 10 10meg" \
        "meas ac psrr_1k_db find vdb(vref) at=[format %g $frequency]" \
        "echo ac_psrr_db = \$&psrr_1k_db" \
        .endc .end ""] \n
}

# Power-up from 0 V under uic with the 10 us ramp of the start-up testbench,
# then the tone from settle on. The step is held to 50 ns from the start,
# because at 250 ns the run stopped at 11 us with too small a time step at
# the start-up's HBT, and ngspice keeps one maximum step for a run. At 50 ns
# a period holds 20000 points, and the integration and quadrature errors of
# the 1 kHz tone, about (2 pi f h)^2 / 12, are 1e-8 of it, far below 0.1 dB.
proc psrr_tone::tone_deck {ports opts} {
    variable frequency
    variable amplitude
    variable ramp
    variable settle
    lassign [window] start stop
    set step [format %g [positive [dict get $opts step] "time step"]]
    set lines [list [circuit "PSRR of the bandgap by a tone on the supply" $ports $opts] \
        "Vdd vdd ripple pwl(0 0 $ramp {vdd})" \
        "Vtone ripple 0 dc 0 sin(0 $amplitude $frequency $settle)" \
        ".save v(vdd) v(vref)" \
        .control "set wr_singlescale" "set wr_vecnames" "set numdgt=12"]
    if {[dict get $opts reltol] ne ""} {
        lappend lines "option reltol=[dict get $opts reltol]"
    }
    lappend lines "tran $step [format %.9g $stop] 0 $step uic" \
        "wrdata tone.txt v(vdd) v(vref)" \
        .endc .end ""
    join $lines \n
}

# reading

# The tones of input and output in a table from wrdata (time first) over
# periods whole periods from start, their ratio in dB, and the larger of the
# output's components one bin either side of the tone (frequency times
# periods -+ 1 over periods, whole periods of the same window), in dB
# against the output's tone. Those bins hold the numerical noise and drift
# that also fall on the tone's own.
proc psrr_tone::read_tones {path input output start periods} {
    variable frequency
    set periods [nemap::measure::whole $periods "number of periods"]
    if {$periods < 2} {
        error "psrr_tone: the window needs 2 periods or more, so that both neighbours are whole"
    }
    set table [nemap::measure::read_table $path -columns 3]
    set names [dict get $table names]
    if {$names ne [list time $input $output]} {
        error "psrr_tone: $path has columns '$names', expected 'time $input $output'"
    }
    set times [nemap::measure::column $table 0]
    set inputs [nemap::measure::column $table 1]
    set outputs [nemap::measure::column $table 2]
    set in [nemap::measure::tone $times $inputs -frequency $frequency -start $start -periods $periods]
    set out [nemap::measure::tone $times $outputs -frequency $frequency -start $start -periods $periods]
    set ratio [nemap::measure::tone_ratio_db $out $in]

    # neighbours
    set floor 0.0
    foreach bins [list [expr {$periods - 1}] [expr {$periods + 1}]] {
        set side [nemap::measure::tone $times $outputs -frequency [expr {$frequency * $bins / double($periods)}] \
            -start $start -periods $bins]
        set floor [expr {max($floor, [dict get $side amplitude])}]
    }
    set floor_db [expr {$floor > 0 ? 20 * log10($floor / [dict get $out amplitude]) : "-Inf"}]
    dict create input $in output $out ratio_db $ratio floor_db $floor_db
}

# checks

# The tone must stand clear of its neighbours: at -20 dB they can move it by
# up to 0.8 dB.
proc psrr_tone::clear_of_floor {level} {
    variable floor_db
    if {$level eq "-Inf"} {
        return
    }
    set level [nemap::measure::number $level "neighbour level"]
    if {$level > $floor_db} {
        error [format "psrr_tone: the neighbours of the tone lie %.1f dB below it, less than %.0f dB, so the reading is noise" \
            [expr {-$level}] [expr {-$floor_db}]]
    }
}

proc psrr_tone::input_amplitude {found} {
    variable amplitude
    set found [nemap::measure::number $found "input tone amplitude"]
    if {abs($found - $amplitude) > 0.01 * $amplitude} {
        error [format "psrr_tone: VDD's tone is %.4g mV, not the source's %.4g mV" \
            [expr {1e3 * $found}] [expr {1e3 * $amplitude}]]
    }
}

# Both methods must see one working point, the transient's VREF over the
# window against the AC operating point.
proc psrr_tone::same_state {tran_v ac_v} {
    variable same_state_v
    set tran_v [nemap::measure::number $tran_v "transient VREF"]
    set ac_v [nemap::measure::number $ac_v "AC operating point VREF"]
    if {abs($tran_v - $ac_v) > $same_state_v} {
        error [format "psrr_tone: VREF is %.6f V in the transient and %.6f V at the AC operating point, so they are different states" \
            $tran_v $ac_v]
    }
}

# difference of the two figures and PASS or MISS against agree_db
proc psrr_tone::verdict {tone_db ac_db} {
    variable agree_db
    set tone_db [nemap::measure::number $tone_db "tone PSRR"]
    set ac_db [nemap::measure::number $ac_db "AC PSRR"]
    set difference [expr {$tone_db - $ac_db}]
    list $difference [expr {abs($difference) <= $agree_db ? "PASS" : "MISS"}]
}

# figures of the two finished runs
proc psrr_tone::result {done} {
    set figures {}
    foreach job $done {
        if {[dict get $job failure] ne ""} {
            error [dict get $job failure]
        }
        dict set figures [dict get $job name] $job
    }
    set ac [nemap::measure::printed [dict get $figures ac output] {ac_vref_v ac_psrr_db}]
    variable periods
    lassign [window] start
    set tones [read_tones [file join [dict get $figures tone folder] tone.txt] v(vdd) v(vref) $start $periods]
    dict merge $ac $tones
}

# the checks on the figures of result, after they are printed
proc psrr_tone::check {figures} {
    input_amplitude [dict get $figures input amplitude]
    same_state [dict get $figures output mean] [dict get $figures ac_vref_v]
    clear_of_floor [dict get $figures floor_db]
}

# report

proc psrr_tone::main {arguments} {
    variable corner
    variable defaults
    variable frequency
    variable amplitude
    variable settle
    variable skip
    variable periods
    variable agree_db
    set opts [nemap::bench::options $defaults $arguments]
    foreach key {netlist testbench folder} {
        set path [dict get $opts $key]
        if {[file pathtype $path] ne "absolute"} {
            dict set opts $key [file join $nemap::bench::root $path]
        }
    }
    if {![string is integer -strict [dict get $opts jobs]] || [dict get $opts jobs] < 1} {
        error "psrr_tone: -jobs must be a positive integer"
    }
    positive [dict get $opts step] "time step"
    if {[dict get $opts reltol] ne ""} {
        positive [dict get $opts reltol] "reltol"
    }
    set lines [nemap::bench::read_netlist [dict get $opts netlist]]
    set ports [nemap::bench::ports $lines]
    set nodesets [nodesets [dict get $opts testbench]]

    set jobs {}
    foreach name {ac tone} {
        set folder [file join [dict get $opts folder] $name]
        file delete -force $folder
        file mkdir $folder
        nemap::spiceinit $folder "set norefvalue"
        set fh [open [file join $folder dut.sp] w]
        puts $fh [join $lines \n]
        close $fh
        set deck [expr {$name eq "ac" ? [ac_deck $ports $nodesets $opts] : [tone_deck $ports $opts]}]
        set fh [open [file join $folder $name.sp] w]
        puts -nonewline $fh $deck
        close $fh
        lappend jobs [dict create name $name folder $folder steps [list $name.sp] prepare {}]
    }
    set figures [result [nemap::bench::run_all $jobs [dict get $opts jobs]]]

    dict with figures {}
    lassign [verdict $ratio_db $ac_psrr_db] difference status
    lassign [window] start stop
    set accuracy [expr {[dict get $opts reltol] eq "" ? "ngspice's default reltol" : "reltol [dict get $opts reltol]"}]
    puts "Netlist [dict get $opts netlist], [dict get $corner name] ([dict get $corner mos],\
        [dict get $corner passive] passives, [dict get $corner vdd] V, [dict get $corner temp] C),\
        trim codes R2 [nemap::measure::trim_pattern [dict get $opts code_r2]],\
        R4 [nemap::measure::trim_pattern [dict get $opts code_r4]], [dict get $opts load] on VREF."
    puts ""
    puts "| method | VREF (V) | PSRR at 1 kHz (dB) |"
    puts "|---|---|---|"
    puts [format "| AC on VDD, operating point as in the psrr testbench | %.6f | %.2f |" $ac_vref_v $ac_psrr_db]
    puts [format "| %g mV tone on VDD from %g us, read over %g to %g ms, step %s ns, %s | %.6f | %.2f |" \
        [expr {1e3 * $amplitude}] [expr {1e6 * $settle}] [expr {1e3 * $start}] [expr {1e3 * $stop}] \
        [format %g [expr {1e9 * [dict get $opts step]}]] $accuracy [dict get $output mean] $ratio_db]
    puts ""
    puts [format "The tone is %.4f mV on VDD and %.4f uV on VREF, and the neighbours at %g and %g Hz lie %.1f dB below it." \
        [expr {1e3 * [dict get $input amplitude]}] [expr {1e6 * [dict get $output amplitude]}] \
        [expr {$frequency * ($periods - 1) / $periods}] [expr {$frequency * ($periods + 1) / $periods}] \
        [expr {-$floor_db}]]
    puts [format "Tone minus AC: %+.2f dB, %s against %g dB." $difference $status $agree_db]
    check $figures
    return 0
}

# tclsh benches/psrr_tone.tcl ?-netlist PATH? ?-testbench PATH? ?-folder PATH? ?-code_r2 CODE -code_r4 CODE? ?-load C? ?-step T? ?-reltol X? ?-jobs N?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {psrr_tone::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
