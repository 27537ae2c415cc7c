# START-UP BENCH FIGURES

source [file join [pwd] bench startup_figures.tcl]

set startup_scratch [file join [::tcltest::temporaryDirectory] startup_figures]
file mkdir $startup_scratch

# In the made-up run folder VDDL ends at 2.4 V and OUT at 0.8 uA, and the flat
# grid Iout = k Ix Iy with k = 8000 /A gives FS = 0.8 uA. The bands are
# 24 mV and 8 nA.
set startup_vddl_final 2.4
set startup_out_final 0.8e-6

proc startup_grid {folder} {
    set channel [open [file join $folder grid.txt] w]
    foreach iy $dcfig::inputs {
        foreach ix $dcfig::inputs {
            puts $channel [format "%g %.12e %g 1e-4" $ix [expr {8000 * $ix * $iy}] $ix]
        }
    }
    close $channel
}

proc startup_final_file {folder} {
    set channel [open [file join $folder final.txt] w]
    puts $channel [format "vddl_final = %.10e" $::startup_vddl_final]
    puts $channel [format "out_final = %.10e" $::startup_out_final]
    close $channel
}

# vddl and out are lambdas of the time in seconds, sampled every 10 ns as
# wrdata writes them.
proc startup_wave {folder vddl out {end 50e-6}} {
    set channel [open [file join $folder startup.txt] w]
    set count [expr {round($end / 10e-9)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 10e-9}]
        puts $channel [format " %.10e  %.10e  %.10e  %.10e " $time \
            [apply $vddl $time] $time [apply $out $time]]
    }
    close $channel
}

proc startup_folder {vddl out {end 50e-6}} {
    startup_grid $::startup_scratch
    startup_final_file $::startup_scratch
    startup_wave $::startup_scratch $vddl $out $end
    return $::startup_scratch
}

# A first-order step of the given size to final at t0. It stays outside a band
# of size/100 until t0 + tau ln(100).
proc startup_step {final size t0 tau} {
    list time [format {expr {$time < %.12g ? %.12g : %.12g - %.12g * exp(-($time - %.12g) / %.12g)}} \
        $t0 [expr {$final - $size}] $final $size $t0 $tau]
}

# a step whose 1% settling falls at the given time
proc startup_settling_at {final size settle tau} {
    startup_step $final $size [expr {$settle - $tau * log(100)}] $tau
}

proc startup_figures_us {folder} {
    set f [startfig::figures_in $folder]
    list [format %.2f [dict get $f startup_us]] [format %.2f [dict get $f vddl_settle_us]] \
        [format %.2f [dict get $f out_settle_us]]
}

# Hand values: VDDL steps from 0 to 2.4 V at 2 us with tau = 1 us, so it
# settles at 2 + 1 * ln(100) = 6.605 us. OUT steps by FS at 3 us with
# tau = 2.5 us and settles at 3 + 2.5 * ln(100) = 14.513 us.
test startup-hand "first-order steps settle at tau ln(100) after the step" -body {
    set f [startfig::figures_in [startup_folder [startup_step 2.4 2.4 2e-6 1e-6] [startup_step 0.8e-6 0.8e-6 3e-6 2.5e-6]]]
    list [format %.3f [dict get $f vddl_settle_us]] [format %.3f [dict get $f out_settle_us]] \
        [format %.3f [dict get $f startup_us]]
} -result {6.605 14.513 14.513}

test startup-past-limit "OUT settling just past 20 us" -body {
    set f [startfig::figures_in [startup_folder [startup_settling_at 2.4 2.4 6e-6 1e-6] [startup_settling_at 0.8e-6 0.8e-6 20.1e-6 2e-6]]]
    list [format %.2f [dict get $f startup_us]] [expr {[dict get $f startup_us] > 20}]
} -result {20.10 1}

test startup-vddl-later "VDDL settles after OUT and sets the figure" -body {
    startup_figures_us [startup_folder [startup_settling_at 2.4 2.4 9e-6 1e-6] [startup_settling_at 0.8e-6 0.8e-6 6e-6 1e-6]]
} -result {9.00 9.00 6.00}

test startup-out-later "OUT settles after VDDL and sets the figure" -body {
    startup_figures_us [startup_folder [startup_settling_at 2.4 2.4 6e-6 1e-6] [startup_settling_at 0.8e-6 0.8e-6 9e-6 1e-6]]
} -result {9.00 6.00 9.00}

# VDDL enters the band near 4.6 us, then a bump of 48 mV peaking at 13 us takes
# it outside from 12.5 to 13.5 us.
test startup-leaves-again "a signal that enters the band and leaves again counts from its last leaving" -body {
    set vddl {time {expr {2.4 * (1 - exp(-$time / 1e-6)) + max(0.0, 0.048 * (1 - abs($time - 13e-6) / 1e-6))}}}
    format %.3f [dict get [startfig::figures_in [startup_folder $vddl [startup_settling_at 0.8e-6 0.8e-6 6e-6 1e-6]]] vddl_settle_us]
} -result 13.500

test startup-overshoot "a signal that rings through the band counts from its last leaving" -body {
    set out {time {expr {0.8e-6 * (1 - exp(-$time / 2e-6) * cos(2 * 3.14159265358979 * $time / 4e-6))}}}
    set f [startfig::figures_in [startup_folder [startup_settling_at 2.4 2.4 6e-6 1e-6] $out]]
    expr {[dict get $f out_settle_us] > 8.0 && [dict get $f out_settle_us] < 9.0}
} -result 1

test startup-vddl-never "VDDL held at 1.2 V never settles" -body {
    startfig::figures_in [startup_folder {time {expr {1.2}}} [startup_settling_at 0.8e-6 0.8e-6 6e-6 1e-6]]
} -returnCodes error -match glob -result {*VDDL is still outside its band*}

test startup-out-never "OUT ending 2% of FS away from its final value never settles" -body {
    startfig::figures_in [startup_folder [startup_settling_at 2.4 2.4 6e-6 1e-6] [startup_settling_at 0.816e-6 0.8e-6 6e-6 1e-6]]
} -returnCodes error -match glob -result {*OUT is still outside its band*}

test startup-reentered-late "a signal back in the band just before the end cannot be judged" -body {
    set vddl {time {expr {$time < 49.5e-6 ? 2.5 : 2.4}}}
    startfig::figures_in [startup_folder $vddl [startup_settling_at 0.8e-6 0.8e-6 6e-6 1e-6]]
} -returnCodes error -match glob -result {*VDDL settles at 49.5* too near the end*}

test startup-short-run "a run that ends 25 us after the start fails" -body {
    startfig::figures_in [startup_folder [startup_settling_at 2.4 2.4 6e-6 1e-6] [startup_settling_at 0.8e-6 0.8e-6 6e-6 1e-6] 25e-6]
} -returnCodes error -match glob -result {*run ends at 25 us, before 40 us*}

# FILES

proc startup_rewrite {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line $from $text $to]
    close $channel
}

proc startup_good_folder {} {
    startup_folder [startup_settling_at 2.4 2.4 6e-6 1e-6] [startup_settling_at 0.8e-6 0.8e-6 6e-6 1e-6]
}

test startup-missing-wave "a missing waveform fails" -body {
    file delete [file join [startup_good_folder] startup.txt]
    startfig::figures_in $startup_scratch
} -returnCodes error -match glob -result {*no waveform file*}

test startup-missing-grid "a missing grid fails" -body {
    file delete [file join [startup_good_folder] grid.txt]
    startfig::figures_in $startup_scratch
} -returnCodes error -match glob -result {*no grid file*}

test startup-missing-final "a missing final value file fails" -body {
    file delete [file join [startup_good_folder] final.txt]
    startfig::figures_in $startup_scratch
} -returnCodes error -match glob -result {*no final value file*}

test startup-garbled-wave "a garbled waveform value fails" -body {
    startup_rewrite [file join [startup_good_folder] startup.txt] {^ 1\.0000000000e-05} { 1.0000000000e-0x5}
    startfig::figures_in $startup_scratch
} -returnCodes error -match glob -result {*not a number*}

test startup-nan-wave "nan in the waveform fails" -body {
    startup_rewrite [file join [startup_good_folder] startup.txt] {^( 2\.0000000000e-05 +)\S+} {\1nan}
    startfig::figures_in $startup_scratch
} -returnCodes error -match glob -result {*'nan' in the waveform is not a number*}

test startup-short-line "a waveform line with a missing column fails" -body {
    set channel [open [file join [startup_good_folder] startup.txt] a]
    puts $channel " 5.0010000000e-05  2.4000000000e+00  5.0010000000e-05 "
    close $channel
    startfig::figures_in $startup_scratch
} -returnCodes error -match glob -result {*unparsed waveform line*}

test startup-garbled-grid "a garbled grid fails" -body {
    startup_rewrite [file join [startup_good_folder] grid.txt] {1e-4$} {1e-4x}
    startfig::figures_in $startup_scratch
} -returnCodes error -match glob -result {*not a number*}

test startup-garbled-final "a garbled final value fails" -body {
    startup_rewrite [file join [startup_good_folder] final.txt] {^out_final = 8} {out_final = 8..}
    startfig::figures_in $startup_scratch
} -returnCodes error -match glob -result {*out_final = 8..* not a number*}

test startup-missing-final-value "a final value file without OUT fails" -body {
    set channel [open [file join [startup_good_folder] final.txt] w]
    puts $channel [format "vddl_final = %.10e" $startup_vddl_final]
    close $channel
    startfig::figures_in $startup_scratch
} -returnCodes error -match glob -result {*out_final is missing*}

# SCRIPT

test startup-script-figures "the script prints the three figures" -body {
    startup_folder [startup_settling_at 2.4 2.4 9e-6 1e-6] [startup_settling_at 0.8e-6 0.8e-6 6e-6 1e-6]
    set ::env(SIGNOFF_DIR) $startup_scratch
    set printed [exec tclsh bench/startup_figures.tcl]
    unset ::env(SIGNOFF_DIR)
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $printed] {
        lappend figures $name [format %.2f $value]
    }
    set figures
} -result {startup_us 9.00 vddl_settle_us 9.00 out_settle_us 6.00}

test startup-script-exit "the script exits non-zero on a missing grid" -body {
    file delete [file join [startup_good_folder] grid.txt]
    set ::env(SIGNOFF_DIR) $startup_scratch
    set failed [catch {exec tclsh bench/startup_figures.tcl} message options]
    unset ::env(SIGNOFF_DIR)
    list $failed [lindex [dict get $options -errorcode] 0] [string match {*no grid file*} $message]
} -result {1 CHILDSTATUS 1}

file delete -force $startup_scratch
