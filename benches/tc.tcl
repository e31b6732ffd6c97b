# tc bench: trim search on the bandgap, then its box TC on a 5 C grid (a signoff command bench)

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require nemap::trim
package require nemap::bench

namespace eval tcbench {
    # trimmed resistors as {value with every segment shorted, LSB}, from the schematic
    variable r2 {668.1e3 182.3}
    variable r4 {390.9e3 195.5}
}

proc tcbench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "tc: $name is not set"
    }
    return $::env($name)
}

# the kit's osdi lines with the paths filled in, one thread
proc tcbench::spiceinit {pdkRoot} {
    set path [file join $pdkRoot ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {[catch {open $path} channel]} {
        error "tc: the kit's .spiceinit is missing ($path)"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*osdi\s+'?([^']+)'?\s*$} $line -> file]} {
            set file [string map [list {$PDK_ROOT} $pdkRoot {$PDK} ihp-sg13g2] $file]
            if {![file readable $file]} {
                error "tc: osdi model $file is missing"
            }
            lappend lines "osdi $file"
        }
    }
    close $channel
    if {[llength $lines] == 0} {
        error "tc: no osdi line in $path"
    }
    lappend lines "set num_threads=1"
    join $lines \n
}

# top-level nodes and the drivers' gates
proc tcbench::nodesets {vdd} {
    set pairs {}
    foreach {node value} {a 0.665 b 0.665 bq 0.623 c 0.697 nb 0.27 nbh 0.2 nbc 0.44 sg 0.28 st 0.026 tail 0.46 vh 0.843} {
        lappend pairs "v(xdut.$node)=$value"
    }
    lappend pairs "v(vref)=0.6"
    foreach {node drop} {m1 0.17 m2 0.17 m3a 0.17 m3b 0.17 m4a 0.17 m4b 0.17 m5 0.185 m9 0.185
            pg 0.44 pgf 0.44 sc 0.36 vcg 0.56 x1 0.38 x2 0.38 stb 0} {
        lappend pairs "v(xdut.$node)=[format %.3f [expr {$vdd - $drop}]]"
    }
    foreach {driver name} {d2 trim_r2 d4 trim_r4} {
        for {set bit 0} {$bit < 10} {incr bit} {
            set value "(floor($name/[expr {1 << $bit}])-2*floor($name/[expr {2 << $bit}]))"
            lappend pairs "v(xdut.${driver}g\[$bit\])={0.843*$value}" "v(xdut.${driver}gb\[$bit\])={0.843*(1-$value)}"
        }
    }
    set lines {}
    for {set first 0} {$first < [llength $pairs]} {incr first 4} {
        lappend lines ".nodeset [join [lrange $pairs $first [expr {$first + 3}]]]"
    }
    return $lines
}

# The deck decodes the codes from trim_r2 and trim_r4, so alterparam and reset set them.
# The core has a dead state and a second state with the mirror fully on, and the first
# point of a sweep starts from scratch, so the nodesets put it next to the working state.
proc tcbench::deck {header netlist thermal vdd} {
    set bits {}
    set pins {}
    foreach name {r2 r4} {
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            set low [expr {1 << $bit}]
            set high [expr {2 << $bit}]
            lappend bits "Vtrim_${name}_$bit trim_${name}_$bit 0\
                {vdd*(floor(trim_$name/$low)-2*floor(trim_$name/$high))}"
            lappend pins trim_${name}_$bit
        }
    }
    return [join [list \
        "tc bench: trim search and box TC of the bandgap" \
        ".include $header" \
        ".include $netlist" \
        ".include $thermal" \
        ".option reltol=1e-5" \
        ".param trim_r2=512 trim_r4=512" \
        "Vdd vdd 0 {vdd}" \
        {*}$bits \
        "Xdut vdd 0 vref $pins bandgap" \
        "Cload vref 0 10p" \
        {*}[nodesets $vdd] \
        ".end"] \n]\n
}

proc tcbench::run {} {
    variable r2
    variable r4
    set folder [env SIGNOFF_DIR]
    set header [file normalize [env SIGNOFF_HEADER]]
    set netlist [file normalize [env SIGNOFF_NETLIST]]
    set vdd [env SIGNOFF_VDD]
    set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "tc: $path is missing"
        }
    }

    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [spiceinit $pdkRoot]
    close $channel
    set thermal [file join $folder thermal_nodesets.spice]
    set channel [open $thermal w]
    puts $channel [join [nemap::bench::thermal_nodesets [nemap::bench::read_netlist $netlist]] \n]
    close $channel
    set deck [file join $folder tc.sp]
    set channel [open $deck w]
    puts -nonewline $channel [deck $header $netlist $thermal $vdd]
    close $channel

    set result [nemap::trim::search -deck $deck -folder $folder -r2 $r2 -r4 $r4 {*}$::argv]
    write_trimmed $folder $result
    puts [nemap::trim::report $result]
}

# The search keeps the first sweep of each pair of codes, so the mid codes'
# repeat at the end is never the one whose TC is printed.
proc tcbench::chosen_sweep {result} {
    lassign [dict get $result codes] chosen2 chosen4
    foreach entry [dict get $result log] {
        lassign $entry count code2 code4
        if {$code2 == $chosen2 && $code4 == $chosen4} {
            return $count
        }
    }
    error "tc: no sweep at the chosen codes $chosen2, $chosen4"
}

# Vref(T) at the chosen codes as trimmed.txt, checked against the printed TC
proc tcbench::write_trimmed {folder result} {
    set count [chosen_sweep $result]
    set table [nemap::measure::read_table [file join $folder sweep_$count.txt] -columns 2]
    set temps [nemap::measure::column $table 0]
    set values [nemap::measure::column $table 1]
    set tc [nemap::measure::box_tc $temps $values]
    if {abs($tc - [dict get $result tc_ppm]) > 1e-9 * abs($tc) + 1e-12} {
        error "tc: sweep_$count.txt gives $tc ppm/C, the search [dict get $result tc_ppm]"
    }

    set lines [list "temp vref"]
    foreach temp $temps value $values {
        lappend lines "$temp $value"
    }
    set channel [open [file join $folder trimmed.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch tcbench::run message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
