#!/usr/bin/env tclsh
# Single-device figures behind three sizing choices of the bandgap (outside CI):
#   sink     output conductance of NMOS current sinks (the amplifier's second stage)
#   startup  leakage of the start-up's NMOS against its weak PMOS, core off
#   twin     leakage of one leakage-twin HBT in its two connections
#   PDK=ihp-sg13g2 tclsh benches/device_study.tcl ?-folder PATH?

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap
package require nemap::measure

namespace eval study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc study::header {mos passive temp} {
    set paths [nemap::kit_paths]
    set models [dict get $paths models]
    set lines {}
    foreach {file section} [list cornerMOSlv.lib mos_$mos cornerMOShv.lib mos_$mos \
            cornerHBT.lib hbt_$passive] {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".temp $temp"
    join $lines \n
}

# runs one deck in its folder and returns the figures it printed
proc study::run {folder name text names} {
    nemap::spiceinit $folder
    set fh [open [file join $folder $name.sp] w]
    puts $fh $text
    close $fh
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    if {$failed} {
        error "study: ngspice failed on $name.sp: [string range $output end-300 end]"
    }
    nemap::measure::printed $output $names
}

# Each sink mirrors a diode at the same current, with its drain at 0.5 V
# (0.35 V for the thick-oxide one, the mirror gate at slow_cold).
proc study::sink {folder} {
    set devices {
        lv_4_10  {sg13_lv_nmos 4 10 1 2u 0.5}
        lv_1_20  {sg13_lv_nmos 1 20 1 2u 0.5}
        hv_20_8  {sg13_hv_nmos 20 8 2 1.5u 0.35}
    }
    puts "| device | current (uA) | drain (V) | corner | gds (uS) |"
    puts "|---|---|---|---|---|"
    foreach {corner mos temp} {tt tt 27 slow_cold ss -40 fast_hot ff 120} {
        set lines [list "output conductance of current sinks, $corner" [header $mos typ $temp]]
        set control {}
        foreach {key spec} $devices {
            lassign $spec model w l ng current drain
            lappend lines "I$key 0 g$key $current" \
                "XD$key g$key g$key 0 0 $model w=${w}u l=${l}u ng=$ng" \
                "XO$key d$key g$key 0 0 $model w=${w}u l=${l}u ng=$ng" \
                "V$key d$key 0 $drain"
            lappend control "dc V$key $drain [expr {$drain + 0.01}] 0.01" \
                "let $key = (i(V$key)\[0\] - i(V$key)\[1\]) / 0.01" "print $key"
        }
        lappend lines .control {*}$control .endc .end
        set found [run [file join $folder sink_$corner] sink [join $lines \n] [dict keys $devices]]
        foreach {key spec} $devices {
            lassign $spec model w l ng current drain
            puts [format "| %s %s/%s um | %s | %s | %s | %.3f |" $model $w $l \
                [expr {[string map {u {}} $current]}] $drain $corner [expr {1e6 * [dict get $found $key]}]]
        }
    }
}

# The core off: the start-up NMOS gates at 6 mV, their drains and the
# PMOS drains at half of VDD.
proc study::startup {folder} {
    set devices {
        n8_l2  {nmos 8 2}
        n4_l8  {nmos 4 8}
        p_l80  {pmos 1 80}
        p_l40  {pmos 1 40}
    }
    puts "| device | corner | current (nA) |"
    puts "|---|---|---|"
    foreach {corner mos temp vdd} {fast_hot ff 120 1.32 fs_hot fs 120 1.32 tt tt 27 1.2} {
        set half [expr {$vdd / 2}]
        set lines [list "start-up leakage, $corner" [header $mos typ $temp] "Vdd vdd 0 $vdd" "Vsg sg 0 0.006"]
        set control {}
        foreach {key spec} $devices {
            lassign $spec kind count l
            lappend lines "V$key d$key 0 $half"
            for {set i 0} {$i < $count} {incr i} {
                if {$kind eq "nmos"} {
                    lappend lines "X${key}_$i d$key sg 0 0 sg13_lv_nmos w=1u l=${l}u ng=1"
                } else {
                    lappend lines "X${key}_$i d$key 0 vdd vdd sg13_lv_pmos w=0.15u l=${l}u ng=1"
                }
            }
            lappend control "let $key = abs(i(V$key))" "print $key"
        }
        lappend lines .control op {*}$control .endc .end
        set found [run [file join $folder startup_$corner] startup [join $lines \n] [dict keys $devices]]
        foreach {key spec} $devices {
            lassign $spec kind count l
            set name [expr {$kind eq "nmos" ? "$count NMOS 1/$l um, gates at 6 mV" : "PMOS 0.15/$l um, gate at 0"}]
            puts [format "| %s | %s | %.1f |" $name $corner [expr {1e9 * [dict get $found $key]}]]
        }
    }
}

# One npn13G2 of Nx = 10 with its collector at 0.4 V, at bcs and 120 C.
proc study::twin {folder} {
    set lines [list "leakage twin connections" [header tt bcs 120] \
        "Vall a1 0 0.4" "X1 a1 a1 a1 0 npn13G2 Nx=10 selft=0" \
        "Voff a2 0 0.4" "X2 a2 0 0 0 npn13G2 Nx=10 selft=0" \
        .control op "let all_on_a = -i(Vall)" "print all_on_a" \
        "let base_emitter_vss = -i(Voff)" "print base_emitter_vss" .endc .end]
    set found [run [file join $folder twin] twin [join $lines \n] {all_on_a base_emitter_vss}]
    puts "| connection | current from node A (nA) |"
    puts "|---|---|"
    puts [format "| collector, base and emitter on A | %.3f |" [expr {1e9 * [dict get $found all_on_a]}]]
    puts [format "| collector on A, base and emitter on VSS | %.3f |" [expr {1e9 * [dict get $found base_emitter_vss]}]]
}

proc study::main {arguments} {
    variable root
    set folder [file join $root build device_study]
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-folder"} {
        set folder [file normalize [lindex $arguments 1]]
    } elseif {[llength $arguments] != 0} {
        error "study: usage: tclsh benches/device_study.tcl ?-folder PATH?"
    }
    sink $folder
    puts ""
    startup $folder
    puts ""
    twin $folder
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
