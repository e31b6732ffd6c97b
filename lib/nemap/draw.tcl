# Layout view of a description, drawn in Magic with the kit's technology

namespace eval nemap::draw {
    # cells that the kit's procedures made for the last cell drawn
    variable made {}
}

proc nemap::draw::require_magic {} {
    if {[info commands ::magic::tech] eq "" && [info commands tech] eq ""} {
        error "nemap: drawing needs Magic"
    }
    if {[tech name] ne $::nemap::kit} {
        error "nemap: Magic has loaded technology '[tech name]', not $::nemap::kit"
    }
}

# kit cells keep their own GDS: the deck refuses what Magic would write for them
proc nemap::draw::read_kit_cells {paths} {
    gds readonly true
    gds rescale false
    gds read [dict get $paths primitives]
}

proc nemap::draw::box_at {x1 y1 x2 y2} {
    box [nemap::um $x1] [nemap::um $y1] [nemap::um $x2] [nemap::um $y2]
}

proc nemap::draw::shapes {shapes} {
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        box_at $x1 $y1 $x2 $y2
        paint $layer
    }
}

proc nemap::draw::cell {desc} {
    require_magic
    set cell [dict get $desc cell]
    load $cell -silent
    box values 0 0 0 0
    variable made
    set made [dict create]
    foreach device [dict get $desc devices] {
        set place [dict get $device place]
        if {[dict exists $place gencell]} {
            set child [generated $made [dict get $place gencell]]
            dict set made [dict get $place gencell] $child
            load $cell
        } else {
            set child [dict get $place cell]
        }
        getcell $child child 0 0 parent \
            [nemap::um [dict get $place x]] [nemap::um [dict get $place y]]
    }
    shapes [dict get $desc shapes]
    set index 0
    foreach label [dict get $desc labels] {
        lassign $label text layer x1 y1 x2 y2
        box_at $x1 $y1 $x2 $y2
        label $text c $layer
        port make [incr index]
    }
    select clear
    return $cell
}

# A device from the kit's Magic procedure, made once for each set of
# parameters. Its origin is the centre of the device.
proc nemap::draw::generated {made spec} {
    if {[dict exists $made $spec]} {
        return [dict get $made $spec]
    }
    lassign $spec procedure parameters
    if {[catch {magic::gencell_makecell $procedure {*}$parameters} child] || $child eq ""} {
        error "nemap: the kit's $procedure procedure failed for $parameters: $child"
    }
    load $child
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "nemap: the kit's $procedure procedure drew nothing for $parameters"
    }
    return $child
}

proc nemap::draw::write_gds {cell path} {
    load $cell
    gds write $path
    if {![file exists $path]} {
        error "nemap: Magic wrote no GDS for $cell"
    }
}

# Layers that Magic does not write, added to the GDS structure of each
# generated device that asks for them
proc nemap::draw::add_gds_boxes {desc path} {
    variable made
    set done {}
    foreach device [dict get $desc devices] {
        set place [dict get $device place]
        if {![dict exists $place gds_boxes] || [llength [dict get $place gds_boxes]] == 0} {
            continue
        }
        set child [dict get $made [dict get $place gencell]]
        if {$child in $done} {
            continue
        }
        nemap::gds::add_boxes $path $child [dict get $place gds_boxes]
        lappend done $child
    }
}
