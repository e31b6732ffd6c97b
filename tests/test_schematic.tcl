# Bandgap netlist written from xschem/bandgap.sch

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set root $harness::root
set work [harness::folder schematic]
set netlist_path [file join $root build spice bandgap.spice]

# instance counts of each device kind, by subcircuit
set kinds {
    bandgap {
        npn13G2 541 sg13_lv_pmos 45 sg13_lv_nmos 21 rppd 12 cap_cmim 2
        trim_ladder_r2 2 trim_ladder_r4 2 trim_driver 2
    }
    trim_ladder_r2 {rppd 10 sg13_lv_nmos 10 sg13_lv_pmos 10}
    trim_ladder_r4 {rppd 10 sg13_lv_nmos 10 sg13_lv_pmos 10}
    trim_driver {sg13_lv_pmos 20 sg13_lv_nmos 60}
}

# bipolar arrays: count, nodes and Nx of each unit
set arrays {
    Q1 {49 {a a VSS VSS} 1}
    Q2 {392 {bq bq VSS VSS} 1}
    Q3 {49 {c c VSS VSS} 1}
    QL {50 {a VSS VSS VSS} 10}
}

# the benches probe these nets and devices inside the bandgap
set probed {
    a b bq c pg pgf vcg vh m1 m2 m3a m3b m4a m4b m5 m9 x1 x2 tail nb nbh ccz
    sc sg st stb ah a2 bh b2 a4 b4
}
set probed_devices {
    XMP1 XMP2 XMP3A XMP3B XMP4A XMP4B XMP5 XMP9 XMPH XMPB XRB
    XMC1 XMC2 XMC3A XMC3B XMC4A XMC4B XMC5 XMC9
}

# R2's string: its ladder sits at the tap between the upper and the lower
# resistor, where the gates' drive from vh is largest
set strings {
    XR2ha {a ah} XL2a {ah a2} XR2a {a2 VSS}
    XR2hb {b bh} XL2b {bh b2} XR2b {b2 VSS}
    XL4a {a a4} XR4pa {a4 c} XL4b {b b4} XR4pb {b4 c}
}

# each driver, the trim bus on its input and the ladders on its outputs
set drivers {
    XD2 {bus TRIM_R2 ladders {XL2a XL2b}}
    XD4 {bus TRIM_R4 ladders {XL4a XL4b}}
}

set ladder_lsb {trim_ladder_r2 182.3 trim_ladder_r4 195.5}

proc bits {prefix} {
    lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat $prefix "\[$bit\]"}
}

proc subcircuit_ports {cell} {
    switch -glob $cell {
        bandgap {concat VDD VSS VREF [bits TRIM_R2] [bits TRIM_R4]}
        trim_ladder_* {concat P N VSS [bits G] [bits GB]}
        trim_driver {concat VH VSS [bits TRIM] [bits G] [bits GB]}
    }
}

# port -> node of one instance of our subcircuits, empty if the subcircuit is
# missing or its ports are wrong (reported on their own)
proc connections {circuits instance} {
    lassign $instance name nodes model
    if {![dict exists $circuits $model]
        || [dict get $circuits $model ports] ne [subcircuit_ports $model]} {
        return {}
    }
    set map {}
    foreach port [dict get $circuits $model ports] node $nodes {
        dict set map $port $node
    }
    return $map
}

proc si {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $text -> number suffix]} {
        error "not a number: $text"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    expr {$number * $scale}
}

# subcircuits of a SPICE file: name -> {ports {...} instances {{name nodes model params} ...}}
proc read_netlist {path} {
    if {![file exists $path]} {
        error "no netlist at $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "garbled netlist $path: continuation before any line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set circuits {}
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$current ne ""} {
                error "garbled netlist $path: .subckt $current has no .ends"
            }
            set current [lindex $words 1]
            dict set circuits $current ports [lrange $words 2 end]
            dict set circuits $current instances {}
        } elseif {$head eq ".ends"} {
            if {$current eq ""} {
                error "garbled netlist $path: .ends without .subckt"
            }
            set current ""
        } elseif {$current eq ""} {
            continue
        } else {
            set params {}
            set fields {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend fields $word
                }
            }
            set name [lindex $words 0]
            if {[string match -nocase X* $name]} {
                set model [lindex $fields end]
                set nodes [lrange $fields 0 end-1]
            } else {
                set model ""
                set nodes $fields
            }
            dict with circuits $current {
                lappend instances [list $name $nodes $model $params]
            }
        }
    }
    if {$current ne ""} {
        error "garbled netlist $path: .subckt $current has no .ends"
    }
    if {![dict exists $circuits bandgap]} {
        error "garbled netlist $path: no .subckt bandgap"
    }
    return $circuits
}

# every problem found in the bandgap's netlist, one line each
proc problems {circuits} {
    global kinds arrays probed probed_devices drivers strings
    set found {}

    dict for {cell expected} $kinds {
        if {![dict exists $circuits $cell]} {
            lappend found "no .subckt $cell"
            continue
        }
        if {[dict get $circuits $cell ports] ne [subcircuit_ports $cell]} {
            lappend found "$cell port order is [join [dict get $circuits $cell ports]]"
        }
        set counts {}
        foreach instance [dict get $circuits $cell instances] {
            lassign $instance name nodes model params
            if {![string match -nocase X* $name]} {
                lappend found "$cell: ideal element $name"
                continue
            }
            dict incr counts $model
            if {[dict exists $params m]} {
                if {[dict exists $kinds $model]} {
                    lappend found "$cell: m= on $name, a subcircuit of ours"
                } elseif {[dict get $params m] ne "1"} {
                    lappend found "$cell: m=[dict get $params m] on $name"
                }
            }
        }
        foreach model [lsort -unique [concat [dict keys $counts] [dict keys $expected]]] {
            set have [expr {[dict exists $counts $model] ? [dict get $counts $model] : 0}]
            set want [expr {[dict exists $expected $model] ? [dict get $expected $model] : 0}]
            if {$have != $want} {
                lappend found "$cell: $have $model instances, not $want"
            }
        }
    }

    # bipolar units: every index once, each with its nodes and Nx
    set instances [dict get $circuits bandgap instances]
    dict for {array spec} $arrays {
        lassign $spec count want_nodes want_nx
        set seen {}
        foreach instance $instances {
            lassign $instance name nodes model params
            if {![regexp "^X$array\\\[(\\d+)\\\]\$" $name -> index]} {
                continue
            }
            if {$index >= $count || [dict exists $seen $index]} {
                lappend found "$name is past or repeats the $count units of $array"
            }
            dict set seen $index 1
            set nx [expr {[dict exists $params nx] ? [dict get $params nx] : "none"}]
            if {$model ne "npn13G2" || $nodes ne $want_nodes || $nx ne $want_nx} {
                lappend found "$name is $nodes $model Nx=$nx, not $want_nodes npn13G2 Nx=$want_nx"
            }
        }
        if {[dict size $seen] != $count} {
            lappend found "$array has [dict size $seen] units, not $count"
        }
    }

    # each trim bit drives its driver's bit, and each driver output the same
    # gate of both of its ladders
    dict for {driver spec} $drivers {
        set instance [lsearch -inline -index 0 $instances $driver]
        if {$instance eq ""} {
            lappend found "no driver instance $driver"
            continue
        }
        set outputs [connections $circuits $instance]
        if {![dict size $outputs]} {
            continue
        }
        if {[dict get $outputs VH] ne "vh"} {
            lappend found "$driver: VH is on [dict get $outputs VH], not vh"
        }
        foreach port [bits TRIM] want [bits [dict get $spec bus]] {
            if {[dict get $outputs $port] ne $want} {
                lappend found "$driver: $port is driven by [dict get $outputs $port]"
            }
        }
        foreach name [dict get $spec ladders] {
            set ladder [lsearch -inline -index 0 $instances $name]
            if {$ladder eq ""} {
                lappend found "no ladder instance $name"
                continue
            }
            set gates [connections $circuits $ladder]
            if {![dict size $gates]} {
                continue
            }
            foreach port [concat [bits G] [bits GB]] {
                set want [dict get $outputs $port]
                if {[dict get $gates $port] ne $want} {
                    lappend found "$name: $port is on [dict get $gates $port], not $driver's $port ($want)"
                }
            }
        }
    }

    # ladders: segment 0 at P, each bridged by an nmos on G and a pmos on GB
    # whose bulk is the segment's P-side node
    foreach ladder {trim_ladder_r2 trim_ladder_r4} {
        if {![dict exists $circuits $ladder]} {
            continue
        }
        set devices [dict get $circuits $ladder instances]
        for {set bit 0} {$bit <= 9} {incr bit} {
            set top [expr {$bit ? "s$bit" : "P"}]
            set bottom [expr {$bit < 9 ? "s[expr {$bit + 1}]" : "N"}]
            foreach {name want} [list \
                XR$bit [list $top $bottom VSS] \
                XMN$bit [list $top G\[$bit\] $bottom VSS] \
                XMP$bit [list $top GB\[$bit\] $bottom $top]] {
                set instance [lsearch -inline -index 0 $devices $name]
                if {$instance eq ""} {
                    lappend found "$ladder: no $name"
                } elseif {[lindex $instance 1] ne $want} {
                    lappend found "$ladder: $name is on [join [lindex $instance 1]], not [join $want]"
                }
            }
        }
    }

    # drivers: per bit TRIM to GB and GB to G, each an inverter on VH whose
    # nmos is a stack of three
    if {[dict exists $circuits trim_driver]} {
        set devices [dict get $circuits trim_driver instances]
        for {set bit 0} {$bit <= 9} {incr bit} {
            foreach {stage input output} [list A TRIM\[$bit\] GB\[$bit\] B GB\[$bit\] G\[$bit\]] {
                set expected [list XM$stage${bit}p [list $output $input VH VH]]
                set drain $output
                for {set k 1} {$k <= 3} {incr k} {
                    set source [expr {$k < 3 ? "n$stage${bit}_$k" : "VSS"}]
                    lappend expected XM$stage${bit}n$k [list $drain $input $source VSS]
                    set drain $source
                }
                foreach {name want} $expected {
                    set instance [lsearch -inline -index 0 $devices $name]
                    if {$instance eq ""} {
                        lappend found "trim_driver: no $name"
                    } elseif {[lindex $instance 1] ne $want} {
                        lappend found "trim_driver: $name is on [join [lindex $instance 1]], not [join $want]"
                    }
                }
            }
        }
    }

    foreach name $probed_devices {
        if {[lsearch -index 0 $instances $name] < 0} {
            lappend found "no device $name in the bandgap"
        }
    }

    foreach {name ends} $strings {
        set instance [lsearch -inline -index 0 $instances $name]
        if {$instance ne "" && [lrange [lindex $instance 1] 0 1] ne $ends} {
            lappend found "$name runs from [join [lrange [lindex $instance 1] 0 1] { to }], not [join $ends { to }]"
        }
    }

    set nets {}
    foreach instance $instances {
        foreach node [lindex $instance 1] {
            dict set nets $node 1
        }
    }
    foreach net $probed {
        if {![dict exists $nets $net]} {
            lappend found "no net $net in the bandgap"
        }
    }
    return $found
}

proc check_bandgap {circuits} {
    set found [problems $circuits]
    if {[llength $found]} {
        error [join $found \n]
    }
}

# a copy of the built netlist with one edit; returns the path
proc edited {name script} {
    global work netlist_path
    set fh [open $netlist_path r]
    set text [read $fh]
    close $fh
    set text [apply [list text $script] $text]
    set path [file join $work $name.spice]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc refused {name script pattern} {
    set path [edited $name $script]
    expect_error {check_bandgap [read_netlist $path]} $pattern
}

# rppd resistance from its drawn size: 260 ohm a square over w + 0.012 um, and
# 35 ohm um of head at each end (the kit model gave 92.70 kohm for 1 x 360.54 um)
proc rppd_ohm {params} {
    set w [expr {[si [dict get $params w]] * 1e6}]
    set l [expr {[si [dict get $params l]] * 1e6}]
    expr {2 * 35.0 / $w + 260.0 * $l / ($w + 0.012)}
}

# the built netlist

test netlist_meets_the_design {
    check_bandgap [read_netlist $netlist_path]
}

test ladder_files_match_generator {
    set fresh [file join $work ladders]
    file mkdir $fresh
    exec tclsh [file join $root xschem trim_ladder.tcl] $fresh
    foreach file {
        trim_ladder_r2.sch trim_ladder_r2.sym trim_ladder_r4.sch trim_ladder_r4.sym
        trim_driver.sch trim_driver.sym
    } {
        set texts {}
        foreach folder [list [file join $root xschem] $fresh] {
            set fh [open [file join $folder $file] r]
            lappend texts [read $fh]
            close $fh
        }
        expect {[lindex $texts 0] eq [lindex $texts 1]} "xschem/$file differs from its generator's output"
        expect {[string match "# Written by xschem/trim_ladder.tcl*" [lindex $texts 0]]} \
            "xschem/$file lacks its header line"
    }
}

# segments against 2^i LSB and the ladders against 1023 LSB, by hand
test ladders_against_hand_figures {
    set circuits [read_netlist $netlist_path]
    dict for {ladder lsb} $ladder_lsb {
        set total 0.0
        set instances [dict get $circuits $ladder instances]
        for {set bit 0} {$bit <= 9} {incr bit} {
            set instance [lsearch -inline -index 0 $instances XR$bit]
            expect {$instance ne ""} "$ladder has no XR$bit"
            set ohm [rppd_ohm [lindex $instance 3]]
            set total [expr {$total + $ohm}]
            set ideal [expr {(2 ** $bit) * $lsb}]
            # half a 5 nm grid step of length is 0.65 ohm
            if {$bit > 0} {
                expect {abs($ohm - $ideal) < 0.7 + 1e-4 * $ideal} "$ladder XR$bit is $ohm ohm, not $ideal"
            }
        }
        set ideal [expr {1023 * $lsb}]
        puts "  $ladder: [format %.1f $total] ohm from the drawn sizes, 1023 LSB = [format %.1f $ideal] ohm"
        expect {abs($total - $ideal) < 5e-4 * $ideal} "$ladder totals $total ohm, not $ideal"
        expect {[lindex [lsearch -inline -index 0 $instances XR0] 1 0] eq "P"} "$ladder: XR0 is not at P"
        expect {[lindex [lsearch -inline -index 0 $instances XR9] 1 1] eq "N"} "$ladder: XR9 is not at N"
    }
}

# refusals

test missing_netlist {
    expect_error {read_netlist [file join $work absent.spice]} "no netlist"
}

test truncated_netlist {
    set path [edited truncated {string range $text 0 [expr {[string length $text] / 2}]}]
    expect_error {read_netlist $path} "no .ends"
}

test netlist_without_bandgap {
    set path [edited renamed {regsub {\.subckt bandgap } $text {.subckt other }}]
    expect_error {read_netlist $path} "no .subckt bandgap"
}

test one_q2_unit_short {
    refused q2_short {regsub {\nXQ2\[391\] [^\n]*} $text {}} "Q2 has 391 units"
}

test one_q1_unit_over {
    refused q1_over {regsub {\nXQ1\[0\] ([^\n]*)} $text "\nXQ1\[0\] \\1\nXQ1\[49\] \\1"} "past or repeats"
}

test q3_unit_with_two_emitters {
    refused q3_nx {regsub {\nXQ3\[7\] c c VSS VSS npn13G2 Nx=1} $text "\nXQ3\[7\] c c VSS VSS npn13G2 Nx=2"} "Nx=2"
}

test leakage_twin_on_the_wrong_node {
    refused ql_node {regsub {\nXQL\[3\] a VSS VSS VSS} $text "\nXQL\[3\] b VSS VSS VSS"} {XQL\[3\] is b VSS VSS VSS}
}

test multiplier_on_a_kit_device {
    refused kit_m {regsub {(\nXMN10 nbh nbh VSS VSS sg13_lv_nmos w=20u l=8u ng=2) m=1} $text {\1 m=2}} "m=2 on XMN10"
}

test multiplier_on_a_ladder {
    refused ladder_m {regsub {(\nXL2a [^\n]*)} $text {\1 m=1}} "subcircuit of ours"
}

test multiplier_on_a_driver {
    refused driver_m {regsub {(\nXD4 [^\n]*)} $text {\1 m=1}} "m= on XD4"
}

test ideal_source_in_the_bandgap {
    refused source {regsub {\n\.ends} $text "\nVr4a a4m c 0\n.ends"} "ideal element Vr4a"
}

test ideal_resistor_in_a_ladder {
    refused resistor {regsub {(\.subckt trim_ladder_r4 [^\n]*(?:\n\+[^\n]*)*)} $text "\\1\nRx P N 1k"} "ideal element Rx"
}

test ideal_source_in_a_driver {
    refused driver_source {regsub {(\.subckt trim_driver [^\n]*(?:\n\+[^\n]*)*)} $text "\\1\nVg VH VSS 1.2"} "ideal element Vg"
}

test ports_in_the_wrong_order {
    refused ports {regsub {\.subckt bandgap VDD VSS VREF} $text {.subckt bandgap VSS VDD VREF}} "port order"
}

test ladder_ports_in_the_wrong_order {
    refused ladder_ports {regsub {\.subckt trim_ladder_r2 P N VSS} $text {.subckt trim_ladder_r2 N P VSS}} "trim_ladder_r2 port order"
}

test one_pmos_too_many {
    refused pmos_over {regsub {(\nXMS9 [^\n]*)} $text "\\1\nXMS9b x2 stb VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1"} "46 sg13_lv_pmos instances, not 45"
}

test one_ladder_segment_short {
    refused segment_short {regsub {\nXR4 s4 s5 VSS rppd [^\n]*} $text {}} "9 rppd instances, not 10"
}

test ladder_gate_on_the_wrong_bit {
    refused gate_bit {regsub {\nXMN0 P G\[0\] s1} $text "\nXMN0 P G\[9\] s1"} {XMN0 is on P G\[9\] s1 VSS}
}

test ladder_pmos_bulk_on_the_far_side {
    refused pmos_bulk {regsub {\nXMP3 s3 GB\[3\] s4 s3 } $text "\nXMP3 s3 GB\[3\] s4 s4 "} {XMP3 is on s3 GB\[3\] s4 s4}
}

test one_driver_stack_device_short {
    refused stack_short {regsub {\nXMB5n2 [^\n]*} $text {}} "59 sg13_lv_nmos instances, not 60"
}

test trim_bits_crossed {
    refused crossed {regsub {(\nXD4 vh VSS TRIM_R4\[9\]) TRIM_R4\[8\]} $text {\1 TRIM_R4[7]}} {TRIM\[8\] is driven by TRIM_R4\[7\]}
}

test ladder_gates_crossed {
    refused gates_crossed {regsub {(\nXL4b b b4 VSS d4g\[9\]) d4g\[8\]} $text {\1 d4g[7]}} {XL4b: G\[8\] is on d4g\[7\]}
}

test driver_on_vdd {
    refused driver_supply {regsub {\nXD2 vh } $text "\nXD2 VDD "} "XD2: VH is on VDD"
}

test probed_net_renamed {
    refused renamed_net {regsub -all {\mtail\M} $text {tail1}} "no net tail"
}

test r2_ladder_at_the_node {
    refused ladder_at_node {regsub {\nXR2ha a ah } [regsub {\nXL2a ah a2 } $text "\nXL2a a ah "] "\nXR2ha ah a2 "} \
        "XL2a runs from a to ah, not ah to a2"
}

test probed_device_renamed {
    refused renamed_device {regsub {\nXMC4A } $text "\nXMC4\[0\] "} "no device XMC4A"
}

summary
