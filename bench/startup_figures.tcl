# Settling times of VDDL and OUT after the VDD ramp of the startup bench.
# Run by signoff after each startup run: tclsh bench/startup_figures.tcl
source [file join [file dirname [file normalize [info script]]] dc_figures.tcl]

namespace eval startfig {
    # The bench ramps VDD over 10 us from t = 0 and runs 30 us or more past it.
    variable run_end 40e-6

    # A settling time stands only when the signal then stays in its band for
    # this long before the run ends.
    variable tail 10e-6
}

proc startfig::number {field} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]
}

proc startfig::read_text {path what} {
    if {![file exists $path]} {
        error "startup figures: no $what file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# WAVEFORM
# wrdata writes the scale beside each vector, so a row holds
# time, v(vddl), time, i(vhold).
proc startfig::read_wave {path} {
    set times {}
    set vddl {}
    set out {}
    foreach line [split [read_text $path waveform] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "startup figures: unparsed waveform line '$line'"
        }
        foreach field $fields {
            if {![number $field]} {
                error "startup figures: '$field' in the waveform is not a number"
            }
        }
        lassign $fields time vddl_value time_again out_value
        if {$time != $time_again} {
            error "startup figures: waveform line '$line' has two times"
        }
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "startup figures: the waveform goes back in time at $time s"
        }
        lappend times $time
        lappend vddl $vddl_value
        lappend out $out_value
    }
    if {[llength $times] < 2} {
        error "startup figures: the waveform has [llength $times] points"
    }
    if {[lindex $times 0] != 0} {
        error "startup figures: the waveform starts at [lindex $times 0] s, not at the ramp"
    }
    return [list $times $vddl $out]
}

# FINAL VALUES
# print writes "name = value", one line each.
proc startfig::read_final {path} {
    set final [dict create]
    foreach line [split [read_text $path "final value"] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "startup figures: unparsed final value line '$line'"
        }
        if {![number $value]} {
            error "startup figures: final $name = $value is not a number"
        }
        if {[dict exists $final $name]} {
            error "startup figures: final $name is printed more than once"
        }
        dict set final $name $value
    }
    foreach name {vddl_final out_final} {
        if {![dict exists $final $name]} {
            error "startup figures: final value $name is missing"
        }
    }
    if {[dict get $final vddl_final] <= 0} {
        error "startup figures: VDDL ends at [dict get $final vddl_final] V"
    }
    return $final
}

# SETTLING
# The time at which the signal last leaves the band final +- band,
# interpolated between the last point outside and the next one.
proc startfig::settle {name times values final band} {
    variable tail
    set last_out -1
    set index 0
    foreach value $values {
        if {abs($value - $final) > $band} {
            set last_out $index
        }
        incr index
    }
    set end [lindex $times end]
    if {$last_out == [llength $values] - 1} {
        error "startup figures: $name is still outside its band at the end of the run, [format %.4g [expr {$end * 1e6}]] us"
    }
    if {$last_out < 0} {
        set settled [lindex $times 0]
    } else {
        set t0 [lindex $times $last_out]
        set t1 [lindex $times $last_out+1]
        set x0 [lindex $values $last_out]
        set x1 [lindex $values $last_out+1]
        set edge [expr {$x0 > $final ? $final + $band : $final - $band}]
        set settled [expr {$t0 + ($t1 - $t0) * ($x0 - $edge) / ($x0 - $x1)}]
    }
    if {$end - $settled < $tail} {
        error "startup figures: $name settles at [format %.4g [expr {$settled * 1e6}]] us, too near the end of the run at [format %.4g [expr {$end * 1e6}]] us to tell"
    }
    return $settled
}

proc startfig::figures {wave final grid} {
    variable run_end
    lassign $wave times vddl out
    set end [lindex $times end]
    if {$end < $run_end} {
        error "startup figures: the run ends at [format %.4g [expr {$end * 1e6}]] us, before [format %.4g [expr {$run_end * 1e6}]] us"
    }
    set fs [lindex [dcfig::full_scale $grid] 0]
    if {!($fs > 0)} {
        error "startup figures: the grid has no gain"
    }
    set vddl_final [dict get $final vddl_final]
    set vddl_settle [settle VDDL $times $vddl $vddl_final [expr {0.01 * $vddl_final}]]
    set out_settle [settle OUT $times $out [dict get $final out_final] [expr {0.01 * $fs}]]
    return [list startup_us [expr {max($vddl_settle, $out_settle) * 1e6}] \
        vddl_settle_us [expr {$vddl_settle * 1e6}] out_settle_us [expr {$out_settle * 1e6}]]
}

proc startfig::figures_in {folder} {
    set wave [read_wave [file join $folder startup.txt]]
    set final [read_final [file join $folder final.txt]]
    set grid [dcfig::read_grid [file join $folder grid.txt]]
    return [figures $wave $final $grid]
}

# MAIN
if {[info exists argv0] && [file tail $argv0] eq "startup_figures.tcl"} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "startup figures: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {startfig::figures_in $env(SIGNOFF_DIR)} result]} {
        puts stderr $result
        exit 1
    }
    foreach {name value} $result {
        puts "$name = [format %.6g $value]"
    }
}
