# Operating points of the bandgap at each corner's own temperature, mid codes (outside CI)
#   tclsh benches/op_points.tcl

source [file join [file dirname [file normalize [info script]]] tc.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set models $pdkRoot/ihp-sg13g2/libs.tech/ngspice/models

puts "| corner | T (C) | VDD (V) | VREF (V) | node A (V) | node C (V) | mirror gate (V) | A - B (mV) | supply (uA) |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach {corner mos passives vdd temp} {tt tt typ 1.2 27 slow_cold ss wcs 1.08 -40 fast_hot ff bcs 1.32 120} {
    set folder [file join $root build op_points $corner]
    file mkdir $folder
    set channel [open $folder/.spiceinit w]
    puts $channel [tcbench::spiceinit $pdkRoot]
    close $channel
    set channel [open $folder/header.spice w]
    foreach {file section} [list cornerMOSlv.lib mos_$mos cornerMOShv.lib mos_$mos cornerRES.lib res_$passives \
        cornerCAP.lib cap_$passives cornerHBT.lib hbt_$passives] {
        puts $channel ".lib $models/$file $section"
    }
    puts $channel ".temp $temp\n.param vdd=$vdd"
    close $channel

    # the op runs as the last point of a sweep from -40 C, which starts next to the nodesets
    set deck [tcbench::deck $folder/header.spice [file join $root build spice bandgap.spice] $vdd]
    if {$temp == -40} {
        set sweep "dc temp -40 -35 5"
        set last 0
    } else {
        set steps [expr {int(ceil(($temp + 40) / 5.0))}]
        set sweep "dc temp -40 $temp [expr {($temp + 40.0) / $steps}]"
        set last "length(v(vref))-1"
    }
    set control [join [list .control $sweep "let n=$last" \
        "let ab=1e3*(v(xdut.a)-v(xdut.b))" "let idd=-1e6*i(vdd)" \
        {print v(vref)[n] v(xdut.a)[n] v(xdut.c)[n] v(xdut.pg)[n] ab[n] idd[n]} .endc .end] \n]
    set channel [open $folder/op.sp w]
    puts $channel [string map [list ".end\n" "$control\n"] $deck]
    close $channel

    set output [exec sh -c "cd $folder && ngspice -b op.sp 2>&1"]
    set values {}
    foreach name {v(vref) v(xdut.a) v(xdut.c) v(xdut.pg) ab idd} {
        if {![regexp "\\m[string map {( \\( ) \\) . \\.} $name]\\\[n\\\] = (\\S+)" $output -> value]} {
            error "op points: no $name at $corner:\n$output"
        }
        lappend values $value
    }
    lassign $values vref a c pg ab idd
    puts [format "| %s | %d | %.2f | %.4f | %.4f | %.4f | %.4f | %.3f | %.2f |" $corner $temp $vdd $vref $a $c $pg $ab $idd]
}
