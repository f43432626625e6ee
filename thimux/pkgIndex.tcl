package ifneeded thimux 0.1 [list source [file join $dir thimux.tcl]]
