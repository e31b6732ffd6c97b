# tc bench: the deck's trim decoding in ngspice, its inputs and its .spiceinit

source [file join [file dirname [file normalize [info script]]] harness.tcl]
package require nemap::measure
source [file join $harness::root benches tc.tcl]

set root $harness::root
set folder [harness::folder tc_bench]
set header [file join $root tests cases tc_header.sp]
set standin [file join $root tests cases tc_standin.sp]

# the bit voltages that ngspice gives for a pair of codes, as two 10-bit patterns
proc decoded {code2 code4} {
    global folder header standin
    set deck [tcbench::deck $header $standin 1.2]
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
    set deck [tcbench::deck $header $standin 1.08]
    expect {[regexp {\nXdut vdd 0 vref trim_r2_9 trim_r2_8 (\S+ ){7}trim_r2_0 trim_r4_9 (\S+ ){8}trim_r4_0 bandgap\n} $deck]} \
        "Xdut line"
    expect {[string match "*v(xdut.pg)=0.350 *" $deck]} "mirror gate nodeset at 1.08 V"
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

summary
