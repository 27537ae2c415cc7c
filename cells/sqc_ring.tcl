package require powcells
pow::block sqc_ring -spec spec/sqc_ring.tcl
