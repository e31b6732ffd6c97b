package ifneeded nemap 0.1 [list source [file join $dir nemap.tcl]]
package ifneeded nemap::bench 0.1 [list source [file join $dir bench.tcl]]
package ifneeded nemap::measure 0.1 [list source [file join $dir measure.tcl]]
package ifneeded nemap::trim 0.1 [list source [file join $dir trim.tcl]]
