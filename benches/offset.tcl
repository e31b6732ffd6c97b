#!/usr/bin/env tclsh
# Input offset of the bandgap amplifier over fixed-seed mismatch samples at each corner

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap
package require nemap::measure
package require nemap::bench

namespace eval offset_bench {
    variable defaults {
        netlist build/spice/bandgap.spice folder build/offset samples 40 corner tt
        code_r2 {10 0000 0000} code_r4 {10 0000 0000} load 10p jobs 2
    }
    variable corners {
        tt        {mos mos_tt passive typ vdd 1.2 temp 27}
        slow_cold {mos mos_ss passive wcs vdd 1.08 temp -40}
        fast_hot  {mos mos_ff passive bcs vdd 1.32 temp 120}
    }
    variable sigma_limit 0.3
}

# The loop holds a - b at the amplifier's input offset, because its gain
# leaves only pg / A of it, a few uV. Newton from the nodesets failed for
# some samples, and gmin and source stepping then fell through to ngspice's
# 10 us transient (seed 8 gave VREF 0.82 V), so where Newton fails the
# operating point is a 1 ms transient from the nodesets instead. For seed 1
# that transient agreed with Newton within 0.01 uV of offset, and for seed 8
# a 2 ms one agreed within 0.001 uV. The transient alone took 1 to 15
# minutes a sample, Newton about a second.
#
# Away from 27 C the sample is solved at 27 C as above and carried to the
# corner's temperature by a DC sweep in steps of at most 5 C, as in the loop
# bench's start deck, because Newton from the nodesets fails at 120 C.
proc offset_bench::deck {seed opts} {
    variable corners
    set corner [dict get $corners [dict get $opts corner]]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set lines [nemap::bench::read_netlist [dict get $opts netlist]]
    set ports [nemap::bench::ports $lines]
    set control [list .control [string map {"optran 0 " "optran 1 "} $nemap::bench::settle] "set numdgt=12" op]
    if {$temp == 27} {
        lappend control "let op_offset_mv = 1000 * (v(xdut.a) - v(xdut.b))" "let op_vref = v(vref)"
    } else {
        set steps [expr {int(ceil(abs($temp - 27) / 5.0))}]
        lappend control "dc temp 27 $temp [expr {($temp - 27) / double($steps)}]" \
            "let last = length(v(vref)) - 1" \
            "let op_temp = temp-sweep\[last\]" "print op_temp" \
            "let op_offset_mv = 1000 * (v(xdut.a)\[last\] - v(xdut.b)\[last\])" \
            "let op_vref = v(vref)\[last\]"
    }
    lappend control "print op_offset_mv" "print op_vref" .endc .end ""
    join [list \
        "input offset of the bandgap amplifier, seed $seed" \
        [nemap::bench::model_lines [dict get $corner mos]_mismatch [dict get $corner passive]_mismatch] \
        ".include dut.sp" \
        ".temp 27" \
        ".option reltol=1e-5 seed=$seed" \
        "Vdd vdd 0 $vdd" \
        [nemap::bench::instance $ports [dict get $opts code_r2] [dict get $opts code_r4]] \
        "Cload vref 0 [dict get $opts load]" \
        [nemap::bench::nodeset_line [nemap::bench::nodeset_values $vdd xdut.pg]] \
        {*}$control] \n
}

# mean, sample sigma (n - 1) and the sample farthest from 0, by index
proc offset_bench::stats {values} {
    set count [llength $values]
    if {$count < 2} {
        error "offset: $count samples, at least 2 are needed for a sigma"
    }
    set numbers [lmap value $values {nemap::measure::number $value "offset sample"}]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set squares 0.0
    set worst 0
    set index 0
    foreach value $numbers {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {abs($value) > abs([lindex $numbers $worst])} {
            set worst $index
        }
        incr index
    }
    dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        worst [lindex $numbers $worst] worst_index $worst count $count
}

proc offset_bench::judge {sigma} {
    variable sigma_limit
    expr {$sigma <= $sigma_limit}
}

# figures of one finished sample
proc offset_bench::result {job} {
    if {[dict get $job failure] ne ""} {
        error "seed [dict get $job seed]: [dict get $job failure]"
    }
    set found [nemap::bench::figures [dict get $job output] {op_offset_mv op_vref}]
    set temp [dict get $job temp]
    if {$temp != 27} {
        set reached [dict get [nemap::bench::figures [dict get $job output] op_temp] op_temp]
        if {abs($reached - $temp) > 1e-6} {
            error [format "offset: seed %d ends its sweep at %g C, not %g C" [dict get $job seed] $reached $temp]
        }
    }
    lassign $nemap::bench::vref_window low high
    if {[dict get $found op_vref] < $low || [dict get $found op_vref] > $high} {
        error [format "offset: seed %d gives VREF %.4f V, outside %s to %s V, so the core is off its working point" \
            [dict get $job seed] [dict get $found op_vref] $low $high]
    }
    return $found
}

# The first seed is run twice. Equal results show the seed fixes the sample,
# and distinct results over the seeds show that mismatch is drawn at all.
proc offset_bench::check_samples {offsets again} {
    if {abs([lindex $offsets 0] - $again) > 1e-9} {
        error "offset: seed 1 gave [lindex $offsets 0] mV and then $again mV, so the samples are not fixed by their seeds"
    }
    if {[llength [lsort -unique -real $offsets]] != [llength $offsets]} {
        error "offset: [llength $offsets] seeds gave only [llength [lsort -unique -real $offsets]] distinct offsets, so the mismatch is not drawn for each seed"
    }
}

proc offset_bench::main {arguments} {
    variable sigma_limit
    set opts [nemap::bench::options $offset_bench::defaults $arguments]
    foreach key {netlist folder} {
        set path [dict get $opts $key]
        if {[file pathtype $path] ne "absolute"} {
            dict set opts $key [file join $nemap::bench::root $path]
        }
    }
    foreach key {samples jobs} {
        if {![string is integer -strict [dict get $opts $key]] || [dict get $opts $key] < 1} {
            error "offset: -$key must be a positive integer"
        }
    }
    variable corners
    if {![dict exists $corners [dict get $opts corner]]} {
        error "offset: unknown corner '[dict get $opts corner]', expected one of [dict keys $corners]"
    }
    set temp [dict get $corners [dict get $opts corner] temp]
    set samples [dict get $opts samples]
    if {$samples < 2} {
        error "offset: -samples must be at least 2"
    }
    # self-heating off, as in the loop bench
    set netlist [nemap::bench::no_self_heating [nemap::bench::read_netlist [dict get $opts netlist]]]

    set jobs {}
    set seeds {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend seeds $seed $seed
    }
    lappend seeds again 1
    foreach {name seed} $seeds {
        set folder [file join [dict get $opts folder] seed_$name]
        file delete -force $folder
        file mkdir $folder
        nemap::spiceinit $folder
        set fh [open [file join $folder dut.sp] w]
        puts $fh [join $netlist \n]
        close $fh
        set fh [open [file join $folder offset.sp] w]
        puts -nonewline $fh [deck $seed $opts]
        close $fh
        lappend jobs [dict create name $name seed $seed temp $temp folder $folder steps offset.sp prepare {}]
    }
    set done [nemap::bench::run_all $jobs [dict get $opts jobs]]

    set results {}
    foreach job $done {
        dict set results [dict get $job name] [result $job]
    }
    set offsets {}
    set vrefs {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend offsets [dict get $results $seed op_offset_mv]
        lappend vrefs [dict get $results $seed op_vref]
    }
    check_samples $offsets [dict get $results again op_offset_mv]
    set stats [stats $offsets]

    set corner [dict get $corners [dict get $opts corner]]
    puts "Netlist [dict get $opts netlist], [dict get $opts corner] with the mismatch sections\
        ([dict get $corner mos], [dict get $corner passive]), [dict get $corner vdd] V, [dict get $corner temp] C,\
        trim codes R2 [nemap::measure::trim_pattern [dict get $opts code_r2]],\
        R4 [nemap::measure::trim_pattern [dict get $opts code_r4]], seeds 1 to $samples."
    puts ""
    puts "| samples | mean (mV) | sigma (mV) | worst (mV) | worst seed | sigma limit (mV) | result |"
    puts "|---|---|---|---|---|---|---|"
    puts [format "| %d | %.4f | %.4f | %.4f | %d | %s | %s |" $samples [dict get $stats mean] \
        [dict get $stats sigma] [dict get $stats worst] [expr {[dict get $stats worst_index] + 1}] \
        $sigma_limit [expr {[judge [dict get $stats sigma]] ? "met" : "missed"}]]
    puts ""
    puts "| seed | a - b (mV) | VREF (V) |"
    puts "|---|---|---|"
    set seed 0
    foreach offset $offsets vref $vrefs {
        puts [format "| %d | %.4f | %.4f |" [incr seed] $offset $vref]
    }
    return 0
}

# tclsh benches/offset.tcl ?-corner tt|slow_cold|fast_hot? ?-netlist PATH? ?-folder PATH? ?-samples N? ?-jobs N?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {offset_bench::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
