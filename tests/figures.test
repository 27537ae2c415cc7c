# DC BENCH FIGURES

source [file join [pwd] bench dc_figures.tcl]
source [file join [pwd] bench ac_figures.tcl]

# A made-up grid Iout = k Ix Iy + a Ix^2 + c, written as wrdata would.
proc made_up_grid {path gain square offset {supply 100e-6}} {
    set channel [open $path w]
    foreach iy $dcfig::inputs {
        foreach ix $dcfig::inputs {
            set out [expr {$gain * $ix * $iy + $square * $ix * $ix + $offset}]
            puts $channel [format "%g %.12e %g %.12e" $ix $out $ix $supply]
        }
        puts $channel ""
    }
    close $channel
}

set scratch [file join [::tcltest::temporaryDirectory] powcells_figures]
file mkdir $scratch
set grid_file [file join $scratch grid.txt]

# Hand values: with k = 17860 /A, FS = k (10 uA)^2 = 1.786 uA. a = 0.015 k
# gives feedthrough a (10 uA)^2 / FS = 1.5%. On a sweep of Ix the a Ix^2 part
# leaves a line at its mean of 50 a uA^2, so linearity is 50 a uA^2 / FS = 0.75%.
test figures-hand "made-up grid: FS, feedthrough and linearity by hand" -body {
    made_up_grid $grid_file 17860 [expr {0.015 * 17860}] 20e-9
    set f [dcfig::figures [dcfig::read_grid $grid_file]]
    list [format %.4f [dict get $f fs_ua]] [format %.3f [dict get $f feedthrough_pct]] \
        [format %.3f [dict get $f linearity_pct]] [format %.3f [dict get $f offset_pct]] [dict get $f gain_sign]
} -result {1.7860 1.500 0.750 1.120 1}

test figures-negative-gain "a grid that sinks the product has gain sign -1" -body {
    made_up_grid $grid_file -17860 0 0
    dict get [dcfig::figures [dcfig::read_grid $grid_file]] gain_sign
} -result -1

test figures-feedthrough-past "feedthrough just past 2%" -body {
    made_up_grid $grid_file 17860 [expr {0.0201 * 17860}] 0
    expr {[dict get [dcfig::figures [dcfig::read_grid $grid_file]] feedthrough_pct] > 2}
} -result 1

test figures-linearity-past "linearity just past 2%" -body {
    made_up_grid $grid_file 17860 [expr {0.0402 * 17860}] 0
    expr {[dict get [dcfig::figures [dcfig::read_grid $grid_file]] linearity_pct] > 2}
} -result 1

test figures-feedthrough-worst-y "feedthrough picks the worse input, Iy here" -body {
    set channel [open $grid_file w]
    foreach iy $dcfig::inputs {
        foreach ix $dcfig::inputs {
            set out [expr {17860 * $ix * $iy + 0.005 * 17860 * $ix * $ix + 0.01 * 17860 * $iy * $iy}]
            puts $channel [format "%g %.12e %g 1e-4" $ix $out $ix]
        }
    }
    close $channel
    format %.2f [dict get [dcfig::figures [dcfig::read_grid $grid_file]] feedthrough_pct]
} -result 1.00

test figures-feedthrough-worst-x "feedthrough picks the worse input, Ix here" -body {
    set channel [open $grid_file w]
    foreach iy $dcfig::inputs {
        foreach ix $dcfig::inputs {
            set out [expr {17860 * $ix * $iy + 0.01 * 17860 * $ix * $ix + 0.005 * 17860 * $iy * $iy}]
            puts $channel [format "%g %.12e %g 1e-4" $ix $out $ix]
        }
    }
    close $channel
    format %.2f [dict get [dcfig::figures [dcfig::read_grid $grid_file]] feedthrough_pct]
} -result 1.00

test figures-supply-greatest "supply takes the greatest current, wherever it is" -body {
    set channel [open $grid_file w]
    set index 0
    foreach iy $dcfig::inputs {
        foreach ix $dcfig::inputs {
            set supply [expr {$index == 3 ? 130e-6 : ($index == 20 ? 120e-6 : 100e-6)}]
            puts $channel [format "%g %.12e %g %.12e" $ix [expr {17860 * $ix * $iy}] $ix $supply]
            incr index
        }
    }
    close $channel
    format %.1f [dict get [dcfig::figures [dcfig::read_grid $grid_file]] idd_ua]
} -result 130.0

test figures-short-grid "a grid with a missing point fails" -body {
    made_up_grid $grid_file 17860 0 0
    set channel [open $grid_file]
    set lines [lrange [split [read $channel] \n] 0 end-3]
    close $channel
    set channel [open $grid_file w]
    puts $channel [join $lines \n]
    close $channel
    dcfig::read_grid $grid_file
} -returnCodes error -match glob -result {*not 25*}

test figures-garbled-grid "a garbled grid value fails" -body {
    made_up_grid $grid_file 17860 0 0
    set channel [open $grid_file]
    set text [read $channel]
    close $channel
    set channel [open $grid_file w]
    puts $channel [regsub {1\.000000000000e-04} $text {1.0e-0x4}]
    close $channel
    dcfig::read_grid $grid_file
} -returnCodes error -match glob -result {*not a number*}

test figures-swapped-grid "a grid in the wrong order fails" -body {
    made_up_grid $grid_file 17860 0 0
    set channel [open $grid_file]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $grid_file w]
    puts $channel [join [lreplace $rows 0 1 [lindex $rows 1] [lindex $rows 0]] \n]
    close $channel
    dcfig::read_grid $grid_file
} -returnCodes error -match glob -result {*expected*}

test figures-missing-grid "a missing grid file fails" -body {
    dcfig::read_grid [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*no grid file*}

# AC BENCH FIGURE

test ac-lowest-first "the lowest bandwidth is picked when it comes first" -body {
    lowest_bandwidth "bandwidth_ix_at_10u = 2e7\nbandwidth_ix_at_-10u = 5e7\nbandwidth_iy_at_10u = 6e7\nbandwidth_iy_at_-10u = 7e7\n"
} -result 2e7

test ac-lowest-last "the lowest bandwidth is picked when it comes last" -body {
    lowest_bandwidth "bandwidth_ix_at_10u = 7e7\nbandwidth_ix_at_-10u = 5e7\nbandwidth_iy_at_10u = 6e7\nbandwidth_iy_at_-10u = 2e7\n"
} -result 2e7

test ac-missing "a missing bandwidth fails" -body {
    lowest_bandwidth "bandwidth_ix_at_10u = 7e7\nbandwidth_ix_at_-10u = 5e7\nbandwidth_iy_at_10u = 6e7\n"
} -returnCodes error -match glob -result {*missing*}

test ac-garbled "a garbled bandwidth fails" -body {
    lowest_bandwidth "bandwidth_ix_at_10u = 7e7\nbandwidth_ix_at_-10u = 5e7\nbandwidth_iy_at_10u = 6e7\nbandwidth_iy_at_-10u = x\n"
} -returnCodes error -match glob -result {*not a frequency*}

file delete -force $scratch
