package require powcells
pow::block sq -spec spec/sq.tcl
