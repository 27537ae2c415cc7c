# PARASITIC BUDGET CHECK

source [file join [pwd] check budget.tcl]

set budget_scratch [file normalize [file join [::tcltest::temporaryDirectory] powcells_budget]]
file delete -force $budget_scratch
file mkdir $budget_scratch

proc budget_file {name text} {
    set path [file join $::budget_scratch $name]
    spice::write $path $text
    return $path
}

# A flat cell as signoff extract writes it, with the given element lines
proc made_up_netlist {name lines} {
    budget_file $name.spice "* $name, made up\n.subckt $name A B N Q\n[join $lines \n]\n.ends $name\n"
}

# The check as a user runs it: exit status, stdout and stderr
proc run_budget {netlist budget} {
    set status [catch {exec tclsh check/budget.tcl $netlist $budget 2> [file join $::budget_scratch stderr]} output options]
    set message [string trim [spice::read_file [file join $::budget_scratch stderr]]]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status $output $message
}

# A is 6 + 4 = 10 fF, B is 6 + 14 = 20 fF, and N and Q couple by 1 + 1.5 fF,
# written in both orders.
set plain_lines {
    {C1 A B 6f}
    {C2 A 0 4e-15}
    {C3 B untied_substrate 14f}
    {C4 N Q 1f}
    {C5 Q N 1.5f}
    {C6 A A 5f}
    {Rsubstrate untied_substrate 0 1m}
}
set plain [made_up_netlist plain $plain_lines]

# LIMITS
test budget-under "a net 0.01 fF under its budget is ok" -body {
    run_budget $plain [budget_file under.budget "corner tt\nnet A plain 10.01\n"]
} -result {0 {net A plain 10.000 fF budget 10.010 fF ok
budget: 1 nets, 0 over (nets and coupling pairs)} {}}

test budget-over "a net 0.01 fF over its budget fails" -body {
    run_budget $plain [budget_file over.budget "corner tt\nnet A plain 9.99\n"]
} -result {1 {net A plain 10.000 fF budget 9.990 fF over
budget: 1 nets, 1 over (nets and coupling pairs)} {}}

test budget-over-two "two nets over by 1 and 3 fF, in either order" -body {
    list [run_budget $plain [budget_file two.budget "corner tt\nnet A quiet 9\nnet B plain 17\n"]] \
        [run_budget $plain [budget_file two_reversed.budget "corner tt\nnet B plain 17\nnet A quiet 9\n"]]
} -result {{1 {net A quiet 10.000 fF budget 9.000 fF over
net B plain 20.000 fF budget 17.000 fF over
budget: 2 nets, 2 over (nets and coupling pairs)} {}} {1 {net B plain 20.000 fF budget 17.000 fF over
net A quiet 10.000 fF budget 9.000 fF over
budget: 2 nets, 2 over (nets and coupling pairs)} {}}}

test budget-one-of-two "of two nets the one over is the one counted, in either order" -body {
    list [lindex [run_budget $plain [budget_file one.budget "corner tt\nnet A plain 11\nnet B plain 19\n"]] 1] \
        [lindex [run_budget $plain [budget_file one_reversed.budget "corner tt\nnet A plain 9\nnet B plain 21\n"]] 1]
} -result {{net A plain 10.000 fF budget 11.000 fF ok
net B plain 20.000 fF budget 19.000 fF over
budget: 2 nets, 1 over (nets and coupling pairs)} {net A plain 10.000 fF budget 9.000 fF over
net B plain 20.000 fF budget 21.000 fF ok
budget: 2 nets, 1 over (nets and coupling pairs)}}

test budget-coupling-past "a coupling 0.01 fF past its share fails on its own, one 0.01 fF inside passes" -body {
    list [run_budget $plain [budget_file past.budget "corner tt\nnet N noisy 10\nnet Q quiet 10\nshare N Q 2.49\n"]] \
        [lindex [run_budget $plain [budget_file inside.budget "corner tt\nnet N noisy 10\nnet Q quiet 10\nshare N Q 2.51\n"]] 0]
} -result {{1 {net N noisy 2.500 fF budget 10.000 fF ok
net Q quiet 2.500 fF budget 10.000 fF ok
coupling N Q 2.500 fF share 2.490 fF over
budget: 2 nets, 1 over (nets and coupling pairs)} {}} 0}

# PENDING ROWS
proc run_budget_pending {netlist budget rows} {
    set pending [budget_file pending [join $rows \n]\n]
    set status [catch {exec tclsh check/budget.tcl -pending $pending plain $netlist $budget 2> [file join $::budget_scratch stderr]} output options]
    set message [string trim [spice::read_file [file join $::budget_scratch stderr]]]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status $output $message
}

test budget-pending "a net over its budget with a pending row of its cell passes, one of another cell does not" -body {
    set budget [budget_file held.budget "corner tt\nnet A plain 9.99\nnet B plain 21\n"]
    list [run_budget_pending $plain $budget {{powcells:budget:plain:A  10.0 fF against 9.99}}] \
        [lindex [run_budget_pending $plain $budget {{powcells:budget:other:A  10.0 fF}}] 0]
} -result {{0 {net A plain 10.000 fF budget 9.990 fF over, pending
net B plain 20.000 fF budget 21.000 fF ok
budget: 2 nets, 0 over (nets and coupling pairs), 1 more pending} {}} 1}

test budget-pending-stale "a pending row for a net within its budget fails" -body {
    run_budget_pending $plain [budget_file stale.budget "corner tt\nnet A plain 10.01\n"] {{powcells:budget:plain:A  was over}}
} -result {1 {} {budget: A is within its budget, so its pending row must go}}

test budget-pending-unknown "a pending row for a net that is not budgeted fails" -body {
    run_budget_pending $plain [budget_file unknown.budget "corner tt\nnet A plain 10.01\n"] {{powcells:budget:plain:Z  no such net}}
} -result {1 {} {budget: the pending list holds z, which unknown.budget does not budget}}

# MISSING AND GARBLED INPUT
test budget-missing-net "a budgeted net that the netlist lacks fails" -body {
    run_budget $plain [budget_file missing.budget "corner tt\nnet A plain 20\nnet OUT3 quiet 5\n"]
} -result {1 {} {budget: OUT3 is not in plain.spice}}

test budget-garbled-netlist "a garbled capacitor and a garbled element fail" -body {
    set budget [budget_file garbled.budget "corner tt\nnet A plain 20\n"]
    list [run_budget [made_up_netlist value [linsert $plain_lines 0 {C0 A 0 4x5f}]] $budget] \
        [run_budget [made_up_netlist nodes [linsert $plain_lines 0 {C0 A 4f}]] $budget] \
        [run_budget [made_up_netlist kind [linsert $plain_lines 0 {M0 A B 0 0 nch}]] $budget]
} -result {{1 {} {budget: c0 in value.spice has the value '4x5f'}} {1 {} {spice: unparsed line in nodes.spice: 'c0 a 4f'}} {1 {} {spice: unparsed line in kind.spice: 'm0 a b 0 0 nch'}}}

test budget-garbled-budget "a budget that is no number and an unknown class fail" -body {
    list [run_budget $plain [budget_file number.budget "corner tt\nnet A plain 1O\n"]] \
        [run_budget $plain [budget_file class.budget "corner tt\nnet A loud 10 # too loud\n"]]
} -result {{1 {} {budget: unparsed line in number.budget line 2: 'net A plain 1O'}} {1 {} {budget: unparsed line in class.budget line 2: 'net A loud 10 # too loud'}}}

test budget-missing-file "a missing netlist and a missing budget file fail" -body {
    set budget [budget_file files.budget "corner tt\nnet A plain 20\n"]
    list [run_budget [file join $budget_scratch none.spice] $budget] [run_budget $plain [file join $budget_scratch none.budget]]
} -result [list [list 1 {} "spice: no netlist [file join $budget_scratch none.spice]"] \
    [list 1 {} "budget: no budget file [file join $budget_scratch none.budget]"]]

test budget-no-share "a noisy and a quiet net without a share fail" -body {
    run_budget $plain [budget_file share.budget "corner tt\nnet N noisy 10\nnet Q quiet 10\nnet A quiet 20\nshare N Q 3\n"]
} -result {1 {} {budget: share.budget gives no share to N and A}}

test budget-share-classes "a share between two plain nets fails" -body {
    run_budget $plain [budget_file classes.budget "corner tt\nnet A plain 20\nnet B plain 30\nshare A B 3\n"]
} -result {1 {} {budget: the share of a and b in classes.budget is not from a noisy net to a quiet one}}

test budget-twice "a net budgeted twice fails" -body {
    run_budget $plain [budget_file twice.budget "corner tt\nnet A plain 20\nnet a quiet 30\n"]
} -result {1 {} {budget: a comes twice in twice.budget}}

test budget-no-corner "a budget without a corner fails" -body {
    run_budget $plain [budget_file corner.budget "net A plain 20\n"]
} -result {1 {} {budget: corner.budget names no corner}}

test budget-not-flat "an instance of a cell fails" -body {
    run_budget [made_up_netlist hierarchy [linsert $plain_lines 0 {X0 A B N Q cpy}]] [budget_file flat.budget "corner tt\nnet A plain 20\n"]
} -result {1 {} {budget: hierarchy.spice is not flat, x0 is an instance of cpy}}

test budget-usage "the check wants a netlist and a budget file" -body {
    list [catch {exec tclsh check/budget.tcl $plain 2>@1} message] [lindex [split $message \n] 0]
} -result {1 {usage: tclsh check/budget.tcl ?-pending FILE CELL? EXTRACTED.spice BUDGET_FILE}}

# DUMMIES
# X1 is a dummy of cpy's kind, gate, drain and source on A over its body B.
# X2 has its gate and source on the supply S and its drain on Q, the
# dummies of a block. X3 is a diode on N from S, as Magic writes it, and
# is no dummy either way.
set device {sky130_fd_pr__pfet_g5v0d10v5 ad=1.11 pd=6.37 as=4.44 ps=25.48 w=6 l=1}
set dummies [budget_file dummies.spice [join [list "* dummies, made up" ".subckt dummies A B N Q S" \
    "X1 A A A B $device" "X2 Q S S B $device" "X3 S N N B $device" \
    "C1 A 0 4f" "C2 Q 0 2f" "C3 N 0 1f" "C4 S 0 1f" ".ends"] \n]\n]

proc dummy_totals {budget} {
    lassign [budget::check $::dummies [budget_file dummies.budget $budget] [file join $::budget_scratch dummy_run]] lines
    set totals {}
    foreach line $lines {
        if {[regexp {^net (\S+) \S+ (\S+) fF} $line -> net femto]} {
            lappend totals $net $femto
        }
    }
    return $totals
}

test budget-dummy "a dummy's capacitance counts on the nets of its terminals, alike from either side" -body {
    set totals [dummy_totals "corner tt\nnet A plain 100\nnet B plain 100\n"]
    set dummy [expr {[dict get $totals A] - 4}]
    list [expr {$dummy > 5 && $dummy < 30}] [format %.3f [expr {[dict get $totals B] - $dummy}]]
} -result {1 0.000}

test budget-dummy-supply "a gate on a named supply makes a dummy, a diode stays none" -body {
    set bare [dummy_totals "corner tt\nnet Q plain 100\nnet N plain 100\n"]
    set supplied [dummy_totals "corner tt\nsupply S\nnet Q plain 100\nnet N plain 100\n"]
    list [dict get $bare Q] [expr {[dict get $supplied Q] > 3}] [dict get $bare N] [dict get $supplied N]
} -result {2.000 1 1.000 1.000}

test budget-dummy-corner "the dummies are measured at the corner named, ss apart from tt" -body {
    set typical [dummy_totals "corner tt\nnet A plain 100\n"]
    set slow [dummy_totals "corner ss\nnet A plain 100\n"]
    expr {[dict get $typical A] != [dict get $slow A]}
} -result 1

test budget-dummy-failed-run "a dummy run that ngspice rejects fails the check" -body {
    set netlist [made_up_netlist broken [list "X1 A A A B sky130_fd_pr__pfet_nosuch w=6 l=1" {C1 A 0 4f}]]
    set result [run_budget $netlist [budget_file broken.budget "corner tt\nnet A plain 100\n"]]
    list [lindex $result 0] [lindex $result 1] [string match {spice: ngspice * in *broken*} [lindex $result 2]]
} -result {1 {} 1}

test budget-unknown-corner "a corner that the limits lack fails" -body {
    run_budget $dummies [budget_file zz.budget "corner zz\nnet A plain 100\n"]
} -result {1 {} {spice: 0 corners named 'zz' in the limits}}

# EXAMPLE
test budget-example "the example budget of cpy_ring passes on its extraction" -body {
    set result [run_budget tests/fixtures/cpy_ring_extracted.spice tests/cases/cpy_ring.budget]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end] [lindex $result 2]
} -result {0 {budget: 6 nets, 0 over (nets and coupling pairs)} {}}

# HAND CALCULATION
# A metal3 wire of 100 um by 10 um over field, drawn and extracted by Magic
# with the settings of signoff extract (tests/cases/wire.tcl). The default
# extraction style ngspice() of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
# gives metal3 "defaultareacap allm3 metal3 12.37" and "defaultperimeter
# allm3 metal3 40.99", in aF/um2 and aF/um, so
#   1000 um2 x 12.37 aF/um2 + 220 um x 40.99 aF/um = 12.370 + 9.018 = 21.388 fF.
# The area and the edge each carry close to half, so a factor of 2 in
# either leaves the 10% band.
test budget-wire-hand "a metal3 wire's capacitance against area and fringe capacitance by hand" -body {
    set tech [spice::read_file [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    set cited [expr {[regexp {defaultareacap\s+allm3 metal3 12\.37\s} $tech]
        && [regexp {defaultperimeter\s+allm3 metal3 40\.99\s} $tech]}]
    set folder [file join $budget_scratch wire]
    file mkdir $folder
    catch {exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" < /dev/null} sh \
        $folder [file normalize .magicrc] [file normalize tests/cases/wire.tcl] 2>@1}
    set result [run_budget [file join $folder wire.spice] [budget_file wire.budget "corner tt\nnet W plain 30\n"]]
    regexp {^net W plain (\S+) fF} [lindex $result 1] -> femto
    set hand [expr {(1000 * 12.37 + 220 * 40.99) * 1e-3}]
    list $cited [lindex $result 0] [expr {abs($femto / $hand - 1) < 0.10 ? "within 10%" : "$femto fF against $hand fF"}]
} -result {1 0 {within 10%}}

file delete -force $budget_scratch
