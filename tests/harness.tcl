# Test helpers: test, expect, summary

namespace eval harness {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable passed 0
    variable failed {}
}
lappend auto_path [file join $harness::root lib]
package require nemap

# a fresh run folder for one test file
proc harness::folder {name} {
    variable root
    set path [file join $root build tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# a file in the test's run folder (the global folder), its folder made
proc write_file {name text} {
    global folder
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# the body must raise an error whose message matches pattern
proc expect_error {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised, wanted one matching '$pattern'"
    }
    if {![string match -nocase *$pattern* $message]} {
        error "error '$message' does not mention '$pattern'"
    }
}

proc test {name body} {
    if {[catch {uplevel 1 $body} message]} {
        lappend harness::failed $name
        puts "FAIL $name: $message"
    } else {
        incr harness::passed
        puts "pass $name"
    }
}

# failures listed as nemap:tests:NAME in signoff/pending are known misses
proc harness::listed {} {
    variable root
    set names {}
    set path [file join $root signoff pending]
    if {[file exists $path]} {
        set fh [open $path r]
        foreach line [split [read $fh] \n] {
            if {[regexp {^nemap:tests:(\S+)} $line -> name]} {
                lappend names $name
            }
        }
        close $fh
    }
    return $names
}

proc summary {} {
    set listed [harness::listed]
    set unlisted {}
    foreach name $harness::failed {
        if {$name in $listed} {
            puts "listed miss: $name"
        } else {
            lappend unlisted $name
        }
    }
    puts "[set harness::passed] passed, [llength $harness::failed] failed"
    exit [expr {[llength $unlisted] > 0}]
}
