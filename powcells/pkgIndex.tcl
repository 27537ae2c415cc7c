package ifneeded powcells 0.1 [list source [file join $dir powcells.tcl]]
