# startup bench, after ngspice: settling time on the 10 us ramp, and whether the
# core started on the 1 ms ramp

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap::measure

namespace eval startup_post {
    variable band 0.01
    # the 10 us ramp's run, and the time the 1 ms ramp's output must hold
    variable min_run 200e-6
    variable hold 200e-6
}

proc startup_post::wave {path} {
    set table [nemap::measure::read_table $path -columns 2]
    list [nemap::measure::column $table 0] [nemap::measure::column $table 1]
}

# A target outside the window means the DC sweep found no working point, so
# nothing can settle: the settling time is the run's length and started is 0.
proc startup_post::judge {low high target fast slow} {
    variable band
    variable min_run
    variable hold
    foreach {name value} [list window_low $low window_high $high target $target] {
        nemap::measure::number $value "startup $name"
    }
    if {$low >= $high} {
        error "startup: window $low to $high V is empty"
    }
    lassign $fast fast_times fast_values
    lassign $slow slow_times slow_values
    set fast_length [expr {[lindex $fast_times end] - [lindex $fast_times 0]}]
    if {$target < $low || $target > $high} {
        return [dict create settle_us [expr {1e6 * $fast_length}] started 0 in_window 0]
    }

    set settling [nemap::measure::settle_time $fast_times $fast_values \
        -start [lindex $fast_times 0] -target $target -band $band -min_run $min_run]
    set slow_length [expr {[lindex $slow_times end] - [lindex $slow_times 0]}]
    set start [nemap::measure::settle_time $slow_times $slow_values \
        -start [lindex $slow_times 0] -target $target -band $band -min_run $hold]
    set last [lindex $slow_values end]
    set started [expr {[dict get $start settled] && $slow_length - [dict get $start time] >= $hold
        && $last >= $low && $last <= $high}]
    dict create settle_us [expr {1e6 * [dict get $settling time]}] started $started in_window 1
}

proc startup_post::figures {folder} {
    set names {startup_window_low_v startup_window_high_v startup_final_v}
    set printed [nemap::measure::printed [nemap::measure::read_text [file join $folder run.log]] $names]
    judge [dict get $printed startup_window_low_v] [dict get $printed startup_window_high_v] \
        [dict get $printed startup_final_v] \
        [wave [file join $folder startup_fast.txt]] [wave [file join $folder startup_slow.txt]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "startup: SIGNOFF_DIR is not set"
        }
        set result [startup_post::figures $::env(SIGNOFF_DIR)]
        puts "settle_us = [dict get $result settle_us]"
        puts "started = [dict get $result started]"
    } message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
