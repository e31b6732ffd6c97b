# line bench, after ngspice: line regulation at each R2 code from the sweeps

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap::measure

namespace eval line_post {
    variable codes {0 511 512 1023}
    variable from 1.08
    variable to 1.32
    # agreement asked of our routine and ngspice's own max - min, relative
    variable agreement 1e-3
}

# A table holds the temperature, VDD, the temperature again and VREF. The
# deck sweeps the temperature inside a VDD sweep, and every temperature block
# ends at the corner's, which the last row holds, so the rows at that
# temperature make the line.
proc line_post::corner_rows {temps supplies values} {
    set corner [lindex $temps end]
    set rows [lsearch -exact -real -all $temps $corner]
    list [lmap row $rows {lindex $supplies $row}] [lmap row $rows {lindex $values $row}]
}

# figures of one run folder, as a list of code and mV/V
proc line_post::figures {folder} {
    variable codes
    variable from
    variable to
    variable agreement
    set names [lmap code $codes {string cat line_vector_ $code}]
    set meas [nemap::measure::printed [nemap::measure::read_text [file join $folder run.log]] $names]
    set result {}
    foreach code $codes {
        set table [nemap::measure::read_table [file join $folder line_$code] -columns 4]
        lassign [corner_rows [nemap::measure::column $table 0] [nemap::measure::column $table 1] \
            [nemap::measure::column $table 3]] supplies values
        set own [nemap::measure::line_reg $supplies $values -from $from -to $to]
        set other [dict get $meas line_vector_$code]
        if {abs($own - $other) > $agreement * max(abs($own), abs($other), 1e-3)} {
            error [format "line: at R2 code %d our routine gives %.6g mV/V and ngspice %.6g mV/V" \
                $code $own $other]
        }
        lappend result $code $own
    }
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "line: SIGNOFF_DIR is not set"
        }
        foreach {code value} [line_post::figures $::env(SIGNOFF_DIR)] {
            puts "line_mv_per_v = $value"
            puts "line_code_${code}_mv_per_v = $value"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
