# Bench package: the ngspice job pool on small divider decks

source [file join [file dirname [file normalize [info script]]] harness.tcl]
package require nemap::bench

set folder [harness::folder bench]

proc divider {title r2} {
    join [list $title "V1 a 0 1" "R1 a b 1k" "R2 b 0 $r2" \
        .control op "let vb = v(b)" "print vb" .endc .end ""] \n
}

proc job {name r2 steps prepare} {
    global folder
    set path [file join $folder $name]
    file delete -force $path
    write_file $name/.spiceinit "set num_threads=1\n"
    write_file $name/first.sp [divider "first step of $name" $r2]
    write_file $name/bad.sp "bad deck\n.include missing.sp\n.end\n"
    dict create name $name folder $path steps $steps prepare $prepare
}

# the second deck takes R2 in kOhm from twice the first run's vb
proc second {job} {
    set vb [dict get [nemap::bench::figures [dict get $job output] vb] vb]
    write_file [dict get $job name]/second.sp [divider "second step" [expr {2 * $vb}]k]
}

proc vb {job} {
    dict get [nemap::bench::figures [dict get $job output] vb] vb
}

proc by_name {done} {
    set result {}
    foreach job $done {
        dict set result [dict get $job name] $job
    }
    return $result
}

test steps_run_in_order_one_at_a_time {
    set jobs [list [job one 1k {first.sp second.sp} second] [job two 3k {first.sp second.sp} second]]
    set done [nemap::bench::run_all $jobs 1]
    expect {[lmap job $done {dict get $job name}] eq {one two}} [lmap job $done {dict get $job name}]
    foreach job $done expected {0.5 0.6} {
        expect {[dict get $job failure] eq ""} [dict get $job failure]
        expect {[dict get $job step] == 2} "step [dict get $job step]"
        expect {abs([vb $job] - $expected) < 1e-9} "[dict get $job name] vb [vb $job], expected $expected"
        foreach log {first.log second.log} {
            expect {[file size [file join [dict get $job folder] $log]] > 0} "no $log in [dict get $job name]"
        }
    }
}

test every_job_runs_two_at_a_time {
    set jobs [lmap {name r2} {a 1k b 2k c 3k d 4k e 9k} {job $name $r2 first.sp {}}]
    set done [by_name [nemap::bench::run_all $jobs 2]]
    expect {[lsort [dict keys $done]] eq {a b c d e}} [dict keys $done]
    foreach name {a b c d e} expected {0.5 0.666667 0.75 0.8 0.9} {
        set job [dict get $done $name]
        expect {[dict get $job failure] eq ""} [dict get $job failure]
        expect {abs([vb $job] - $expected) < 1e-6} "$name vb [vb $job], expected $expected"
    }
}

test failed_deck_stops_its_own_job {
    set jobs [list [job broken 1k {bad.sp second.sp} second] [job whole 1k {first.sp second.sp} second]]
    set done [by_name [nemap::bench::run_all $jobs 2]]
    set broken [dict get $done broken]
    expect {[string match "*bad.sp*" [dict get $broken failure]]} "failure '[dict get $broken failure]'"
    expect {[dict get $broken step] == 1} "step [dict get $broken step]"
    expect {![file exists [file join $folder broken second.sp]]} "the next step was prepared"
    expect {[file exists [file join $folder broken bad.log]]} "no bad.log"
    expect {[dict get $done whole failure] eq ""} [dict get $done whole failure]
}

test failed_prepare_is_the_failure {
    set jobs [list [job refused 1k {first.sp second.sp} {error "no second deck"}]]
    set done [nemap::bench::run_all $jobs 1]
    expect {[dict get [lindex $done 0] failure] eq "no second deck"} [dict get [lindex $done 0] failure]
}

# self-heating nodesets

test thermal_nodesets_of_each_hbt {
    set lines {".subckt other a" "XQ9 a a 0 0 npn13G2 Nx=1" ".ends"
        ".subckt bandgap VDD VSS VREF" "XQ1[1] a a VSS VSS npn13G2 Nx=1" "XMP1 a pg VDD VDD sg13_lv_pmos w=1u l=1u"
        "XQS sc a VSS VSS NPN13G2 Nx=2" "XQL[0] a VSS VSS VSS npn13G2 Nx=10" "XQ2[7] b b VSS VSS npn13G2 Nx=1"
        "XQ2[6] b b VSS VSS npn13G2 Nx=1" "XQ2[5] b b VSS VSS npn13G2 Nx=1" "XQ2[4] b b VSS VSS npn13G2 Nx=1" .ends}
    set result [nemap::bench::thermal_nodesets $lines]
    expect {[llength $result] == 2} "two lines for seven HBTs: $result"
    expect {[lindex $result 0] eq ".nodeset v(xdut.xq1\[1\].t)=0 v(xdut.xqs.t)=0 v(xdut.xql\[0\].t)=0 v(xdut.xq2\[7\].t)=0 v(xdut.xq2\[6\].t)=0 v(xdut.xq2\[5\].t)=0"} \
        [lindex $result 0]
    expect {[lindex $result 1] eq ".nodeset v(xdut.xq2\[4\].t)=0"} [lindex $result 1]
    expect {[nemap::bench::thermal_nodesets {".subckt bandgap a" "R1 a 0 1k" .ends}] eq ""} "a stand-in without HBTs"
    expect_error {nemap::bench::thermal_nodesets {".subckt other a" "XQ1 a a 0 0 npn13G2" .ends}} "no subcircuit bandgap"
    expect_error {nemap::bench::thermal_nodesets {".subckt bandgap a" "XQ1 a a 0 0 npn13G2"}} "no .ends"
}

summary
