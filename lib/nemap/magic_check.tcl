# Magic side of the layout check: flatten and extract one cell of a GDS in
# NEMAP_WORK, judge it, and write the figure and verdict lines to result.txt

proc tap_layers {} {
    set layers [dict create]
    set metal [lsort -unique [tech layers *metal1]]
    foreach {kind patterns} $nemap::layout_check::tap_patterns {
        set taps {}
        foreach pattern $patterns {
            lappend taps {*}[tech layers $pattern]
        }
        set taps [lsort -unique $taps]
        set contacts {}
        foreach layer $taps {
            if {$layer in $metal} {
                lappend contacts $layer
            }
        }
        dict set layers $kind [dict create taps $taps contacts $contacts metal $metal]
    }
    return $layers
}

set status [catch {
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require nemap
    set gds $env(NEMAP_GDS)
    set cell $env(NEMAP_CELL)
    set work $env(NEMAP_WORK)
    if {[tech name] ne $nemap::kit} {
        nemap::layout_check::fail "Magic has loaded technology '[tech name]', not $nemap::kit"
    }
    if {$cell ni [nemap::layout_check::gds_structures $gds]} {
        nemap::layout_check::fail "$gds holds no cell $cell"
    }

    drc off
    gds read $gds
    load $cell
    flatten nemap_flat
    load nemap_flat
    cd $work
    save nemap_flat
    extract all

    # the .mag names each layer by its first alias, "tech layers" by another
    set mag [nemap::layout_check::read_mag [file join $work nemap_flat.mag]]
    foreach key {rects triangles} {
        set renamed [dict create]
        dict for {layer list} [dict get $mag $key] {
            dict set renamed [tech layers $layer] $list
        }
        dict set mag $key $renamed
    }
    set ext [nemap::layout_check::read_ext [file join $work nemap_flat.ext]]
    nemap::layout_check::judge $cell $mag $ext [tap_layers]
} result]

set fh [open [file join $env(NEMAP_WORK) result.txt] w]
if {$status} {
    puts stderr $errorInfo
    puts $fh "layout_check $env(NEMAP_CELL): FAIL: $result"
    close $fh
    exit 1
}
lassign $result figures verdict faults
puts $fh $figures
puts $fh $verdict
close $fh
exit [expr {$faults > 0}]
