# Writes the trim ladders and their gate drivers, schematics and symbols: tclsh xschem/trim_ladder.tcl ?folder?

set folder [file dirname [file normalize [info script]]]
if {$argc > 0} {
    set folder [lindex $argv 0]
}
set header "# Written by xschem/trim_ladder.tcl; do not edit."

# cell name, LSB in ohm, gate nmos and pmos as {w l fingers}
set ladders {
    trim_ladder_r2 182.3 {20 0.3 4} {20 0.3 4}
    trim_ladder_r4 195.5 {20 0.3 4} {20 0.3 4}
}

# driver inverters: pmos {w l}, and nmos {w l} of each device of its stack
set driver_pmos {0.5 0.5}
set driver_nmos {0.3 0.5}
set driver_stack 3

# rppd 1 um wide: 260 ohm a square over an effective width of w + 0.012 um, and
# 70 ohm of heads, as the kit's model gives; on the 5 nm grid
proc segment_length {bit lsb} {
    set length [expr {max(0.4, ((2 ** $bit) * $lsb - 70.0) * 1.012 / 260.0)}]
    set length [format %.3f [expr {round($length / 0.005) * 0.005}]]
    regsub {\.?0+$} $length {}
}

# pin offsets of the kit symbols, unrotated
array set pins {
    nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pmos {S {20 -30} G {-20 0} D {20 30} B {20 0}}
    rppd {P {0 -30} M {0 30}}
}
array set symbols {
    nmos sg13g2_pr/sg13_lv_nmos.sym
    pmos sg13g2_pr/sg13_lv_pmos.sym
    rppd sg13g2_pr/rppd.sym
}

# schematic records

proc place {kind x y rotation attributes} {
    global records pins symbols
    lappend records "C {$symbols($kind)} $x $y $rotation 0 {$attributes}"
    set points {}
    foreach {pin offset} $pins($kind) {
        lassign $offset dx dy
        if {$rotation == 2} {
            set dx [expr {-$dx}]
            set dy [expr {-$dy}]
        }
        dict set points $pin [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    return $points
}

proc wire {args} {
    global records
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 ne ""} {
            lappend records "N $x1 $y1 $x2 $y2 {}"
        }
    }
}

# a net label at the end of a short stub from point
proc label {point side net} {
    global records
    lassign $point x y
    switch $side {
        left {set x2 [expr {$x - 20}]; set y2 $y; set flip 0}
        right {set x2 [expr {$x + 20}]; set y2 $y; set flip 1}
        up {set x2 $x; set y2 [expr {$y - 20}]; set flip 1}
        down {set x2 $x; set y2 [expr {$y + 20}]; set flip 1}
    }
    wire $x $y $x2 $y2
    lappend records "C {lab_pin.sym} $x2 $y2 0 $flip {name=l[llength $records] lab=$net}"
}

proc mos {kind name x y rotation w l {fingers 1}} {
    place $kind $x $y $rotation \
        "name=$name w=${w}u l=${l}u ng=$fingers m=1 model=sg13_lv_$kind spiceprefix=X"
}

proc ports {spec} {
    global records
    set y -200
    foreach {type net} $spec {
        lappend records "C {$type.sym} -700 $y 0 0 {name=p[llength $records] lab=$net}"
        incr y 40
    }
}

proc sheet {} {
    global records header
    join [list $header \
        "v {xschem version=3.4.7 file_version=1.2}" \
        "G {}" "K {}" "V {}" "S {}" "E {}" {*}$records] \n
}

# ladders

# one rppd segment bridged by a transmission gate; y is its P-side end and top
# names the node there
proc segment {bit length top y nmos pmos} {
    set middle [expr {$y + 150}]
    set upper [expr {$y + 50}]
    set lower [expr {$y + 250}]

    # resistor on the chain at x = 0
    set r [place rppd 0 $middle 0 \
        "name=R$bit w=1u l=${length}u model=rppd body=VSS spiceprefix=X b=0 m=1"]
    wire 0 $y {*}[dict get $r P]
    wire {*}[dict get $r M] 0 [expr {$y + 300}]

    # nmos on the left
    set n [mos nmos MN$bit -300 $middle 0 {*}$nmos]
    wire {*}[dict get $n D] -280 $upper 0 $upper
    wire {*}[dict get $n S] -280 $lower 0 $lower
    wire {*}[dict get $n B] -240 $middle -240 [expr {$y + 200}]
    label [list -240 [expr {$y + 200}]] down VSS
    label [dict get $n G] left G\[$bit\]

    # pmos on the right, turned over so that its drain faces P; its bulk is the
    # segment's P-side node, the segment's own n-well
    set p [mos pmos MP$bit 300 $middle 2 {*}$pmos]
    wire {*}[dict get $p D] 280 $upper 0 $upper
    wire {*}[dict get $p S] 280 $lower 0 $lower
    wire {*}[dict get $p B] 250 $middle 250 $upper
    label [dict get $p G] right GB\[$bit\]

    if {$top ne "P"} {
        label [list 0 $y] left $top
    }
}

proc ladder_schematic {cell lsb nmos pmos} {
    global records
    set records {}
    ports {iopin P iopin N iopin VSS ipin G[9:0] ipin GB[9:0]}
    lappend records "T {$cell: ten binary rppd segments, LSB $lsb ohm, segment 0 at P.\
A high G with a low GB closes the gate and shorts its segment.} -700 -320 0 0 0.4 0.4 {}"

    label {0 0} up P
    for {set bit 0} {$bit <= 9} {incr bit} {
        set top [expr {$bit ? "s$bit" : "P"}]
        segment $bit [segment_length $bit $lsb] $top [expr {$bit * 300}] $nmos $pmos
    }
    label {0 3000} down N
    sheet
}

# drivers

# one inverter powered from VH, its nmos a stack; x is the gate line
proc inverter {name x y input output} {
    global driver_pmos driver_nmos driver_stack
    set drain_x [expr {$x + 40}]
    set bulk_x [expr {$x + 120}]

    set p [mos pmos M${name}p [expr {$x + 20}] $y 0 {*}$driver_pmos]
    label [dict get $p S] up VH
    wire {*}[dict get $p B] $bulk_x $y
    label [list $bulk_x $y] right VH

    set gates [list $x $y]
    set drain [dict get $p D]
    for {set k 1} {$k <= $driver_stack} {incr k} {
        set n [mos nmos M${name}n$k [expr {$x + 20}] [expr {$y + 20 + 80 * $k}] 0 {*}$driver_nmos]
        lappend gates {*}[dict get $n G]
        wire {*}$drain {*}[dict get $n D]
        wire {*}[dict get $n B] $bulk_x [lindex [dict get $n B] 1]
        if {$k == 1} {
            label [list $drain_x [expr {$y + 50}]] right $output
        } else {
            label [list $drain_x [expr {[lindex $drain 1] + 10}]] right n${name}_[expr {$k - 1}]
        }
        set drain [dict get $n S]
    }
    wire {*}$gates
    label [list $x [expr {$y + 50}]] left $input

    # nmos bulks down to the stack's source
    wire $bulk_x [expr {$y + 100}] $bulk_x [lindex $drain 1] {*}$drain
    label $drain down VSS
}

proc driver_schematic {} {
    global records driver_pmos driver_nmos driver_stack
    set records {}
    ports {iopin VH iopin VSS ipin TRIM[9:0] opin G[9:0] opin GB[9:0]}
    lappend records "T {trim_driver: two inverters a bit on the VH supply, TRIM to GB and GB to G.\
PMOS [join $driver_pmos /] um, NMOS $driver_stack in series of [join $driver_nmos /] um.} -700 -320 0 0 0.4 0.4 {}"

    for {set bit 0} {$bit <= 9} {incr bit} {
        set x [expr {$bit * 650}]
        inverter A$bit $x 0 TRIM\[$bit\] GB\[$bit\]
        inverter B$bit [expr {$x + 300}] 0 GB\[$bit\] G\[$bit\]
    }
    sheet
}

# symbols: a box, and pins as {name direction x y}, bus pins on the left or right
proc symbol {template width height pins notes} {
    global header
    set lines [list $header \
        "v {xschem version=3.4.7 file_version=1.2}" \
        "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=$template\"\n}" \
        "V {}" "S {}" "E {}" \
        "L 4 -$width -$height $width -$height {}" \
        "L 4 $width -$height $width $height {}" \
        "L 4 $width $height -$width $height {}" \
        "L 4 -$width $height -$width -$height {}"]
    set boxes {}
    set texts {}
    foreach {name direction x y} $pins {
        set attributes [expr {[string match {*\[*} $name] ? "bus=true" : ""}]
        if {abs($x) > $width} {
            set edge [expr {$x > 0 ? $width : -$width}]
            set layer [expr {$attributes eq "" ? 4 : 7}]
            lappend lines "L $layer $edge $y $x $y {$attributes}"
            set tx [expr {$x > 0 ? $width - 5 : 5 - $width}]
            lappend texts "T {$name} $tx [expr {$y - 5}] 0 [expr {$x > 0}] 0.2 0.2 {}"
        } else {
            set edge [expr {$y > 0 ? $height : -$height}]
            lappend lines "L 4 $x $edge $x $y {}"
            set ty [expr {$y > 0 ? $height - 17.5 : 2.5 - $height}]
            lappend texts "T {$name} [expr {$x + 5}] $ty 0 0 0.2 0.2 {}"
        }
        lappend boxes "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]\
{name=$name dir=$direction}"
    }
    join [list {*}$lines {*}$boxes {*}$texts \
        "T {@symname} -10 -[expr {$height + 35}] 0 1 0.2 0.2 {}" \
        "T {@name} [expr {$width + 5}] -[expr {$height + 20}] 0 0 0.2 0.2 {}" \
        {*}$notes] \n
}

proc ladder_symbol {lsb} {
    symbol XL1 40 60 {
        P inout 0 -80
        N inout 0 80
        VSS inout 60 0
        G[9:0] in -60 -20
        GB[9:0] in -60 20
    } [list "T {LSB $lsb ohm} 45 45 0 0 0.2 0.2 {layer=13}"]
}

proc driver_symbol {} {
    symbol XD1 60 60 {
        VH inout 0 -80
        VSS inout 0 80
        TRIM[9:0] in -80 0
        G[9:0] out 80 -20
        GB[9:0] out 80 20
    } {}
}

# files

proc write {name text} {
    global folder
    set fh [open [file join $folder $name] w]
    puts $fh $text
    close $fh
}

foreach {cell lsb nmos pmos} $ladders {
    write $cell.sch [ladder_schematic $cell $lsb $nmos $pmos]
    write $cell.sym [ladder_symbol $lsb]
}
write trim_driver.sch [driver_schematic]
write trim_driver.sym [driver_symbol]
