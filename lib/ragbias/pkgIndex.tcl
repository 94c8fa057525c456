package ifneeded ragbias 0.1 [list source [file join $dir ragbias.tcl]]
