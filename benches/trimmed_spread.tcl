# Trimmed-spread study: the tc bench's trim search over fixed-seed mismatch samples at tt

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap::measure

namespace eval trimmed_spread {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable defaults {samples 40 folder build/trimmed_spread out doc/trimmed_spread.md jobs 2 read 0}
    variable figures {code_r2 code_r4 tc_ppm sweeps at_rail}
    variable limit 20
}

proc trimmed_spread::parse_options {arguments} {
    variable defaults
    set options $defaults
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments key]
        switch -- $key {
            -read {
                dict set options read 1
            }
            -samples - -folder - -out - -jobs {
                if {[llength $arguments] == 0} {
                    error "trimmed_spread: $key needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $key 1 end] $value
            }
            default {
                error "trimmed_spread: unknown option '$key'"
            }
        }
    }
    foreach {key least} {samples 2 jobs 1} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < $least} {
            error "trimmed_spread: -$key must be a whole number of at least $least, got '$value'"
        }
    }
    return $options
}

# signoff command of the study
proc trimmed_spread::command {options} {
    list signoff sim signoff/bandgap.toml tc --corner tt --samples [dict get $options samples] \
        --schematic -j [dict get $options jobs] --out [dict get $options folder]
}

# per-sample figures

proc trimmed_spread::whole {value what least greatest} {
    if {$value != floor($value) || $value < $least || $value > $greatest} {
        error "trimmed_spread: $what is $value, not a whole number from $least to $greatest"
    }
    expr {int($value)}
}

# figures of one sample's command.log, each printed once
proc trimmed_spread::read_sample {path} {
    variable figures
    if {![file isfile $path]} {
        error "trimmed_spread: $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {[catch {nemap::measure::printed $text $figures} values]} {
        error "trimmed_spread: $path: [regsub {^measure: ngspice } $values {the bench }]"
    }
    set sample {}
    foreach name {code_r2 code_r4} {
        dict set sample $name [whole [dict get $values $name] "$name in $path" 0 1023]
    }
    dict set sample sweeps [whole [dict get $values sweeps] "sweeps in $path" 1 1000]
    dict set sample at_rail [whole [dict get $values at_rail] "at_rail in $path" 0 1]
    set tc [dict get $values tc_ppm]
    if {$tc < 0} {
        error "trimmed_spread: tc_ppm in $path is $tc, below zero"
    }
    dict set sample tc_ppm $tc

    # the bench's rail flag must agree with the codes
    if {[dict get $sample at_rail] != [at_rail $sample]} {
        error "trimmed_spread: $path prints at_rail = [dict get $sample at_rail] for codes\
            [dict get $sample code_r2], [dict get $sample code_r4]"
    }
    return $sample
}

proc trimmed_spread::at_rail {sample} {
    expr {[dict get $sample code_r2] in {0 1023} || [dict get $sample code_r4] in {0 1023}}
}

# Every sample from 1 to count must have its run folder, so a failed run stops
# the study instead of leaving a gap in the table.
proc trimmed_spread::read_run {folder count} {
    set tc [file join $folder spec tc]
    if {![file isdirectory $tc]} {
        error "trimmed_spread: $tc is missing"
    }
    set found [glob -nocomplain -directory $tc -tails -type d tt_sample_*]
    set numbers [lsort -integer [lmap name $found {
        if {![regexp {^tt_sample_([1-9][0-9]*)$} $name -> number]} {
            error "trimmed_spread: $tc/$name is not a sample folder"
        }
        set number
    }]]
    set wanted {}
    for {set number 1} {$number <= $count} {incr number} {
        lappend wanted $number
    }
    if {$numbers ne $wanted} {
        error "trimmed_spread: $tc holds samples [expr {[llength $numbers] ? [join $numbers {, }] : {none}}],\
            expected 1 to $count"
    }
    set samples {}
    foreach number $numbers {
        set sample [read_sample [file join $tc tt_sample_$number command.log]]
        lappend samples [dict set sample sample $number]
    }
    return $samples
}

# summary

# the sample with the least (sign 1) or greatest (sign -1) figure; the first wins a tie
proc trimmed_spread::extreme {samples name sign} {
    set best {}
    foreach sample $samples {
        if {$best eq "" || $sign * [dict get $sample $name] < $sign * [dict get $best $name]} {
            set best $sample
        }
    }
    list [dict get $best $name] [dict get $best sample]
}

proc trimmed_spread::summarize {samples} {
    variable limit
    if {[llength $samples] == 0} {
        error "trimmed_spread: no sample to summarize"
    }
    set summary {}
    foreach name {code_r2 code_r4} {
        dict set summary $name least [extreme $samples $name 1]
        dict set summary $name greatest [extreme $samples $name -1]
    }
    dict set summary worst_tc [extreme $samples tc_ppm -1]
    set rails 0
    set over 0
    foreach sample $samples {
        incr rails [at_rail $sample]
        incr over [expr {[dict get $sample tc_ppm] > $limit}]
    }
    dict set summary at_rail $rails
    dict set summary over_limit $over
    dict set summary count [llength $samples]
    return $summary
}

# report

proc trimmed_spread::report {samples summary command} {
    variable limit
    set count [dict get $summary count]
    lassign [dict get $summary worst_tc] worst worstSample
    set lines [list "# Trimmed spread at tt" ""]
    lappend lines "The tc bench's trim search was run on $count fixed-seed mismatch samples of the\
        bandgap schematic at tt, to show how far mismatch moves the two trim codes and whether\
        every sample still trims below $limit ppm/C. Each sample keeps its own mismatch across\
        the search's sweeps. This file was generated by benches/trimmed_spread.tcl from" "" \
        "    $command" ""

    lappend lines "## Summary" "" \
        "| Trim | Least code | Sample | Codes above 0 | Greatest code | Sample | Codes below 1023 |" \
        "|---|---|---|---|---|---|---|"
    foreach name {code_r2 code_r4} trim {R2 R4} {
        lassign [dict get $summary $name least] least leastSample
        lassign [dict get $summary $name greatest] greatest greatestSample
        lappend lines "| $trim | $least | $leastSample | $least | $greatest | $greatestSample\
            | [expr {1023 - $greatest}] |"
    }
    lappend lines "" "| Result | Value | Sample |" "|---|---|---|" \
        "| Worst TC | [format %.4f $worst] ppm/C | $worstSample |" \
        "| Samples with a code at a rail (0 or 1023) | [dict get $summary at_rail] of $count | |" \
        "| Samples with a TC over $limit ppm/C | [dict get $summary over_limit] of $count | |" ""

    lappend lines "## Samples" "" \
        "The sample number is also its seed." "" \
        "| Sample | code_r2 | code_r4 | tc_ppm | sweeps | at_rail |" "|---|---|---|---|---|---|"
    foreach sample $samples {
        lappend lines "| [dict get $sample sample] | [dict get $sample code_r2] | [dict get $sample code_r4]\
            | [format %.4f [dict get $sample tc_ppm]] | [dict get $sample sweeps] | [dict get $sample at_rail] |"
    }
    return "[join $lines \n]\n"
}

# study

# signoff empties its folder first, so the command is recorded after the run
proc trimmed_spread::simulate {options} {
    variable root
    set command [command $options]
    set folder [dict get $options folder]
    if {![file isfile [file join $root build spice bandgap.spice]]} {
        error "trimmed_spread: build/spice/bandgap.spice is missing; run make netlists first"
    }
    puts "trimmed_spread: [join $command]"
    set channel [open |[list {*}$command 2>@1] r]
    set output {}
    while {[gets $channel line] >= 0} {
        puts $line
        lappend output $line
    }
    set failed [catch {close $channel} message]
    file mkdir $folder
    set fh [open [file join $folder signoff.log] w]
    puts $fh [join $output \n]
    close $fh
    if {$failed} {
        error "trimmed_spread: signoff sim failed, see [file join $folder signoff.log] ($message)"
    }
    set fh [open [file join $folder study.cmd] w]
    puts $fh [join $command]
    close $fh
}

proc trimmed_spread::recorded_command {folder} {
    set path [file join $folder study.cmd]
    if {![file isfile $path]} {
        error "trimmed_spread: $path is missing, so the run's command is not known"
    }
    set fh [open $path r]
    set command [string trim [read $fh]]
    close $fh
    if {![string match "signoff sim *" $command]} {
        error "trimmed_spread: $path holds '$command', not a signoff sim command"
    }
    return $command
}

proc trimmed_spread::main {arguments} {
    variable root
    set options [parse_options $arguments]
    cd $root
    if {![dict get $options read]} {
        simulate $options
    }
    set folder [dict get $options folder]
    set command [recorded_command $folder]
    set samples [read_run $folder [dict get $options samples]]
    set summary [summarize $samples]
    set out [dict get $options out]
    file mkdir [file dirname $out]
    set fh [open $out w]
    puts -nonewline $fh [report $samples $summary $command]
    close $fh
    puts "trimmed_spread: $out from [dict get $summary count] samples, worst TC\
        [format %.4f [lindex [dict get $summary worst_tc] 0]] ppm/C"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trimmed_spread::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
