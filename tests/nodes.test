# NODE STUDY OF THE PARASITIC BUDGET

source [file join [pwd] study nodes.tcl]

# A run log as the deck writes it, among lines of ngspice's own, with every
# net at 1.1 V and nothing added; changes replace or drop figures.
proc nodes_log {{changes {}} {extra {}}} {
    set figures [dict create]
    foreach name [nodes::names] {
        dict set figures $name 0
    }
    foreach net $nodes::nets {
        dict set figures node_${net}_v 1.1
    }
    dict set figures bandwidth_ix_at_10u 1.25e8
    dict set figures bandwidth_ix_at_-10u 2.9e7
    dict set figures bandwidth_iy_at_10u 1.25e8
    dict set figures bandwidth_iy_at_-10u 2.9e7
    foreach {name value} $changes {
        if {$value eq "drop"} {
            dict unset figures $name
        } else {
            dict set figures $name $value
        }
    }
    set lines {"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "low = 7.61e-02"}
    dict for {name value} $figures {
        lappend lines "$name = $value" "corner = 3.0e+07"
    }
    return [join [list {*}$lines {*}$extra] \n]
}

test nodes-lowest-first "the lowest sweep is picked when it comes first" -body {
    nodes::lowest [nodes::figures [nodes_log {bandwidth_ix_at_10u 2.2e7 bandwidth_iy_at_-10u 3.1e7}]]
} -result 22.0

test nodes-lowest-last "the lowest sweep is picked when it comes last" -body {
    nodes::lowest [nodes::figures [nodes_log {bandwidth_ix_at_10u 3.1e7 bandwidth_iy_at_-10u 2.2e7}]]
} -result 22.0

test nodes-lowest-target "a sweep just below the 25 MHz target sets the figure" -body {
    expr {[nodes::lowest [nodes::figures [nodes_log {bandwidth_ix_at_-10u 2.499e7}]]] < 25}
} -result 1

test nodes-missing-sweep "a missing sweep fails" -body {
    nodes::figures [nodes_log {bandwidth_iy_at_10u drop}]
} -returnCodes error -match glob -result {*bandwidth_iy_at_10u is missing*}

test nodes-missing-net "a missing net voltage fails" -body {
    nodes::figures [nodes_log {node_turn_x_v drop}]
} -returnCodes error -match glob -result {*node_turn_x_v is missing*}

# ngspice echoes an empty value after a failed measure
test nodes-unparsed-empty "a sweep without a value fails" -body {
    nodes::figures [nodes_log {bandwidth_ix_at_10u drop} {"bandwidth_ix_at_10u ="}]
} -returnCodes error -match glob -result {*unparsed line 'bandwidth_ix_at_10u ='*}

test nodes-unparsed-garbled "a garbled value fails" -body {
    nodes::figures [nodes_log {added_turn_ff 5x}]
} -returnCodes error -match glob -result {*unparsed line 'added_turn_ff = 5x'*}

test nodes-unparsed-name "a figure the deck does not print fails" -body {
    nodes::figures [nodes_log {} {"node_drain_v = 1.2"}]
} -returnCodes error -match glob -result {*unparsed line 'node_drain_v = 1.2'*}

test nodes-unparsed-nan "a sweep of nan fails" -body {
    nodes::figures [nodes_log {bandwidth_iy_at_-10u nan}]
} -returnCodes error -match glob -result {*unparsed line*}

test nodes-twice "a figure printed twice fails" -body {
    nodes::figures [nodes_log {} {"taps_on = 1"}]
} -returnCodes error -match glob -result {*taps_on printed twice*}

test nodes-not-frequency "a sweep that is no frequency fails" -body {
    nodes::lowest [nodes::figures [nodes_log {bandwidth_ix_at_10u -3e7}]]
} -returnCodes error -match glob -result {*not a frequency*}

# a capacitor on a name that misses the circuit loads a node at 0 V
test nodes-net-missed "a net just below 0.1 V fails" -body {
    nodes::check_nets [nodes::figures [nodes_log {node_s5_y_v 0.099}]]
} -returnCodes error -match glob -result {*net s5_y sits at 0.099 V*}

test nodes-net-held "a net just above 0.1 V passes" -body {
    nodes::check_nets [nodes::figures [nodes_log {node_s5_y_v 0.101}]]
} -result {}

test nodes-settings-kept "the asked capacitance and taps pass" -body {
    nodes::check_settings [nodes::figures [nodes_log {added_sum_ff 5 taps_on 1}]] \
        [nodes::variant sum {sum 5} 1]
} -result {}

test nodes-settings-lost "a capacitance that did not reach the deck fails" -body {
    nodes::check_settings [nodes::figures [nodes_log]] [nodes::variant sum {sum 5}]
} -returnCodes error -match glob -result {*sum carries 0 fF where 5 fF was asked for*}

test nodes-settings-taps "taps that did not reach the deck fail" -body {
    nodes::check_settings [nodes::figures [nodes_log]] [nodes::variant taps {} 1]
} -returnCodes error -match glob -result {*taps_on is 0 where 1 was asked for*}

test nodes-table "the table by hand" -body {
    set variants [list [nodes::variant none {}] [nodes::variant turn {turn 10}] [nodes::variant "every kind, taps" {sum 5 turn 5} 1]]
    nodes::table $variants {0 {tt 28.84 ss 28.71} 1 {tt 27.26 ss 27.14} 2 {tt 20.93 ss 20.66}}
} -result {| Net kind | Added (fF) | Lowest, tt (MHz) | Lowest, ss (MHz) |
| --- | --- | --- | --- |
| none | 0 | 28.8 | 28.7 |
| turn | 10 | 27.3 | 27.1 |
| every kind, taps | 5 | 20.9 | 20.7 |}

test nodes-table-missing "a variant without its figure fails" -body {
    nodes::table [list [nodes::variant none {}]] {0 {tt 28.84}}
} -returnCodes error -match glob -result {*no figure for none at ss*}

test nodes-flat-names "only the nets of an sqc's sq take the flat names" -body {
    nodes::flat_names "cturn_x xdut.xcore.xsqx.xsq.turn 0 \{c_turn\}\ncs5_y xdut.xcore.xsqy.xsq.s5 0\ncturn_sum xdut.xcore.xsum.turn 0\ncup_x xdut.xcore.xsqx.up 0"
} -result "cturn_x xdut.xcore.xsqx.xsq_turn 0 \{c_turn\}\ncs5_y xdut.xcore.xsqy.xsq_s5 0\ncturn_sum xdut.xcore.xsum.turn 0\ncup_x xdut.xcore.xsqx.up 0"

set nodes_scratch [file join [::tcltest::temporaryDirectory] powcells_nodes]
file delete -force $nodes_scratch
file mkdir $nodes_scratch

test nodes-ports "ports of an extracted subcircuit in order, parameters left out" -body {
    set channel [open [file join $nodes_scratch sqc.spice] w]
    puts $channel "* extracted\n.subckt sqc IN OUT CPY VDDL VSS VCN w=1\nX0 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5\n.ends"
    close $channel
    expr {[nodes::ports [file join $nodes_scratch sqc.spice] sqc] eq [nodes::ports netlist/sqc.spice sqc]}
} -result 1

test nodes-ports-order "an extracted subcircuit with its ports swapped fails" -body {
    set channel [open [file join $nodes_scratch sq.spice] w]
    puts $channel ".subckt sq OUT IN VDDL VSS VCN\n.ends"
    close $channel
    nodes::setup 1 $nodes_scratch $nodes_scratch
} -returnCodes error -match glob -result {*has ports out in vddl vss vcn, not in out vddl vss vcn*}

test nodes-extracted-absent "the extracted run without its netlists fails" -body {
    nodes::setup 1 [file join $nodes_scratch nothing] $nodes_scratch
} -returnCodes error -match glob -result {*no extracted netlist*}

test nodes-devices "junctions and comments aside, a netlist and its copy hold the same devices" -body {
    set channel [open [file join $nodes_scratch a.spice] w]
    puts $channel ".subckt sq IN OUT VDDL VSS VCN\nXN IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5\n.ends"
    close $channel
    set channel [open [file join $nodes_scratch b.spice] w]
    puts $channel "* copy\n.subckt sq IN OUT VDDL VSS VCN\nXN IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5 ad=0.15725 pd=1.22\n+ as=0.3145 ps=2.44\n.ends"
    close $channel
    expr {[nodes::devices [file join $nodes_scratch a.spice]] eq [nodes::devices [file join $nodes_scratch b.spice]]}
} -result 1

test nodes-devices-width "a copy with another width differs" -body {
    set channel [open [file join $nodes_scratch b.spice] w]
    puts $channel ".subckt sq IN OUT VDDL VSS VCN\nXN IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=2.5 ad=0.15725 pd=1.22\n.ends"
    close $channel
    expr {[nodes::devices [file join $nodes_scratch a.spice]] eq [nodes::devices [file join $nodes_scratch b.spice]]}
} -result 0

test nodes-devices-unparsed "a copy with a line the reader does not take fails" -body {
    set channel [open [file join $nodes_scratch b.spice] w]
    puts $channel ".subckt sq IN OUT VDDL VSS VCN\nM1 IN IN VSS VSS nfet w=0.85 l=2.5\n.ends"
    close $channel
    nodes::devices [file join $nodes_scratch b.spice]
} -returnCodes error -match glob -result {*unparsed line in b.spice: 'm1 in in vss vss nfet w=0.85 l=2.5'}

test nodes-ports-absent "a netlist without the subcircuit fails" -body {
    set channel [open [file join $nodes_scratch other.spice] w]
    puts $channel ".subckt sqc_ring IN OUT CPY VDDL VSS VCN\n.ends"
    close $channel
    nodes::ports [file join $nodes_scratch other.spice] sqc
} -returnCodes error -match glob -result {*other.spice holds no subcircuit sqc}

test nodes-copies "the study's sq and sqc hold the devices of the netlists" -body {
    nodes::setup 0 {} $nodes_scratch
} -result {vars {}}

# RUNS
test nodes-job "a run is signoff sim in the root with its own out folder" -body {
    set job [nodes::job 3 [nodes::variant turn {turn 10}] ss 9.5u /tmp/nodes_study {vars {sq /x/sq.spice}}]
    list [dict get $job command] [expr {[dict get $job folder] eq $nodes::root}] [dict get $job log]
} -result {{signoff sim study/nodes.toml nodes --schematic --samples 0 -j 1 --corner ss --at ibias=9.5u --out /tmp/nodes_study/3.ss.9.5u --at c_turn=10f -D sq=/x/sq.spice} 1 /tmp/nodes_study/3.ss.9.5u.out}

test nodes-job-failed "a failed run names its variant, corner and IBIAS, and leaves its output" -body {
    set job [nodes::job 3 [nodes::variant turn {turn 10}] ss 9.5u $nodes_scratch {vars {}}]
    dict set job command {sh -c {echo Error: no bench nodes; exit 1}}
    list [catch {spice::run_jobs [list $job] 1} message] $message [spice::read_file [file join $nodes_scratch 3.ss.9.5u.out]]
} -result [list 1 "spice: signoff sim failed for turn at ss, IBIAS 9.5u ([file join $nodes_scratch 3.ss.9.5u.out]): Error: no bench nodes" "Error: no bench nodes\n"]

file delete -force $nodes_scratch
