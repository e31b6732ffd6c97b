# Shared parts of the ngspice benches: netlist copies, deck lines and the job pool

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nemap
package require nemap::measure

namespace eval nemap::bench {
    variable version 0.1
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable vref_window {0.50 0.64}
    # Newton from the nodesets at 120 C failed or, through gmin and source
    # stepping, landed on another state in most runs of the design study, so
    # above settle_above C each operating point is a 1 ms transient from the
    # nodesets, without Newton first. Below it Newton converges at once, and
    # the transient took 20 minutes at -40 C. Every operating point must
    # agree with the start sweep.
    variable settle "optran 0 0 0 1u 1m 0"
    variable settle_above 100
}

proc nemap::bench::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "bench: options must come in pairs, got '$arguments'"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            error "bench: unknown option '$key'"
        }
        dict set result $name $value
    }
    return $result
}

# kit models

proc nemap::bench::model_lines {mos passive} {
    set models [dict get [nemap::kit_paths] models]
    set lines {}
    foreach {file section} [list cornerMOSlv.lib $mos cornerMOShv.lib $mos cornerRES.lib res_$passive \
            cornerCAP.lib cap_$passive cornerHBT.lib hbt_$passive] {
        lappend lines ".lib [file join $models $file] $section"
    }
    join $lines \n
}

# netlist

# continuation lines joined, so that every device is one line
proc nemap::bench::read_netlist {path} {
    if {[catch {nemap::spice_lines $path} lines]} {
        error "bench: $lines"
    }
    return $lines
}

# first and last line of the subcircuit bandgap
proc nemap::bench::block {lines} {
    set first -1
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {$first < 0} {
            if {[string equal -nocase [lindex $words 0] .subckt]
                    && [string equal -nocase [lindex $words 1] bandgap]} {
                set first $index
            }
        } elseif {[string match -nocase .ends* [lindex $words 0]]} {
            return [list $first $index]
        }
        incr index
    }
    if {$first < 0} {
        error "bench: the netlist has no subcircuit bandgap"
    }
    error "bench: the subcircuit bandgap has no .ends"
}

proc nemap::bench::ports {lines} {
    lassign [block $lines] first
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }
    return $ports
}

# Nodesets of 0 K on the self-heating node t of every npn13G2 in the bandgap,
# six to a line, none for a bandgap without HBTs (a test's stand-in). Newton from the top-level nodesets alone gives the kit model's
# temperature limiter NaN at 1.32 V when the deck's temperature is 120 C.
proc nemap::bench::thermal_nodesets {lines} {
    lassign [block $lines] first last
    set nodes {}
    foreach line [lrange $lines $first+1 $last-1] {
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -exact -nocase $words npn13G2] >= 0} {
            lappend nodes "v(xdut.[string tolower [lindex $words 0]].t)=0"
        }
    }
    set result {}
    for {set index 0} {$index < [llength $nodes]} {incr index 6} {
        lappend result ".nodeset [join [lrange $nodes $index $index+5]]"
    }
    return $result
}

# HBT self-heating off (selft=0) on every npn13G2 instance of the copy. At
# these currents the start sweep finds each HBT's thermal node below 1 mK,
# and with it on the operating point at 120 C failed in gmin and source
# stepping, the first iteration giving the model's temperature limiter NaN.
proc nemap::bench::no_self_heating {lines} {
    set result {}
    set count 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lsearch -exact -nocase $words npn13G2] > 0} {
            if {[lsearch -glob -nocase $words selft=*] >= 0} {
                error "bench: [lindex $words 0] already sets selft"
            }
            lappend words selft=0
            set line [join $words]
            incr count
        }
        lappend result $line
    }
    if {$count == 0} {
        error "bench: the netlist has no npn13G2 instance"
    }
    return $result
}

# The instance line, by port name, so that the port order of the netlist
# does not matter. A trim bit of 1 is tied to VDD.
proc nemap::bench::instance {ports code_r2 code_r4} {
    set codes [dict create r2 [nemap::measure::trim_code $code_r2] r4 [nemap::measure::trim_code $code_r4]]
    set nets {}
    foreach port $ports {
        set key [string tolower $port]
        if {[regexp {^trim_(r2|r4)\[(\d)\]$} $key -> ladder bit]} {
            lappend nets [expr {([dict get $codes $ladder] >> $bit) & 1 ? "vdd" : "0"}]
        } elseif {$key in {vdd vref pg pgo}} {
            lappend nets $key
        } elseif {$key eq "vss"} {
            lappend nets 0
        } else {
            error "bench: the bench has no net for port $port"
        }
    }
    set seen [lsearch -all -inline -regexp [lmap port $ports {string tolower $port}] {^trim_r[24]\[}]
    if {[llength [lsort -unique $seen]] != 20} {
        error "bench: the subcircuit has [llength [lsort -unique $seen]] trim ports, expected 20"
    }
    return "Xdut [join $nets] bandgap"
}

# The nodesets that lead the operating point to the working solution, as
# node and value pairs. pg is a port of the open-loop copy and a node inside
# the closed one. The node between XCc and a series resistor sits at pg, and
# left at 0 V it sent the operating point into minutes of gmin stepping.
proc nemap::bench::nodeset_values {vdd pg} {
    set values [list xdut.a 0.665 xdut.b 0.665 xdut.bq 0.623 xdut.c 0.697 vref 0.6 \
        xdut.nb 0.27 xdut.nbh 0.15 xdut.nbc 0.35 xdut.sg 0.28 xdut.st 0.026 xdut.tail 0.46 xdut.vh 0.843]
    foreach {node drop} [list $pg 0.44 xdut.pgf 0.44 xdut.ccz 0.44 xdut.vcg 0.56 xdut.sc 0.36 \
            xdut.x1 0.38 xdut.x2 0.38 xdut.stb 0 xdut.m1 0.17 xdut.m2 0.17 xdut.m3a 0.17 \
            xdut.m3b 0.17 xdut.m4a 0.17 xdut.m4b 0.17 xdut.m5 0.185 xdut.m9 0.185] {
        lappend values $node [format %.3f [expr {$vdd - $drop}]]
    }
    return $values
}

# six nodes to a line
proc nemap::bench::nodeset_line {values} {
    set lines {}
    set pairs [lmap {node value} $values {format "v(%s)=%s" $node $value}]
    for {set first 0} {$first < [llength $pairs]} {incr first 6} {
        lappend lines ".nodeset [join [lrange $pairs $first [expr {$first + 5}]] " "]"
    }
    join $lines \n
}

# simulation

# Runs ngspice -b on each job, at most width at a time. A job is a dict with
# its folder and a list of decks (steps) that run one after the other in it.
# Before each step after the first, the command prefix in prepare is called
# with the job, whose output then holds the previous step's output, and it
# writes that step's deck. Returns the jobs with the output of their last
# step and a failure message, empty when every step finished cleanly.
proc nemap::bench::run_all {jobs width} {
    variable pool
    set pool [dict create waiting $jobs running 0 done {}]
    while {[llength [dict get $pool waiting]] > 0 || [dict get $pool running] > 0} {
        while {[dict get $pool running] < $width && [llength [dict get $pool waiting]] > 0} {
            set job [lindex [dict get $pool waiting] 0]
            dict set pool waiting [lrange [dict get $pool waiting] 1 end]
            dict set job step 0
            dict set job output ""
            dict set job failure ""
            start $job
        }
        if {[dict get $pool running] > 0} {
            vwait ::nemap::bench::pool
        }
    }
    return [dict get $pool done]
}

proc nemap::bench::start {job} {
    variable pool
    variable output
    set deck [lindex [dict get $job steps] [dict get $job step]]
    set here [pwd]
    cd [dict get $job folder]
    set failed [catch {open |[list ngspice -b $deck 2>@1] r} channel]
    cd $here
    if {$failed} {
        dict set job failure "ngspice did not start: $channel"
        dict lappend pool done $job
        return
    }
    dict incr pool running
    set output($channel) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::nemap::bench::collect $channel $job]
}

proc nemap::bench::collect {channel job} {
    variable pool
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    dict set job output $output($channel)
    unset output($channel)
    fconfigure $channel -blocking 1
    set deck [lindex [dict get $job steps] [dict get $job step]]
    set failure ""
    if {[catch {close $channel} message]} {
        set failure "ngspice failed on $deck ([lindex $::errorCode 0] [lindex $::errorCode end])"
    }
    set fh [open [file join [dict get $job folder] [file rootname $deck].log] w]
    puts -nonewline $fh [dict get $job output]
    close $fh
    if {$failure eq ""} {
        set failure [complaint [dict get $job output] $deck]
    }
    dict incr pool running -1
    dict incr job step
    if {$failure eq "" && [dict get $job step] < [llength [dict get $job steps]]} {
        if {[catch {{*}[dict get $job prepare] $job} message]} {
            set failure $message
        } else {
            start $job
            return
        }
    }
    dict set job failure $failure
    dict lappend pool done $job
}

# The first line of the output that reports a failed analysis. The singular
# matrix and gmin stepping warnings of the first iterations are not failures,
# because ngspice goes on to converge or reports an error.
proc nemap::bench::complaint {output deck} {
    foreach line [split $output \n] {
        if {[regexp -nocase {\merror\M|\maborted\M|timestep too small|no convergence} $line]} {
            return "ngspice on $deck: [string trim $line]"
        }
    }
    return ""
}

# lines "name = number" from print
proc nemap::bench::figures {output names} {
    nemap::measure::printed $output $names
}

package provide nemap::bench $nemap::bench::version
