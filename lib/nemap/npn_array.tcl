# npn13G2 diode arrays: 1:8 common-centroid tiles, or one plain device, in a dummy ring

namespace eval nemap::npn_array {
    # kit cell npn13G2 from sg13g2_pr.gds, origin at the emitter
    variable unit_cell npn13G2
    variable outline {-3350 -3330 3350 3780}
    variable pitch_x 6700
    variable pitch_y 7110

    variable max_tiles 16
    variable max_units 48

    # node tracks on Metal3, centred this far above or below the unit's origin
    variable track_y {Q1 -850 Q2 850 Q 850}
    variable track_half 250
    variable trunk_width 1000
    variable trunk_gap 600
    variable trunk_offset 1000
}

proc nemap::npn_array::check {case} {
    variable max_tiles
    variable max_units
    nemap::case::only $case {generator cell pattern tiles units}
    if {![dict exists $case pattern]} {
        error "'pattern' is missing (1to8 or plain)"
    }
    set pattern [dict get $case pattern]
    switch -- $pattern {
        1to8 {
            if {[dict exists $case units]} {
                error "'units' belongs to the plain pattern; a 1to8 array takes 'tiles'"
            }
            set size [nemap::case::size $case tiles $max_tiles]
        }
        plain {
            if {[dict exists $case tiles]} {
                error "'tiles' belongs to the 1to8 pattern; a plain array takes 'units'"
            }
            set size [nemap::case::size $case units $max_units]
        }
        default {
            error "pattern must be 1to8 or plain, not '$pattern'"
        }
    }
    dict create pattern $pattern columns [lindex $size 0] rows [lindex $size 1]
}

# role of the unit at column c and row r of the whole array, ring included
proc nemap::npn_array::role {pattern columns rows c r} {
    if {$c == 0 || $r == 0 || $c == $columns - 1 || $r == $rows - 1} {
        return dummy
    }
    if {$pattern eq "plain"} {
        return Q
    }
    if {($c - 1) % 3 == 1 && ($r - 1) % 3 == 1} {
        return Q1
    }
    return Q2
}

proc nemap::npn_array::describe {params} {
    variable unit_cell
    variable outline
    variable pitch_x
    variable pitch_y
    variable track_y
    variable track_half
    variable trunk_width
    variable trunk_gap
    variable trunk_offset

    set pattern [dict get $params pattern]
    if {$pattern eq "1to8"} {
        set columns [expr {3 * [dict get $params columns] + 2}]
        set rows [expr {3 * [dict get $params rows] + 2}]
        set nets {Q1 Q2}
    } else {
        set columns [expr {[dict get $params columns] + 2}]
        set rows [expr {[dict get $params rows] + 2}]
        set nets {Q}
    }
    set desc [nemap::description [dict get $params cell] [concat $nets VSS]]

    # units, each its own instance
    set count [dict create Q1 0 Q2 0 Q 0 dummy 0]
    set used [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set role [role $pattern $columns $rows $c $r]
            set x [expr {$c * $pitch_x}]
            set y [expr {$r * $pitch_y}]
            dict incr count $role
            set k [dict get $count $role]
            set place [dict create cell $unit_cell x $x y $y outline $outline \
                column $c row $r role $role]
            if {$role eq "dummy"} {
                set pins {VSS VSS VSS VSS}
                set name XD_$k
            } else {
                set pins [list $role $role VSS VSS]
                set name X${role}_$k
                dict set used $r $role 1
            }
            nemap::add_device desc $name npn13G2 $pins {Nx 1} $place
            unit_wiring desc $x $y $role
        }
    }

    # node tracks on Metal3 and one Metal4 trunk a net, right of the array
    set right [expr {($columns - 1) * $pitch_x + [lindex $outline 2]}]
    set trunk_left [expr {$right + $trunk_offset}]
    foreach net $nets {
        set trunk_right [expr {$trunk_left + $trunk_width}]
        set low {}
        set high {}
        for {set r 0} {$r < $rows} {incr r} {
            if {![dict exists $used $r $net]} {
                continue
            }
            set yc [expr {$r * $pitch_y + [dict get $track_y $net]}]
            set y1 [expr {$yc - $track_half}]
            set y2 [expr {$yc + $track_half}]
            nemap::add_shape desc metal3 [expr {$pitch_x + 1000}] $y1 $trunk_right $y2
            via_box desc via3 [expr {$trunk_left + 100}] [expr {$y1 + 100}] \
                [expr {$trunk_right - 100}] [expr {$y2 - 100}]
            if {$low eq "" || $y1 < $low} {set low $y1}
            if {$high eq "" || $y2 > $high} {set high $y2}
        }
        nemap::add_shape desc metal4 $trunk_left $low $trunk_right $high
        nemap::add_label desc $net metal4 $trunk_left $low $trunk_right $high
        set trunk_left [expr {$trunk_right + $trunk_gap}]
    }

    # guard ring, then the emitter columns on Metal2 between its top and bottom
    set desc [nemap::guard_ring::around $desc]
    lassign [dict get $desc ring] ring_left ring_bottom ring_right ring_top width
    set rail_bottom [list $ring_bottom [expr {$ring_bottom + $width}]]
    set rail_top [list [expr {$ring_top - $width}] $ring_top]
    foreach rail [list $rail_bottom $rail_top] {
        lassign $rail y1 y2
        nemap::add_shape desc metal2 $ring_left $y1 $ring_right $y2
        via_box desc via1 [expr {$ring_left + 200}] [expr {$y1 + 200}] \
            [expr {$ring_right - 200}] [expr {$y2 - 200}]
    }
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $pitch_x}]
        nemap::add_shape desc metal2 [expr {$x - 500}] $ring_bottom \
            [expr {$x + 500}] $ring_top
    }
    nemap::add_label desc VSS metal1 $ring_left $ring_bottom $ring_right \
        [expr {$ring_bottom + $width}]
    return $desc
}

# a via with its landing on the metal below and above
proc nemap::npn_array::via_box {descVar via x1 y1 x2 y2} {
    upvar 1 $descVar desc
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach metal [dict get $metals $via] {
        nemap::add_shape desc $metal [expr {$x1 - 50}] [expr {$y1 - 50}] \
            [expr {$x2 + 50}] [expr {$y2 + 50}]
    }
    nemap::add_shape desc $via $x1 $y1 $x2 $y2
}

# base joined to collector by a Metal1 strap right of the device
proc nemap::npn_array::unit_wiring {descVar x y role} {
    variable track_y
    upvar 1 $descVar desc
    substrate_ties desc $x $y
    nemap::add_shape desc metal1 [expr {$x + 1300}] [expr {$y - 1250}] \
        [expr {$x + 1600}] [expr {$y + 1260}]
    nemap::add_shape desc metal1 [expr {$x + 900}] [expr {$y + 1020}] \
        [expr {$x + 1600}] [expr {$y + 1260}]
    nemap::add_shape desc metal1 [expr {$x + 850}] [expr {$y - 1250}] \
        [expr {$x + 1600}] [expr {$y - 1010}]
    if {$role eq "dummy"} {
        # strap to the emitter pad, so the whole unit sits at VSS
        nemap::add_shape desc metal2 [expr {$x + 900}] [expr {$y - 150}] \
            [expr {$x + 1600}] [expr {$y + 150}]
        nemap::add_shape desc via1 [expr {$x + 1350}] [expr {$y - 100}] \
            [expr {$x + 1550}] [expr {$y + 100}]
        return
    }
    # the landing is 0.15 um2, above the Metal2 minimum area (M2.d)
    set yc [expr {$y + [dict get $track_y $role]}]
    nemap::add_shape desc metal2 [expr {$x + 1300}] [expr {$yc - 250}] \
        [expr {$x + 1600}] [expr {$yc + 250}]
    foreach via {via1 via2} {
        nemap::add_shape desc $via [expr {$x + 1350}] [expr {$yc - 100}] \
            [expr {$x + 1550}] [expr {$yc + 100}]
    }
}

# Contacts on the unit's own p+ ring make it a substrate tie beside every device. Two Via1
# cuts at the top and bottom of the ring join it to the emitter column.
proc nemap::npn_array::substrate_ties {descVar x y} {
    upvar 1 $descVar desc
    set sides {
        {-3150 -3130 3150 -2630}
        {-3150 3080 3150 3580}
        {-3150 -3130 -2650 3580}
        {2650 -3130 3150 3580}
    }
    foreach inset {50 150} layer {metal1 psc} {
        foreach side $sides {
            lassign $side x1 y1 x2 y2
            nemap::add_shape desc $layer [expr {$x + $x1 + $inset}] [expr {$y + $y1 + $inset}] \
                [expr {$x + $x2 - $inset}] [expr {$y + $y2 - $inset}]
        }
    }
    foreach yc {-2880 3330} {
        nemap::add_shape desc via1 [expr {$x - 400}] [expr {$y + $yc - 100}] \
            [expr {$x + 400}] [expr {$y + $yc + 100}]
    }
}
