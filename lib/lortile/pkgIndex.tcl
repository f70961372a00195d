package ifneeded lortile 0.1 [list source [file join $dir lortile.tcl]]
