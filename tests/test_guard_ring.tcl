# Guard ring: closed sides, the box it surrounds, and a ring drawn in Magic around a cell

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set root $harness::root
set work [harness::folder guard_ring]

# every side of every layer meets both sides across from its ends
test ring_sides_meet {
    lassign [nemap::guard_ring::shapes 0 0 4000 3000 600 1000] ring shapes
    lassign $ring left bottom right top width
    expect {$left == -1600 && $bottom == -1600 && $right == 5600 && $top == 4600} "ring $ring"
    foreach layer {metal1 psubdiff psc} {
        set sides [lsearch -all -inline -index 0 $shapes $layer]
        expect {[llength $sides] == 4} "$layer has [llength $sides] sides"
        lassign $sides low high west east
        expect {[lindex $low 1] <= [lindex $west 1] && [lindex $low 3] <= [lindex $east 3]} \
            "$layer: the bottom side misses a corner"
        expect {[lindex $high 2] >= [lindex $west 2] && [lindex $high 4] >= [lindex $east 4]} \
            "$layer: the top side misses a corner"
        expect {[lindex $west 2] <= [lindex $low 4] && [lindex $west 4] >= [lindex $high 2]} \
            "$layer: the left side does not reach both ends"
        expect {[lindex $east 2] <= [lindex $low 4] && [lindex $east 4] >= [lindex $high 2]} \
            "$layer: the right side does not reach both ends"
    }
}

# least width
test ring_width_at_limit {
    lassign [nemap::guard_ring::shapes 0 0 1000 1000 600 500] ring shapes
    expect {[lindex $ring 4] == 600} "ring $ring"
    expect {[llength $shapes] == 12} "[llength $shapes] shapes"
}
test ring_width_past_limit {
    expect_error {nemap::guard_ring::shapes 0 0 1000 1000 595 500} "width of at least 600"
}

# the box is the union of every shape, whatever their order
test bbox_either_order {
    set a [nemap::description a {}]
    nemap::add_shape a metal1 -500 -200 100 300
    nemap::add_shape a metal1 0 -700 900 100
    set b [nemap::description b {}]
    nemap::add_shape b metal1 0 -700 900 100
    nemap::add_shape b metal1 -500 -200 100 300
    expect {[nemap::bbox $a] eq {-500 -700 900 300}} "bbox [nemap::bbox $a]"
    expect {[nemap::bbox $b] eq {-500 -700 900 300}} "bbox [nemap::bbox $b]"
}
test bbox_refuses_empty {
    expect_error {nemap::bbox [nemap::description empty {}]} "is empty"
}

# a ring drawn in Magic around a cell that holds one kit npn13G2
test draw_around_cell {
    set script [file join $work around.tcl]
    set gds [file join $work ring_around.gds]
    set fh [open $script w]
    puts $fh [string map [list @LIB@ [file join $root lib] @GDS@ $gds] {
        if {[catch {
            lappend auto_path @LIB@
            package require nemap
            nemap::draw::read_kit_cells [nemap::kit_paths]
            load ring_around -silent
            box values 0 0 0 0
            getcell npn13G2 child 0 0 parent 0um 0um
            nemap::guard_ring::draw_around ring_around
            nemap::draw::write_gds ring_around @GDS@
        } message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }]
    close $fh
    set paths [nemap::kit_paths]
    exec magic -dnull -noconsole -rcfile [dict get $paths magicrc] $script \
        < /dev/null > [file join $work magic.log] 2>@1
    set top [dict get [nemap::gds::read $gds] structures ring_around]
    set xs {}
    set ys {}
    foreach shape [dict get $top boundaries] {
        if {[dict get $shape layer] != 1 || [dict get $shape datatype] != 0} {
            continue
        }
        foreach {x y} [dict get $shape xy] {
            lappend xs $x
            lappend ys $y
            # Magic's box of the kit cell lies 70 nm inside its GDS outline, so the
            # ring keeps at least 900 nm of the 1000 nm margin from that outline
            expect {!($x > -4250 && $x < 4250 && $y > -4230 && $y < 4680)} "active at $x $y"
        }
    }
    expect {[llength $xs] > 0} "the ring has no active"
    set outer [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    lassign $outer x1 y1 x2 y2
    expect {$x1 <= -3350 - 1000 - 600 + 100 && $x2 >= 3350 + 1000 + 600 - 100} "ring spans $outer"
    expect {$y1 <= -3330 - 1000 - 600 + 100 && $y2 >= 3780 + 1000 + 600 - 100} "ring spans $outer"
}

summary
