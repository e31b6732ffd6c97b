# Generated bench decks match their generators

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set root $harness::root

proc deck {name} {
    global root
    set fh [open [file join $root benches $name.sp] r]
    set text [read $fh]
    close $fh
    return $text
}

proc deck_is_current {name} {
    global root
    set fresh [exec tclsh [file join $root benches ${name}_bench.tcl]]
    expect {[string trimright [deck $name]] eq [string trimright $fresh]} \
        "benches/$name.sp differs from its generator's output; run make benches"
}

proc deck_feeds_every_case {name} {
    global root
    set text [deck $name]
    foreach path [glob -directory [file join $root tests cases] ${name}_*.case] {
        set cell [file rootname [file tail $path]]
        expect {[regexp "\nX\\S+ \[^\n\]* $cell\n" $text]} "no instance of $cell"
    }
}

test npn_deck_is_current {
    deck_is_current npn
}
test npn_deck_feeds_every_case {
    deck_feeds_every_case npn
}
test res_deck_is_current {
    deck_is_current res
}
test res_deck_feeds_every_case {
    deck_feeds_every_case res
}
test res_deck_prints_every_case {
    set text [deck res]
    foreach path [glob -directory [file join $root tests cases] res_*.case] {
        set cell [file rootname [file tail $path]]
        expect {[string match "*\necho $cell\n*" $text]} "no figures for $cell"
    }
}

summary
