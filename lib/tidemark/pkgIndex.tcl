package ifneeded tidemark 0.1 [list source [file join $dir tidemark.tcl]]
