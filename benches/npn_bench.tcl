# Writes benches/npn.sp from the npn array cases: tclsh benches/npn_bench.tcl > benches/npn.sp

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [lsort [glob -directory [file join $root tests cases] npn_*.case]]

puts "npn array bench: dVbe of each extracted array against kit npn13G2 devices"
puts "* Written by benches/npn_bench.tcl from the npn cases in tests/cases; do not edit."
puts "* A 1:8 array gets 1 uA into each of its two nodes. A plain array is built twice and"
puts "* gets 1 uA and 8 uA, so its dVbe comes from the current ratio. The kit devices are"
puts "* the same numbers of separate npn13G2 instances, fed the same way. The bias"
puts "* hangs from the supply rail, as the core's PMOS mirror feeds these nodes."
puts ""
puts "Vdd vdd 0 {vdd}"

set measures {}
set index 0
foreach path $cases {
    set params [nemap::case::read $path]
    if {[dict get $params generator] ne "npn_array"} {
        continue
    }
    incr index
    set cell [dict get $params cell]
    set units [expr {[dict get $params columns] * [dict get $params rows]}]
    set a a$index
    set k k$index
    puts ""
    puts "* $cell"
    if {[dict get $params pattern] eq "1to8"} {
        puts "X$a ${a}_q1 ${a}_q2 0 $cell"
        set sides [list q1 $units 1u q2 [expr {8 * $units}] 1u]
        set high q1
        set low q2
    } else {
        puts "X${a}_i1 ${a}_i1 0 $cell"
        puts "X${a}_i8 ${a}_i8 0 $cell"
        set sides [list i1 $units 1u i8 $units 8u]
        set high i8
        set low i1
    }
    foreach {side count current} $sides {
        puts "I${a}_$side vdd ${a}_$side $current"
        puts "I${k}_$side vdd ${k}_$side $current"
        for {set n 1} {$n <= $count} {incr n} {
            puts "X${k}_${side}_$n ${k}_$side ${k}_$side 0 0 npn13G2 Nx=1"
        }
    }
    lappend measures $cell ${a}_$high ${a}_$low ${k}_$high ${k}_$low
}

puts ""
puts ".control"
puts "op"
foreach {cell a_high a_low k_high k_low} $measures {
    puts "let dvbe_array = v($a_high) - v($a_low)"
    puts "let dvbe_kit = v($k_high) - v($k_low)"
    puts "let error_pct = 100 * abs(dvbe_array - dvbe_kit) / dvbe_kit"
    puts "let dvbe_mv = 1000 * dvbe_array"
    puts "echo $cell"
    puts "echo dvbe_mv = \$&dvbe_mv"
    puts "echo dvbe_error_pct = \$&error_pct"
}
puts ".endc"
puts ".end"
