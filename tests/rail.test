# RAIL BENCH FIGURES

source [file join [pwd] bench rail_figures.tcl]

set scratch [file join [::tcltest::temporaryDirectory] powcells_rail]
file delete -force $scratch
file mkdir $scratch

# A made-up loop gain T = gain / ((1 + jf/f1) (1 + jf/f2)) from 1 kHz to
# 10 GHz at 50 points a decade, written as wrdata would.
proc made_up_loop {path gain f1 f2 {sign 1}} {
    set channel [open $path w]
    for {set step 0} {$step <= 350} {incr step} {
        set f [expr {10 ** (3 + $step / 50.0)}]
        set a [expr {$f / $f1}]
        set b [expr {$f / $f2}]
        # 1 / ((1 + ja) (1 + jb)) = ((1 - ab) - j(a + b)) / ((1 + a^2) (1 + b^2))
        set scale [expr {$sign * $gain / ((1 + $a * $a) * (1 + $b * $b))}]
        puts $channel [format "%.10e %.10e %.10e %.10e" $f [expr {$scale * (1 - $a * $b)}] \
            $f [expr {-$scale * ($a + $b)}]]
    }
    close $channel
}

# A two-pole loop with its first pole at 1 kHz that crosses 0 dB at ugf with
# the given margin.
proc loop_with_margin {path ugf margin} {
    set pi [expr {acos(-1.0)}]
    set first [expr {atan($ugf / 1e3) * 180.0 / $pi}]
    set f2 [expr {$ugf / tan((180.0 - $margin - $first) * $pi / 180.0)}]
    set gain [expr {sqrt((1 + ($ugf / 1e3) ** 2) * (1 + ($ugf / $f2) ** 2))}]
    made_up_loop $path $gain 1e3 $f2
}

# A grid of VDDL and the reference rail as rail_grid.txt holds it; offsets
# are in mV against a rail of 2.426 V, by grid index (the outer sweep is Iy).
proc made_up_rail_grid {path {vddl_offsets {}} {reference 2.426}} {
    set channel [open $path w]
    set index 0
    foreach iy $dcfig::inputs {
        foreach ix $dcfig::inputs {
            set offset [expr {[dict exists $vddl_offsets $index] ? [dict get $vddl_offsets $index] : 0.0}]
            puts $channel [format "%g %.10e %g %.10e" $ix [expr {$reference + 1e-3 * $offset}] $ix $reference]
            incr index
        }
        puts $channel ""
    }
    close $channel
}

proc rail_rewrite {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub $from $text $to]
    close $channel
}

set loop_file [file join $scratch loop.txt]
set rail_grid_file [file join $scratch rail_grid.txt]

# LOOP GAIN
# Hand values: with poles at 1 kHz and 10 MHz and a gain of sqrt(2 (1 + 1e8)),
# |T| = 1 at 10 MHz, where the phase is -atan(1e4) - 45 = -134.994 degrees.
test rail-hand-margin "two-pole loop gain: margin and unity-gain frequency by hand" -body {
    made_up_loop $loop_file [expr {sqrt(2 * (1 + 1e8))}] 1e3 1e7
    lassign [railfig::margin [railfig::read_loop $loop_file]] margin crossing
    list [format %.1f $margin] [format %.2f [expr {$crossing / 1e6}]]
} -result {45.0 10.00}

test rail-margin-past "margin just under 60 degrees" -body {
    loop_with_margin $loop_file 30e6 59.9
    expr {[lindex [railfig::margin [railfig::read_loop $loop_file]] 0] < 60}
} -result 1

test rail-margin-inside "margin just over 60 degrees" -body {
    loop_with_margin $loop_file 30e6 60.1
    expr {[lindex [railfig::margin [railfig::read_loop $loop_file]] 0] >= 60}
} -result 1

test rail-negative-loop "a loop gain negative at 1 kHz fails" -body {
    made_up_loop $loop_file [expr {sqrt(2 * (1 + 1e8))}] 1e3 1e7 -1
    railfig::margin [railfig::read_loop $loop_file]
} -returnCodes error -match glob -result {*not a positive loop gain*}

test rail-no-crossing "a loop gain that stays above 0 dB fails" -body {
    made_up_loop $loop_file 1e9 1e3 1e9
    railfig::margin [railfig::read_loop $loop_file]
} -returnCodes error -match glob -result {*never crosses 0 dB*}

test rail-low-gain "a loop gain below 0 dB at 1 kHz fails" -body {
    made_up_loop $loop_file 0.5 1e3 1e7
    railfig::margin [railfig::read_loop $loop_file]
} -returnCodes error -match glob -result {*not a positive loop gain above 1*}

# Each point has its own crossing, so the unity-gain frequency shows which
# point gave the margin.
test rail-least-first "the least margin is picked when its point comes first" -body {
    loop_with_margin [file join $scratch loop_plus_plus.txt] 20e6 55
    loop_with_margin [file join $scratch loop_minus_plus.txt] 30e6 70
    loop_with_margin [file join $scratch loop_minus_minus.txt] 40e6 65
    set f [railfig::loop_figures $scratch]
    list [format %.1f [dict get $f phase_margin_deg]] [format %.1f [dict get $f loop_ugf_mhz]]
} -result {55.0 20.0}

test rail-least-last "the least margin is picked when its point comes last" -body {
    loop_with_margin [file join $scratch loop_plus_plus.txt] 20e6 65
    loop_with_margin [file join $scratch loop_minus_plus.txt] 30e6 70
    loop_with_margin [file join $scratch loop_minus_minus.txt] 40e6 55
    set f [railfig::loop_figures $scratch]
    list [format %.1f [dict get $f phase_margin_deg]] [format %.1f [dict get $f loop_ugf_mhz]]
} -result {55.0 40.0}

test rail-missing-loop "a missing loop gain file fails" -body {
    foreach point $railfig::points {
        loop_with_margin [file join $scratch loop_$point.txt] 30e6 70
    }
    file delete [file join $scratch loop_minus_plus.txt]
    railfig::loop_figures $scratch
} -returnCodes error -match glob -result {*no loop gain file*minus_plus*}

test rail-garbled-loop "a garbled loop gain value fails" -body {
    loop_with_margin $loop_file 30e6 70
    rail_rewrite $loop_file {e\+07 } {e+0x7 }
    railfig::read_loop $loop_file
} -returnCodes error -match glob -result {*not a number*}

test rail-short-loop-line "a loop gain line without its imaginary part fails" -body {
    loop_with_margin $loop_file 30e6 70
    rail_rewrite $loop_file {(\n\S+ \S+ \S+) \S+\n} "\\1\n"
    railfig::read_loop $loop_file
} -returnCodes error -match glob -result {*unparsed loop gain line*}

test rail-empty-loop "an empty loop gain file fails" -body {
    close [open $loop_file w]
    railfig::read_loop $loop_file
} -returnCodes error -match glob -result {*holds 0 frequencies*}

test rail-falling-frequency "a loop gain file out of order fails" -body {
    loop_with_margin $loop_file 30e6 70
    set channel [open $loop_file]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $loop_file w]
    puts $channel [join [lreplace $rows 0 1 [lindex $rows 1] [lindex $rows 0]] \n]
    close $channel
    railfig::read_loop $loop_file
} -returnCodes error -match glob -result {*does not rise*}

# RAIL OVER THE GRID

test rail-hand-grid "VDDL error and droop by hand" -body {
    made_up_rail_grid $rail_grid_file {0 -1.5 7 -2.25 12 0.5}
    set f [railfig::grid_figures $rail_grid_file]
    list [format %.3f [dict get $f vddl_error_mv]] [format %.3f [dict get $f vddl_error_signed_mv]] \
        [format %.3f [dict get $f droop_mv]]
} -result {2.250 -2.250 2.750}

test rail-error-worst-first "the largest |error| is picked when it comes first" -body {
    made_up_rail_grid $rail_grid_file {2 -6 22 4}
    set f [railfig::grid_figures $rail_grid_file]
    list [format %.2f [dict get $f vddl_error_mv]] [format %.2f [dict get $f vddl_error_signed_mv]]
} -result {6.00 -6.00}

test rail-error-worst-last "the largest |error| is picked when it comes last" -body {
    made_up_rail_grid $rail_grid_file {2 4 22 -6}
    set f [railfig::grid_figures $rail_grid_file]
    list [format %.2f [dict get $f vddl_error_mv]] [format %.2f [dict get $f vddl_error_signed_mv]]
} -result {6.00 -6.00}

test rail-error-positive "a positive error keeps its sign" -body {
    made_up_rail_grid $rail_grid_file {2 -4 22 6}
    format %.2f [dict get [railfig::grid_figures $rail_grid_file] vddl_error_signed_mv]
} -result 6.00

test rail-droop-high-first "droop when the highest VDDL comes before the lowest" -body {
    made_up_rail_grid $rail_grid_file {1 3 23 -2}
    format %.2f [dict get [railfig::grid_figures $rail_grid_file] droop_mv]
} -result 5.00

test rail-droop-low-first "droop when the lowest VDDL comes before the highest" -body {
    made_up_rail_grid $rail_grid_file {1 -2 23 3}
    format %.2f [dict get [railfig::grid_figures $rail_grid_file] droop_mv]
} -result 5.00

test rail-error-past "VDDL error just past 10 mV" -body {
    set offsets {}
    for {set index 0} {$index < 25} {incr index} {
        dict set offsets $index -10.05
    }
    made_up_rail_grid $rail_grid_file $offsets
    set f [railfig::grid_figures $rail_grid_file]
    list [expr {[dict get $f vddl_error_mv] > 10}] [format %.2f [dict get $f droop_mv]]
} -result {1 0.00}

test rail-droop-past "droop just past the 5 mV of the droop row" -body {
    made_up_rail_grid $rail_grid_file {0 2.52 24 -2.52}
    set f [railfig::grid_figures $rail_grid_file]
    list [expr {[dict get $f droop_mv] > 5}] [expr {[dict get $f vddl_error_mv] < 10}]
} -result {1 1}

test rail-droop-inside "droop just inside the 5 mV of the droop row" -body {
    made_up_rail_grid $rail_grid_file {0 2.48 24 -2.48}
    set f [railfig::grid_figures $rail_grid_file]
    dict get $f droop_mv
} -match glob -result {4.9*}

test rail-missing-grid "a missing grid file fails" -body {
    railfig::grid_figures [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {rail figures: nothing.txt: *no grid file*}

test rail-garbled-grid "a garbled grid value fails" -body {
    made_up_rail_grid $rail_grid_file
    rail_rewrite $rail_grid_file {2\.4260000000e\+00} {2.42600x0e+00}
    railfig::grid_figures $rail_grid_file
} -returnCodes error -match glob -result {*not a number*}

test rail-short-grid "a grid with a missing point fails" -body {
    made_up_rail_grid $rail_grid_file
    rail_rewrite $rail_grid_file {\n[^\n]+\n*$} "\n"
    railfig::grid_figures $rail_grid_file
} -returnCodes error -match glob -result {*not 25*}

# THE SCRIPT AS SIGNOFF RUNS IT
proc run_rail_figures {folder} {
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh bench/rail_figures.tcl 2>@1} output]
    list $status [llength [regexp -all -inline -line {^\w+ = \S+$} $output]]
}

proc good_rail_folder {folder} {
    file delete -force $folder
    file mkdir $folder
    foreach point $railfig::points ugf {20e6 30e6 40e6} {
        loop_with_margin [file join $folder loop_$point.txt] $ugf 70
    }
    made_up_rail_grid [file join $folder rail_grid.txt] {3 -1}
}

test rail-script-figures "the script prints five figures from good files" -body {
    set folder [file join $scratch run]
    good_rail_folder $folder
    run_rail_figures $folder
} -result {0 5}

test rail-script-missing-loop "no figure and a failed exit without a loop gain file" -body {
    set folder [file join $scratch run]
    good_rail_folder $folder
    file delete [file join $folder loop_minus_minus.txt]
    run_rail_figures $folder
} -result {1 0}

test rail-script-no-crossing "no figure and a failed exit when T never crosses 0 dB" -body {
    set folder [file join $scratch run]
    good_rail_folder $folder
    made_up_loop [file join $folder loop_minus_plus.txt] 1e9 1e3 1e9
    run_rail_figures $folder
} -result {1 0}

test rail-script-missing-grid "no figure and a failed exit without the grid" -body {
    set folder [file join $scratch run]
    good_rail_folder $folder
    file delete [file join $folder rail_grid.txt]
    run_rail_figures $folder
} -result {1 0}

# THE CELLS OF THE BENCH
# bench/rail.sp instantiates the cells of mult4q itself so that it can open the
# loop. Its lines must stay those of netlist/mult4q.spice but for YG.

proc subckt_lines {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt]} {
            set inside [string equal -nocase [lindex $fields 1] $name]
            if {$inside} {
                lappend lines $fields
            }
        } elseif {[string equal -nocase [lindex $fields 0] .ends]} {
            set inside 0
        } elseif {$inside && [string match -nocase x* [lindex $fields 0]]} {
            lappend lines $fields
        }
    }
    if {[llength $lines] == 0} {
        error "no subckt $name in $path"
    }
    return $lines
}

# Each difference is listed as instance, port, node in mult4q, node in the bench.
proc instance_differences {block bench rail_ports} {
    set differences {}
    set block [lrange $block 1 end]
    set bench [lrange $bench 1 end]
    if {[llength $block] != [llength $bench]} {
        return [list count [llength $block] [llength $bench]]
    }
    foreach ours $block theirs $bench {
        set name [lindex $ours 0]
        if {$name ne [lindex $theirs 0] || [llength $ours] != [llength $theirs]} {
            lappend differences $name line [join $ours] [join $theirs]
            continue
        }
        for {set index 1} {$index < [llength $ours]} {incr index} {
            set node [lindex $ours $index]
            set other [lindex $theirs $index]
            if {$node ne $other} {
                set port [expr {[lindex $ours end] eq "rail" ? [lindex $rail_ports [expr {$index - 1}]] : $index}]
                lappend differences $name $port $node $other
            }
        }
    }
    return $differences
}

set rail_ports [lrange [lindex [subckt_lines netlist/rail.spice rail] 0] 2 end]

test rail-bench-cells "the bench holds mult4q's cells with YG on its own node" -body {
    instance_differences [subckt_lines netlist/mult4q.spice mult4q] \
        [subckt_lines bench/rail.sp mult4q_open] $rail_ports
} -result {XRAIL YG Y YG}

test rail-bench-ports "the bench's block has mult4q's ports and both sides of the break" -body {
    set block [lrange [lindex [subckt_lines netlist/mult4q.spice mult4q] 0] 2 end]
    set bench [lrange [lindex [subckt_lines bench/rail.sp mult4q_open] 0] 2 end]
    expr {$bench eq [concat $block Y YG]}
} -result 1

test rail-bench-drift "a node changed in a cell line is found" -body {
    set bench [subckt_lines bench/rail.sp mult4q_open]
    set bench [lreplace $bench end end [lreplace [lindex $bench end] 2 2 VDD]]
    instance_differences [subckt_lines netlist/mult4q.spice mult4q] $bench $rail_ports
} -result {XRAIL YG Y YG XCORE 2 VSS VDD}

file delete -force $scratch
