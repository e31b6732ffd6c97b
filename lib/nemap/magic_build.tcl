# Magic side of a build: draw one case and write both views into NEMAP_OUT

if {[catch {
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require nemap
    set paths [nemap::kit_paths]
    set params [nemap::case::read $env(NEMAP_CASE)]
    set desc [nemap::[dict get $params generator]::describe $params]
    set cell [dict get $desc cell]
    drc off
    nemap::draw::read_kit_cells $paths
    nemap::draw::cell $desc
    set gds [file join $env(NEMAP_OUT) $cell.gds]
    nemap::draw::write_gds $cell $gds
    nemap::draw::add_gds_boxes $desc $gds
    nemap::netlist::write $desc [file join $env(NEMAP_OUT) $cell.spice]
} message]} {
    puts stderr "nemap: build failed: $message"
    exit 1
}
exit 0
