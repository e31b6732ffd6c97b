# GDS reader: a built cell, and files that are missing, cut off or not GDS

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set root $harness::root
set work [harness::folder gds]
set built [file join $root build gds npn_1to8_1x1.gds]

proc copy_cut {name bytes} {
    global built work
    set fh [open $built rb]
    set data [read $fh]
    close $fh
    set path [file join $work $name.gds]
    set fh [open $path wb]
    puts -nonewline $fh [string range $data 0 [expr {$bytes - 1}]]
    close $fh
    return $path
}

test reads_built_cell {
    set library [nemap::gds::read $built]
    set top [dict get $library structures npn_1to8_1x1]
    expect {[llength [dict get $top srefs]] == 25} "[llength [dict get $top srefs]] units"
    set labels {}
    foreach text [dict get $top texts] {
        lappend labels [dict get $text string]
    }
    expect {[lsort $labels] eq {Q1 Q2 VSS}} "labels $labels"
}

# 1 nm in metres: 0x3944B82FA09B5A54 is 1e-9
test real8_one_nm {
    set value [nemap::gds::real8 [binary format H* 3944B82FA09B5A54]]
    expect {abs($value - 1e-9) < 1e-20} "got $value"
}
test real8_negative {
    set value [nemap::gds::real8 [binary format H* C110000000000000]]
    expect {$value == -1.0} "got $value"
}

test refuses_missing_file {
    expect_error {nemap::gds::read [file join $work absent.gds]} "is missing"
}
test refuses_cut_record {
    set size [file size $built]
    expect_error {nemap::gds::read [copy_cut cut [expr {$size / 2 + 1}]]} "cut off"
}
test refuses_missing_endlib {
    set size [file size $built]
    expect_error {nemap::gds::read [copy_cut no_endlib [expr {$size - 4}]]} "ENDLIB"
}
test refuses_text_file {
    set path [file join $work text.gds]
    set fh [open $path w]
    puts $fh "this is not a stream file"
    close $fh
    expect_error {nemap::gds::read $path} "record"
}

summary
