# pow::array hides Tcl's own array inside namespace pow, so the package
# calls that one as ::array.
namespace eval pow {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules device pair mirror array ring layout ring_check block} {
    source [file join $pow::home $part.tcl]
}

package provide powcells 0.1
