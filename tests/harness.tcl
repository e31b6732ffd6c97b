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

# run the build on a case in a fresh folder under the test's own (the global work);
# returns {status output folder}
proc build_case {name text {environment {}}} {
    global work
    set build [file join $harness::root lib nemap build.tcl]
    set folder [file join $work $name]
    file mkdir $folder
    set case [file join $folder [lindex [regexp -inline {cell\s+(\S+)} $text] 1].case]
    if {$text ne ""} {
        set fh [open $case w]
        puts -nonewline $fh $text
        close $fh
    } else {
        set case [file join $folder absent.case]
    }
    set out [file join $folder out]
    set options [lsearch -all -inline $environment -*]
    set names [lsearch -all -inline -not $environment -*]
    set command [list env {*}$options PDK=ihp-sg13g2 {*}$names tclsh $build $case $out]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    list $status $output $out
}

proc refused {name text pattern {environment {}}} {
    lassign [build_case $name $text $environment] status output out
    expect {$status != 0} "the build passed: $output"
    expect {[string match -nocase *$pattern* $output]} "message '$output' lacks '$pattern'"
    expect {![file exists $out]} "the refused build wrote $out"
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
