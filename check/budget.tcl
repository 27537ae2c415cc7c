# Parasitic budget of a block's nets from its flat extracted netlist:
# tclsh check/budget.tcl ?-pending signoff/pending CELL? EXTRACTED.spice BUDGET_FILE
source [file join [file dirname [file dirname [file normalize [info script]]]] lib spice.tcl]

namespace eval budget {
    variable classes {quiet noisy plain}

    # Dummies are measured in an ac run at this frequency, with every
    # terminal at 0 V, where the junctions have their largest capacitance.
    variable frequency 1e6
}

# BUDGET FILE
# Lines, with # starting a comment:
#   corner NAME                  corner of the limits for the dummy runs
#   supply NET ...               rails that a dummy's gate may sit on
#   net NAME CLASS FF            CLASS is quiet, noisy or plain
#   share NOISY QUIET FF         coupling allowed between the two
# Every noisy net needs a share line with every quiet net. Names are not
# case sensitive, as in SPICE.
proc budget::read_budget {path} {
    variable classes
    if {![file exists $path]} {
        error "budget: no budget file $path"
    }
    set file [file tail $path]
    set nets [dict create]
    set shares [dict create]
    set supplies {}
    set corner ""
    set number {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set index 0
    foreach raw [split [spice::read_file $path] \n] {
        incr index
        set words [regexp -all -inline {\S+} [lindex [split $raw #] 0]]
        if {[llength $words] == 0} {
            continue
        }
        set where "$file line $index"
        set garbled "budget: unparsed line in $where: '[string trim $raw]'"
        switch -- [lindex $words 0] {
            corner {
                if {[llength $words] != 2} {
                    error $garbled
                }
                if {$corner ne ""} {
                    error "budget: a second corner in $where"
                }
                set corner [lindex $words 1]
            }
            supply {
                if {[llength $words] < 2} {
                    error $garbled
                }
                lappend supplies {*}[lmap name [lrange $words 1 end] {string tolower $name}]
            }
            net {
                lassign $words keyword name class value
                if {[llength $words] != 4 || $class ni $classes || ![regexp $number $value]} {
                    error $garbled
                }
                set key [string tolower $name]
                if {[dict exists $nets $key]} {
                    error "budget: $name comes twice in $file"
                }
                dict set nets $key [dict create name $name class $class budget [expr {double($value)}]]
            }
            share {
                lassign $words keyword noisy quiet value
                if {[llength $words] != 4 || ![regexp $number $value]} {
                    error $garbled
                }
                set pair [list [string tolower $noisy] [string tolower $quiet]]
                if {[dict exists $shares $pair]} {
                    error "budget: the share of $noisy and $quiet comes twice in $file"
                }
                dict set shares $pair [expr {double($value)}]
            }
            default {
                error $garbled
            }
        }
    }
    if {$corner eq ""} {
        error "budget: $file names no corner"
    }
    if {[dict size $nets] == 0} {
        error "budget: $file budgets no net"
    }

    # shares only between a noisy and a quiet net, and one for each such pair
    dict for {pair value} $shares {
        lassign $pair noisy quiet
        if {![dict exists $nets $noisy] || [dict get $nets $noisy class] ne "noisy"
                || ![dict exists $nets $quiet] || [dict get $nets $quiet class] ne "quiet"} {
            error "budget: the share of $noisy and $quiet in $file is not from a noisy net to a quiet one"
        }
    }
    dict for {noisy entry} $nets {
        if {[dict get $entry class] ne "noisy"} {
            continue
        }
        dict for {quiet other} $nets {
            if {[dict get $other class] eq "quiet" && ![dict exists $shares [list $noisy $quiet]]} {
                error "budget: $file gives no share to [dict get $entry name] and [dict get $other name]"
            }
        }
    }
    return [dict create corner $corner supplies [lsort -unique $supplies] nets $nets shares $shares]
}

# NETLIST
# One flat subcircuit of kit devices, capacitors and resistors, as signoff
# extract writes it: the nets it names, its capacitors in F and its MOSFETs.
proc budget::read_netlist {path} {
    set file [file tail $path]
    set cells [spice::read_cells $path {x c r}]
    if {[dict size $cells] != 1} {
        error "budget: $file holds [dict size $cells] subcircuits, not one flat cell"
    }
    set cell [lindex [dict values $cells] 0]
    set nets [dict create]
    foreach port [dict get $cell ports] {
        dict set nets $port 1
    }
    set capacitors {}
    set mosfets {}
    foreach element [dict get $cell elements] {
        set name [dict get $element name]
        set nodes [dict get $element nodes]
        foreach node $nodes {
            dict set nets $node 1
        }
        switch -- [string index $name 0] {
            c {
                if {[catch {spice::number [dict get $element model]} farads] || $farads < 0} {
                    error "budget: $name in $file has the value '[dict get $element model]'"
                }
                lappend capacitors [list {*}$nodes $farads]
            }
            x {
                set model [dict get $element model]
                if {![string match sky130_fd_pr__* $model]} {
                    error "budget: $file is not flat, $name is an instance of $model"
                }
                if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
                    if {[llength $nodes] != 4} {
                        error "budget: $name in $file has [llength $nodes] nodes, a MOSFET has 4"
                    }
                    lappend mosfets $element
                }
            }
        }
    }
    return [dict create nets $nets capacitors $capacitors mosfets $mosfets]
}

# DUMMIES
# Magic writes drain and source in no fixed order, so a diode-connected
# device looks the same as one whose gate is tied to its source. A device
# counts as a dummy when gate, drain and source share one net, or when its
# gate sits on a supply that is also its drain or source.
proc budget::dummy {mosfet supplies} {
    lassign [dict get $mosfet nodes] drain gate source
    if {$gate eq $drain && $gate eq $source} {
        return 1
    }
    return [expr {$gate in $supplies && ($gate eq $drain || $gate eq $source)}]
}

# What each dummy adds to each budgeted net among its terminals: the
# capacitance into those terminals with the others held, measured with the
# kit models at the corner. Equal cases share one copy in the deck.
proc budget::dummy_loads {mosfets supplies wanted corner folder} {
    variable frequency
    set cases [dict create]
    set uses {}
    foreach mosfet $mosfets {
        if {![dummy $mosfet $supplies]} {
            continue
        }
        set nodes [dict get $mosfet nodes]
        foreach net [lsort -unique $nodes] {
            if {$net ni $wanted} {
                continue
            }
            set mask [lmap node $nodes {expr {$node eq $net}}]
            set key [list [dict get $mosfet model] [lsort [dict get $mosfet params]] $mask]
            if {![dict exists $cases $key]} {
                dict set cases $key [expr {[dict size $cases] + 1}]
            }
            lappend uses $net [dict get $cases $key] [dict get $mosfet name]
        }
    }
    set loads [dict create]
    if {[dict size $cases] == 0} {
        return $loads
    }

    set lines [list "budget dummies" ".include models.lib" ".temp [dict get $corner temp]"]
    set control [list .control "ac lin 1 $frequency $frequency"]
    dict for {key index} $cases {
        lassign $key model params mask
        set terminals [lmap on $mask {expr {$on ? "d$index" : 0}}]
        lappend lines "v$index d$index 0 dc 0 ac 1" "x$index [join $terminals] $model [join $params]"
        lappend control "let c$index = -imag(i(v$index)) / (2 * pi * $frequency)" "echo c$index = \$&c$index"
    }
    set deck [join [concat $lines $control {quit .endc .end}] \n]\n
    file delete -force $folder
    set log [spice::run $folder $deck "" [spice::corner_section $corner]]
    set figures [spice::figures $log [lmap index [dict values $cases] {string cat c$index}]]
    foreach {net index device} $uses {
        set farads [dict get $figures c$index]
        if {$farads <= 0} {
            error "budget: the dummy run gives $farads F for $device on $net"
        }
        dict set loads $net [expr {[dict_value $loads $net] + $farads}]
    }
    return $loads
}

proc budget::dict_value {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return 0.0
}

# PENDING
# Rows powcells:budget:CELL:NET of signoff/pending hold a net of CELL that
# is known to be over its budget, with the reason.
proc budget::read_pending {path cell} {
    if {![file exists $path]} {
        error "budget: no pending list $path"
    }
    set held {}
    foreach line [split [spice::read_file $path] \n] {
        if {[regexp {^powcells:budget:([^:\s]+):(\S+)} $line -> row_cell net] && $row_cell eq $cell} {
            lappend held [string tolower $net]
        }
    }
    return $held
}

# CHECK
# The report's lines and the count of nets and pairs over. Nets in held are
# over by a known amount: they print as pending and do not count, and a held
# net that is within its budget is an error, so its row must go.
proc budget::check {netlist_path budget_path {folder ""} {held {}}} {
    set budget [read_budget $budget_path]
    set netlist [read_netlist $netlist_path]
    set nets [dict get $budget nets]
    foreach key [concat [dict keys $nets] [dict get $budget supplies]] {
        if {![dict exists $netlist nets $key]} {
            set name [expr {[dict exists $nets $key] ? [dict get $nets $key name] : $key}]
            error "budget: $name is not in [file tail $netlist_path]"
        }
    }
    if {$folder eq ""} {
        set folder [file join $spice::root build budget [file rootname [file tail $netlist_path]]]
    }
    set corner [spice::corner [dict get $budget corner]]
    set loads [dummy_loads [dict get $netlist mosfets] [dict get $budget supplies] [dict keys $nets] $corner $folder]

    set totals [dict create]
    set coupling [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        if {$a eq $b} {
            continue
        }
        foreach net [list $a $b] {
            if {[dict exists $nets $net]} {
                dict set totals $net [expr {[dict_value $totals $net] + $farads}]
            }
        }
        foreach pair [list [list $a $b] [list $b $a]] {
            if {[dict exists $budget shares $pair]} {
                dict set coupling $pair [expr {[dict_value $coupling $pair] + $farads}]
            }
        }
    }

    foreach key $held {
        if {![dict exists $nets $key]} {
            error "budget: the pending list holds $key, which [file tail $budget_path] does not budget"
        }
    }
    set lines {}
    set over 0
    set pending 0
    dict for {key entry} $nets {
        set femto [expr {([dict_value $totals $key] + [dict_value $loads $key]) * 1e15}]
        set verdict [expr {$femto > [dict get $entry budget] ? "over" : "ok"}]
        if {$key in $held} {
            if {$verdict ne "over"} {
                error "budget: [dict get $entry name] is within its budget, so its pending row must go"
            }
            set verdict "over, pending"
            incr pending
        } elseif {$verdict eq "over"} {
            incr over
        }
        lappend lines [format "net %s %s %.3f fF budget %.3f fF %s" [dict get $entry name] [dict get $entry class] \
            $femto [dict get $entry budget] $verdict]
    }
    dict for {pair share} [dict get $budget shares] {
        set femto [expr {[dict_value $coupling $pair] * 1e15}]
        set verdict [expr {$femto > $share ? "over" : "ok"}]
        if {$verdict eq "over"} {
            incr over
        }
        lassign $pair noisy quiet
        lappend lines [format "coupling %s %s %.3f fF share %.3f fF %s" [dict get $nets $noisy name] \
            [dict get $nets $quiet name] $femto $share $verdict]
    }
    set count "budget: [dict size $nets] nets, $over over (nets and coupling pairs)"
    if {$pending} {
        append count ", $pending more pending"
    }
    lappend lines $count
    return [list $lines $over]
}

# MAIN
if {[info exists argv0] && [file tail $argv0] eq "budget.tcl"} {
    set held {}
    if {[lindex $argv 0] eq "-pending" && [llength $argv] == 5} {
        lassign $argv - pending_path cell
        set argv [lrange $argv 3 end]
        if {[catch {budget::read_pending $pending_path $cell} held]} {
            puts stderr $held
            exit 1
        }
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh check/budget.tcl ?-pending FILE CELL? EXTRACTED.spice BUDGET_FILE"
        exit 2
    }
    if {[catch {budget::check {*}$argv "" $held} result]} {
        puts stderr [lindex [split $result \n] 0]
        exit 1
    }
    lassign $result lines over
    puts [join $lines \n]
    exit [expr {$over > 0}]
}
