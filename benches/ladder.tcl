# Trim ladder bench: resistance of the R2 and R4 ladders over corners, temperatures and codes

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap
package require nemap::measure

namespace eval ladder {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable simulator ngspice

    # Bias from the design simulation. A positive current flows from p to n
    # inside the ladder. R4 carries its current from the far end into the node.
    variable ladders {
        r2 {name R2 cell trim_ladder_r2 lsb 182.3 trimmed 761.3e3
            bias {-40 {0.233 0.87e-6} 120 {0.137 0.51e-6}}}
        r4 {name R4 cell trim_ladder_r4 lsb 195.5 trimmed 490.8e3
            bias {-40 {0.665 -0.08e-6} 120 {0.39 -0.08e-6}}}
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
    variable codes {0 512 511 1023}
    variable supply_code 511
    variable supplies {1.08 1.32}
    variable limits {closed 0.3 temperature 0.05 supply 0.05}

    # Passes of the far-pin voltage per code. Each pass sets the far pin from
    # the resistance of the pass before, so three land within a fraction of a
    # percent of the target current unless the gates are far from linear.
    variable passes 3
}

# figures

proc ladder::number {value what} {
    nemap::measure::number $value $what
}

# The gates leak from the bit lines into the ladder (5 to 14 nA a closed
# 20/0.3 NMOS at 1.32 V and 120 C), and the leak leaves by both pins. We take
# the current at the pin that carries less of the leak with both pins at the
# node voltage (rest), less its rest current. The mean of the two pins would
# be wrong by half of the change of the leak between rest and bias.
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

# node voltage and current at temp, linear between -40 and 120 C
proc ladder::bias {ladder temp} {
    variable ladders
    set temp [number $temp "temperature"]
    if {$temp < -40 || $temp > 120} {
        error "ladder: temperature $temp lies outside -40 to 120 C"
    }
    lassign [dict get $ladders $ladder bias] cold cold_bias hot hot_bias
    set share [expr {($temp - $cold) / double($hot - $cold)}]
    lmap low $cold_bias high $hot_bias {expr {$low + $share * ($high - $low)}}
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

# index of the .subckt line of cell and of its .ends
proc ladder::find_cell {lines cell path} {
    set start -1
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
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

# Pins are matched by name, so the schematic may order them as it likes.
# Besides p, n, vdd and vss the cell has ten bit pins of one name with
# indices 0 to 9, as t3 or as a bus bit such as TRIM[3]. Returns the bench's
# node for each pin, in the cell's order.
proc ladder::cell_pins {path cell} {
    set lines [read_lines $path]
    lassign [find_cell $lines $cell $path] start
    set nodes {}
    set prefixes {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] {
        if {[string match -nocase params:* $word] || [string match *=* $word]} {
            break
        }
        set name [string tolower $word]
        if {$name in {p n vdd vss}} {
            set node $name
        } elseif {[regexp {^([a-z_]+)(\[([0-9])\]|([0-9]))$} $name -> prefix - bus plain]} {
            lappend prefixes $prefix
            set node t$bus$plain
        } else {
            error "ladder: subcircuit $cell has pin '$word', expected p, n, vdd, vss and ten bits"
        }
        if {$node in $nodes} {
            error "ladder: subcircuit $cell has pin $node twice"
        }
        lappend nodes $node
    }
    if {[llength [lsort -unique $prefixes]] > 1} {
        error "ladder: subcircuit $cell has bits of several names ([lsort -unique $prefixes])"
    }
    foreach node {p n vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9} {
        if {$node ni $nodes} {
            error "ladder: subcircuit $cell has no pin for $node"
        }
    }
    return $nodes
}

# A pass device is a kit MOS inside the cell with neither drain nor source on
# the cell's vdd or vss, which leaves the inverters as they are.
proc ladder::resize {lines cell path sizes} {
    lassign [find_cell $lines $cell $path] start end
    set supplies {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] {
        set name [string tolower [string map {\[ {} \] {}} $word]]
        if {$name in {vdd vss}} {
            lappend supplies [string tolower $word]
        }
    }
    set counts {sg13_lv_nmos 0 sg13_lv_pmos 0}
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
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

# The cell and the subcircuits of the file that it instantiates, with the
# file's own .param, .model and .func lines outside any subcircuit. Top-level instances and control lines of a full
# netlist stay behind, because they would become part of the bench.
proc ladder::cell_lines {lines cell path} {
    set wanted [list [string tolower $cell]]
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
            set words [regexp -all -inline {\S+} $line]
            if {![string match -nocase x* [lindex $words 0]]} {
                continue
            }
            set model {}
            foreach word [lrange $words 1 end] {
                if {[string match *=* $word]} {
                    break
                }
                set model [string tolower $word]
            }
            if {![catch {find_cell $lines $model $path}]} {
                lappend wanted $model
            }
        }
    }
    set shared {}
    set depth 0
    foreach line $lines {
        set keyword [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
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

# the cell copied into the run folder, with new gate sizes if any
proc ladder::copy_netlist {source cell target sizes} {
    set lines [read_lines $source]
    set lines [cell_lines $lines $cell $source]
    if {[dict size $sizes] > 0} {
        set lines [resize $lines $cell $source $sizes]
    }
    set fh [open $target w]
    puts $fh "* $cell from $source"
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

proc ladder::write_spiceinit {folder} {
    if {[catch {nemap::spiceinit $folder "set rndseed=1"} message]} {
        error "ladder: $message"
    }
}

proc ladder::bits {code} {
    set value [nemap::measure::trim_code $code]
    lmap bit {0 1 2 3 4 5 6 7 8 9} {expr {($value >> $bit) & 1}}
}

# A job is a dict: name, ladder, cell, netlist, corner, temp, vdd, codes.
proc ladder::write_deck {folder job} {
    variable ladders
    variable corners
    variable passes
    set ladder [dict get $job ladder]
    set corner [dict get $corners [dict get $job corner]]
    set vdd [number [dict get $job vdd] "VDD"]
    set temp [dict get $job temp]
    lassign [bias $ladder $temp] node current
    set lsb [dict get $ladders $ladder lsb]
    set pins [cell_pins [dict get $job netlist] [dict get $job cell]]
    set models [models]

    set deck {}
    lappend deck "trim ladder bench: [dict get $job cell] at [dict get $job corner], $temp C, VDD $vdd V"
    foreach {file key} {cornerMOSlv.lib mos cornerMOShv.lib mos cornerRES.lib res cornerCAP.lib cap cornerHBT.lib hbt} {
        lappend deck ".lib [file join $models $file] [dict get $corner $key]"
    }
    lappend deck ".include [file normalize [dict get $job netlist]]"
    lappend deck ".temp $temp"

    # With abstol below 1e-12 the op of 60/1 gates at -40 C did not converge.
    lappend deck ".options reltol=1e-6 abstol=1e-12 vntol=1e-9"
    lappend deck ""
    lappend deck "Vdd vdd 0 $vdd"
    lappend deck "Vss vss 0 0"
    foreach bit {0 1 2 3 4 5 6 7 8 9} {
        lappend deck "Vt$bit t$bit 0 0"
    }
    lappend deck [format "Vnode p 0 %.9g" $node]
    lappend deck [format "Vfar n 0 %.9g" $node]
    lappend deck "Xladder $pins [dict get $job cell]"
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

        # first guess of 100 ohm a closed gate
        set closed [tcl::mathop::+ {*}$bits]
        set guess [expr {[ideal $code $lsb] + 100.0 * $closed}]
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
    }
    lappend deck ".endc"
    lappend deck ".end"

    set path [file join $folder [dict get $job name].sp]
    set fh [open $path w]
    puts $fh [join $deck \n]
    close $fh
    return $path
}

# Lines "name = value" from print. Every code must give each of its five
# figures exactly once, and a line reporting an error fails the run.
proc ladder::read_output {text codes where} {
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {error|aborted|failed|singular|too small|no convergence|not found|unknown|could not|cannot} $line]} {
            error "ladder: $where line $number: [string trim $line]"
        }
        if {[regexp {^(dv|into|out|rest_into|rest_out)_(\d+) = (.*)$} [string trim $line] -> what code value]} {
            if {[dict exists $found $code $what]} {
                error "ladder: $where prints ${what}_$code twice"
            }
            dict set found $code $what [number $value "$where ${what}_$code"]
        }
    }
    set result {}
    foreach code $codes {
        foreach what {dv into out rest_into rest_out} {
            if {![dict exists $found $code $what]} {
                error "ladder: $where prints no ${what}_$code"
            }
        }
        dict set result $code [dict get $found $code]
    }
    return $result
}

# one ngspice run in the run folder
proc ladder::simulate {folder deck} {
    variable simulator
    set log [file rootname $deck].log
    set command [list $simulator -b $deck]
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$command >& $log} message]
    cd $here
    if {$failed} {
        error "ladder: ngspice failed on $deck ($message), see $log"
    }
    if {![file isfile $log]} {
        error "ladder: ngspice left no log for $deck"
    }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    return $text
}

# one job written, run and read: code -> {ohms current leak}
proc ladder::measure {folder job} {
    set deck [write_deck $folder $job]
    set raw [read_output [simulate $folder $deck] [dict get $job codes] [file tail $deck]]
    set result {}
    dict for {code figures} $raw {
        dict with figures {
            set current [through $into $out $rest_into $rest_out]
            dict set result $code [dict create ohms [resistance $dv $current] \
                current $current leak [expr {$rest_out - $rest_into}]]
        }
    }
    return $result
}

proc ladder::ohms_at {results temp vdd code} {
    set key [list $temp $vdd $code]
    if {![dict exists $results $key ohms]} {
        error "ladder: no result at $temp C, VDD $vdd V, code $code"
    }
    dict get $results $key ohms
}

# figures of one ladder and corner from its results, keyed by {temp vdd code}
proc ladder::figures {ladder results vdd} {
    variable ladders
    variable temps
    variable supplies
    variable supply_code
    variable limits
    set lsb [dict get $ladders $ladder lsb]
    set trimmed [dict get $ladders $ladder trimmed]
    set closed [worst [lmap temp $temps {percent [ohms_at $results $temp $vdd 1023] $trimmed}]]
    set temperature [percent [expr {[ohms_at $results 120 $vdd 1023]
        - [ohms_at $results -40 $vdd 1023]}] $trimmed]
    lassign $supplies low high
    set supply [percent [expr {[ohms_at $results 27 $high $supply_code]
        - [ohms_at $results 27 $low $supply_code]}] $trimmed]
    set open [largest [lmap temp $temps {error_lsb [ohms_at $results $temp $vdd 0] 0 $lsb}]]
    set leak [largest [lmap key [dict keys $results] {dict get $results $key leak}]]
    set figures [dict create closed $closed temperature $temperature supply $supply open $open \
        leak $leak]
    foreach key {closed temperature supply} {
        dict set figures ${key}_ok [within [dict get $figures $key] [dict get $limits $key]]
    }
    return $figures
}

# report

proc ladder::verdict {value ok digits} {
    format "%.${digits}f %s" $value [expr {$ok ? "ok" : "miss"}]
}

proc ladder::report {options results} {
    variable ladders
    variable corners
    variable limits
    set lines {}
    lappend lines "# Trim ladder bench" ""
    lappend lines "Netlist [dict get $options netlist]."
    foreach ladder [dict get $options ladders] {
        lappend lines "[dict get $ladders $ladder name]: subcircuit [dict get $options cell_$ladder], LSB [dict get $ladders $ladder lsb] ohm,\
            trimmed resistor [format %g [dict get $ladders $ladder trimmed]] ohm."
    }
    set sizes [dict get $options sizes]
    if {[dict size $sizes] > 0} {
        set text [lmap {model size} $sizes {format "%s %s/%s" $model {*}$size}]
        lappend lines "Pass gates resized: [join $text {, }] (W/L in um)."
    }

    lappend lines "" "## Resistance per code" ""
    lappend lines "| ladder | corner | T (C) | VDD (V) | code | R (ohm) | error (LSB) | error (% of trimmed R) | current (uA) | leak (nA) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach ladder [dict get $options ladders] {
        set lsb [dict get $ladders $ladder lsb]
        set trimmed [dict get $ladders $ladder trimmed]
        foreach corner [dict get $options corners] {
            foreach key [lsort -command compare_keys [dict keys [dict get $results $ladder $corner]]] {
                lassign $key temp vdd code
                set figures [dict get $results $ladder $corner $key]
                set ohms [dict get $figures ohms]
                set error [expr {$ohms - [ideal $code $lsb]}]
                lappend lines [format "| %s | %s | %s | %.2f | %d | %.1f | %.2f | %.4f | %.4f | %.2f |" \
                    [dict get $ladders $ladder name] $corner $temp $vdd $code $ohms \
                    [error_lsb $ohms $code $lsb] [percent $error $trimmed] \
                    [expr {1e6 * [dict get $figures current]}] [expr {1e9 * [dict get $figures leak]}]]
            }
        }
    }

    lappend lines "" "## Figures per corner" ""
    lappend lines "| ladder | corner | closed gates (% of trimmed R) | change -40 to 120 C (% of trimmed R) | change 1.08 to 1.32 V (% of trimmed R) | code 0 error (LSB) | largest leak (nA) |"
    lappend lines "|---|---|---|---|---|---|---|"
    set count 0
    set passed 0
    foreach ladder [dict get $options ladders] {
        foreach corner [dict get $options corners] {
            set vdd [dict get $corners $corner vdd]
            set figures [figures $ladder [dict get $results $ladder $corner] $vdd]
            foreach key {closed temperature supply} {
                incr count
                incr passed [dict get $figures ${key}_ok]
            }
            dict with figures {
                lappend lines [format "| %s | %s | %s | %s | %s | %.1f | %.1f |" \
                    [dict get $ladders $ladder name] $corner [verdict $closed $closed_ok 4] \
                    [verdict $temperature $temperature_ok 4] [verdict $supply $supply_ok 4] $open \
                    [expr {1e9 * $leak}]]
            }
        }
    }
    lappend lines "" "Limits: closed gates below [dict get $limits closed] %, change with temperature\
        below [dict get $limits temperature] %, change with VDD below [dict get $limits supply] %\
        of the trimmed resistor."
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

# run

proc ladder::parse {arguments} {
    variable root
    variable ladders
    variable corners
    set options [dict create netlist [file join $root build spice bandgap.spice] \
        cell_r2 [dict get $ladders r2 cell] cell_r4 [dict get $ladders r4 cell] \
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

proc ladder::temp_name {temp} {
    string map {- m} $temp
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
    write_spiceinit $folder

    set results {}
    foreach ladder [dict get $options ladders] {
        set cell [dict get $options cell_$ladder]
        set netlist [copy_netlist [dict get $options netlist] $cell \
            [file join $folder netlist_$ladder.sp] [dict get $options sizes]]
        foreach corner [dict get $options corners] {
            set vdd [dict get $corners $corner vdd]
            set jobs {}
            foreach temp $temps {
                lappend jobs [list $temp $vdd $codes]
            }
            foreach supply $supplies {
                if {$supply != $vdd} {
                    lappend jobs [list 27 $supply [list $supply_code]]
                }
            }
            foreach item $jobs {
                lassign $item temp supply list
                set name [format "%s_%s_%s_%s" $ladder $corner [temp_name $temp] \
                    [string map {. v} [format %.2f $supply]]]
                set job [dict create name $name ladder $ladder cell $cell netlist $netlist \
                    corner $corner temp $temp vdd $supply codes $list]
                dict for {code figures} [measure $folder $job] {
                    dict set results $ladder $corner [list $temp $supply $code] $figures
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
