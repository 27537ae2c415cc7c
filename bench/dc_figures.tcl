# Figures of the dc bench from its 5x5 grid, as signoff/mult4q.limits.toml
# defines them. Run by signoff after each dc run: tclsh bench/dc_figures.tcl
namespace eval dcfig {
    variable inputs {-10e-6 -5e-6 0.0 5e-6 10e-6}
}

# GRID
# wrdata writes the scale and the value of each vector, so a row holds
# ix, iout, ix, idd; the outer sweep is iy.
proc dcfig::read_grid {path} {
    variable inputs
    if {![file exists $path]} {
        error "dc figures: no grid file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "dc figures: unparsed grid line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "dc figures: '$field' in the grid is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] != 25} {
        error "dc figures: the grid has [llength $rows] points, not 25"
    }
    set grid [dict create]
    set index 0
    foreach iy $inputs {
        foreach ix $inputs {
            lassign [lindex $rows $index] scale iout scale_again idd
            if {abs($scale - $ix) > 1e-9 || abs($scale_again - $ix) > 1e-9} {
                error "dc figures: grid point $index is at Ix = $scale, expected $ix"
            }
            dict set grid $ix,$iy [list $iout $idd]
            incr index
        }
    }
    return $grid
}

proc dcfig::out {grid ix iy} {
    return [lindex [dict get $grid $ix,$iy] 0]
}

# FIGURES
# k is the least-squares gain of Iout - Iout(0,0) against Ix*Iy; FS = |k| (10 uA)^2.
proc dcfig::full_scale {grid} {
    variable inputs
    set zero [out $grid 0.0 0.0]
    set numerator 0.0
    set denominator 0.0
    foreach iy $inputs {
        foreach ix $inputs {
            set product [expr {$ix * $iy}]
            set numerator [expr {$numerator + $product * ([out $grid $ix $iy] - $zero)}]
            set denominator [expr {$denominator + $product * $product}]
        }
    }
    set gain [expr {$numerator / $denominator}]
    return [list [expr {abs($gain) * 1e-10}] $gain]
}

# largest deviation from the least-squares line of one sweep
proc dcfig::line_deviation {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) * ($x - $mean_x)}]
    }
    set slope [expr {$sxy / $sxx}]
    set worst 0.0
    foreach x $xs y $ys {
        set deviation [expr {abs($y - $mean_y - $slope * ($x - $mean_x))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

proc dcfig::linearity {grid fs} {
    variable inputs
    set worst 0.0
    foreach held {-10e-6 -5e-6 5e-6 10e-6} {
        set along_x {}
        set along_y {}
        foreach swept $inputs {
            lappend along_x [out $grid $swept $held]
            lappend along_y [out $grid $held $swept]
        }
        foreach ys [list $along_x $along_y] {
            set deviation [line_deviation $inputs $ys]
            if {$deviation > $worst} {
                set worst $deviation
            }
        }
    }
    return [expr {100.0 * $worst / $fs}]
}

proc dcfig::feedthrough {grid fs} {
    set zero [out $grid 0.0 0.0]
    set worst 0.0
    foreach {ix iy} {10e-6 0.0 -10e-6 0.0 0.0 10e-6 0.0 -10e-6} {
        set deviation [expr {abs([out $grid $ix $iy] - $zero)}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return [expr {100.0 * $worst / $fs}]
}

proc dcfig::supply {grid} {
    set worst -1e9
    dict for {point values} $grid {
        set worst [expr {max($worst, [lindex $values 1])}]
    }
    return $worst
}

proc dcfig::figures {grid} {
    lassign [full_scale $grid] fs gain
    if {$fs <= 0} {
        error "dc figures: the grid has no gain"
    }
    set offset [expr {100.0 * [out $grid 0.0 0.0] / $fs}]
    return [list fs_ua [expr {$fs * 1e6}] gain_sign [expr {$gain > 0 ? 1 : -1}] \
        linearity_pct [linearity $grid $fs] feedthrough_pct [feedthrough $grid $fs] \
        offset_pct $offset untrimmed_offset_pct $offset idd_ua [expr {[supply $grid] * 1e6}]]
}

# MAIN
if {[info exists argv0] && [file tail $argv0] eq "dc_figures.tcl"} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "dc figures: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {dcfig::figures [dcfig::read_grid [file join $env(SIGNOFF_DIR) grid.txt]]} result]} {
        puts stderr $result
        exit 1
    }
    foreach {name value} $result {
        puts "$name = [format %.6g $value]"
    }
}
