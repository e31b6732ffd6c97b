# Box TC, line regulation and trim figures against ngspice's own

source [file join [file dirname [file normalize [info script]]] harness.tcl]
package require nemap::measure

set root $harness::root
set deck [file join $root tests cases second_method.sp]
set folder [harness::folder second_method]
set figures {}

# one thread for ngspice
set fh [open [file join $folder .spiceinit] w]
puts $fh "set num_threads=1"
close $fh

# lines "name = number" from print; meas's own lines carry more fields
proc figures_of {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.*)$} [string trimright $line] -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc figure {name} {
    global figures
    if {![dict exists $figures $name]} {
        error "ngspice printed no $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "ngspice printed $name [llength $values] times"
    }
    nemap::measure::number [lindex $values 0] "ngspice figure $name"
}

# a table with the expected columns
proc table {path names rows} {
    set table [nemap::measure::read_table $path -columns 2 -min_rows $rows]
    if {[dict get $table names] ne $names} {
        error "$path has columns '[dict get $table names]', expected '$names'"
    }
    return $table
}

test ngspice_runs {
    set ngspice [auto_execok ngspice]
    expect {$ngspice ne ""} "ngspice is not on the path"
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$ngspice -b $deck 2>@1} output]
    cd $here
    set fh [open [file join $folder second_method.log] w]
    puts $fh $output
    close $fh
    expect {!$failed} "ngspice failed, see [file join $folder second_method.log]"
    expect {![regexp -nocase {\merror\M|\maborted\M} $output]} \
        "ngspice reported an error, see [file join $folder second_method.log]"
    set figures [figures_of $output]
}

# box TC

# The routine takes the mean of the 33 samples and meas AVG integrates the
# curve, so the two ppm/C figures may differ. Both averages lie between the
# curve's min and max, so they differ by less than PP/AVG, 5.4e-4 here; 1e-3
# holds that and still fails a factor of 2 or a sign.
test box_tc_against_meas {
    set table [table [file join $folder vref_temp.txt] {temp-sweep v(vref)} 33]
    set ours [nemap::measure::box_tc [nemap::measure::column $table 0] \
        [nemap::measure::column $table 1]]
    set theirs [expr {1e6 * [figure vref_pp] / [figure vref_avg] / 160.0}]
    puts "  box TC: ours $ours ppm/C, ngspice $theirs ppm/C"
    expect {abs($ours - $theirs) <= 1e-3 * abs($theirs)} \
        "box TC $ours ppm/C, ngspice $theirs ppm/C"
}

# line regulation

# Both work on the same samples; meas keeps seven digits of PP.
test line_reg_against_meas {
    set table [table [file join $folder line_supply.txt] {v-sweep v(line)} 49]
    set ours [nemap::measure::line_reg [nemap::measure::column $table 0] \
        [nemap::measure::column $table 1]]
    set theirs [expr {1e3 * [figure line_pp] / 0.24}]
    puts "  line regulation: ours $ours mV/V, ngspice $theirs mV/V"
    expect {abs($ours - $theirs) <= 1e-5 * abs($theirs)} \
        "line regulation $ours mV/V, ngspice $theirs mV/V"
}

# trim ladder

# codes as patterns, MSB first; 946 is 1203.125 ohm
foreach {code pattern} {
    946  {11 1011 0010}
    1    {00 0000 0001}
    512  {10 0000 0000}
    0    {00 0000 0000}
    1023 {11 1111 1111}
} {
    test trim_ohms_$code {
        set ours [nemap::measure::trim_ohms $pattern 15.625]
        set theirs [figure ladder_$code]
        puts "  trim at $pattern: ours $ours ohm, ngspice $theirs ohm"
        expect {abs($ours - $theirs) < 0.01} \
            "code $pattern: $ours ohm, ngspice ladder $theirs ohm"
    }
}

test trim_ohms_946_is_1203_125 {
    set ours [nemap::measure::trim_ohms 946 15.625]
    expect {$ours == 1203.125} "code 946 gives $ours ohm"
}

summary
