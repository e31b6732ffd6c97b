# Resistor array generator: refusals, strings, placement, EXTBlock, and the
# res bench and the extracted straps against hand calculations

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set root $harness::root
set work [harness::folder resistor_array]

# a case with one line changed or added
proc case_text {changes {cell bad_case}} {
    set lines [dict create generator resistor_array cell $cell device rppd width 0.5 \
        length 10 groups {A B} segments {2 2} order ABBA dummies {1 1}]
    foreach {key value} $changes {
        if {$value eq "-"} {
            dict unset lines $key
        } else {
            dict set lines $key $value
        }
    }
    set text ""
    dict for {key value} $lines {
        append text "$key $value\n"
    }
    return $text
}

proc describe {changes} {
    global work
    set path [file join $work described.case]
    set fh [open $path w]
    puts -nonewline $fh [case_text $changes described]
    close $fh
    nemap::resistor_array::describe [nemap::case::read $path]
}

# refusals, each before a file is written
test refuses_unknown_device {
    refused nokit [case_text {device nokit}] "device must be rppd or rsil, not 'nokit'"
}
test refuses_zero_segments {
    refused zero [case_text {segments {0 2} order BB}] "group A needs 1 to 400 segments"
}
test refuses_width_below_minimum {
    refused narrow [case_text {width 0.495}] "width 0.495 um of rppd is below the kit's minimum of 0.5 um"
}
test refuses_length_below_minimum {
    refused short [case_text {length 0.495}] "length 0.495 um of rppd is below the kit's minimum of 0.5 um"
}
test refuses_rsil_width_below_minimum {
    refused narrow_rsil [case_text {device rsil width 0.495}] "below the kit's minimum of 0.5 um"
}
test refuses_order_naming_other_group {
    refused other_group [case_text {order ABCA}] "'order' names group 'C', which 'groups' does not hold"
}
test accepts_minimum_width_and_length {
    set desc [describe {width 0.5 length 0.5}]
    expect {[llength [dict get $desc devices]] == 6} "[llength [dict get $desc devices]] devices"
}
test refuses_half_step_length {
    refused half_step [case_text {length 10.005}] "whole number of 10 nm"
}
test refuses_order_with_wrong_counts {
    refused counts [case_text {order AABA}] "'order' gives group A 3 segments"
}
test refuses_order_that_does_not_divide {
    refused divide [case_text {order ABB}] "does not divide"
}
test refuses_garbled_order {
    refused garbled [case_text {order AB*2}] "'order' must be words"
}
test refuses_missing_order {
    refused missing [case_text {order -}] "'order' is missing"
}
test refuses_garbled_width {
    refused garbled_width [case_text {width 0,5}] "width must be a size in um"
}
test refuses_sizes_for_wrong_group_count {
    refused sizes [case_text {length {10 10 10}}] "one for each of the 2 groups"
}
test refuses_series_of_unknown_group {
    refused series [case_text {series AC}] "'series' names group 'C'"
}
test reads_leading_zeros_as_decimal {
    set desc [describe {length 010 segments {02 02}}]
    set xs [lmap d [dict get $desc devices] {dict get $d place outline}]
    expect {[lindex $xs 0 3] == 5610} "outline [lindex $xs 0]"
    expect {[llength [dict get $desc devices]] == 6} "[llength [dict get $desc devices]] devices"
}
test refuses_dummies_past_limit {
    refused dummies [case_text {dummies {1 9}}] "from 0 to 8"
}
test accepts_dummies_at_limit {
    set desc [describe {dummies {8 0}}]
    expect {[llength [dict get $desc devices]] == 12} "[llength [dict get $desc devices]] devices"
}
test refuses_segments_past_limit {
    refused many [case_text {segments {401 401} order AB}] "group A needs 1 to 400 segments"
}

# order words with counts repeat, and a short order repeats whole
test order_counts_and_repeats {
    set units [dict create A {count 4} B {count 4}]
    expect {[nemap::resistor_array::order_list {2*AB BA BA} $units] eq {A B A B B A B A}} "counted words"
    expect {[nemap::resistor_array::order_list ABBA $units] eq {A B B A A B B A}} "repeat"
}

# every group is one series string from its first pin to its second, through
# each of its segments once; dummies sit at VSS
proc strings_of {desc} {
    set by [dict create]
    foreach device [dict get $desc devices] {
        lassign [dict get $device pins] a b bulk
        expect {$bulk eq "VSS"} "[dict get $device name] has bulk $bulk"
        dict lappend by $a [dict get $device name] $b
    }
    return $by
}
proc walk {by from to} {
    set count 0
    set node $from
    set seen {}
    while {$node ne $to} {
        expect {[dict exists $by $node]} "the string stops at $node"
        lassign [dict get $by $node] name next
        expect {$name ni $seen} "$name is used twice"
        lappend seen $name
        set node $next
        incr count
    }
    return $count
}
test groups_are_strings {
    set desc [describe {segments {6 6} order {ABBAAB BAABBA} dummies {2 2}}]
    expect {[dict get $desc ports] eq {A1 A2 B1 B2 VSS}} "ports [dict get $desc ports]"
    set by [strings_of $desc]
    expect {[walk $by A1 A2] == 6} "A is not a string of 6"
    expect {[walk $by B1 B2] == 6} "B is not a string of 6"
    set dummies [lsearch -all -inline -index 0 [lmap d [dict get $desc devices] {list [dict get $d name] [dict get $d pins]}] XD_*]
    expect {[llength $dummies] == 4} "[llength $dummies] dummies"
    foreach dummy $dummies {
        expect {[lindex $dummy 1] eq {VSS VSS VSS}} "dummy $dummy"
    }
}
test series_string_joins_groups {
    set desc [describe {device {rppd rsil} length {10 10.16} segments {2 3} order {AA BBB} series AB}]
    expect {[dict get $desc ports] eq {A1 AB B2 VSS}} "ports [dict get $desc ports]"
    set by [strings_of $desc]
    expect {[walk $by A1 AB] == 2} "A does not end on AB"
    expect {[walk $by AB B2] == 3} "B does not run from AB"
}

# the row: one pitch of whole grid steps, dummies copy their neighbours, rsil kept apart
test pitch_on_grid {
    set desc [describe {}]
    set xs [lmap d [dict get $desc devices] {dict get $d place x}]
    expect {$xs eq {0 800 1600 2400 3200 4000}} "x $xs"
    foreach shape [dict get $desc shapes] {
        foreach v [lrange $shape 1 4] {
            expect {[nemap::on_grid $v]} "$shape is off the grid"
        }
    }
}
test device_change_keeps_its_gap {
    set desc [describe {device {rppd rsil} length {10 10.16} segments {2 2} order {AA BB} dummies {1 1}}]
    set devices [dict get $desc devices]
    expect {[lmap d $devices {dict get $d model}] eq {rppd rppd rppd rsil rsil rsil}} "models"
    set xs [lmap d $devices {dict get $d place x}]
    expect {[lindex $xs 3] - [lindex $xs 2] == 1500} "gap [expr {[lindex $xs 3] - [lindex $xs 2]}]"
}
test no_multiplier_in_netlist {
    set text [nemap::netlist::text [describe {}]]
    expect {![regexp -nocase {\sm=} $text]} "an instance carries m="
    expect {[regexp {\nXRA_1 A1 A_1 VSS rppd w=0.5u l=10u b=0\n} $text]} "first segment: $text"
}

# EXTBlock: 0.18 um around each rppd's poly in its own structure, none for rsil
test extblock_around_rppd {
    set desc [describe {length 10}]
    set boxes [dict get [lindex [dict get $desc devices] 0] place gds_boxes]
    expect {$boxes eq {{111 0 -430 -5610 430 5610}}} "boxes $boxes"
    set desc [describe {device rsil}]
    set boxes [dict get [lindex [dict get $desc devices] 0] place gds_boxes]
    expect {$boxes eq {}} "rsil boxes $boxes"
}
test built_gds_holds_extblock {
    lassign [build_case small [case_text {} small_built]] status output out
    expect {$status == 0} $output
    set library [nemap::gds::read [file join $out gds small_built.gds]]
    set found 0
    dict for {name structure} [dict get $library structures] {
        if {![string match rppd_* $name]} {
            continue
        }
        foreach element [dict get $structure boundaries] {
            if {[dict get $element layer] == 111 && [dict get $element datatype] == 0} {
                incr found
                set xy [dict get $element xy]
            }
        }
    }
    expect {$found == 1} "$found EXTBlock boxes in the rppd structure"
    set scale [nemap::gds::nm_per_unit $library]
    set expected [lmap v {-430 -5610 430 -5610} {expr {round($v / $scale)}}]
    expect {[lrange $xy 0 3] eq $expected} "EXTBlock at $xy, not $expected"
}
test gds_boxes_need_the_structure {
    set path [file join $work small built_copy.gds]
    file copy -force [file join $work small out gds small_built.gds] $path
    expect_error {nemap::gds::add_boxes $path no_such_cell {{111 0 0 0 10 10}}} "has no structure no_such_cell"
}

test gds_boxes_refuse_a_cut_file {
    set source [file join $work small out gds small_built.gds]
    set path [file join $work small built_cut.gds]
    set fh [open $source rb]
    set data [read $fh]
    close $fh
    set fh [open $path wb]
    puts -nonewline $fh [string range $data 0 end-40]
    close $fh
    expect_error {nemap::gds::add_boxes $path small_built {{111 0 0 0 10 10}}} "cut off"
}

# An order that is not symmetric fails the layout check. By hand, AABB puts
# A at the 2nd and 3rd segments and B at the 4th and 5th, 1.6 um apart in x.
test layout_check_sees_unmatched_order {
    lassign [build_case unmatched [case_text {order AABB} unmatched]] status output out
    expect {$status == 0} $output
    set status [catch {exec env PDK=ihp-sg13g2 tclsh [file join $root lib nemap check_layout.tcl] \
        [file join $out gds unmatched.gds] unmatched [file join $work unmatched check] 2>@1} output]
    expect {$status != 0} "the check passed: $output"
    expect {[regexp {centroids of (A1/A2 and B1/B2|B1/B2 and A1/A2) differ by 1600.0 nm in x} $output]} $output
}

# The res bench's kit strings at tt against the sheet resistance, the squares
# and the heads of the kit's model: 260 ohm a square over w + 12 nm and 70 ohm
# a head at 0.5 um for rppd, 7 ohm a square over w + 20 nm and 9 ohm a head
# for rsil.
proc hand_ohm {device w l} {
    if {$device eq "rppd"} {
        return [expr {260.0 * $l / ($w + 0.012) + 2 * 35.0 / $w}]
    }
    return [expr {7.0 * $l / ($w + 0.02) + 2 * 4.5 / $w}]
}
test res_bench_kit_strings_by_hand {
    set status [catch {exec signoff sim [file join $root signoff primitives.toml] res --corner tt 2>@1} output]
    expect {$status == 0} "signoff sim failed: $output"
    set log [file join $root build signoff primitives.sim.res spec res tt run.log]
    expect {[file exists $log]} "no run log $log"
    set fh [open $log r]
    set text [read $fh]
    close $fh
    set checked 0
    foreach path [lsort [glob -directory [file join $root tests cases] res_*.case]] {
        set params [nemap::case::read $path]
        set cell [dict get $params cell]
        set at [string first "\n$cell\n" $text]
        expect {$at >= 0} "the run log has no $cell"
        foreach group [dict get $params groups] {
            set unit [dict get $params units $group]
            set hand [expr {[dict get $unit count] * [hand_ohm [dict get $unit device] \
                [expr {[dict get $unit width] / 1000.0}] [expr {[dict get $unit length] / 1000.0}]]}]
            expect {[regexp -start $at "\ngroup $group\nr_kohm = \\S+\nr_kit_kohm = (\\S+)" $text -> kit]} \
                "no r_kit_kohm for $cell group $group"
            set error [expr {abs($kit * 1000 - $hand) / $hand}]
            expect {$error < 0.02} [format "%s %s: kit %.1f ohm, by hand %.1f ohm" $cell $group [expr {$kit * 1000}] $hand]
            incr checked
        }
    }
    expect {$checked >= 9} "$checked groups checked"
}

# One link of the small pair from the extraction rules of the kit's Magic
# technology: a poly contact of 15 ohm and a Via1 cut of 9 ohm at each head,
# Metal1 stubs of 0.3 um from the contact to the via (0.11 ohm a square), and the
# Metal2 track of 0.3 um between the vias (0.088 ohm a square).
test link_resistance_by_hand {
    set status [catch {exec signoff extract [file join $root signoff primitives.toml] res_small_pair 2>@1} output]
    expect {$status == 0} "signoff extract failed: $output"
    set path [file join $root build extracted res_small_pair.spice]
    set terminals [dict create]
    set resistors {}
    foreach line [nemap::spice_lines $path] {
        if {[regexp {^X(\S+) (\S+) (\S+) (\S+) rppd } $line -> name a b bulk]} {
            dict set terminals $a $name
            dict set terminals $b $name
        } elseif {[regexp {^R(\S+) (\S+) (\S+) (\S+)$} $line -> name a b value]} {
            lappend resistors [list $a $b $value]
        }
    }
    set links {}
    foreach resistor $resistors {
        lassign $resistor a b value
        if {[dict exists $terminals $a] && [dict exists $terminals $b]
                && [dict get $terminals $a] ne [dict get $terminals $b]
                && ![string match VSS* $a]} {
            lappend links $value
        }
    }
    expect {[llength $links] == 2} "links found: $links"
    # A's link (three pitches, 2.4 um) takes the first track, 0.53 um beyond the
    # head contacts, and B's (one pitch) the second, 0.6 um further
    set contacts [expr {2 * 15.0 + 2 * 9.0}]
    set a [expr {$contacts + 2 * 0.11 * 0.53 / 0.3 + 0.088 * 2.4 / 0.3}]
    set b [expr {$contacts + 2 * 0.11 * 1.13 / 0.3 + 0.088 * 0.8 / 0.3}]
    foreach value [lsort -real $links] expected [lsort -real [list $a $b]] {
        expect {abs($value - $expected) / $expected < 0.02} "link $value ohm, by hand $expected ohm"
    }
}

summary
