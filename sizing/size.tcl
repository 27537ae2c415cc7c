# Sizing of the mult4q squarers: tclsh sizing/size.tcl corner CORNER, then
# tclsh sizing/size.tcl report (make size runs both).
set sizing [file dirname [file normalize [info script]]]
set root [file dirname $sizing]
source [file join $sizing spice.tcl]
source [file join $sizing relations.tcl]
source [file join $sizing design.tcl]

# DEVICES
proc device {name drain gate source body type} {
    set dev [expr {$type eq "n" ? "nfet" : "pfet"}]
    set w [dict get [set design::unit_$type] w]
    set l [dict get [set design::unit_$type] l]
    set area [format %.4f [expr {$w * $design::diffusion}]]
    set perimeter [format %.4f [expr {2 * ($w + $design::diffusion)}]]
    return "X$name $drain $gate $source $body sky130_fd_pr__${dev}_g5v0d10v5 w=$w l=$l ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc probe {instance type parameter} {
    set dev [expr {$type eq "n" ? "nfet" : "pfet"}]
    return "@m.x$instance.msky130_fd_pr__${dev}_g5v0d10v5\[$parameter\]"
}

# ONE-DEVICE OPERATING POINTS
# A unit pair carries Iq_u from a current source, so its rail is the VDDL the
# squarers need; a second pair at IBIAS -5% sets the rail for the off-device
# check, where a third pair takes the largest sum input.
proc device_deck {} {
    set iq $design::unit_current
    set low [expr {$iq * (1.0 - $design::ibias_spread)}]
    set input [expr {$design::input_max * 2 * $design::copy_ratio}]
    set lines [list "sizing one-device operating points" ".include models.lib" \
        "istack 0 top $iq" [device p mid mid top top p] [device n mid mid 0 0 n] \
        "idouble 0 topd [expr {2 * $iq}]" [device pd midd midd topd topd p] [device nd midd midd 0 0 n] \
        "ilow 0 toplow $low" [device pl midl midl toplow toplow p] [device nl midl midl 0 0 n] \
        "vlow rail 0 2.5" "vpa rail ps 0" [device pa sq sq ps rail p] [device na sq sq ns 0 n] "vna ns 0 0" \
        "iin 0 sq 0" ".control" "set num_threads=1" "op"]
    foreach type {n p} {
        foreach parameter {gm cgs cgg capbd vth vdsat} {
            lappend lines "let ${parameter}_$type = [probe $type $type $parameter]"
        }
    }
    lappend lines "let vddl = v(top)" "let vnode = v(mid)" "let vddl_low = v(toplow)" \
        "let vgs_double_n = v(midd)" "let vsg_double_p = v(topd) - v(midd)" \
        "let vth_double_n = [probe nd n vth]" "let vth_double_p = [probe pd p vth]"
    foreach name {gm_n cgs_n cgg_n capbd_n vth_n vdsat_n gm_p cgs_p cgg_p capbd_p vth_p vdsat_p vddl vnode vddl_low vgs_double_n vsg_double_p vth_double_n vth_double_p} {
        lappend lines "echo $name = \$&$name"
    }

    # each op starts a new plot, so every figure is echoed before the next one
    lappend lines "alter vlow dc = \$&vddl_low" "alter iin dc = $input" "op" "let pmos_at_plus = i(vpa)" \
        "echo pmos_at_plus = \$&pmos_at_plus" \
        "alter iin dc = -$input" "op" "let nmos_at_minus = i(vna)" "echo nmos_at_minus = \$&nmos_at_minus"
    lappend lines "quit 0" ".endc" ".end"
    return [join $lines \n]\n
}

set device_figures {gm_n cgs_n cgg_n capbd_n vth_n vdsat_n gm_p cgs_p cgg_p capbd_p vth_p vdsat_p vddl vnode vddl_low vgs_double_n vsg_double_p vth_double_n vth_double_p pmos_at_plus nmos_at_minus}

# POLE DECKS AND SQUARER BENCH
set decks {pole_squarer pole_nmirror pole_pmirror squarer}
set deck_figures {
    pole_squarer {pole_hz}
    pole_nmirror {pole_hz}
    pole_pmirror {pole_hz}
    squarer {iq_ua error_used_pct error_range_pct}
}

proc run_deck {folder deck corner bias} {
    global root
    file mkdir $folder
    spice::write [file join $folder bias.inc] $bias
    file copy -force [file join $root netlist sq.spice] [file join $folder sq.spice]
    set text [spice::read_file [file join $root sizing $deck.sp]]
    return [spice::run $folder $text $corner]
}

# BENCHES OF THE BLOCK
# The block's deck with the cell netlists put in front, as signoff would.
proc block_run {folder deck corner {temp 27}} {
    global root
    set cells {}
    foreach cell {sq sqc mult4q} {
        append cells [spice::read_file [file join $root netlist $cell.spice]] \n
    }
    set lines [split [spice::read_file [file join $root bench $deck.sp]] \n]
    set body [string map [list "\{vdd\}" 3.3] [join [lrange $lines 1 end] \n]]
    return [spice::run $folder "[lindex $lines 0]\n.include models.lib\n.temp $temp\n$cells\n$body" $corner]
}

# VBO that the dc bench's search finds, or "none" when it finds no crossing
proc block_vbo {folder corner temp} {
    if {[catch {block_run $folder dc $corner $temp} log]} {
        if {[regexp {measure\s+vbo_v\s.*out of interval} $log]} {
            return none
        }
        error $log
    }
    # meas prints vbo_v once and the deck echoes it again
    set found {}
    foreach {line value} [regexp -all -inline -line {^vbo_v\s*=\s*(\S+)\s*$} $log] {
        if {![string is double -strict $value]} {
            error "vbo_v = $value is not a number"
        }
        lappend found $value
    }
    if {[llength $found] == 0 || abs([tcl::mathfunc::max {*}$found] - [tcl::mathfunc::min {*}$found]) > 1e-5} {
        error "no single vbo_v in the dc bench's log ($found)"
    }
    return [lindex $found 0]
}

# lowest -3 dB frequency of the ac bench
proc block_bandwidth {folder corner} {
    global root
    source [file join $root bench ac_figures.tcl]
    return [lowest_bandwidth [block_run $folder ac $corner]]
}

# current drawn from VDDL at Ix = Iy = -10 uA in the dc bench
proc block_current {folder corner} {
    global root
    source [file join $root bench dc_figures.tcl]
    block_run $folder dc $corner
    set grid [dcfig::read_grid [file join $folder grid.txt]]
    return [lindex [dict get $grid -10e-6,-10e-6] 1]
}

# ONE CORNER
proc corner {corner} {
    global root device_figures decks deck_figures
    set base [file join $root build sizing $corner]
    file delete -force $base
    set log [spice::run [file join $base devices] [device_deck] $corner]
    set figures [spice::figures $log $device_figures]

    set bias ".param vddl=[dict get $figures vddl] vnode=[dict get $figures vnode] vcn=$design::vcn vout=$design::out_voltage iq=$design::unit_current\n"
    foreach deck $decks {
        set log [run_deck [file join $base $deck] $deck $corner $bias]
        dict for {name value} [spice::figures $log [dict get $deck_figures $deck]] {
            dict set figures $deck.$name $value
        }
    }
    foreach temp $design::vbo_temps {
        dict set figures vbo_$temp [block_vbo [file join $base vbo_$temp] $corner $temp]
    }
    if {$corner eq "tt"} {
        dict set figures block_bandwidth [block_bandwidth [file join $base ac] $corner]
        dict set figures block_current [block_current [file join $base dc] $corner]
    }
    spice::write [file join $base figures] $figures
}

# PREDICTIONS
# Poles by the thesis' eqs. 6.52 to 6.55 with Cgs alone, and again with the
# whole gate capacitance and the drain junctions on the node. Only the second
# is held to the decks: eq. 6.52 leaves out the junctions of the devices that
# feed a diode, which put the turn mirror some 45% off.
proc predictions {f} {
    dict with f {}
    set chain $::design::chain_units
    set result [dict create]

    # squarer node: the pair, the gates of its chain, the two copy drains
    set gates [expr {1 + $chain}]
    set bare [expr {$gates * (abs($cgs_n) + abs($cgs_p))}]
    set full [expr {$gates * ($cgg_n + $cgg_p) + 2 * $capbd_n + 2 * $capbd_p}]
    dict set result pole_squarer [list [size::pole [expr {$gm_n + $gm_p}] $bare] [size::pole [expr {$gm_n + $gm_p}] $full]]

    # turn: diode and output of chain units each, fed by as many PMOS drains
    set bare [expr {2 * $chain * abs($cgs_n)}]
    set full [expr {2 * $chain * $cgg_n + $chain * ($capbd_n + $capbd_p)}]
    dict set result pole_nmirror [list [size::pole [expr {$chain * $gm_n}] $bare] [size::pole [expr {$chain * $gm_n}] $full]]

    # copy: one PMOS diode with two outputs, fed by one NMOS drain
    dict set result pole_pmirror [list [size::pole $gm_p [expr {3 * abs($cgs_p)}]] \
        [size::pole $gm_p [expr {3 * $cgg_p + $capbd_p + $capbd_n}]]]
    return $result
}

# Cascade of the poles on the path from IX to OUT at a held Iy: input squarer
# node, PMOS copy mirror, sum node, turn of the chain and outmirror. Its -3 dB
# point is found by bisection (size::cascade_bandwidth).
proc path_poles {f} {
    dict with f {}
    set units $::design::input_units
    set input_node [size::pole [expr {$units * ($gm_n + $gm_p)}] \
        [expr {($units + 1) * ($cgg_n + $cgg_p) + $units * ($capbd_n + $capbd_p)}]]
    set mirror $::design::outmirror_units
    set outmirror [size::pole [expr {$mirror * $gm_p}] \
        [expr {2 * $mirror * $cgg_p + $mirror * $capbd_p + 4 * $::design::chain_units * $capbd_n}]]
    set poles [list $input_node [lindex [dict get [predictions $f] pole_pmirror] 1] \
        [lindex [dict get [predictions $f] pole_squarer] 1] [lindex [dict get [predictions $f] pole_nmirror] 1] $outmirror]
    return $poles
}

# SUPPLY CURRENT
# Branch currents by the square law at Ix = Iy = -10 uA and IBIAS +5%, where
# the PMOS branches carry most; items not built yet are estimates.
proc budget {{spread ""}} {
    if {$spread eq ""} {
        set spread $design::ibias_spread
    }
    set iq [expr {$design::unit_current * (1 + $spread)}]
    set input -$design::input_max
    set units $design::input_units
    set k $design::copy_ratio
    set chain $design::chain_units
    set rows {}

    set pin [size::pmos_current [expr {$units * $iq}] $input]
    set nin [size::nmos_current [expr {$units * $iq}] $input]
    set copies [expr {$k * $pin + 3 * $k * $nin}]
    set unit_input [expr {$k * $input}]
    set sq_x [expr {(1 + $chain) * [size::pmos_current $iq $unit_input]}]
    lappend rows [list "sqc_x and sqc_y: input squarers" [expr {2 * $pin}] {square law}]
    lappend rows [list "sqc_x and sqc_y: copies" [expr {2 * $copies}] {square law}]
    lappend rows [list "sqc_x and sqc_y: sq and chain" [expr {2 * $sq_x}] {square law}]
    set sum_input [expr {2 * $k * $input}]
    set sq_sum [expr {(1 + $chain) * [size::pmos_current $iq $sum_input]}]
    lappend rows [list "sq_sum and chain" $sq_sum {square law}]
    lappend rows [list "cancel and chain" [expr {(1 + $chain) * $iq}] {square law}]
    set outmirror [expr {2 * $chain * ([size::square $iq $sum_input] + 2 * $iq)}]
    lappend rows [list "outmirror, input and output" $outmirror {square law}]
    lappend rows [list "IBIAS into the block" [expr {10e-6 * (1 + $design::ibias_spread)}] fixed]
    lappend rows [list "rail replica, one unit pair" $iq estimate]
    # The shunt follower of the eighth review's sketch (its source stands above
    # the core's largest draw, plus the IBIAS mirror route) drew about 27 uA
    # more than the core, IBIAS and the biases together.
    lappend rows [list "rail, shunt source and IBIAS route" 27e-6 estimate]
    lappend rows [list "VCN and cascode bias" 4e-6 estimate]

    # trim words at their largest codes (doc/mult4q.md, Calibration)
    set trims $design::trims
    lappend rows [list "offset trim, reference and largest code" \
        [size::trim_offset_current [dict get $trims offset bits] [dict get $trims offset step] $iq] plan]
    set taps 0.0
    foreach word {odd even} {
        set taps [expr {$taps + 2 * [size::trim_tap_current $design::tap_fraction \
            [dict get $design::tap_sets $word] $nin $pin]}]
    }
    lappend rows [list "odd and even trim taps of both inputs, every code" $taps plan]
    return $rows
}

# AREA
# Each finger of a powcells row takes (L + 0.37 um) along the row and about
# W + 4.6 um across it (gate rows, buses and tap, as in sqA and cpy); pfet rows
# add 0.66 um of n-well. Routing, rings and the two tubs are taken as doubling it.
proc area {} {
    global root
    set counts {sq 2 sqc 2}
    set total 0.0
    set per_cell [dict create]
    foreach cell {sq sqc} {
        set sum 0.0
        foreach line [split [spice::read_file [file join $root netlist $cell.spice]] \n] {
            if {[regexp {^X\S+ .*_(n|p)fet_g5v0d10v5 w=([0-9.]+) l=([0-9.]+)} $line -> type w l]} {
                set across [expr {$w + 4.6 + ($type eq "p" ? 0.66 : 0)}]
                set sum [expr {$sum + ($l + $design::diffusion) * $across}]
            } elseif {[regexp {^X\S+ .* sq$} $line]} {
                set sum [expr {$sum + [dict get $per_cell sq]}]
            }
        }
        dict set per_cell $cell $sum
        set total [expr {$total + [dict get $counts $cell] * $sum}]
    }
    # trim words: unit nfet cells (with a 2/1 um cascode in the offset word)
    # and 0.5/0.5 um switches; a tap word holds an I1 side and an I5 side, and
    # its tap sets are an nfet and a pfet of half the unit's width
    set switch [size::footprint 0.5 0.5 n]
    set unit_n [size::footprint [dict get $design::unit_n w] [dict get $design::unit_n l] n]
    set unit_p [size::footprint [dict get $design::unit_p w] [dict get $design::unit_p l] p]
    set cascode [size::footprint [dict get $design::cascode_n w] [dict get $design::cascode_n l] n]
    set tap [expr {[size::footprint [expr {$design::tap_fraction * [dict get $design::unit_n w]}] [dict get $design::unit_n l] n]
        + [size::footprint [expr {$design::tap_fraction * [dict get $design::unit_p w]}] [dict get $design::unit_p l] p]}]
    set trims [dict create offset [size::trim_area [dict get $design::trims offset bits] [expr {$unit_n + $cascode}] $switch]]
    foreach word {odd even} {
        set one [size::trim_area [dict get $design::trims $word bits] [expr {$unit_n + $unit_p}] $switch]
        dict set trims $word [expr {2 * ($one + [dict get $design::tap_sets $word] * $tap)}]
    }
    return [list $per_cell [expr {2 * $total}] $trims]
}

# REPORT
proc report {} {
    global root
    set failures 0
    set checks {}
    set corners_table {}
    set poles_table {}
    set all [dict create]
    # ranges hold for every corner alike
    set low [expr {$design::unit_current * (1 - $design::ibias_spread)}]
    lappend checks [list all "sum input against 4 Iq_u at IBIAS -5%" \
        {*}[size::check_range $low [expr {2 * $design::copy_ratio * $design::input_max}]]]
    lappend checks [list all "input squarer range at IBIAS -5%" \
        {*}[size::check_range [expr {$design::input_units * $low}] $design::input_max]]

    foreach corner $design::corners {
        set path [file join $root build sizing $corner figures]
        if {![file exists $path]} {
            error "size: no figures for $corner; run the corner first"
        }
        set f [spice::read_file $path]
        dict set all $corner $f
        dict with f {}
        # K is taken at twice the current, so that eq. 5.13 predicts Iq at the
        # rail of the unit pair instead of returning its own input
        set double [expr {2 * $::design::unit_current}]
        set excess [expr {$vddl - abs($vth_n) - abs($vth_p)}]
        set iq_pair [size::pair_current [size::transconductance_factor $double $vgs_double_n $vth_double_n] \
            [size::transconductance_factor $double $vsg_double_p $vth_double_p] $excess]
        set error [expr {$iq_pair / $::design::unit_current - 1}]
        lappend checks [list $corner "eq. 5.13 against the simulated Iq_u" \
            [expr {abs($error) <= $::design::square_law_tolerance ? "pass" : "fail"}] \
            [format "%.2f uA predicted, %.2f uA simulated (%+.0f%%)" [expr {$iq_pair * 1e6}] [expr {$::design::unit_current * 1e6}] [expr {100 * $error}]]]
        set off [expr {min($pmos_at_plus, $nmos_at_minus)}]
        lappend corners_table [list $corner $vddl $vth_n [expr {abs($vth_p)}] $excess $iq_pair $off $vddl_low]
        lappend checks [list $corner "off-device current at IBIAS -5%" {*}[size::check_floor $off $design::off_floor]]
        dict for {deck predicted} [predictions $f] {
            lassign $predicted bare full
            set simulated [dict get $f $deck.pole_hz]
            lassign [size::check_pole $bare $simulated $design::pole_tolerance] verdict_bare text_bare
            lassign [size::check_pole $full $simulated $design::pole_tolerance] verdict_full text_full
            lappend poles_table [list $corner $deck $bare $full $simulated]
            lappend checks [list $corner "$deck, Cgs only" info $text_bare]
            lappend checks [list $corner "$deck, with Cgd and junctions" $verdict_full $text_full]
        }
        set vbo [dict create]
        foreach temp $::design::vbo_temps {
            dict set vbo $temp [dict get $f vbo_$temp]
        }
        lappend checks [list $corner "VBO of the dc bench's search, -40 to 125 C" {*}[size::check_vbo $vbo $::design::vbo_floor]]
        foreach {figure limit span} [list error_used_pct $design::squarer_error_used "the range in use" \
                error_range_pct $design::squarer_error_range "4 Iq_u"] {
            set value [dict get $f squarer.$figure]
            lappend checks [list $corner "squarer bench, deviation over $span" \
                [expr {$value <= $limit ? "pass" : "fail"}] [format "%.2f%% of 2 Iq against %.0f%%" $value $limit]]
        }
    }

    set tt [dict get $all tt]
    set predicted [size::cascade_bandwidth [path_poles $tt]]
    set simulated [dict get $tt block_bandwidth]
    lappend checks [list tt "combined poles against the block's ac bench" {*}[size::check_pole $predicted $simulated $design::pole_tolerance]]

    set core 0.0
    foreach row [budget 0] {
        if {[lindex $row 2] eq "square law"} {
            set core [expr {$core + [lindex $row 1]}]
        }
    }
    set simulated_core [dict get $tt block_current]
    set deviation [expr {$core / $simulated_core - 1}]
    lappend checks [list tt "square-law core current against the dc bench, IBIAS 10 uA" \
        [expr {abs($deviation) <= $design::budget_tolerance ? "pass" : "fail"}] \
        [format "%.1f uA by the square law, %.1f uA simulated (%+.0f%%, within %.0f%%)" [expr {$core * 1e6}] \
            [expr {$simulated_core * 1e6}] [expr {100 * $deviation}] [expr {100 * $design::budget_tolerance}]]]

    set rows [budget]
    set total 0.0
    foreach row $rows {
        set total [expr {$total + [lindex $row 1]}]
    }
    lappend checks [list all "supply current budget" {*}[size::check_max $total $design::supply_limit]]

    # worst corners
    set offs [dict create]
    dict for {corner f} $all {
        dict set offs $corner [expr {min([dict get $f pmos_at_plus], [dict get $f nmos_at_minus])}]
    }
    lassign [size::worst $offs least] off_corner off_value

    foreach check $checks {
        if {[lindex $check 2] eq "fail"} {
            incr failures
        }
    }
    write_report $corners_table $poles_table $checks $rows $total $off_corner $off_value [area]
    foreach check $checks {
        puts [format "%-4s %-5s %-45s %s" [lindex $check 2] [lindex $check 0] [lindex $check 1] [lindex $check 3]]
    }
    puts "sizing: [llength $checks] checks, $failures failed"
    return $failures
}

proc write_report {corners_table poles_table checks rows total off_corner off_value area} {
    global root
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $root status --porcelain -- sizing netlist bench]] ne "" ? " with uncommitted changes" : ""}]
    set out {}
    lappend out "# Sizing report" ""
    lappend out "Generated by \`make size\` (sizing/size.tcl) from commit $commit$dirty; do not edit by hand. Every figure below comes from that run."
    lappend out "" "## Squarer pair per corner" ""
    lappend out "The unit pair carries Iq_u = [format %.2f [expr {$design::unit_current * 1e6}]] uA. A = VDDL - Vtn - |Vtp|, and the square-law Iq follows eq. 5.13 with K of each device taken at twice Iq_u and the threshold at Iq_u. The off-device current is that of a unit pair at IBIAS -5% with the largest sum input, [format %.1f [expr {2 * $design::copy_ratio * $design::input_max * 1e6}]] uA."
    lappend out "" "| Corner | VDDL (V) | Vtn (V) | abs(Vtp) (V) | A (V) | square-law Iq (uA) | off-device (uA) | VDDL at IBIAS -5% (V) |" "| --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach row $corners_table {
        lassign $row corner vddl vtn vtp excess iq off low
        lappend out [format "| %s | %.3f | %.3f | %.3f | %.3f | %.2f | %.3f | %.3f |" $corner $vddl $vtn $vtp $excess [expr {$iq * 1e6}] [expr {$off * 1e6}] $low]
    }
    lappend out "" "The least off-device current is [format %.3f [expr {$off_value * 1e6}]] uA, at $off_corner."
    lappend out "" "## Mirror poles" ""
    lappend out "Predicted by eqs. 6.52 to 6.55 with Cgs only, and again with the whole gate capacitance and the drain junctions, against the AC deck of each mirror alone."
    lappend out "" "| Corner | Deck | Cgs only (MHz) | With Cgd and junctions (MHz) | Deck (MHz) |" "| --- | --- | --- | --- | --- |"
    foreach row $poles_table {
        lassign $row corner deck bare full simulated
        lappend out [format "| %s | %s | %.1f | %.1f | %.1f |" $corner $deck [expr {$bare / 1e6}] [expr {$full / 1e6}] [expr {$simulated / 1e6}]]
    }
    lappend out "" "## Supply current at Ix = Iy = -10 uA, IBIAS +5%" ""
    lappend out "Square-law branch currents of the cells in netlist/, and estimates for the parts not built yet." "" "| Branch | Current (uA) | Basis |" "| --- | --- | --- |"
    foreach row $rows {
        lassign $row name value basis
        lappend out [format "| %s | %.1f | %s |" $name [expr {$value * 1e6}] $basis]
    }
    lappend out [format "| total | %.1f | against %.0f uA (target %.0f uA) |" [expr {$total * 1e6}] [expr {$design::supply_limit * 1e6}] [expr {$design::supply_target * 1e6}]]
    lassign $area per_cell block trims
    lappend out "" "## Area estimate" ""
    lappend out [format "Device rows of sq %.0f um2 and sqc %.0f um2, two of each; with routing, rings and tubs taken as doubling the rows, the core comes to about %.0f um2 before the outmirror, rail, bias and trims. The area stretch row allows 2500 um2." [dict get $per_cell sq] [dict get $per_cell sqc] $block]
    set words 0.0
    dict for {word value} $trims {
        set words [expr {$words + $value}]
    }
    lappend out "" [format "The device rows of the trim words, segmented as in doc/mult4q.md (Calibration), come to about %.0f um2 for the offset word and %.0f and %.0f um2 for the odd and even words of both inputs, %.0f um2 in all before routing." \
        [dict get $trims offset] [dict get $trims odd] [dict get $trims even] $words]
    lappend out "" "## Checks" "" "Cgs-only poles are printed for reference and not judged (see sizing/size.tcl)." "" "| Corner | Check | Verdict | Figure |" "| --- | --- | --- | --- |"
    foreach check $checks {
        lassign $check corner name verdict text
        lappend out "| $corner | $name | $verdict | $text |"
    }
    spice::write [file join $root doc sizing.md] "[join $out \n]\n"
}

# MAIN
switch -- [lindex $argv 0] {
    corner {
        if {[catch {corner [lindex $argv 1]} message]} {
            puts stderr "size: [lindex $argv 1]: $message"
            exit 1
        }
    }
    report {
        if {[catch {report} failures]} {
            puts stderr "size: $failures"
            exit 1
        }
        exit [expr {$failures > 0}]
    }
    default {
        puts stderr "usage: tclsh sizing/size.tcl corner CORNER | report"
        exit 2
    }
}
