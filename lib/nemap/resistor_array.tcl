# Resistor arrays: rppd or rsil segments in one row, each group a series string, end dummies, ptap ring

namespace eval nemap::resistor_array {
    # Neighbouring rppd bodies are legal 0.18 to 0.36 um apart, where their
    # SalBlock, pSD and EXTBlock merge, or from 0.82 um up, where each keeps
    # its own. Nothing else depends on the choice, and the spacing fault
    # must cut into the rule that guards the style in use.
    variable markers merged
    variable spacing {merged 300 separate 820}

    # rppd next to rsil: pSD to rsil poly (Rsil.d) and EXTBlock to pSD (EXTB.c)
    variable device_gap 1000

    # Magic's sg13g2 device procedures, in nm: contact centre beyond the body,
    # poly beyond the body, outline half-width beyond the body and outline
    # beyond the poly ends (pSD for rppd, EXTBlock for rsil)
    variable kit {
        rppd {procedure sg13g2::rppd head 280 poly 430 side 200 end 180
              min_width 500 min_length 500 extblock 1}
        rsil {procedure sg13g2::rsil head 200 poly 350 side 180 end 180
              min_width 500 min_length 500 extblock 0}
    }

    # EXTBlock reaches this far beyond an rppd's poly (Rppd.d)
    variable extblock_margin 180
    variable extblock_layer {111 0}

    # head pad that the kit procedure draws, half-sizes
    variable pad_half_x_inset 20
    variable pad_half_y 80

    # straps
    variable stub_half 150
    variable via_half 100
    variable landing_half 145
    variable track_width 300
    variable track_space 300
    variable first_track 530
    variable tie_height 300

    variable max_segments 400
    variable max_dummies 8
}

proc nemap::resistor_array::check {case} {
    variable kit
    variable max_segments
    variable max_dummies
    nemap::case::only $case {generator cell device width length groups segments order dummies series}
    foreach key {device width length groups segments order} {
        if {![dict exists $case $key]} {
            error "'$key' is missing"
        }
    }

    set groups [dict get $case groups]
    foreach group $groups {
        if {![regexp {^[A-Z]$} $group]} {
            error "a group is named by one capital letter, not '$group'"
        }
    }
    if {[llength [lsort -unique $groups]] != [llength $groups]} {
        error "'groups' names a group twice: '$groups'"
    }

    # one value for every group, or one for each
    set sizes [dict create]
    foreach key {device width length segments} {
        set values [dict get $case $key]
        if {[llength $values] == 1} {
            set values [lrepeat [llength $groups] [lindex $values 0]]
        }
        if {[llength $values] != [llength $groups]} {
            error "'$key' needs one value, or one for each of the [llength $groups] groups, not '[dict get $case $key]'"
        }
        dict set sizes $key $values
    }

    set units [dict create]
    foreach group $groups device [dict get $sizes device] width [dict get $sizes width] \
            length [dict get $sizes length] count [dict get $sizes segments] {
        if {![dict exists $kit $device]} {
            error "device must be rppd or rsil, not '$device'"
        }
        if {![regexp {^[0-9]+$} $count] || [scan $count %d] < 1 || [scan $count %d] > $max_segments} {
            error "group $group needs 1 to $max_segments segments, not '$count'"
        }
        set w [micrometres width $width]
        set l [micrometres length $length]
        set limits [dict get $kit $device]
        foreach {name value text} [list width $w $width length $l $length] {
            set least [dict get $limits min_$name]
            if {$value < $least} {
                error "$name $text um of $device is below the kit's minimum of [nemap::um_plain $least] um"
            }
            # the body is centred on a grid point
            if {$value % 10} {
                error "$name $text um must be a whole number of 10 nm, so that its half lies on the 5 nm grid"
            }
        }
        dict set units $group [dict create device $device width $w length $l count [scan $count %d]]
    }

    set order [order_list [dict get $case order] $units]

    set dummies {1 1}
    if {[dict exists $case dummies]} {
        set dummies [dict get $case dummies]
    }
    if {[llength $dummies] != 2} {
        error "'dummies' needs two whole numbers, the left end's and the right end's, not '$dummies'"
    }
    foreach n $dummies {
        if {![regexp {^[0-9]+$} $n] || [scan $n %d] > $max_dummies} {
            error "'dummies' must be two whole numbers from 0 to $max_dummies, not '$dummies'"
        }
    }

    # strings: each word of 'series' joins its groups in turn, every other group stands alone
    set chains {}
    set joined {}
    if {[dict exists $case series]} {
        foreach word [dict get $case series] {
            if {![regexp {^[A-Z]{2,}$} $word]} {
                error "each word of 'series' names two or more groups by their letters, not '$word'"
            }
            set chain [split $word ""]
            foreach group $chain {
                if {![dict exists $units $group]} {
                    error "'series' names group '$group', which 'groups' does not hold"
                }
                if {$group in $joined} {
                    error "'series' names group '$group' twice"
                }
                lappend joined $group
            }
            lappend chains $chain
        }
    }
    set strings {}
    foreach group $groups {
        if {$group ni $joined} {
            lappend strings [list $group]
            continue
        }
        foreach chain $chains {
            if {[lindex $chain 0] eq $group} {
                lappend strings $chain
            }
        }
    }

    dict create groups $groups units $units order $order strings $strings \
        dummies [list [scan [lindex $dummies 0] %d] [scan [lindex $dummies 1] %d]]
}

# a size in um, as written, to whole nm
proc nemap::resistor_array::micrometres {name text} {
    if {![regexp {^[0-9]+(\.[0-9]+)?$} $text]} {
        error "$name must be a size in um, not '$text'"
    }
    set nm [expr {[scan $text %f] * 1000.0}]
    set whole [expr {round($nm)}]
    if {abs($nm - $whole) > 1e-6} {
        error "$name $text um is not a whole number of nm"
    }
    return $whole
}

# The order as written (a word may be preceded by a count, as in 8*ABBA),
# repeated as often as the counts need
proc nemap::resistor_array::order_list {words units} {
    set letters {}
    foreach word $words {
        if {![regexp {^(?:([1-9][0-9]*)\*)?([A-Z]+)$} $word -> times pattern]} {
            error "'order' must be words of capital letters naming groups, each with an optional count as in 8*ABBA, not '$word'"
        }
        if {$times eq ""} {
            set times 1
        }
        for {set n 0} {$n < $times} {incr n} {
            lappend letters {*}[split $pattern ""]
        }
    }
    if {[llength $letters] == 0} {
        error "'order' names no segment"
    }
    set seen [dict create]
    foreach letter $letters {
        if {![dict exists $units $letter]} {
            error "'order' names group '$letter', which 'groups' does not hold"
        }
        dict incr seen $letter
    }
    set total 0
    dict for {group unit} $units {
        incr total [dict get $unit count]
    }
    if {$total % [llength $letters]} {
        error "'order' has [llength $letters] segments, which does not divide the $total that the groups hold"
    }
    set repeat [expr {$total / [llength $letters]}]
    dict for {group unit} $units {
        set drawn [expr {[dict exists $seen $group] ? [dict get $seen $group] * $repeat : 0}]
        if {$drawn != [dict get $unit count]} {
            error "'order' gives group $group $drawn segments, and 'segments' gives it [dict get $unit count]"
        }
    }
    set out {}
    for {set n 0} {$n < $repeat} {incr n} {
        lappend out {*}$letters
    }
    return $out
}

proc nemap::resistor_array::opposite {side} {
    expr {$side eq "top" ? "bottom" : "top"}
}

# y of a segment's head contact, centred on the row at y = 0
proc nemap::resistor_array::head_y {segment side} {
    variable kit
    set y [expr {[dict get $segment length] / 2 + [dict get $kit [dict get $segment device] head]}]
    expr {$side eq "top" ? $y : -$y}
}

# The nets at each group's ends: a string's first group starts on G1, its last
# ends on G2, and two joined groups meet on their joint (AC for series AC).
proc nemap::resistor_array::ends {strings} {
    set ends [dict create]
    foreach chain $strings {
        foreach group $chain before [concat {{}} [lrange $chain 0 end-1]] \
                after [concat [lrange $chain 1 end] {{}}] {
            set from [expr {$before eq "" ? "${group}1" : "$before$group"}]
            set to [expr {$after eq "" ? "${group}2" : "$group$after"}]
            dict set ends $group [list $from $to]
        }
    }
    return $ends
}

proc nemap::resistor_array::describe {params} {
    variable kit
    variable markers
    variable spacing
    variable device_gap

    set units [dict get $params units]
    set order [dict get $params order]
    lassign [dict get $params dummies] left_dummies right_dummies

    # the row: dummies copy the segment beside them
    set row {}
    for {set n 0} {$n < $left_dummies} {incr n} {
        lappend row dummy
    }
    lappend row {*}$order
    for {set n 0} {$n < $right_dummies} {incr n} {
        lappend row dummy
    }
    set first [dict get $units [lindex $order 0]]
    set last [dict get $units [lindex $order end]]
    set segments {}
    set x 0
    set previous {}
    foreach role $row index [lsearch -all $row *] {
        if {$role ne "dummy"} {
            set unit [dict get $units $role]
        } elseif {$index < $left_dummies} {
            set unit $first
        } else {
            set unit $last
        }
        if {$previous ne ""} {
            set gap [expr {[dict get $previous device] eq [dict get $unit device]
                ? [dict get $spacing $markers] : $device_gap}]
            incr x [expr {[dict get $previous width] / 2 + $gap + [dict get $unit width] / 2}]
        }
        lappend segments [dict merge $unit [dict create role $role x $x]]
        set previous $unit
    }

    # ports: each string's ends, with its joints between
    set ends [ends [dict get $params strings]]
    set ports {}
    foreach chain [dict get $params strings] {
        foreach group $chain {
            lappend ports [lindex [dict get $ends $group] 0]
        }
        lappend ports [lindex [dict get $ends [lindex $chain end]] 1]
    }
    lappend ports VSS
    set desc [nemap::description [dict get $params cell] $ports]

    # Each string runs through its groups' segments in row order, head to head
    # on alternate sides, from the bottom head of its first segment.
    set roles [lmap segment $segments {dict get $segment role}]
    set nets [dict create]
    set links {}
    set pins {}
    foreach chain [dict get $params strings] {
        set side bottom
        set start [lsearch -exact $roles [lindex $chain 0]]
        lappend pins [list [lindex [dict get $ends [lindex $chain 0]] 0] $start $side]
        foreach group $chain next [concat [lrange $chain 1 end] {{}}] {
            lassign [dict get $ends $group] node end
            set members [lsearch -all -exact $roles $group]
            set k 0
            foreach a [lrange $members 0 end-1] b [lrange $members 1 end] {
                set inner ${group}_[incr k]
                dict set nets $a [list $node $inner]
                set node $inner
                set side [opposite $side]
                lappend links [list $node $a $b $side]
            }
            dict set nets [lindex $members end] [list $node $end]
            set side [opposite $side]
            if {$next eq ""} {
                lappend pins [list $end [lindex $members end] $side]
            } else {
                lappend links [list $end [lindex $members end] [lsearch -exact $roles $next] $side]
            }
        }
    }

    # segments, each its own instance
    set dummy_count 0
    foreach segment $segments index [lsearch -all $segments *] {
        set device [dict get $segment device]
        set w [dict get $segment width]
        set l [dict get $segment length]
        set limits [dict get $kit $device]
        set half_x [expr {$w / 2 + [dict get $limits side]}]
        set half_y [expr {$l / 2 + [dict get $limits poly] + [dict get $limits end]}]
        set place [dict create gencell [list [dict get $limits procedure] \
            [list w [nemap::um_plain $w] l [nemap::um_plain $l] guard 0 vias 0 bar 0 doports 0]] \
            x [dict get $segment x] y 0 outline [list -$half_x -$half_y $half_x $half_y] \
            column $index row 0 role [dict get $segment role] gds_boxes [extblock $device $w $l]]
        set role [dict get $segment role]
        if {$role eq "dummy"} {
            set name XD_[incr dummy_count]
            set terminals {VSS VSS VSS}
        } else {
            set name XR${role}_[incr counted($role)]
            set terminals [concat [dict get $nets $index] VSS]
        }
        nemap::add_device desc $name $device $terminals \
            [dict create w [nemap::um_plain $w]u l [nemap::um_plain $l]u b 0] $place
    }

    set desc [straps $desc $segments $links $pins]

    # ring, then the dummies tied to it at both heads
    set desc [nemap::guard_ring::around $desc]
    lassign [dict get $desc ring] ring_left ring_bottom ring_right ring_top width
    tie_dummies desc $segments $left_dummies $right_dummies $ring_left $ring_right $width
    nemap::add_label desc VSS metal1 $ring_left $ring_bottom $ring_right \
        [expr {$ring_bottom + $width}]

    return $desc
}

# EXTBlock over an rppd, in the device's own structure, which Magic leaves out.
# Magic reads a GDS body as rppd only where EXTBlock covers it.
proc nemap::resistor_array::extblock {device w l} {
    variable kit
    variable extblock_margin
    variable extblock_layer
    set limits [dict get $kit $device]
    if {![dict get $limits extblock]} {
        return {}
    }
    set half_x [expr {$w / 2 + $extblock_margin}]
    set half_y [expr {$l / 2 + [dict get $limits poly] + $extblock_margin}]
    list [list {*}$extblock_layer -$half_x -$half_y $half_x $half_y]
}

# Straps: every link runs from both heads on Metal1 stubs to a Metal2 track,
# adjacent segments too, so that each segment of every group carries the same
# strap. Each pin has a full-width Metal2 track of its own, outside the links.
proc nemap::resistor_array::straps {desc segments links pins} {
    variable track_width

    set left [expr {[dict get [lindex $segments 0] x] - [dict get [lindex $segments 0] width] / 2}]
    set right [expr {[dict get [lindex $segments end] x] + [dict get [lindex $segments end] width] / 2}]
    set half [expr {$track_width / 2}]

    # tracks begin beyond the farthest head
    set reach 0
    foreach segment $segments {
        set reach [expr {max($reach, [head_y $segment top])}]
    }

    set busy [dict create top {} bottom {}]
    foreach link $links {
        lassign $link net a b side
        set sa [lindex $segments $a]
        set sb [lindex $segments $b]
        set xa [dict get $sa x]
        set xb [dict get $sb x]
        set yt [track_y $reach $side [free_track busy $side $xa $xb]]
        stub desc $sa $side $yt
        stub desc $sb $side $yt
        set box [list [expr {min($xa, $xb) - $half}] [expr {$yt - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {$yt + $half}]]
        nemap::add_shape desc metal2 {*}$box
        # joints of a series string are ports, a group's inner nodes are not
        if {![string match *_* $net]} {
            nemap::add_label desc $net metal2 {*}$box
        }
    }

    set used [dict create top [llength [dict get $busy top]] bottom [llength [dict get $busy bottom]]]
    foreach pin $pins {
        lassign $pin net index side
        set yt [track_y $reach $side [dict get $used $side]]
        dict incr used $side
        stub desc [lindex $segments $index] $side $yt
        nemap::add_shape desc metal2 $left [expr {$yt - $half}] $right [expr {$yt + $half}]
        nemap::add_label desc $net metal2 $left [expr {$yt - $half}] $right [expr {$yt + $half}]
    }
    return $desc
}

proc nemap::resistor_array::track_y {reach side track} {
    variable first_track
    variable track_width
    variable track_space
    set y [expr {$reach + $first_track + $track * ($track_width + $track_space)}]
    expr {$side eq "top" ? $y : -$y}
}

# first track of a side with room for a link between two segment centres
proc nemap::resistor_array::free_track {busyVar side xa xb} {
    variable track_width
    variable track_space
    upvar 1 $busyVar busy
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set clearance [expr {$track_width + $track_space}]
    set tracks [dict get $busy $side]
    foreach ends $tracks index [lsearch -all $tracks *] {
        set clear 1
        foreach {u1 u2} $ends {
            if {$x1 < $u2 + $clearance && $u1 < $x2 + $clearance} {
                set clear 0
                break
            }
        }
        if {$clear} {
            lset tracks $index [concat $ends $x1 $x2]
            dict set busy $side $tracks
            return $index
        }
    }
    lappend tracks [list $x1 $x2]
    dict set busy $side $tracks
    return [expr {[llength $tracks] - 1}]
}

# Metal1 from a head out to a track, and a Via1 with its landings there
proc nemap::resistor_array::stub {descVar segment side yt} {
    variable stub_half
    variable via_half
    variable landing_half
    variable pad_half_y
    upvar 1 $descVar desc
    set x [dict get $segment x]
    set yh [head_y $segment $side]
    if {$side eq "top"} {
        set y1 [expr {$yh - $pad_half_y}]
        set y2 [expr {$yt + $landing_half}]
    } else {
        set y1 [expr {$yt - $landing_half}]
        set y2 [expr {$yh + $pad_half_y}]
    }
    nemap::add_shape desc metal1 [expr {$x - $stub_half}] $y1 [expr {$x + $stub_half}] $y2
    nemap::add_shape desc metal2 [expr {$x - $landing_half}] [expr {$yt - $landing_half}] \
        [expr {$x + $landing_half}] [expr {$yt + $landing_half}]
    nemap::add_shape desc via1 [expr {$x - $via_half}] [expr {$yt - $via_half}] \
        [expr {$x + $via_half}] [expr {$yt + $via_half}]
}

# Dummies at each end: one Metal1 bar a head, from the innermost dummy to the ring
proc nemap::resistor_array::tie_dummies {descVar segments left_count right_count ring_left ring_right width} {
    variable pad_half_x_inset
    variable pad_half_y
    variable tie_height
    upvar 1 $descVar desc
    set ends {}
    if {$left_count > 0} {
        set inner [lindex $segments [expr {$left_count - 1}]]
        lappend ends [list [expr {$ring_left + $width / 2}] \
            [expr {[dict get $inner x] + [dict get $inner width] / 2 - $pad_half_x_inset}] $inner]
    }
    if {$right_count > 0} {
        set inner [lindex $segments end-[expr {$right_count - 1}]]
        lappend ends [list [expr {[dict get $inner x] - [dict get $inner width] / 2 + $pad_half_x_inset}] \
            [expr {$ring_right - $width / 2}] $inner]
    }
    foreach end $ends {
        lassign $end x1 x2 inner
        foreach side {top bottom} {
            set y [head_y $inner $side]
            if {$side eq "top"} {
                nemap::add_shape desc metal1 $x1 [expr {$y - $pad_half_y}] $x2 [expr {$y - $pad_half_y + $tie_height}]
            } else {
                nemap::add_shape desc metal1 $x1 [expr {$y + $pad_half_y - $tie_height}] $x2 [expr {$y + $pad_half_y}]
            }
        }
    }
}
