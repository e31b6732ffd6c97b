# SPICE view of a description

namespace eval nemap::netlist {}

proc nemap::netlist::text {desc} {
    set cell [dict get $desc cell]
    set lines [list "* $cell, written by the nemap generators; do not edit" \
        ".subckt $cell [join [dict get $desc ports]]"]
    foreach device [dict get $desc devices] {
        lappend lines [device_line $device]
    }
    lappend lines ".ends $cell" ""
    join $lines \n
}

# one instance line: name, pins, model and parameters
proc nemap::netlist::device_line {device} {
    set line "[dict get $device name] [join [dict get $device pins]] [dict get $device model]"
    dict for {key value} [dict get $device params] {
        append line " $key=$value"
    }
    return $line
}

proc nemap::netlist::write {desc path} {
    set fh [open $path w]
    puts -nonewline $fh [text $desc]
    close $fh
}
