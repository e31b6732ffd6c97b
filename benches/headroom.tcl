#!/usr/bin/env tclsh
# Saturation headroom of the bandgap's mirror, cascodes and amplifier at each corner

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap
package require nemap::measure
package require nemap::bench

namespace eval headroom_bench {
    variable corners {
        tt          {mos mos_tt passive typ temp 27}
        slow_cold   {mos mos_ss passive wcs temp -40}
        fast_hot    {mos mos_ff passive bcs temp 120}
        fast_cold   {mos mos_ff passive bcs temp -40}
        slow_hot    {mos mos_ss passive wcs temp 120}
        ss_bcs_cold {mos mos_ss passive bcs temp -40}
        ss_bcs_hot  {mos mos_ss passive bcs temp 120}
        ff_wcs_cold {mos mos_ff passive wcs temp -40}
        ff_wcs_hot  {mos mos_ff passive wcs temp 120}
    }
    # A name ending in [*] stands for every bit of that bus.
    variable devices {
        XMP1 XMC1 XMP2 XMC2 XMP3A XMC3A XMP3B XMC3B XMP4A XMC4A XMP4B XMC4B
        XMP5 XMC5 XMP9 XMC9 XMPH XMPB XMP6 XMP7 XMN6 XMP8[*] XMN7[*] XMN8[*]
    }
    variable models {sg13_lv_pmos sg13_lv_nmos sg13_hv_pmos sg13_hv_nmos}
    variable limit_mv 50
    # These only tell the working state from the off states, with VREF near
    # 0 or the loop open and A apart from B. Codes 0 and 1023 move VREF far
    # from the mid code's, so nemap::bench's window does not apply.
    variable vref_window {0.4 0.8}
    variable offset_limit_mv 1
    variable defaults {
        netlist build/spice/bandgap.spice folder build/headroom
        corners {tt slow_cold fast_hot fast_cold slow_hot ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot}
        codes {0 1023} code_r4 512 supplies {1.08 1.32} load 10p jobs 2
    }
}

# netlist

# Name and model of each wanted device in the subcircuit bandgap, in the
# order of the list, a bus in the order of the netlist.
proc headroom_bench::find_devices {lines {wanted {}}} {
    variable devices
    variable models
    if {$wanted eq ""} {
        set wanted $devices
    }
    lassign [nemap::bench::block $lines] first last
    set found {}
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        set model [lsearch -inline -regexp [lrange $words 1 end] {(?i)^sg13_(lv|hv)_[np]mos$}]
        lappend found [lindex $words 0] [string tolower $model]
    }

    set result {}
    foreach device $wanted {
        if {[string match {*\[\*\]} $device]} {
            set pattern "^[string range $device 0 end-3]\\\[\\d+\\\]\$"
        } else {
            set pattern "^[string map {[ \\[ ] \\]} $device]\$"
        }
        set matches 0
        foreach {name model} $found {
            if {![regexp -nocase $pattern $name]} {
                continue
            }
            if {$model ni $models} {
                error "headroom: $name is not a MOSFET of the kit"
            }
            lappend result $name $model
            incr matches
        }
        if {$matches == 0} {
            error "headroom: the subcircuit bandgap has no $device"
        }
        if {$matches > 1 && ![string match {*\[\*\]} $device]} {
            error "headroom: the subcircuit bandgap has $matches instances named $device"
        }
    }
    return $result
}

# An instance with a bus index, such as XMP8[0], cannot be named in
# ngspice's @device[parameter], which takes the first bracket for the
# parameter. The run's copy of the netlist therefore calls it XMP8_0.
proc headroom_bench::spice_name {name} {
    string tolower [string map {[ _ ] {}} $name]
}

proc headroom_bench::rename {lines devices} {
    lassign [nemap::bench::block $lines] first last
    set taken {}
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        dict set taken [string tolower [lindex [regexp -all -inline {\S+} [lindex $lines $index]] 0]] $index
    }
    foreach {name model} $devices {
        set new [spice_name $name]
        if {$new eq [string tolower $name]} {
            continue
        }
        if {[dict exists $taken $new]} {
            error "headroom: $name cannot be renamed to $new, which the netlist already uses"
        }
        set index [dict get $taken [string tolower $name]]
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        lset lines $index [join [lreplace $words 0 0 $new]]
    }
    return $lines
}

# deck

# The nodesets of the supply testbench, each trim driver output set to its
# code's level.
proc headroom_bench::nodesets {vdd code_r2 code_r4} {
    set values [list xdut.a 0.665 xdut.b 0.665 xdut.bq 0.623 xdut.c 0.697 \
        xdut.nb 0.27 xdut.nbh 0.15 xdut.nbc 0.35 xdut.sg 0.28 xdut.st 0.026 xdut.tail 0.46 xdut.vh 0.843 vref 0.6]
    foreach {offset nodes} {0.17 {m1 m2 m3a m3b m4a m4b} 0.185 {m5 m9} 0.44 {pg pgf}
            0.36 {sc} 0.56 {vcg} 0.38 {x1 x2} 0 {stb}} {
        foreach node $nodes {
            lappend values xdut.$node [format %.3f [expr {$vdd - $offset}]]
        }
    }
    foreach {ladder code} [list d2 $code_r2 d4 $code_r4] {
        set value [nemap::measure::trim_code $code]
        for {set bit 0} {$bit < 10} {incr bit} {
            set on [expr {($value >> $bit) & 1}]
            lappend values "xdut.${ladder}g\[$bit\]" [expr {$on ? 0.843 : 0}] \
                "xdut.${ladder}gb\[$bit\]" [expr {$on ? 0 : 0.843}]
        }
    }
    return $values
}

# Newton at 27 C from the nodesets, then a temperature sweep in steps of at
# most 5 C to the corner. At -40 C and 120 C Newton from the nodesets fails
# for some codes, so the solution is followed from 27 C instead. The device
# figures read after the sweep are those of its last point, and so are the
# named figures, given as names and expressions.
proc headroom_bench::control {devices temp figures} {
    set lines [list .control "set numdgt=10"]
    if {$temp == 27} {
        lappend lines op
        foreach {name expression} $figures {
            lappend lines "let $name = $expression"
        }
    } else {
        lappend lines "dc temp 27 $temp [expr {($temp - 27) / double([sweep_steps $temp])}]"
        foreach {name expression} $figures {
            lappend lines "let ${name}_sweep = $expression"
        }
        lappend lines "let sweep_points = length([lindex $figures 0]_sweep)" \
            {let temp_sweep = "temp-sweep"} "let temp_end = temp_sweep\[sweep_points - 1\]" \
            "print sweep_points" "print temp_end"
        foreach {name expression} $figures {
            lappend lines "let $name = ${name}_sweep\[sweep_points - 1\]"
        }
    }
    foreach name [dict keys $figures] {
        lappend lines "print $name"
    }

    # Each device has its own vectors, so a failed reading cannot repeat
    # the one before it.
    set index 0
    foreach {name model} $devices {
        set device "@n.xdut.[spice_name $name].n$model"
        lappend lines "let vds_$index = $device\[vds\]" "let vdss_$index = $device\[vdss\]" \
            "echo headroom $name \$&vds_$index \$&vdss_$index"
        incr index
    }
    lappend lines .endc
    join $lines \n
}

proc headroom_bench::sweep_steps {temp} {
    expr {max(1, int(ceil(abs($temp - 27) / 5.0)))}
}

proc headroom_bench::deck {corner vdd code_r2 opts devices} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "headroom: unknown corner '$corner'"
    }
    set settings [dict get $corners $corner]
    set ports [nemap::bench::ports [nemap::bench::read_netlist [dict get $opts netlist]]]
    join [list \
        "headroom of the bandgap mirror, $corner at $vdd V, R2 code $code_r2" \
        [nemap::bench::model_lines [dict get $settings mos] [dict get $settings passive]] \
        ".include dut.sp" \
        ".temp 27" \
        "Vdd vdd 0 $vdd" \
        [nemap::bench::instance $ports $code_r2 [dict get $opts code_r4]] \
        "Cload vref 0 [dict get $opts load]" \
        [nemap::bench::nodeset_line [nodesets $vdd $code_r2 [dict get $opts code_r4]]] \
        [control $devices [dict get $settings temp] \
            {vref_end v(vref) offset_end {1000 * (v(xdut.a) - v(xdut.b))}}] \
        .end ""] \n
}

# ngspice output

# Headroom |vds| - |vdss| in mV of each device from the lines "headroom NAME
# VDS VDSS". Every device must be printed exactly once, with two numbers.
proc headroom_bench::parse {output devices} {
    set found {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {![string match headroom* $line]} {
            continue
        }
        if {![regexp {^headroom (\S+) (\S+) (\S+)$} $line -> name vds vdss]} {
            error "headroom: garbled line '$line'"
        }
        if {[dict exists $found $name]} {
            error "headroom: $name is printed twice"
        }
        set vds [nemap::measure::number $vds "vds of $name"]
        set vdss [nemap::measure::number $vdss "vdss of $name"]
        dict set found $name [expr {1000 * (abs($vds) - abs($vdss))}]
    }
    set result {}
    foreach {name model} $devices {
        if {![dict exists $found $name]} {
            error "headroom: ngspice printed no headroom of $name"
        }
        dict set result $name [dict get $found $name]
    }
    foreach name [dict keys $found] {
        if {![dict exists $result $name]} {
            error "headroom: ngspice printed $name, which is not in the list"
        }
    }
    return $result
}

# device with the least headroom, the first one on a tie
proc headroom_bench::tightest {headrooms} {
    if {[dict size $headrooms] == 0} {
        error "headroom: no devices to compare"
    }
    set least {}
    foreach {name value} $headrooms {
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $name $value]
        }
    }
    return $least
}

proc headroom_bench::verdict {headroom_mv} {
    variable limit_mv
    expr {$headroom_mv >= $limit_mv ? "met" : "MISS"}
}

# every step of the sweep, ending at the corner's temperature
proc headroom_bench::check_sweep {output temp} {
    if {$temp == 27} {
        return
    }
    set found [nemap::bench::figures $output {sweep_points temp_end}]
    set expected [expr {[sweep_steps $temp] + 1}]
    if {[dict get $found sweep_points] != $expected} {
        error [format "headroom: the sweep has %.0f points, not %d" [dict get $found sweep_points] $expected]
    }
    if {abs([dict get $found temp_end] - $temp) > 1e-6} {
        error "headroom: the sweep ends at [dict get $found temp_end] C, not $temp C"
    }
}

# figures of one finished run
proc headroom_bench::result {job devices} {
    variable vref_window
    variable offset_limit_mv
    if {[dict get $job failure] ne ""} {
        error [dict get $job failure]
    }
    set output [dict get $job output]
    set figures [nemap::bench::figures $output {vref_end offset_end}]
    check_sweep $output [dict get $job temp]
    set vref [dict get $figures vref_end]
    lassign $vref_window low high
    if {$vref < $low || $vref > $high} {
        error [format "headroom: VREF %.4f V lies outside %s to %s V, so the core is off its working point" \
            $vref $low $high]
    }
    if {abs([dict get $figures offset_end]) > $offset_limit_mv} {
        error [format "headroom: A - B is %.3f mV, so the loop does not hold the core" \
            [dict get $figures offset_end]]
    }
    set headrooms [parse $output $devices]
    dict create vref $vref headrooms $headrooms tightest [tightest $headrooms]
}

# report

proc headroom_bench::cells {outcome} {
    if {[dict exists $outcome failure]} {
        return [list "failed: [dict get $outcome failure]" "" "" ""]
    }
    lassign [dict get $outcome tightest] name value
    list [format %.4f [dict get $outcome vref]] $name [format %.1f $value] [verdict $value]
}

proc headroom_bench::key {job} {
    list [dict get $job corner] [dict get $job code] [dict get $job vdd]
}

proc headroom_bench::main {arguments} {
    variable corners
    variable limit_mv
    set opts [nemap::bench::options $::headroom_bench::defaults $arguments]
    foreach key {netlist folder} {
        set path [dict get $opts $key]
        if {[file pathtype $path] ne "absolute"} {
            dict set opts $key [file join $nemap::bench::root $path]
        }
    }
    if {![string is integer -strict [dict get $opts jobs]] || [dict get $opts jobs] < 1} {
        error "headroom: -jobs must be a positive integer"
    }
    foreach corner [dict get $opts corners] {
        if {![dict exists $corners $corner]} {
            error "headroom: unknown corner '$corner'"
        }
    }
    foreach vdd [dict get $opts supplies] {
        nemap::measure::number $vdd "supply"
    }
    set codes [lmap code [dict get $opts codes] {nemap::measure::trim_code $code}]
    set lines [nemap::bench::read_netlist [dict get $opts netlist]]
    set devices [find_devices $lines]
    set lines [rename $lines $devices]

    set jobs {}
    foreach corner [dict get $opts corners] {
        foreach code $codes {
            foreach vdd [dict get $opts supplies] {
                set folder [file join [dict get $opts folder] ${corner}_${code}_$vdd]
                file delete -force $folder
                file mkdir $folder
                nemap::spiceinit $folder
                set fh [open [file join $folder dut.sp] w]
                puts $fh [join $lines \n]
                close $fh
                set fh [open [file join $folder headroom.sp] w]
                puts -nonewline $fh [deck $corner $vdd $code $opts $devices]
                close $fh
                lappend jobs [dict create corner $corner code $code vdd $vdd \
                    temp [dict get $corners $corner temp] folder $folder steps headroom.sp prepare {}]
            }
        }
    }
    set done [nemap::bench::run_all $jobs [dict get $opts jobs]]

    # outcomes in the order of the table, whatever order the runs ended in
    set finished {}
    foreach job $done {
        dict set finished [key $job] $job
    }
    set outcomes {}
    set failed 0
    foreach job $jobs {
        if {[catch {result [dict get $finished [key $job]] $devices} outcome]} {
            set outcome [dict create failure $outcome]
            incr failed
        }
        dict set outcomes [key $job] $outcome
    }

    puts "Netlist [dict get $opts netlist], R4 code [nemap::measure::trim_code [dict get $opts code_r4]],\
        [dict get $opts load] on VREF, headroom |vds| - |vdss| of [expr {[llength $devices] / 2}] devices\
        against $limit_mv mV."
    puts ""
    set head "| corner | MOS | passives | temp (C) | R2 code |"
    set rule "|---|---|---|---|---|"
    foreach vdd [dict get $opts supplies] {
        append head " VREF at $vdd V (V) | tightest at $vdd V | headroom at $vdd V (mV) | verdict at $vdd V |"
        append rule "---|---|---|---|"
    }
    puts $head
    puts $rule
    foreach corner [dict get $opts corners] {
        set settings [dict get $corners $corner]
        foreach code $codes {
            set row [list $corner [string range [dict get $settings mos] 4 end] \
                [dict get $settings passive] [dict get $settings temp] $code]
            foreach vdd [dict get $opts supplies] {
                lappend row {*}[cells [dict get $outcomes [list $corner $code $vdd]]]
            }
            puts "| [join $row { | }] |"
        }
    }

    # least headroom of each device over every point
    set least {}
    dict for {key outcome} $outcomes {
        if {[dict exists $outcome failure]} {
            continue
        }
        dict for {name value} [dict get $outcome headrooms] {
            if {![dict exists $least $name] || $value < [lindex [dict get $least $name] 0]} {
                dict set least $name [list $value $key]
            }
        }
    }
    if {[dict size $least] > 0} {
        puts ""
        puts "| device | least headroom (mV) | corner | R2 code | VDD (V) |"
        puts "|---|---|---|---|---|"
        foreach {name model} $devices {
            lassign [dict get $least $name] value key
            puts [format "| %s | %.1f | %s | %s | %s |" $name $value {*}$key]
        }
    }

    set misses 0
    set lowest {}
    dict for {key outcome} $outcomes {
        if {[dict exists $outcome failure]} {
            continue
        }
        lassign [dict get $outcome tightest] name value
        if {[verdict $value] eq "MISS"} {
            incr misses
        }
        if {$lowest eq "" || $value < [lindex $lowest 1]} {
            set lowest [list $name $value $key]
        }
    }
    puts ""
    if {$lowest ne ""} {
        lassign $lowest name value key
        puts [format "Least headroom %.1f mV, %s at %s, R2 code %s, %s V." $value $name {*}$key]
    }
    puts "$misses of [llength $jobs] points miss $limit_mv mV of headroom, and $failed runs failed."
    expr {$failed == 0 ? 0 : 1}
}

# tclsh benches/headroom.tcl ?-netlist PATH? ?-folder PATH? ?-corners LIST? ?-codes LIST? ?-supplies LIST? ?-jobs N?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {headroom_bench::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
