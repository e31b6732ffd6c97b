# Layout check of a built cell: closed guard rings and coinciding centroids.
# Magic flattens and extracts the GDS (magic_check.tcl); the procs here read
# what it wrote, so they also run in plain tclsh.

namespace eval nemap::layout_check {
    # one step of the kit's grid
    variable grid_nm 5

    # Tap contacts along a ring may be at most this far apart, edge to edge. The
    # rows that Magic writes leave at most 0.385 um (at a corner of
    # npn_1to8_1x1's ring), and one missing cut leaves at least 0.52 um.
    variable contact_gap_nm 450

    # tap diffusion of each kind of ring, as Magic's "tech layers" names it
    variable tap_patterns {
        p {*psubdiff *ptapdiff *hvpsubdiff *hvptapdiff}
        n {*nsubdiff *ntapdiff *hvnsubdiff *hvntapdiff}
    }
}

proc nemap::layout_check::fail {message} {
    error "layout check: $message"
}

# the structure names of a complete GDS file
proc nemap::layout_check::gds_structures {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "GDS file $path is missing"
    }
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    if {[string length $data] < 4} {
        fail "$path is not a GDS file"
    }
    if {[catch {nemap::gds::records $data $path} records]} {
        fail $records
    }
    if {[lindex $records 0] ne "HEADER"} {
        fail "$path does not start with a GDS header"
    }
    set names {}
    foreach {name datatype body} $records {
        if {$name eq "STRNAME"} {
            lappend names [string trimright $body \0]
        }
    }
    return $names
}

# .mag file of the flattened cell: rectangles by layer, in Magic's units
proc nemap::layout_check::read_mag {path} {
    if {![file isfile $path]} {
        fail "Magic wrote no flattened cell ($path)"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    set rects [dict create]
    set triangles [dict create]
    set labels 0
    set section ""
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        # the bulk of the file, read first
        if {[scan $line {rect %d %d %d %d%n} x1 y1 x2 y2 length] == 5
                && $length == [string length $line] && $section ni {"" labels properties}} {
            dict lappend rects $section [list $x1 $y1 $x2 $y2]
            continue
        }
        if {$line eq ""} {
            continue
        }
        if {$ended} {
            fail "$path line $number follows << end >>"
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set section $name
            if {$name eq "end"} {
                set ended 1
            }
            continue
        }
        set word [lindex [split $line] 0]
        switch -- $section {
            "" {
                if {$word ni {magic tech magscale timestamp}} {
                    fail "$path line $number: cannot parse '$line'"
                }
            }
            labels {
                switch -- $word {
                    rlabel - flabel {
                        # the kit cell's annotations sit on the comment layer
                        if {[lindex $line 1] ne "comment"} {
                            incr labels
                        }
                    }
                    port {}
                    default {
                        fail "$path line $number: cannot parse '$line'"
                    }
                }
            }
            properties {
                if {$word ne "string"} {
                    fail "$path line $number: cannot parse '$line'"
                }
            }
            default {
                if {![regexp {^tri (-?\d+) (-?\d+) (-?\d+) (-?\d+) [ns][ew]$} \
                        $line -> x1 y1 x2 y2]} {
                    fail "$path line $number: cannot parse '$line'"
                }
                dict lappend triangles $section [list $x1 $y1 $x2 $y2]
            }
        }
    }
    if {!$ended} {
        fail "$path is cut off before << end >>"
    }
    dict create rects $rects triangles $triangles labels $labels
}

# .ext file of the flattened cell: devices, ports and the unit
proc nemap::layout_check::read_ext {path} {
    if {![file isfile $path]} {
        fail "Magic wrote no extraction ($path)"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    set devices {}
    set ports [dict create]
    set nm_per_unit ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            fail "$path line $number: cannot parse '$line'"
        }
        switch -- [lindex $line 0] {
            timestamp - version - tech - style - resistclasses - parameters -
            node - attr - equiv - cap - substrate - merge - killnode - subcap {}
            scale {
                # lambda in centimicrons
                set lscale [lindex $line 3]
                if {![string is double -strict $lscale] || $lscale <= 0} {
                    fail "$path line $number: cannot parse '$line'"
                }
                set nm_per_unit [expr {$lscale * 10.0}]
            }
            port {
                lassign $line - name - x1 y1 x2 y2
                if {[llength $line] != 8 || ![string is integer -strict $x1]
                        || ![string is integer -strict $y2]} {
                    fail "$path line $number: cannot parse '$line'"
                }
                dict set ports $name [list $x1 $y1 $x2 $y2]
            }
            device {
                lappend devices [parse_device $line "$path line $number"]
            }
            default {
                fail "$path line $number: cannot parse '$line'"
            }
        }
    }
    if {$nm_per_unit eq ""} {
        fail "$path has no scale line"
    }
    dict create devices $devices ports $ports nm_per_unit $nm_per_unit
}

# device CLASS MODEL x1 y1 x2 y2 PARAMS... "SUBSTRATE" "TERMINAL" LENGTH ATTRS ...
proc nemap::layout_check::parse_device {line where} {
    set words $line
    if {[llength $words] < 8} {
        fail "$where: cannot parse '$line'"
    }
    lassign $words - class model x1 y1 x2 y2
    foreach v [list $x1 $y1 $x2 $y2] {
        if {![string is integer -strict $v]} {
            fail "$where: cannot parse '$line'"
        }
    }
    set rest [lrange $words 7 end]
    set params {}
    while {[llength $rest] > 0 && [regexp {^[A-Za-z][A-Za-z0-9_]*=\S+$} [lindex $rest 0]]} {
        lappend params [lindex $rest 0]
        set rest [lrange $rest 1 end]
    }
    if {[llength $rest] < 4 || ([llength $rest] - 1) % 3} {
        fail "$where: cannot parse the terminals of '$line'"
    }
    set substrate [lindex $rest 0]
    set terminals {}
    foreach {net length attrs} [lrange $rest 1 end] {
        lappend terminals $net
    }
    dict create class $class model $model x $x1 y $y1 params $params \
        substrate $substrate terminals $terminals
}

# Magic names a net that carries no label a_X_Y#
proc nemap::layout_check::unlabelled {net} {
    string match *# $net
}

# --- geometry: a region as sorted runs in horizontal bands

proc nemap::layout_check::band_edges {args} {
    set ys {}
    foreach rects $args {
        foreach rect $rects {
            lappend ys [lindex $rect 1] [lindex $rect 3]
        }
    }
    lsort -integer -unique $ys
}

# union of rectangles: band index -> {x1 x2 x1 x2 ...}, sorted and merged
proc nemap::layout_check::runs {rects ys} {
    set index [dict create]
    set i 0
    foreach y $ys {
        dict set index $y $i
        incr i
    }
    array set band {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            continue
        }
        set last [dict get $index $y2]
        for {set b [dict get $index $y1]} {$b < $last} {incr b} {
            lappend band($b) $x1 $x2
        }
    }
    set out [dict create]
    foreach b [lsort -integer [array names band]] {
        set merged {}
        set open ""
        foreach {x1 x2} [lsort -integer -stride 2 -index 0 $band($b)] {
            if {$open eq ""} {
                set open $x1
                set close $x2
            } elseif {$x1 <= $close} {
                if {$x2 > $close} {
                    set close $x2
                }
            } else {
                lappend merged $open $close
                set open $x1
                set close $x2
            }
        }
        lappend merged $open $close
        dict set out $b $merged
    }
    return $out
}

proc nemap::layout_check::intersect {a b} {
    set out [dict create]
    dict for {band left} $a {
        if {![dict exists $b $band]} {
            continue
        }
        set right [dict get $b $band]
        set i 0
        set j 0
        set pieces {}
        while {$i < [llength $left] && $j < [llength $right]} {
            set a1 [lindex $left $i]
            set a2 [lindex $left [expr {$i + 1}]]
            set b1 [lindex $right $j]
            set b2 [lindex $right [expr {$j + 1}]]
            set x1 [expr {max($a1, $b1)}]
            set x2 [expr {min($a2, $b2)}]
            if {$x2 > $x1} {
                lappend pieces $x1 $x2
            }
            if {$a2 < $b2} {
                incr i 2
            } else {
                incr j 2
            }
        }
        if {[llength $pieces]} {
            dict set out $band $pieces
        }
    }
    return $out
}

proc nemap::layout_check::root {parentVar node} {
    upvar 1 $parentVar parent
    while {$parent($node) ne $node} {
        set parent($node) $parent($parent($node))
        set node $parent($node)
    }
    return $node
}

# Connected pieces of a region, joined where runs of neighbouring bands share an
# edge of some length (a corner alone does not join). With V runs and E such
# joints, a piece holds E - V + 1 holes. Runs are numbered band by band; the
# result is the pieces, the piece of each run and the number of each band's
# first run.
proc nemap::layout_check::pieces {runs ys} {
    set first [dict create]
    set band_of {}
    set low {}
    set high {}
    set id 0
    dict for {band list} $runs {
        dict set first $band $id
        foreach {x1 x2} $list {
            lappend band_of $band
            lappend low $x1
            lappend high $x2
            incr id
        }
    }
    set total $id
    set parent {}
    for {set id 0} {$id < $total} {incr id} {
        lappend parent $id
    }

    set joints {}
    dict for {band list} $runs {
        set next [expr {$band + 1}]
        if {![dict exists $runs $next]} {
            continue
        }
        set upper [dict get $runs $next]
        set base [dict get $first $band]
        set upper_base [dict get $first $next]
        set i 0
        set j 0
        set size [llength $list]
        set upper_size [llength $upper]
        while {$i < $size && $j < $upper_size} {
            set a1 [lindex $list $i]
            set a2 [lindex $list [expr {$i + 1}]]
            set b1 [lindex $upper $j]
            set b2 [lindex $upper [expr {$j + 1}]]
            if {min($a2, $b2) > max($a1, $b1)} {
                set a [expr {$base + $i / 2}]
                lappend joints $a
                # roots, halving the paths on the way
                while {[set up [lindex $parent $a]] != $a} {
                    set top [lindex $parent $up]
                    lset parent $a $top
                    set a $top
                }
                set b [expr {$upper_base + $j / 2}]
                while {[set up [lindex $parent $b]] != $b} {
                    set top [lindex $parent $up]
                    lset parent $b $top
                    set b $top
                }
                if {$a != $b} {
                    lset parent $b $a
                }
            }
            if {$a2 < $b2} {
                incr i 2
            } else {
                incr j 2
            }
        }
    }

    # the root of every run
    set roots {}
    for {set id 0} {$id < $total} {incr id} {
        set r $id
        while {[set up [lindex $parent $r]] != $r} {
            set top [lindex $parent $up]
            lset parent $r $top
            set r $top
        }
        lappend roots $r
    }
    array set count {}
    array set links {}
    array set box {}
    for {set id 0} {$id < $total} {incr id} {
        set r [lindex $roots $id]
        set band [lindex $band_of $id]
        set x1 [lindex $low $id]
        set x2 [lindex $high $id]
        set y1 [lindex $ys $band]
        set y2 [lindex $ys [expr {$band + 1}]]
        if {![info exists count($r)]} {
            set count($r) 1
            set links($r) 0
            set box($r) [list $x1 $y1 $x2 $y2]
            continue
        }
        incr count($r)
        lassign $box($r) bx1 by1 bx2 by2
        if {$x1 < $bx1 || $y1 < $by1 || $x2 > $bx2 || $y2 > $by2} {
            set box($r) [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
    }
    foreach id $joints {
        incr links([lindex $roots $id])
    }

    set out {}
    set owner [dict create]
    foreach r [lsort -integer [array names count]] {
        dict set owner $r [llength $out]
        lappend out [dict create runs $count($r) joints $links($r) box $box($r) \
            holes [expr {$links($r) - $count($r) + 1}] \
            band [lindex $band_of $r] x1 [lindex $low $r] x2 [lindex $high $r]]
    }
    set member {}
    foreach r $roots {
        lappend member [dict get $owner $r]
    }
    list $out $member $first
}

# the number of the run of a region that holds x1..x2 in a band, or ""
proc nemap::layout_check::run_holding {runs first band x1 x2} {
    if {![dict exists $runs $band]} {
        return ""
    }
    set n [dict get $first $band]
    foreach {a1 a2} [dict get $runs $band] {
        if {$a1 <= $x1 && $x2 <= $a2} {
            return $n
        }
        incr n
    }
    return ""
}

proc nemap::layout_check::inside {box x y} {
    lassign $box x1 y1 x2 y2
    expr {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2}
}

# a box holds every point
proc nemap::layout_check::encloses {box points} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    expr {[inside $box [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys]]
        && [inside $box [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]}
}

# the runs of one piece, band by band
proc nemap::layout_check::piece_runs {runs member first index} {
    set out [dict create]
    dict for {band list} $runs {
        set n [dict get $first $band]
        foreach {x1 x2} $list {
            if {[lindex $member $n] == $index} {
                dict lappend out $band $x1 $x2
            }
            incr n
        }
    }
    return $out
}

# A piece holds a point when the point lies off the piece, with the piece to
# its left and right, above and below. A point on a band's lower edge or a
# run's left edge counts as just above and right of it. columnVar keeps, for
# each x met so far, the lowest and highest band where the piece covers x.
proc nemap::layout_check::holds {own ys x y columnVar} {
    upvar 1 $columnVar column
    set band [lsearch -integer -sorted -bisect $ys $y]
    if {$band < 0 || $band >= [llength $ys] - 1 || ![dict exists $own $band]} {
        return 0
    }
    set left 0
    set right 0
    foreach {x1 x2} [dict get $own $band] {
        if {$x1 <= $x && $x < $x2} {
            return 0
        }
        if {$x2 <= $x} {
            set left 1
        } else {
            set right 1
        }
    }
    if {!$left || !$right} {
        return 0
    }
    if {![info exists column($x)]} {
        set low ""
        set high ""
        dict for {b list} $own {
            foreach {x1 x2} $list {
                if {$x1 <= $x && $x < $x2} {
                    if {$low eq "" || $b < $low} {set low $b}
                    if {$high eq "" || $b > $high} {set high $b}
                    break
                }
            }
        }
        set column($x) [list $low $high]
    }
    lassign $column($x) low high
    expr {$low ne "" && $low < $band && $high > $band}
}

# --- rings

# rects: layer -> rectangles, with layers named as "tech layers" names them;
# layers: ring kind -> dict of its taps, contacts and metal layers; points:
# device positions. Returns one dict for each ring and each open tap shape
# around a device.
proc nemap::layout_check::rings {rects layers points nm_per_unit} {
    variable contact_gap_nm
    set grow [expr {int(round($contact_gap_nm / 2.0 / $nm_per_unit))}]
    set found {}
    dict for {kind sets} $layers {
        set tap {}
        set contacts {}
        set metal {}
        foreach layer [dict get $sets taps] {
            if {[dict exists $rects $layer]} {
                lappend tap {*}[dict get $rects $layer]
            }
        }
        foreach layer [dict get $sets contacts] {
            if {[dict exists $rects $layer]} {
                foreach r [dict get $rects $layer] {
                    lassign $r x1 y1 x2 y2
                    lappend contacts [list [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
                        [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
                }
            }
        }
        foreach layer [dict get $sets metal] {
            if {[dict exists $rects $layer]} {
                lappend metal {*}[dict get $rects $layer]
            }
        }
        if {[llength $tap] == 0} {
            continue
        }

        set ys [band_edges $tap $contacts $metal]
        set tap_runs [runs $tap $ys]
        lassign [pieces $tap_runs $ys] tap_pieces tap_member tap_first
        set metal_closed [closed_over $tap_runs $tap_member $tap_first [intersect $tap_runs [runs $metal $ys]] $ys]
        set contacts_closed [closed_over $tap_runs $tap_member $tap_first [intersect $tap_runs [runs $contacts $ys]] $ys]

        set index 0
        foreach piece $tap_pieces {
            set box [dict get $piece box]
            set holes [dict get $piece holes]
            if {$holes > 0} {
                # only a ring whose box holds every device can hold them all
                set around 0
                if {[encloses $box $points]} {
                    set own [piece_runs $tap_runs $tap_member $tap_first $index]
                    array unset column
                    foreach {x y} $points {
                        incr around [holds $own $ys $x $y column]
                    }
                }
            } else {
                set around 0
                foreach {x y} $points {
                    if {[inside $box $x $y]} {
                        incr around
                    }
                }
            }
            if {$holes > 0 || $around > 0} {
                lappend found [dict create kind $kind box $box holes $holes around $around \
                    metal [dict exists $metal_closed $index] \
                    contacts [dict exists $contacts_closed $index]]
            }
            incr index
        }
    }
    return $found
}

# tap pieces over which a part of the region (metal, contacts) forms a closed loop
proc nemap::layout_check::closed_over {tap_runs tap_member tap_first part ys} {
    set holed [dict create]
    foreach piece [lindex [pieces $part $ys] 0] {
        if {[dict get $piece holes] == 0} {
            continue
        }
        set owner [run_holding $tap_runs $tap_first [dict get $piece band] \
            [dict get $piece x1] [dict get $piece x2]]
        if {$owner ne ""} {
            dict set holed [lindex $tap_member $owner] 1
        }
    }
    return $holed
}

# --- matched groups

# Devices that share a net without a label (a resistor string's inner nodes)
# form one string. Strings of one model and size that reach the same labelled
# nets form a group. A terminal alone on an unlabelled net is open ("-").
proc nemap::layout_check::groups {devices} {
    set uses [dict create]
    set index 0
    foreach device $devices {
        foreach net [lsort -unique [dict get $device terminals]] {
            dict lappend uses $net $index
        }
        incr index
    }
    array set parent {}
    for {set i 0} {$i < [llength $devices]} {incr i} {
        set parent($i) $i
    }
    dict for {net users} $uses {
        if {[unlabelled $net] && [llength $users] > 1} {
            set first [root parent [lindex $users 0]]
            foreach user [lrange $users 1 end] {
                set r [root parent $user]
                if {$r ne $first} {
                    set parent($r) $first
                }
            }
        }
    }
    set strings [dict create]
    for {set i 0} {$i < [llength $devices]} {incr i} {
        dict lappend strings [root parent $i] $i
    }

    set groups [dict create]
    dict for {r members} $strings {
        set first [lindex $devices [lindex $members 0]]
        set kind [concat [dict get $first model] [dict get $first params]]
        if {[llength $members] == 1} {
            set nets {}
            foreach net [dict get $first terminals] {
                if {[unlabelled $net]} {
                    lappend nets -
                } else {
                    lappend nets $net
                }
            }
            set name [join [lsort -unique [lsearch -all -inline -not -exact $nets -]] /]
        } else {
            set nets {}
            foreach member $members {
                foreach net [dict get [lindex $devices $member] terminals] {
                    if {![unlabelled $net]} {
                        lappend nets $net
                    }
                }
            }
            set nets [lsort -unique $nets]
            set name [join $nets /]
            set nets [concat string $nets]
        }
        if {$name eq ""} {
            set name open
        }
        set key [list $kind [dict get $first substrate] $nets]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create kind $kind name $name count 0 sx 0 sy 0]
        }
        set group [dict get $groups $key]
        foreach member $members {
            set device [lindex $devices $member]
            dict incr group count
            dict incr group sx [dict get $device x]
            dict incr group sy [dict get $device y]
        }
        dict set groups $key $group
    }
    dict values $groups
}

# Largest centroid difference between groups of one kind, in units, and the
# pair and axis where it lies. The comparison is exact in whole units, so a
# difference of exactly one step is not above it.
proc nemap::layout_check::worst_difference {groups} {
    set worst [dict create units 0.0 pair {} axis {} above 0]
    set count [llength $groups]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $groups $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $groups $j]
            if {[dict get $a kind] ne [dict get $b kind]} {
                continue
            }
            set na [dict get $a count]
            set nb [dict get $b count]
            foreach axis {x y} {
                set cross [expr {abs([dict get $a s$axis] * $nb - [dict get $b s$axis] * $na)}]
                set units [expr {double($cross) / ($na * $nb)}]
                if {$units > [dict get $worst units] || [dict get $worst pair] eq ""} {
                    set worst [dict create units $units \
                        pair [list [dict get $a name] [dict get $b name]] axis $axis \
                        above [expr {$cross > $na * $nb}]]
                }
            }
        }
    }
    return $worst
}

# --- verdict

# figure line and verdict line of one cell; raises on what it cannot judge
proc nemap::layout_check::judge {cell mag ext layers} {
    variable grid_nm
    set nm [dict get $ext nm_per_unit]
    set step [expr {$grid_nm / $nm}]
    if {abs($step - 1.0) > 1e-9} {
        fail "$cell: Magic's unit is $nm nm, not the $grid_nm nm grid step"
    }
    set devices [dict get $ext devices]
    if {[llength $devices] == 0} {
        fail "$cell holds no device"
    }
    if {[dict get $mag labels] == 0 || [dict size [dict get $ext ports]] == 0} {
        fail "$cell has no label"
    }

    # shapes that the check cannot measure
    dict for {kind sets} $layers {
        foreach layer [concat [dict get $sets taps] [dict get $sets metal]] {
            if {[dict exists $mag triangles $layer]} {
                lassign [lindex [dict get $mag triangles $layer] 0] x1 y1
                fail "$cell has a non-Manhattan shape on $layer at [um $x1 $nm] [um $y1 $nm]"
            }
        }
    }

    set points {}
    foreach device $devices {
        lappend points [dict get $device x] [dict get $device y]
    }
    set found [rings [dict get $mag rects] $layers $points $nm]
    set closed 0
    set enclosing 0
    set gap none
    set faults {}
    set counts [dict create p 0 n 0]
    foreach ring $found {
        set where "[dict get $ring kind] ring at [box_um [dict get $ring box] $nm]"
        if {[dict get $ring holes] == 0} {
            lappend faults "$where is open"
            set gap found
            continue
        }
        incr closed
        dict incr counts [dict get $ring kind]
        if {![dict get $ring metal]} {
            lappend faults "$where has a gap in Metal1"
            set gap found
        }
        if {![dict get $ring contacts]} {
            lappend faults "$where has a gap in its contacts"
            set gap found
        }
        if {[dict get $ring around] == [llength $devices]} {
            set enclosing 1
        }
    }
    if {[llength $found] == 0} {
        fail "$cell has no guard ring"
    }
    if {!$enclosing} {
        lappend faults "no closed ring encloses every device"
    }

    set groups [worth_comparing [groups $devices]]
    if {[llength $groups] == 0} {
        fail "$cell has no matched group"
    }
    set worst [worst_difference $groups]
    set difference [expr {[dict get $worst units] * $nm}]
    if {[dict get $worst above]} {
        lassign [dict get $worst pair] a b
        lappend faults [format "centroids of %s and %s differ by %.1f nm in %s" \
            $a $b $difference [dict get $worst axis]]
    }

    set parts {}
    foreach group $groups {
        set n [dict get $group count]
        lappend parts [format "%s %d at (%.4f, %.4f)" [dict get $group name] $n \
            [expr {[dict get $group sx] * $nm / 1000.0 / $n}] \
            [expr {[dict get $group sy] * $nm / 1000.0 / $n}]]
    }
    set figures [format "layout_check %s: rings %d (p %d, n %d), gap %s; groups %s um; largest centroid difference %.1f nm" \
        $cell $closed [dict get $counts p] [dict get $counts n] $gap [join $parts ", "] $difference]
    if {[llength $faults]} {
        set verdict "layout_check $cell: FAIL: [join $faults {; }]"
    } else {
        set verdict "layout_check $cell: pass"
    }
    list $figures $verdict [llength $faults]
}

# groups of a kind that has at least two, the only ones that can be compared
proc nemap::layout_check::worth_comparing {groups} {
    set kinds [dict create]
    foreach group $groups {
        dict incr kinds [dict get $group kind]
    }
    set out {}
    foreach group $groups {
        if {[dict get $kinds [dict get $group kind]] > 1} {
            lappend out $group
        }
    }
    return $out
}

proc nemap::layout_check::um {units nm} {
    format %.3f [expr {$units * $nm / 1000.0}]
}

proc nemap::layout_check::box_um {box nm} {
    lassign $box x1 y1 x2 y2
    return "([um $x1 $nm], [um $y1 $nm])-([um $x2 $nm], [um $y2 $nm]) um"
}
