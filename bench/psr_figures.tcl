# Figures of the psr bench from its 5x5 grid (for FS) and its 1 MHz runs.
# Run by signoff after each psr run: tclsh bench/psr_figures.tcl
source [file join [file dirname [file normalize [info script]]] dc_figures.tcl]

namespace eval psrfig {
    variable levels {-10e-6 0.0 10e-6}
    variable runs {all vdd receiver inject_vddl inject_vcn inject_vbo}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# RIPPLE FILE
# One source line (pin voltage, output admittance, supply transfer), then for
# each run and point: run ix iy |Iout| |VDDL| |VCN| |VBO|.
proc psrfig::level {value} {
    variable levels
    foreach level $levels {
        if {abs($value - $level) < 1e-9} {
            return $level
        }
    }
    error "psr figures: $value is not one of the input levels $levels"
}

proc psrfig::magnitude {field} {
    variable number
    if {![regexp $number $field]} {
        error "psr figures: '$field' in the ripple file is not a number"
    }
    if {$field <= 0} {
        error "psr figures: a ripple of $field is not a magnitude"
    }
    return [expr {double($field)}]
}

proc psrfig::read_ripple {path} {
    variable runs
    variable levels
    variable number
    if {![file exists $path]} {
        error "psr figures: no ripple file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set table [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set run [lindex $fields 0]
        if {$run eq "source" && [llength $fields] == 4} {
            if {[dict exists $table source]} {
                error "psr figures: the source line comes twice"
            }
            set values {}
            foreach field [lrange $fields 1 end] {
                lappend values [magnitude $field]
            }
            dict set table source $values
            continue
        }
        if {[lsearch -exact $runs $run] < 0 || [llength $fields] != 7} {
            error "psr figures: unparsed line '$line'"
        }
        foreach field [lrange $fields 1 2] {
            if {![regexp $number $field]} {
                error "psr figures: '$field' in the ripple file is not a number"
            }
        }
        set key [list $run [level [lindex $fields 1]] [level [lindex $fields 2]]]
        if {[dict exists $table $key]} {
            error "psr figures: $key comes twice"
        }
        set values {}
        foreach field [lrange $fields 3 end] {
            lappend values [magnitude $field]
        }
        dict set table $key $values
    }
    if {![dict exists $table source]} {
        error "psr figures: no source line in $path"
    }
    foreach run $runs {
        foreach iy $levels {
            foreach ix $levels {
                if {![dict exists $table [list $run $ix $iy]]} {
                    error "psr figures: no $run run at Ix = $ix, Iy = $iy"
                }
            }
        }
    }
    return $table
}

# one value of a run: iout, vddl, vcn or vbo
proc psrfig::value {table run ix iy name} {
    set index [lsearch -exact {iout vddl vcn vbo} $name]
    return [lindex [dict get $table [list $run $ix $iy]] $index]
}

# FIGURES
proc psrfig::db {fs ripple} {
    if {!($ripple > 0)} {
        error "psr figures: a ripple of $ripple has no dB"
    }
    return [expr {20.0 * log10($fs / $ripple)}]
}

# the point with the largest OUT ripple when every supply ripples
proc psrfig::worst_point {table} {
    variable levels
    set worst ""
    foreach iy $levels {
        foreach ix $levels {
            set ripple [value $table all $ix $iy iout]
            if {$worst eq "" || $ripple > $largest} {
                set largest $ripple
                set worst [list $ix $iy]
            }
        }
    }
    return $worst
}

# OUT ripple through one node when the block's VDD ripples alone: OUT's
# response to the node's voltage, from the run that injects into the node,
# times the node's ripple in the vdd run.
proc psrfig::node_share {table ix iy node} {
    set gain [expr {[value $table inject_$node $ix $iy iout] / [value $table inject_$node $ix $iy $node]}]
    return [expr {$gain * [value $table vdd $ix $iy $node]}]
}

# Each path is read at the worst point of psr_db, where it adds to the ripple
# that the row judges.
proc psrfig::figures {grid table} {
    lassign [dcfig::full_scale $grid] fs gain
    if {!($fs > 0)} {
        error "psr figures: the grid has no gain"
    }
    lassign [worst_point $table] ix iy
    set ripple [value $table all $ix $iy iout]
    lassign [dict get $table source] pin admittance transfer
    return [list \
        psr_db [db $fs $ripple] \
        psr_rail_db [db $fs [node_share $table $ix $iy vddl]] \
        psr_reference_db [db $fs [value $table receiver $ix $iy iout]] \
        psr_vcn_db [db $fs [node_share $table $ix $iy vcn]] \
        psr_vbo_db [db $fs [node_share $table $ix $iy vbo]] \
        psr_vdd_db [db $fs [value $table vdd $ix $iy iout]] \
        psr_worst_ix_ua [expr {$ix * 1e6}] \
        psr_worst_iy_ua [expr {$iy * 1e6}] \
        ripple_na [expr {$ripple * 1e9}] \
        fs_ua [expr {$fs * 1e6}] \
        ibias_pin_v $pin \
        ibias_source_ns [expr {$admittance * 1e9}] \
        ibias_supply_ns [expr {$transfer * 1e9}]]
}

# MAIN
if {[info exists argv0] && [file tail $argv0] eq "psr_figures.tcl"} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "psr figures: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        psrfig::figures [dcfig::read_grid [file join $env(SIGNOFF_DIR) grid.txt]] \
            [psrfig::read_ripple [file join $env(SIGNOFF_DIR) psr.txt]]
    } result]} {
        puts stderr $result
        exit 1
    }
    foreach {name value} $result {
        puts "$name = [format %.6g $value]"
    }
}
