# Trim search: codes of R2 and R4 for the least box TC of one sample at one corner

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nemap::measure

namespace eval nemap::trim {
    variable version 0.1
    variable defaults {
        simulator ngspice deck {} folder . vector v(vref) params {trim_r2 trim_r4}
        r2 {} r4 {} temps {-40 120 5} mid {512 512} step 128
        tolerance 20e-6 repeat 1e-6 bound 16
    }
}

# simulator in pipe mode

proc nemap::trim::open_sim {options} {
    set deck [file normalize [dict get $options deck]]
    if {![file readable $deck]} {
        error "trim: deck $deck is missing"
    }
    set folder [file normalize [dict get $options folder]]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set failed [catch {open |[list {*}[dict get $options simulator] -p $deck 2>@1] r+} channel]
    cd $here
    if {$failed} {
        error "trim: the simulator did not start: $channel"
    }
    fconfigure $channel -buffering line
    set sim [dict create channel $channel folder $folder sweeps 0 \
        bound [dict get $options bound] marker 0 log {}]

    # errors in loading the deck come back with the first answer
    if {[catch {send sim "set noaskquit"} message]} {
        close_sim sim
        error $message
    }
    return $sim
}

proc nemap::trim::close_sim {simVar} {
    upvar 1 $simVar sim
    set channel [dict get $sim channel]
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
}

# one command, answered up to an echoed marker; lines that report an error fail
proc nemap::trim::send {simVar command} {
    upvar 1 $simVar sim
    set channel [dict get $sim channel]
    dict incr sim marker
    set marker "@@nemap [dict get $sim marker]"
    if {[catch {puts $channel $command; puts $channel "echo $marker"; flush $channel} message]} {
        error "trim: the simulator ended before '$command' could be sent ($message)"
    }
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "trim: the simulator ended during '$command':\n[join $lines \n]"
        }
        if {[string trim $line] eq $marker} {
            break
        }
        lappend lines $line
    }
    foreach line $lines {
        if {[regexp {^ngspice \d+ ->} $line]} {
            continue
        }
        if {[regexp -nocase {error|aborted|no such command|interrupted|singular|too small|cannot|could not} $line]} {
            error "trim: '$command' failed: [string trim $line]"
        }
    }
    return $lines
}

# one temperature sweep at a pair of codes, counted against the bound
proc nemap::trim::sweep {simVar options codes} {
    upvar 1 $simVar sim
    if {[dict get $sim sweeps] >= [dict get $sim bound]} {
        error "trim: the bound of [dict get $sim bound] sweeps is reached"
    }
    dict incr sim sweeps
    set count [dict get $sim sweeps]
    lassign [dict get $options params] name2 name4
    lassign $codes code2 code4
    lassign [dict get $options temps] from to step
    set file [file join [dict get $sim folder] sweep_$count.txt]
    file delete $file

    send sim "alterparam $name2=$code2"
    send sim "alterparam $name4=$code4"
    send sim reset
    # after a failed sweep, wrdata would write the last good one again
    set points [expr {int(round(($to - $from) / $step)) + 1}]
    set answer [send sim "dc temp $from $to $step"]
    if {![regexp "No. of Data Rows : $points\\s*\n" "[join $answer \n]\n"]} {
        error "trim: sweep $count did not report $points rows:\n[join $answer \n]"
    }
    send sim "wrdata $file [dict get $options vector]"

    set table [nemap::measure::read_table $file -min_rows $points -columns 2]
    set temps [nemap::measure::column $table 0]
    if {[llength $temps] != $points} {
        error "trim: sweep $count has [llength $temps] rows, expected $points"
    }
    set index 0
    foreach temp $temps {
        if {abs($temp - ($from + $index * $step)) > 1e-6 * $step} {
            error "trim: sweep $count has temperature $temp in row $index"
        }
        incr index
    }
    dict lappend sim log [list $count $code2 $code4]
    nemap::measure::column $table 1
}

# model

# conductance of a trimmed resistor; base is its value with every segment shorted
proc nemap::trim::conductance {resistor code} {
    lassign $resistor base lsb
    expr {1.0 / ($base + [nemap::measure::trim_ohms $code $lsb])}
}

# Vref(T) = V0(T) + B(T) (G2 - G20) + C(T) (G4 - G40), from a base sweep and
# one step of each code
proc nemap::trim::fit {options base step2 step4} {
    lassign $base codes0 values0
    lassign $step2 codes2 values2
    lassign $step4 codes4 values4
    set g20 [conductance [dict get $options r2] [lindex $codes0 0]]
    set g40 [conductance [dict get $options r4] [lindex $codes0 1]]
    set d2 [expr {[conductance [dict get $options r2] [lindex $codes2 0]] - $g20}]
    set d4 [expr {[conductance [dict get $options r4] [lindex $codes4 1]] - $g40}]
    if {$d2 == 0 || $d4 == 0} {
        error "trim: a step of zero conductance"
    }
    set slope2 {}
    set slope4 {}
    foreach v0 $values0 v2 $values2 v4 $values4 {
        lappend slope2 [expr {($v2 - $v0) / $d2}]
        lappend slope4 [expr {($v4 - $v0) / $d4}]
    }
    dict create g20 $g20 g40 $g40 v0 $values0 slope2 $slope2 slope4 $slope4 \
        r2 [dict get $options r2] r4 [dict get $options r4] prefer $codes0
}

proc nemap::trim::predict {model codes} {
    lassign $codes code2 code4
    set d2 [expr {[conductance [dict get $model r2] $code2] - [dict get $model g20]}]
    set d4 [expr {[conductance [dict get $model r4] $code4] - [dict get $model g40]}]
    set values {}
    foreach v0 [dict get $model v0] s2 [dict get $model slope2] s4 [dict get $model slope4] {
        lappend values [expr {$v0 + $s2 * $d2 + $s4 * $d4}]
    }
    return $values
}

# (max - min) / mean of a sweep, the box TC up to the fixed span
proc nemap::trim::spread {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    if {$mean <= 0} {
        return Inf
    }
    expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $mean}
}

proc nemap::trim::largest_difference {first second} {
    set largest 0.0
    foreach a $first b $second {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

# least of a quasiconvex function over the integers lo..hi; ties go to prefer
proc nemap::trim::least {function lo hi prefer} {
    while {$hi - $lo > 3} {
        set third [expr {($hi - $lo) / 3}]
        set m1 [expr {$lo + $third}]
        set m2 [expr {$hi - $third}]
        set f1 [lindex [{*}$function $m1] 0]
        set f2 [lindex [{*}$function $m2] 0]
        if {$f1 < $f2} {
            set hi [expr {$m2 - 1}]
        } elseif {$f1 > $f2} {
            set lo [expr {$m1 + 1}]
        } else {
            set lo $m1
            set hi $m2
        }
    }
    set best {}
    for {set x $lo} {$x <= $hi} {incr x} {
        set answer [{*}$function $x]
        set value [lindex $answer 0]
        if {$best eq "" || $value < [lindex $best 0]
                || ($value == [lindex $best 0] && abs($x - $prefer) < abs([lindex $best 1] - $prefer))} {
            set best [list $value $x {*}[lrange $answer 1 end]]
        }
    }
    return $best
}

# spread of the model at one R2 code, as least wants it
proc nemap::trim::model_tc {model code4 code2} {
    list [spread [predict $model [list $code2 $code4]]]
}

proc nemap::trim::best_r2 {model code4} {
    set answer [least [list nemap::trim::model_tc $model $code4] 0 1023 \
        [lindex [dict get $model prefer] 0]]
    lrange $answer 0 1
}

# The box spread of the model is quasiconvex in both conductances, so a
# nested search finds its least; a local pass then settles integer ties.
proc nemap::trim::best_codes {model} {
    set prefer4 [lindex [dict get $model prefer] 1]
    lassign [least [list nemap::trim::best_r2 $model] 0 1023 $prefer4] value code4 code2
    for {set pass 0} {$pass < 32} {incr pass} {
        set moved 0
        foreach d2 {-2 -1 0 1 2} {
            foreach d4 {-2 -1 0 1 2} {
                set c2 [expr {$code2 + $d2}]
                set c4 [expr {$code4 + $d4}]
                if {$c2 < 0 || $c2 > 1023 || $c4 < 0 || $c4 > 1023} {
                    continue
                }
                set v [spread [predict $model [list $c2 $c4]]]
                if {$v < $value} {
                    lassign [list $v $c2 $c4 1] value code2 code4 moved
                }
            }
        }
        if {!$moved} {
            break
        }
    }
    list $code2 $code4
}

# pair of codes whose sweep has the least box spread; the first wins a tie
proc nemap::trim::best_swept {measured} {
    set best {}
    dict for {codes values} $measured {
        set value [spread $values]
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $codes $value]
        }
    }
    return $best
}

# step from a code towards the inside of the range
proc nemap::trim::step_from {code step} {
    expr {$code + $step <= 1023 ? $code + $step : $code - $step}
}

# search

proc nemap::trim::check_options {options} {
    foreach key {deck r2 r4} {
        if {[dict get $options $key] eq ""} {
            error "trim: -$key is needed"
        }
    }
    foreach key {r2 r4} {
        set resistor [dict get $options $key]
        if {[llength $resistor] != 2} {
            error "trim: -$key must be {base lsb}, got '$resistor'"
        }
        foreach value $resistor {
            if {[nemap::measure::number $value "-$key value"] <= 0} {
                error "trim: -$key values must be positive, got '$resistor'"
            }
        }
    }
    lassign [dict get $options temps] from to pitch
    if {[llength [dict get $options temps]] != 3 || ![string is double -strict $pitch]
            || ![string is double -strict $from] || ![string is double -strict $to]
            || $pitch <= 0 || $to <= $from} {
        error "trim: -temps must be {from to step}, got '[dict get $options temps]'"
    }
    set step [dict get $options step]
    if {![string is integer -strict $step] || $step < 1 || $step > 511} {
        error "trim: -step must be a whole number of codes from 1 to 511, got '$step'"
    }
    foreach code [dict get $options mid] {
        nemap::measure::trim_code $code
    }
    set bound [dict get $options bound]
    if {![string is integer -strict $bound] || $bound < 1} {
        error "trim: -bound must be a positive count, got '$bound'"
    }
}

# Returns a dict: codes, tc_ppm (measured), sweeps, model_error_uv (at the
# last check), fit (0 when the refitted model still missed the tolerance).
proc nemap::trim::search {args} {
    variable defaults
    set options [nemap::measure::options $defaults $args]
    check_options $options
    lassign [dict get $options temps] from to pitch
    set mid [lmap code [dict get $options mid] {nemap::measure::trim_code $code}]
    set step [dict get $options step]
    set grid {}
    set points [expr {int(round(($to - $from) / $pitch)) + 1}]
    for {set index 0} {$index < $points} {incr index} {
        lappend grid [expr {$from + $index * $pitch}]
    }

    set sim [open_sim $options]
    if {[catch {
        set measured [dict create]

        # three sweeps: mid codes, one R2 step, one R4 step
        set first [sweep sim $options $mid]
        dict set measured $mid $first
        set around $mid
        set fits 0
        while {1} {
            lassign $around code2 code4
            set codes2 [list [step_from $code2 $step] $code4]
            set codes4 [list $code2 [step_from $code4 $step]]
            foreach codes [list $codes2 $codes4] {
                if {![dict exists $measured $codes]} {
                    dict set measured $codes [sweep sim $options $codes]
                }
            }
            set model [fit $options [list $around [dict get $measured $around]] \
                [list $codes2 [dict get $measured $codes2]] \
                [list $codes4 [dict get $measured $codes4]]]
            incr fits

            # least TC on the model, then a sweep at that pick
            set pick [best_codes $model]
            if {![dict exists $measured $pick]} {
                dict set measured $pick [sweep sim $options $pick]
            }
            set error [largest_difference [predict $model $pick] [dict get $measured $pick]]
            if {$error <= [dict get $options tolerance] || $fits == 2} {
                break
            }
            set around $pick
        }

        # the mid codes again, which must give back the first sweep
        set again [sweep sim $options $mid]
        set drift [largest_difference $first $again]
        if {$drift > [dict get $options repeat]} {
            error "trim: the mid codes came back [format %.3g [expr {1e6 * $drift}]] uV off the first sweep, so the sample did not keep its mismatch"
        }

        set best [best_swept $measured]
        set result [dict create codes [lindex $best 0] \
            tc_ppm [nemap::measure::box_tc $grid [dict get $measured [lindex $best 0]] \
                -from $from -to $to] \
            sweeps [dict get $sim sweeps] model_error_uv [expr {1e6 * $error}] \
            fit [expr {$error <= [dict get $options tolerance]}] fits $fits \
            log [dict get $sim log]]
    } message]} {
        set info $::errorInfo
        close_sim sim
        return -code error -errorinfo $info $message
    }
    close_sim sim
    return $result
}

# figures for the bench's log, one "name = number" line each
proc nemap::trim::report {result} {
    lassign [dict get $result codes] code2 code4
    set rail [expr {$code2 in {0 1023} || $code4 in {0 1023}}]
    set lines [list \
        "trim codes R2 [nemap::measure::trim_pattern $code2], R4 [nemap::measure::trim_pattern $code4]" \
        "code_r2 = $code2" "code_r4 = $code4" \
        "tc_ppm = [format %.4f [dict get $result tc_ppm]]" \
        "sweeps = [dict get $result sweeps]" \
        "at_rail = $rail" \
        "model_error_uv = [format %.2f [dict get $result model_error_uv]]"]
    if {![dict get $result fit]} {
        lappend lines "trim model still misses the sweep after its refit, so the codes are the best swept pair"
    }
    join $lines \n
}

package provide nemap::trim $nemap::trim::version

# tclsh trim.tcl -deck DECK -r2 {BASE LSB} -r4 {BASE LSB} ?option value ...?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {nemap::trim::search {*}$::argv} result]} {
        puts stderr $result
        exit 1
    }
    puts [nemap::trim::report $result]
    exit 0
}
