package ifneeded nemap 0.1 [list source [file join $dir nemap.tcl]]
