# Writes the bandgap's HBT self-heating nodesets into the code block named
# thermal of each testbench given
#   tclsh xschem/thermal_nodesets.tcl build/spice/bandgap.spice xschem/tb_line.sch ...

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap::bench

set schematics [lassign $argv source]
set nodesets [nemap::bench::thermal_nodesets [nemap::bench::read_netlist $source]]
if {[llength $nodesets] == 0} {
    puts stderr "thermal_nodesets: the bandgap of $source has no npn13G2"
    exit 1
}
set lines [list "* Written by xschem/thermal_nodesets.tcl from the bandgap's netlist; do not edit." \
    "* Newton from the other nodesets fails at 1.32 V when the deck's temperature is" \
    "* 120 C, because the kit model's temperature limiter gets NaN from the HBTs'" \
    "* self-heating nodes, unless these start at 0 K." \
    {*}$nodesets]
set record "C \{code.sym\} -900 200 0 0 \{name=thermal only_toplevel=false value=\"\n[join $lines \n]\n\"\}"

foreach path $schematics {
    set channel [open $path]
    set records [split [string trimright [read $channel] \n] \n]
    close $channel
    set kept {}
    set skipping 0
    foreach line $records {
        if {[string match "C \{code.sym\} * \{name=thermal *" $line]} {
            set skipping 1
        }
        if {!$skipping} {
            lappend kept $line
        } elseif {[string match "*\"\}" $line]} {
            set skipping 0
        }
    }
    lappend kept $record
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
}
