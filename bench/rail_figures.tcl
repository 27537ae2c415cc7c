# Figures of the rail bench from the files that bench/rail.sp writes.
# Run by signoff after each rail run: tclsh bench/rail_figures.tcl
source [file join [file dirname [file normalize [info script]]] dc_figures.tcl]

namespace eval railfig {
    variable points {plus_plus minus_plus minus_minus}
}

# LOOP GAIN
# wrdata writes the frequency before each vector, so a row holds
# f, Re T, f, Im T.
proc railfig::read_loop {path} {
    if {![file exists $path]} {
        error "rail figures: no loop gain file $path"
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
            error "rail figures: unparsed loop gain line '$line' in [file tail $path]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "rail figures: '$field' in [file tail $path] is not a number"
            }
        }
        lassign $fields frequency real frequency_again imaginary
        if {$frequency <= 0 || abs($frequency - $frequency_again) > 1e-6 * $frequency} {
            error "rail figures: row '$line' of [file tail $path] has no single frequency"
        }
        if {[llength $rows] > 0 && $frequency <= [lindex $rows end 0]} {
            error "rail figures: frequency $frequency in [file tail $path] does not rise"
        }
        lappend rows [list $frequency $real $imaginary]
    }
    if {[llength $rows] < 2} {
        error "rail figures: [file tail $path] holds [llength $rows] frequencies"
    }
    return $rows
}

# Phase is unwrapped from the lowest frequency, where T must be positive.
# Magnitude and phase are interpolated against log f between the two rows
# around each 0 dB crossing, and the least margin over all crossings counts.
proc railfig::margin {rows} {
    set pi [expr {acos(-1.0)}]
    lassign [lindex $rows 0] frequency real imaginary
    if {$real <= 0 || hypot($real, $imaginary) <= 1} {
        error "rail figures: T = $real + j$imaginary at [format %g $frequency] Hz is not a positive loop gain above 1"
    }
    set previous ""
    set logs {}
    foreach row $rows {
        lassign $row frequency real imaginary
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        set previous $phase
        lappend logs [list [expr {log10($frequency)}] [expr {log10(hypot($real, $imaginary))}] $phase]
    }
    set least ""
    foreach before [lrange $logs 0 end-1] after [lrange $logs 1 end] {
        lassign $before f0 m0 p0
        lassign $after f1 m1 p1
        if {($m0 >= 0) == ($m1 >= 0)} {
            continue
        }
        set part [expr {$m0 / ($m0 - $m1)}]
        set crossing [expr {10 ** ($f0 + $part * ($f1 - $f0))}]
        set margin [expr {180.0 + $p0 + $part * ($p1 - $p0)}]
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $crossing]
        }
    }
    if {$least eq ""} {
        error "rail figures: the loop gain never crosses 0 dB"
    }
    return $least
}

# The point of least margin gives both loop figures.
proc railfig::loop_figures {folder} {
    variable points
    set least ""
    foreach point $points {
        if {[catch {margin [read_loop [file join $folder loop_$point.txt]]} result]} {
            error "$result (point $point)"
        }
        if {$least eq "" || [lindex $result 0] < [lindex $least 0]} {
            set least $result
        }
    }
    lassign $least margin crossing
    return [list phase_margin_deg $margin loop_ugf_mhz [expr {$crossing / 1e6}]]
}

# RAIL OVER THE GRID
# rail_grid.txt has the layout of the dc bench's grid, with VDDL and the
# reference rail in place of Iout and the supply current.
proc railfig::grid_figures {path} {
    if {[catch {dcfig::read_grid $path} grid]} {
        error "rail figures: [file tail $path]: $grid"
    }
    set worst ""
    set highest ""
    set lowest ""
    foreach iy $dcfig::inputs {
        foreach ix $dcfig::inputs {
            lassign [dict get $grid $ix,$iy] vddl reference
            set difference [expr {$vddl - $reference}]
            if {$worst eq "" || abs($difference) > abs($worst)} {
                set worst $difference
            }
            if {$highest eq "" || $vddl > $highest} {
                set highest $vddl
            }
            if {$lowest eq "" || $vddl < $lowest} {
                set lowest $vddl
            }
        }
    }
    return [list vddl_error_mv [expr {1e3 * abs($worst)}] vddl_error_signed_mv [expr {1e3 * $worst}] \
        droop_mv [expr {1e3 * ($highest - $lowest)}]]
}

proc railfig::figures {folder} {
    return [concat [loop_figures $folder] [grid_figures [file join $folder rail_grid.txt]]]
}

# MAIN
if {[info exists argv0] && [file tail $argv0] eq "rail_figures.tcl"} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "rail figures: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {railfig::figures $env(SIGNOFF_DIR)} result]} {
        puts stderr $result
        exit 1
    }
    foreach {name value} $result {
        puts "$name = [format %.6g $value]"
    }
}
