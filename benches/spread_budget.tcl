#!/usr/bin/env tclsh
# Spread budget of the untrimmed VREF: sigma/mean with every contributor group's mismatch alone

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap::measure
package require nemap::bench

namespace eval spread_budget {
    variable root $nemap::bench::root
    variable defaults {
        netlist build/spice/bandgap.spice deck build/spice/tb_spread.spice
        folder build/spread_budget corner fast_hot samples 40 jobs 4 signoff signoff
    }
    variable limits signoff/bandgap.limits.toml
    variable bench spread
    variable row untrimmed_spread
    variable figure vref_v
    # relative, between our sigma/mean and the one signoff wrote
    variable agreement 1e-9
    variable mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

    # Every kit instance must match exactly one group by its cell (mos: any
    # of the MOS cells), its subcircuit and its name. Names are globs on the
    # instance name without its bus index, so XMP8 covers XMP8[3].
    # The capacitors carry no current at DC, so all their samples come out
    # equal and signoff declines the statistic. A constant group is allowed
    # that, and its samples are then checked to be equal.
    variable groups {
        hbt        {cells npn13G2  subckts *              names *}
        amplifier  {cells mos      subckts bandgap        names {XMN1 XMN2 XMP6 XMP7 XMN6 XMN5 XMP8 XMN7 XMN8 XMN10 XMN11}}
        mirrors    {cells mos      subckts bandgap        names {XMP1 XMP2 XMP3* XMP4* XMP5 XMP9 XMC* XMPB XMNB* XMPH}}
        resistors  {cells rppd     subckts *              names *}
        gates      {cells mos      subckts trim_*         names *}
        startup    {cells mos      subckts bandgap        names XMS*}
        capacitors {cells cap_cmim subckts *              names *  constant 1}
    }
}

proc spread_budget::settings {arguments} {
    variable defaults
    variable root
    set opts [nemap::bench::options $defaults $arguments]
    foreach key {netlist deck folder} {
        set path [dict get $opts $key]
        if {[file pathtype $path] ne "absolute"} {
            set path [file join $root $path]
        }
        dict set opts $key [file normalize $path]
    }
    foreach key {samples jobs} {
        set value [dict get $opts $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "spread_budget: -$key must be a positive integer, got '$value'"
        }
    }
    if {[dict get $opts samples] < 2} {
        error "spread_budget: -samples must be at least 2 for a sigma"
    }
    if {![regexp {^\w+$} [dict get $opts corner]]} {
        error "spread_budget: corner '[dict get $opts corner]' is not a corner name"
    }
    return $opts
}

# groups

proc spread_budget::cells_of {spec} {
    variable mos
    set result {}
    foreach cell [dict get $spec cells] {
        if {$cell eq "mos"} {
            lappend result {*}$mos
        } else {
            lappend result [string tolower $cell]
        }
    }
    return $result
}

proc spread_budget::kit_cells {} {
    variable groups
    set result {}
    dict for {group spec} $groups {
        lappend result {*}[cells_of $spec]
    }
    lsort -unique $result
}

proc spread_budget::matches {patterns name} {
    foreach pattern $patterns {
        if {[string match -nocase $pattern $name]} {
            return 1
        }
    }
    return 0
}

# The kit instances of the netlist, a dict each with the line's index, the
# name, cell and subcircuit. Instances of the netlist's own subcircuits are
# passed over; any other element fails.
proc spread_budget::instances {lines} {
    nemap::bench::block $lines
    set kit [kit_cells]
    set defined {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            lappend defined [string tolower [lindex $words 1]]
        }
    }

    set result {}
    set subckt ""
    set index -1
    foreach line $lines {
        incr index
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            if {$subckt ne ""} {
                error "spread_budget: subcircuit [lindex $words 1] is defined inside $subckt"
            }
            set subckt [lindex $words 1]
            continue
        }
        if {[string match .ends* $first]} {
            set subckt ""
            continue
        }
        if {$first in {.include .inc .lib}} {
            error "spread_budget: the netlist reads another file ($line), whose devices would be in no group"
        }
        if {[string index $first 0] eq "."} {
            continue
        }
        set name [lindex $words 0]
        if {$subckt eq ""} {
            error "spread_budget: $name lies outside every subcircuit"
        }
        if {[string index $first 0] ne "x"} {
            error "spread_budget: $name in $subckt is no instance of a kit cell, so it is in no group"
        }
        set at [lsearch -glob $words *=*]
        set cell [lindex $words [expr {$at < 0 ? [llength $words] - 1 : $at - 1}]]
        if {[string tolower $cell] in $defined} {
            continue
        }
        if {[string tolower $cell] ni $kit} {
            error "spread_budget: $name in $subckt calls '$cell', which is neither a kit cell of the groups nor a subcircuit of the netlist"
        }
        if {$at >= 0 && [lsearch -nocase -glob [lrange $words $at end] mm_ok*] >= 0} {
            error "spread_budget: $name in $subckt already sets mm_ok"
        }
        lappend result [dict create index $index name $name cell $cell subckt $subckt]
    }
    return $result
}

# the group of each instance, in order
proc spread_budget::classify {instances} {
    variable groups
    set result {}
    set faults {}
    set members [dict map {group spec} $groups {set spec 0}]
    foreach instance $instances {
        set base [regsub {\[\d+\]$} [dict get $instance name] {}]
        set cell [string tolower [dict get $instance cell]]
        set found {}
        dict for {group spec} $groups {
            if {$cell in [cells_of $spec] && [matches [dict get $spec subckts] [dict get $instance subckt]]
                    && [matches [dict get $spec names] $base]} {
                lappend found $group
            }
        }
        set where "[dict get $instance name] ([dict get $instance cell] in [dict get $instance subckt])"
        if {[llength $found] == 0} {
            lappend faults "$where is in no group"
        } elseif {[llength $found] > 1} {
            lappend faults "$where is in [join $found { and }]"
        } else {
            dict incr members [lindex $found 0]
        }
        lappend result [lindex $found 0]
    }
    if {[llength $faults] > 0} {
        error "spread_budget: [join $faults {; }]"
    }
    dict for {group count} $members {
        if {$count == 0} {
            error "spread_budget: group $group has no instance in the netlist"
        }
    }
    return $result
}

# The lines with mm_ok=0 on every kit instance outside the group kept (for
# all, on none), and the number of instances changed.
proc spread_budget::copy {lines instances assigned keep} {
    variable groups
    if {$keep ne "all" && ![dict exists $groups $keep]} {
        error "spread_budget: there is no group $keep"
    }
    set count 0
    foreach instance $instances group $assigned {
        if {$keep ne "all" && $group ne $keep} {
            set index [dict get $instance index]
            lset lines $index "[join [regexp -all -inline {\S+} [lindex $lines $index]]] mm_ok=0"
            incr count
        }
    }
    list $lines $count
}

# signoff

proc spread_budget::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc spread_budget::quoted {text} {
    if {[regexp {["\\\n]} $text]} {
        error "spread_budget: '$text' cannot go into a TOML string as it is"
    }
    return "\"$text\""
}

proc spread_budget::config_text {schematic deck} {
    variable limits
    variable bench
    join [list \
        "include = [quoted $limits]" "" \
        {[[cell]]} {name = "bandgap"} {layout = ""} "schematic = [quoted [relative $schematic]]" "" \
        {[[bench]]} "name = [quoted $bench]" "deck = [quoted [relative $deck]]" ""] \n
}

# A study exits 1 even where the row is met, so the verdict is read from
# what signoff printed instead.
proc spread_budget::simulate {config out opts} {
    variable root
    variable bench
    set command [list {*}[dict get $opts signoff] sim [relative $config] $bench \
        --corner [dict get $opts corner] --samples [dict get $opts samples] --schematic \
        -j [dict get $opts jobs] --out [relative $out]]
    set here [pwd]
    cd $root
    set failed [catch {exec {*}$command 2>@1} output]
    cd $here
    if {$failed && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "spread_budget: signoff did not run: $output"
    }
    regsub {\nchild process exited abnormally$} $output {}
}

# measured (met or missed), or equal when signoff declined the statistic
# because every sample gave the same
proc spread_budget::verdict {output samples corner} {
    variable row
    foreach line [split $output \n] {
        if {[regexp "^row $row, (\[^:\]+): (.*)\$" [string trim $line] -> status rest]} {
            if {[regexp {^(met|missed)( on the schematic)?$} $status]} {
                return measured
            }
            if {$status eq "not measured" && [string match "all $samples samples at $corner gave the same*" $rest]} {
                return equal
            }
            error "spread_budget: signoff's row $row is $status: $rest"
        }
    }
    error "spread_budget: signoff printed no verdict on row $row: [string trim [string range $output end-600 end]]"
}

# the figure of every sample, by seed, from the logs under out
proc spread_budget::read_samples {out corner samples} {
    variable bench
    variable figure
    set folder [file join $out spec $bench]
    set found [glob -nocomplain -types d -directory $folder ${corner}_sample_*]
    if {[llength $found] != $samples} {
        error "spread_budget: $folder holds [llength $found] samples at $corner, $samples were asked for"
    }
    set values {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set log [file join $folder ${corner}_sample_$seed run.log]
        if {![file isfile $log]} {
            error "spread_budget: $log is missing"
        }
        set fh [open $log r]
        set text [read $fh]
        close $fh
        if {[catch {nemap::measure::printed $text [list $figure]} printed]} {
            error "spread_budget: $log: $printed"
        }
        lappend values [dict get $printed $figure]
    }
    return $values
}

# the corner as the title line of the first sample's deck gives it
proc spread_budget::corner_title {out corner} {
    variable bench
    set deck [file join $out spec $bench ${corner}_sample_1 run.sp]
    if {![file isfile $deck]} {
        error "spread_budget: $deck is missing"
    }
    set fh [open $deck r]
    gets $fh line
    close $fh
    if {![regexp {^\* run at (.+)$} $line -> title]} {
        error "spread_budget: $deck begins '$line', not with the corner"
    }
    return $title
}

proc spread_budget::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set at 0} {$at < $length} {incr at} {
        set char [string index $line $at]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line $at+1] eq "\""} {
                append field \"
                incr at
            } else {
                set quoted 0
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "spread_budget: unterminated quote in '$line'"
    }
    lappend fields $field
}

# the row's sigma/mean from signoff's spec/values.csv
proc spread_budget::signoff_ratio {path corner samples} {
    variable row
    if {![file isfile $path]} {
        error "spread_budget: $path is missing"
    }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "spread_budget: $path begins '[lindex $lines 0]', not with signoff's header"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            error "spread_budget: $path has a line it cannot read: '$line'"
        }
        if {[lindex $fields 0] eq $row} {
            lappend found $fields
        }
    }
    if {[llength $found] != 1} {
        error "spread_budget: $path has [llength $found] lines of row $row, expected 1"
    }
    lassign [lindex $found 0] -> where value
    if {$where ne "$corner, sigma/mean of $samples samples"} {
        error "spread_budget: $path gives row $row at '$where', not at $corner over $samples samples"
    }
    nemap::measure::number $value "$path value of $row"
}

proc spread_budget::agrees {ours theirs} {
    variable agreement
    if {abs($ours - $theirs) > $agreement * abs($theirs)} {
        error "spread_budget: signoff's sigma/mean $theirs differs from the samples' $ours"
    }
}

# figures

# every sample within the working window of the loop bench
proc spread_budget::check_window {values group} {
    lassign $nemap::bench::vref_window low high
    set seed 0
    foreach value $values {
        incr seed
        if {$value < $low || $value > $high} {
            error [format "spread_budget: %s seed %d gives VREF %.4f V, outside %s to %s V, so the core is off its working point" \
                $group $seed $value $low $high]
        }
    }
}

# mean, sample sigma (n - 1) and sigma/mean of exactly count samples
proc spread_budget::stats {values count} {
    if {[llength $values] != $count} {
        error "spread_budget: [llength $values] samples, $count were asked for"
    }
    if {$count < 2} {
        error "spread_budget: $count samples, at least 2 are needed for a sigma"
    }
    set numbers [lmap value $values {nemap::measure::number $value "VREF sample"}]

    # The mean is taken about the first sample, so that equal samples give
    # exactly that mean and a sigma of 0 instead of rounding noise.
    set first [lindex $numbers 0]
    set shift 0.0
    foreach value $numbers {
        set shift [expr {$shift + ($value - $first)}]
    }
    set mean [expr {$first + $shift / $count}]
    if {$mean <= 0} {
        error "spread_budget: the mean VREF $mean V is not positive"
    }
    set squares 0.0
    foreach value $numbers {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    dict create count $count mean $mean sigma $sigma ratio [expr {$sigma / $mean}]
}

# Each group's share of the summed variance, the root-sum-square of the
# groups, and its difference from the all run in standard errors. A sigma
# from n samples has a standard error of about sigma / sqrt(2 (n - 1)).
proc spread_budget::budget {groups all} {
    set sum 0.0
    set spread 0.0
    dict for {group stats} $groups {
        set variance [expr {[dict get $stats sigma] ** 2}]
        set sum [expr {$sum + $variance}]
        set spread [expr {$spread + 2 * $variance ** 2 / ([dict get $stats count] - 1)}]
    }
    if {$sum <= 0} {
        error "spread_budget: the groups' variances sum to zero"
    }
    set shares [dict map {group stats} $groups {expr {[dict get $stats sigma] ** 2 / $sum}}]
    set rss [expr {sqrt($sum)}]
    set rss_error [expr {sqrt($spread) / (2 * $rss)}]
    set all_sigma [dict get $all sigma]
    set all_error [expr {$all_sigma / sqrt(2 * ([dict get $all count] - 1))}]
    dict create shares $shares rss $rss rss_error $rss_error all $all_sigma all_error $all_error \
        z [expr {($rss - $all_sigma) / sqrt($rss_error ** 2 + $all_error ** 2)}]
}

# report

proc spread_budget::report {opts title members results equal} {
    variable groups
    set all [dict get $results all]
    set figures [budget [dict remove $results all] $all]
    set samples [dict get $opts samples]
    puts "Netlist [relative [dict get $opts netlist]], deck [relative [dict get $opts deck]],\
        corner [dict get $opts corner] ($title), seeds 1 to $samples as signoff's spread row draws them.\
        Instances are netlist lines, so a subcircuit's devices count once however often it is used."
    puts ""
    puts "| group | instances | samples | mean VREF (V) | sigma (mV) | sigma/mean (%) | share of variance (%) |"
    puts "|---|---|---|---|---|---|---|"
    foreach group [list {*}[dict keys $groups] all] {
        set stats [dict get $results $group]
        set share [expr {$group eq "all" ? "" : [format %.1f [expr {100 * [dict get $figures shares $group]}]]}]
        puts [format "| %s | %d | %d | %.5f | %.3f | %.3f | %s |" $group [dict get $members $group] \
            [dict get $stats count] [dict get $stats mean] [expr {1e3 * [dict get $stats sigma]}] \
            [expr {100 * [dict get $stats ratio]}] $share]
    }
    puts ""
    set mean [dict get $all mean]
    puts "| figure | sigma (mV) | standard error (mV) | sigma/mean (%) |"
    puts "|---|---|---|---|"
    foreach {name key} {"root-sum-square of the groups" rss "all mismatch on" all} {
        puts [format "| %s | %.3f | %.3f | %.3f |" $name [expr {1e3 * [dict get $figures $key]}] \
            [expr {1e3 * [dict get $figures ${key}_error]}] [expr {100 * [dict get $figures $key] / $mean}]]
    }
    puts ""
    puts [format "The root-sum-square differs from the all run by %.2f standard errors.\
        An instance with mm_ok=0 takes no draw, so every run has samples of its own and the two agree only within the sampling error." \
        [dict get $figures z]]
    foreach group $equal {
        puts "Every sample of $group gave the same VREF, which signoff declines as a statistic, so its sigma of 0 is read from the sample logs."
    }
}

proc spread_budget::main {arguments} {
    variable groups
    variable limits
    variable root
    set opts [settings $arguments]
    foreach path [list [dict get $opts deck] [file join $root $limits]] {
        if {![file isfile $path]} {
            error "spread_budget: $path is missing"
        }
    }
    set lines [nemap::bench::read_netlist [dict get $opts netlist]]
    set instances [instances $lines]
    set assigned [classify $instances]
    set members [dict create all [llength $instances]]
    foreach group $assigned {
        dict incr members $group
    }

    set corner [dict get $opts corner]
    set samples [dict get $opts samples]
    set results {}
    set equal {}
    foreach group [list all {*}[dict keys $groups]] {
        set folder [file join [dict get $opts folder] $group]
        file delete -force $folder
        file mkdir $folder
        set schematic [file join $folder bandgap.spice]
        set fh [open $schematic w]
        puts $fh [join [lindex [copy $lines $instances $assigned $group] 0] \n]
        close $fh
        set config [file join $folder spread.toml]
        set fh [open $config w]
        puts -nonewline $fh [config_text $schematic [dict get $opts deck]]
        close $fh

        set started [clock seconds]
        set out [file join $folder run]
        set output [simulate $config $out $opts]
        set fh [open [file join $folder signoff.log] w]
        puts $fh $output
        close $fh
        set verdict [verdict $output $samples $corner]
        set values [read_samples $out $corner $samples]
        check_window $values $group
        set stats [stats $values $samples]
        if {$verdict eq "measured"} {
            agrees [dict get $stats ratio] [signoff_ratio [file join $out spec values.csv] $corner $samples]
        } elseif {![dict exists $groups $group constant]} {
            error "spread_budget: every sample of $group gave the same, so its mismatch did not act"
        } elseif {[llength [lsort -unique -real $values]] != 1} {
            error "spread_budget: signoff found the samples of $group equal, and they are not"
        } else {
            lappend equal $group
        }
        dict set results $group $stats
        if {$group eq "all"} {
            set title [corner_title $out $corner]
        }
        puts stderr [format "spread_budget: %s, %d samples, sigma %.3f mV, %d s" $group $samples \
            [expr {1e3 * [dict get $stats sigma]}] [expr {[clock seconds] - $started}]]
    }
    report $opts $title $members $results $equal
    return 0
}

# tclsh benches/spread_budget.tcl ?-netlist PATH? ?-deck PATH? ?-corner NAME? ?-samples N? ?-jobs N?
#     ?-folder PATH? ?-signoff COMMAND?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {spread_budget::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
