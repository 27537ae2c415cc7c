source $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
lappend auto_path [file join [file dirname [file normalize [info script]]] powcells]
