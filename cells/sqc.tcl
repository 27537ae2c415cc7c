package require powcells
pow::block sqc -spec spec/sqc.tcl
