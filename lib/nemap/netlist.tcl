# SPICE view of a description

namespace eval nemap::netlist {}

proc nemap::netlist::text {desc} {
    set cell [dict get $desc cell]
    set lines [list "* $cell, written by the nemap generators; do not edit" \
        ".subckt $cell [join [dict get $desc ports]]"]
    foreach device [dict get $desc devices] {
        set line "[dict get $device name] [join [dict get $device pins]] [dict get $device model]"
        dict for {key value} [dict get $device params] {
            append line " $key=$value"
        }
        lappend lines $line
    }
    lappend lines ".ends $cell" ""
    join $lines \n
}

proc nemap::netlist::write {desc path} {
    set fh [open $path w]
    puts -nonewline $fh [text $desc]
    close $fh
}
