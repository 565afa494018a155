package ifneeded osib 0.1 [list source [file join $dir osib.tcl]]
