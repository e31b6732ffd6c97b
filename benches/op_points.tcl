# Operating points of the bandgap at each corner's own temperature, mid codes (outside CI)
#   tclsh benches/op_points.tcl

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap
package require nemap::measure
package require nemap::bench

set root [file dirname [file dirname [file normalize [info script]]]]
set lines [nemap::bench::read_netlist [file join $root build spice bandgap.spice]]
set ports [nemap::bench::ports $lines]
set code 512

# the drivers' gates at the code, at about VH
set gates {}
foreach driver {d2 d4} {
    for {set bit 0} {$bit < 10} {incr bit} {
        set on [expr {($code >> $bit) & 1}]
        lappend gates xdut.${driver}g\[$bit\] [expr {0.843 * $on}] xdut.${driver}gb\[$bit\] [expr {0.843 * (1 - $on)}]
    }
}

puts "| corner | T (C) | VDD (V) | VREF (V) | node A (V) | node C (V) | mirror gate (V) | cascode gate (V) | VH (V) | sink bias (V) | sink cascode gate (V) | A - B (mV) | supply (uA) |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach {corner mos passive vdd temp} {tt tt typ 1.2 27 slow_cold ss wcs 1.08 -40 fast_hot ff bcs 1.32 120} {
    set folder [file join $root build op_points $corner]
    file mkdir $folder
    nemap::spiceinit $folder

    # Newton at 27 C, then a temperature sweep to the corner's
    set steps [expr {max(1, int(ceil(abs($temp - 27) / 5.0)))}]
    set from [expr {$temp == 27 ? 26 : 27}]
    set deck [join [list "operating point at $corner" \
        [nemap::bench::model_lines mos_$mos $passive] \
        ".temp $temp" ".include [file join $root build spice bandgap.spice]" \
        "Vdd vdd 0 $vdd" [nemap::bench::instance $ports $code $code] "Cload vref 0 10p" \
        [nemap::bench::nodeset_line [nemap::bench::nodeset_values $vdd xdut.pg]] \
        [nemap::bench::nodeset_line $gates] \
        {*}[nemap::bench::thermal_nodesets $lines] \
        .control "dc temp $from $temp [expr {($temp - $from) / double($steps)}]" \
        "let n = length(v(vref)) - 1" "let ab = 1e3 * (v(xdut.a) - v(xdut.b))" "let idd = -1e6 * i(vdd)" \
        {print v(vref)[n] v(xdut.a)[n] v(xdut.c)[n] v(xdut.pg)[n] v(xdut.vcg)[n] v(xdut.vh)[n] v(xdut.nbh)[n] v(xdut.nbc)[n] ab[n] idd[n]} \
        .endc .end] \n]
    set channel [open $folder/op.sp w]
    puts $channel $deck
    close $channel

    set output [exec sh -c "cd $folder && ngspice -b op.sp 2>&1"]
    set values {}
    foreach name {v(vref) v(xdut.a) v(xdut.c) v(xdut.pg) v(xdut.vcg) v(xdut.vh) v(xdut.nbh) v(xdut.nbc) ab idd} {
        if {![regexp "\\m[string map {( \\( ) \\) . \\.} $name]\\\[n\\\] = (\\S+)" $output -> value]} {
            error "op points: no $name at $corner:\n$output"
        }
        lappend values $value
    }
    lassign $values vref a c pg vcg vh nbh nbc ab idd
    puts [format "| %s | %d | %.2f | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f | %.3f | %.2f |" \
        $corner $temp $vdd $vref $a $c $pg $vcg $vh $nbh $nbc $ab $idd]
}
