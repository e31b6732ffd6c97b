# Stands in for "ngspice -p DECK" in the trim search's tests, with the core of core_model.tcl

source [file join [file dirname [file normalize [info script]]] core_model.tcl]

if {[llength $argv] != 2 || [lindex $argv 0] ne "-p"} {
    puts stderr "usage: fake_ngspice.tcl -p DECK"
    exit 2
}
# The deck is a Tcl dict of core parameters. Garble, fail and die act on the
# Nth dc sweep, and drift moves the output further at every reset, as a
# simulator would that drew the mismatch again.
set fh [open [lindex $argv 1] r]
set params [dict merge $core::nominal {garble 0 fail 0 die 0 drift 0} [read $fh]]
close $fh

set codes [dict create trim_r2 512 trim_r4 512]
set pending $codes
set offset 0.0
set sweeps 0
set table {}

while {[gets stdin line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        {} - set {}
        alterparam {
            if {![regexp {^(\w+)=(\S+)$} [lindex $words 1] -> name value]
                    || ![dict exists $codes $name]} {
                puts "Error: alterparam cannot set '[lindex $words 1]'"
            } else {
                dict set pending $name $value
            }
        }
        reset {
            set codes $pending
            set offset [expr {$offset + [dict get $params drift]}]
            puts "Reset re-loads circuit fake core"
        }
        dc {
            incr sweeps
            lassign [lrange $words 1 end] source from to step
            if {$source ne "temp" || [llength $words] != 5} {
                puts "Error: Bad syntax! in   .$line"
                puts "dc simulation(s) aborted"
                set table {}
            } elseif {$sweeps == [dict get $params die]} {
                exit 3
            } elseif {$sweeps == [dict get $params fail]} {
                puts "Error: no convergence in the DC sweep"
                puts "dc simulation(s) aborted"
                set table {}
            } else {
                set table {}
                set values [core::sweep $params [dict get $codes trim_r2] \
                    [dict get $codes trim_r4] $from $to $step]
                set temp $from
                foreach value $values {
                    lappend table $temp [expr {$value + $offset}]
                    set temp [expr {$temp + $step}]
                }
                puts "No. of Data Rows : [llength $values]"
            }
        }
        wrdata {
            if {[llength $table] == 0} {
                puts "Error: no vector to write"
                continue
            }
            set out [open [lindex $words 1] w]
            set row 0
            foreach {temp value} $table {
                incr row
                if {$sweeps == [dict get $params garble] && $row == 10} {
                    set value 7.2.1e-01
                }
                puts $out [format " %.8e  %s " $temp \
                    [expr {[string is double $value] ? [format %.8e $value] : $value}]]
            }
            close $out
        }
        echo {
            puts [join [lrange $words 1 end]]
        }
        quit {
            exit 0
        }
        default {
            puts "[lindex $words 0]: no such command available in ngspice"
        }
    }
    flush stdout
}
