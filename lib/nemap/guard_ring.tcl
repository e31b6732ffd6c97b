# Closed ptap ring: p+ active, one row of contacts and Metal1, four sides that overlap at the corners

namespace eval nemap::guard_ring {
    variable width 600
    variable contact 300
    variable margin 1000
}

# ring whose inner edge lies margin outside the box
proc nemap::guard_ring::shapes {x1 y1 x2 y2 {width {}} {margin {}}} {
    variable contact
    if {$width eq ""} {set width $::nemap::guard_ring::width}
    if {$margin eq ""} {set margin $::nemap::guard_ring::margin}
    if {$width < $contact + 300} {
        error "nemap: a guard ring needs a width of at least [expr {$contact + 300}] nm"
    }
    set left [expr {$x1 - $margin - $width}]
    set bottom [expr {$y1 - $margin - $width}]
    set right [expr {$x2 + $margin + $width}]
    set top [expr {$y2 + $margin + $width}]
    set sides [list \
        [list $left $bottom $right [expr {$bottom + $width}]] \
        [list $left [expr {$top - $width}] $right $top] \
        [list $left $bottom [expr {$left + $width}] $top] \
        [list [expr {$right - $width}] $bottom $right $top]]

    set inset [expr {($width - $contact) / 2}]
    set out {}
    foreach layer {metal1 psubdiff} {
        foreach side $sides {
            lappend out [concat $layer $side]
        }
    }
    foreach side $sides {
        lassign $side a b c d
        lappend out [list psc [expr {$a + $inset}] [expr {$b + $inset}] \
            [expr {$c - $inset}] [expr {$d - $inset}]]
    }
    list [list $left $bottom $right $top $width] $out
}

# the ring around everything that a description holds so far
proc nemap::guard_ring::around {desc {width {}} {margin {}}} {
    lassign [nemap::bbox $desc] x1 y1 x2 y2
    lassign [shapes $x1 $y1 $x2 $y2 $width $margin] ring out
    foreach shape $out {
        nemap::add_shape desc {*}$shape
    }
    dict set desc ring $ring
    return $desc
}

# the ring around a cell already drawn in Magic, painted into that cell
proc nemap::guard_ring::draw_around {cell {width {}} {margin {}}} {
    load $cell
    select top cell
    set box {}
    foreach v [box values] {
        lappend box [expr {int(round($v * 1000.0 / 5)) * 5}]
    }
    select clear
    lassign [shapes {*}$box $width $margin] ring out
    nemap::draw::shapes $out
    return $ring
}
