# SKEWED NMOS
# With every NMOS 10% wider, the squarers gain an odd term. The sqc output and
# the sum squarer fed by its copy must carry the same odd term, so that it
# cancels at OUT with Iy = 0.

source [file join [pwd] lib spice.tcl]

proc skewed {path} {
    set text [spice::read_file $path]
    set lines {}
    foreach line [split $text \n] {
        if {[string match *nfet_g5v0d10v5* $line]} {
            regsub {w=([0-9.]+)} $line {w=[expr {1.1 * \1}]} line
            set line [subst -nobackslashes -novariables $line]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

test skew-odd-term "sqc and the sum squarer carry the same odd term under a Kn/Kp skew" -body {
    set folder [file join [pwd] build tests skew]
    file delete -force $folder
    file mkdir $folder
    spice::write [file join $folder cells.spice] "[skewed netlist/sq.spice]\n[skewed netlist/sqc.spice]\n"
    set deck [string map {"{vddl}" 2.26 "{vcn}" 1.95} [spice::read_file tests/cases/skew.sp]]
    set log [spice::run $folder $deck tt]
    set figures [spice::figures $log {xout_plus xout_minus sum_plus sum_minus ref_plus ref_minus}]
    dict with figures {}
    set odd_sqc [expr {($xout_plus - $xout_minus) / 2}]
    set odd_sum [expr {($sum_plus - $sum_minus) / 2}]
    set odd_ref [expr {($ref_plus - $ref_minus) / 2}]
    list [expr {abs($odd_ref) > 20e-9}] [expr {abs($odd_sqc - $odd_sum) < 0.02 * abs($odd_ref)}] \
        [format "odd terms %.1f, %.1f, reference %.1f nA" [expr {$odd_sqc * 1e9}] [expr {$odd_sum * 1e9}] [expr {$odd_ref * 1e9}]]
} -match glob -result {1 1 *}
