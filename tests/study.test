# SPLIT OF A DC GRID

source [file join [pwd] study split.tcl]

# Iout = k Ix Iy + c + b Ix + a Ix^2 + d Iy + e Iy^2, written as wrdata would
proc split_grid {path gain offset odd_x even_x odd_y even_y} {
    set channel [open $path w]
    foreach iy $dcfig::inputs {
        foreach ix $dcfig::inputs {
            set out [expr {$gain * $ix * $iy + $offset + $odd_x * $ix + $even_x * $ix * $ix + $odd_y * $iy + $even_y * $iy * $iy}]
            puts $channel [format "%g %.12e %g 1e-4" $ix $out $ix]
        }
    }
    close $channel
}

set split_scratch [file join [::tcltest::temporaryDirectory] powcells_split]
file delete -force $split_scratch
file mkdir $split_scratch
set split_file [file join $split_scratch grid.txt]

# Hand values: k = 10000 /A gives FS = 1 uA. c = 20 nA is 2% of FS. At 10 uA
# the odd terms give b 10 uA and the even terms a (10 uA)^2: b = -3e-3 is -3%,
# a = 100 /A is +1% for Ix; d = +5e-3 is +5%, e = -200 /A is -2% for Iy.
test split-hand "offset, odd and even parts of each sign by hand" -body {
    split_grid $split_file 10000 20e-9 -3e-3 100 5e-3 -200
    set parts [split::parts [dcfig::read_grid $split_file]]
    lmap name {fs_ua offset odd_x even_x odd_y even_y} {format %.4f [dict get $parts $name]}
} -result {1.0000 2.0000 -3.0000 1.0000 5.0000 -2.0000}

test split-feedthrough "feedthrough is the largest |odd| + |even| of the two inputs" -body {
    split_grid $split_file 10000 20e-9 -3e-3 100 5e-3 -200
    format %.4f [dict get [split::sample [dcfig::read_grid $split_file]] feedthrough]
} -result 7.0000

test split-trims-clean "ideal trims take every trimmable part away" -body {
    split_grid $split_file 10000 20e-9 -3e-3 100 5e-3 -200
    set sample [split::sample [dcfig::read_grid $split_file]]
    list [format %.6f [dict get $sample trimmed_linearity]] [format %.6f [dict get $sample trimmed_feedthrough]]
} -result {0.000000 0.000000}

# A term Ix^2 Iy^2 is no trim's: fitted over the grid, its mean over Iy
# (50 uA^2) goes into the Ix^2 trim and the rest stays. With g = 1e13 /A^3,
# g Ix^2 (Iy^2 - 50 uA^2) leaves at Iy = 0, Ix = 10 uA a feedthrough of
# 1e13 * 1e-10 * 50e-12 = 50 nA, 5% of FS, against 0 untrimmed.
test split-trims-cross "a cross term is left to the trimmed figures" -body {
    set channel [open $split_file w]
    foreach iy $dcfig::inputs {
        foreach ix $dcfig::inputs {
            set out [expr {10000 * $ix * $iy + 1e13 * $ix * $ix * $iy * $iy}]
            puts $channel [format "%g %.12e %g 1e-4" $ix $out $ix]
        }
    }
    close $channel
    set sample [split::sample [dcfig::read_grid $split_file]]
    list [format %.3f [dict get $sample feedthrough]] [format %.3f [dict get $sample trimmed_feedthrough]]
} -result {0.000 5.000}

# The same term is zero on both axes, so trims nulled at the axis points
# leave it whole: along Ix at Iy = 10 uA it is 1000 Ix^2, which stands off its
# line by 50 uA^2 * 1000 = 50 nA, 5% of FS.
test split-nulled-cross "trims nulled at points leave a cross term whole" -body {
    set sample [split::sample [dcfig::read_grid $split_file]]
    list [format %.3f [dict get $sample nulled_linearity]] [format %.3f [dict get $sample linearity]]
} -result {5.000 5.000}

test split-nulled-clean "trims nulled at points take every trimmable part away" -body {
    split_grid $split_file 10000 20e-9 -3e-3 100 5e-3 -200
    set nulled [split::nulled [dcfig::read_grid $split_file]]
    set figures [dcfig::figures $nulled]
    list [format %.6f [dict get $figures linearity_pct]] [format %.6f [dict get $figures feedthrough_pct]] [format %.6f [dict get $figures offset_pct]]
} -result {0.000000 0.000000 0.000000}

test split-spread "mean and sample sigma by hand" -body {
    split::spread {1.0 2.0 3.0 6.0}
} -result {3.0 2.160246899469287}

test split-spread-one "one sample has no spread" -body {
    split::spread {1.0}
} -returnCodes error -match glob -result {*two samples*}

test split-missing "a missing grid fails" -body {
    dcfig::read_grid [file join $split_scratch none.txt]
} -returnCodes error -match glob -result {*no grid file*}

test split-garbled "a garbled grid fails" -body {
    set channel [open $split_file w]
    puts $channel "0 1e-6 0 x"
    close $channel
    split::parts [dcfig::read_grid $split_file]
} -returnCodes error -match glob -result {*not a number*}

test split-no-samples "a run folder without samples fails" -body {
    file mkdir [file join $split_scratch run spec dc tt]
    split::report [file join $split_scratch run] tt
} -returnCodes error -match glob -result {*no tt samples*}

test split-no-runs "a folder without dc runs fails" -body {
    split::report [file join $split_scratch nothing] tt
} -returnCodes error -match glob -result {*no dc runs*}

test split-report "a run folder of two samples gives their spread" -body {
    foreach {number offset} {1 10e-9 2 30e-9} {
        set folder [file join $split_scratch run spec dc tt_sample_$number]
        file mkdir $folder
        split_grid [file join $folder grid.txt] 10000 $offset 0 0 0 0
    }
    set report [split::report [file join $split_scratch run] tt]
    list [regexp -line {^offset_mean = 2$} $report] [regexp -line {^offset_sigma = 1.414$} $report] [regexp -line {^samples = 2$} $report]
} -result {1 1 1}
