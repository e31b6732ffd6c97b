# Nemap: layout generators for the 1.2 V devices of IHP SG13G2

namespace eval nemap {
    variable version 0.1
    variable home [file dirname [file normalize [info script]]]
    variable kit ihp-sg13g2

    # every coordinate is in nm and sits on this grid
    variable grid_nm 5
}

# kit and environment
proc nemap::kit_paths {} {
    variable kit
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "nemap: PDK_ROOT is not set; it must name the folder that holds $kit"
    }
    set name [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    if {$name ne $kit} {
        error "nemap: kit '$name' is not supported; set PDK=$kit"
    }
    set root [file join $env(PDK_ROOT) $kit]
    set paths [dict create \
        root $root \
        magicrc [file join $root libs.tech magic $kit.magicrc] \
        primitives [file join $root libs.ref sg13g2_pr gds sg13g2_pr.gds] \
        models [file join $root libs.tech ngspice models] \
        osdi [file join $root libs.tech ngspice osdi]]
    foreach key {magicrc primitives} {
        if {![file readable [dict get $paths $key]]} {
            error "nemap: the kit file [dict get $paths $key] is missing"
        }
    }
    foreach file {cornerMOSlv.lib cornerMOShv.lib cornerRES.lib cornerCAP.lib cornerHBT.lib} {
        if {![file readable [file join [dict get $paths models] $file]]} {
            error "nemap: the kit file [file join [dict get $paths models] $file] is missing"
        }
    }
    return $paths
}

# The .spiceinit of a bench's run folder: one thread and the kit's OSDI
# models, each checked; extra lines (a seed, say) follow.
proc nemap::spiceinit {folder args} {
    set osdi [dict get [kit_paths] osdi]
    set lines [list "set num_threads=1"]
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $name.osdi]
        if {![file readable $path]} {
            error "nemap: the kit file $path is missing"
        }
        lappend lines "osdi $path"
    }
    file mkdir $folder
    set fh [open [file join $folder .spiceinit] w]
    puts $fh [join [concat $lines $args] \n]
    close $fh
}

# the lines of a SPICE netlist, each continuation line joined to its line
proc nemap::spice_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "nemap: netlist $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set lines {}
    foreach line [split [string map [list \r {}] $text] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# grid
proc nemap::on_grid {nm} {
    variable grid_nm
    expr {[string is integer -strict $nm] && $nm % $grid_nm == 0}
}

proc nemap::um {nm} {
    if {![on_grid $nm]} {
        error "nemap: coordinate $nm nm is off the 5 nm grid"
    }
    format %.3fum [expr {$nm / 1000.0}]
}

# nm as a plain number of um, as the kit's procedures and netlists take it
proc nemap::um_plain {nm} {
    if {![on_grid $nm]} {
        error "nemap: size $nm nm is off the 5 nm grid"
    }
    if {$nm == 0} {
        return 0
    }
    set text [format %.3f [expr {$nm / 1000.0}]]
    string trimright [string trimright $text 0] .
}

# description: one dict that both views are written from
proc nemap::description {cell ports} {
    dict create cell $cell ports $ports devices {} shapes {} labels {}
}

proc nemap::add_device {descVar name model pins params place} {
    upvar 1 $descVar desc
    dict lappend desc devices [dict create name $name model $model pins $pins \
        params $params place $place]
}

proc nemap::add_shape {descVar layer x1 y1 x2 y2} {
    upvar 1 $descVar desc
    foreach v [list $x1 $y1 $x2 $y2] {
        if {![on_grid $v]} {
            error "nemap: shape on $layer at $v nm is off the 5 nm grid"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "nemap: empty shape on $layer ($x1 $y1 $x2 $y2)"
    }
    dict lappend desc shapes [list $layer $x1 $y1 $x2 $y2]
}

proc nemap::add_label {descVar text layer x1 y1 x2 y2} {
    upvar 1 $descVar desc
    dict lappend desc labels [list $text $layer $x1 $y1 $x2 $y2]
}

# bounding box of shapes and placed cells, in nm
proc nemap::bbox {desc} {
    set boxes {}
    foreach shape [dict get $desc shapes] {
        lappend boxes [lrange $shape 1 4]
    }
    foreach device [dict get $desc devices] {
        set place [dict get $device place]
        lassign [dict get $place outline] x1 y1 x2 y2
        set x [dict get $place x]
        set y [dict get $place y]
        lappend boxes [list [expr {$x + $x1}] [expr {$y + $y1}] \
            [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    if {[llength $boxes] == 0} {
        error "nemap: [dict get $desc cell] is empty"
    }
    lassign [lindex $boxes 0] left bottom right top
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    list $left $bottom $right $top
}

foreach part {case netlist npn_array resistor_array guard_ring draw gds layout_check} {
    source [file join $nemap::home $part.tcl]
}
unset part

package provide nemap $nemap::version
