# Build one case: tclsh lib/nemap/build.tcl CASE OUT
# Writes OUT/gds/CELL.gds and OUT/spice/CELL.spice, or nothing at all.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nemap

proc fail {message} {
    puts stderr $message
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh lib/nemap/build.tcl CASE OUT"
}
lassign $argv case out

# refuse before anything is written
if {[catch {
    set paths [nemap::kit_paths]
    set params [nemap::case::read $case]
    set desc [nemap::[dict get $params generator]::describe $params]
} message]} {
    fail $message
}
set cell [dict get $desc cell]

set work [file join $out tmp $cell]
file delete -force $work
file mkdir $work [file join $out log]
set log [file join $out log $cell.log]
set env(NEMAP_CASE) [file normalize $case]
set env(NEMAP_OUT) [file normalize $work]
set script [file join [file dirname [file normalize [info script]]] magic_build.tcl]
set status [catch {
    exec magic -dnull -noconsole -rcfile [dict get $paths magicrc] $script \
        < /dev/null > $log 2>@1
} message]
if {$status} {
    file delete -force $work
    fail "nemap: Magic failed on $cell (log in $log): $message"
}

foreach {view ext} {gds gds spice spice} {
    set built [file join $work $cell.$ext]
    if {![file exists $built]} {
        file delete -force $work
        fail "nemap: Magic wrote no $view view for $cell (log in $log)"
    }
}
foreach {view ext} {gds gds spice spice} {
    file mkdir [file join $out $view]
    file rename -force [file join $work $cell.$ext] [file join $out $view $cell.$ext]
}
file delete -force $work
catch {file delete [file join $out tmp]}
puts "nemap: $cell: [llength [dict get $desc devices]] units, gds and spice in $out"
