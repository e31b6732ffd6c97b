# Generated bench decks match their generators

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set root $harness::root

test npn_deck_is_current {
    set fh [open [file join $root benches npn.sp] r]
    set committed [read $fh]
    close $fh
    set fresh [exec tclsh [file join $root benches npn_bench.tcl]]
    expect {[string trimright $committed] eq [string trimright $fresh]} \
        "benches/npn.sp differs from its generator's output; run make benches"
}

test npn_deck_feeds_every_case {
    set fh [open [file join $root benches npn.sp] r]
    set deck [read $fh]
    close $fh
    foreach path [glob -directory [file join $root tests cases] npn_*.case] {
        set cell [file rootname [file tail $path]]
        expect {[regexp "\nX\\S+ \[^\n\]* $cell\n" $deck]} "no instance of $cell"
    }
}

test res_deck_is_current {
    set fh [open [file join $root benches res.sp] r]
    set committed [read $fh]
    close $fh
    set fresh [exec tclsh [file join $root benches res_bench.tcl]]
    expect {[string trimright $committed] eq [string trimright $fresh]} \
        "benches/res.sp differs from its generator's output; run make benches"
}

test res_deck_feeds_every_case {
    set fh [open [file join $root benches res.sp] r]
    set deck [read $fh]
    close $fh
    foreach path [glob -directory [file join $root tests cases] res_*.case] {
        set cell [file rootname [file tail $path]]
        expect {[regexp "\nX\\S+ \[^\n\]* $cell\n" $deck]} "no instance of $cell"
        expect {[string match "*\necho $cell\n*" $deck]} "no figures for $cell"
    }
}

summary
