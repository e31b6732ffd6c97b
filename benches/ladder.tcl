# Trim ladder bench: resistance of the R2 and R4 ladders over corners, temperatures and codes

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap
package require nemap::measure
package require nemap::bench

namespace eval ladder {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable simulator ngspice

    variable ladders {
        r2 {name R2 cell trim_ladder_r2 instance XL2a lsb 182.3 trimmed 761.3e3}
        r4 {name R4 cell trim_ladder_r4 instance XL4a lsb 195.5 trimmed 490.8e3}
    }
    variable driver trim_driver

    # Bias from `tclsh benches/ladder.tcl -mode bias -run bias`, the whole
    # bandgap of build/spice/tb_supply.spice at code 512/512. Per corner and
    # temperature at the corner's VDD: each ladder's P voltage (V) and its
    # current (A, positive from P to N), the current of the R2 string and of
    # R4, and VH (V). Under supplies, VH at 27 C for each VDD of the supply
    # figure.
    variable bias {
        tt {
            temps {
                -40 {r2 {0.2339 8.8111e-07} r4 {0.6644 -6.6271e-08} vh 0.7967}
                27 {r2 {0.1942 7.2471e-07} r4 {0.5517 -7.1023e-08} vh 0.7939}
                120 {r2 {0.1362 4.9951e-07} r4 {0.3872 -7.3831e-08} vh 0.7822}
            }
            supplies {1.08 0.7920 1.32 0.7952}
        }
        slow_cold {
            temps {
                -40 {r2 {0.2354 8.0606e-07} r4 {0.6686 -6.0395e-08} vh 0.8011}
                27 {r2 {0.1961 6.6527e-07} r4 {0.5571 -6.4801e-08} vh 0.8005}
                120 {r2 {0.1388 4.6211e-07} r4 {0.3943 -6.7627e-08} vh 0.7977}
            }
            supplies {1.08 0.8005 1.32 0.8037}
        }
        fast_hot {
            temps {
                -40 {r2 {0.2331 9.7532e-07} r4 {0.6619 -7.3534e-08} vh 0.7911}
                27 {r2 {0.1932 8.0068e-07} r4 {0.5484 -7.8749e-08} vh 0.7838}
                120 {r2 {0.1345 5.4999e-07} r4 {0.3829 -8.1586e-08} vh 0.7396}
            }
            supplies {1.08 0.7805 1.32 0.7838}
        }
        slow_mos_fast_passives {
            temps {
                -40 {r2 {0.2331 9.7498e-07} r4 {0.6619 -7.3452e-08} vh 0.7952}
                27 {r2 {0.1931 8.0014e-07} r4 {0.5484 -7.8603e-08} vh 0.7933}
                120 {r2 {0.1348 5.4825e-07} r4 {0.3829 -8.1485e-08} vh 0.7893}
            }
            supplies {1.08 0.7933 1.32 0.7964}
        }
        fast_mos_slow_passives {
            temps {
                -40 {r2 {0.2354 8.0638e-07} r4 {0.6686 -6.0460e-08} vh 0.7961}
                27 {r2 {0.1962 6.6581e-07} r4 {0.5571 -6.4901e-08} vh 0.7893}
                120 {r2 {0.1385 4.6377e-07} r4 {0.3943 -6.7700e-08} vh 0.7380}
            }
            supplies {1.08 0.7859 1.32 0.7893}
        }
        fast_hot_low_supply {
            temps {
                -40 {r2 {0.2331 9.7530e-07} r4 {0.6619 -7.3543e-08} vh 0.7872}
                27 {r2 {0.1932 8.0066e-07} r4 {0.5484 -7.8756e-08} vh 0.7805}
                120 {r2 {0.1345 5.4996e-07} r4 {0.3828 -8.1594e-08} vh 0.7367}
            }
            supplies {1.08 0.7805 1.32 0.7838}
        }
    }

    variable corners {
        tt                     {mos mos_tt res res_typ cap cap_typ hbt hbt_typ vdd 1.2}
        slow_cold              {mos mos_ss res res_wcs cap cap_wcs hbt hbt_wcs vdd 1.08}
        fast_hot               {mos mos_ff res res_bcs cap cap_bcs hbt hbt_bcs vdd 1.32}
        slow_mos_fast_passives {mos mos_ss res res_bcs cap cap_bcs hbt hbt_bcs vdd 1.08}
        fast_mos_slow_passives {mos mos_ff res res_wcs cap cap_wcs hbt hbt_wcs vdd 1.32}
        fast_hot_low_supply    {mos mos_ff res res_bcs cap cap_bcs hbt hbt_bcs vdd 1.08}
    }

    variable temps {-40 27 120}
    variable hot 120
    variable codes {0 512 511 1023}
    variable open_code 0
    variable closed_code 1023
    variable supply_code 511
    variable supplies {1.08 1.32}
    variable limits {closed 0.3 temperature 0.05 supply 0.05 gate 1e-9 margin 0.3}

    # Passes of the far-pin voltage per code. Each pass sets the far pin from
    # the resistance of the pass before, so three land within a fraction of a
    # percent of the target current unless the gates are far from linear.
    variable passes 3

    # first guess of a closed gate's resistance
    variable gate_guess 1000

    variable switch_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable resistor_models {rppd rsil rhigh}
}

# figures

proc ladder::number {value what} {
    nemap::measure::number $value $what
}

# The closed gates leak from the bit lines into the ladder, and the leak
# leaves by both pins. We take the current at the pin that carries less of
# the leak with both pins at the node voltage (rest), less its rest current.
# The mean of the two pins would be wrong by half of the change of the leak
# between rest and bias.
proc ladder::through {into out rest_into rest_out} {
    set into [number $into "current into p"]
    set out [number $out "current out of n"]
    set rest_into [number $rest_into "current into p at rest"]
    set rest_out [number $rest_out "current out of n at rest"]
    if {abs($rest_into) <= abs($rest_out)} {
        return [expr {$into - $rest_into}]
    }
    expr {$out - $rest_out}
}

proc ladder::resistance {dv current} {
    set dv [number $dv "ladder voltage"]
    set current [number $current "ladder current"]
    if {$current == 0} {
        error "ladder: no current through the ladder"
    }
    set ohms [expr {$dv / $current}]
    if {$ohms <= 0} {
        error [format "ladder: %g V across the ladder drives %g A the other way" $dv $current]
    }
    return $ohms
}

proc ladder::ideal {code lsb} {
    nemap::measure::trim_ohms $code $lsb
}

proc ladder::error_lsb {ohms code lsb} {
    set ohms [number $ohms "ladder resistance"]
    expr {($ohms - [ideal $code $lsb]) / double($lsb)}
}

proc ladder::percent {ohms trimmed} {
    set ohms [number $ohms "resistance"]
    set trimmed [number $trimmed "trimmed resistor"]
    if {$trimmed <= 0} {
        error "ladder: trimmed resistor $trimmed must be positive"
    }
    expr {100.0 * $ohms / $trimmed}
}

proc ladder::worst {values} {
    if {[llength $values] == 0} {
        error "ladder: no values to take the worst of"
    }
    set values [lmap value $values {number $value "value"}]
    tcl::mathfunc::max {*}$values
}

# the value farthest from zero, with its sign
proc ladder::largest {values} {
    if {[llength $values] == 0} {
        error "ladder: no values to take the largest of"
    }
    set best {}
    foreach value $values {
        set value [number $value "value"]
        if {$best eq "" || abs($value) > abs($best)} {
            set best $value
        }
    }
    return $best
}

proc ladder::within {value limit} {
    set value [number $value "figure"]
    set limit [number $limit "limit"]
    if {$limit <= 0} {
        error "ladder: limit $limit must be positive"
    }
    expr {abs($value) < $limit}
}

proc ladder::at_least {value limit} {
    set value [number $value "figure"]
    set limit [number $limit "limit"]
    expr {$value >= $limit}
}

# All the current that the gate pins carry, whatever its direction. The
# NMOS gates push current into the string and the PMOS gates draw it out, and
# a sum with signs would hide much of both.
proc ladder::gate_current {currents} {
    if {[llength $currents] == 0} {
        error "ladder: no gate currents"
    }
    set total 0.0
    foreach current $currents {
        set total [expr {$total + abs([number $current "gate current"])}]
    }
    return $total
}

# lowest open PMOS gate above the highest node of the resistor string
proc ladder::margin {gates nodes} {
    if {[llength $gates] == 0 || [llength $nodes] == 0} {
        error "ladder: no gate or no node voltages for the margin"
    }
    set gates [lmap value $gates {number $value "gate voltage"}]
    set nodes [lmap value $nodes {number $value "node voltage"}]
    expr {[tcl::mathfunc::min {*}$gates] - [tcl::mathfunc::max {*}$nodes]}
}

# The worst of a list of value and place pairs: the greatest (max), the
# least (min) or the farthest from zero (largest). Returns the pair.
proc ladder::pick {pairs mode} {
    if {[llength $pairs] == 0} {
        error "ladder: nothing to pick the worst of"
    }
    if {$mode ni {max min largest}} {
        error "ladder: unknown way '$mode' to pick the worst"
    }
    set best {}
    foreach pair $pairs {
        lassign $pair value place
        set value [number $value "value at $place"]
        if {$best eq ""} {
            set best [list $value $place]
            continue
        }
        set old [lindex $best 0]
        switch $mode {
            max {set better [expr {$value > $old}]}
            min {set better [expr {$value < $old}]}
            largest {set better [expr {abs($value) > abs($old)}]}
        }
        if {$better} {
            set best [list $value $place]
        }
    }
    return $best
}

# bias

proc ladder::corner_bias {corner} {
    variable bias
    if {![dict exists $bias $corner]} {
        error "ladder: no bias for corner $corner"
    }
    dict get $bias $corner
}

# the ladder's P voltage, its current and VH at temp
proc ladder::bias_at {ladder corner temp} {
    set temps [dict get [corner_bias $corner] temps]
    set temp [number $temp "temperature"]
    foreach {key values} $temps {
        if {$key == $temp} {
            if {![dict exists $values $ladder] || ![dict exists $values vh]} {
                error "ladder: no bias of $ladder at $temp C for corner $corner"
            }
            lassign [dict get $values $ladder] node current
            return [list $node $current [dict get $values vh]]
        }
    }
    error "ladder: no bias at $temp C for corner $corner"
}

proc ladder::supply_vh {corner vdd} {
    set supplies [dict get [corner_bias $corner] supplies]
    set vdd [number $vdd "VDD"]
    foreach {key vh} $supplies {
        if {abs($key - $vdd) < 1e-9} {
            return $vh
        }
    }
    error "ladder: no VH at VDD $vdd V for corner $corner"
}

# W/L in um
proc ladder::size {text} {
    if {![regexp {^([0-9.]+)/([0-9.]+)$} $text -> width length]
            || ![string is double -strict $width] || ![string is double -strict $length]
            || $width <= 0 || $length <= 0} {
        error "ladder: gate size '$text' is not W/L in um"
    }
    list $width $length
}

# netlist

proc ladder::read_lines {path} {
    if {[catch {nemap::spice_lines $path} lines]} {
        error "ladder: $lines"
    }
    return $lines
}

proc ladder::words {line} {
    regexp -all -inline {\S+} $line
}

# index of the .subckt line of cell and of its .ends
proc ladder::find_cell {lines cell path} {
    set start -1
    set index 0
    foreach line $lines {
        set words [words $line]
        set keyword [string tolower [lindex $words 0]]
        if {$start < 0 && $keyword eq ".subckt"
                && [string equal -nocase [lindex $words 1] $cell]} {
            set start $index
        } elseif {$start >= 0 && $keyword eq ".ends"} {
            return [list $start $index]
        }
        incr index
    }
    if {$start < 0} {
        error "ladder: $path has no subcircuit $cell"
    }
    error "ladder: subcircuit $cell in $path has no .ends"
}

# the nodes and the model of an instance line, parameters left out
proc ladder::device {line} {
    set nodes {}
    foreach word [lrange [words $line] 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes [string tolower $word]
    }
    list [lrange $nodes 0 end-1] [lindex $nodes end]
}

# Pins are matched by name, so the schematic may order them as it likes.
# Bus bits may be written as G[3] or as G3, and each bus has bits 0 to 9.
# Returns the bench's name of each pin in the cell's order: the fixed pins
# as they are and the bits as bus and index, such as gb3.
proc ladder::pins_of {lines cell path fixed buses} {
    lassign [find_cell $lines $cell $path] start
    set names {}
    foreach word [lrange [words [lindex $lines $start]] 2 end] {
        if {[string match -nocase params:* $word] || [string match *=* $word]} {
            break
        }
        set name [string tolower $word]
        if {$name in $fixed} {
            set pin $name
        } elseif {[regexp {^([a-z_]+)(?:\[([0-9])\]|([0-9]))$} $name -> bus index plain]
                && $bus in $buses} {
            set pin $bus$index$plain
        } else {
            error "ladder: subcircuit $cell has pin '$word', expected [join $fixed {, }]\
                and bits 0 to 9 of [join $buses {, }]"
        }
        if {$pin in $names} {
            error "ladder: subcircuit $cell has pin $pin twice"
        }
        lappend names $pin
    }
    foreach pin $fixed {
        if {$pin ni $names} {
            error "ladder: subcircuit $cell has no pin $pin"
        }
    }
    foreach bus $buses {
        foreach bit {0 1 2 3 4 5 6 7 8 9} {
            if {"$bus$bit" ni $names} {
                error "ladder: subcircuit $cell has no pin for $bus$bit"
            }
        }
    }
    return $names
}

proc ladder::cell_pins {path cell} {
    pins_of [read_lines $path] $cell $path {p n vss} {g gb}
}

proc ladder::driver_pins {path cell} {
    pins_of [read_lines $path] $cell $path {vh vss} {trim g gb}
}

# The internal nodes of the resistor string: the nodes of the cell's own
# resistors other than its pins.
proc ladder::string_nodes {path cell} {
    variable resistor_models
    set lines [read_lines $path]
    lassign [find_cell $lines $cell $path] start end
    set pins [lmap word [lrange [words [lindex $lines $start]] 2 end] {string tolower $word}]
    set nodes {}
    foreach line [lrange $lines $start+1 $end-1] {
        set first [string tolower [string index [lindex [words $line] 0] 0]]
        lassign [device $line] terminals model
        if {$first eq "r" || ($first eq "x" && $model in $resistor_models)} {
            foreach node [lrange [words $line] 1 2] {
                set node [string tolower $node]
                if {$node ni $pins && $node ni $nodes} {
                    lappend nodes $node
                }
            }
        }
    }
    if {[llength $nodes] == 0} {
        error "ladder: subcircuit $cell has no resistor string"
    }
    foreach node $nodes {
        if {![regexp {^\w+$} $node]} {
            error "ladder: node '$node' of subcircuit $cell is not a plain name"
        }
    }
    return $nodes
}

# A pass device is a kit MOS inside the cell with neither drain nor source on
# the cell's vdd or vss.
proc ladder::resize {lines cell path sizes} {
    lassign [find_cell $lines $cell $path] start end
    set supplies {}
    foreach word [lrange [words [lindex $lines $start]] 2 end] {
        set name [string tolower [string map {\[ {} \] {}} $word]]
        if {$name in {vdd vss}} {
            lappend supplies [string tolower $word]
        }
    }
    set counts {sg13_lv_nmos 0 sg13_lv_pmos 0}
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        set words [words [lindex $lines $index]]
        set model [string tolower [lindex $words 5]]
        if {![string match -nocase {[xm]*} [lindex $words 0]] || ![dict exists $counts $model]} {
            continue
        }
        set drain [string tolower [lindex $words 1]]
        set source [string tolower [lindex $words 3]]
        if {$drain in $supplies || $source in $supplies || ![dict exists $sizes $model]} {
            continue
        }
        lassign [dict get $sizes $model] width length
        set line [lindex $lines $index]
        foreach {key value} [list w $width l $length] {
            set count [regsub -nocase "(\\s)$key=\\S+" $line "\\1$key=${value}u" line]
            if {$count != 1} {
                error "ladder: [lindex $words 0] in $cell has no single $key= to resize"
            }
        }
        lset lines $index $line
        dict incr counts $model
    }
    dict for {model count} $counts {
        if {[dict exists $sizes $model] && $count != 10} {
            error "ladder: subcircuit $cell has $count $model pass devices, expected 10"
        }
    }
    return $lines
}

proc ladder::bare_name {cell} {
    return ${cell}_bare
}

# The cell without its switches, its kit MOS and S elements, so that the
# open ladder can be compared with its resistors alone.
proc ladder::bare {lines cell path} {
    variable switch_models
    lassign [find_cell $lines $cell $path] start end
    set header [lreplace [words [lindex $lines $start]] 1 1 [bare_name $cell]]
    set kept [list [join $header]]
    set dropped 0
    foreach line [lrange $lines $start+1 $end] {
        set first [string tolower [string index [lindex [words $line] 0] 0]]
        lassign [device $line] terminals model
        if {$first eq "s" || ($first in {x m} && $model in $switch_models)} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    if {$dropped == 0} {
        error "ladder: subcircuit $cell has no switches"
    }
    return $kept
}

# The cells and the subcircuits of the file that they instantiate, with the
# file's own .param, .model and .func lines outside any subcircuit. Top-level
# instances and control lines of a full netlist stay behind, because they
# would become part of the bench.
proc ladder::cell_lines {lines cells path} {
    set wanted [lmap cell $cells {string tolower $cell}]
    set kept {}
    set done {}
    while {[llength $wanted] > 0} {
        set name [lindex $wanted 0]
        set wanted [lrange $wanted 1 end]
        if {$name in $done} {
            continue
        }
        lappend done $name
        lassign [find_cell $lines $name $path] start end
        foreach line [lrange $lines $start $end] {
            lappend kept $line
            if {![string match -nocase x* [lindex [words $line] 0]]} {
                continue
            }
            set model [lindex [device $line] 1]
            if {![catch {find_cell $lines $model $path}]} {
                lappend wanted $model
            }
        }
    }
    set shared {}
    set depth 0
    foreach line $lines {
        set keyword [string tolower [lindex [words $line] 0]]
        if {$keyword eq ".subckt"} {
            incr depth
        } elseif {$keyword eq ".ends"} {
            incr depth -1
        } elseif {$depth == 0 && $keyword in {.param .model .func}} {
            lappend shared $line
        }
    }
    concat $shared $kept
}

# the ladder, its bare copy and the driver copied into the run folder, with
# new gate sizes if any
proc ladder::copy_netlist {source cell driver target sizes} {
    set lines [cell_lines [read_lines $source] [list $cell $driver] $source]
    if {[dict size $sizes] > 0} {
        set lines [resize $lines $cell $source $sizes]
    }
    lappend lines {*}[bare $lines $cell $source]
    set fh [open $target w]
    puts $fh "* $cell and $driver from $source"
    puts $fh [join $lines \n]
    close $fh
    return $target
}

# decks

proc ladder::models {} {
    if {[catch {nemap::kit_paths} paths]} {
        error "ladder: $paths"
    }
    dict get $paths models
}

proc ladder::model_lines {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "ladder: unknown corner '$corner'"
    }
    set settings [dict get $corners $corner]
    set models [models]
    set lines {}
    foreach {file key} {cornerMOSlv.lib mos cornerMOShv.lib mos cornerRES.lib res cornerCAP.lib cap
            cornerHBT.lib hbt} {
        lappend lines ".lib [file join $models $file] [dict get $settings $key]"
    }
    return $lines
}

proc ladder::write_spiceinit {folder} {
    if {[catch {nemap::spiceinit $folder "set rndseed=1"} message]} {
        error "ladder: $message"
    }
}

proc ladder::bits {code} {
    set value [nemap::measure::trim_code $code]
    lmap bit {0 1 2 3 4 5 6 7 8 9} {expr {($value >> $bit) & 1}}
}

# the instance line of a cell, each pin on the node that map gives it or on
# its own name
proc ladder::instance {name cell pins map} {
    set nodes [lmap pin $pins {expr {[dict exists $map $pin] ? [dict get $map $pin] : $pin}}]
    return "$name [join $nodes] $cell"
}

# A job is a dict: name, ladder, cell, driver, netlist, corner, temp, vdd,
# vh, node, current and codes. The driver runs from VH with its TRIM inputs
# at VDD or 0, and a zero-volt source in each gate line measures the gate
# current into the ladder. The bare ladder beside it takes the open ladder's
# pin voltages at the open code.
proc ladder::write_deck {folder job} {
    variable ladders
    variable passes
    variable gate_guess
    variable open_code
    set ladder [dict get $job ladder]
    set cell [dict get $job cell]
    set netlist [dict get $job netlist]
    set vdd [number [dict get $job vdd] "VDD"]
    set vh [number [dict get $job vh] "VH"]
    set node [number [dict get $job node] "node voltage"]
    set current [number [dict get $job current] "ladder current"]
    set temp [number [dict get $job temp] "temperature"]
    set lsb [dict get $ladders $ladder lsb]
    set pins [cell_pins $netlist $cell]
    set driver_pins [driver_pins $netlist [dict get $job driver]]
    set nodes [string_nodes $netlist $cell]

    set deck {}
    lappend deck "trim ladder bench: $cell at [dict get $job corner], $temp C, VDD $vdd V, VH $vh V"
    lappend deck {*}[model_lines [dict get $job corner]]
    lappend deck ".include [file normalize $netlist]"
    lappend deck ".temp $temp"

    # With abstol below 1e-12 the op of 60/1 gates at -40 C did not converge.
    lappend deck ".options reltol=1e-6 abstol=1e-12 vntol=1e-9"
    lappend deck ""
    lappend deck "Vdd vdd 0 $vdd"
    lappend deck [format "Vh vh 0 %.9g" $vh]
    lappend deck "Vss vss 0 0"
    set map {}
    foreach bit {0 1 2 3 4 5 6 7 8 9} {
        lappend deck "Vt$bit t$bit 0 0"
        dict set map trim$bit t$bit
    }
    lappend deck [instance Xdriver [dict get $job driver] $driver_pins $map]
    set map {}
    foreach bit {0 1 2 3 4 5 6 7 8 9} {
        lappend deck "Vg$bit g$bit lg$bit 0" "Vgb$bit gb$bit lgb$bit 0"
        dict set map g$bit lg$bit
        dict set map gb$bit lgb$bit
    }
    lappend deck [format "Vnode p 0 %.9g" $node]
    lappend deck [format "Vfar n 0 %.9g" $node]
    lappend deck [instance Xladder $cell $pins $map]
    lappend deck [format "Vbare_node bp 0 %.9g" $node]
    lappend deck [format "Vbare_far bn 0 %.9g" $node]

    # The bare ladder's gate pins stay on the driver's side of the gate
    # sources, so that nothing of it is counted as gate current.
    lappend deck [instance Xbare [bare_name $cell] $pins {p bp n bn}]
    lappend deck ""
    lappend deck ".control"
    lappend deck "set numdgt=12"
    set through "\$quiet * (-i(vnode) - (\$rest_into)) + (1 - \$quiet) * (i(vfar) - (\$rest_out))"
    foreach code [dict get $job codes] {
        set bits [bits $code]
        lappend deck "" "* code $code"
        foreach bit {0 1 2 3 4 5 6 7 8 9} {
            lappend deck "alter vt$bit dc = [expr {[lindex $bits $bit] ? $vdd : 0}]"
        }

        # rest point, kept in variables because each op starts a new plot
        # and hides the vectors of the one before
        lappend deck [format "alter vfar dc = %.9g" $node]
        lappend deck "op"
        lappend deck "let rest_into_$code = -i(vnode)"
        lappend deck "let rest_out_$code = i(vfar)"
        lappend deck "print rest_into_$code rest_out_$code"
        lappend deck "let quieter = abs(rest_into_$code) le abs(rest_out_$code)"
        lappend deck "set rest_into = \"\$&rest_into_$code\""
        lappend deck "set rest_out = \"\$&rest_out_$code\""
        lappend deck "set quiet = \"\$&quieter\""

        set closed [tcl::mathop::+ {*}$bits]
        set guess [expr {[ideal $code $lsb] + $gate_guess * $closed}]
        lappend deck [format "alter vfar dc = %.9g" [expr {$node - $current * $guess}]]
        lappend deck "op"
        for {set pass 1} {$pass < $passes} {incr pass} {
            lappend deck "let ohms = (v(p) - v(n)) / ($through)"
            lappend deck [format "alter vfar dc = %.9g - (%.9g) * ohms" $node $current]
            lappend deck "op"
        }
        lappend deck "let dv_$code = v(p) - v(n)"
        lappend deck "let into_$code = -i(vnode)"
        lappend deck "let out_$code = i(vfar)"
        lappend deck "print dv_$code into_$code out_$code"
        set names {}
        foreach bit {0 1 2 3 4 5 6 7 8 9} {
            lappend deck "let ig_${code}_$bit = i(vg$bit)" "let igb_${code}_$bit = i(vgb$bit)"
            lappend names ig_${code}_$bit igb_${code}_$bit
        }
        lappend deck "print [join $names]"
        if {$code != $open_code} {
            continue
        }

        # open gates and string nodes, then the bare ladder at the same pins
        set names {}
        foreach bit {0 1 2 3 4 5 6 7 8 9} {
            lappend deck "let vgb_${code}_$bit = v(gb$bit)"
            lappend names vgb_${code}_$bit
        }
        lappend deck "let vnode_${code}_p = v(p)" "let vnode_${code}_n = v(n)"
        lappend names vnode_${code}_p vnode_${code}_n
        foreach name $nodes {
            lappend deck "let vnode_${code}_$name = v(xladder.$name)"
            lappend names vnode_${code}_$name
        }
        lappend deck "print [join $names]"
        lappend deck "let far_$code = v(n)"
        lappend deck "alter vbare_far dc = far_$code"
        lappend deck "op"
        lappend deck "let bare_dv_$code = v(bp) - v(bn)"
        lappend deck "let bare_current_$code = -i(vbare_node)"
        lappend deck "print bare_dv_$code bare_current_$code"
    }
    lappend deck ".endc"
    lappend deck ".end"

    set path [file join $folder [dict get $job name].sp]
    set fh [open $path w]
    puts $fh [join $deck \n]
    close $fh
    return $path
}

# Lines "name = value" from print. Every code must give each of its figures
# exactly once, and a line reporting an error fails the run. A singular
# matrix warning is not a failure, because ngspice then goes on through gmin
# stepping to converge or reports an error (in rppd's r3_cmc at -40 C). Returns per
# code its dv, into, out, rest_into, rest_out and gates (the twenty gate
# currents), and at the open code also opens (the GB voltages), nodes (the
# string's voltages), bare_dv and bare_current.
proc ladder::read_output {text codes nodes where} {
    variable open_code
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {error|aborted|failed|too small|no convergence|not found|unknown|could not|cannot} $line]} {
            error "ladder: $where line $number: [string trim $line]"
        }
        if {[regexp {^((?:dv|into|out|rest_into|rest_out|bare_dv|bare_current)_\d+|(?:ig|igb|vgb|vnode)_\d+_\w+) = (.*)$} \
                [string trim $line] -> name value]} {
            if {[dict exists $found $name]} {
                error "ladder: $where prints $name twice"
            }
            dict set found $name [number $value "$where $name"]
        }
    }
    set result {}
    foreach code $codes {
        set names {}
        foreach what {dv into out rest_into rest_out} {
            lappend names $what ${what}_$code
        }
        foreach bit {0 1 2 3 4 5 6 7 8 9} {
            lappend names gates ig_${code}_$bit gates igb_${code}_$bit
        }
        if {$code == $open_code} {
            foreach bit {0 1 2 3 4 5 6 7 8 9} {
                lappend names opens vgb_${code}_$bit
            }
            foreach node [concat p n $nodes] {
                lappend names nodes vnode_${code}_$node
            }
            lappend names bare_dv bare_dv_$code bare_current bare_current_$code
        }
        set figures {}
        foreach {key name} $names {
            if {![dict exists $found $name]} {
                error "ladder: $where prints no $name"
            }
            if {$key in {gates opens nodes}} {
                dict lappend figures $key [dict get $found $name]
            } else {
                dict set figures $key [dict get $found $name]
            }
        }
        dict set result $code $figures
    }
    return $result
}

# One ngspice run in the deck's folder. Its output and its messages go to
# two files, because in one file ngspice's notes on stderr landed inside
# printed numbers. Returns the output followed by the messages.
proc ladder::simulate {folder deck} {
    variable simulator
    set deck [file normalize $deck]
    set log [file rootname $deck].log
    set messages [file rootname $deck].err
    set command [list {*}$simulator -b $deck]
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$command > $log 2> $messages} message]
    cd $here
    if {$failed} {
        error "ladder: ngspice failed on $deck ($message), see $log"
    }
    set text {}
    foreach path [list $log $messages] {
        if {![file isfile $path]} {
            error "ladder: ngspice left no [file tail $path] for $deck"
        }
        set fh [open $path r]
        lappend text [read $fh]
        close $fh
    }
    join $text \n
}

# One job written, run and read in its own folder: code -> {ohms current
# leak gate gate_net}, and at the open code also margin, bare and leakage
# (ohm). gate_net is the gate current with its sign, positive into the ladder.
proc ladder::measure {folder job} {
    variable open_code
    set folder [file join $folder [dict get $job name]]
    file delete -force $folder
    write_spiceinit $folder
    set names [string_nodes [dict get $job netlist] [dict get $job cell]]
    set deck [write_deck $folder $job]
    set raw [read_output [simulate $folder $deck] [dict get $job codes] $names [file tail $deck]]
    set result {}
    dict for {code figures} $raw {
        dict with figures {
            set current [through $into $out $rest_into $rest_out]
            set ohms [resistance $dv $current]
            dict set result $code [dict create ohms $ohms current $current \
                leak [expr {$rest_out - $rest_into}] gate [gate_current $gates] \
                gate_net [tcl::mathop::+ {*}$gates]]
            if {$code == $open_code} {
                set plain [resistance $bare_dv $bare_current]
                dict set result $code margin [margin $opens $nodes]
                dict set result $code bare $plain
                dict set result $code leakage [expr {$ohms - $plain}]
            }
        }
    }
    return $result
}

proc ladder::result_at {results temp vdd code what} {
    set key [list $temp $vdd $code]
    if {![dict exists $results $key $what]} {
        error "ladder: no $what at $temp C, VDD $vdd V, code $code"
    }
    dict get $results $key $what
}

proc ladder::ohms_at {results temp vdd code} {
    result_at $results $temp $vdd $code ohms
}

# figures of one ladder and corner from its results, keyed by {temp vdd code}
proc ladder::figures {ladder results vdd} {
    variable ladders
    variable temps
    variable hot
    variable supplies
    variable supply_code
    variable open_code
    variable closed_code
    variable limits
    set lsb [dict get $ladders $ladder lsb]
    set trimmed [dict get $ladders $ladder trimmed]
    set closed [worst [lmap temp $temps {percent [ohms_at $results $temp $vdd $closed_code] $trimmed}]]
    set temperature [percent [expr {[ohms_at $results [lindex $temps end] $vdd $closed_code]
        - [ohms_at $results [lindex $temps 0] $vdd $closed_code]}] $trimmed]
    lassign $supplies low high
    set supply [percent [expr {[ohms_at $results 27 $high $supply_code]
        - [ohms_at $results 27 $low $supply_code]}] $trimmed]
    set open [largest [lmap temp $temps {error_lsb [ohms_at $results $temp $vdd $open_code] \
        $open_code $lsb}]]
    set leak [largest [lmap key [dict keys $results] {dict get $results $key leak}]]
    set gate [result_at $results $hot $vdd $closed_code gate]
    set gate_net [result_at $results $hot $vdd $closed_code gate_net]
    set margin [result_at $results $hot $vdd $open_code margin]
    set leakage [percent [result_at $results $hot $vdd $open_code leakage] $trimmed]
    set least [pick [lmap temp $temps {list [result_at $results $temp $vdd $open_code margin] $temp}] min]
    set most [pick [lmap temp $temps {list [result_at $results $temp $vdd $closed_code gate] $temp}] max]
    set closed_ohms [lmap temp $temps {ohms_at $results $temp $vdd $closed_code}]
    set span [percent [expr {[tcl::mathfunc::max {*}$closed_ohms] - [tcl::mathfunc::min {*}$closed_ohms]}] \
        $trimmed]
    set figures [dict create closed $closed temperature $temperature supply $supply open $open \
        leak $leak gate $gate gate_net $gate_net margin $margin leakage $leakage least_margin [lindex $least 0] \
        least_margin_temp [lindex $least 1] most_gate [lindex $most 0] most_gate_temp [lindex $most 1] \
        span $span]
    foreach key {closed temperature supply gate} {
        dict set figures ${key}_ok [within [dict get $figures $key] [dict get $limits $key]]
    }
    dict set figures margin_ok [at_least $margin [dict get $limits margin]]
    return $figures
}

# report

proc ladder::verdict {value ok digits} {
    format "%.${digits}f %s" $value [expr {$ok ? "ok" : "miss"}]
}

# What each judged or reported figure is called, how its worst is picked,
# its scale and digits in the report, and its limit's text.
proc ladder::kinds {} {
    variable limits
    variable hot
    list \
        closed [list "closed gates (% of trimmed R)" max 1 4 "below [dict get $limits closed]"] \
        temperature [list "change -40 to 120 C (% of trimmed R)" largest 1 4 \
            "magnitude below [dict get $limits temperature]"] \
        supply [list "change 1.08 to 1.32 V (% of trimmed R)" largest 1 4 \
            "magnitude below [dict get $limits supply]"] \
        gate [list "gate current at $hot C, code 1023 (nA)" max 1e9 3 \
            "below [format %g [expr {1e9 * [dict get $limits gate]}]]"] \
        margin [list "open-gate margin at $hot C, code 0 (V)" min 1 3 \
            "at least [dict get $limits margin]"] \
        leakage [list "open leakage at $hot C (% of trimmed R)" largest 1 4 none] \
        least_margin [list "least open-gate margin, any temperature (V)" min 1 3 none] \
        most_gate [list "largest gate current at code 1023, any temperature (nA)" max 1e9 3 none] \
        span [list "closed gates, span over temperature (% of trimmed R)" max 1 4 none]
}

proc ladder::report {options results} {
    variable ladders
    variable corners
    variable limits
    variable hot
    set lines {}
    lappend lines "# Trim ladder bench" ""
    lappend lines "Netlist [dict get $options netlist]."
    foreach ladder [dict get $options ladders] {
        lappend lines "[dict get $ladders $ladder name]: subcircuit [dict get $options cell_$ladder], LSB [dict get $ladders $ladder lsb] ohm,\
            trimmed resistor [format %g [dict get $ladders $ladder trimmed]] ohm, driver [dict get $options driver]."
    }
    set sizes [dict get $options sizes]
    if {[dict size $sizes] > 0} {
        set text [lmap {model size} $sizes {format "%s %s/%s" $model {*}$size}]
        lappend lines "Pass gates resized: [join $text {, }] (W/L in um)."
    }

    lappend lines "" "## Resistance per code" ""
    lappend lines "| ladder | corner | T (C) | VDD (V) | VH (V) | code | R (ohm) | error (LSB) | error (% of trimmed R) | current (uA) | leak (nA) | gate current (nA) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach ladder [dict get $options ladders] {
        set lsb [dict get $ladders $ladder lsb]
        set trimmed [dict get $ladders $ladder trimmed]
        foreach corner [dict get $options corners] {
            foreach key [lsort -command compare_keys [dict keys [dict get $results $ladder $corner]]] {
                lassign $key temp vdd code
                set figures [dict get $results $ladder $corner $key]
                set ohms [dict get $figures ohms]
                set error [expr {$ohms - [ideal $code $lsb]}]
                lappend lines [format "| %s | %s | %s | %.2f | %.4f | %d | %.1f | %.2f | %.4f | %.4f | %.3f | %.3f |" \
                    [dict get $ladders $ladder name] $corner $temp $vdd [dict get $figures vh] $code \
                    $ohms [error_lsb $ohms $code $lsb] [percent $error $trimmed] \
                    [expr {1e6 * [dict get $figures current]}] [expr {1e9 * [dict get $figures leak]}] \
                    [expr {1e9 * [dict get $figures gate]}]]
            }
        }
    }

    lappend lines "" "## Open ladder" ""
    lappend lines "| ladder | corner | T (C) | R (ohm) | R of the resistors alone (ohm) | open leakage (% of trimmed R) | open-gate margin (V) |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach ladder [dict get $options ladders] {
        set trimmed [dict get $ladders $ladder trimmed]
        foreach corner [dict get $options corners] {
            foreach key [lsort -command compare_keys [dict keys [dict get $results $ladder $corner]]] {
                set figures [dict get $results $ladder $corner $key]
                if {![dict exists $figures margin]} {
                    continue
                }
                lappend lines [format "| %s | %s | %s | %.1f | %.1f | %.4f | %.3f |" \
                    [dict get $ladders $ladder name] $corner [lindex $key 0] [dict get $figures ohms] \
                    [dict get $figures bare] [percent [dict get $figures leakage] $trimmed] \
                    [dict get $figures margin]]
            }
        }
    }

    lappend lines "" "## Figures per corner" ""
    lappend lines "| ladder | corner | closed gates (% of trimmed R) | change -40 to 120 C (% of trimmed R) | change 1.08 to 1.32 V (% of trimmed R) | gate current at $hot C (nA) | net gate current at $hot C (nA) | open-gate margin at $hot C (V) | open leakage at $hot C (% of trimmed R) | least open-gate margin (V, at C) | largest gate current at code 1023 (nA, at C) | closed gates, span over temperature (% of trimmed R) | code 0 error (LSB) | largest leak (nA) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set count 0
    set passed 0
    set places {}
    foreach ladder [dict get $options ladders] {
        foreach corner [dict get $options corners] {
            set vdd [dict get $corners $corner vdd]
            set figures [figures $ladder [dict get $results $ladder $corner] $vdd]
            foreach key {closed temperature supply gate margin} {
                incr count
                incr passed [dict get $figures ${key}_ok]
            }
            set place [list [dict get $ladders $ladder name] $corner]
            foreach {key kind} [kinds] {
                dict lappend places $key [list [dict get $figures $key] $place]
            }
            dict with figures {
                lappend lines [format "| %s | %s | %s | %s | %s | %s | %.3f | %s | %.4f | %.3f at %s | %.3f at %s | %.4f | %.1f | %.3f |" \
                    [dict get $ladders $ladder name] $corner [verdict $closed $closed_ok 4] \
                    [verdict $temperature $temperature_ok 4] [verdict $supply $supply_ok 4] \
                    [verdict [expr {1e9 * $gate}] $gate_ok 3] [expr {1e9 * $gate_net}] \
                    [verdict $margin $margin_ok 3] \
                    $leakage $least_margin $least_margin_temp [expr {1e9 * $most_gate}] $most_gate_temp \
                    $span $open [expr {1e9 * $leak}]]
            }
        }
    }

    lappend lines "" "## Worst case" ""
    lappend lines "| figure | worst | ladder | corner | limit |"
    lappend lines "|---|---|---|---|---|"
    foreach {key kind} [kinds] {
        lassign $kind title mode scale digits limit
        lassign [pick [dict get $places $key] $mode] value place
        lassign $place name corner
        set text [format "%.${digits}f" [expr {$scale * $value}]]
        if {[dict exists $limits $key]} {
            set ok [expr {$key eq "margin" ? [at_least $value [dict get $limits $key]]
                : [within $value [dict get $limits $key]]}]
            set text "$text [expr {$ok ? "ok" : "miss"}]"
        }
        lappend lines "| $title | $text | $name | $corner | $limit |"
    }
    lappend lines "" "Limits: closed gates below [dict get $limits closed] %, change with temperature\
        below [dict get $limits temperature] %, change with VDD below [dict get $limits supply] %\
        of the trimmed resistor, gate current below [format %g [expr {1e9 * [dict get $limits gate]}]] nA,\
        open-gate margin at least [dict get $limits margin] V."
    lappend lines "" "ladder: $passed of $count figures within limits"
    join $lines \n
}

# temperature, then supply, then the order of the codes
proc ladder::compare_keys {a b} {
    variable codes
    foreach index {0 1} {
        set difference [expr {[lindex $a $index] - [lindex $b $index]}]
        if {$difference != 0} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
    }
    expr {[lsearch $codes [lindex $a 2]] - [lsearch $codes [lindex $b 2]]}
}

# bias of the whole bandgap

# The testbench without its control block and with a zero-volt source at
# the N pin of the ladder instance of R2 and of R4 on node A's side, which
# then carries the current of the R2 string or of R4. Returns the lines and
# the net of each ladder's P. The testbench must hold both codes at 512. Its
# includes name the project as $ROOT, which the signoff runner sets and we
# replace.
proc ladder::bias_netlist {path} {
    variable ladders
    variable root
    set lines [read_lines $path]
    set params [lsearch -all -inline -regexp $lines {(?i)^\.param\s.*code_r2}]
    if {[llength $params] != 1 || ![regexp {(?i)\mcode_r2=512\M} [lindex $params 0]]
            || ![regexp {(?i)\mcode_r4=512\M} [lindex $params 0]]} {
        error "ladder: $path does not set code_r2=512 and code_r4=512 on one .param line"
    }
    if {[catch {nemap::bench::block $lines} block]} {
        error "ladder: $path: $block"
    }
    lassign $block first last
    set sensed {}
    set nets {}
    foreach ladder {r2 r4} {
        set cell [dict get $ladders $ladder cell]
        set instance [dict get $ladders $ladder instance]
        set pins [pins_of $lines $cell $path {p n vss} {g gb}]
        set found {}
        for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
            if {[string equal -nocase [lindex [words [lindex $lines $index]] 0] $instance]} {
                lappend found $index
            }
        }
        if {[llength $found] != 1} {
            error "ladder: the bandgap in $path has [llength $found] instances $instance, expected one"
        }
        lassign [device [lindex $lines [lindex $found 0]]] nodes model
        if {![string equal -nocase $model $cell] || [llength $nodes] != [llength $pins]} {
            error "ladder: $instance in $path is no $cell"
        }
        dict set sensed [lindex $found 0] [list $ladder [lsearch $pins n]]
        dict set nets $ladder [lindex $nodes [lsearch $pins p]]
    }
    set result {}
    set skip 0
    set index 0
    foreach line $lines {
        set keyword [string tolower [lindex [words $line] 0]]
        if {$index == 0 || $keyword eq ".end"} {
        } elseif {$keyword eq ".control"} {
            set skip 1
        } elseif {$keyword eq ".endc"} {
            set skip 0
        } elseif {!$skip && [dict exists $sensed $index]} {
            lassign [dict get $sensed $index] ladder n
            set words [words $line]
            set net [lindex $words [expr {$n + 1}]]
            lappend result [join [lreplace $words $n+1 $n+1 ${net}_sense]]
            lappend result "Vsense_$ladder ${net}_sense $net 0"
        } elseif {!$skip && $keyword in {.include .lib}} {
            lappend result [string map [list {$ROOT} $root] $line]
        } elseif {!$skip} {
            lappend result $line
        }
        incr index
    }
    dict create lines $result nets $nets
}

proc ladder::temp_name {temp} {
    string map {- m} $temp
}

proc ladder::supply_name {vdd} {
    string map {. v} [format %.2f $vdd]
}

# Newton from the nodesets works at 27 C only, so each temperature and each
# supply is the last point of a sweep from there in steps of at most 5 C or
# 40 mV.
proc ladder::bias_deck {netlist corner} {
    variable corners
    variable temps
    variable supplies
    set vdd [dict get $corners $corner vdd]
    set deck [list "bias of the trim ladders: whole bandgap at $corner, code 512/512"]
    lappend deck {*}[model_lines $corner] ".temp 27" ".param vdd=$vdd" {*}[dict get $netlist lines]
    lappend deck ".control" "set numdgt=10" "option temp=27"
    set values [list node v(xdut.a) p_r2 v(xdut.[dict get $netlist nets r2]) r2 i(v.xdut.vsense_r2) \
        p_r4 v(xdut.[dict get $netlist nets r4]) r4 i(v.xdut.vsense_r4) vh v(xdut.vh) vref v(vref)]
    foreach temp $temps {
        set name [temp_name $temp]
        set steps [expr {int(ceil(abs($temp - 27) / 5.0))}]
        if {$steps == 0} {
            lappend deck "op" "let temp_$name = 27"
            set point ""
        } else {
            set step [format %.15g [expr {($temp - 27) / double($steps)}]]
            lappend deck "dc temp 27 $temp $step" "let last = length(v(vref)) - 1" \
                "let temp_$name = \"temp-sweep\"\[last\]"
            set point {[last]}
        }
        set names [list temp_$name]
        foreach {key expression} $values {
            lappend deck "let ${key}_$name = $expression$point"
            lappend names ${key}_$name
        }
        lappend deck "print [join $names]"
    }
    foreach supply $supplies {
        set name [supply_name $supply]
        if {abs($supply - $vdd) < 1e-9} {
            lappend deck "op" "let supply_$name = $supply"
            set point ""
        } else {
            set steps [expr {int(ceil(abs($supply - $vdd) / 0.04 - 1e-9))}]
            set step [format %.15g [expr {($supply - $vdd) / double($steps)}]]
            lappend deck "dc vdd $vdd $supply $step" "let last = length(v(vref)) - 1" \
                "let supply_$name = \"v-sweep\"\[last\]"
            set point {[last]}
        }
        lappend deck "let vh_$name = v(xdut.vh)$point" "print supply_$name vh_$name"
    }
    lappend deck ".endc" ".end" ""
    join $deck \n
}

# one corner's bias from its deck's output, each sweep checked to have
# reached its end
proc ladder::read_bias {output corner} {
    variable temps
    variable supplies
    set names {}
    foreach temp $temps {
        foreach key {temp node p_r2 r2 p_r4 r4 vh vref} {
            lappend names ${key}_[temp_name $temp]
        }
    }
    foreach supply $supplies {
        lappend names supply_[supply_name $supply] vh_[supply_name $supply]
    }
    if {[catch {nemap::measure::printed $output $names} values]} {
        error "ladder: bias at $corner: $values"
    }
    set result {}
    foreach temp $temps {
        set name [temp_name $temp]
        if {abs([dict get $values temp_$name] - $temp) > 1e-6} {
            error "ladder: bias sweep at $corner ends at [dict get $values temp_$name] C, not $temp C"
        }
        dict set result temps $temp [dict create \
            r2 [list [dict get $values p_r2_$name] [dict get $values r2_$name]] \
            r4 [list [dict get $values p_r4_$name] [dict get $values r4_$name]] vh [dict get $values vh_$name]]
        dict set result node $temp [dict get $values node_$name]
        dict set result vref $temp [dict get $values vref_$name]
    }
    foreach supply $supplies {
        set name [supply_name $supply]
        if {abs([dict get $values supply_$name] - $supply) > 1e-9} {
            error "ladder: bias sweep at $corner ends at [dict get $values supply_$name] V, not $supply V"
        }
        dict set result supplies $supply [dict get $values vh_$name]
    }
    return $result
}

# the bias table, and the lines of the bench's bias variable
proc ladder::bias_report {options found} {
    variable corners
    variable temps
    variable supplies
    set lines [list "# Trim ladder bias" "" "Testbench [dict get $options testbench], code 512/512." ""]
    lappend lines "| corner | T (C) | VDD (V) | node A (V) | R2's P (V) | R2 string (uA) | R4's P (V) | R4 (uA) | VH (V) | Vref (V) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach corner [dict get $options corners] {
        set entry [dict get $found $corner]
        foreach temp $temps {
            set values [dict get $entry temps $temp]
            lassign [dict get $values r2] p_r2 r2
            lassign [dict get $values r4] p_r4 r4
            lappend lines [format "| %s | %s | %.2f | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f | %.4f |" \
                $corner $temp [dict get $corners $corner vdd] [dict get $entry node $temp] $p_r2 \
                [expr {1e6 * $r2}] $p_r4 [expr {1e6 * $r4}] [dict get $values vh] [dict get $entry vref $temp]]
        }
    }
    lappend lines "" "| corner | [join [lmap supply $supplies {format "VH at %.2f V, 27 C (V)" $supply}] { | }] |"
    lappend lines "|---|[string repeat ---| [llength $supplies]]"
    foreach corner [dict get $options corners] {
        set values [lmap supply $supplies {format %.4f [dict get $found $corner supplies $supply]}]
        lappend lines "| $corner | [join $values { | }] |"
    }
    lappend lines "" "Bench lines:" ""
    foreach corner [dict get $options corners] {
        set entry [dict get $found $corner]
        lappend lines "        $corner {" "            temps {"
        foreach temp $temps {
            set values [dict get $entry temps $temp]
            lappend lines [format "                %s {r2 {%.4f %.4e} r4 {%.4f %.4e} vh %.4f}" $temp \
                {*}[dict get $values r2] {*}[dict get $values r4] [dict get $values vh]]
        }
        set values [join [lmap supply $supplies {
            format "%s %.4f" $supply [dict get $entry supplies $supply]
        }]]
        lappend lines "            }" "            supplies {$values}" "        }"
    }
    join $lines \n
}

proc ladder::bias_run {options folder} {
    set netlist [bias_netlist [dict get $options testbench]]
    set jobs {}
    foreach corner [dict get $options corners] {
        set path [file join $folder $corner]
        write_spiceinit $path
        set fh [open [file join $path bias.sp] w]
        puts -nonewline $fh [bias_deck $netlist $corner]
        close $fh
        lappend jobs [dict create corner $corner folder $path steps bias.sp prepare {}]
    }
    set found {}
    foreach job [nemap::bench::run_all $jobs 2] {
        if {[dict get $job failure] ne ""} {
            error "ladder: [dict get $job corner]: [dict get $job failure]"
        }
        dict set found [dict get $job corner] [read_bias [dict get $job output] [dict get $job corner]]
    }
    bias_report $options $found
}

# run

proc ladder::parse {arguments} {
    variable root
    variable ladders
    variable corners
    variable driver
    set options [dict create netlist [file join $root build spice bandgap.spice] \
        testbench [file join $root build spice tb_supply.spice] mode ladder \
        cell_r2 [dict get $ladders r2 cell] cell_r4 [dict get $ladders r4 cell] driver $driver \
        run run folder {} ladders {r2 r4} corners [dict keys $corners] nmos {} pmos {}]
    if {[llength $arguments] % 2} {
        error "ladder: options come in pairs, got '$arguments'"
    }
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {![string match -* $key] || ![dict exists $options $name]} {
            error "ladder: unknown option '$key'"
        }
        dict set options $name $value
    }
    if {[dict get $options mode] ni {ladder bias}} {
        error "ladder: unknown mode '[dict get $options mode]', expected ladder or bias"
    }
    foreach ladder [dict get $options ladders] {
        if {![dict exists $ladders $ladder]} {
            error "ladder: unknown ladder '$ladder', expected r2 or r4"
        }
    }
    foreach corner [dict get $options corners] {
        if {![dict exists $corners $corner]} {
            error "ladder: unknown corner '$corner'"
        }
    }
    if {![regexp {^[A-Za-z0-9_.-]+$} [dict get $options run]]} {
        error "ladder: run name '[dict get $options run]' is not a folder name"
    }
    set sizes {}
    foreach {key model} {nmos sg13_lv_nmos pmos sg13_lv_pmos} {
        if {[dict get $options $key] ne ""} {
            dict set sizes $model [size [dict get $options $key]]
        }
    }
    dict set options sizes $sizes
    return $options
}

proc ladder::run {arguments} {
    variable root
    variable corners
    variable temps
    variable codes
    variable supplies
    variable supply_code
    set options [parse $arguments]
    set folder [dict get $options folder]
    if {$folder eq ""} {
        set folder [file join $root build ladder [dict get $options run]]
    }
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    if {[dict get $options mode] eq "bias"} {
        return [bias_run $options $folder]
    }

    set results {}
    foreach ladder [dict get $options ladders] {
        set cell [dict get $options cell_$ladder]
        set netlist [copy_netlist [dict get $options netlist] $cell [dict get $options driver] \
            [file join $folder netlist_$ladder.sp] [dict get $options sizes]]
        foreach corner [dict get $options corners] {
            set vdd [dict get $corners $corner vdd]
            set jobs {}
            foreach temp $temps {
                lappend jobs [list $temp $vdd $codes [lindex [bias_at $ladder $corner $temp] 2]]
            }

            # The supply moves the ladder only through VH, so node and current stay at 27 C.
            foreach supply $supplies {
                if {$supply != $vdd} {
                    lappend jobs [list 27 $supply [list $supply_code] [supply_vh $corner $supply]]
                }
            }
            foreach item $jobs {
                lassign $item temp supply list vh
                lassign [bias_at $ladder $corner $temp] node current
                set name [format "%s_%s_%s_%s" $ladder $corner [temp_name $temp] [supply_name $supply]]
                set job [dict create name $name ladder $ladder cell $cell driver [dict get $options driver] \
                    netlist $netlist corner $corner temp $temp vdd $supply vh $vh node $node \
                    current $current codes $list]
                dict for {code figures} [measure $folder $job] {
                    dict set results $ladder $corner [list $temp $supply $code] \
                        [dict merge $figures [dict create vh $vh]]
                }
            }
        }
    }
    report $options $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [ladder::run $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
