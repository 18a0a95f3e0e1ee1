package ifneeded danfit 0.1 [list source [file join $dir danfit.tcl]]
