# Loop and offset benches: margins, gain, offset statistics, netlist edits, tables

source [file join [file dirname [file normalize [info script]]] harness.tcl]
package require nemap::bench
source [file join $harness::root benches loop.tcl]
source [file join $harness::root benches offset.tcl]

set root $harness::root
set folder [harness::folder loop]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# hand calculation

# |T| and phase of T0 / prod (1 + jf/fi), in dB and degrees
proc poles_db {gain poles f} {
    set db [expr {20 * log10($gain)}]
    foreach pole $poles {
        set db [expr {$db - 10 * log10(1 + ($f / $pole) ** 2)}]
    }
    return $db
}

proc poles_phase {poles f} {
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($f / $pole) * 180 / acos(-1)}]
    }
    return $phase
}

# bisection in log f between 1 Hz and 1 GHz; value must fall through level
proc solve {command level} {
    set low 0.0
    set high 9.0
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$command [expr {10 ** $middle}]] > $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {10 ** $low}
}

proc hand {gain poles} {
    set ugf [solve [list poles_db $gain $poles] 0]
    set pm [expr {180 + [poles_phase $poles $ugf]}]
    set f180 [solve [list poles_phase $poles] -180]
    set gm [expr {-[poles_db $gain $poles $f180]}]
    dict create dc_db [poles_db $gain $poles 1] ugf $ugf pm $pm gm $gm f180 $f180
}

# a table of T on the bench's own grid, 20 points a decade from 1 Hz to 100 MHz
proc poles_table {gain poles} {
    set freqs {}
    set re {}
    set im {}
    for {set i 0} {$i <= 160} {incr i} {
        set f [expr {10 ** ($i / 20.0)}]
        set magnitude [expr {10 ** ([poles_db $gain $poles $f] / 20)}]
        set phase [expr {[poles_phase $poles $f] * acos(-1) / 180}]
        lappend freqs $f
        lappend re [expr {$magnitude * cos($phase)}]
        lappend im [expr {$magnitude * sin($phase)}]
    }
    list $freqs $re $im
}

# a table from points of f, dB and degrees
proc points_table {points} {
    set freqs {}
    set re {}
    set im {}
    foreach {f db phase} $points {
        set magnitude [expr {10 ** ($db / 20.0)}]
        lappend freqs $f
        lappend re [expr {$magnitude * cos($phase * acos(-1) / 180)}]
        lappend im [expr {$magnitude * sin($phase * acos(-1) / 180)}]
    }
    list $freqs $re $im
}

# phase and margins

test phase_unwraps_past_180 {
    lassign [points_table {1 0 0  2 0 -90  3 0 -170  4 0 -190  5 0 -270  6 0 -400}] freqs re im
    set phases [loop_bench::phases $re $im]
    foreach phase $phases expected {0 -90 -170 -190 -270 -400} {
        expect {[close_to $phase $expected 1e-9]} "phases $phases"
    }
}

test margins_of_three_poles_by_hand {
    set expected [hand 500 {1e3 1e6 1e7}]
    lassign [poles_table 500 {1e3 1e6 1e7}] freqs re im
    set found [loop_bench::margins $freqs $re $im]
    puts "  table: UGF [format %.1f [dict get $found ugf]] Hz, PM [format %.3f [dict get $found pm]] deg,\
        GM [format %.3f [dict get $found gm]] dB; by hand [format %.1f [dict get $expected ugf]] Hz,\
        [format %.3f [dict get $expected pm]] deg, [format %.3f [dict get $expected gm]] dB"
    expect {[close_to [dict get $found dc_db] [dict get $expected dc_db] 1e-9]} "DC [dict get $found dc_db] dB"
    expect {abs([dict get $found ugf] / [dict get $expected ugf] - 1) < 0.005} "UGF [dict get $found ugf] Hz"
    expect {[close_to [dict get $found pm] [dict get $expected pm] 0.3]} "PM [dict get $found pm] deg"
    expect {[close_to [dict get $found gm] [dict get $expected gm] 0.1]} "GM [dict get $found gm] dB"
    expect {[dict get $found crossings] == 1} "[dict get $found crossings] crossings"
}

test two_poles_have_no_gain_margin {
    lassign [poles_table 500 {1e3 1e6}] freqs re im
    set found [loop_bench::margins $freqs $re $im]
    expect {[dict get $found gm] eq ""} "gain margin [dict get $found gm] without a -180 deg crossing"
    set expected [hand 500 {1e3 1e6}]
    expect {[close_to [dict get $found pm] [dict get $expected pm] 0.3]} "PM [dict get $found pm] deg"
}

# The second pole is placed so that the hand PM is 0.1 deg on either side
# of the limit; the bench must agree on which side each lies.
test phase_margin_either_side_of_45 {
    foreach target {44.9 45.1} judged {1 0} {
        set low 1e4
        set high 1e7
        for {set i 0} {$i < 100} {incr i} {
            set pole [expr {sqrt($low * $high)}]
            if {[dict get [hand 1000 [list 1e3 $pole]] pm] > $target} {
                set high $pole
            } else {
                set low $pole
            }
        }
        set expected [dict get [hand 1000 [list 1e3 $pole]] pm]
        lassign [poles_table 1000 [list 1e3 $pole]] freqs re im
        set pm [dict get [loop_bench::margins $freqs $re $im] pm]
        expect {[close_to $pm $expected 0.05]} "PM $pm deg, by hand $expected deg"
        set missed [loop_bench::misses 80 $pm 0]
        expect {[llength $missed] == $judged} "PM $pm deg judged '$missed'"
    }
}

test limits_just_past {
    expect {[loop_bench::misses 70 45 9.99] eq ""} "70 dB, 45 deg and 9.99 uV meet the limits"
    expect {[loop_bench::misses 70 45 -9.99] eq ""} "-9.99 uV meets the limit"
    expect {[loop_bench::misses 69.99 45 0] eq [list "gain < 70 dB"]} [loop_bench::misses 69.99 45 0]
    expect {[loop_bench::misses 70 44.99 0] eq [list "PM < 45 deg"]} [loop_bench::misses 70 44.99 0]
    foreach line {10 -10 10.01} {
        set missed [loop_bench::misses 70 45 $line]
        expect {[llength $missed] == 1 && [string match "supply moves*" [lindex $missed 0]]} "$line uV: $missed"
    }
    expect {[llength [loop_bench::misses 69.99 44.99 12]] == 3} [loop_bench::misses 69.99 44.99 12]
}

# two downward 0 dB crossings, at -100 and -150 deg, in either order
test least_phase_margin_of_two_crossings {
    foreach {first second} {-100 -150 -150 -100} {
        lassign [points_table [list 1 20 0  10 10 $first  100 -10 $first \
            1000 10 $second  10000 -10 $second  100000 -20 $second]] freqs re im
        set found [loop_bench::margins $freqs $re $im]
        expect {[close_to [dict get $found pm] 30 1e-9]} "PM [dict get $found pm] deg"
        set where [expr {$second == -150 ? 3162.27766 : 31.6227766}]
        expect {abs([dict get $found ugf] / $where - 1) < 1e-6} "UGF [dict get $found ugf] Hz, expected $where"
        expect {[dict get $found crossings] == 2} "[dict get $found crossings] crossings"
    }
}

# the phase passes -180 deg at -6 and at -12 dB, in either order
test least_gain_margin_of_two_crossings {
    foreach {first second} {-6 -12 -12 -6} {
        lassign [points_table [list 1 20 0  10 10 -90  100 -1 -90 \
            1000 $first -170  1001 $first -190  2000 $first -170 \
            3000 $second -170  3001 $second -190  10000 -30 -200]] freqs re im
        set found [loop_bench::margins $freqs $re $im]
        expect {[close_to [dict get $found gm] 6 1e-9]} "GM [dict get $found gm] dB"
    }
}

test margins_refuse_what_they_cannot_judge {
    lassign [points_table {1 40 180  10 20 90  100 -10 0}] freqs re im
    expect_error {loop_bench::margins $freqs $re $im} "positive"
    lassign [points_table {1 40 -30  10 20 -90  100 -10 -100}] freqs re im
    expect_error {loop_bench::margins $freqs $re $im} "dominant pole"
    lassign [points_table {1 -1 0  10 -20 -90  100 -40 -100}] freqs re im
    expect_error {loop_bench::margins $freqs $re $im} "never crosses"
    lassign [points_table {1 40 0  10 20 -90  100 1 -100}] freqs re im
    expect_error {loop_bench::margins $freqs $re $im} "end of the sweep"
    expect_error {loop_bench::margins {1 10 100} {1 2 abc} {0 0 0}} "not a number"
    expect_error {loop_bench::margins {1 10 100} {1 2 NaN} {0 0 0}} "not a number"
    expect_error {loop_bench::margins {1 10} {100 0.1} {0}} "imaginary"
    expect_error {loop_bench::margins {1 1 100} {100 10 0.1} {0 0 0}} "does not rise"
    expect_error {loop_bench::margins {1} {100} {0}} "1 points"
    expect_error {loop_bench::margins {1 10 100} {100 0 0.1} {0 0 0}} "is 0"
}

test amplifier_gain_at_the_first_point {
    expect {[close_to [loop_bench::amp_gain {1 10} {1000 900} {0 -100}] 60 1e-9]} "60 dB"
    expect_error {loop_bench::amp_gain {1 10} {1000 900} {500 0}} "not its DC gain"
    expect_error {loop_bench::amp_gain {1 10} {-1000 -900} {0 0}} "not its DC gain"
    expect_error {loop_bench::amp_gain {1 10} {0 900} {0 0}} "is 0"
    expect_error {loop_bench::amp_gain {1 10} {x 900} {0 0}} "not a number"
}

# tables and printed figures

proc loop_text {rows {header "frequency loop_re loop_im amp_re amp_im"}} {
    set lines [list " $header"]
    for {set i 0} {$i < $rows} {incr i} {
        lappend lines [format " %.6e %.6e %.6e %.6e %.6e" [expr {10 ** ($i / 20.0 - 2)}] 100.0 -1.0 1000.0 0.0]
    }
    return "[join $lines \n]\n"
}

test loop_table_read {
    set table [loop_bench::read_loop [write_file good.txt [loop_text 201]]]
    expect {[llength [nemap::measure::column $table 1]] == 201} "201 rows"
}

test loop_table_refused {
    expect_error {loop_bench::read_loop [file join $folder none.txt]} "missing"
    expect_error {loop_bench::read_loop [write_file short.txt [loop_text 200]]} "fewer than 201"
    expect_error {loop_bench::read_loop [write_file long.txt [loop_text 202]]} "the sweep has 201"
    expect_error {loop_bench::read_loop [write_file names.txt [loop_text 201 "frequency t_re t_im amp_re amp_im"]]} "columns"
    set text [loop_text 201]
    set garbled [string map {"1.000000e+02 -1.000000e+00 1.000000e+03" "1.000000e+02 -1.0.0e+00 1.000000e+03"} $text]
    expect_error {loop_bench::read_loop [write_file garbled.txt $garbled]} "not a number"
    set lines [split $text \n]
    lset lines 50 [join [lrange [lindex $lines 50] 0 3]]
    expect_error {loop_bench::read_loop [write_file ragged.txt [join $lines \n]]} "values"
}

test printed_figures {
    set output "No. of Data Rows : 1\nop_vref = 6.996560e-01\nop_pg = 4.98e-01\n"
    set found [nemap::bench::figures $output {op_vref op_pg}]
    expect {[dict get $found op_vref] == 0.699656} [dict get $found op_vref]
    expect_error {nemap::bench::figures $output {op_vref op_offset_mv}} "printed no op_offset_mv"
    expect_error {nemap::bench::figures "$output\nop_pg = 5e-01\n" {op_pg}} "2 times"
    expect_error {nemap::bench::figures "op_pg = nan\n" {op_pg}} "not a number"
}

# a - b from the corner's supply up and down, as the line deck writes it
proc line_text {rows {header "v-sweep v(vdd) v(xdut.a) v(xdut.b)"}} {
    set lines [list " $header"]
    foreach row $rows {
        lappend lines " [join [lmap value [linsert $row 0 [lindex $row 0]] {format %.9e $value}]]"
    }
    return "[join $lines \n]\n"
}

set line_up {{1.2 0.4 0.399994} {1.26 0.4 0.399996} {1.32 0.4 0.399998}}
set line_down {{1.2 0.4 0.399994} {1.14 0.4 0.399992} {1.08 0.4 0.399990}}

test line_figure_read {
    set up [write_file up.txt [line_text $line_up]]
    set down [write_file down.txt [line_text $line_down]]
    set uv [loop_bench::read_line $up $down]
    expect {abs($uv + 8) < 1e-3} "a - b moves $uv uV, expected -8"
    expect_error {loop_bench::read_line $down $up} "0 points at 1.08 V"

    # the corner at the upper end: its sweep up is one point, and the sweep
    # down passes through every supply
    set up [write_file up.txt [line_text {{1.32 0.4 0.399998}}]]
    set down [write_file down.txt [line_text [lreverse [concat $line_down [lrange $line_up 1 end]]]]]
    set uv [loop_bench::read_line $up $down]
    expect {abs($uv + 8) < 1e-3} "corner at 1.32 V: $uv uV"
}

test line_figure_refused {
    set up [write_file up.txt [line_text $line_up]]
    set down [write_file down.txt [line_text $line_down]]
    expect_error {loop_bench::read_line $up [file join $folder none.txt]} "missing"
    expect_error {loop_bench::read_line $up $up} "0 points at 1.08 V"
    expect_error {loop_bench::read_line $down $down} "0 points at 1.32 V"
    expect_error {loop_bench::read_line [write_file twice.txt [line_text [concat $line_up [lrange $line_up end end]]]] $down} "2 points at 1.32 V"
    expect_error {loop_bench::read_line $up [write_file other.txt [line_text $line_down "v-sweep v(vdd) v(xdut.b) v(xdut.a)"]]} "columns"
    set garbled [string map {"3.999900000e-01" "3.9.99e-01"} [line_text $line_down]]
    expect_error {loop_bench::read_line $up [write_file garbled.txt $garbled]} "not a number"
}

# The line deck on a stand-in bandgap whose a - b is 20 uV/V times VDD and
# doubles from 27 to 120 C: by hand 20e-6 * 0.24 * 1.93 = 9.264 uV at 120 C,
# and 4.8 uV if the deck ran at 27 C.
test line_deck_against_hand {
    set ports "VDD VSS VREF [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {format TRIM_R2\[%d\] $bit}]]\
        [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {format TRIM_R4\[%d\] $bit}]]"
    set body [join [list \
        "Ra a VSS 1k" "Ba a VSS V=0.5+20e-6*V(VDD)*(1+0.01*(temper-27))" \
        "Rb b VSS 1k" "Bb b VSS V=0.5" "Rref VREF VSS 1k"] \n]
    set stand [file join $folder stand]
    file delete -force $stand
    file mkdir $stand
    write_file stand/netlist.sp ".subckt bandgap $ports\n$body\n.ends\n"
    write_file stand/dut.sp ".subckt bandgap $ports pg pgo\n$body\nRpg pg VSS 1k\nRpgo pgo VSS 1k\n.ends\n"
    nemap::spiceinit $stand
    set opts [dict merge $loop_bench::defaults [list netlist [file join $stand netlist.sp]]]
    write_file stand/line.sp [loop_bench::line_deck tt 120 $opts {xdut.a 0.5 xdut.b 0.5}]
    set here [pwd]
    cd $stand
    set failed [catch {exec ngspice -b line.sp 2>@1} output]
    cd $here
    expect {!$failed} "ngspice: [string range $output end-300 end]"
    set uv [loop_bench::read_line [file join $stand line_up.txt] [file join $stand line_down.txt]]
    expect {abs($uv - 9.264) < 0.01} "a - b moves $uv uV, by hand 9.264 uV"
}

test ngspice_complaints {
    set good "Warning: singular matrix:  check node xdut.bh\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    expect {[nemap::bench::complaint $good loop.sp] eq ""} "warnings taken for a failure"
    expect {[string match "*operating point could not*" [nemap::bench::complaint "$good\nError: The operating point could not be simulated successfully.\n" loop.sp]]} "missed error"
    expect {[nemap::bench::complaint "doAnalyses: TRAN:  Timestep too small\n" loop.sp] ne ""} "missed timestep"
    expect {[nemap::bench::complaint "Note: Transient op started\nError: Transient op failed, timestep too small\n" loop.sp] ne ""} "missed a failed transient op"
}

# netlist edits

set netlist {* test netlist
.subckt bandgap VDD VSS VREF TRIM_R4[0] TRIM_R4[1] TRIM_R4[2] TRIM_R4[3] TRIM_R4[4] TRIM_R4[5] TRIM_R4[6] TRIM_R4[7] TRIM_R4[8] TRIM_R4[9] TRIM_R2[9] TRIM_R2[8] TRIM_R2[7] TRIM_R2[6] TRIM_R2[5] TRIM_R2[4] TRIM_R2[3] TRIM_R2[2] TRIM_R2[1] TRIM_R2[0]
XMP1 a pg VDD VDD sg13_lv_pmos w=5u l=20u ng=1 m=1
XMP8[0] pg x2 VDD VDD sg13_lv_pmos w=24u l=12u ng=1 m=1
XMP8[1] pg x2 VDD VDD sg13_lv_pmos
+ w=24u l=12u ng=1 m=1
XMN7 s7 nb VSS VSS sg13_lv_nmos w=4u l=10u ng=1 m=1
XMN8 pg vh s7 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XCc x2 pg cap_cmim w=25.820u l=25.820u m=1
XCd VDD pg cap_cmim w=25.820u l=25.820u m=1
XMS6 pg st VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
.ends
}

proc device {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

test loop_opened_at_the_amplifier_output {
    set path [write_file netlist.sp $netlist]
    set lines [loop_bench::open_loop [nemap::bench::read_netlist $path]]
    expect {[lrange [nemap::bench::ports $lines] end-1 end] eq {pg pgo}} [nemap::bench::ports $lines]
    foreach name {XMP8[0] XMP8[1] XMN8} {
        expect {[lindex [device $lines $name] 1] eq "pgo"} [device $lines $name]
    }
    expect {[lindex [device $lines XMN7] 1] eq "s7"} [device $lines XMN7]
    expect {[lrange [device $lines XMP8\[1\]] end-3 end] eq {w=24u l=12u ng=1 m=1}} "continuation line lost"
    expect {[lrange [device $lines XCc] 1 2] eq {x2 pgo}} [device $lines XCc]
    foreach name {XMP1 XCd XMS6} terminal {2 2 1} {
        expect {[lindex [device $lines $name] $terminal] eq "pg"} [device $lines $name]
    }
}

test compensation_in_the_copy {
    set lines [nemap::bench::read_netlist [write_file netlist.sp $netlist]]
    set opened [loop_bench::open_loop $lines -cc 90 -rz 300 -cd 0]
    expect {[device $opened XCc] eq "XCc x2 ccz cap_cmim w=90u l=90u m=1"} [device $opened XCc]
    expect {[device $opened XRz] eq "XRz ccz pgo VSS rppd w=0.5u l=300u"} [device $opened XRz]
    expect {[device $opened XCd] eq ""} [device $opened XCd]
    set opened [loop_bench::open_loop $lines -cd 40]
    expect {[device $opened XCd] eq "XCd VDD pg cap_cmim w=40u l=40u m=1"} [device $opened XCd]
    expect_error {loop_bench::open_loop $lines -cc 0} "only allowed for XCd"
    expect_error {loop_bench::open_loop $lines -rz -5} "not a size"
    expect_error {loop_bench::open_loop $lines -cc big} "not a size"
    expect_error {loop_bench::open_loop $lines -xcc 90} "unknown option"
}

test self_heating_off_in_the_copy {
    set lines [list "XQ1\[0\] a a VSS VSS npn13G2 Nx=1" "XMP1 a pg VDD VDD sg13_lv_pmos w=5u l=20u" \
        "XQL\[3\] a a a VSS npn13G2 Nx=10"]
    set copy [nemap::bench::no_self_heating $lines]
    expect {[lindex $copy 0] eq "XQ1\[0\] a a VSS VSS npn13G2 Nx=1 selft=0"} [lindex $copy 0]
    expect {[lindex $copy 1] eq [lindex $lines 1]} [lindex $copy 1]
    expect {[lindex $copy 2] eq "XQL\[3\] a a a VSS npn13G2 Nx=10 selft=0"} [lindex $copy 2]
    expect_error {nemap::bench::no_self_heating [lrange $lines 1 1]} "no npn13G2"
    expect_error {nemap::bench::no_self_heating [list "XQ1 a a VSS VSS npn13G2 selft=1"]} "already sets"
}

# the schematic's own series resistor from ccz to pg
test miller_branch_through_the_series_resistor {
    set lines [nemap::bench::read_netlist [write_file netlist.sp $netlist]]
    set drawn [lmap line $lines {string map {"XCc x2 pg" "XCc x2 ccz"} $line}]
    set drawn [linsert $drawn [lsearch $drawn .ends] "XRz ccz pg VSS rppd w=0.5u l=300u m=1 b=0"]
    set opened [loop_bench::open_loop $drawn]
    expect {[device $opened XRz] eq "XRz ccz pgo VSS rppd w=0.5u l=300u m=1 b=0"} [device $opened XRz]
    expect {[lrange [device $opened XCc] 1 2] eq {x2 ccz}} [device $opened XCc]
    set opened [loop_bench::open_loop $drawn -rz 150 -cc 50]
    expect {[device $opened XRz] eq "XRz ccz pgo VSS rppd w=0.5u l=150u m=1 b=0"} [device $opened XRz]
    expect {[device $opened XCc] eq "XCc x2 ccz cap_cmim w=50u l=50u m=1"} [device $opened XCc]
    set both [linsert $lines [lsearch $lines .ends] "XRz ccz pg VSS rppd w=0.5u l=300u m=1 b=0"]
    expect_error {loop_bench::open_loop $both} "both reach pg"
    set away [lmap line $drawn {string map {"XRz ccz pg" "XRz ccz vref"} $line}]
    expect_error {loop_bench::open_loop $away} "XRz does not reach pg"
    expect_error {loop_bench::open_loop [lsearch -all -inline -not $drawn XRz*]} "no XRz"
}

test netlists_that_cannot_be_opened {
    set lines [nemap::bench::read_netlist [write_file netlist.sp $netlist]]
    expect_error {loop_bench::open_loop [lmap line $lines {string map {"XMN8 pg" "XMN8 out"} $line}]} "not pg"
    expect_error {loop_bench::open_loop [lsearch -all -inline -not $lines XCc*]} "found 2, 1, 0 and 0"
    expect_error {loop_bench::open_loop [lsearch -all -inline -not $lines .ends]} "no .ends"
    expect_error {loop_bench::open_loop [lmap line $lines {string map {".subckt bandgap" ".subckt core"} $line}]} "no subcircuit bandgap"
    expect_error {nemap::bench::read_netlist [file join $folder none.sp]} "missing"
}

test instance_by_port_name {
    set lines [nemap::bench::read_netlist [write_file netlist.sp $netlist]]
    set ports [nemap::bench::ports [loop_bench::open_loop $lines]]
    set nets [lrange [nemap::bench::instance $ports {10 0000 0000} {00 0000 0001}] 1 end-1]
    expect {[lrange $nets 0 2] eq {vdd 0 vref}} $nets
    # R4 runs from bit 0 and R2 from bit 9 in this netlist
    expect {[lrange $nets 3 12] eq {vdd 0 0 0 0 0 0 0 0 0}} "R4 bits [lrange $nets 3 12]"
    expect {[lrange $nets 13 22] eq {vdd 0 0 0 0 0 0 0 0 0}} "R2 bits [lrange $nets 13 22]"
    expect {[lrange $nets end-1 end] eq {pg pgo}} $nets
    expect_error {nemap::bench::instance [linsert $ports 3 EN] 512 512} "no net for port EN"
    expect_error {nemap::bench::instance [lreplace $ports 3 3] 512 512} "19 trim ports"
    expect_error {nemap::bench::instance $ports 1024 512} "neither"
}

test kit_must_be_ihp_sg13g2 {
    set saved [array get env PDK]
    set env(PDK) nokit
    set failed [catch {nemap::kit_paths} message]
    unset env(PDK)
    array set env $saved
    expect {$failed && [string match *ihp-sg13g2* $message]} "PDK nokit gave '$message'"
}

# a start table of the chosen nodes, each at 0.5 V but a at 0.55 and pg at
# 0.66, with a node that is not chosen and a branch current
proc start_table {temps} {
    set nodes [dict keys [nemap::bench::nodeset_values 1.2 pg]]
    set lines [list " temp-sweep [join $nodes] xdut.other temp-sweep vdd#branch"]
    foreach temp $temps {
        set values [lmap node $nodes {expr {$node eq "xdut.a" ? 0.55 : $node eq "pg" ? 0.66 : 0.5}}]
        lappend lines " $temp [join $values] 0.9 $temp -1e-05"
    }
    return "[join $lines \n]\n"
}

test kit_files_must_be_there {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $folder no_kit]
    file mkdir $env(PDK_ROOT)
    set failed [catch {nemap::kit_paths} message]
    set env(PDK_ROOT) $saved
    expect {$failed && [string match "*is missing*" $message]} "an empty kit folder gave '$message'"
}

# the library's .spiceinit writer, which the loop bench uses
test spiceinit_lists_the_kit_models {
    set path [file join $folder spiceinit]
    nemap::spiceinit $path
    nemap::spiceinit [file join $path seeded] "set rndseed=1"
    set fh [open [file join $path .spiceinit]]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    expect {[lindex $lines 0] eq "set num_threads=1" && [llength $lines] == 5} $lines
    foreach line [lrange $lines 1 end] name {psp103 psp103_nqs r3_cmc mosvar} {
        expect {[regexp "^osdi /\\S+/$name\\.osdi\$" $line] && [file readable [lindex $line 1]]} $line
    }
    set fh [open [file join $path seeded .spiceinit]]
    set seeded [split [string trim [read $fh]] \n]
    close $fh
    expect {[lrange $seeded 0 4] eq $lines && [lindex $seeded 5] eq "set rndseed=1"} $seeded
}

# a kit tree with every file that kit_paths checks but no OSDI models
test spiceinit_needs_the_osdi_models {
    set kit [file join $folder osdi_kit ihp-sg13g2]
    foreach file {libs.tech/magic/ihp-sg13g2.magicrc libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
            libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/ngspice/models/cornerMOShv.lib
            libs.tech/ngspice/models/cornerRES.lib libs.tech/ngspice/models/cornerCAP.lib
            libs.tech/ngspice/models/cornerHBT.lib} {
        file mkdir [file dirname [file join $kit $file]]
        close [open [file join $kit $file] w]
    }
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file dirname $kit]
    set failed [catch {nemap::spiceinit [file join $folder osdi_run]} message]
    set env(PDK_ROOT) $saved
    expect {$failed && [string match "*psp103.osdi is missing*" $message]} "no OSDI models gave '$message'"
    expect {![file exists [file join $folder osdi_run .spiceinit]]} "a .spiceinit was written"
}

test start_sweep_must_reach_the_temperature {
    set opts [dict merge $loop_bench::defaults [list netlist [write_file netlist.sp $netlist]]]
    set deck [loop_bench::start_deck tt 120 $opts]
    expect {[string match "*dc temp 27 120 4.89473684210526*" $deck]} "19 steps to 120 C"
    expect {[string match "*dc temp 27 27 1\n*" [loop_bench::start_deck tt 27 $opts]]} "one point at 27 C"
    expect {[string match "*wrdata start.txt all*" $deck]} "every node written"
    set job [dict create corner tt temp 120 folder [file join $folder job]]
    write_file job/start.txt [start_table {110 115}]
    expect_error {loop_bench::prepare_loop $opts $job} "ends at 115"
    write_file job/start.txt [start_table {115 120}]
    loop_bench::prepare_loop $opts $job
    set fh [open [file join $folder job loop.sp] r]
    set text [read $fh]
    close $fh
    expect {[string match "*.nodeset v(xdut.a)=0.55 v(xdut.b)=0.5 *" $text]} "nodesets from the last point"
    expect {[regexp {v\(pg\)=0\.66\M} $text]} "pg from the last point"
    expect {[string match "* v(xdut.other)=0.9*" $text]} "every node of the last point set"
    expect {![string match "*branch*" $text]} "a branch set"
    expect {[string match "*.control\noptran 0 0 0 1u 1m 0\n*" $text]} "no transient operating point at 120 C"
    write_file job/start.txt [start_table {27}]
    loop_bench::prepare_loop $opts [dict replace $job temp 27]
    set fh [open [file join $folder job loop.sp] r]
    set text [read $fh]
    close $fh
    expect {![string match "*optran*" $text]} "a transient operating point at 27 C"
    write_file job/start.txt [string map {" pg " " pgx "} [start_table {115 120}]]
    expect_error {loop_bench::prepare_loop $opts $job} "no node pg"
    write_file job/start.txt [string map {" 0.66 " " 0.6.6 "} [start_table {115 120}]]
    expect_error {loop_bench::prepare_loop $opts $job} "not a number"
    file delete [file join $folder job start.txt]
    expect_error {loop_bench::prepare_loop $opts $job} "missing"
}

test operating_point_must_agree_with_the_start_sweep {
    file mkdir [file join $folder agree]
    write_file agree/start.txt [start_table {115 120}]
    set path [file join $folder agree start.txt]
    loop_bench::agrees {op_vref 0.5 op_pg 0.66} $path 120
    loop_bench::agrees {op_vref 0.50009 op_pg 0.6609} $path 120
    foreach {vref pg} {0.50011 0.66  0.49989 0.66  0.5 0.6611  0.5 0.6589} {
        expect_error {loop_bench::agrees [list op_vref $vref op_pg $pg] $path 120} "another state"
    }
    expect_error {loop_bench::agrees {op_vref 0.5 op_pg 0.66} $path 27} "ends at 120"
}

test nodesets_six_to_a_line {
    set values {}
    for {set i 0} {$i < 13} {incr i} {
        lappend values n$i 0.$i
    }
    set lines [split [nemap::bench::nodeset_line $values] \n]
    expect {[llength $lines] == 3} "[llength $lines] lines"
    expect {[lindex $lines 2] eq ".nodeset v(n12)=0.12"} [lindex $lines 2]
}

# offset statistics

test offset_mean_and_sigma_by_hand {
    set stats [offset_bench::stats {1 2 3 4}]
    expect {[dict get $stats mean] == 2.5} "mean [dict get $stats mean]"
    expect {[close_to [dict get $stats sigma] [expr {sqrt(5.0 / 3)}] 1e-12]} "sigma [dict get $stats sigma]"
}

test offset_worst_in_both_orders {
    foreach values {{0.1 -0.5 0.3} {0.3 -0.5 0.1} {-0.1 0.5 -0.3} {-0.3 0.5 -0.1}} {
        set stats [offset_bench::stats $values]
        expect {abs([dict get $stats worst]) == 0.5} "worst [dict get $stats worst] of $values"
        expect {[lindex $values [dict get $stats worst_index]] == [dict get $stats worst]} "index"
    }
}

test offset_sigma_just_past_limit {
    expect {[offset_bench::judge 0.3]} "0.3 mV meets the limit"
    expect {![offset_bench::judge 0.3001]} "0.3001 mV passed"
    # two samples of +-a have sigma a sqrt(2)
    set a [expr {0.30001 / sqrt(2)}]
    expect {![offset_bench::judge [dict get [offset_bench::stats [list $a -$a]] sigma]]} "sigma just above 0.3"
    set a [expr {0.29999 / sqrt(2)}]
    expect {[offset_bench::judge [dict get [offset_bench::stats [list $a -$a]] sigma]]} "sigma just below 0.3"
}

test offset_refuses_bad_samples {
    expect_error {offset_bench::stats {0.1}} "at least 2"
    expect_error {offset_bench::stats {}} "at least 2"
    expect_error {offset_bench::stats {0.1 abc 0.2}} "not a number"
    expect_error {offset_bench::check_samples {0.1 0.2 0.3} 0.1000001} "not fixed"
    expect_error {offset_bench::check_samples {0.1 0.2 0.2} 0.1} "distinct"
    offset_bench::check_samples {0.1 0.2 0.3} 0.1
}

test offset_deck_draws_mismatch {
    set opts [dict merge $offset_bench::defaults [list netlist [write_file netlist.sp $netlist]]]
    set deck [offset_bench::deck 7 $opts]
    foreach {file section} {cornerMOSlv mos_tt_mismatch cornerMOShv mos_tt_mismatch cornerRES res_typ_mismatch
            cornerCAP cap_typ_mismatch cornerHBT hbt_typ_mismatch} {
        expect {[string match "*$file.lib $section\n*" $deck]} "no $file $section"
    }
    expect {[string match "*seed=7\n*" $deck]} "no seed"
    expect {[string match "*.control\noptran 1 0 0 1u 1m 0\n*" $deck]} "no Newton first, then the transient operating point"
    expect {[regexp {v\(xdut\.pg\)=0\.760\M} $deck]} "pg nodeset"
}

test offset_deck_at_fast_hot {
    set opts [dict merge $offset_bench::defaults [list netlist [write_file netlist.sp $netlist] corner fast_hot]]
    set deck [offset_bench::deck 3 $opts]
    foreach {file section} {cornerMOSlv mos_ff_mismatch cornerRES res_bcs_mismatch cornerHBT hbt_bcs_mismatch} {
        expect {[string match "*$file.lib $section\n*" $deck]} "no $file $section"
    }
    expect {[string match "*\nVdd vdd 0 1.32\n*" $deck]} "no 1.32 V supply"
    expect {[string match "*\n.temp 27\n*" $deck]} "not solved at 27 C first"
    expect {[string match "*\ndc temp 27 120 4.8947*" $deck]} "no sweep to 120 C in 19 steps"
    expect {[regexp {v\(xdut\.pg\)=0\.880\M} $deck]} "pg nodeset at 1.32 V"
}

test offset_sweep_must_reach_the_corner {
    set output "op_offset_mv = 1.0e-01\nop_vref = 5.7e-01\nop_temp = 1.2e+02\n"
    set job [dict create seed 4 temp 120 failure "" output $output]
    expect {abs([dict get [offset_bench::result $job] op_offset_mv] - 0.1) < 1e-12} "offset of a finished sweep"
    dict set job output [string map {"op_temp = 1.2e+02" "op_temp = 1.15e+02"} $output]
    expect_error {offset_bench::result $job} "ends its sweep at 115 C"
    dict set job output "op_offset_mv = 1.0e-01\nop_vref = 5.7e-01\n"
    expect_error {offset_bench::result $job} "printed no op_temp"
    dict set job output $output
    dict set job temp 27
    expect {[dict get [offset_bench::result $job] op_vref] == 0.57} "27 C needs no sweep"
}

# the bench's deck on a loop of ideal elements in ngspice

proc run_case {name sign} {
    global folder root
    set path [file join $folder $name]
    file mkdir $path
    set fh [open [file join $path .spiceinit] w]
    puts $fh "set num_threads=1"
    close $fh
    set fh [open [file join $path case.sp] w]
    puts $fh "three-pole loop, sign $sign"
    puts $fh ".param sign=$sign"
    puts $fh ".include [file join $root tests cases loop_three_pole.sp]"
    puts $fh [loop_bench::control a b {op_pg v(pg)}]
    puts $fh .end
    close $fh
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on the path"
    }
    set here [pwd]
    cd $path
    set failed [catch {exec {*}$ngspice -b case.sp 2>@1} output]
    cd $here
    if {$failed || [nemap::bench::complaint $output case.sp] ne ""} {
        error "ngspice failed on [file join $path case.sp]: [string range $output end-300 end]"
    }
    set table [loop_bench::read_loop [file join $path loop.txt]]
    lmap index {0 1 2 3 4} {nemap::measure::column $table $index}
}

test three_poles_in_ngspice_by_hand {
    lassign [run_case negative 1] freqs loop_re loop_im amp_re amp_im
    set found [loop_bench::margins $freqs $loop_re $loop_im]
    set amp [loop_bench::amp_gain $freqs $amp_re $amp_im]
    set expected [hand 500 {1e3 1e6 1e7}]
    puts [format "  ngspice: DC %.4f dB, UGF %.1f Hz, PM %.3f deg, GM %.3f dB, amplifier %.4f dB" \
        [dict get $found dc_db] [dict get $found ugf] [dict get $found pm] [dict get $found gm] $amp]
    puts [format "  by hand: DC %.4f dB, UGF %.1f Hz, PM %.3f deg, GM %.3f dB, amplifier 60.0000 dB" \
        [dict get $expected dc_db] [dict get $expected ugf] [dict get $expected pm] [dict get $expected gm]]
    expect {[close_to [dict get $found dc_db] [dict get $expected dc_db] 0.01]} "DC [dict get $found dc_db] dB"
    expect {abs([dict get $found ugf] / [dict get $expected ugf] - 1) < 0.005} "UGF [dict get $found ugf] Hz"
    expect {[close_to [dict get $found pm] [dict get $expected pm] 0.3]} "PM [dict get $found pm] deg"
    expect {[close_to [dict get $found gm] [dict get $expected gm] 0.1]} "GM [dict get $found gm] dB"
    expect {[close_to $amp 60 0.01]} "amplifier $amp dB"
}

test positive_feedback_in_ngspice_refused {
    lassign [run_case positive -1] freqs loop_re loop_im
    expect_error {loop_bench::margins $freqs $loop_re $loop_im} "positive"
}


test line_deck_forms {
    set opts [dict merge $loop_bench::defaults [list netlist [write_file netlist.sp $netlist]]]
    set deck [loop_bench::line_deck tt 27 $opts {xdut.a 0.55}]
    expect {[string match "*\ndc vdd 1.2 1.32 0.04\n*\ndc vdd 1.2 1.08 -0.04\n*" $deck]} "sweeps from 1.2 V"
    expect {![string match "*optran*" $deck]} "transient operating point at 27 C"
    expect {[string match "*\n.nodeset v(xdut.a)=0.55\n*" $deck]} "nodesets of the start sweep"
    set deck [loop_bench::line_deck fast_hot 120 $opts {xdut.a 0.38}]
    expect {[string match "*\noptran 0 0 0 1u 1m 0\nalter vdd 1.32\nop\n*\nalter vdd 1.08\nop\n*" $deck]} "operating points at 120 C"
    expect {![string match "*\ndc vdd*" $deck]} "sweep at 120 C"
}

summary
