# Layout check: rings and centroids on drawn shapes, damaged and shifted cells
# drawn in Magic, bad inputs, and the reference array against a hand calculation

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set root $harness::root
set work [harness::folder layout_check]
set folder $work
namespace eval lc {
    namespace import ::nemap::layout_check::*
}
set check [file join $root lib nemap check_layout.tcl]

# shapes in Magic's units (5 nm)
proc ring_rects {x1 y1 x2 y2 width} {
    list [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]
}

proc holes_of {rects} {
    set ys [nemap::layout_check::band_edges $rects]
    set pieces [lindex [nemap::layout_check::pieces [nemap::layout_check::runs $rects $ys] $ys] 0]
    set out {}
    foreach piece $pieces {
        lappend out [dict get $piece holes]
    }
    lsort -integer $out
}

# --- regions

test ring_has_one_hole {
    expect {[holes_of [ring_rects 0 0 100 80 10]] eq {1}} "holes [holes_of [ring_rects 0 0 100 80 10]]"
}
test side_missing_is_open {
    set rects [lrange [ring_rects 0 0 100 80 10] 0 2]
    expect {[holes_of $rects] eq {0}} "holes [holes_of $rects]"
}
test one_unit_gap_is_open {
    # the right side cut at y = 40 by one unit
    set rects [lrange [ring_rects 0 0 100 80 10] 0 2]
    lappend rects {90 0 100 40} {90 41 100 80}
    expect {[holes_of $rects] eq {0}} "holes [holes_of $rects]"
}
test corner_alone_does_not_join {
    # the right side starts where the bottom side ends, touching at one point
    set rects [list {0 0 90 10} {0 70 100 80} {0 0 10 80} {90 10 100 80}]
    expect {[holes_of $rects] eq {0}} "holes [holes_of $rects]"
}
test bridge_makes_two_holes {
    set rects [ring_rects 0 0 100 80 10]
    lappend rects {45 0 55 80}
    expect {[holes_of $rects] eq {2}} "holes [holes_of $rects]"
}
test overlapping_shapes_merge {
    set rects [ring_rects 0 0 100 80 10]
    lappend rects {-5 -5 20 20} {80 60 105 85}
    expect {[holes_of $rects] eq {1}} "holes [holes_of $rects]"
}

# --- rings: a tap ring with its contacts and metal, around one device point

set layers [dict create p [dict create taps {tap tapcont} contacts {tapcont} metal {metal tapcont}]]

# contacts of 32 units on the bottom side at the given edge-to-edge gap, and
# every other side covered, so the bottom row decides
proc ring_with_contacts {gap} {
    set tap [ring_rects 0 0 1000 800 60]
    set contacts [list {0 740 1000 800} {0 0 60 800} {940 0 1000 800}]
    for {set x 0} {$x + 32 <= 1000} {incr x [expr {32 + $gap}]} {
        lappend contacts [list $x 14 [expr {$x + 32}] 46]
    }
    lappend contacts {968 14 1000 46}
    dict create tap $tap tapcont $contacts metal [ring_rects 0 0 1000 800 60]
}
proc ring_verdict {rects} {
    set found [nemap::layout_check::rings $rects $::layers {500 400} 5.0]
    expect {[llength $found] == 1} "[llength $found] rings"
    set ring [lindex $found 0]
    list [dict get $ring holes] [dict get $ring metal] [dict get $ring contacts] [dict get $ring around]
}

test contacts_at_limit {
    # 90 units are 450 nm; the last cut's spacing is smaller
    set verdict [ring_verdict [ring_with_contacts 90]]
    expect {$verdict eq {1 1 1 1}} "ring $verdict"
}
test contacts_past_limit {
    set verdict [ring_verdict [ring_with_contacts 91]]
    expect {$verdict eq {1 1 0 1}} "ring $verdict"
}
# the contacts are part of Metal1 too, so the cut goes through both
proc cut_right_side {list} {
    set out {}
    foreach rect $list {
        if {$rect eq {940 0 1000 800}} {
            lappend out {940 0 1000 400} {940 401 1000 800}
        } else {
            lappend out $rect
        }
    }
    return $out
}
test metal_gap {
    set rects [ring_with_contacts 60]
    dict set rects metal [cut_right_side [dict get $rects metal]]
    dict set rects tapcont [cut_right_side [dict get $rects tapcont]]
    set verdict [ring_verdict $rects]
    expect {$verdict eq {1 0 1 1}} "ring $verdict"
}
test open_ring_around_device {
    set rects [ring_with_contacts 60]
    dict set rects tap [lrange [ring_rects 0 0 1000 800 60] 0 2]
    dict set rects tapcont [lsearch -all -inline -not -exact [dict get $rects tapcont] {940 0 1000 800}]
    set verdict [ring_verdict $rects]
    expect {[lindex $verdict 0] == 0 && [lindex $verdict 3] == 1} "ring $verdict"
}

# a closed ring along an L: the notch at the top right lies in its box but outside it
test l_shaped_ring_holds_its_hole_only {
    set tap [list {0 0 1000 60} {0 0 60 1000} {0 940 500 1000} {940 0 1000 500} \
        {500 440 1000 500} {440 440 500 1000}]
    set rects [dict create tap $tap tapcont $tap metal $tap]
    foreach {points held} {{250 250 750 750} 1 {250 250 300 700} 2} {
        set found [nemap::layout_check::rings $rects $layers $points 5.0]
        set ring [lindex $found 0]
        expect {[dict get $ring holes] == 1 && [dict get $ring around] == $held} \
            "points $points: ring $ring"
    }
}

# --- groups and centroids

proc device {model x y nets} {
    dict create class msubcircuit model $model x $x y $y params {w=1} substrate VSS terminals $nets
}
proc group_named {groups name} {
    foreach group $groups {
        if {[dict get $group name] eq $name} {
            return $group
        }
    }
    error "no group $name"
}

test groups_by_terminals {
    set devices [list [device npn 0 0 {Q1 Q1 a_1_1#}] [device npn 20 0 {Q2 Q2 a_2_1#}] \
        [device npn 40 0 {Q2 Q2 a_3_1#}] [device npn 60 0 {VSS VSS VSS}]]
    set groups [nemap::layout_check::groups $devices]
    expect {[llength $groups] == 3} "[llength $groups] groups"
    set q2 [group_named $groups Q2]
    expect {[dict get $q2 count] == 2 && [dict get $q2 sx] == 60} "Q2 $q2"
    expect {[dict get [group_named $groups VSS] count] == 1} "no dummy group"
}
test string_of_inner_nets {
    # two series strings A and B, each of two segments joined by an unlabelled node
    set devices [list [device rppd 0 0 {A1 a_5_5#}] [device rppd 10 0 {a_5_5# A2}] \
        [device rppd 20 0 {B1 a_7_5#}] [device rppd 30 0 {a_7_5# B2}]]
    set groups [nemap::layout_check::groups $devices]
    expect {[llength $groups] == 2} "[llength $groups] groups"
    expect {[dict get [group_named $groups A1/A2] count] == 2} "string A"
    expect {[dict get [group_named $groups B1/B2] sx] == 50} "string B"
}

# group A of three units and group B of one, B moved by the given units
proc difference {axis shift {order {a b}}} {
    set a [dict create kind npn name A count 3 sx 300 sy 600]
    set b [dict create kind npn name B count 1 sx 100 sy 200]
    dict incr b s$axis $shift
    set groups [expr {$order eq {a b} ? [list $a $b] : [list $b $a]}]
    nemap::layout_check::worst_difference $groups
}
foreach axis {x y} {
    foreach order {{a b} {b a}} {
        test "one_step_passes_${axis}_[join $order {}]" {
            set worst [difference $axis 1 $order]
            expect {[dict get $worst above] == 0 && [dict get $worst units] == 1.0} "worst $worst"
        }
        test "two_steps_fail_${axis}_[join $order {}]" {
            set worst [difference $axis -2 $order]
            expect {[dict get $worst above] == 1 && [dict get $worst units] == 2.0} "worst $worst"
            expect {[dict get $worst axis] eq $axis} "worst $worst"
        }
    }
}
test worst_pair_either_order {
    set a [dict create kind npn name A count 2 sx 0 sy 0]
    set b [dict create kind npn name B count 2 sx 2 sy 0]
    set c [dict create kind npn name C count 2 sx 8 sy 0]
    foreach groups [list [list $a $b $c] [list $c $b $a]] {
        set worst [nemap::layout_check::worst_difference $groups]
        expect {[dict get $worst units] == 4.0 && [lsort [dict get $worst pair]] eq {A C}} "worst $worst"
    }
}
test kinds_apart {
    set a [dict create kind npn name A count 1 sx 0 sy 0]
    set b [dict create kind rppd name B count 1 sx 50 sy 0]
    expect {[llength [nemap::layout_check::worth_comparing [list $a $b]]] == 0} "compared across kinds"
}

# --- judge on made-up records

proc made_up {} {
    set rects [ring_with_contacts 60]
    set mag [dict create rects $rects triangles {} labels 3]
    set devices [list [device npn 400 400 {Q1 Q1 a_1_1#}] [device npn 600 400 {Q1 Q1 a_2_1#}] \
        [device npn 500 400 {Q2 Q2 a_3_1#}]]
    set ext [dict create devices $devices ports {Q1 {0 0 1 1}} nm_per_unit 5.0]
    list $mag $ext
}
test judge_passes {
    lassign [made_up] mag ext
    lassign [nemap::layout_check::judge cell $mag $ext $layers] figures verdict faults
    expect {$faults == 0} $verdict
    expect {[string match "*rings 1 (p 1, n 0), gap none*Q1 2 at (2.5000, 2.0000)*" $figures]} $figures
}
test judge_no_ring {
    lassign [made_up] mag ext
    dict set mag rects {}
    expect_error {nemap::layout_check::judge cell $mag $ext $layers} "no guard ring"
}
test judge_no_matched_group {
    lassign [made_up] mag ext
    dict set ext devices [lrange [dict get $ext devices] 0 1]
    expect_error {nemap::layout_check::judge cell $mag $ext $layers} "no matched group"
}
test judge_no_label {
    lassign [made_up] mag ext
    dict set mag labels 0
    dict set ext ports {}
    expect_error {nemap::layout_check::judge cell $mag $ext $layers} "no label"
}
test judge_non_manhattan {
    lassign [made_up] mag ext
    dict set mag triangles metal {{0 0 10 10}}
    expect_error {nemap::layout_check::judge cell $mag $ext $layers} "non-Manhattan"
}

# --- garbled records

test mag_garbled_line {
    set path [write_file garbled.mag "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 10\n<< end >>\n"]
    expect_error {nemap::layout_check::read_mag $path} "cannot parse"
}
test mag_cut_off {
    set path [write_file cut.mag "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 10 10\n"]
    expect_error {nemap::layout_check::read_mag $path} "cut off"
}
test ext_garbled_device {
    set path [write_file garbled.ext "scale 1000 1 0.5\ndevice msubckt npn13g2 0 0 1 1 w1=180 \"VSS\" \"Q1\"\n"]
    expect_error {nemap::layout_check::read_ext $path} "cannot parse"
}
test ext_unknown_line {
    set path [write_file unknown.ext "scale 1000 1 0.5\nwhatever 1 2 3\n"]
    expect_error {nemap::layout_check::read_ext $path} "cannot parse"
}
test ext_garbled_port {
    set path [write_file port.ext "scale 1000 1 0.5\nport \"Q1\" 1 6230 2624\n"]
    expect_error {nemap::layout_check::read_ext $path} "cannot parse"
}
test ext_no_scale {
    set path [write_file noscale.ext "tech ihp-sg13g2\n"]
    expect_error {nemap::layout_check::read_ext $path} "no scale"
}

# --- cells drawn in Magic: a 1:8 tile whose ring is cut or whose units moved

set fixtures {
    intact {}
    ring_gap {gap 5}
    no_label {labels none}
    q1_x1 {move {XQ1_1} x 5}
    q1_x2 {move {XQ1_1} x 10}
    q1_y1 {move {XQ1_1} y 5}
    q1_y2 {move {XQ1_1} y 10}
    q2_x1 {move Q2 x 5}
    q2_x2 {move Q2 x 10}
    q2_y1 {move Q2 y 5}
    q2_y2 {move Q2 y 10}
}
set script [file join $work fixtures.tcl]
set fh [open $script w]
puts $fh [string map [list @LIB@ [file join $root lib] @WORK@ $work @FIXTURES@ [list $fixtures]] {
    if {[catch {
        lappend auto_path @LIB@
        package require nemap
        nemap::draw::read_kit_cells [nemap::kit_paths]
        foreach {name change} @FIXTURES@ {
            set desc [nemap::npn_array::describe [dict create pattern 1to8 columns 1 rows 1 cell $name]]
            set devices {}
            foreach device [dict get $desc devices] {
                foreach axis {x y} {
                    if {[dict exists $change $axis]} {
                        set who [dict get $change move]
                        set role [dict get $device place role]
                        if {[dict get $device name] in $who || $role in $who} {
                            dict set device place $axis \
                                [expr {[dict get $device place $axis] + [dict get $change $axis]}]
                        }
                    }
                }
                lappend devices $device
            }
            dict set desc devices $devices
            if {[dict exists $change labels]} {
                dict set desc labels {}
            }
            nemap::draw::cell $desc
            if {[dict exists $change gap]} {
                # a cut across the ring's right side, in every layer
                lassign [dict get $desc ring] left bottom right top width
                set y [expr {($bottom + $top) / 2}]
                nemap::draw::box_at [expr {$right - $width - 100}] $y [expr {$right + 100}] \
                    [expr {$y + [dict get $change gap]}]
                erase
            }
            nemap::draw::write_gds $name [file join @WORK@ $name.gds]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}]
close $fh
set magic_status [catch {
    exec magic -dnull -noconsole -rcfile [dict get [nemap::kit_paths] magicrc] $script \
        < /dev/null > [file join $work fixtures.log] 2>@1
} magic_message]

# the check as make check-layout runs it: its lines and exit status
proc run_check {gds cell} {
    global check work
    set status [catch {exec tclsh $check $gds $cell [file join $work run $cell] 2>@1} output]
    list $status $output
}
proc fixture {name} {
    global work magic_status magic_message
    expect {!$magic_status} "Magic failed on the fixtures: $magic_message"
    run_check [file join $work $name.gds] $name
}

test intact_tile_passes {
    lassign [fixture intact] status output
    expect {$status == 0} $output
    expect {[string match "*rings 26 (p 26, n 0), gap none*" $output]} $output
}
test ring_gap_5nm_fails {
    lassign [fixture ring_gap] status output
    expect {$status == 1} $output
    expect {[string match "*gap found*FAIL*is open*" $output]} $output
}
foreach group {q1 q2} {
    foreach axis {x y} {
        test "${group}_${axis}_one_step_passes" {
            lassign [fixture ${group}_${axis}1] status output
            expect {$status == 0} $output
            expect {[string match "*largest centroid difference 5.0 nm*" $output]} $output
        }
        test "${group}_${axis}_two_steps_fail" {
            lassign [fixture ${group}_${axis}2] status output
            expect {$status == 1} $output
            expect {[string match "*differ by 10.0 nm in $axis*" $output]} $output
        }
    }
}
test no_label_fails {
    lassign [fixture no_label] status output
    expect {$status == 1 && [string match "*has no label*" $output]} $output
}
test missing_gds_fails {
    lassign [run_check [file join $work absent.gds] absent] status output
    expect {$status == 1 && [string match "*absent: FAIL*missing*" $output]} $output
}
test truncated_gds_fails {
    set fh [open [file join $work intact.gds] rb]
    set data [read $fh]
    close $fh
    set fh [open [file join $work cut.gds] wb]
    puts -nonewline $fh [string range $data 0 [expr {[string length $data] / 2}]]
    close $fh
    lassign [run_check [file join $work cut.gds] intact] status output
    expect {$status == 1 && [string match "*intact: FAIL*cut off*" $output]} $output
}
test cell_not_in_gds_fails {
    lassign [fixture intact] status output
    lassign [run_check [file join $work intact.gds] npn_1to8_1x1] status output
    expect {$status == 1 && [string match "*holds no cell npn_1to8_1x1*" $output]} $output
}

# The reference array by hand: units on a pitch of 6.70 by 7.11 um, 23 of them
# a side with the dummy ring, Q1 at columns and rows 2, 5, ..., 20, so every
# group's mean column and row is 11. Magic places an npn13G2 at the corner of
# its base region, 1.015 um left of and 2.470 um below the emitter's centre.
test reference_array_by_hand {
    set mean 0
    foreach c {2 5 8 11 14 17 20} {
        incr mean $c
    }
    set mean [expr {$mean / 7.0}]
    set x [expr {$mean * 6.70 - 1.015}]
    set y [expr {$mean * 7.11 - 2.470}]
    lassign [run_check [file join $root build gds npn_1to8_7x7.gds] npn_1to8_7x7] status output
    expect {$status == 0} $output
    foreach {name count} {Q1 49 Q2 392 VSS 88} {
        expect {[regexp "$name $count at \\((\[0-9.\]+), (\[0-9.\]+)\\)" $output -> cx cy]} \
            "no $name group of $count in $output"
        expect {abs($cx - $x) < 0.0005 && abs($cy - $y) < 0.0005} \
            "$name at ($cx, $cy), by hand ([format %.4f $x], [format %.4f $y])"
    }
    expect {[string match "*rings 530 (p 530, n 0)*" $output]} $output
}

summary
