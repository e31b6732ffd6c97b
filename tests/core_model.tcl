# Synthetic bandgap core for the trim search's tests: Vref(T) of the
# current-mode core from textbook Vbe(T), with R4 partly rsil

namespace eval core {
    variable nominal {
        vg0 1.17 vbe10 0.72 eta 3.5 offset3 0.0179 ratio 8
        r1 84e3 r3 470e3 r2mid 741e3 r2span 0.24 r4mid 232e3 r4span 0.40 tc4 1000e-6
        bend 0 flat {}
    }
}

# base (every segment shorted) and LSB of a trimmed resistor
proc core::resistor {params name} {
    set mid [dict get $params ${name}mid]
    set lsb [expr {[dict get $params ${name}span] * $mid / 1023.0}]
    list [expr {$mid - 511 * $lsb}] $lsb
}

proc core::vref {params temp code2 code4} {
    if {[dict get $params flat] ne ""} {
        return [expr {[dict get $params flat] + 1e-4 * ($code2 - 512) / 512.0}]
    }
    foreach key {vg0 vbe10 eta offset3 ratio r1 r3 tc4 bend} {
        set $key [dict get $params $key]
    }
    lassign [resistor $params r2] base2 lsb2
    lassign [resistor $params r4] base4 lsb4
    set kelvin [expr {$temp + 273.15}]
    set t0 300.15
    set vt [expr {8.617333e-5 * $kelvin}]
    set logt [expr {log($kelvin / $t0)}]

    # Q1 with a PTAT current, Q3 with a constant one
    set vbe1 [expr {$vg0 - ($vg0 - $vbe10) * $kelvin / $t0 - ($eta - 1) * $vt * $logt}]
    set vbe3 [expr {$vg0 - ($vg0 - $vbe10 - $offset3) * $kelvin / $t0 - $eta * $vt * $logt}]
    set r2 [expr {$base2 + $lsb2 * (1023 - $code2)}]
    set r4 [expr {$base4 * (1 + $tc4 * ($temp - 27)) + $lsb4 * (1023 - $code4)}]

    set vref [expr {$r3 * ($vt * log($ratio) / $r1 + $vbe1 / $r2 + ($vbe1 - $vbe3) / $r4)}]

    # a term the linear model cannot follow
    set x [expr {($code2 - 512) / 512.0}]
    expr {$vref + $bend * $x * $x * ($temp - 27) / 160.0}
}

proc core::sweep {params code2 code4 {from -40} {to 120} {step 5}} {
    set values {}
    for {set temp $from} {$temp <= $to + 1e-9} {set temp [expr {$temp + $step}]} {
        lappend values [vref $params $temp $code2 $code4]
    }
    return $values
}

proc core::tc {params code2 code4} {
    set values [sweep $params $code2 $code4]
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    expr {1e6 * ($high - $low) / $mean / 160.0}
}
