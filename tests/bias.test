# GENERATED NETLISTS

test bias-netlists "netlist/ibm.spice and netlist/rail.spice are what netlist/bias.tcl types out now" -body {
    set folder [file join [::tcltest::temporaryDirectory] bias_netlist]
    file delete -force $folder
    file mkdir $folder
    file copy netlist/bias.tcl $folder
    exec tclsh [file join $folder bias.tcl]
    set differ {}
    foreach cell {ibm rail} {
        set fresh [read [set channel [open [file join $folder $cell.spice]]]]
        close $channel
        set committed [read [set channel [open netlist/$cell.spice]]]
        close $channel
        if {$fresh ne $committed} {
            lappend differ $cell
        }
    }
    set differ
} -result {}

