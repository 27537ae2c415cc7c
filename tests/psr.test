# PSR BENCH FIGURES

source [file join [pwd] bench psr_figures.tcl]

# A made-up grid Iout = k Ix Iy, written as wrdata would, so FS = k (10 uA)^2.
proc psr_grid {path gain} {
    set channel [open $path w]
    foreach iy $dcfig::inputs {
        foreach ix $dcfig::inputs {
            puts $channel [format "%g %.12e %g 1.1e-04" $ix [expr {$gain * $ix * $iy}] $ix]
        }
    }
    close $channel
}

# A made-up ripple file as bench/psr.sp echoes it. Lines named in changes
# ("run ix iy") take other values, or are left out when the value is empty.
proc psr_ripple {path {changes {}} {source {1.26172 4.06384E-08 4.06384E-08}}} {
    set values [dict create \
        all {1e-9 1e-3 1e-3 1e-3} \
        vdd {5e-10 1e-3 1e-3 1e-3} \
        receiver {5e-10 1e-3 1e-3 1e-3} \
        inject_vddl {1e-3 250 25 20} \
        inject_vcn {0.1 3000 4e5 100} \
        inject_vbo {0.05 120 250 2e5}]
    set channel [open $path w]
    if {$source ne ""} {
        puts $channel "source $source"
    }
    foreach iy {-10e-6 0 10e-6} {
        foreach ix {-10e-6 0 10e-6} {
            foreach run $psrfig::runs {
                set line [dict get $values $run]
                if {[dict exists $changes "$run $ix $iy"]} {
                    set line [dict get $changes "$run $ix $iy"]
                    if {$line eq ""} {
                        continue
                    }
                }
                puts $channel "$run $ix $iy $line"
            }
        }
    }
    close $channel
}

proc psr_figures {} {
    global grid_file ripple_file
    psrfig::figures [dcfig::read_grid $grid_file] [psrfig::read_ripple $ripple_file]
}

proc psr_rounded {figures names} {
    set result {}
    foreach name $names {
        lappend result [format %.2f [dict get $figures $name]]
    }
    return $result
}

set scratch [file join [::tcltest::temporaryDirectory] powcells_psr]
file mkdir $scratch
set grid_file [file join $scratch grid.txt]
set ripple_file [file join $scratch psr.txt]

# DB CONVERSION
# 20 log10(1 uA / 10 nA) = 40 dB, and 20 log10(0.772652 / 0.00485212) = 44.04 dB.
test psr-db-hand "dB of FS over the ripple by hand" -body {
    list [format %.2f [psrfig::db 1e-6 1e-8]] [format %.2f [psrfig::db 0.772652e-6 4.85212e-9]]
} -result {40.00 44.04}

test psr-db-zero "a zero ripple has no dB" -body {
    psrfig::db 1e-6 0.0
} -returnCodes error -match glob -result {*no dB*}

# Hand values at the worst point (+10, -10) uA, FS = 1 uA. Rail: 1e-3 A / 250 V
# = 4 uA/V times 1 mV of VDDL is 4 nA, 47.96 dB. Reference 2 nA, 53.98 dB.
# VCN: 0.1 / 4e5 = 0.25 uA/V times 1 mV, 72.04 dB. VBO: 0.05 / 2e5 times
# 0.4 mV, 80.00 dB. VDD alone 5 nA, 46.02 dB.
test psr-hand "made-up runs: psr_db and each path by hand" -body {
    psr_grid $grid_file 1e4
    psr_ripple $ripple_file {
        {all 10e-6 -10e-6} {1e-8 1e-3 1e-3 1e-3}
        {vdd 10e-6 -10e-6} {5e-9 1e-3 1e-3 4e-4}
        {receiver 10e-6 -10e-6} {2e-9 1e-3 1e-3 1e-3}
    }
    set figures [psr_figures]
    list {*}[psr_rounded $figures {psr_db psr_rail_db psr_reference_db psr_vcn_db psr_vbo_db psr_vdd_db}] \
        [dict get $figures psr_worst_ix_ua] [dict get $figures psr_worst_iy_ua] \
        [format %.4f [dict get $figures fs_ua]] [format %.2f [dict get $figures ripple_na]]
} -result {40.00 47.96 53.98 72.04 80.00 46.02 10.0 -10.0 1.0000 10.00}

test psr-source "the receiver's admittance and supply transfer in nS" -body {
    psr_grid $grid_file 1e4
    psr_ripple $ripple_file {} {1.26 4.0e-08 5.0e-08}
    psr_rounded [psr_figures] {ibias_pin_v ibias_source_ns ibias_supply_ns}
} -result {1.26 40.00 50.00}

# WORST POINT
test psr-worst-first "the worst point is picked when it comes first" -body {
    psr_grid $grid_file 1e4
    psr_ripple $ripple_file {
        {all -10e-6 -10e-6} {8e-9 1e-3 1e-3 1e-3}
        {all 10e-6 10e-6} {4e-9 1e-3 1e-3 1e-3}
        {receiver -10e-6 -10e-6} {1e-9 1e-3 1e-3 1e-3}
        {receiver 10e-6 10e-6} {1e-8 1e-3 1e-3 1e-3}
    }
    set figures [psr_figures]
    list {*}[psr_rounded $figures {psr_db psr_reference_db}] \
        [dict get $figures psr_worst_ix_ua] [dict get $figures psr_worst_iy_ua]
} -result {41.94 60.00 -10.0 -10.0}

test psr-worst-last "the worst point is picked when it comes last" -body {
    psr_grid $grid_file 1e4
    psr_ripple $ripple_file {
        {all -10e-6 -10e-6} {4e-9 1e-3 1e-3 1e-3}
        {all 10e-6 10e-6} {8e-9 1e-3 1e-3 1e-3}
        {receiver -10e-6 -10e-6} {1e-8 1e-3 1e-3 1e-3}
        {receiver 10e-6 10e-6} {1e-9 1e-3 1e-3 1e-3}
    }
    set figures [psr_figures]
    list {*}[psr_rounded $figures {psr_db psr_reference_db}] \
        [dict get $figures psr_worst_ix_ua] [dict get $figures psr_worst_iy_ua]
} -result {41.94 60.00 10.0 10.0}

# LIMIT
test psr-past-limit "39.99 dB misses the row" -body {
    psr_grid $grid_file 1e4
    psr_ripple $ripple_file [list {all 0 0} [list [expr {1e-6 * pow(10, -39.99 / 20.0)}] 1e-3 1e-3 1e-3]]
    set psr [dict get [psr_figures] psr_db]
    list [format %.2f $psr] [expr {$psr >= 40}]
} -result {39.99 0}

test psr-within-limit "40.01 dB meets the row" -body {
    psr_grid $grid_file 1e4
    psr_ripple $ripple_file [list {all 0 0} [list [expr {1e-6 * pow(10, -40.01 / 20.0)}] 1e-3 1e-3 1e-3]]
    set psr [dict get [psr_figures] psr_db]
    list [format %.2f $psr] [expr {$psr >= 40}]
} -result {40.01 1}

# BROKEN INPUTS
test psr-missing-file "a missing ripple file fails" -body {
    psrfig::read_ripple [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*no ripple file*}

test psr-missing-grid "a missing grid fails" -body {
    psr_ripple $ripple_file
    psrfig::figures [dcfig::read_grid [file join $scratch nothing.txt]] [psrfig::read_ripple $ripple_file]
} -returnCodes error -match glob -result {*no grid file*}

test psr-missing-point "a point missing from the nine fails" -body {
    psr_ripple $ripple_file {{all 0 10e-6} {}}
    psrfig::read_ripple $ripple_file
} -returnCodes error -match glob -result {*no all run at Ix = 0.0, Iy = 10e-6*}

test psr-missing-run "an injection run missing at one point fails" -body {
    psr_ripple $ripple_file {{inject_vbo 10e-6 10e-6} {}}
    psrfig::read_ripple $ripple_file
} -returnCodes error -match glob -result {*no inject_vbo run*}

test psr-missing-source "a missing source line fails" -body {
    psr_ripple $ripple_file {} {}
    psrfig::read_ripple $ripple_file
} -returnCodes error -match glob -result {*no source line*}

test psr-garbled "a garbled ripple fails" -body {
    psr_ripple $ripple_file {{all 0 0} {1.0e-0x9 1e-3 1e-3 1e-3}}
    psrfig::read_ripple $ripple_file
} -returnCodes error -match glob -result {*not a number*}

test psr-nan "a nan ripple fails" -body {
    psr_ripple $ripple_file {{vdd 0 0} {nan 1e-3 1e-3 1e-3}}
    psrfig::read_ripple $ripple_file
} -returnCodes error -match glob -result {*not a number*}

test psr-zero "a zero ripple fails" -body {
    psr_ripple $ripple_file {{inject_vcn 0 0} {0.1 3000 0.0 100}}
    psrfig::read_ripple $ripple_file
} -returnCodes error -match glob -result {*not a magnitude*}

test psr-empty-field "a line that lost a value fails" -body {
    psr_ripple $ripple_file {{receiver 0 0} {5e-10 1e-3 1e-3}}
    psrfig::read_ripple $ripple_file
} -returnCodes error -match glob -result {*unparsed line*}

test psr-off-level "a point off the input levels fails" -body {
    psr_ripple $ripple_file
    set channel [open $ripple_file a]
    puts $channel "all 5e-6 0 1e-9 1e-3 1e-3 1e-3"
    close $channel
    psrfig::read_ripple $ripple_file
} -returnCodes error -match glob -result {*not one of the input levels*}

test psr-twice "a point printed twice fails" -body {
    psr_ripple $ripple_file
    set channel [open $ripple_file a]
    puts $channel "all 0 0 1e-9 1e-3 1e-3 1e-3"
    close $channel
    psrfig::read_ripple $ripple_file
} -returnCodes error -match glob -result {*comes twice*}

test psr-no-gain "a grid without gain fails" -body {
    psr_grid $grid_file 0.0
    psr_ripple $ripple_file
    psr_figures
} -returnCodes error -match glob -result {*no gain*}

# RAIL PATH BY HAND
# From the tt run of bench/psr.sp at commit d5b60a3, at its worst point
# (+10, -10) uA. 1 A into VDDL gives 404.979 V on VDDL (46.263 + j402.328 V in
# a scratch rerun) and 1.14058 mA at OUT, so the core takes 2.816 uA per volt
# of VDDL. With VDD rippling alone, a scratch copy of rail.spice with a 0 V
# source in series with the drains of XSC read 0.33839 + j1.34275 uA from the
# rail source, which gives 0.561 mV on VDDL against the 0.763 mV of the bench's
# vdd run. N ripples by 0.00869 + j0.20028 mV in the same run, and 1 A into N
# moves VDDL by 1.97932 - j0.12204 times N, which makes up most of the rest.
proc psr_rail_bench {} {
    set table [dict create \
        {inject_vddl 10e-6 -10e-6} {0.00114058 404.979 29.1492 28.2949} \
        {vdd 10e-6 -10e-6} {2.04516e-09 0.000762844 0.00090788 0.000323524}]
    psrfig::db 0.772648e-6 [psrfig::node_share $table 10e-6 -10e-6 vddl]
}

test psr-rail-hand "the rail path agrees with the source ripple through the closed-loop VDDL impedance" -body {
    set bench [psr_rail_bench]
    set slope [expr {0.00114058 / 404.979}]
    set hand [psrfig::db 0.772648e-6 [expr {$slope * hypot(0.33839e-6, 1.34275e-6) * 404.979}]]
    list [format %.2f $bench] [format %.2f $hand] [expr {abs($bench - $hand) < 3}]
} -result {51.12 53.79 1}

test psr-rail-hand-n "the source ripple and N's share together give the rail path" -body {
    set bench [psr_rail_bench]
    set slope [expr {0.00114058 / 404.979}]
    lassign {0.33839e-6 1.34275e-6} source_re source_im
    lassign {46.263 402.328} z_re z_im
    lassign {0.00869e-3 0.20028e-3} n_re n_im
    lassign {1.97932 -0.12204} g_re g_im
    set vddl_re [expr {$source_re * $z_re - $source_im * $z_im + $n_re * $g_re - $n_im * $g_im}]
    set vddl_im [expr {$source_re * $z_im + $source_im * $z_re + $n_re * $g_im + $n_im * $g_re}]
    set hand [psrfig::db 0.772648e-6 [expr {$slope * hypot($vddl_re, $vddl_im)}]]
    list [format %.2f $hand] [expr {abs($bench - $hand) < 0.5}]
} -result {51.09 1}

file delete -force $scratch
