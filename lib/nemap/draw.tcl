# Layout view of a description, drawn in Magic with the kit's technology

namespace eval nemap::draw {}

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
    foreach device [dict get $desc devices] {
        set place [dict get $device place]
        getcell [dict get $place cell] child 0 0 parent \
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

proc nemap::draw::write_gds {cell path} {
    load $cell
    gds write $path
    if {![file exists $path]} {
        error "nemap: Magic wrote no GDS for $cell"
    }
}
