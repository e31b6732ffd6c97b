# Device study bench: its runner and its two-point conductance, on ideal elements

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $harness::root benches device_study.tcl]

set folder [harness::folder device_study]

# the same two-point difference as the sink figure, on 2 Mohm to ground
proc resistor_deck {print} {
    join [list "two-point conductance of a resistor" "R1 d 0 2meg" "V1 d 0 0.5" .control \
        "dc V1 0.5 0.51 0.01" "let g = (i(V1)\[0\] - i(V1)\[1\]) / 0.01" $print .endc .end] \n
}

test conductance_of_a_resistor {
    set found [study::run [file join $folder resistor] resistor [resistor_deck "print g"] {g}]
    puts "  2 Mohm: [dict get $found g] S, by hand 5e-07 S"
    expect {abs([dict get $found g] - 5e-7) < 1e-12} "g [dict get $found g] S"
}

test missing_figure_fails {
    expect_error {study::run [file join $folder missing] missing [resistor_deck "print g"] {g h}} "printed no h"
}

test garbled_figure_fails {
    expect_error {study::run [file join $folder garbled] garbled [resistor_deck {echo "g = 5.0.0e-07"}] {g}} "not a number"
}

test failed_simulation_fails {
    expect_error {study::run [file join $folder broken] broken "broken deck\nR1 d 0\n.end" {g}} "ngspice failed"
}

summary
