package ifneeded vinstack 0.1 [list source [file join $dir vinstack.tcl]]
