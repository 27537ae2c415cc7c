# Sizing of mult4q: tclsh sizing/size.tcl corner CORNER, then
# tclsh sizing/size.tcl report (make size runs both).
set sizing [file dirname [file normalize [info script]]]
set root [file dirname $sizing]
source [file join $root lib spice.tcl]
source [file join $sizing relations.tcl]
source [file join $sizing design.tcl]

# CELLS
set block_cells {sq sqc core ibm rail startup vbias mult4q}

proc cell_devices {cell} {
    global root
    return [in_cell $cell {size::devices [spice::read_file [file join $root netlist $cell.spice]]}]
}

# Runs script in the caller, so that a fault names the cell netlist it is in.
proc in_cell {cell script} {
    if {[catch {uplevel 1 $script} result]} {
        regsub {^size: } $result {} result
        error "netlist/$cell.spice: $result"
    }
    return $result
}

# Mirror ratios, source fingers and the diodes of the IBIAS mirror's outputs,
# as the netlists have them. The rail source's fingers are counted against
# the OSRC diode's W/L in fingers of the same size.
proc bias_cells {} {
    set ibm [cell_devices ibm]
    set rail [cell_devices rail]
    set vbias [cell_devices vbias]
    set cells [dict create input [in_cell ibm {size::branch_units $ibm B IBIAS}]]
    foreach port {OREF OSRC OCAS} {
        set diode [in_cell rail {size::diode_of $rail $port}]
        if {[dict get $diode supply] ni {VDD VDDL}} {
            error "netlist/rail.spice: the $port diode hangs on [dict get $diode supply], neither VDD nor VDDL"
        }
        dict set cells $port [dict create units [in_cell ibm {size::branch_units $ibm $port IBIAS}] diode $diode]
    }
    dict set cells fingers [in_cell rail {size::copies $rail OSRC}]
    dict set cells references [in_cell rail {size::copies $rail OREF}]
    dict set cells feeds [expr {[in_cell vbias {size::copies [concat $rail $vbias] OREF}] - [dict get $cells references]}]
    in_cell rail {size::follower $rail}
    return $cells
}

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

# A device of a cell netlist under a new name, each of its nodes renamed by nodes
proc copy_device {device name nodes} {
    set terminals {}
    foreach terminal {drain gate source body} {
        set node [dict get $device $terminal]
        if {![dict exists $nodes $node]} {
            error "[dict get $device name]: no node in the deck for $node"
        }
        lappend terminals [dict get $nodes $node]
    }
    return [string trim "x$name [join $terminals] [dict get $device model] w=[dict get $device w] l=[dict get $device l] [dict get $device rest]"]
}

proc probe_copy {name device parameter} {
    return "@m.x$name.m[dict get $device model]\[$parameter\]"
}

# ONE-DEVICE OPERATING POINTS
# A unit pair carries Iq_u from a current source, so its rail is the VDDL the
# squarers need; a second pair at IBIAS -5% sets the rail for the off-device
# check, where a third pair takes the largest sum input.
proc device_deck {corner} {
    set iq $design::unit_current
    set low [expr {$iq * (1.0 - $design::ibias_spread)}]
    set input [expr {$design::input_max * 2 * $design::copy_ratio}]
    set lines [list "sizing one-device operating points" ".include models.lib" \
        "istack 0 top $iq" [device p mid mid top top p] [device n mid mid 0 0 n] \
        "idouble 0 topd [expr {2 * $iq}]" [device pd midd midd topd topd p] [device nd midd midd 0 0 n] \
        "ilow 0 toplow $low" [device pl midl midl toplow toplow p] [device nl midl midl 0 0 n] \
        "vlow rail 0 2.5" "vpa rail ps 0" [device pa sq sq ps rail p] [device na sq sq ns 0 n] "vna ns 0 0" \
        "iin 0 sq 0"]
    lappend lines {*}[rail_deck $corner] ".control" "set num_threads=1" "op"
    foreach type {n p} {
        foreach parameter {gm cgs cgg capbd vth vdsat} {
            lappend lines "let ${parameter}_$type = [probe $type $type $parameter]"
        }
    }
    lappend lines "let vddl = v(top)" "let vnode = v(mid)" "let vddl_low = v(toplow)" \
        "let vgs_double_n = v(midd)" "let vsg_double_p = v(topd) - v(midd)" \
        "let vth_double_n = [probe nd n vth]" "let vth_double_p = [probe pd p vth]"
    lappend lines {*}[rail_lets]
    foreach name [concat {gm_n cgs_n cgg_n capbd_n vth_n vdsat_n gm_p cgs_p cgg_p capbd_p vth_p vdsat_p vddl vnode vddl_low vgs_double_n vsg_double_p vth_double_n vth_double_p} $::rail_figures] {
        lappend lines "echo $name = \$&$name"
    }

    # each op starts a new plot, so every figure is echoed before the next one
    lappend lines "alter vlow dc = \$&vddl_low" "alter iin dc = $input" "op" "let pmos_at_plus = i(vpa)" \
        "echo pmos_at_plus = \$&pmos_at_plus" \
        "alter iin dc = -$input" "op" "let nmos_at_minus = i(vna)" "echo nmos_at_minus = \$&nmos_at_minus"
    lappend lines "quit 0" ".endc" ".end"
    return [join $lines \n]\n
}

# The rail's devices from netlist/rail.spice and the VCN branch of
# netlist/vbias.spice on copies of a pair's rail. Y sits at the shunt's gate
# voltage for its greatest current, under XM1, and for its least, over XMDC,
# each at the end of IBIAS where that current falls. The shunt copies have
# their drains on the pair's rail, and an F source holds their drain current
# to the current put into the gate node. The rail source, all its main
# devices and cascodes, runs from its two diodes at IBIAS +5% into the rail of
# a pair at IBIAS +5%.
proc pair_nodes {spread} {
    if {$spread < 0} {
        return {toplow midl}
    }
    return [expr {$spread > 0 ? {toph midh} : {top mid}}]
}

# Copies of the devices of the diode on port, its inner stack nodes renamed
# after node
proc diode_lines {rail port nodes} {
    set node [dict get $nodes $port]
    set lines {}
    foreach name [dict get [in_cell rail {size::diode_of $rail $port}] names] {
        set device [size::device $rail $name]
        foreach terminal {drain source} {
            set inner [dict get $device $terminal]
            if {![dict exists $nodes $inner]} {
                dict set nodes $inner ${node}_[string tolower $inner]
            }
        }
        lappend lines [copy_device $device [string tolower $name] $nodes]
    }
    return $lines
}

proc rail_deck {corner} {
    global root
    set rail [cell_devices rail]
    set cells [bias_cells]
    lassign [shunt_range] least least_spread greatest greatest_spread
    set high [expr {1 + $design::ibias_spread}]
    set lines [list "* pair at IBIAS +5%" "ihigh 0 toph [expr {$design::unit_current * $high}]" \
        [device ph midh midh toph toph p] [device nh midh midh 0 0 n]]

    set shunts {}
    foreach device $rail {
        if {[dict get $device gate] eq "YG"} {
            lappend shunts $device
        }
    }
    if {[llength $shunts] == 0} {
        error "netlist/rail.spice: no shunt on YG"
    }
    foreach {case current spread rail_copy} [list low $least $least_spread down high $greatest $greatest_spread up] {
        lappend lines "* shunt at its [expr {$case eq "low" ? "least" : "greatest"}] current" \
            "e$rail_copy $rail_copy 0 [lindex [pair_nodes $spread] 0] 0 1" \
            "vsh$case $rail_copy dsh$case 0" "ish$case 0 y$case $current" "fsh$case y$case 0 vsh$case 1"
        foreach device $shunts {
            lappend lines [copy_device $device sh${case}_[string tolower [dict get $device name]] [list VDDL dsh$case YG y$case VSS 0]]
        }
    }

    lappend lines "* XM1" "engate ngate 0 [lindex [pair_nodes $greatest_spread] 1] 0 1" "eyhigh ydrain 0 yhigh 0 1" \
        [copy_device [in_cell rail {size::follower $rail}] m1 {Y ydrain N ngate VDDL up}]
    set iq [expr {$design::unit_current * (1 + $least_spread)}]
    lappend lines "* XMDC" "iref oref 0 $iq" \
        {*}[diode_lines $rail OREF {OREF oref VDDL down}] \
        [spice::read_file [file join $root netlist vbias.spice]] "xbias down 0 oref vcn vbo vbias" \
        "eylow ysource 0 ylow 0 1" \
        [copy_device [cell_device rail XMDC] mdc {Y ysource VCN vcn YN yn VSS 0}] "iyn yn 0 $iq"

    set ibias [expr {$design::ibias * $high}]
    set input [dict get $cells input]
    set osrc [size::mirror_share $ibias [dict get $cells OSRC units] $input]
    set ocas [size::mirror_share $ibias [dict get $cells OCAS units] $input]
    lappend lines "* rail source" "vsup sup 0 [dict get [spice::corner $corner] vdd]" "evddlh vddlh 0 toph 0 1" \
        "isd osrc 0 $osrc" {*}[diode_lines $rail OSRC {OSRC osrc VDD sup}] \
        "icd ocas 0 $ocas" {*}[diode_lines $rail OCAS {OCAS ocas VDD sup}]
    foreach device [source_devices] {
        lappend lines [copy_device $device [string tolower [dict get $device name]] {SRC src OSRC osrc OCAS ocas VDD sup VDDL vddlh}]
    }
    return $lines
}

proc cell_device {cell name} {
    return [in_cell $cell {size::device [cell_devices $cell] $name}]
}

# Every main device and cascode of the rail source, mains first: those with
# SRC as drain and those with SRC as source
proc source_devices {} {
    set mains {}
    set cascodes {}
    foreach device [cell_devices rail] {
        if {[dict get $device drain] eq "SRC"} {
            lappend mains $device
        } elseif {[dict get $device source] eq "SRC"} {
            lappend cascodes $device
        }
    }
    if {[llength $mains] == 0 || [llength $cascodes] == 0} {
        error "netlist/rail.spice: [llength $mains] main devices and [llength $cascodes] cascodes on SRC"
    }
    return [list {*}$mains {*}$cascodes]
}

set rail_figures {vdd vddl_high vcn vddl_m1 v_yn v_ylow v_yhigh vdsat_m1 id_m1 vdsat_mdc v_src vdsat_s vdsat_sc id_finger id_cascode}

proc rail_lets {} {
    set follower [in_cell rail {size::follower [cell_devices rail]}]
    return [list "let vdd = v(sup)" "let vddl_high = v(toph)" "let vcn = v(vcn)" "let vddl_m1 = v(up)" "let v_yn = v(yn)" \
        "let v_ylow = v(ylow)" "let v_yhigh = v(yhigh)" \
        "let vdsat_m1 = abs([probe_copy m1 $follower vdsat])" "let id_m1 = abs([probe_copy m1 $follower id])" \
        "let vdsat_mdc = abs([probe_copy mdc [cell_device rail XMDC] vdsat])" "let v_src = v(src)" \
        {*}[source_lets]]
}

# Vdsat and current of the first main device and the first cascode
proc source_lets {} {
    set main {}
    set cascode {}
    foreach device [source_devices] {
        if {[dict get $device drain] eq "SRC" && $main eq ""} {
            set main $device
        } elseif {[dict get $device source] eq "SRC" && $cascode eq ""} {
            set cascode $device
        }
    }
    set name_main [string tolower [dict get $main name]]
    set name_cascode [string tolower [dict get $cascode name]]
    return [list "let vdsat_s = abs([probe_copy $name_main $main vdsat])" \
        "let vdsat_sc = abs([probe_copy $name_cascode $cascode vdsat])" \
        "let id_finger = abs([probe_copy $name_main $main id])" "let id_cascode = abs([probe_copy $name_cascode $cascode id])"]
}

set device_figures [concat {gm_n cgs_n cgg_n capbd_n vth_n vdsat_n gm_p cgs_p cgg_p capbd_p vth_p vdsat_p vddl vnode vddl_low vgs_double_n vsg_double_p vth_double_n vth_double_p pmos_at_plus nmos_at_minus} $rail_figures]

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
    return [spice::run $folder $text $corner [spice::models $corner]]
}

# BENCHES OF THE BLOCK
# The block's deck with the cell netlists put in front, and the corner's
# models, passives, supply and options, as signoff would. With probe set, a
# 0 V source between VDDL and the core measures the core's current, and the
# dc bench writes it beside its grid.
proc block_run {folder deck corner {temp 27} {probe 0}} {
    global root block_cells
    set cells {}
    foreach cell $block_cells {
        set text [spice::read_file [file join $root netlist $cell.spice]]
        if {$probe && $cell eq "mult4q"
                && [regsub -line {^XCORE\s+VDDL\s} $text "VCORE VDDL VDDLC 0\nXCORE VDDLC " text] != 1} {
            error "netlist/mult4q.spice: no XCORE on VDDL to probe"
        }
        append cells $text \n
    }
    set lines [split [spice::read_file [file join $root bench $deck.sp]] \n]
    set vdd [dict get [spice::corner $corner] vdd]
    set body [string map [list "\{vdd\}" $vdd] [join [lrange $lines 1 end] \n]]
    if {$probe && [regsub -line {^wrdata grid\.txt .*$} $body "&\nlet core = i(v.xdut.vcore)\nwrdata core.txt core idd" body] != 1} {
        error "bench/$deck.sp: no grid to write the core's current beside"
    }
    return [spice::run $folder "[lindex $lines 0]\n.include models.lib\n.temp $temp\n$cells\n$body" $corner [spice::models $corner]]
}

# VBO that the dc bench prints at its first point
proc block_vbo {folder corner temp} {
    return [dict get [spice::figures [block_run $folder dc $corner $temp] vbo_v] vbo_v]
}

# lowest -3 dB frequency of the ac bench
proc block_bandwidth {folder corner} {
    global root
    source [file join $root bench ac_figures.tcl]
    return [lowest_bandwidth [block_run $folder ac $corner]]
}

# The dc bench at IBIAS 10 uA: VDDL at its first point, and the core's and
# the supply's current at Ix = Iy = -10 uA.
proc block_dc {folder corner} {
    global root
    source [file join $root bench dc_figures.tcl]
    set log [block_run $folder dc $corner 27 1]
    set grid [dcfig::read_grid [file join $folder grid.txt]]
    set core [dcfig::read_grid [file join $folder core.txt]]
    return [dict create block_vddl [dict get [spice::figures $log vddl_v] vddl_v] \
        block_current [lindex [dict get $core -10e-6,-10e-6] 0] \
        block_supply [lindex [dict get $grid -10e-6,-10e-6] 1]]
}

# ONE CORNER
proc corner {corner} {
    global root device_figures decks deck_figures
    set base [file join $root build sizing $corner]
    file delete -force $base
    set log [spice::run [file join $base devices] [device_deck $corner] $corner [spice::models $corner]]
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
        set figures [dict merge $figures [block_dc [file join $base dc] $corner]]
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
# Core branches by the square law at inputs ix and iy. A row is
# {name current basis kind}; kind is core, vddl (a bias branch on VDDL), source,
# vdd (another branch on VDD) or plan.
proc core_rows {iq ix iy} {
    set units $design::input_units
    set k $design::copy_ratio
    set chain $design::chain_units
    set squarers 0.0
    set copies 0.0
    set inner 0.0
    foreach input [list $ix $iy] {
        set pin [size::pmos_current [expr {$units * $iq}] $input]
        set nin [size::nmos_current [expr {$units * $iq}] $input]
        set squarers [expr {$squarers + $pin}]
        set copies [expr {$copies + $k * $pin + 3 * $k * $nin}]
        set inner [expr {$inner + (1 + $chain) * [size::pmos_current $iq [expr {$k * $input}]]}]
    }
    set sum_input [expr {$k * ($ix + $iy)}]
    set rows {}
    lappend rows [list "sqc_x and sqc_y: input squarers" $squarers {square law} core]
    lappend rows [list "sqc_x and sqc_y: copies" $copies {square law} core]
    lappend rows [list "sqc_x and sqc_y: sq and chain" $inner {square law} core]
    lappend rows [list "sq_sum and chain" [expr {(1 + $chain) * [size::pmos_current $iq $sum_input]}] {square law} core]
    lappend rows [list "cancel and chain" [expr {(1 + $chain) * $iq}] {square law} core]
    lappend rows [list "outmirror, input and output" [expr {2 * $chain * ([size::square $iq $sum_input] + 2 * $iq)}] {square law} core]
    return $rows
}

proc total {rows kinds} {
    set sum 0.0
    foreach row $rows {
        if {[lindex $row 3] in $kinds} {
            set sum [expr {$sum + [lindex $row 1]}]
        }
    }
    return $sum
}

# the grid point {ix iy} where the core draws most or least
proc core_extreme {iq sense} {
    set draws [dict create]
    foreach iy {-10e-6 -5e-6 0.0 5e-6 10e-6} {
        foreach ix {-10e-6 -5e-6 0.0 5e-6 10e-6} {
            dict set draws [list $ix $iy] [total [core_rows $iq $ix $iy] core]
        }
    }
    return [lindex [size::worst $draws [expr {$sense eq "most" ? "greatest" : "least"}]] 0]
}

# Every branch at IBIAS within spread, with the core where it draws most, or
# least with sense least. The bias branches follow the mirror ratios of the
# netlists, and the rail source the ratio of its fingers to the OSRC diode.
proc budget {{spread ""} {sense most}} {
    if {$spread eq ""} {
        set spread $design::ibias_spread
    }
    set cells [bias_cells]
    set ibias [expr {$design::ibias * (1 + $spread)}]
    set input [dict get $cells input]
    set iq [size::mirror_share $ibias [dict get $cells OREF units] $input]
    if {abs($iq / ($design::unit_current * (1 + $spread)) - 1) > 1e-9} {
        error "OREF carries [dict get $cells OREF units]/$input of IBIAS, not Iq_u"
    }
    set rows [core_rows $iq {*}[core_extreme $iq $sense]]

    foreach port {OREF OSRC OCAS} {
        set units [dict get $cells $port units]
        set diode [dict get $cells $port diode]
        set kind [expr {[dict get $diode supply] eq "VDDL" ? "vddl" : "vdd"}]
        lappend rows [list "$port diode [size::diode_text $diode], $units/$input of IBIAS" \
            [size::mirror_share $ibias $units $input] ratio $kind]
    }
    lappend rows [list [format "reference, %g PMOS units on N" [dict get $cells references]] [expr {[dict get $cells references] * $iq}] ratio vddl]
    lappend rows [list "follower XM1" $iq ratio vddl]
    lappend rows [list [format "VCN and VBO feeds, %g PMOS units by W/L" [dict get $cells feeds]] [expr {[dict get $cells feeds] * $iq}] ratio vddl]
    set diode [dict get $cells OSRC diode fingers]
    lappend rows [list [format "rail source, %g fingers, the OSRC diode counting as %g" [dict get $cells fingers] $diode] \
        [size::source_current $ibias [dict get $cells fingers] $diode [dict get $cells OSRC units] $input] ratio source]
    lappend rows [list "start-up, XSU1" $design::startup_current "the cell's figure" vdd]
    lappend rows [list "IBIAS into the block" $ibias fixed vdd]
    return $rows
}

# Trims of the calibration plan at IBIAS within spread, with the input
# squarer's branches at Ix = Iy = -10 uA (doc/mult4q.md, Calibration)
proc trim_rows {spread} {
    set iq [expr {$design::unit_current * (1 + $spread)}]
    set input -$design::input_max
    set pin [size::pmos_current [expr {$design::input_units * $iq}] $input]
    set nin [size::nmos_current [expr {$design::input_units * $iq}] $input]
    set trims $design::trims
    set rows {}
    lappend rows [list "offset trim, reference and largest code" \
        [size::trim_offset_current [dict get $trims offset bits] [dict get $trims offset step] $iq] plan plan]
    set taps 0.0
    foreach word {odd even} {
        set taps [expr {$taps + 2 * [size::trim_tap_current $design::tap_fraction \
            [dict get $design::tap_sets $word] $nin $pin]}]
    }
    lappend rows [list "odd and even trim taps of both inputs, every code" $taps plan plan]
    return $rows
}

proc shunt {rows} {
    return [size::shunt_current [total $rows source] [total $rows core] [total $rows vddl]]
}

# The shunt's least current at the core's largest draw and its greatest at
# the core's least, each as {current spread} over both ends of IBIAS
proc shunt_range {} {
    set least {}
    set greatest {}
    foreach spread [list -$design::ibias_spread $design::ibias_spread] {
        set low [shunt [budget $spread most]]
        set high [shunt [budget $spread least]]
        if {$least eq "" || $low < [lindex $least 0]} {
            set least [list $low $spread]
        }
        if {$greatest eq "" || $high > [lindex $greatest 0]} {
            set greatest [list $high $spread]
        }
    }
    return [concat $least $greatest]
}

# AREA
# Each finger of a powcells row takes (L + 0.37 um) along the row and about
# W + 4.6 um across it (gate rows, buses and tap, as in sqA and cpy); pfet rows
# add 0.66 um of n-well. Routing, rings and the two tubs are taken as doubling it.
# Resistors and MIM capacitors are left out.
proc area {} {
    global root
    set per_cell [dict create]
    foreach cell {sq sqc core ibm rail startup vbias} {
        set sum 0.0
        foreach line [split [spice::read_file [file join $root netlist $cell.spice]] \n] {
            if {[regexp {^X\S+ .*_(n|p)fet_g5v0d10v5 w=([0-9.]+) l=([0-9.]+)} $line -> type w l]} {
                set across [expr {$w + 4.6 + ($type eq "p" ? 0.66 : 0)}]
                set sum [expr {$sum + ($l + $design::diffusion) * $across}]
            } elseif {[regexp {^X\S+ .* (\S+)$} $line -> instance] && [dict exists $per_cell $instance]} {
                set sum [expr {$sum + [dict get $per_cell $instance]}]
            }
        }
        dict set per_cell $cell $sum
    }
    set total [dict get $per_cell core]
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
    set rail_table {}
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
            error "no figures for $corner; run the corner first"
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
        lappend checks [list $corner "VBO of the dc bench, -40 to 125 C" {*}[size::check_vbo $vbo $::design::vbo_floor]]
        foreach {figure limit span} [list error_used_pct $design::squarer_error_used "the range in use" \
                error_range_pct $design::squarer_error_range "4 Iq_u"] {
            set value [dict get $f squarer.$figure]
            lappend checks [list $corner "squarer bench, deviation over $span" \
                [expr {$value <= $limit ? "pass" : "fail"}] [format "%.2f%% of 2 Iq against %g%%" $value $limit]]
        }
        set rail [size::rail_headroom $f]
        lappend rail_table [list $corner $f $rail]
        foreach {part name} {XM1 "XM1, VDDL - Y at the shunt's greatest current" XMDC "XMDC, Y at the shunt's least current"
                source "rail source at IBIAS +5%, VDD - VDDL against both Vdsat"} {
            lappend checks [list $corner $name {*}[size::check_headroom {*}[dict get $rail $part] $design::headroom_floor]]
        }
    }

    set tt [dict get $all tt]
    set predicted [size::cascade_bandwidth [path_poles $tt]]
    set simulated [dict get $tt block_bandwidth]
    lappend checks [list tt "combined poles against the block's ac bench" {*}[size::check_pole $predicted $simulated $design::pole_tolerance]]

    # budget against the dc bench at IBIAS 10 uA
    lassign [core_extreme $design::unit_current most] ix iy
    if {$ix != -10e-6 || $iy != -10e-6} {
        error "the core draws most at Ix = $ix, Iy = $iy, where the dc bench is not read"
    }
    set nominal [budget 0]
    foreach {name figure kinds basis} {
        "square-law core current against the dc bench, IBIAS 10 uA" block_current core "by the square law"
        "supply budget without trims against the dc bench, IBIAS 10 uA" block_supply {source vdd} "by the budget"} {
        set predicted [total $nominal $kinds]
        set simulated [dict get $tt $figure]
        set deviation [expr {$predicted / $simulated - 1}]
        lappend checks [list tt $name [expr {abs($deviation) <= $design::budget_tolerance ? "pass" : "fail"}] \
            [format "%.1f uA %s, %.1f uA simulated (%+.0f%%, within %.0f%%)" [expr {$predicted * 1e6}] $basis \
                [expr {$simulated * 1e6}] [expr {100 * $deviation}] [expr {100 * $design::budget_tolerance}]]]
    }
    lappend checks [list tt "predicted VDDL against the dc bench, IBIAS 10 uA" \
        {*}[size::check_match [dict get $tt vddl] [dict get $tt block_vddl] $design::vddl_tolerance]]

    # shunt and supply
    set low [budget -$design::ibias_spread]
    set rows [budget]
    set trims [trim_rows $design::ibias_spread]
    set shunts [dict create "IBIAS -5%" [shunt $low] "IBIAS +5%" [shunt $rows]]
    lappend checks [list all "shunt's least current, core at its largest draw" {*}[size::check_shunt $shunts $design::shunt_floor]]
    set least [tcl::mathfunc::min {*}[dict values $shunts]]
    set planned [total $trims plan]
    lappend checks [list all "shunt's least current less the planned trims" info \
        [format "%.1f uA less %.1f uA of trims leaves %.1f uA" [expr {$least * 1e6}] [expr {$planned * 1e6}] [expr {($least - $planned) * 1e6}]]]
    set supply [expr {[total $rows {source vdd}] + $planned}]
    lassign [size::check_max $supply $design::supply_limit] verdict text
    lappend checks [list all "supply current budget with the planned trims" $verdict \
        [format "%s, %.1f uA to spare" $text [expr {($design::supply_limit - $supply) * 1e6}]]]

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
    write_report $corners_table $poles_table $rail_table $checks [list $low $rows $trims $supply] $off_corner $off_value [area]
    foreach check $checks {
        puts [format "%-4s %-5s %-45s %s" [lindex $check 2] [lindex $check 0] [lindex $check 1] [lindex $check 3]]
    }
    puts "sizing: [llength $checks] checks, $failures failed"
    return $failures
}

proc write_report {corners_table poles_table rail_table checks budget off_corner off_value area} {
    global root
    lassign $budget low rows trims supply
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $root status --porcelain -- sizing netlist bench]] ne "" ? " with uncommitted changes" : ""}]
    set out {}
    lappend out "# Sizing report" ""
    lappend out "Generated by \`make size\` (sizing/size.tcl) from commit $commit$dirty; do not edit by hand. Every figure below comes from that run."
    lappend out "" "## Squarer pair per corner" ""
    lappend out "The unit pair carries Iq_u = [format %.2f [expr {$design::unit_current * 1e6}]] uA. A = VDDL - Vtn - |Vtp|, and the square-law Iq follows eq. 5.13 with K of each device taken at twice Iq_u and the threshold at Iq_u. The off-device current is that of a unit pair at IBIAS -5% with the largest sum input, [format %.1f [expr {2 * $design::copy_ratio * $design::input_max * 1e6}]] uA."
    lappend out "" "| Corner | VDDL (V) | Vtn (V) | abs(Vtp) (V) | A (V) | square-law Iq (uA) | off-device (uA) | VDDL at IBIAS -5% (V) |" "| --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach row $corners_table {
        lassign $row corner vddl vtn vtp excess iq off low_rail
        lappend out [format "| %s | %.3f | %.3f | %.3f | %.3f | %.2f | %.3f | %.3f |" $corner $vddl $vtn $vtp $excess [expr {$iq * 1e6}] [expr {$off * 1e6}] $low_rail]
    }
    lappend out "" "The least off-device current is [format %.3f [expr {$off_value * 1e6}]] uA, at $off_corner."
    lappend out "" "## Mirror poles" ""
    lappend out "Predicted by eqs. 6.52 to 6.55 with Cgs only, and again with the whole gate capacitance and the drain junctions, against the AC deck of each mirror alone."
    lappend out "" "| Corner | Deck | Cgs only (MHz) | With Cgd and junctions (MHz) | Deck (MHz) |" "| --- | --- | --- | --- | --- |"
    foreach row $poles_table {
        lassign $row corner deck bare full simulated
        lappend out [format "| %s | %s | %.1f | %.1f | %.1f |" $corner $deck [expr {$bare / 1e6}] [expr {$full / 1e6}] [expr {$simulated / 1e6}]]
    }

    lassign [shunt_range] least least_spread greatest greatest_spread
    lassign [core_extreme [expr {$design::unit_current * (1 + $greatest_spread)}] least] ix iy
    set cells [bias_cells]
    set diode [dict get $cells OSRC diode]
    set finger [expr {[size::mirror_share [expr {$design::ibias * (1 + $design::ibias_spread)}] [dict get $cells OSRC units] [dict get $cells input]] \
        / [dict get $diode fingers]}]
    set tt_finger [dict get [lindex $rail_table [lsearch -index 0 $rail_table tt] 1] id_finger]
    lappend out "" "## Rail and follower per corner" ""
    lappend out "VDDL is predicted as the rail of a unit pair at Iq_u, where the follower XM1 carries Iq_u. At tt the prediction is held to vddl_v that the dc bench prints (bench/dc.sp at IBIAS 10 uA, run by sizing/size.tcl in build/sizing/tt/dc)."
    lappend out "" [format "Y, the follower's output and the shunt's gate, sits at the gate voltage that the shunt devices, drains on VDDL, need for the shunt's current. Its greatest, %.1f uA at IBIAS %+.0f%% where the core draws least (Ix = %.0f uA, Iy = %.0f uA), leaves VDDL - Y across XM1, whose drain is on Y. Its least, %.1f uA at IBIAS %+.0f%%, sets what is left across XMDC under VCN. The rail source's main device and cascode have VDD - VDDL at IBIAS +5%% across them." \
        [expr {$greatest * 1e6}] [expr {100 * $greatest_spread}] [expr {$ix * 1e6}] [expr {$iy * 1e6}] \
        [expr {$least * 1e6}] [expr {100 * $least_spread}]]
    lappend out "" [format "The rail source is booked by the ratio of W/L. Its %g fingers of %s/%s um hang on the OSRC diode, %s, which has the W/L of %g finger at %d times its area. A finger is booked at the OSRC current over that count, %.2f uA at IBIAS +5%%. The table gives the finger as simulated under a copy of that diode. At tt it carries %+.1f%% against the ratio, and the budget is held to the dc bench at tt in the checks." \
        [dict get $cells fingers] [dict get $diode w] [dict get $diode l] [size::diode_text $diode] [dict get $diode fingers] \
        [llength [dict get $diode names]] [expr {$finger * 1e6}] [expr {100 * ($tt_finger / $finger - 1)}]]
    lappend out "" "| Corner | VDDL (V) | VDDL at IBIAS +5% (V) | Source finger, simulated (uA) | Against the ratio | Y, greatest (V) | XM1 Vsd (mV) | XM1 Vdsat (mV) | Y, least (V) | XMDC Vds (mV) | XMDC Vdsat (mV) | VDD - VDDL (mV) | XS and XSC Vdsat (mV) |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach row $rail_table {
        lassign $row corner f rail
        set values [list [dict get $f vddl] [dict get $f vddl_high] [expr {[dict get $f id_finger] * 1e6}] \
            [expr {100 * ([dict get $f id_finger] / $finger - 1)}] [dict get $f v_yhigh]]
        lappend values {*}[lmap value [dict get $rail XM1] {expr {$value * 1e3}}]
        lappend values [dict get $f v_ylow]
        foreach part {XMDC source} {
            lappend values {*}[lmap value [dict get $rail $part] {expr {$value * 1e3}}]
        }
        lappend out [format "| %s | %.3f | %.3f | %.2f | %+.1f%% | %.3f | %.0f | %.0f | %.3f | %.0f | %.0f | %.0f | %.0f |" $corner {*}$values]
    }

    lappend out "" "## Supply current at Ix = Iy = -10 uA, IBIAS +5%" ""
    lappend out "The rail source draws a fixed current from VDD and the shunt takes whatever the core and the bias branches on VDDL leave, so the supply is the source, the other branches on VDD and IBIAS. The bias branches follow the mirror ratios of netlist/ibm.spice, netlist/rail.spice and netlist/vbias.spice. The trims of the calibration plan are added as planned figures. They draw from VDDL, so the source would have to grow by as much for the shunt to keep its floor."
    lappend out "" "| Branch | Current (uA) | Basis |" "| --- | --- | --- |"
    foreach row [concat $rows $trims] {
        lassign $row name value basis kind
        if {$kind in {source vdd plan}} {
            lappend out [format "| %s | %.2f | %s |" $name [expr {$value * 1e6}] $basis]
        }
    }
    lappend out [format "| total | %.1f | against %.0f uA (target %.0f uA), %.1f uA to spare |" [expr {$supply * 1e6}] \
        [expr {$design::supply_limit * 1e6}] [expr {$design::supply_target * 1e6}] [expr {($design::supply_limit - $supply) * 1e6}]]
    lappend out "" "## Shunt current at Ix = Iy = -10 uA" ""
    lappend out "The rail source's current less the core's largest draw by the square law and the bias branches on VDDL, at either end of IBIAS."
    lappend out "" "| Branch | IBIAS -5% (uA) | IBIAS +5% (uA) | Basis |" "| --- | --- | --- | --- |"
    foreach kind {source core vddl} {
        foreach one $low other $rows {
            if {[lindex $one 3] eq $kind} {
                lappend out [format "| %s | %.2f | %.2f | %s |" [lindex $one 0] [expr {[lindex $one 1] * 1e6}] [expr {[lindex $other 1] * 1e6}] [lindex $one 2]]
            }
        }
    }
    lappend out [format "| shunt, what is left | %.2f | %.2f | against %.0f uA |" [expr {[shunt $low] * 1e6}] [expr {[shunt $rows] * 1e6}] [expr {$design::shunt_floor * 1e6}]]

    lassign $area per_cell block trim_area
    set bias_rows 0.0
    foreach cell {ibm rail startup vbias} {
        set bias_rows [expr {$bias_rows + [dict get $per_cell $cell]}]
    }
    lappend out "" "## Area estimate" ""
    lappend out [format "Device rows of sq %.0f um2 and sqc %.0f um2, two of each, and %.0f um2 for the core with its outmirror. With routing, rings and tubs taken as doubling the rows, the core comes to about %.0f um2 before the rail, biases and trims. The IBIAS mirror, rail, start-up and bias cells add %.0f um2 of device rows, about %.0f um2 on the same terms, leaving out their resistors and MIM capacitors. The area stretch row allows 2500 um2." \
        [dict get $per_cell sq] [dict get $per_cell sqc] [dict get $per_cell core] $block $bias_rows [expr {2 * $bias_rows}]]
    set words 0.0
    dict for {word value} $trim_area {
        set words [expr {$words + $value}]
    }
    lappend out "" [format "The device rows of the trim words, segmented as in doc/mult4q.md (Calibration), come to about %.0f um2 for the offset word and %.0f and %.0f um2 for the odd and even words of both inputs, %.0f um2 in all before routing." \
        [dict get $trim_area offset] [dict get $trim_area odd] [dict get $trim_area even] $words]
    lappend out "" "## Checks" "" "Cgs-only poles and the shunt's current less the planned trims are printed for reference and not judged (see sizing/size.tcl)." "" "| Corner | Check | Verdict | Figure |" "| --- | --- | --- | --- |"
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
