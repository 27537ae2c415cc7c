# Runs the node study: tclsh study/nodes.tcl ?-extracted? ?-from DIR? ?-out DIR?
namespace eval nodes {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    variable sweeps {bandwidth_ix_at_10u bandwidth_ix_at_-10u bandwidth_iy_at_10u bandwidth_iy_at_-10u}
    # net kind, its parameter in the deck
    variable kinds {
        sum c_sum
        up_down c_up_down
        turn c_turn
        squarer c_squarer
        mirror c_mirror
        chain c_chain
        input c_input
    }
    variable nets {sum cancel mirror ix iy up_x down_x sq_x turn_x s1_x s5_x
        up_y down_y sq_y turn_y s1_y s5_y turn_sum s1_sum s5_sum turn_cancel s1_cancel s5_cancel}
    variable corners {tt ss}
    variable currents {9.5u 10u 10.5u}
    variable parallel 3
    # lowest voltage of a loaded net; a name that misses the circuit reads 0
    variable least_net_v 0.1
}

source [file join $nodes::root lib spice.tcl]

# FIGURES
proc nodes::names {} {
    variable sweeps
    variable kinds
    variable nets
    set names [list {*}$sweeps taps_on tap_drains_on taps_mirror_na taps_sq_x_na taps_sq_y_na]
    foreach {kind parameter} $kinds {
        lappend names added_${kind}_ff
    }
    foreach net $nets {
        lappend names node_${net}_v
    }
    return $names
}

# Every line that starts like one of the deck's figures must be one of them,
# once, with a number.
proc nodes::figures {log} {
    set names [names]
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^(bandwidth_|node_|added_|taps_|tap_drains_)} $line]} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)\s*$} $line -> name value] || $name ni $names
                || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "nodes: unparsed line '$line'"
        }
        if {[dict exists $figures $name]} {
            error "nodes: $name printed twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "nodes: $name is missing"
        }
    }
    return $figures
}

# lowest -3 dB frequency of the four sweeps, in MHz
proc nodes::lowest {figures} {
    variable sweeps
    set lowest ""
    foreach name $sweeps {
        set value [dict get $figures $name]
        if {$value <= 0} {
            error "nodes: $name = $value is not a frequency"
        }
        if {$lowest eq "" || $value < $lowest} {
            set lowest $value
        }
    }
    return [expr {$lowest / 1e6}]
}

proc nodes::check_nets {figures} {
    variable nets
    variable least_net_v
    foreach net $nets {
        set value [dict get $figures node_${net}_v]
        if {$value < $least_net_v} {
            error "nodes: net $net sits at $value V, so its name misses the circuit"
        }
    }
}

# what the run was asked for against what the deck printed
proc nodes::check_settings {figures variant} {
    variable kinds
    foreach {kind parameter} $kinds {
        set asked [expr {[dict exists $variant added $kind] ? [dict get $variant added $kind] : 0}]
        set printed [dict get $figures added_${kind}_ff]
        if {abs($printed - $asked) > 1e-6} {
            error "nodes: $kind carries $printed fF where $asked fF was asked for"
        }
    }
    foreach {switch name} {taps taps_on tap_drains tap_drains_on} {
        if {[dict get $figures $name] != [dict get $variant $switch]} {
            error "nodes: $name is [dict get $figures $name] where [dict get $variant $switch] was asked for"
        }
    }
}

proc nodes::read_log {path} {
    if {![file exists $path]} {
        error "nodes: no run log $path"
    }
    return [spice::read_file $path]
}

# VARIANTS
# label, capacitance per kind in fF, taps, drains of the taps on the nodes
proc nodes::variant {label added {taps 0} {tap_drains 0}} {
    return [dict create label $label added $added taps $taps tap_drains $tap_drains]
}

proc nodes::variants {} {
    variable kinds
    set variants [list [variant none {}]]
    foreach {kind parameter} $kinds {
        foreach femto {5 10} {
            lappend variants [variant $kind [dict create $kind $femto]]
        }
    }
    set every [dict create]
    foreach {kind parameter} $kinds {
        dict set every $kind 5
    }
    lappend variants [variant taps {} 1] [variant "taps, drains on the nodes" {} 1 1] \
        [variant "every kind" $every] [variant "every kind, taps" $every 1]
    return $variants
}

proc nodes::added_text {variant} {
    set values [lsort -unique [dict values [dict get $variant added]]]
    if {[llength $values] == 0} {
        return 0
    }
    return [join $values ", "]
}

# TABLE
# results: variant index -> corner -> lowest MHz over the IBIAS values
proc nodes::table {variants results} {
    variable corners
    set lines [list "| Net kind | Added (fF) | [join [lmap corner $corners {string cat "Lowest, $corner (MHz)"}] { | }] |"]
    lappend lines "|[string repeat " --- |" [expr {2 + [llength $corners]}]]"
    set index 0
    foreach variant $variants {
        set label [dict get $variant label]
        set cells [list $label [added_text $variant]]
        foreach corner $corners {
            if {![dict exists $results $index $corner]} {
                error "nodes: no figure for $label at $corner"
            }
            lappend cells [format %.1f [dict get $results $index $corner]]
        }
        lappend lines "| [join $cells { | }] |"
        incr index
    }
    return [join $lines \n]
}

# RUNS
proc nodes::command {variant corner current out setup} {
    variable kinds
    set command [list signoff sim study/nodes.toml nodes --schematic --samples 0 -j 1 \
        --corner $corner --at ibias=$current --out $out]
    foreach {kind parameter} $kinds {
        if {[dict exists $variant added $kind]} {
            lappend command --at $parameter=[dict get $variant added $kind]f
        }
    }
    foreach switch {taps tap_drains} {
        if {[dict get $variant $switch]} {
            lappend command --at $switch=1
        }
    }
    foreach {name value} [dict get $setup vars] {
        lappend command -D $name=$value
    }
    return $command
}

# One signoff sim in the project's root, its output beside its own folder
proc nodes::job {index variant corner current work setup} {
    variable root
    set out [file join $work $index.$corner.$current]
    set label [dict get $variant label]
    return [dict create index $index label $label variant $variant corner $corner current $current \
        out $out folder $root kind "signoff sim" log $out.out name "$label at $corner, IBIAS $current ($out.out)" \
        command [command $variant $corner $current $out $setup]]
}

proc nodes::run_log {out} {
    set logs [glob -nocomplain -directory [file join $out spec nodes] */run.log]
    if {[llength $logs] != 1} {
        error "nodes: [llength $logs] run logs under $out, not one"
    }
    return [lindex $logs 0]
}

# EXTRACTED NETLISTS
# ports of a netlist's subcircuit, in order, without its parameters
proc nodes::ports {path cell} {
    foreach statement [spice::statements [spice::read_file $path] [file tail $path]] {
        set words [regexp -all -inline {\S+} [dict get $statement text]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            return [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        }
    }
    error "nodes: $path holds no subcircuit $cell"
}

# Inside an extracted sqc the nets of its sq are flat: xsq/turn is xsq_turn.
proc nodes::flat_names {deck} {
    return [regsub -all {(xdut\.xcore\.xsq[xy])\.xsq\.} $deck {\1.xsq_}]
}

# subcircuits of a netlist without the junctions of their devices
proc nodes::devices {path} {
    set cells [spice::read_cells $path {x c r}]
    dict for {cell body} $cells {
        set elements [lmap element [dict get $body elements] {
            dict set element params [lsearch -all -inline -not -regexp [dict get $element params] {^(ad|as|pd|ps)=}]
        }]
        dict set cells $cell elements $elements
    }
    return $cells
}

proc nodes::setup {extracted from work} {
    variable root
    if {!$extracted} {
        foreach cell {sq sqc} {
            if {[devices [file join $root study nodes_$cell.spice]] ne [devices [file join $root netlist $cell.spice]]} {
                error "nodes: study/nodes_$cell.spice no longer holds the devices of netlist/$cell.spice"
            }
        }
        return [dict create vars {}]
    }
    set vars {}
    foreach cell {sq sqc} {
        set path [file normalize [file join $root $from $cell.spice]]
        if {![file exists $path]} {
            error "nodes: no extracted netlist $path"
        }
        set schematic [ports [file join $root netlist $cell.spice] $cell]
        if {[ports $path $cell] ne $schematic} {
            error "nodes: $path has ports [ports $path $cell], not $schematic"
        }
        lappend vars $cell $path
    }
    set deck [spice::read_file [file join $root study nodes.sp]]
    set renamed [flat_names $deck]
    if {$renamed eq $deck} {
        error "nodes: no net of an sqc's sq to rename in study/nodes.sp"
    }
    set path [file join $work nodes_flat.sp]
    spice::write $path $renamed
    lappend vars deck $path
    return [dict create vars $vars]
}

proc nodes::main {arguments} {
    variable root
    variable corners
    variable currents
    variable parallel
    set extracted 0
    set from build/extracted
    set work /tmp/nodes_study
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -extracted { set extracted 1 }
            -from { set arguments [lassign $arguments from]; set extracted 1 }
            -out { set arguments [lassign $arguments work] }
            default { error "usage: tclsh study/nodes.tcl ?-extracted? ?-from DIR? ?-out DIR?" }
        }
    }
    set work [file normalize $work]
    if {![string match /tmp/* $work]} {
        error "nodes: the runs go under /tmp, not $work"
    }
    file delete -force $work
    file mkdir $work
    set setup [setup $extracted $from $work]

    set variants [variants]
    set jobs {}
    set index 0
    foreach variant $variants {
        foreach corner $corners {
            foreach current $currents {
                lappend jobs [job $index $variant $corner $current $work $setup]
            }
        }
        incr index
    }
    spice::run_jobs $jobs $parallel

    set results [dict create]
    foreach job $jobs {
        set log [run_log [dict get $job out]]
        if {[catch {
            set figures [figures [read_log $log]]
            check_nets $figures
            check_settings $figures [dict get $job variant]
            set value [lowest $figures]
        } message]} {
            error "$message ([dict get $job label] at [dict get $job corner], IBIAS [dict get $job current], $log)"
        }
        set key [list [dict get $job index] [dict get $job corner]]
        if {![dict exists $results {*}$key] || $value < [dict get $results {*}$key]} {
            dict set results {*}$key $value
        }
        if {[dict get $job variant tap_drains]} {
            puts "[dict get $job label] at [dict get $job corner], IBIAS [dict get $job current]:\
                [format %.1f [dict get $figures taps_mirror_na]] nA into MIRROR,\
                [format %.1f [dict get $figures taps_sq_x_na]] and [format %.1f [dict get $figures taps_sq_y_na]] nA\
                into the squarer nodes at zero input"
        }
    }
    puts [expr {$extracted ? "extracted sq and sqc from $from" : "schematic sq and sqc with the junctions of their rows"}]
    puts "lowest bandwidth of IBIAS [join $currents {, }], runs in $work"
    puts [table $variants $results]
}

# signoff's post step: one run in SIGNOFF_DIR
proc nodes::post {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "nodes: SIGNOFF_DIR is not set"
    }
    set figures [figures [read_log [file join $env(SIGNOFF_DIR) run.log]]]
    check_nets $figures
    puts "bw_mhz = [format %.6g [lowest $figures]]"
}

if {[info exists argv0] && [file tail $argv0] eq "nodes.tcl"} {
    if {[catch {
        if {[lindex $argv 0] eq "post"} {
            nodes::post
        } else {
            nodes::main $argv
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
