# Trimmed-spread study: reading a run folder, the summary and the report, without simulation

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $harness::root benches trimmed_spread.tcl]

set folder [harness::folder trimmed_spread]

# a sample's command.log as the tc bench prints it
proc bench_log {code2 code4 tc {sweeps 8} {rail {}}} {
    if {$rail eq ""} {
        set rail [expr {$code2 in {0 1023} || $code4 in {0 1023}}]
    }
    return [join [list \
        "trim codes R2 [nemap::measure::trim_pattern $code2], R4 [nemap::measure::trim_pattern $code4]" \
        "code_r2 = $code2" "code_r4 = $code4" "tc_ppm = $tc" "sweeps = $sweeps" "at_rail = $rail" \
        "model_error_uv = 149.98" \
        "trim model still misses the sweep after its refit, so the codes are the best swept pair"] \n]\n
}

# a run folder with one command.log per sample, as {code2 code4 tc} triples
proc write_run {name triples} {
    set number 0
    foreach triple $triples {
        incr number
        write_file $name/spec/tc/tt_sample_$number/command.log [bench_log {*}$triple]
    }
    write_file $name/spec/tc/tt/command.log [bench_log 512 529 0.9457]
    write_file $name/study.cmd "signoff sim signoff/bandgap.toml tc --corner tt --samples $number\
        --schematic -j 2 --out build/$name\n"
    file join $::folder $name
}

proc sample {code2 code4 tc number} {
    dict create code_r2 $code2 code_r4 $code4 tc_ppm $tc sweeps 8 at_rail 0 sample $number
}

test reads_a_bench_log {
    set path [write_file one/command.log [bench_log 512 529 0.9457]]
    set sample [trimmed_spread::read_sample $path]
    expect {[dict get $sample code_r2] == 512 && [dict get $sample code_r4] == 529} "codes $sample"
    expect {[dict get $sample tc_ppm] == 0.9457} "tc $sample"
    expect {[dict get $sample sweeps] == 8 && [dict get $sample at_rail] == 0} "sweeps and rail $sample"
}

test rails_at_0_and_1023_only {
    foreach {code2 code4 rail} {0 500 1 1023 500 1 500 0 1 500 1023 1 1 500 0 1022 500 0 500 1 0 500 1022 0} {
        expect {[trimmed_spread::at_rail [sample $code2 $code4 1.0 1]] == $rail} \
            "codes $code2, $code4 should give rail $rail"
    }
    set summary [trimmed_spread::summarize [list [sample 1 1022 1.0 1] [sample 0 600 1.0 2] \
        [sample 1022 1 1.0 3] [sample 400 1023 1.0 4]]]
    expect {[dict get $summary at_rail] == 2} "[dict get $summary at_rail] samples at a rail, wanted 2"
}

test bench_rail_flag_must_agree {
    set path [write_file flag/command.log [bench_log 1 500 1.0 8 1]]
    expect_error {trimmed_spread::read_sample $path} "at_rail = 1"
    set path [write_file flag/command.log [bench_log 1023 500 1.0 8 0]]
    expect_error {trimmed_spread::read_sample $path} "at_rail = 0"
}

test tc_over_the_limit {
    set summary [trimmed_spread::summarize [list [sample 500 500 20 1] [sample 500 500 20.0001 2] \
        [sample 500 500 19.9999 3]]]
    expect {[dict get $summary over_limit] == 1} "[dict get $summary over_limit] over 20 ppm/C, wanted 1"
}

test least_and_greatest_in_both_orders {
    set up [list [sample 100 900 1.5 1] [sample 300 700 4.5 2]]
    set down [list [sample 300 700 4.5 1] [sample 100 900 1.5 2]]
    set summary [trimmed_spread::summarize $up]
    expect {[dict get $summary code_r2 least] eq {100 1}} "R2 least [dict get $summary code_r2 least]"
    expect {[dict get $summary code_r2 greatest] eq {300 2}} "R2 greatest [dict get $summary code_r2 greatest]"
    expect {[dict get $summary code_r4 least] eq {700 2}} "R4 least [dict get $summary code_r4 least]"
    expect {[dict get $summary code_r4 greatest] eq {900 1}} "R4 greatest [dict get $summary code_r4 greatest]"
    expect {[dict get $summary worst_tc] eq {4.5 2}} "worst [dict get $summary worst_tc]"
    set summary [trimmed_spread::summarize $down]
    expect {[dict get $summary code_r2 least] eq {100 2}} "R2 least [dict get $summary code_r2 least]"
    expect {[dict get $summary code_r2 greatest] eq {300 1}} "R2 greatest [dict get $summary code_r2 greatest]"
    expect {[dict get $summary code_r4 least] eq {700 1}} "R4 least [dict get $summary code_r4 least]"
    expect {[dict get $summary code_r4 greatest] eq {900 2}} "R4 greatest [dict get $summary code_r4 greatest]"
    expect {[dict get $summary worst_tc] eq {4.5 1}} "worst [dict get $summary worst_tc]"
}

test reads_a_run_and_writes_the_report {
    set run [write_run good {{512 529 0.9457} {0 610 27.5} {498 1021 3.25}}]
    set samples [trimmed_spread::read_run $run 3]
    expect {[llength $samples] == 3} "[llength $samples] samples"
    expect {[dict get [lindex $samples 1] sample] == 2 && [dict get [lindex $samples 1] code_r2] == 0} \
        "second sample [lindex $samples 1]"
    set summary [trimmed_spread::summarize $samples]
    set text [trimmed_spread::report $samples $summary [trimmed_spread::recorded_command $run]]
    expect {[string match "*--samples 3 --schematic*" $text]} "no command in the report"
    expect {[string match "*generated by benches/trimmed_spread.tcl*" $text]} "no generator in the report"
    expect {[string match "*| R2 | 0 | 2 | 0 | 512 | 1 | 511 |*" $text]} "R2 summary row"
    expect {[string match "*| R4 | 529 | 1 | 529 | 1021 | 3 | 2 |*" $text]} "R4 summary row"
    expect {[string match "*| Worst TC | 27.5000 ppm/C | 2 |*" $text]} "worst TC"
    expect {[string match "*at a rail (0 or 1023) | 1 of 3 |*over 20 ppm/C | 1 of 3 |*" $text]} "counts"
    expect {[string match "*\n| 3 | 498 | 1021 | 3.2500 | 8 | 0 |\n*" $text]} "sample row"

    # the whole study with -read, into its own report
    set out [file join $folder good.md]
    trimmed_spread::main [list -read -samples 3 -folder $run -out $out]
    expect {[file size $out] > 0} "empty report"
}

test missing_or_garbled_fails {
    expect_error {trimmed_spread::read_run [file join $folder none] 2} "missing"
    set run [write_run short {{512 529 0.9} {500 520 1.1}}]
    expect_error {trimmed_spread::read_run $run 3} "expected 1 to 3"
    file delete [file join $run spec tc tt_sample_2 command.log]
    expect_error {trimmed_spread::read_run $run 2} "command.log is missing"

    # a failed sample printed an error and no figures
    write_file short/spec/tc/tt_sample_2/command.log "trim: sweep 3 did not report 33 rows\n"
    expect_error {trimmed_spread::read_run $run 2} "printed no code_r2"
    write_file short/spec/tc/tt_sample_2/command.log [string map {"tc_ppm = 1.1" "tc_ppm = 1.1.3"} \
        [bench_log 500 520 1.1]]
    expect_error {trimmed_spread::read_run $run 2} "is not a number"
    write_file short/spec/tc/tt_sample_2/command.log [bench_log 500 520 1.1][bench_log 500 520 1.1]
    expect_error {trimmed_spread::read_run $run 2} "2 times"
    write_file short/spec/tc/tt_sample_2/command.log [string map {"code_r4 = 520" "code_r4 = 1024"} \
        [bench_log 500 520 1.1]]
    expect_error {trimmed_spread::read_run $run 2} "not a whole number from 0 to 1023"
    write_file short/spec/tc/tt_sample_2/command.log [string map {"code_r4 = 520" "code_r4 = 520.5"} \
        [bench_log 500 520 1.1]]
    expect_error {trimmed_spread::read_run $run 2} "not a whole number"
    write_file short/spec/tc/tt_sample_2/command.log [bench_log 500 520 -0.1]
    expect_error {trimmed_spread::read_run $run 2} "below zero"

    file delete [file join $run study.cmd]
    expect_error {trimmed_spread::main [list -read -samples 2 -folder $run -out [file join $folder x.md]]} \
        "study.cmd is missing"
}

test options_at_their_limits {
    expect {[dict get [trimmed_spread::parse_options {}] samples] == 40} "default samples"
    expect {[dict get [trimmed_spread::parse_options {-samples 2}] samples] == 2} "2 samples"
    expect_error {trimmed_spread::parse_options {-samples 1}} "at least 2"
    expect_error {trimmed_spread::parse_options {-samples 2.5}} "whole number"
    expect_error {trimmed_spread::parse_options {-jobs 0}} "at least 1"
    expect_error {trimmed_spread::parse_options {-samples}} "needs a value"
    expect_error {trimmed_spread::parse_options {-seed 3}} "unknown option"
    expect {[dict get [trimmed_spread::parse_options {-read}] read] == 1} "-read"
}

summary
