# Writes the trim ladders' schematics and symbols: tclsh xschem/trim_ladder.tcl ?folder?

set folder [file dirname [file normalize [info script]]]
if {$argc > 0} {
    set folder [lindex $argv 0]
}
set header "# Written by xschem/trim_ladder.tcl; do not edit."

# cell name, LSB in ohm, gate nmos and pmos as {w l fingers}
set ladders {
    trim_ladder_r2 182.3 {40 0.45 4} {20 0.3 2}
    trim_ladder_r4 195.5 {40 0.45 4} {60 0.3 6}
}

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
    hvnmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pmos {S {20 -30} G {-20 0} D {20 30} B {20 0}}
    rppd {P {0 -30} M {0 30}}
}
array set symbols {
    hvnmos sg13g2_pr/sg13_hv_nmos.sym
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
    set model [expr {$kind eq "hvnmos" ? "sg13_hv_nmos" : "sg13_lv_$kind"}]
    place $kind $x $y $rotation \
        "name=$name w=${w}u l=${l}u ng=$fingers m=1 model=$model spiceprefix=X"
}

# one rppd segment bridged by a transmission gate, with the inverter for its
# pmos gate; y is the segment's node-side end, bottom names its far node
proc segment {bit length bottom y nmos pmos} {
    set gate tb$bit
    set middle [expr {$y + 150}]
    set upper [expr {$y + 50}]
    set lower [expr {$y + 250}]

    # resistor on the chain at x = 0
    set r [place rppd 0 $middle 0 \
        "name=R$bit w=1u l=${length}u model=rppd body=VSS spiceprefix=X b=0 m=1"]
    wire 0 $y {*}[dict get $r P]
    wire {*}[dict get $r M] 0 [expr {$y + 300}]

    # thick-oxide nmos on the left, gate TRIM[bit]; a thin-oxide gate at VDD would
    # leak tens of nA into the ladder at fast_hot
    set n [mos hvnmos MN$bit -300 $middle 0 {*}$nmos]
    wire {*}[dict get $n D] -280 $upper 0 $upper
    wire {*}[dict get $n S] -280 $lower 0 $lower
    wire {*}[dict get $n B] -240 $middle -240 [expr {$y + 200}]
    label [list -240 [expr {$y + 200}]] down VSS
    label [dict get $n G] left TRIM\[$bit\]

    # pmos on the right, turned over so that its drain faces the node side;
    # its bulk is that node, the segment's own n-well
    set p [mos pmos MP$bit 300 $middle 2 {*}$pmos]
    wire {*}[dict get $p D] 280 $upper 0 $upper
    wire {*}[dict get $p S] 280 $lower 0 $lower
    wire {*}[dict get $p B] 250 $middle 250 $upper
    label [dict get $p G] right $gate

    # inverter
    set ip [mos pmos MI${bit}p 800 [expr {$y + 80}] 0 0.3 0.13]
    set in [mos nmos MI${bit}n 800 [expr {$y + 220}] 0 0.15 0.13]
    wire {*}[dict get $ip G] {*}[dict get $in G]
    wire {*}[dict get $ip D] {*}[dict get $in D]
    label [list 780 $middle] left TRIM\[$bit\]
    label [list 820 $middle] right $gate
    label [dict get $ip S] up VDD
    wire {*}[dict get $ip B] 850 [expr {$y + 80}] 850 [expr {$y + 40}] 820 [expr {$y + 40}]
    label [dict get $in S] down VSS
    wire {*}[dict get $in B] 850 [expr {$y + 220}] 850 [expr {$y + 260}] 820 [expr {$y + 260}]

    if {$bottom ne "N"} {
        label [list 0 [expr {$y + 300}]] left $bottom
    }
}

proc schematic {cell lsb nmos pmos} {
    global records header
    set records {}

    # ports
    set y -200
    foreach {type net} {iopin P iopin N iopin VDD iopin VSS ipin TRIM[9:0]} {
        lappend records "C {$type.sym} -700 $y 0 0 {name=p[llength $records] lab=$net}"
        incr y 40
    }
    lappend records "T {$cell: ten binary rppd segments, LSB $lsb ohm.\
A high bit closes its gate and shorts its segment.} -700 -320 0 0 0.4 0.4 {}"

    # segment 9 at P, segment 0 at N
    label {0 0} up P
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set bottom [expr {$bit ? "s[expr {10 - $bit}]" : "N"}]
        segment $bit [segment_length $bit $lsb] $bottom [expr {(9 - $bit) * 300}] $nmos $pmos
    }
    label {0 3000} down N

    return [join [list $header \
        "v {xschem version=3.4.7 file_version=1.2}" \
        "G {}" "K {}" "V {}" "S {}" "E {}" {*}$records] \n]
}

proc symbol {cell lsb} {
    global header
    join [list $header \
        "v {xschem version=3.4.7 file_version=1.2}" \
        "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=XL1\"\n}" \
        "V {}" "S {}" "E {}" \
        "L 4 -40 -60 40 -60 {}" \
        "L 4 40 -60 40 60 {}" \
        "L 4 40 60 -40 60 {}" \
        "L 4 -40 60 -40 -60 {}" \
        "L 4 0 -80 0 -60 {}" \
        "L 4 0 60 0 80 {}" \
        "L 4 40 -30 60 -30 {}" \
        "L 4 40 30 60 30 {}" \
        "L 4 -60 0 -40 0 {bus=true}" \
        "B 5 -2.5 -82.5 2.5 -77.5 {name=P dir=inout}" \
        "B 5 -2.5 77.5 2.5 82.5 {name=N dir=inout}" \
        "B 5 57.5 -32.5 62.5 -27.5 {name=VDD dir=inout}" \
        "B 5 57.5 27.5 62.5 32.5 {name=VSS dir=inout}" \
        "B 5 -62.5 -2.5 -57.5 2.5 {name=TRIM\[9:0\] dir=in}" \
        "T {P} 5 -57.5 0 0 0.2 0.2 {}" \
        "T {N} 5 42.5 0 0 0.2 0.2 {}" \
        "T {VDD} 35 -35 0 1 0.2 0.2 {}" \
        "T {VSS} 35 25 0 1 0.2 0.2 {}" \
        "T {TRIM\[9:0\]} -35 -5 0 0 0.2 0.2 {}" \
        "T {@symname} -35 -95 0 0 0.2 0.2 {}" \
        "T {@name} 45 -80 0 0 0.2 0.2 {}" \
        "T {LSB $lsb ohm} 45 45 0 0 0.2 0.2 {layer=13}"] \n
}

foreach {cell lsb nmos pmos} $ladders {
    foreach {suffix text} [list sch [schematic $cell $lsb $nmos $pmos] sym [symbol $cell $lsb]] {
        set fh [open [file join $folder $cell.$suffix] w]
        puts $fh $text
        close $fh
    }
}
