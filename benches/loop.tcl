#!/usr/bin/env tclsh
# Loop gain, phase margin and amplifier gain of the bandgap at each corner

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap
package require nemap::measure
package require nemap::bench

namespace eval loop_bench {
    variable corners {
        tt         {mos mos_tt passive typ vdd 1.2}
        slow_cold  {mos mos_ss passive wcs vdd 1.08}
        fast_hot   {mos mos_ff passive bcs vdd 1.32}
        ss_bcs_low {mos mos_ss passive bcs vdd 1.08}
        ff_wcs     {mos mos_ff passive wcs vdd 1.32}
        ff_bcs_low {mos mos_ff passive bcs vdd 1.08}
    }
    variable limits {amp_db 70 pm_deg 45 line_uv 10}
    variable supplies {1.08 1.32}
    variable supply_step 0.04
    variable defaults {
        netlist build/spice/bandgap.spice folder build/loop
        corners {tt slow_cold fast_hot} temps {-40 27 120}
        code_r2 {10 0000 0000} code_r4 {10 0000 0000} load 10p
        cc {} rz {} cd {} jobs 2
    }
    # The sweep's scale, checked against the rows of every table.
    variable sweep {dec 20 0.01 100meg}
    variable points 201
    variable agree {op_vref 1e-4 op_pg 1e-3}
}

# netlist

# Breaks the loop at the amplifier's output: the drains of XMP8 and of the
# sink's cascode XMN8 and the Miller branch move to pgo, and pg and pgo
# become ports. The Miller branch ends on pg at XRz (series resistor from
# ccz) or, without one, at XCc. The options cc, rz and cd resize XCc, set the length of XRz (0.5 um
# rppd, added after XCc when the netlist has none), and resize XCd (0
# removes it); sizes are in um.
proc loop_bench::open_loop {lines args} {
    set opts [nemap::bench::options {cc {} rz {} cd {}} $args]
    lassign [nemap::bench::block $lines] first last
    set moved [dict create xmp8 0 xmn8 0 xcc 0 xrz 0 xcd 0 branch 0]
    set result [lrange $lines 0 [expr {$first - 1}]]
    set words [regexp -all -inline {\S+} [lindex $lines $first]]
    set params [lsearch -glob $words *=*]
    if {$params < 0} {
        lappend words pg pgo
    } else {
        set words [linsert $words $params pg pgo]
    }
    lappend result [join $words]
    set series [expr {[lsearch -regexp [lrange $lines $first $last] {(?i)^xrz\s}] >= 0}]
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set line [lindex $lines $index]
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {[regexp {^xm(p8|n8)(\[\d+\])?$} $name]} {
            if {![string equal -nocase [lindex $words 1] pg]} {
                error "loop: drain of [lindex $words 0] is '[lindex $words 1]', not pg"
            }
            lset words 1 pgo
            dict incr moved [string range $name 0 3]
            lappend result [join $words]
        } elseif {$name eq "xcc"} {
            dict incr moved xcc
            set words [resize $words [dict get $opts cc]]
            set terminal [lsearch -nocase [lrange $words 1 2] pg]
            if {$series} {
                if {$terminal >= 0} {
                    error "loop: XCc and XRz both reach pg"
                }
                lappend result [join $words]
            } elseif {$terminal < 0} {
                error "loop: XCc does not reach pg ([join [lrange $words 1 2]]) and there is no XRz"
            } elseif {[dict get $opts rz] eq ""} {
                lset words [expr {$terminal + 1}] pgo
                lappend result [join $words]
                dict incr moved branch
            } else {
                set length [size [dict get $opts rz] "XRz length"]
                lset words [expr {$terminal + 1}] ccz
                lappend result [join $words] "XRz ccz pgo VSS rppd w=0.5u l=${length}u"
                dict incr moved branch
            }
        } elseif {$name eq "xrz"} {
            dict incr moved xrz
            set terminal [lsearch -nocase [lrange $words 1 2] pg]
            if {$terminal < 0} {
                error "loop: XRz does not reach pg ([join [lrange $words 1 2]])"
            }
            lset words [expr {$terminal + 1}] pgo
            if {[dict get $opts rz] ne ""} {
                set length [size [dict get $opts rz] "XRz length"]
                set at [lsearch -glob -nocase $words l=*]
                if {$at < 0} {
                    error "loop: XRz has no l= to resize"
                }
                lset words $at "l=${length}u"
            }
            lappend result [join $words]
            dict incr moved branch
        } elseif {$name eq "xcd"} {
            dict incr moved xcd
            if {[dict get $opts cd] ne "" && [size [dict get $opts cd] "XCd width"] == 0} {
                continue
            }
            lappend result [join [resize $words [dict get $opts cd]]]
        } else {
            lappend result $line
        }
    }
    lappend result {*}[lrange $lines $last end]

    if {[dict get $moved xmp8] < 1 || [dict get $moved xmn8] < 1 || [dict get $moved xcc] != 1
            || [dict get $moved branch] != 1} {
        error "loop: expected XMP8, XMN8, one XCc and one Miller branch on pg, found\
            [dict get $moved xmp8], [dict get $moved xmn8], [dict get $moved xcc] and [dict get $moved branch]"
    }
    if {[dict get $opts cd] ne "" && [dict get $moved xcd] != 1} {
        error "loop: -cd given, but the netlist has [dict get $moved xcd] XCd"
    }
    return $result
}

proc loop_bench::size {value what} {
    if {![string is double -strict $value] || $value < 0} {
        error "loop: $what '$value' is not a size in um"
    }
    return $value
}

# a square capacitor of the given side, or the line as it is
proc loop_bench::resize {words side} {
    if {$side eq ""} {
        return $words
    }
    set side [size $side "capacitor side"]
    if {$side == 0} {
        error "loop: a capacitor side of 0 is only allowed for XCd"
    }
    set found 0
    set index 0
    foreach word $words {
        if {[regexp -nocase {^([wl])=} $word -> key]} {
            lset words $index "[string tolower $key]=${side}u"
            incr found
        }
        incr index
    }
    if {$found != 2} {
        error "loop: [lindex $words 0] has no w= and l= to resize"
    }
    return $words
}

# control block

# Middlebrook's double injection at the break: a voltage run (Vloop) and a
# current run (Iloop), combined into T = (Tv Ti - 1) / (Tv + Ti + 2), which
# keeps the load of pg on the amplifier. The amplifier's gain is v(pgo) over
# v(b) - v(a) in the voltage run, where pg moves 1/T as much as pgo.
proc loop_bench::control {a b {figures {}} {settle {}}} {
    variable sweep
    set lines [list .control {*}$settle "set wr_singlescale" "set wr_vecnames" "set numdgt=12" op]
    foreach {name expression} $figures {
        lappend lines "let $name = $expression" "print $name"
    }
    lappend lines \
        "ac $sweep" \
        "alter @iloop\[acmag\]=1" \
        "alter @vloop\[acmag\]=0" \
        "ac $sweep" \
        "let tv = -ac1.v(pgo) / ac1.v(pg)" \
        "let ti = (1 + ac2.i(vloop)) / (-ac2.i(vloop))" \
        "let loop = (tv * ti - 1) / (tv + ti + 2)" \
        "let amp = ac1.v(pgo) / (ac1.v($b) - ac1.v($a))" \
        "let loop_re = real(loop)" "let loop_im = imag(loop)" \
        "let amp_re = real(amp)" "let amp_im = imag(amp)" \
        "wrdata loop.txt loop_re loop_im amp_re amp_im" \
        .endc
    join $lines \n
}

proc loop_bench::circuit {corner temp opts nodesets} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "loop: unknown corner '$corner'"
    }
    set settings [dict get $corners $corner]
    set ports [nemap::bench::ports [nemap::bench::read_netlist [dict get $opts netlist]]]
    lappend ports pg pgo
    join [list \
        "loop gain of the bandgap, $corner at $temp C" \
        [nemap::bench::model_lines [dict get $settings mos] [dict get $settings passive]] \
        ".include dut.sp" \
        ".temp $temp" \
        ".option reltol=1e-5" \
        "Vdd vdd 0 [dict get $settings vdd]" \
        [nemap::bench::instance $ports [dict get $opts code_r2] [dict get $opts code_r4]] \
        "Cload vref 0 [dict get $opts load]" \
        "Vloop pg pgo dc 0 ac 1" \
        "Iloop 0 pgo dc 0 ac 0" \
        [nemap::bench::nodeset_line $nodesets]] \n
}

# The operating point from the nodesets is reliable at 27 C only. Elsewhere
# it can land on the low solution with the start-up still on (ss with bcs
# passives at 1.08 V and -40 C) or take minutes of gmin stepping, so the
# start deck solves 27 C and follows the solution in steps of at most 5 C to
# the bench's temperature. It writes every node there, and the loop deck
# takes the nodesets of its chosen nodes from that point. A nodeset on every
# node is worse: at 120 C it sent the operating point into source stepping
# that failed, while the chosen nodes converged in about 15 s.
proc loop_bench::start_deck {corner temp opts} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set values [nemap::bench::nodeset_values $vdd pg]
    foreach {driver key} {d2 code_r2 d4 code_r4} {
        set code [nemap::measure::trim_code [dict get $opts $key]]
        for {set bit 0} {$bit < 10} {incr bit} {
            set on [expr {($code >> $bit) & 1}]
            lappend values xdut.${driver}g\[$bit\] [expr {0.843 * $on}] xdut.${driver}gb\[$bit\] [expr {0.843 * (1 - $on)}]
        }
    }
    set steps [expr {max(1, int(ceil(abs($temp - 27) / 5.0)))}]
    set step [expr {$temp == 27 ? 1 : ($temp - 27) / double($steps)}]
    join [list [circuit $corner 27 $opts $values] .control \
        "set wr_singlescale" "set wr_vecnames" "set numdgt=12" \
        "dc temp 27 $temp $step" "wrdata start.txt all" .endc .end ""] \n
}

# Node and value pairs of the start sweep's last point, which must lie at
# the temperature. Branch currents and internal device nodes (names with #)
# and the repeated scale are left out.
proc loop_bench::start_values {path temp} {
    set table [nemap::measure::read_table $path -min_rows 1]
    set names [dict get $table names]
    if {[lindex $names 0] ne "temp-sweep"} {
        error "loop: $path starts with '[lindex $names 0]', not the temperature sweep"
    }
    set last [lindex [nemap::measure::column $table 0] end]
    if {abs($last - $temp) > 1e-6} {
        error "loop: the start sweep ends at $last C, not $temp C"
    }
    set values {}
    set index 0
    foreach name $names {
        if {$name ne "temp-sweep" && [string first # $name] < 0} {
            lappend values $name [lindex [nemap::measure::column $table $index] end]
        }
        incr index
    }
    return $values
}

# The supply's share of the loop's input error: the closed loop at the
# point's temperature, swept from the corner's supply to each end of the
# range in small steps. Both sweeps start from the start sweep's last point,
# as the loop deck does; Newton from the bench's own nodesets at another
# supply failed, and ngspice's transient fallback then ended in another
# state. Above settle_above C Newton fails within the sweep as well, even in
# 10 mV steps, so there each end is an operating point of its own, a
# transient from the same nodesets.
proc loop_bench::line_deck {corner temp opts values} {
    variable corners
    variable supplies
    variable supply_step
    set vdd [dict get $corners $corner vdd]
    lassign $supplies low high
    set control [list .control "set wr_singlescale" "set wr_vecnames" "set numdgt=12"]
    if {$temp > $nemap::bench::settle_above} {
        lappend control $nemap::bench::settle \
            "alter vdd $high" op "wrdata line_up.txt v(vdd) v(xdut.a) v(xdut.b)" \
            "alter vdd $low" op "wrdata line_down.txt v(vdd) v(xdut.a) v(xdut.b)"
    } else {
        lappend control \
            "dc vdd $vdd $high $supply_step" "wrdata line_up.txt v(vdd) v(xdut.a) v(xdut.b)" \
            "dc vdd $vdd $low -$supply_step" "wrdata line_down.txt v(vdd) v(xdut.a) v(xdut.b)"
    }
    lappend control .endc .end ""
    join [list [circuit $corner $temp $opts $values] {*}$control] \n
}

# Change of a - b in uV from the lower supply to the upper one: the upper
# end from the sweep up, the lower end from the sweep down. Both sweeps start
# at the corner's supply, which may be one of the ends. The first column is
# the sweep's scale, or the first vector of an operating point.
proc loop_bench::read_line {up down} {
    variable supplies
    lassign $supplies low high
    set ends {}
    foreach path [list $down $up] supply [list $low $high] {
        set table [nemap::measure::read_table $path -columns 4 -min_rows 1]
        set names [dict get $table names]
        if {[lrange $names 1 end] ne {v(vdd) v(xdut.a) v(xdut.b)}} {
            error "loop: $path has columns '$names'"
        }
        lassign [lmap index {1 2 3} {nemap::measure::column $table $index}] vdds as bs
        set found {}
        foreach vdd $vdds a $as b $bs {
            if {abs($vdd - $supply) < 1e-6} {
                lappend found [expr {$a - $b}]
            }
        }
        if {[llength $found] != 1} {
            error "loop: $path holds [llength $found] points at $supply V, not one"
        }
        lappend ends [lindex $found 0]
    }
    expr {1e6 * ([lindex $ends 1] - [lindex $ends 0])}
}

# the deck of the next step
proc loop_bench::prepare {opts job} {
    switch -- [lindex [dict get $job steps] [dict get $job step]] {
        loop.sp {prepare_loop $opts $job}
        line.sp {prepare_line $opts $job}
    }
}

# nodesets from the start sweep's last point
proc loop_bench::chosen_values {job} {
    variable corners
    set path [file join [dict get $job folder] start.txt]
    set found [start_values $path [dict get $job temp]]
    foreach {node value} [nemap::bench::nodeset_values [dict get $corners [dict get $job corner] vdd] pg] {
        if {![dict exists $found $node]} {
            error "loop: $path has no node $node"
        }
    }
    dict remove $found vdd
}

proc loop_bench::prepare_line {opts job} {
    set fh [open [file join [dict get $job folder] line.sp] w]
    puts -nonewline $fh [line_deck [dict get $job corner] [dict get $job temp] $opts [chosen_values $job]]
    close $fh
}

# writes the loop deck from the start sweep's last point
proc loop_bench::prepare_loop {opts job} {
    set corner [dict get $job corner]
    set temp [dict get $job temp]
    set values [chosen_values $job]
    set fh [open [file join [dict get $job folder] loop.sp] w]
    puts $fh [circuit $corner $temp $opts $values]
    puts $fh [control xdut.a xdut.b {
        op_vref v(vref) op_pg v(pg) op_offset_mv {1000 * (v(xdut.a) - v(xdut.b))}} \
        [expr {$temp > $nemap::bench::settle_above ? [list $nemap::bench::settle] : {}}]]
    puts $fh .end
    close $fh
}

# ngspice output

proc loop_bench::read_loop {path} {
    variable points
    set table [nemap::measure::read_table $path -columns 5 -min_rows $points]
    set names [dict get $table names]
    if {$names ne {frequency loop_re loop_im amp_re amp_im}} {
        error "loop: $path has columns '$names'"
    }
    set rows [llength [nemap::measure::column $table 0]]
    if {$rows != $points} {
        error "loop: $path has $rows rows, the sweep has $points"
    }
    return $table
}

# figures

# Phase in degrees, unwrapped from the first point, whose phase lies in
# (-180, 180].
proc loop_bench::phases {re im} {
    set result {}
    set previous {}
    foreach x $re y $im {
        set raw [expr {atan2($y, $x) * 180 / acos(-1)}]
        if {$previous eq ""} {
            set phase $raw
        } else {
            set step [expr {$raw - $previous}]
            set step [expr {$step - 360 * round($step / 360.0)}]
            set phase [expr {$previous + $step}]
        }
        lappend result $phase
        set previous $phase
    }
    return $result
}

# point between index and index + 1 where values reach level, in log f
proc loop_bench::between {freqs values index level} {
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    set share [expr {($v0 - $level) / ($v0 - $v1)}]
    set l0 [expr {log10([lindex $freqs $index])}]
    set l1 [expr {log10([lindex $freqs $index+1])}]
    list [expr {10 ** ($l0 + $share * ($l1 - $l0))}] $share
}

# DC gain, unity-gain frequency, phase margin and gain margin of a loop
# gain T given as real and imaginary parts. T must be positive at the first
# point (negative feedback). Where |T| falls through 0 dB more than once,
# the crossing with the least margin is reported. The gain margin is empty
# when the phase never reaches -180 degrees.
proc loop_bench::margins {freqs re im} {
    set count [llength $freqs]
    if {[llength $re] != $count || [llength $im] != $count} {
        error "loop: [llength $freqs] frequencies, [llength $re] real and [llength $im] imaginary parts"
    }
    if {$count < 2} {
        error "loop: the sweep has $count points"
    }
    set previous 0
    set decibels {}
    foreach f $freqs x $re y $im {
        set f [nemap::measure::number $f "frequency"]
        set x [nemap::measure::number $x "real part"]
        set y [nemap::measure::number $y "imaginary part"]
        if {$f <= $previous} {
            error "loop: frequency $f does not rise"
        }
        set previous $f
        if {hypot($x, $y) == 0} {
            error "loop: the loop gain is 0 at $f Hz"
        }
        lappend decibels [expr {20 * log10(hypot($x, $y))}]
    }
    set phases [phases $re $im]
    set first [lindex $freqs 0]
    set dc_db [lindex $decibels 0]
    set dc_phase [lindex $phases 0]
    if {abs($dc_phase) > 90} {
        error [format "loop: phase %.1f deg at %g Hz, so the feedback is positive" $dc_phase $first]
    }
    if {abs($dc_phase) > 10} {
        error [format "loop: phase %.1f deg at %g Hz, so the sweep starts above the dominant pole" $dc_phase $first]
    }
    if {$dc_db <= 0} {
        error [format "loop: loop gain %.2f dB at %g Hz, so it never crosses 0 dB" $dc_db $first]
    }
    if {[lindex $decibels end] > 0} {
        error [format "loop: loop gain %.2f dB at %g Hz, above 0 dB at the end of the sweep" \
            [lindex $decibels end] [lindex $freqs end]]
    }

    # 0 dB crossings
    set pm Inf
    set crossings 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {[lindex $decibels $i] > 0 && [lindex $decibels $i+1] <= 0} {
            incr crossings
            lassign [between $freqs $decibels $i 0] f share
            set phase [expr {[lindex $phases $i] + $share * ([lindex $phases $i+1] - [lindex $phases $i])}]
            if {180 + $phase < $pm} {
                set pm [expr {180 + $phase}]
                set ugf $f
            }
        }
    }

    # -180 deg crossings, either way
    set gm {}
    set gm_freq {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set p0 [lindex $phases $i]
        set p1 [lindex $phases $i+1]
        if {($p0 > -180) != ($p1 > -180)} {
            lassign [between $freqs $phases $i -180] f share
            set level [expr {[lindex $decibels $i] + $share * ([lindex $decibels $i+1] - [lindex $decibels $i])}]
            if {$gm eq "" || -$level < $gm} {
                set gm [expr {-$level}]
                set gm_freq $f
            }
        }
    }
    dict create dc_db $dc_db ugf $ugf pm $pm crossings $crossings gm $gm gm_freq $gm_freq
}

# gain in dB at the first point, which must lie below the first pole
proc loop_bench::amp_gain {freqs re im} {
    set x [nemap::measure::number [lindex $re 0] "amplifier real part"]
    set y [nemap::measure::number [lindex $im 0] "amplifier imaginary part"]
    if {hypot($x, $y) == 0} {
        error "loop: the amplifier gain is 0 at [lindex $freqs 0] Hz"
    }
    set phase [expr {atan2($y, $x) * 180 / acos(-1)}]
    if {abs($phase) > 10} {
        error [format "loop: amplifier phase %.1f deg at %g Hz, not its DC gain" $phase [lindex $freqs 0]]
    }
    expr {20 * log10(hypot($x, $y))}
}

# limits missed by a row, empty when it meets them all
proc loop_bench::misses {amp_db pm line_uv} {
    variable limits
    set missed {}
    if {$amp_db < [dict get $limits amp_db]} {
        lappend missed "gain < [dict get $limits amp_db] dB"
    }
    if {$pm < [dict get $limits pm_deg]} {
        lappend missed "PM < [dict get $limits pm_deg] deg"
    }
    if {abs($line_uv) >= [dict get $limits line_uv]} {
        lappend missed "supply moves a - b by [dict get $limits line_uv] uV or more"
    }
    return $missed
}

# figures of one finished run
proc loop_bench::result {job} {
    if {[dict get $job failure] ne ""} {
        error [dict get $job failure]
    }
    set op [nemap::bench::figures [nemap::measure::read_text [file join [dict get $job folder] loop.log]] \
        {op_vref op_pg op_offset_mv}]
    agrees $op [file join [dict get $job folder] start.txt] [dict get $job temp]
    lassign $nemap::bench::vref_window low high
    if {[dict get $op op_vref] < $low || [dict get $op op_vref] > $high} {
        error [format "loop: VREF %.4f V lies outside %s to %s V, so the core is off its working point" \
            [dict get $op op_vref] $low $high]
    }
    set table [read_loop [file join [dict get $job folder] loop.txt]]
    set columns [lmap index {0 1 2 3 4} {nemap::measure::column $table $index}]
    lassign $columns freqs loop_re loop_im amp_re amp_im
    set result [dict merge $op [margins $freqs $loop_re $loop_im]]
    dict set result amp_db [amp_gain $freqs $amp_re $amp_im]
    dict set result line_uv [read_line [file join [dict get $job folder] line_up.txt] \
        [file join [dict get $job folder] line_down.txt]]
    return $result
}

# The operating point of the loop deck against the start sweep's last
# point, which was reached by following the solution from 27 C.
proc loop_bench::agrees {op path temp} {
    variable agree
    set start [start_values $path $temp]
    foreach {name tolerance} $agree node [list vref pg] {
        set found [dict get $op $name]
        if {![dict exists $start $node]} {
            error "loop: $path has no node $node"
        }
        set expected [dict get $start $node]
        if {abs($found - $expected) > $tolerance} {
            error [format "loop: %s is %.6f V, the start sweep's %.6f V, so the operating point is another state" \
                $node $found $expected]
        }
    }
}

# report

proc loop_bench::row {job} {
    variable corners
    set corner [dict get $job corner]
    set vdd [dict get $corners $corner vdd]
    set head [format "| %s | %s | %s | %s |" $corner \
        [dict get $corners $corner mos] [dict get $corners $corner passive] $vdd]
    if {[catch {result $job} figures]} {
        return [list 0 0 "$head [dict get $job temp] | failed: $figures | | | | | | | | | |"]
    }
    dict with figures {}
    set missed [misses $amp_db $pm $line_uv]
    set gm_text [expr {$gm eq "" ? "none" : [format %.1f $gm]}]
    set cells [list [dict get $job temp] [format %.4f $op_vref] [format %.3f $op_pg] \
        [format %.4f $op_offset_mv] [format %.1f $dc_db] [format %.1f [expr {$ugf / 1e3}]] \
        [format %.1f $pm] $gm_text [format %.1f $amp_db] [format %.2f $line_uv] \
        [expr {[llength $missed] ? [join $missed ", "] : "met"}]]
    list 1 [expr {[llength $missed] == 0}] "$head [join $cells { | }] |"
}

proc loop_bench::compensation {opts} {
    set parts {}
    set cc [dict get $opts cc]
    lappend parts [expr {$cc eq "" ? "XCc as drawn" : "XCc ${cc} x ${cc} um"}]
    set rz [dict get $opts rz]
    lappend parts [expr {$rz eq "" ? "XRz as drawn" : "XRz rppd 0.5 x ${rz} um"}]
    set cd [dict get $opts cd]
    lappend parts [expr {$cd eq "" ? "XCd as drawn" : ($cd == 0 ? "no XCd" : "XCd ${cd} x ${cd} um")}]
    join $parts ", "
}

proc loop_bench::main {arguments} {
    variable limits
    set opts [nemap::bench::options $::loop_bench::defaults $arguments]
    foreach key {netlist folder} {
        set path [dict get $opts $key]
        if {[file pathtype $path] ne "absolute"} {
            dict set opts $key [file join $nemap::bench::root $path]
        }
    }
    foreach key {jobs} {
        if {![string is integer -strict [dict get $opts $key]] || [dict get $opts $key] < 1} {
            error "loop: -$key must be a positive integer"
        }
    }
    set lines [open_loop [nemap::bench::no_self_heating [nemap::bench::read_netlist [dict get $opts netlist]]] \
        -cc [dict get $opts cc] -rz [dict get $opts rz] -cd [dict get $opts cd]]

    set jobs {}
    foreach corner [dict get $opts corners] {
        foreach temp [dict get $opts temps] {
            set folder [file join [dict get $opts folder] ${corner}_$temp]
            file delete -force $folder
            file mkdir $folder
            nemap::spiceinit $folder
            set fh [open [file join $folder dut.sp] w]
            puts $fh [join $lines \n]
            close $fh
            set fh [open [file join $folder start.sp] w]
            puts -nonewline $fh [start_deck $corner $temp $opts]
            close $fh
            lappend jobs [dict create corner $corner temp $temp folder $folder \
                steps {start.sp loop.sp line.sp} prepare [list ::loop_bench::prepare $opts]]
        }
    }
    set done [nemap::bench::run_all $jobs [dict get $opts jobs]]

    # report in the order of the options
    set order [lmap job $jobs {list [dict get $job corner] [dict get $job temp]}]
    set done [lsort -command [list loop_bench::by_order $order] $done]
    puts "Netlist [dict get $opts netlist], trim codes R2 [nemap::measure::trim_pattern [dict get $opts code_r2]],\
        R4 [nemap::measure::trim_pattern [dict get $opts code_r4]], [dict get $opts load] on VREF,\
        [compensation $opts]."
    puts ""
    puts "| corner | MOS | passives | VDD (V) | temp (C) | VREF (V) | pg (V) | a - b (mV) | loop gain (dB) | UGF (kHz) | PM (deg) | GM (dB) | amplifier gain (dB) | a - b, 1.08 to 1.32 V (uV) | limits |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set measured 0
    set met 0
    foreach job $done {
        lassign [row $job] ok pass line
        incr measured $ok
        incr met $pass
        puts $line
    }
    puts ""
    puts "$met of [llength $done] rows meet amplifier gain >= [dict get $limits amp_db] dB\
        and phase margin >= [dict get $limits pm_deg] deg with a - b moving less than\
        [dict get $limits line_uv] uV over the supply range; [expr {[llength $done] - $measured}] runs failed."
    expr {$measured == [llength $done] ? 0 : 1}
}

proc loop_bench::by_order {order left right} {
    expr {[lsearch -exact $order [list [dict get $left corner] [dict get $left temp]]]
        - [lsearch -exact $order [list [dict get $right corner] [dict get $right temp]]]}
}

# tclsh benches/loop.tcl ?-netlist PATH? ?-folder PATH? ?-corners LIST? ?-temps LIST? ?-jobs N? ?-cc UM -rz UM -cd UM?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loop_bench::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
