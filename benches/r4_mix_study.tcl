# R4 mix study, outside CI: the tc bench at tt with part of each R4 drawn as rsil
#   tclsh benches/r4_mix_study.tcl SHARE ...   (SHARE is the rsil part of R4's fixed body, 0 to 0.2)

set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root build spice bandgap.spice]
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

proc body_ohm {w l} {
    expr {260.0 * $l / ($w + 0.012) + 70.0 / $w}
}

set channel [open $netlist]
set text [read $channel]
close $channel

foreach share $argv {
    if {![string is double -strict $share] || $share < 0 || $share > 0.2} {
        error "r4 mix: share '$share' is not a number from 0 to 0.2"
    }
    set folder [file join $root build r4_mix $share]
    file mkdir $folder
    set changed 0
    set copy {}
    foreach line [split $text \n] {
        if {[regexp {^(XR4p[ab]) (\S+) (\S+) (\S+) rppd w=([\d.]+)u l=([\d.]+)u (.*)$} $line -> name from to body w l rest]} {
            # same resistance at 27 C: rppd for the rest, rsil of 7 ohm a square for the share
            set ohm [body_ohm $w $l]
            set rppd [format %.3f [expr {((1 - $share) * $ohm - 70.0 / $w) * ($w + 0.012) / 260.0}]]
            set rsil [format %.3f [expr {$share * $ohm / 7.0 * 0.5}]]
            if {$share > 0} {
                lappend copy "$name $from ${name}_sil $body rppd w=${w}u l=${rppd}u $rest"
                lappend copy "${name}s ${name}_sil $to $body rsil w=0.5u l=${rsil}u m=1 b=0"
            } else {
                lappend copy $line
            }
            incr changed
        } else {
            lappend copy $line
        }
    }
    if {$changed != 2} {
        error "r4 mix: found $changed R4 bodies in $netlist, expected 2"
    }
    set channel [open [file join $folder bandgap.spice] w]
    puts $channel [join $copy \n]
    close $channel

    set channel [open [file join $folder header.spice] w]
    puts $channel "* tt, 1.2 V"
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ cornerHBT.lib hbt_typ} {
        puts $channel ".lib $models/$file $section"
    }
    puts $channel ".option seed=1\n.temp 27\n.param vdd=1.2"
    close $channel

    set ::env(SIGNOFF_DIR) [file join $folder run]
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder bandgap.spice]
    set ::env(SIGNOFF_VDD) 1.2
    puts "== rsil share $share"
    puts [exec tclsh [file join $root benches tc.tcl]]
}
