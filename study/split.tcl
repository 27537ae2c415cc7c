# Split of a dc grid into the parts that the power-up calibration trims, and
# the figures left after ideal trims of those parts.
#
#   tclsh study/split.tcl RUN_FOLDER [CORNER]
#
# RUN_FOLDER is the --out folder of `signoff sim CONFIG dc --samples N`; every
# spec/dc/CORNER_sample_K/grid.txt in it is one sample (CORNER is tt unless
# given). One line per sample, then the spread of each part over the samples.
#
# All parts are in % of FS, FS from the grid itself as the dc bench takes it.
#   offset  = Iout(0, 0)
#   odd_x   = (Iout(+10, 0) - Iout(-10, 0)) / 2           (odd_y alike)
#   even_x  = (Iout(+10, 0) + Iout(-10, 0)) / 2 - Iout(0, 0)
# so the feedthrough at (+10, 0) is even_x + odd_x, and at (-10, 0) even_x - odd_x.
#
# Ideal trims: the grid is fitted by least squares with 1, x, y, x^2, y^2 and
# x*y over its 25 points, and the fitted offset, odd (x, y) and even (x^2,
# y^2) terms are taken away; x*y is the product, which no trim touches. The
# dc figures of what is left are the trimmed linearity and feedthrough. On the
# symmetric grid the six terms are orthogonal, so each coefficient is a plain
# projection, and FS is unchanged by the trims.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] bench dc_figures.tcl]

namespace eval split {}

proc split::parts {grid} {
    lassign [dcfig::full_scale $grid] fs gain
    if {$fs <= 0} {
        error "split: the grid has no gain"
    }
    set top 10e-6
    set zero [dcfig::out $grid 0.0 0.0]
    set px [dcfig::out $grid $top 0.0]
    set mx [dcfig::out $grid -$top 0.0]
    set py [dcfig::out $grid 0.0 $top]
    set my [dcfig::out $grid 0.0 -$top]
    set scale [expr {100.0 / $fs}]
    return [dict create fs_ua [expr {$fs * 1e6}] \
        offset [expr {$zero * $scale}] \
        odd_x [expr {($px - $mx) / 2 * $scale}] \
        odd_y [expr {($py - $my) / 2 * $scale}] \
        even_x [expr {(($px + $mx) / 2 - $zero) * $scale}] \
        even_y [expr {(($py + $my) / 2 - $zero) * $scale}]]
}

# least-squares coefficient of one basis function over the grid
proc split::project {grid basis} {
    set numerator 0.0
    set denominator 0.0
    dict for {point values} $grid {
        lassign [::split $point ,] x y
        set f [expr $basis]
        set numerator [expr {$numerator + $f * [lindex $values 0]}]
        set denominator [expr {$denominator + $f * $f}]
    }
    return [expr {$numerator / $denominator}]
}

# The grid with ideal trims applied. x^2 and y^2 are not orthogonal to 1, so
# they are taken about their mean over the grid (x^2 - mean x^2), which keeps
# the set orthogonal and spans the same terms.
proc split::trimmed {grid} {
    set square_mean [expr {(2 * 100e-12 + 2 * 25e-12) / 5.0}]
    set terms [list 1.0 {$x} {$y} "(\$x * \$x - $square_mean)" "(\$y * \$y - $square_mean)"]
    set coefficients {}
    foreach term $terms {
        lappend coefficients [project $grid $term]
    }
    set result [dict create]
    dict for {point values} $grid {
        lassign [::split $point ,] x y
        lassign $values iout idd
        foreach term $terms coefficient $coefficients {
            set iout [expr {$iout - $coefficient * [expr $term]}]
        }
        dict set result $point [list $iout $idd]
    }
    return $result
}

# The grid with ideal trims nulled at the points that the calibration uses:
# the offset at (0, 0), the even part of each input from the sum of its
# +-10 uA points and the odd part from their difference. Feedthrough is then
# zero by construction, and linearity is what is left.
proc split::nulled {grid} {
    set parts [parts $grid]
    set fs [expr {[dict get $parts fs_ua] * 1e-6}]
    set top 100e-12
    set scale [expr {$fs / 100.0}]
    set result [dict create]
    dict for {point values} $grid {
        lassign [::split $point ,] x y
        lassign $values iout idd
        set trim [expr {[dict get $parts offset] + [dict get $parts odd_x] * $x / 10e-6 + [dict get $parts odd_y] * $y / 10e-6
            + [dict get $parts even_x] * $x * $x / $top + [dict get $parts even_y] * $y * $y / $top}]
        dict set result $point [list [expr {$iout - $trim * $scale}] $idd]
    }
    return $result
}

# parts, untrimmed figures and trimmed figures of one grid
proc split::sample {grid} {
    set result [parts $grid]
    set untrimmed [dcfig::figures $grid]
    dict set result linearity [dict get $untrimmed linearity_pct]
    dict set result feedthrough [dict get $untrimmed feedthrough_pct]
    set trimmed [dcfig::figures [trimmed $grid]]
    dict set result trimmed_linearity [dict get $trimmed linearity_pct]
    dict set result trimmed_feedthrough [dict get $trimmed feedthrough_pct]
    dict set result nulled_linearity [dict get [dcfig::figures [nulled $grid]] linearity_pct]
    return $result
}

# mean and sample sigma (n - 1) of a list
proc split::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "split: a spread needs two samples or more, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# grids of a signoff sim run folder, in sample order
proc split::sample_grids {folder corner} {
    set dc [file join $folder spec dc]
    if {![file isdirectory $dc]} {
        error "split: no dc runs in $folder"
    }
    set found {}
    foreach path [glob -nocomplain -directory $dc -type d ${corner}_sample_*] {
        if {![regexp "^${corner}_sample_(\\d+)\$" [file tail $path] -> number]} {
            error "split: unexpected run folder [file tail $path]"
        }
        lappend found [list $number [file join $path grid.txt]]
    }
    if {[llength $found] == 0} {
        error "split: no $corner samples in $dc"
    }
    return [lsort -integer -index 0 $found]
}

set split::names {fs_ua offset odd_x odd_y even_x even_y linearity feedthrough trimmed_linearity trimmed_feedthrough nulled_linearity}

# one line per sample, then mean, sigma and mean + 3 sigma of each figure
proc split::report {folder corner} {
    variable names
    set lines [list "sample [join $names { }]"]
    set columns [dict create]
    foreach entry [sample_grids $folder $corner] {
        lassign $entry number path
        set figures [sample [dcfig::read_grid $path]]
        set row [list $number]
        foreach name $names {
            lappend row [format %.4g [dict get $figures $name]]
            dict lappend columns $name [dict get $figures $name]
        }
        lappend lines [join $row { }]
    }
    lappend lines "samples = [llength [dict get $columns fs_ua]]"
    foreach name $names {
        lassign [spread [dict get $columns $name]] mean sigma
        lappend lines [format "%s_mean = %.4g" $name $mean] [format "%s_sigma = %.4g" $name $sigma] \
            [format "%s_mean_3sigma = %.4g" $name [expr {$mean + 3 * $sigma}]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "split.tcl"} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh study/split.tcl RUN_FOLDER \[CORNER\]"
        exit 2
    }
    lassign $argv folder corner
    if {$corner eq ""} {
        set corner tt
    }
    if {[catch {split::report $folder $corner} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}
