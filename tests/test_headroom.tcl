# Headroom bench: printed lines, tightest device, verdict, netlist devices and one PMOS in ngspice

source [file join [file dirname [file normalize [info script]]] harness.tcl]
package require nemap::bench
source [file join $harness::root benches headroom.tcl]

set root $harness::root
set folder [harness::folder headroom]

set pair {XMP1 sg13_lv_pmos XMN7[0] sg13_hv_nmos}

# printed lines

test lines_give_headroom_in_mv {
    set output "vref_end = 6.0e-01\nheadroom XMP1 0.3 0.2\n  headroom XMN7\[0\] 0.25 0.0755  \nother text\n"
    set found [headroom_bench::parse $output $pair]
    expect {[dict keys $found] eq [list XMP1 XMN7\[0\]]} [dict keys $found]
    expect {abs([dict get $found XMP1] - 100) < 1e-9} [dict get $found XMP1]
    expect {abs([dict get $found XMN7\[0\]] - 174.5) < 1e-9} [dict get $found XMN7\[0\]]
}

test signs_do_not_matter {
    set found [headroom_bench::parse "headroom XMP1 -0.3 -0.2\nheadroom XMN7\[0\] 0.3 -0.2\n" $pair]
    expect {abs([dict get $found XMP1] - 100) < 1e-9} [dict get $found XMP1]
    expect {abs([dict get $found XMN7\[0\]] - 100) < 1e-9} [dict get $found XMN7\[0\]]
}

test missing_line_fails {
    expect_error {headroom_bench::parse "headroom XMP1 0.3 0.2\n" $pair} "no headroom of XMN7"
}

test line_without_figures_fails {
    # ngspice echoes an empty value for a vector it could not make
    expect_error {headroom_bench::parse "headroom XMP1\nheadroom XMN7\[0\] 0.3 0.2\n" $pair} "garbled"
}

test garbled_figure_fails {
    expect_error {headroom_bench::parse "headroom XMP1 0.3 abc\nheadroom XMN7\[0\] 0.3 0.2\n" $pair} "not a number"
    expect_error {headroom_bench::parse "headroom XMP1 0.3 0.2 0.1\nheadroom XMN7\[0\] 0.3 0.2\n" $pair} "garbled"
    expect_error {headroom_bench::parse "headroom XMP1 nan 0.2\nheadroom XMN7\[0\] 0.3 0.2\n" $pair} "not a number"
}

test repeated_or_unknown_device_fails {
    expect_error {headroom_bench::parse "headroom XMP1 0.3 0.2\nheadroom XMP1 0.3 0.2\nheadroom XMN7\[0\] 0.3 0.2\n" $pair} "twice"
    expect_error {headroom_bench::parse "headroom XMP1 0.3 0.2\nheadroom XMN7\[0\] 0.3 0.2\nheadroom XMP2 0.3 0.2\n" $pair} "not in the list"
}

# tightest device and verdict

test tightest_either_order {
    expect {[headroom_bench::tightest {XMP1 60.0 XMC1 70.0}] eq {XMP1 60.0}} [headroom_bench::tightest {XMP1 60.0 XMC1 70.0}]
    expect {[headroom_bench::tightest {XMP1 70.0 XMC1 60.0}] eq {XMC1 60.0}} [headroom_bench::tightest {XMP1 70.0 XMC1 60.0}]
    expect {[lindex [headroom_bench::tightest {XMP1 80 XMC1 -5 XMP2 3}] 0] eq "XMC1"} "negative headroom"
    expect_error {headroom_bench::tightest {}} "no devices"
}

test verdict_at_50_mv {
    expect {[headroom_bench::verdict 50.01] eq "met"} [headroom_bench::verdict 50.01]
    expect {[headroom_bench::verdict 49.99] eq "MISS"} [headroom_bench::verdict 49.99]
}

# run results

proc output {sweep_points temp_end vref offset} {
    join [list "sweep_points = $sweep_points" "temp_end = $temp_end" "vref_end = $vref" \
        "offset_end = $offset" "headroom XMP1 0.3 0.2" "headroom XMN7\[0\] 0.3 0.1"] \n
}

proc job {temp output {failure ""}} {
    dict create temp $temp output $output failure $failure
}

test run_gives_vref_and_tightest {
    set found [headroom_bench::result [job -40 [output 15 -40 0.6 0.02]] $::pair]
    expect {[dict get $found vref] == 0.6} [dict get $found vref]
    lassign [dict get $found tightest] name value
    expect {$name eq "XMP1" && abs($value - 100) < 1e-9} [dict get $found tightest]
}

test failed_or_off_run_fails {
    expect_error {headroom_bench::result [job -40 [output 15 -40 0.6 0.02] "ngspice failed on headroom.sp"] $::pair} "ngspice failed"
    expect_error {headroom_bench::result [job -40 [output 14 -40 0.6 0.02]] $::pair} "14 points, not 15"
    expect_error {headroom_bench::result [job -40 [output 15 -35.2 0.6 0.02]] $::pair} "ends at -35.2"
    expect_error {headroom_bench::result [job -40 [output 15 -40 0.0008 0.02]] $::pair} "off its working point"
    expect_error {headroom_bench::result [job -40 [output 15 -40 0.6 3.1]] $::pair} "does not hold"
    expect_error {headroom_bench::result [job -40 "headroom XMP1 0.3 0.2\n"] $::pair} "printed no"
}

# netlist

# the design's netlist, from make
proc design {} {
    nemap::bench::read_netlist [file join $::root build spice bandgap.spice]
}

proc without {lines pattern} {
    lsearch -all -inline -not -regexp $lines $pattern
}

test every_device_found {
    set lines [design]
    set devices [headroom_bench::find_devices $lines]
    expect {[llength $devices] / 2 == 45} "[expr {[llength $devices] / 2}] devices"
    expect {[lrange $devices 0 3] eq {XMP1 sg13_lv_pmos XMC1 sg13_lv_pmos}} [lrange $devices 0 3]
    expect {[dict get $devices XMN7\[0\]] eq "sg13_lv_nmos"} [dict get $devices XMN7\[0\]]
    expect {[dict get $devices XMN8\[3\]] eq "sg13_lv_nmos"} [dict get $devices XMN8\[3\]]
    expect {[dict get $devices XMN6] eq "sg13_lv_nmos"} [dict get $devices XMN6]
}

test missing_device_fails {
    set lines [design]
    expect_error {headroom_bench::find_devices [without $lines {^XMC9 }]} "no XMC9"
    expect_error {headroom_bench::find_devices [without $lines {^XMN7\[}]} "no XMN7"
}

test device_of_another_kind_fails {
    set lines [design]
    set changed [lmap line $lines {regsub {^(XMPB .*) sg13_lv_pmos } $line {\1 rppd }}]
    expect_error {headroom_bench::find_devices $changed} "XMPB is not a MOSFET"
}

test bus_bits_renamed_in_the_copy {
    set lines [design]
    set devices [headroom_bench::find_devices $lines]
    set copy [headroom_bench::rename $lines $devices]
    expect {[llength [lsearch -all -regexp $copy {^xmp8_[0-7] pg x2 VDD VDD sg13_lv_pmos }]] == 8} "XMP8 bits"
    expect {[lsearch -regexp $copy {^XM[PN][78]\[}] < 0} "a bus name is left"
    set clash [linsert $lines [lindex [nemap::bench::block $lines] 0]+1 "xmp8_3 x y VDD VDD sg13_lv_pmos w=1u l=1u"]
    expect_error {headroom_bench::rename $clash $devices} "already uses"
}

test trim_nodesets_follow_the_codes {
    set values [headroom_bench::nodesets 1.08 1 512]
    expect {[dict get $values xdut.d2g\[0\]] == 0.843 && [dict get $values xdut.d2gb\[0\]] == 0} "R2 bit 0"
    expect {[dict get $values xdut.d2g\[1\]] == 0 && [dict get $values xdut.d2gb\[1\]] == 0.843} "R2 bit 1"
    expect {[dict get $values xdut.d4g\[9\]] == 0.843 && [dict get $values xdut.d4g\[8\]] == 0} "R4 bits"
    expect {[dict get $values xdut.m1] == 0.910 && [dict get $values xdut.stb] == 1.080} "mirror and stb"
}

# One kit PMOS at VGS = -0.65 V and VDS = -0.6 V through the bench's own
# deck lines, swept to 120 C. By hand, |VDS| from the printed node
# voltages less |VDSS| printed by an operating point at 120 C.
test one_pmos_against_its_printed_figures {
    set path [file join $folder pmos]
    file mkdir $path
    nemap::spiceinit $path
    set fh [open [file join $path dut.sp] w]
    puts $fh [join {
        ".subckt bandgap VDD VSS VREF"
        "Vgate VDD g 0.65"
        "XMP8[0] VREF g VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1"
        ".ends"
    } \n]
    close $fh
    set dut [nemap::bench::read_netlist [file join $path dut.sp]]
    set devices [headroom_bench::find_devices $dut {XMP8[*]}]
    set fh [open [file join $path dut.sp] w]
    puts $fh [join [headroom_bench::rename $dut $devices] \n]
    close $fh
    set control [headroom_bench::control $devices 120 {vref_end v(vref)}]
    expect {[string match *\n.endc $control]} "control block does not end in .endc"
    set fh [open [file join $path pmos.sp] w]
    puts $fh [join [list "one kit PMOS at 120 C" [nemap::bench::model_lines mos_tt typ] \
        ".include dut.sp" ".temp 27" "Vdd vdd 0 1.2" "Vdrain vref 0 0.6" "Xdut vdd 0 vref bandgap" \
        [string range $control 0 end-5] \
        "option temp=120" op "let hand_vds = v(vref) - v(vdd)" "let hand_vdss = @n.xdut.xmp8_0.nsg13_lv_pmos\[vdss\]" \
        "print hand_vds" "print hand_vdss" \
        "option temp=27" op "let cool_vdss = @n.xdut.xmp8_0.nsg13_lv_pmos\[vdss\]" "print cool_vdss" \
        .endc .end] \n]
    close $fh

    set here [pwd]
    cd $path
    set failed [catch {exec ngspice -b pmos.sp 2>@1} output]
    cd $here
    expect {!$failed} "ngspice failed: [string range $output end-300 end]"
    expect {[nemap::bench::complaint $output pmos.sp] eq ""} [nemap::bench::complaint $output pmos.sp]
    headroom_bench::check_sweep $output 120
    set bench [dict get [headroom_bench::parse $output $devices] XMP8\[0\]]
    set hand [nemap::bench::figures $output {hand_vds hand_vdss cool_vdss}]
    set expected [expr {1000 * (abs([dict get $hand hand_vds]) - abs([dict get $hand hand_vdss]))}]
    set at_27 [expr {1000 * (abs([dict get $hand hand_vds]) - abs([dict get $hand cool_vdss]))}]
    puts [format "  bench %.3f mV, by hand %.3f mV at 120 C (%.3f mV at 27 C)" $bench $expected $at_27]
    expect {abs([dict get $hand hand_vds] + 0.6) < 1e-9} "VDS [dict get $hand hand_vds] V"
    expect {abs($bench - $expected) <= 0.1} "bench $bench mV, by hand $expected mV"
    expect {abs($at_27 - $expected) > 10} "VDSS hardly moves between 27 and 120 C, so the sweep's end is not checked"
}

summary
