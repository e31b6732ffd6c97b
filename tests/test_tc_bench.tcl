# tc bench: the deck's trim decoding in ngspice, its inputs, its .spiceinit and trimmed.txt

source [file join [file dirname [file normalize [info script]]] harness.tcl]
package require nemap::measure
source [file join $harness::root benches tc.tcl]

set root $harness::root
set folder [harness::folder tc_bench]
set header [file join $root tests cases tc_header.sp]
set standin [file join $root tests cases tc_standin.sp]
set thermal [file join $folder thermal.sp]
write_file thermal.sp "* no HBT in the stand-in\n"

# the bit voltages that ngspice gives for a pair of codes, as two 10-bit patterns
proc decoded {code2 code4} {
    global folder header standin thermal
    set deck [tcbench::deck $header $standin $thermal 1.2]
    set prints {}
    foreach name {r2 r4} {
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            lappend prints v(trim_${name}_$bit)
        }
    }
    set control [join [list .control "alterparam trim_r2=$code2" "alterparam trim_r4=$code4" reset op \
        "print $prints" .endc .end] \n]
    set fh [open [file join $folder deck.sp] w]
    puts $fh [string map [list ".end\n" "$control\n"] $deck]
    close $fh
    set fh [open [file join $folder .spiceinit] w]
    puts $fh "set num_threads=1"
    close $fh
    set output [exec sh -c "cd $folder && ngspice -b deck.sp 2>&1"]
    set patterns {}
    foreach name {r2 r4} {
        set bits {}
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            if {![regexp "v\\(trim_${name}_$bit\\) = (\\S+)" $output -> volts]} {
                error "no v(trim_${name}_$bit) in:\n$output"
            }
            append bits [expr {$volts > 0.6 ? 1 : 0}]
        }
        lappend patterns $bits
    }
    return $patterns
}

# second method: the decoder of the measurement package
test deck_decodes_the_codes {
    foreach {code2 code4} {946 77 512 511 0 1023} {
        lassign [decoded $code2 $code4] bits2 bits4
        expect {$bits2 eq [string map {" " ""} [nemap::measure::trim_pattern $code2]]} \
            "R2 code $code2 gave $bits2"
        expect {$bits4 eq [string map {" " ""} [nemap::measure::trim_pattern $code4]]} \
            "R4 code $code4 gave $bits4"
    }
}

test deck_pins_in_port_order {
    set deck [tcbench::deck $header $standin $thermal 1.08]
    expect {[regexp {\nXdut vdd 0 vref trim_r2_9 trim_r2_8 (\S+ ){7}trim_r2_0 trim_r4_9 (\S+ ){8}trim_r4_0 bandgap\n} $deck]} \
        "Xdut line"
    expect {[regexp {v\(xdut\.pg\)=0\.640\M} $deck]} "mirror gate nodeset at 1.08 V"
    expect {[string match "*\n.include $thermal\n*" $deck]} "self-heating nodesets"
}

test missing_environment_fails {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set ::env(SIGNOFF_DIR) [file join $folder run]
    expect_error tcbench::run "SIGNOFF_HEADER is not set"
    set ::env(SIGNOFF_HEADER) [file join $folder none.sp]
    set ::env(SIGNOFF_NETLIST) $standin
    set ::env(SIGNOFF_VDD) 1.2
    expect_error tcbench::run "missing"
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_VDD)
    array set ::env $saved
}

test spiceinit_needs_the_kit {
    expect_error {tcbench::spiceinit [file join $folder nokit]} "missing"
    set text [tcbench::spiceinit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]]
    expect {[regexp {osdi \S+psp103\.osdi} $text]} "no psp103 line"
    expect {[string match "*set num_threads=1*" $text]} "no thread line"
}

# The fake simulator reads a core dict as its deck, so -deck in the arguments
# replaces the bench's own deck while the bench still writes it.
test trimmed_holds_the_chosen_sweep {
    source [file join $root tests core_model.tcl]
    set run [file join $folder trimmed]
    file mkdir $run
    set core [file join $run core.tcl]
    set fh [open $core w]
    puts $fh $core::nominal
    close $fh
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $run SIGNOFF_HEADER $header SIGNOFF_NETLIST $standin \
        SIGNOFF_VDD 1.2]
    set failed [catch {exec [info nameofexecutable] [file join $root benches tc.tcl] \
        -simulator [list [info nameofexecutable] [file join $root tests fake_ngspice.tcl]] \
        -deck $core -r2 [core::resistor $core::nominal r2] \
        -r4 [core::resistor $core::nominal r4]} output]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_VDD)
    array set ::env $saved
    expect {!$failed} "the bench failed: $output"

    set figures [nemap::measure::printed $output {code_r2 code_r4 tc_ppm sweeps}]
    set code2 [expr {int([dict get $figures code_r2])}]
    set code4 [expr {int([dict get $figures code_r4])}]
    expect {[list $code2 $code4] ne {512 512}} "the chosen codes are the mid codes, so any sweep would do"
    set fh [open [file join $run trimmed.txt] r]
    set first [gets $fh]
    close $fh
    expect {$first eq "temp vref"} "header '$first'"
    set table [nemap::measure::read_table [file join $run trimmed.txt] -columns 2]
    set expected [core::sweep $core::nominal $code2 $code4]
    set temps [nemap::measure::column $table 0]
    set values [nemap::measure::column $table 1]
    expect {[llength $values] == 33 && [lindex $temps 0] == -40 && [lindex $temps end] == 120} \
        "[llength $values] rows from [lindex $temps 0] to [lindex $temps end]"
    foreach value $values model $expected temp $temps {
        expect {abs($value - $model) < 1e-8} "at $temp C trimmed.txt has $value, the core $model"
    }
    set tc [nemap::measure::box_tc $temps $values]
    expect {abs($tc - [dict get $figures tc_ppm]) < 1e-4} "box TC $tc, printed [dict get $figures tc_ppm]"

    # a result whose codes were never swept
    set result [dict create codes {100 200} tc_ppm 1.0 log {{1 512 512} {2 640 512}}]
    expect_error {tcbench::write_trimmed $run $result} "no sweep at the chosen codes"
}

summary
