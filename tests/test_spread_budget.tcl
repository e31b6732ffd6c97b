# Spread budget study: groups, netlist copies, signoff's outputs, statistics and the whole run on a stand-in signoff

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $harness::root benches spread_budget.tcl]

set root $harness::root
set folder [harness::folder spread_budget]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# synthetic netlist

# one instance of every group at least, and ladder devices named like the
# amplifier's and the mirrors'
set netlist {** synthetic bandgap
.subckt bandgap VDD VSS VREF T
*.PININFO VDD:B VSS:B VREF:O
XMP1 a pg VDD VDD sg13_lv_pmos w=5u l=20u ng=1 m=1
XMC1 a cg a1 VDD sg13_lv_pmos w=5u l=2u ng=1 m=1
XMNB cg cg VSS VSS sg13_hv_nmos w=4u l=8u ng=1 m=1
XMP3[1] c pg VDD VDD sg13_lv_pmos w=5u l=20u ng=1 m=1
XMP3[0] c pg VDD VDD sg13_lv_pmos w=5u l=20u ng=1 m=1
XQ1[1] a a VSS VSS npn13G2 Nx=1
XQ1[0] a a VSS VSS npn13G2 Nx=1
XQs sc a VSS VSS npn13G2 Nx=2
XR1 b bq VSS rppd w=0.5u l=161.54u m=1 b=0
XRB a1 VSS VSS rppd w=0.5u l=20u m=1 b=0
XL2a ah a2 VDD VSS T
+ trim_ladder_r2
XL4a a a4 VDD VSS T trim_ladder_r4
XMN1 x1 a tail VSS sg13_lv_nmos w=60u l=12u ng=6 m=1
XMN10 nbh nbh VSS VSS sg13_hv_nmos w=20u l=8u ng=2 m=1
XMP8[1] pg x2 VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=1
XMP8[0] pg x2 VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=1
XCc x2 ccz cap_cmim w=63u l=63u m=1
XRz ccz pg VSS rppd w=0.5u l=300u m=1 b=0
XMS1 sc sc VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMS4[0] st sg VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
.ends

.subckt trim_ladder_r2 P N VDD VSS TRIM
XR9 P s1 VSS rppd w=1u l=363.025u m=1 b=0
XMN1 P TRIM s1 VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMP9 P tb9 s1 P sg13_lv_pmos w=20u l=0.3u ng=2 m=1
.ends

.subckt trim_ladder_r4 P N VDD VSS TRIM
XR0 P N VSS rppd w=1u l=0.49u m=1 b=0
XMI0n tb0 TRIM VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
}

set expected {
    bandgap {XMP1 mirrors XMC1 mirrors XMNB mirrors XMP3[1] mirrors XMP3[0] mirrors
        XQ1[1] hbt XQ1[0] hbt XQs hbt XR1 resistors XRB resistors XMN1 amplifier
        XMN10 amplifier XMP8[1] amplifier XMP8[0] amplifier XCc capacitors XRz resistors
        XMS1 startup XMS4[0] startup}
    trim_ladder_r2 {XR9 resistors XMN1 gates XMP9 gates}
    trim_ladder_r4 {XR0 resistors XMI0n gates}
}

proc lines_of {text} {
    set path [write_file netlist.spice $text]
    nemap::bench::read_netlist $path
}

proc grouped {text} {
    set lines [lines_of $text]
    set instances [spread_budget::instances $lines]
    set result {}
    foreach instance $instances group [spread_budget::classify $instances] {
        dict set result [dict get $instance subckt] [dict get $instance name] $group
    }
    return $result
}

proc added {text line} {
    string map [list "\n.ends\n\n.subckt trim_ladder_r2" "\n$line\n.ends\n\n.subckt trim_ladder_r2"] $text
}

# groups

test groups_of_synthetic_netlist {
    set found [grouped $::netlist]
    expect {[lsort [dict keys $found]] eq [lsort [dict keys $::expected]]} "subcircuits [dict keys $found]"
    dict for {subckt names} $::expected {
        expect {[dict size [dict get $found $subckt]] == [dict size $names]} \
            "$subckt has [dict size [dict get $found $subckt]] instances, expected [dict size $names]"
        dict for {name group} $names {
            expect {[dict get $found $subckt $name] eq $group} \
                "$name in $subckt is in [dict get $found $subckt $name], expected $group"
        }
    }
}

test ladder_instances_are_not_grouped {
    set names {}
    foreach instance [spread_budget::instances [lines_of $::netlist]] {
        lappend names [dict get $instance name]
    }
    expect {"XL2a" ni $names && "XL4a" ni $names} "a ladder instance was taken for a kit instance"
}

test device_in_no_group_fails_naming_it {
    set text [added $::netlist "XMZ1 a b VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1"]
    expect_error {grouped $text} "XMZ1 (sg13_lv_nmos in bandgap) is in no group"
}

test every_device_in_no_group_is_named {
    set text [added $::netlist "XMZ1 a b VSS VSS sg13_lv_nmos w=1u l=1u\nXMZ2 a b VSS VSS sg13_lv_pmos w=1u l=1u"]
    expect_error {grouped $text} "XMZ1*XMZ2"
}

test device_in_two_groups_fails_naming_both {
    set saved $spread_budget::groups
    dict set spread_budget::groups mirrors names {XMP1 XMP3 XMC* XMNB XMN1}
    set failed [catch {grouped $::netlist} message]
    set spread_budget::groups $saved
    expect {$failed} "no error raised"
    expect {[string match "*XMN1 (sg13_lv_nmos in bandgap) is in amplifier and mirrors*" $message]} $message
}

test instance_with_mm_ok_fails {
    set text [string map {"XR1 b bq VSS rppd w=0.5u" "XR1 b bq VSS rppd mm_ok=1 w=0.5u"} $::netlist]
    expect_error {grouped $text} "XR1 in bandgap already sets mm_ok"
}

test unknown_cell_fails_naming_it {
    set text [added $::netlist "XRh a b VSS rhigh w=0.5u l=10u"]
    expect_error {grouped $text} "XRh in bandgap calls 'rhigh'"
}

test element_that_is_no_instance_fails {
    set text [added $::netlist "R9 a b 1k"]
    expect_error {grouped $text} "R9 in bandgap is no instance"
}

test included_file_fails {
    set text [added $::netlist ".include more.spice"]
    expect_error {grouped $text} "reads another file"
}

test empty_group_fails {
    set text [regsub -all {(?n)^XMS.*$} $::netlist {}]
    expect_error {grouped $text} "group startup has no instance"
}

test missing_netlist_fails {
    expect_error {nemap::bench::read_netlist [file join $::folder absent.spice]} "missing"
}

test netlist_without_bandgap_fails {
    set text [string map {".subckt bandgap " ".subckt core "} $::netlist]
    expect_error {grouped $text} "no subcircuit bandgap"
}

# netlist copies

proc marked {lines} {
    set names {}
    foreach line $lines {
        if {[string match "* mm_ok=0" $line]} {
            lappend names [lindex $line 0]
        }
    }
    return $names
}

test copy_marks_exactly_the_other_instances {
    set lines [lines_of $::netlist]
    set instances [spread_budget::instances $lines]
    set assigned [spread_budget::classify $instances]
    expect {[llength $instances] == 23} "[llength $instances] kit instances, expected 23"
    lassign [spread_budget::copy $lines $instances $assigned gates] copied count
    expect {$count == 20} "$count instances changed, expected 20"
    expect {[llength [marked $copied]] == 20} "[llength [marked $copied]] lines carry mm_ok=0"
    expect {"XMP9" ni [marked $copied] && "XMI0n" ni [marked $copied]} "a ladder gate was marked"
    expect {[llength $copied] == [llength $lines]} "the copy has [llength $copied] lines"
    foreach instance $instances group $assigned {
        set line [lindex $copied [dict get $instance index]]
        set mark [string match "* mm_ok=0" $line]
        expect {$mark == ($group ne "gates")} "[dict get $instance name] in [dict get $instance subckt]: '$line'"
    }
}

test copy_of_hbt_keeps_three {
    set lines [lines_of $::netlist]
    set instances [spread_budget::instances $lines]
    lassign [spread_budget::copy $lines $instances [spread_budget::classify $instances] hbt] copied count
    expect {$count == 20} "$count instances changed, expected 20"
    foreach name {XQ1[1] XQ1[0] XQs XL2a XL4a} {
        expect {$name ni [marked $copied]} "$name was marked"
    }
}

test copy_of_all_changes_nothing {
    set lines [lines_of $::netlist]
    set instances [spread_budget::instances $lines]
    lassign [spread_budget::copy $lines $instances [spread_budget::classify $instances] all] copied count
    expect {$count == 0 && $copied eq $lines} "$count instances changed"
}

test copy_reread_fails_on_its_marks {
    set lines [lines_of $::netlist]
    set instances [spread_budget::instances $lines]
    lassign [spread_budget::copy $lines $instances [spread_budget::classify $instances] startup] copied
    expect_error {spread_budget::instances $copied} "already sets mm_ok"
}

test copy_of_unknown_group_fails {
    set lines [lines_of $::netlist]
    set instances [spread_budget::instances $lines]
    expect_error {spread_budget::copy $lines $instances [spread_budget::classify $instances] diodes} "no group diodes"
}

# options and config

test options_are_checked {
    expect_error {spread_budget::settings {-samples 1}} "at least 2"
    expect_error {spread_budget::settings {-samples many}} "positive integer"
    expect_error {spread_budget::settings {-jobs 0}} "positive integer"
    expect_error {spread_budget::settings {-seeds 4}} "unknown option"
    expect_error {spread_budget::settings {-corner {fast hot}}} "not a corner name"
    set opts [spread_budget::settings {-samples 2 -corner tt}]
    expect {[dict get $opts samples] == 2 && [dict get $opts corner] eq "tt"} "options $opts"
    expect {[dict get $opts netlist] eq [file join $::root build spice bandgap.spice]} [dict get $opts netlist]
}

test config_names_copy_and_deck {
    set text [spread_budget::config_text [file join $::root build spread_budget hbt bandgap.spice] \
        [file join $::root build spice tb_spread.spice]]
    foreach line {{include = "signoff/bandgap.limits.toml"} {[[cell]]} {name = "bandgap"} {layout = ""}
            {schematic = "build/spread_budget/hbt/bandgap.spice"} {[[bench]]} {name = "spread"}
            {deck = "build/spice/tb_spread.spice"}} {
        expect {$line in [split $text \n]} "no line '$line' in:\n$text"
    }
    expect_error {spread_budget::config_text {/tmp/a"b.spice} /tmp/deck.sp} "TOML string"
}

# signoff's outputs

test verdict_of_met_and_missed_rows {
    set met "spread fast_hot mismatch: vref_v=0.687..0.711\nrow untrimmed_spread, met on the schematic: 0.0070 V/V (at most 0.008333) at fast_hot, sigma/mean of 40 samples\nNot a sign-off."
    expect {[spread_budget::verdict $met 40 fast_hot] eq "measured"} "met"
    set missed [string map {"met on" "missed on"} $met]
    expect {[spread_budget::verdict $missed 40 fast_hot] eq "measured"} "missed"
}

test verdict_of_equal_samples {
    set output "row untrimmed_spread, not measured: all 40 samples at fast_hot gave the same, so nothing shows that mismatch acts"
    expect {[spread_budget::verdict $output 40 fast_hot] eq "equal"} "equal"
    expect_error {spread_budget::verdict $output 39 fast_hot} "not measured"
}

test verdict_of_failed_runs_fails {
    set output "row untrimmed_spread, not measured: 2 of 40 runs gave no value: at fast_hot seed 7, ..."
    expect_error {spread_budget::verdict $output 40 fast_hot} "2 of 40 runs"
    expect_error {spread_budget::verdict "SIGNOFF ERROR: bench spread has no deck" 40 fast_hot} "no verdict"
    expect_error {spread_budget::verdict "" 40 fast_hot} "no verdict"
}

proc sample_logs {name values} {
    set seed 0
    foreach value $values {
        incr seed
        write_file $name/spec/spread/fast_hot_sample_$seed/run.log "Circuit: * run at ff\n\nvref_v = $value\nidd_ua = 1.29e+01\n"
    }
    file join $::folder $name
}

test samples_read_by_seed {
    set out [sample_logs logs {7.05e-01 6.97e-01 6.91e-01}]
    expect {[spread_budget::read_samples $out fast_hot 3] eq {0.705 0.697 0.691}} \
        [spread_budget::read_samples $out fast_hot 3]
}

test sample_missing_or_extra_fails {
    set out [sample_logs short {0.705 0.697}]
    expect_error {spread_budget::read_samples $out fast_hot 3} "holds 2 samples"
    set out [sample_logs long {0.705 0.697 0.691 0.7}]
    expect_error {spread_budget::read_samples $out fast_hot 3} "holds 4 samples"
    set out [sample_logs gap {0.705 0.697 0.691}]
    file delete [file join $out spec spread fast_hot_sample_2 run.log]
    expect_error {spread_budget::read_samples $out fast_hot 3} "run.log is missing"
}

test garbled_sample_fails {
    set out [sample_logs garbled {0.705 0.6.97 0.691}]
    expect_error {spread_budget::read_samples $out fast_hot 3} "fast_hot_sample_2*not a number"
    set out [sample_logs silent {0.705 0.697 0.691}]
    write_file silent/spec/spread/fast_hot_sample_3/run.log "Error: no convergence\n"
    expect_error {spread_budget::read_samples $out fast_hot 3} "fast_hot_sample_3*printed no vref_v"
    set out [sample_logs twice {0.705 0.697 0.691}]
    write_file twice/spec/spread/fast_hot_sample_1/run.log "vref_v = 0.705\nvref_v = 0.706\n"
    expect_error {spread_budget::read_samples $out fast_hot 3} "2 times"
}

test corner_title_read_or_failed {
    write_file title/spec/spread/fast_hot_sample_1/run.sp "* run at ff, 1.32 V, 120 C, res bcs\n.temp 120\n"
    expect {[spread_budget::corner_title [file join $::folder title] fast_hot] eq "ff, 1.32 V, 120 C, res bcs"} "title"
    write_file untitled/spec/spread/fast_hot_sample_1/run.sp ".temp 120\n"
    expect_error {spread_budget::corner_title [file join $::folder untitled] fast_hot} "not with the corner"
    expect_error {spread_budget::corner_title [file join $::folder absent] fast_hot} "missing"
}

set header "row,where,value,unit,netlist"

test signoff_ratio_read {
    set path [write_file values.csv "$header\nuntrimmed_spread,\"fast_hot, sigma/mean of 40 samples\",0.007019409108676027,V/V,schematic\n"]
    expect {[spread_budget::signoff_ratio $path fast_hot 40] == 0.007019409108676027} "ratio"
    expect_error {spread_budget::signoff_ratio $path fast_hot 8} "not at fast_hot over 8 samples"
    expect_error {spread_budget::signoff_ratio $path tt 40} "not at tt"
}

test garbled_values_file_fails {
    set path [write_file garbled.csv "$header\nuntrimmed_spread,\"fast_hot, sigma/mean of 40 samples\",0.00x7,V/V,schematic\n"]
    expect_error {spread_budget::signoff_ratio $path fast_hot 40} "not a number"
    set path [write_file quote.csv "$header\nuntrimmed_spread,\"fast_hot, sigma/mean of 40 samples,0.007,V/V,schematic\n"]
    expect_error {spread_budget::signoff_ratio $path fast_hot 40} "cannot read"
    set path [write_file short.csv "$header\nuntrimmed_spread,0.007,V/V,schematic\n"]
    expect_error {spread_budget::signoff_ratio $path fast_hot 40} "cannot read"
    set path [write_file headless.csv "untrimmed_spread,\"fast_hot, sigma/mean of 40 samples\",0.007,V/V,schematic\n"]
    expect_error {spread_budget::signoff_ratio $path fast_hot 40} "header"
    set path [write_file empty.csv "$header\n"]
    expect_error {spread_budget::signoff_ratio $path fast_hot 40} "0 lines of row"
    expect_error {spread_budget::signoff_ratio [file join $::folder absent.csv] fast_hot 40} "missing"
}

test ratio_agreement_limit {
    spread_budget::agrees 0.0070194091 0.0070194091
    spread_budget::agrees [expr {0.007 * (1 + 0.9e-9)}] 0.007
    expect_error {spread_budget::agrees [expr {0.007 * (1 + 1.1e-9)}] 0.007} "differs"
    expect_error {spread_budget::agrees [expr {0.007 * (1 - 1.1e-9)}] 0.007} "differs"
}

test window_limits {
    spread_budget::check_window {0.50 0.57 0.64} all
    expect_error {spread_budget::check_window {0.57 0.6401} hbt} "hbt seed 2 gives VREF 0.6401"
    expect_error {spread_budget::check_window {0.4999 0.57} hbt} "hbt seed 1 gives VREF 0.4999"
}

# statistics

# 0.70, 0.71, 0.73: mean 0.713333, squares 4.66667e-4 over 2, sigma 0.0152753
test stats_against_hand {
    foreach values {{0.70 0.71 0.73} {0.73 0.71 0.70}} {
        set stats [spread_budget::stats $values 3]
        expect {[close_to [dict get $stats mean] 0.7133333 1e-7]} "mean [dict get $stats mean]"
        expect {[close_to [dict get $stats sigma] 0.0152753 1e-7]} "sigma [dict get $stats sigma]"
        expect {[close_to [dict get $stats ratio] 0.0214140 1e-7]} "ratio [dict get $stats ratio]"
        expect {[dict get $stats count] == 3} "count"
    }
}

test stats_of_equal_samples_is_zero {
    foreach values [list {0.7035 0.7035} [lrepeat 40 7.0351467000e-01]] {
        set stats [spread_budget::stats $values [llength $values]]
        expect {[dict get $stats sigma] == 0 && [dict get $stats ratio] == 0} "sigma [dict get $stats sigma]"
        expect {[dict get $stats mean] == [lindex $values 0]} "mean [dict get $stats mean]"
    }
}

test stats_fewer_than_two_fails {
    expect_error {spread_budget::stats {0.70} 1} "at least 2"
    expect_error {spread_budget::stats {} 0} "at least 2"
}

test stats_non_number_fails {
    expect_error {spread_budget::stats {0.70 abc 0.71} 3} "'abc' is not a number"
    expect_error {spread_budget::stats {0.70 nan 0.71} 3} "not a number"
}

test stats_count_other_than_asked_fails {
    set values [lrepeat 20 0.70 0.71]
    spread_budget::stats $values 40
    expect_error {spread_budget::stats [lrange $values 1 end] 40} "39 samples, 40 were asked"
    expect_error {spread_budget::stats [linsert $values 0 0.72] 40} "41 samples, 40 were asked"
}

test stats_non_positive_mean_fails {
    expect_error {spread_budget::stats {-0.01 0.0} 2} "not positive"
}

proc sigma_of {sigma {count 40}} {
    dict create count $count mean 0.7 sigma $sigma ratio [expr {$sigma / 0.7}]
}

# 3 and 4 mV: rss 5 mV, shares 36 and 64 %. Standard errors over 40
# samples: sqrt(2 (81 + 256) / 39) / 10 = 0.415717 for the rss and
# 5.2 / sqrt(78) = 0.588784 for an all run of 5.2 mV, so z = -0.2 / 0.720755.
test budget_against_hand {
    foreach order {{a 3e-3 b 4e-3} {b 4e-3 a 3e-3}} {
        set groups [dict map {group sigma} $order {sigma_of $sigma}]
        set figures [spread_budget::budget $groups [sigma_of 5.2e-3]]
        expect {[close_to [dict get $figures rss] 5e-3 1e-12]} "rss [dict get $figures rss]"
        expect {[close_to [dict get $figures shares a] 0.36 1e-12]} "share of a [dict get $figures shares a]"
        expect {[close_to [dict get $figures shares b] 0.64 1e-12]} "share of b [dict get $figures shares b]"
        expect {[close_to [dict get $figures rss_error] 0.415717e-3 1e-9]} "rss error [dict get $figures rss_error]"
        expect {[close_to [dict get $figures all_error] 0.588784e-3 1e-9]} "all error [dict get $figures all_error]"
        expect {[close_to [dict get $figures z] -0.277487 1e-6]} "z [dict get $figures z]"
    }
}

test budget_with_a_zero_group {
    set groups [dict create a [sigma_of 3e-3] c [sigma_of 0.0] b [sigma_of 4e-3]]
    set figures [spread_budget::budget $groups [sigma_of 5e-3]]
    expect {[dict get $figures shares c] == 0 && [close_to [dict get $figures rss] 5e-3 1e-12]} "figures $figures"
}

test budget_of_zero_variance_fails {
    set groups [dict create a [sigma_of 0.0] b [sigma_of 0.0]]
    expect_error {spread_budget::budget $groups [sigma_of 5e-3]} "sum to zero"
}

# whole run

# Stands in for "signoff sim": each kit instance left without mm_ok=0, the
# capacitors apart, adds a seeded term to VREF. Modes: good, lost (signoff
# reports runs without a value), garble (sample 2 prints no number), ratio
# (values.csv disagrees with the logs), flat (mismatch never acts) and claim
# (the capacitors vary, and signoff calls them equal).
write_file fake_signoff.tcl {
set mode [lindex $argv 0]
set config [lindex $argv 2]
set corner [lindex $argv [expr {[lsearch $argv --corner] + 1}]]
set samples [lindex $argv [expr {[lsearch $argv --samples] + 1}]]
set out [lindex $argv [expr {[lsearch $argv --out] + 1}]]
set fh [open $config r]
regexp {schematic = "([^"]+)"} [read $fh] -> schematic
close $fh
set fh [open $schematic r]
set lines [split [read $fh] \n]
close $fh
file delete -force $out
set values {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    set vref 0.57
    set index 0
    foreach line $lines {
        incr index
        set varies [regexp {^X\S+ .* (sg13_\w+|rppd|npn13G2) } $line]
        if {$mode eq "claim" && [string match "X*cap_cmim*" $line]} {
            set varies 1
        }
        if {$varies && $mode ne "flat" && ![string match "* mm_ok=0" $line]} {
            set vref [expr {$vref + 1e-3 * sin(7.3 * $seed * $index)}]
        }
    }
    set folder [file join $out spec spread ${corner}_sample_$seed]
    file mkdir $folder
    set fh [open [file join $folder run.sp] w]
    puts $fh "* run at ff, 1.32 V, 120 C, res bcs, cap bcs, hbt bcs"
    close $fh
    set printed [format %.10e $vref]
    lappend values $printed
    if {$mode eq "garble" && $seed == 2} {
        set printed nan
    }
    set fh [open [file join $folder run.log] w]
    puts $fh "vref_v = $printed"
    close $fh
}
set mean [expr {[tcl::mathop::+ {*}$values] / $samples}]
set squares 0.0
foreach value $values {
    set squares [expr {$squares + ($value - $mean) ** 2}]
}
set ratio [expr {sqrt($squares / ($samples - 1)) / $mean}]
if {$mode eq "ratio"} {
    set ratio [expr {$ratio * 1.001}]
}
set fh [open [file join $out spec values.csv] w]
puts $fh "row,where,value,unit,netlist"
if {$mode eq "lost"} {
    puts "row untrimmed_spread, not measured: 1 of $samples runs gave no value"
} elseif {$squares == 0 || ($mode eq "claim" && [string match */capacitors/run $out])} {
    puts "row untrimmed_spread, not measured: all $samples samples at $corner gave the same, so nothing shows that mismatch acts"
} else {
    puts "row untrimmed_spread, met on the schematic: $ratio V/V (at most 0.008333) at $corner, sigma/mean of $samples samples"
    puts $fh "untrimmed_spread,\"$corner, sigma/mean of $samples samples\",$ratio,V/V,schematic"
}
close $fh
exit 1
}

set deck [write_file deck.sp "spread stand-in\n.end\n"]
set synthetic [write_file synthetic.spice $netlist]

proc whole_run {mode args} {
    set command [list tclsh [file join $::root benches spread_budget.tcl] -netlist $::synthetic -deck $::deck \
        -folder [file join $::folder run_$mode] -samples 5 -jobs 1 \
        -signoff [list tclsh [file join $::folder fake_signoff.tcl] $mode] {*}$args]
    set failed [catch {exec {*}$command 2>@1} output]
    list $failed $output
}

test whole_run_reports_every_group {
    lassign [whole_run good] failed output
    expect {!$failed} $output
    foreach {group count} {hbt 3 amplifier 4 mirrors 5 resistors 5 gates 3 startup 2 capacitors 1 all 23} {
        expect {[regexp "\n\\| $group \\| $count \\| 5 \\| 0\\.\\d+ \\| (\[\\d.\]+) \\|" $output -> sigma]} \
            "no row for $group with $count instances:\n$output"
        expect {($sigma == 0) == ($group eq "capacitors")} "$group sigma $sigma mV"
    }
    foreach text {"| root-sum-square of the groups |" "| all mismatch on |" "standard errors"
            "Every sample of capacitors gave the same VREF" "(ff, 1.32 V, 120 C, res bcs, cap bcs, hbt bcs)"} {
        expect {[string first $text $output] >= 0} "no '$text' in:\n$output"
    }
    set copy [file join $::folder run_good startup bandgap.spice]
    set fh [open $copy r]
    set marks [regexp -all {mm_ok=0} [read $fh]]
    close $fh
    expect {$marks == 21} "$marks instances marked in the startup copy, expected 21"
}

test whole_run_with_lost_runs_fails {
    lassign [whole_run lost] failed output
    expect {$failed && [string match "*1 of 5 runs gave no value*" $output]} $output
}

test whole_run_with_garbled_sample_fails {
    lassign [whole_run garble] failed output
    expect {$failed && [string match "*fast_hot_sample_2*not a number*" $output]} $output
}

test whole_run_with_disagreeing_ratio_fails {
    lassign [whole_run ratio] failed output
    expect {$failed && [string match "*differs from the samples*" $output]} $output
}

test whole_run_without_mismatch_fails {
    lassign [whole_run flat] failed output
    expect {$failed && [string match "*every sample of all gave the same*" $output]} $output
}

test whole_run_with_equal_claim_fails {
    lassign [whole_run claim] failed output
    expect {$failed && [string match "*found the samples of capacitors equal, and they are not*" $output]} $output
}

test whole_run_with_missing_netlist_fails {
    set saved $::synthetic
    set ::synthetic [file join $::folder absent.spice]
    lassign [whole_run good] failed output
    set ::synthetic $saved
    expect {$failed && [string match "*absent.spice is missing*" $output]} $output
}

test whole_run_with_missing_signoff_fails {
    lassign [whole_run good -signoff [file join $::folder no_such_signoff]] failed output
    expect {$failed && [string match "*signoff did not run*" $output]} $output
}

summary
