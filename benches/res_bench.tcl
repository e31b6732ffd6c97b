# Writes benches/res.sp from the resistor array cases: tclsh benches/res_bench.tcl > benches/res.sp

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [lsort [glob -directory [file join $root tests cases] res_*.case]]

puts "resistor array bench: string ratios of each extracted array against kit devices"
puts "* Written by benches/res_bench.tcl from the resistor array cases in tests/cases; do not edit."
puts "* Each string of an array (a group, or groups joined in series) gets 1 uA from"
puts "* the supply rail and ends on ground. The kit devices are the same segments as"
puts "* separate rppd and rsil instances, strung the same way. Each group's resistance"
puts "* is compared with its kit string, and the ratio of each string to the first"
puts "* with the same ratio of the kit strings. An array of one string has no ratio."
puts ""
puts "Vdd vdd 0 {vdd}"

# the voltage across a group of one side of the bench, as ngspice writes it
proc drop {side from to ground} {
    set high ${side}_[string tolower $from]
    if {$to in $ground} {
        return "v($high)"
    }
    return "v($high) - v(${side}_[string tolower $to])"
}

set measures {}
set index 0
foreach path $cases {
    set params [nemap::case::read $path]
    if {[dict get $params generator] ne "resistor_array"} {
        continue
    }
    incr index
    set desc [nemap::resistor_array::describe $params]
    set cell [dict get $desc cell]
    set a a$index
    set k k$index
    puts ""
    puts "* $cell"

    set strings [dict get $params strings]

    set ends [nemap::resistor_array::ends $strings]

    # string ends on ground, the other ports named after the port
    set ground {}
    foreach chain $strings {
        lappend ground [lindex [dict get $ends [lindex $chain end]] 1]
    }
    set array_nodes {}
    foreach port [dict get $desc ports] {
        if {$port eq "VSS" || $port in $ground} {
            lappend array_nodes 0
        } else {
            lappend array_nodes ${a}_[string tolower $port]
        }
    }
    puts "X$a [join $array_nodes] $cell"

    # kit strings, one instance a segment
    foreach device [dict get $desc devices] {
        if {[dict get $device place role] eq "dummy"} {
            continue
        }
        set pins {}
        foreach net [lrange [dict get $device pins] 0 1] {
            lappend pins [expr {$net in $ground ? "0" : "${k}_[string tolower $net]"}]
        }
        dict set device name X${k}_[string range [dict get $device name] 1 end]
        dict set device pins [concat $pins 0]
        puts [nemap::netlist::device_line $device]
    }
    foreach chain $strings {
        set top [string tolower [lindex [dict get $ends [lindex $chain 0]] 0]]
        puts "I${a}_$top vdd ${a}_$top 1u"
        puts "I${k}_$top vdd ${k}_$top 1u"
    }

    # the voltage across each group and each string, on both sides
    set drops {}
    foreach group [dict get $params groups] {
        lassign [dict get $ends $group] from to
        lappend drops $group [list [drop $a $from $to $ground] [drop $k $from $to $ground]]
    }
    set chains {}
    foreach chain $strings {
        set from [lindex [dict get $ends [lindex $chain 0]] 0]
        set to [lindex [dict get $ends [lindex $chain end]] 1]
        lappend chains [join $chain ""] [list [drop $a $from $to $ground] [drop $k $from $to $ground]]
    }
    lappend measures $cell $drops $chains
}

puts ""
puts ".control"
puts "op"
foreach {cell drops chains} $measures {
    puts "echo $cell"
    foreach {group drop} $drops {
        lassign $drop array kit
        puts "let r_array = ($array) / 1u"
        puts "let r_kit = ($kit) / 1u"
        puts "let r_error_pct = 100 * abs(r_array - r_kit) / r_kit"
        puts "let r_kohm = r_array / 1000"
        puts "let r_kit_kohm = r_kit / 1000"
        puts "let r_added_ohm = r_array - r_kit"
        puts "echo group $group"
        puts "echo r_kohm = \$&r_kohm"
        puts "echo r_kit_kohm = \$&r_kit_kohm"
        puts "echo r_added_ohm = \$&r_added_ohm"
        puts "echo r_error_pct = \$&r_error_pct"
    }
    lassign [lindex $chains 1] first_array first_kit
    foreach {name drop} [lrange $chains 2 end] {
        lassign $drop array kit
        puts "let ratio_array = ($array) / ($first_array)"
        puts "let ratio_kit = ($kit) / ($first_kit)"
        puts "let ratio_error_pct = 100 * abs(ratio_array - ratio_kit) / ratio_kit"
        puts "echo ratio [lindex $chains 0] to $name"
        puts "echo ratio = \$&ratio_array"
        puts "echo ratio_error_pct = \$&ratio_error_pct"
    }
}
puts ".endc"
puts ".end"
