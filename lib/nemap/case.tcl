# Parameter sets: one file a cell, one "key value ..." line a parameter

namespace eval nemap::case {}

proc nemap::case::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "nemap: case file $path is missing"
    }
    set fh [open $path r]
    set text [::read $fh]
    close $fh

    set case [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*)\s+(\S.*)$} $line -> key value]} {
            error "nemap: $path line $number: expected 'key value', got '$line'"
        }
        if {[dict exists $case $key]} {
            error "nemap: $path line $number: '$key' is given twice"
        }
        dict set case $key [regexp -all -inline {\S+} $value]
    }
    if {![dict exists $case generator]} {
        error "nemap: $path has no 'generator' line"
    }
    set generator [dict get $case generator]
    if {[info commands ::nemap::${generator}::check] eq ""} {
        error "nemap: $path: unknown generator '$generator'"
    }
    if {![dict exists $case cell]} {
        error "nemap: $path has no 'cell' line"
    }
    set cell [dict get $case cell]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "nemap: $path: '$cell' is not a cell name"
    }
    if {$cell ne [file rootname [file tail $path]]} {
        error "nemap: $path: cell '$cell' differs from the file's name"
    }
    if {[catch {::nemap::${generator}::check $case} params]} {
        error "nemap: $path: $params"
    }
    dict set params generator $generator
    dict set params cell $cell
    dict set params source $path
    return $params
}

# two whole numbers from 1 to max, as written (no sign, point or leading zero)
proc nemap::case::size {case key max} {
    if {![dict exists $case $key]} {
        error "'$key' is missing"
    }
    set value [dict get $case $key]
    if {[llength $value] != 2} {
        error "'$key' needs two whole numbers, not '$value'"
    }
    foreach n $value {
        if {![regexp {^[1-9][0-9]*$} $n] || $n > $max} {
            error "'$key' must be two whole numbers from 1 to $max, not '$value'"
        }
    }
    return $value
}

proc nemap::case::only {case keys} {
    foreach key [dict keys $case] {
        if {$key ni $keys} {
            error "unknown key '$key'"
        }
    }
}
