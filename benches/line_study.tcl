#!/usr/bin/env tclsh
# Line regulation of cascoded variants of the mirror, on edited copies of the netlist (a study, not the design)

source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval line_study {
    variable variants {
        cascode_l4 {cascode 4u bias 0}
        cascode_bias {cascode 4u bias 1}
        cascode_l12 {cascode 12u bias 1}
    }
}

# One variant's netlist. The mirror's PMOS (MP1 to MP4) widen from 5 to 20 um and
# each gets a cascode of its width and the given length, gate on vcg. The
# cascode gate sits 0.12 V below the mirror gate: MNB (a copy of MN5) draws its
# current through RB (rppd, 360 um) from pg. With bias set, MP5 and MP9 (10 um)
# are cascoded too.
proc line_study::netlist {lines cascode bias} {
    set result {}
    set count 0
    set cell {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string equal -nocase $name .subckt]} {
            set cell [lindex $words 1]
        }
        set pmos [expr {$cell eq "bandgap" && [lsearch -exact $words sg13_lv_pmos] == 5}]
        if {$pmos && [regexp {^XMP([1-4])(\[\d+\])?$} $name -> unit index]} {
            set drain [lindex $words 1]
            set inner d$unit
            lappend result [join [lreplace $words 1 1 $inner] " "]
            set result [lreplace $result end end [string map {w=5u w=20u} [lindex $result end]]]
            lappend result "XMC$unit$index $drain vcg $inner VDD sg13_lv_pmos w=20u l=$cascode ng=1 m=1"
            incr count
        } elseif {$pmos && [regexp {^XMP([59])$} $name -> unit]} {
            set line [string map {w=2.5u w=10u} $line]
            if {$bias} {
                set words [regexp -all -inline {\S+} $line]
                set drain [lindex $words 1]
                lappend result [join [lreplace $words 1 1 d$unit] " "]
                lappend result "XMC$unit $drain vcg d$unit VDD sg13_lv_pmos w=10u l=$cascode ng=1 m=1"
            } else {
                lappend result $line
            }
            if {$unit == 5} {
                lappend result "XMNB vcg nb VSS VSS sg13_lv_nmos w=4u l=10u ng=1 m=1"
                lappend result "XRB pg vcg VSS rppd w=0.5u l=360u m=1 b=0"
            }
            incr count
        } else {
            lappend result $line
        }
    }
    if {$count != 8} {
        error "line study: found $count of the 8 mirror devices (MP1, MP2, MP3 x2, MP4 x2, MP5, MP9)"
    }
    return $result
}

proc line_study::main {arguments} {
    variable variants
    set opts [loop_bench::options {netlist build/spice/bandgap.spice folder build/line_study corner tt} $arguments]
    set root $loop_bench::root
    set lines [loop_bench::read_netlist [file join $root [dict get $opts netlist]]]
    set rows {}
    foreach {variant settings} [list schematic {} {*}$variants] {
        set folder [file join $root [dict get $opts folder] $variant]
        file delete -force $folder
        file mkdir $folder
        set netlist [file join $folder bandgap.spice]
        set fh [open $netlist w]
        if {$variant eq "schematic"} {
            puts $fh [join $lines \n]
        } else {
            puts $fh [join [netlist $lines [dict get $settings cascode] [dict get $settings bias]] \n]
        }
        close $fh
        set config [file join $folder line.toml]
        set fh [open $config w]
        puts $fh [join [list {include = "signoff/bandgap.limits.toml"} {[[cell]]} {name = "bandgap"} \
            {layout = ""} "schematic = \"[file join [dict get $opts folder] $variant bandgap.spice]\"" \
            {[[bench]]} {name = "line"} {deck = "build/spice/tb_line.spice"} \
            {post = "tclsh benches/line_post.tcl"}] \n]
        close $fh
        catch {exec sh -c "cd $root && signoff sim $config line --corner [dict get $opts corner] --schematic --out [file join $folder run] 2>&1"} output
        set figures {}
        foreach code {0 511 512 1023} {
            if {![regexp "line_code_${code}_mv_per_v=(\\S+)" $output -> value]} {
                error "line study: $variant printed no figure for code $code:\n$output"
            }
            lappend figures [string trimright $value ,]
        }
        lappend rows "| $variant | [join $figures { | }] |"
    }
    puts "Line regulation (mV/V) at [dict get $opts corner], from signoff sim of the line testbench on each netlist."
    puts ""
    puts "| netlist | R2 code 0 | 511 | 512 | 1023 |"
    puts "|---|---|---|---|---|"
    puts [join $rows \n]
}

# tclsh benches/line_study.tcl ?-netlist PATH? ?-folder PATH? ?-corner NAME?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {line_study::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
