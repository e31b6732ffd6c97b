# Writes the testbenches' trim-code source: tclsh xschem/trim_code.tcl ?folder?

set folder [file dirname [file normalize [info script]]]
if {$argc > 0} {
    set folder [lindex $argv 0]
}
set header "# Written by xschem/trim_code.tcl; do not edit."

# The bits follow VDD, as the trim register's outputs would, so a supply ramp
# ramps them too. The codes are the global parameters code_r2 and code_r4, so
# alterparam and reset move them.
proc schematic {} {
    global header
    set records {}
    set y -600
    foreach {pin symbol} {VDD iopin VSS iopin T2[9:0] opin T4[9:0] opin} {
        lappend records "C {$symbol.sym} -400 $y 0 0 {name=p[llength $records] lab=$pin}"
        incr y 40
    }
    set x 0
    foreach {trim bus} {r2 T2 r4 T4} {
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            set low [expr {1 << $bit}]
            set high [expr {2 << $bit}]
            set function "V(VDD,VSS)*(floor(code_$trim/$low)-2*floor(code_$trim/$high))"
            lappend records "C {bsource.sym} $x 0 0 0 {name=B${trim}_$bit VAR=V FUNC=\"$function\" m=1}"
            lappend records "N $x -30 $x -60 {}"
            lappend records "C {lab_pin.sym} $x -60 0 1 {name=l[llength $records] lab=$bus\[$bit\]}"
            lappend records "N $x 30 $x 60 {}"
            lappend records "C {lab_pin.sym} $x 60 0 1 {name=l[llength $records] lab=VSS}"
            incr x 120
        }
    }
    lappend records "T {Trim code of the testbenches: bit i of code_r2 and code_r4 at V(VDD) or 0.} 0 -200 0 0 0.3 0.3 {}"
    join [list $header "v {xschem version=3.4.7 file_version=1.2}" \
        "G {}" "K {}" "V {}" "S {}" "E {}" {*}$records] \n
}

proc symbol {} {
    global header
    join [list $header "v {xschem version=3.4.7 file_version=1.2}" "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=Xcode\"\n}" \
        "V {}" "S {}" "E {}" \
        "L 4 -60 -40 60 -40 {}" "L 4 60 -40 60 40 {}" "L 4 60 40 -60 40 {}" "L 4 -60 40 -60 -40 {}" \
        "L 4 0 -60 0 -40 {}" "L 4 0 40 0 60 {}" \
        "L 7 60 -20 80 -20 {bus=true}" "L 7 60 20 80 20 {bus=true}" \
        "B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}" \
        "B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}" \
        "B 5 77.5 -22.5 82.5 -17.5 {name=T2\[9:0\] dir=out}" \
        "B 5 77.5 17.5 82.5 22.5 {name=T4\[9:0\] dir=out}" \
        "T {VDD} -10 -37.5 0 0 0.2 0.2 {}" "T {VSS} -10 22.5 0 0 0.2 0.2 {}" \
        "T {T2\[9:0\]} 55 -27.5 0 1 0.2 0.2 {}" "T {T4\[9:0\]} 55 12.5 0 1 0.2 0.2 {}" \
        "T {@symname} -55 -55 0 0 0.2 0.2 {}" "T {@name} 65 -55 0 0 0.2 0.2 {}"] \n
}

foreach {suffix text} [list sch [schematic] sym [symbol]] {
    set fh [open [file join $folder trim_code.$suffix] w]
    puts $fh $text
    close $fh
}
