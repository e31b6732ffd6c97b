# Layout check of one cell: tclsh lib/nemap/check_layout.tcl GDS CELL [WORK]
# Prints a figure line and a verdict line, and exits 1 unless the cell passes.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nemap

proc fail {cell message} {
    puts "layout_check $cell: FAIL: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh lib/nemap/check_layout.tcl GDS CELL \[WORK\]"
    exit 2
}
lassign $argv gds cell work
if {$work eq ""} {
    set work [file join build check $cell]
}
if {[catch {nemap::kit_paths} paths]} {
    fail $cell $paths
}
if {![file isfile $gds]} {
    fail $cell "GDS file $gds is missing"
}

file delete -force $work
file mkdir $work
set env(NEMAP_GDS) [file normalize $gds]
set env(NEMAP_CELL) $cell
set env(NEMAP_WORK) [file normalize $work]
set script [file join [file dirname [file normalize [info script]]] magic_check.tcl]
set log [file join $work magic.log]
set status [catch {
    exec magic -dnull -noconsole -rcfile [dict get $paths magicrc] $script \
        < /dev/null > $log 2>@1
}]

set result [file join $work result.txt]
if {![file exists $result]} {
    fail $cell "Magic wrote no result (log in $log)"
}
set fh [open $result r]
set lines [split [string trimright [read $fh] \n] \n]
close $fh
puts [join $lines \n]

# a pass needs Magic's exit status and the verdict line to agree
set verdict [lindex $lines end]
if {$status || ![string match "layout_check $cell: pass" $verdict]} {
    if {!$status} {
        puts "layout_check $cell: FAIL: Magic exited 0 without a pass"
    }
    exit 1
}
exit 0
