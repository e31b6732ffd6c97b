# Measurement routines of the benches: box TC, line regulation, trim decoder,
# settling time, tones and the reader for ngspice tables

namespace eval nemap::measure {
    variable version 0.1
    namespace export box_tc box_ppm line_reg line_mv_per_v trim_code trim_pattern \
        trim_ohms settle_time tone tone_ratio_db read_table read_text column
}

# numbers

proc nemap::measure::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "measure: $what '$value' is not a number"
    }
    expr {double($value)}
}

proc nemap::measure::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "measure: options must come in pairs, got '$arguments'"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name] || ![string match -* $key]} {
            error "measure: unknown option '$key'"
        }
        dict set result $name $value
    }
    return $result
}

# values of a swept table between from and to, which the sweep must reach
proc nemap::measure::values_in_range {xs ys from to what} {
    if {[llength $xs] != [llength $ys]} {
        error "measure: $what has [llength $xs] sweep points and [llength $ys] values"
    }
    set from [number $from "$what start"]
    set to [number $to "$what end"]
    if {$to <= $from} {
        error "measure: $what range $from to $to is empty"
    }
    set slack [expr {1e-6 * ($to - $from)}]
    set low Inf
    set high -Inf
    set inside {}
    foreach x $xs y $ys {
        set x [number $x "$what sweep point"]
        set y [number $y "$what value"]
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
        if {$x >= $from - $slack && $x <= $to + $slack} {
            lappend inside $y
        }
    }
    if {$low > $from + $slack || $high < $to - $slack} {
        error [format "measure: %s sweep covers %g to %g, not %g to %g" $what $low $high $from $to]
    }
    if {[llength $inside] < 2} {
        error "measure: $what has fewer than two points from $from to $to"
    }
    return $inside
}

# box TC

# (max - min) / reference / span, in ppm/C
proc nemap::measure::box_ppm {spread reference span} {
    set spread [number $spread "box spread"]
    set reference [number $reference "box reference"]
    set span [number $span "temperature span"]
    if {$spread < 0} {
        error "measure: box spread $spread is negative"
    }
    if {$reference <= 0} {
        error "measure: box reference $reference must be positive"
    }
    if {$span <= 0} {
        error "measure: temperature span $span must be positive"
    }
    expr {1e6 * $spread / $reference / $span}
}

# The reference is the mean of the values in the range, unless a nominal
# value is given.
proc nemap::measure::box_tc {temps values args} {
    set opts [options {from -40 to 120 reference mean} $args]
    set inside [values_in_range $temps $values [dict get $opts from] [dict get $opts to] "box TC"]
    set reference [dict get $opts reference]
    if {$reference eq "mean"} {
        set reference [expr {[tcl::mathop::+ {*}$inside] / [llength $inside]}]
    }
    box_ppm [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}] \
        $reference [expr {[dict get $opts to] - [dict get $opts from]}]
}

# line regulation

# output change over the supply span, in mV/V
proc nemap::measure::line_mv_per_v {change span} {
    set change [number $change "output change"]
    set span [number $span "supply span"]
    if {$change < 0} {
        error "measure: output change $change is negative"
    }
    if {$span <= 0} {
        error "measure: supply span $span must be positive"
    }
    expr {1e3 * $change / $span}
}

# max - min of the output over the range, so a curve that is not monotonic
# is not read as flat from its end points
proc nemap::measure::line_reg {supplies values args} {
    set opts [options {from 1.08 to 1.32} $args]
    set inside [values_in_range $supplies $values [dict get $opts from] [dict get $opts to] "line"]
    line_mv_per_v [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}] \
        [expr {[dict get $opts to] - [dict get $opts from]}]
}

# trim decoder

# a code is the 10-bit pattern, MSB first and spaces allowed, or an integer
proc nemap::measure::trim_code {code} {
    set text [string trim $code]
    if {[regexp {^[01]( *[01]){9}$} $text]} {
        return [expr "0b[string map {{ } {}} $text]"]
    }
    if {[regexp {^(0|[1-9][0-9]{0,3})$} $text] && $text <= 1023} {
        return $text
    }
    error "measure: trim code '$code' is neither a 10-bit pattern nor an integer from 0 to 1023"
}

proc nemap::measure::trim_pattern {code} {
    set bits [format %010b [trim_code $code]]
    return "[string range $bits 0 1] [string range $bits 2 5] [string range $bits 6 9]"
}

# a bit of 1 shorts its segment of 2^i LSB
proc nemap::measure::trim_ohms {code lsb} {
    set value [trim_code $code]
    set lsb [number $lsb "trim LSB"]
    if {$lsb <= 0} {
        error "measure: trim LSB $lsb must be positive"
    }
    set ohms 0.0
    for {set bit 0} {$bit < 10} {incr bit} {
        if {!(($value >> $bit) & 1)} {
            set ohms [expr {$ohms + (1 << $bit) * $lsb}]
        }
    }
    return $ohms
}

# settling time

# Settling is the last entry into target +-band that holds to the end of the
# run, timed from start. A signal that ends outside the band never settled,
# and its time is the run's length from start.
proc nemap::measure::settle_time {times values args} {
    set opts [options {start {} target {} band 0.01 min_run 0} $args]
    foreach key {start target} {
        if {[dict get $opts $key] eq ""} {
            error "measure: settle_time needs -$key"
        }
    }
    set start [number [dict get $opts start] "settling start"]
    set target [number [dict get $opts target] "settling target"]
    set band [number [dict get $opts band] "settling band"]
    set min_run [number [dict get $opts min_run] "shortest run"]
    if {$target == 0} {
        error "measure: settling target is 0, so the band has no width"
    }
    if {$band <= 0 || $band >= 1} {
        error "measure: settling band $band must lie between 0 and 1"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: settling has [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "measure: settling needs two points or more"
    }
    set width [expr {abs($band * $target)}]

    set previous -Inf
    set points {}
    foreach t $times v $values {
        set t [number $t "settling time point"]
        set v [number $v "settling value"]
        if {$t < $previous} {
            error "measure: settling time runs backwards at $t"
        }
        set previous $t
        lappend points $t $v
    }
    set first [lindex $points 0]
    set last [lindex $points end-1]
    if {$start < $first || $start > $last} {
        error "measure: settling start $start lies outside the run, $first to $last"
    }
    if {$last - $start < $min_run * (1 - 1e-9)} {
        error [format "measure: the run lasts %g from its start, less than %g" [expr {$last - $start}] $min_run]
    }

    # last point outside the band
    set outside -1
    set index 0
    foreach {t v} $points {
        if {abs($v - $target) > $width} {
            set outside $index
        }
        incr index
    }
    if {$outside == [llength $points] / 2 - 1} {
        return [dict create time [expr {$last - $start}] settled 0]
    }
    if {$outside < 0} {
        set entry $first
    } else {
        # crossing of the band's edge after that point
        lassign [lrange $points [expr {2 * $outside}] [expr {2 * $outside + 3}]] t0 v0 t1 v1
        set edge [expr {$v0 > $target ? $target + $width : $target - $width}]
        set entry [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
    }
    dict create time [expr {max(0.0, $entry - $start)}] settled 1
}

# tones

proc nemap::measure::whole {value what} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "measure: $what '$value' is not a positive integer"
    }
    return $value
}

# value at time x within a run of rising times
proc nemap::measure::interpolate {points x} {
    set low 0
    set high [expr {[llength $points] / 2 - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points [expr {2 * $middle}]] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lrange $points [expr {2 * $low}] [expr {2 * $high + 1}]] t0 v0 t1 v1
    expr {$v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0)}
}

# Amplitude and phase of the component at -frequency, read coherently over
# -periods whole periods from -start with the trapezoid rule on the run's own
# time points. The phase is in degrees against cos(2 pi f t) at the run's
# time 0, so tones of one run can be compared. We take out the window's mean
# first, so a DC level does not leak in through the uneven time steps.
proc nemap::measure::tone {times values args} {
    set opts [options {frequency {} start {} periods {} min_points 20} $args]
    foreach key {frequency start periods} {
        if {[dict get $opts $key] eq ""} {
            error "measure: tone needs -$key"
        }
    }
    set frequency [number [dict get $opts frequency] "tone frequency"]
    set start [number [dict get $opts start] "tone start"]
    set periods [whole [dict get $opts periods] "number of tone periods"]
    set min_points [whole [dict get $opts min_points] "fewest points per period"]
    if {$frequency <= 0} {
        error "measure: tone frequency $frequency must be positive"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: tone has [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "measure: tone needs two points or more"
    }

    set previous -Inf
    set points {}
    foreach t $times v $values {
        set t [number $t "tone time point"]
        set v [number $v "tone value"]
        if {$t <= $previous} {
            error "measure: tone times do not rise at $t"
        }
        set previous $t
        lappend points $t $v
    }

    # window within the run
    set period [expr {1.0 / $frequency}]
    set end [expr {$start + $periods * $period}]
    set slack [expr {1e-9 * $period}]
    set first [lindex $points 0]
    set last [lindex $points end-1]
    if {$start < $first - $slack} {
        error [format "measure: tone window starts at %g s, before the run's first point at %g s" $start $first]
    }
    if {$end > $last + $slack} {
        error [format "measure: tone window of %d periods from %g s ends at %g s, past the run's last point at %g s" \
            $periods $start $end $last]
    }

    # A window may overrun the run by 1e-9 of a period, as the stop time is
    # rounded, and is then cut at the run's ends.
    set start [expr {max($start, $first)}]
    set end [expr {min($end, $last)}]

    # points in each period
    set counts [lrepeat $periods 0]
    set samples [list $start [interpolate $points $start]]
    foreach {t v} $points {
        if {$t >= $end} {
            break
        }
        if {$t < $start} {
            continue
        }
        set index [expr {min($periods - 1, int(($t - $start) / $period))}]
        lset counts $index [expr {[lindex $counts $index] + 1}]
        if {$t > $start} {
            lappend samples $t $v
        }
    }
    lappend samples $end [interpolate $points $end]
    set index 0
    foreach count $counts {
        incr index
        if {$count < $min_points} {
            error "measure: tone run is too coarse, period $index of $periods holds $count time points and needs $min_points"
        }
    }

    # trapezoid weights
    set weights {}
    set count [expr {[llength $samples] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        set before [lindex $samples [expr {2 * max(0, $index - 1)}]]
        set after [lindex $samples [expr {2 * min($count - 1, $index + 1)}]]
        lappend weights [expr {($after - $before) / 2.0}]
    }
    set span [expr {$end - $start}]
    set mean 0.0
    foreach weight $weights {t v} $samples {
        set mean [expr {$mean + $weight * $v}]
    }
    set mean [expr {$mean / $span}]

    set omega [expr {2 * acos(-1) * $frequency}]
    set cosine 0.0
    set sine 0.0
    foreach weight $weights {t v} $samples {
        set cosine [expr {$cosine + $weight * ($v - $mean) * cos($omega * $t)}]
        set sine [expr {$sine + $weight * ($v - $mean) * sin($omega * $t)}]
    }
    set cosine [expr {2 * $cosine / $span}]
    set sine [expr {2 * $sine / $span}]
    dict create amplitude [expr {hypot($cosine, $sine)}] \
        phase [expr {atan2(-$sine, $cosine) * 180 / acos(-1)}] mean $mean
}

proc nemap::measure::tone_amplitude {component what} {
    if {[catch {dict get $component amplitude} amplitude]} {
        error "measure: $what tone '$component' has no amplitude"
    }
    set amplitude [number $amplitude "$what tone amplitude"]
    if {$amplitude < 0} {
        error "measure: $what tone amplitude $amplitude is negative"
    }
    return $amplitude
}

# output over input, in dB
proc nemap::measure::tone_ratio_db {output input} {
    set output [tone_amplitude $output output]
    set input [tone_amplitude $input input]
    if {$input == 0} {
        error "measure: input tone is zero, so the ratio has no value"
    }
    if {$output == 0} {
        error "measure: output tone is zero, so the ratio has no value in dB"
    }
    expr {20 * log10($output / $input)}
}

# tables

# a whole text file, such as a run's log
proc nemap::measure::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "measure: $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# The named figures of ngspice's output, from lines "name = number" (print,
# echo); each must be printed once and be a number.
proc nemap::measure::printed {output names} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict lappend found $name $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "measure: ngspice printed no $name"
        }
        if {[llength [dict get $found $name]] != 1} {
            error "measure: ngspice printed $name [llength [dict get $found $name]] times"
        }
        dict set result $name [number [dict get $found $name] "ngspice figure $name"]
    }
    return $result
}

# Reads what ngspice wrote with wrdata (numbers only, or with a header of
# vector names) or with print (title, Index header, page breaks). Returns a
# dict of names and columns; print's index column is checked and dropped.
proc nemap::measure::read_table {path args} {
    set opts [options {min_rows 2 columns 0} $args]
    if {![file isfile $path] || ![file readable $path]} {
        error "measure: table $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    set lines [split [string map [list \f \n \r {}] $text] \n]
    set header {}
    foreach line $lines {
        if {[regexp {^Index\s} $line]} {
            set header [string trim $line]
            break
        }
    }
    set names {}
    set rows {}
    set number 0
    if {$header ne ""} {
        set names [lrange [regexp -all -inline {\S+} $header] 1 end]
        set seen 0
        set expected 0
        foreach line $lines {
            incr number
            set trimmed [string trim $line]
            if {!$seen} {
                set seen [expr {$trimmed eq $header}]
                continue
            }
            if {$trimmed eq "" || $trimmed eq $header || [regexp {^-+$} $trimmed]} {
                continue
            }
            if {[regexp {^Index\s} $trimmed]} {
                error "measure: $path line $number starts a second block of columns ($trimmed); print fewer vectors or use wrdata"
            }
            set fields [regexp -all -inline {\S+} $trimmed]
            if {[lindex $fields 0] ne $expected} {
                error "measure: $path line $number has index '[lindex $fields 0]', expected $expected"
            }
            incr expected
            lappend rows [lrange $fields 1 end] $number
        }
    } else {
        foreach line $lines {
            incr number
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == 0} {
                continue
            }
            # a first line without a single number names the vectors
            if {$number == 1 && 1 ni [lmap field $fields {string is double -strict $field}]} {
                set names $fields
                continue
            }
            lappend rows $fields $number
        }
    }

    set width -1
    set columns {}
    foreach {fields number} $rows {
        if {$width < 0} {
            set width [llength $fields]
            set columns [lrepeat $width {}]
        } elseif {[llength $fields] != $width} {
            error "measure: $path line $number has [llength $fields] values, the table has $width"
        }
        set index 0
        foreach field $fields {
            lset columns $index end+1 [number $field "$path line $number value"]
            incr index
        }
    }
    set count [expr {[llength $rows] / 2}]
    if {$count < [dict get $opts min_rows]} {
        error "measure: $path has $count rows, fewer than [dict get $opts min_rows]"
    }
    if {[dict get $opts columns] > 0 && $width != [dict get $opts columns]} {
        error "measure: $path has $width columns, expected [dict get $opts columns]"
    }
    if {[llength $names] > 0 && [llength $names] != $width} {
        error "measure: $path names [llength $names] columns, the table has $width"
    }
    dict create names $names columns $columns
}

proc nemap::measure::column {table index} {
    set columns [dict get $table columns]
    if {$index < 0 || $index >= [llength $columns]} {
        error "measure: the table has no column $index"
    }
    lindex $columns $index
}

package provide nemap::measure $nemap::measure::version
