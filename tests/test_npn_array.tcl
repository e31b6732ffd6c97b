# npn array generator: refusals, built netlists and placement on the grid

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set root $harness::root
set work [harness::folder npn_array]
set build [file join $root lib nemap build.tcl]

proc case_text {pattern size {cell bad_case}} {
    set key [expr {$pattern eq "plain" ? "units" : "tiles"}]
    return "generator npn_array\ncell $cell\npattern $pattern\n$key $size\n"
}

# parameters
test refuses_zero_tiles {
    refused zero [case_text 1to8 "0 1"] "from 1 to 16"
}
test refuses_negative_tiles {
    refused negative [case_text 1to8 "2 -1"] "from 1 to 16"
}
test refuses_fractional_tiles {
    refused fractional [case_text 1to8 "1.5 2"] "from 1 to 16"
}
test refuses_point_zero_tiles {
    refused point_zero [case_text 1to8 "2.0 2"] "from 1 to 16"
}
test refuses_tiles_past_limit {
    refused past_limit [case_text 1to8 "17 1"] "from 1 to 16"
}
test refuses_plain_units_past_limit {
    refused plain_past_limit [case_text plain "7 49"] "from 1 to 48"
}
test refuses_one_number {
    refused one_number [case_text 1to8 "3"] "two whole numbers"
}
test accepts_tiles_at_limit {
    set params [nemap::npn_array::check [dict create generator npn_array cell x \
        pattern 1to8 tiles {16 1}]]
    expect {[dict get $params columns] == 16} "columns [dict get $params columns]"
}
test accepts_plain_units_at_limit {
    set params [nemap::npn_array::check [dict create generator npn_array cell x \
        pattern plain units {48 1}]]
    expect {[dict get $params columns] == 48} "columns [dict get $params columns]"
}
test refuses_unknown_pattern {
    refused pattern [case_text 1to6 "1 1"] "pattern must be 1to8 or plain"
}
test refuses_units_on_1to8 {
    refused units_on_1to8 "generator npn_array\ncell bad_case\npattern 1to8\nunits 1 1\n" \
        "takes 'tiles'"
}

# case files
test refuses_missing_case_file {
    refused missing "" "is missing"
}
test refuses_garbled_line {
    refused garbled "generator npn_array\ncell bad_case\npattern\ntiles 1 1\n" "expected 'key value'"
}
test refuses_binary_garbage {
    refused garbage "cell bad_case\n\x01\x02\xff\xfe tiles\n" "expected 'key value'"
}
test refuses_repeated_key {
    refused repeated "[case_text 1to8 {1 1}]tiles 2 2\n" "given twice"
}
test refuses_unknown_key {
    refused unknown_key "[case_text 1to8 {1 1}]pitch 7000\n" "unknown key 'pitch'"
}
test refuses_unknown_generator {
    refused generator "generator npn_ring\ncell bad_case\n" "unknown generator"
}
test refuses_cell_unlike_file_name {
    lassign [build_case renamed [case_text 1to8 "1 1"]] status output out
    expect {$status == 0} "the clean case failed: $output"
    set folder [file join $work renamed]
    file rename [file join $folder bad_case.case] [file join $folder other.case]
    set out [file join $folder out2]
    set status [catch {exec env PDK=ihp-sg13g2 tclsh $build \
        [file join $folder other.case] $out 2>@1} output]
    expect {$status != 0} "the build passed"
    expect {[string match "*differs from the file's name*" $output]} $output
    expect {![file exists $out]} "the refused build wrote $out"
}

# kit
test refuses_kit_nokit {
    refused nokit [case_text 1to8 "1 1"] "kit 'nokit' is not supported" {PDK=nokit}
}
test refuses_pdk_root_unset {
    refused no_root [case_text 1to8 "1 1"] "PDK_ROOT is not set" {--unset=PDK_ROOT}
}
test refuses_pdk_root_without_kit {
    refused empty_root [case_text 1to8 "1 1"] "is missing" [list PDK_ROOT=$work]
}

# built views of every case
proc read_netlist {cell} {
    global root
    set path [file join $root build spice $cell.spice]
    expect {[file exists $path]} "$path is not built; run make first"
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set devices {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lappend devices $line
        }
    }
    list $text $devices
}

proc expected_counts {params} {
    set nx [dict get $params columns]
    set ny [dict get $params rows]
    if {[dict get $params pattern] eq "1to8"} {
        set all [expr {(3 * $nx + 2) * (3 * $ny + 2)}]
        return [dict create Q1 [expr {$nx * $ny}] Q2 [expr {8 * $nx * $ny}] \
            D [expr {$all - 9 * $nx * $ny}]]
    }
    set all [expr {($nx + 2) * ($ny + 2)}]
    return [dict create Q [expr {$nx * $ny}] D [expr {$all - $nx * $ny}]]
}

set cases [lsort [glob -directory [file join $root tests cases] npn_*.case]]
foreach path $cases {
    set params [nemap::case::read $path]
    set cell [dict get $params cell]

    test netlist_counts_$cell {
        lassign [read_netlist $cell] text devices
        set counts [dict create]
        foreach line $devices {
            set fields [regexp -all -inline {\S+} $line]
            expect {[llength $fields] == 7} "not a four-pin unit: $line"
            lassign $fields name c b e s model nx
            expect {$model eq "npn13G2" && $nx eq "Nx=1"} "not one kit unit: $line"
            regexp {^X([A-Z0-9]+)_\d+$} $name -> role
            set net [expr {$role eq "D" ? "VSS" : $role}]
            expect {$c eq $net && $b eq $net && $e eq "VSS" && $s eq "VSS"} "wrong pins: $line"
            dict incr counts $role
        }
        set want [expected_counts $params]
        foreach role [dict keys $want] {
            set got [expr {[dict exists $counts $role] ? [dict get $counts $role] : 0}]
            expect {$got == [dict get $want $role]} "$role: $got units, want [dict get $want $role]"
        }
        expect {[dict size $counts] == [dict size $want]} "roles [dict keys $counts]"
        expect {![regexp -nocase {\sm\s*=} $text]} "an m= multiplier is in the netlist"
    }

    test grid_$cell {
        set library [nemap::gds::read [file join $root build gds $cell.gds]]
        expect {[nemap::gds::nm_per_unit $library] == 1.0} "database unit is not 1 nm"
        set top [dict get $library structures $cell]
        set seen [dict create]
        set pitch_x $nemap::npn_array::pitch_x
        set pitch_y $nemap::npn_array::pitch_y
        expect {$pitch_x % 5 == 0 && $pitch_y % 5 == 0} "pitch off the grid"
        foreach sref [dict get $top srefs] {
            lassign [dict get $sref xy] x y
            expect {[dict get $sref sname] eq "npn13G2"} "unexpected cell [dict get $sref sname]"
            expect {$x % 5 == 0 && $y % 5 == 0} "unit at $x $y is off the 5 nm grid"
            expect {$x % $pitch_x == 0 && $y % $pitch_y == 0} "unit at $x $y is off the pitch"
            expect {[dict get $sref angle] == 0 && ![dict get $sref reflect]} "unit at $x $y is turned"
            expect {![dict exists $seen $x,$y]} "two units at $x $y"
            dict set seen $x,$y 1
        }
        expect {[llength [dict get $top arefs]] == 0} "arrays of references are not expected"
        lassign [read_netlist $cell] text devices
        expect {[dict size $seen] == [llength $devices]} \
            "[dict size $seen] units in the GDS, [llength $devices] in the netlist"
        foreach shape [dict get $top boundaries] {
            foreach v [dict get $shape xy] {
                expect {$v % 5 == 0} "a shape on layer [dict get $shape layer] is off the grid at $v"
            }
        }
    }
}

test reference_array_7x7 {
    lassign [read_netlist npn_1to8_7x7] text devices
    expect {[llength [lsearch -all $devices XQ1_*]] == 49} "Q1 count"
    expect {[llength [lsearch -all $devices XQ2_*]] == 392} "Q2 count"
    expect {[llength [lsearch -all $devices XD_*]] == 88} "dummy count"
}
test reference_q3_7x7 {
    lassign [read_netlist npn_plain_7x7] text devices
    expect {[llength [lsearch -all $devices XQ_*]] == 49} "Q count"
    expect {[llength [lsearch -all $devices XD_*]] == 32} "dummy count"
}

# Q1 sits in the centre of every tile
test q1_at_tile_centres {
    set desc [nemap::npn_array::describe [dict create cell t pattern 1to8 columns 2 rows 3]]
    set centres {}
    foreach device [dict get $desc devices] {
        set place [dict get $device place]
        if {[dict get $place role] eq "Q1"} {
            lappend centres [list [dict get $place column] [dict get $place row]]
        }
    }
    expect {[lsort $centres] eq [lsort {{2 2} {5 2} {2 5} {5 5} {2 8} {5 8}}]} "Q1 at $centres"
}

summary
