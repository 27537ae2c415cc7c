# MISMATCH CONTRIBUTION

source [file join [pwd] study contrib.tcl]

set scratch [file join [::tcltest::temporaryDirectory] powcells_contrib]
file delete -force $scratch
file mkdir $scratch

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# FLATTENER
# A two-level netlist: top holds a kit device and two instances of pair,
# whose inner node m is its own in each instance.
set netlist [file join $scratch netlist]
write_text [file join $netlist top.spice] {* made-up top
.subckt top A B VSS
X1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XL A MID VSS pair
XR MID B VSS pair
.ends
}
write_text [file join $netlist pair.spice] {.subckt pair IN OUT VSS
XD IN IN M 0 sky130_fd_pr__nfet_g5v0d10v5
+ w=2 l=1
XO OUT M VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
.ends
}

test contrib-flatten-names "names and nodes of a two-level netlist" -body {
    set result {}
    foreach device [contrib::flatten [contrib::load_cells $netlist top] top] {
        lappend result [list [dict get $device name] [dict get $device cell] {*}[dict get $device nodes] \
            [dict get $device params]]
    }
    join $result \n
} -result [join {
    {x1 top a b vss vss {w=1 l=2}}
    {xl.xd pair a a xl.m 0 {w=2 l=1}}
    {xl.xo pair mid xl.m vss vss {w=3 l=1}}
    {xr.xd pair mid mid xr.m 0 {w=2 l=1}}
    {xr.xo pair b xr.m vss vss {w=3 l=1}}
} \n]

test contrib-flatten-shift "a Vth shift raises |Vth| of NMOS and PMOS alike" -body {
    set devices [contrib::flatten [contrib::load_cells $netlist top] top]
    concat [contrib::device_lines [lindex $devices 1] vth 0.005] [contrib::device_lines [lindex $devices 2] vth 0.005]
} -result {{vth_xl.xd a xl.xd_gate 0.005} {xl.xd a xl.xd_gate xl.m 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1} {vth_xl.xo xl.m xl.xo_gate -0.005} {xl.xo mid xl.xo_gate vss vss sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1}}

test contrib-netlist-missing "a missing netlist fails" -body {
    contrib::load_cells $netlist nosuch
} -returnCodes error -match glob -result {contrib: no netlist *nosuch.spice}

test contrib-netlist-garbled "a line that is not an instance fails" -body {
    write_text [file join $scratch garbled top.spice] ".subckt top a b\nR1 a b 1k\n.ends\n"
    contrib::load_cells [file join $scratch garbled] top
} -returnCodes error -match glob -result {contrib: unparsed line in top.spice: 'r1 a b 1k'}

test contrib-netlist-unknown "an instance of an unknown model fails" -body {
    write_text [file join $scratch unknown top.spice] ".subckt top a b\nX1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    contrib::load_cells [file join $scratch unknown] top
} -returnCodes error -match glob -result {contrib: sky130_fd_pr__nfet_01v8 in top is no kit device and has no netlist *}

test contrib-netlist-ports "an instance with the wrong node count fails" -body {
    write_text [file join $scratch ports top.spice] ".subckt top a b\nX1 a pair\n.ends\n.subckt pair p q\n.ends\n"
    contrib::flatten [contrib::load_cells [file join $scratch ports] top] top
} -returnCodes error -match glob -result {*x1 has 1 nodes, pair has 2 ports}

# GROUPS
proc made_up_device {name cell} {
    return [dict create name $name cell $cell leaf [lindex [split $name .] end]]
}

test contrib-groups "devices fall in their groups by cell and name" -body {
    set result {}
    foreach {name cell} {xsqx.xn3 sqc xsqy.xp1 sqc xsqx.xk5 sqc xsqy.xvb sqc xsqx.xsq.xo1 sq
            xsum.xto sq xsum.xc5 sq xcan.xo1 sq xcan.xp sq xmo4 mult4q xmc2 mult4q xreplicap bench} {
        lappend result [contrib::group [made_up_device $name $cell]]
    }
    join $result ,
} -result {input squarer,input squarer,copy diodes,copy B outputs,I1 chain,turn mirrors,chain cascodes,cancel,cancel,outmirror,outmirror cascode,bench replica}

test contrib-groups-unknown "a device that no group takes fails" -body {
    contrib::group [made_up_device xsqx.xw1 sqc]
} -returnCodes error -match glob -result {contrib: no group takes xsqx.xw1*}

test contrib-groups-netlist "every device of mult4q and the dc bench has a group" -body {
    set devices [contrib::flatten [contrib::load_cells netlist mult4q] mult4q]
    lappend devices {*}[dict get [contrib::read_bench bench/dc.sp] devices]
    set missing {}
    foreach device $devices {
        if {[catch {contrib::group $device}]} {
            lappend missing [dict get $device name]
        }
    }
    list [expr {[llength $devices] > 2}] $missing
} -result {1 {}}

# EXTRACTION
# Hand values: dVth = 6 mV and dbeta/beta = 2% with I/gm = 0.13 V and 0.26 V
# give dVgs = 6 - 130 * 0.02 = 3.4 mV and 6 - 260 * 0.02 = 0.8 mV.
test contrib-extract "dVth and dbeta/beta from two Vgs shifts" -body {
    lassign [contrib::extract 0.0034 0.0008 0.13 0.26] vth beta
    format "%.4f %.4f" [expr {$vth * 1e3}] [expr {$beta * 1e2}]
} -result {6.0000 2.0000}

test contrib-extract-flat "equal I/gm at both currents fails" -body {
    contrib::extract 0.0034 0.0008 0.13 0.13
} -returnCodes error -match glob -result {*same at both currents*}

test contrib-gates-garbled "a garbled gate file fails" -body {
    set path [file join $scratch gate.txt]
    write_text $path "1 2 3\n"
    contrib::read_gates $path
} -returnCodes error -match glob -result {contrib: unparsed line in *}

test contrib-gates-missing "a missing gate file fails" -body {
    contrib::read_gates [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {contrib: no gate file *}

# RESIDUAL
# Hand values: with x = Ix / 5 uA in -2 .. 2, a change x^3 nA keeps
# x^3 - 3.4 x after the fit (3.4 = sum x^4 / sum x^2 = 34 / 10), so 1.2 nA
# at Ix = 10 uA and -2.4 nA at 5 uA; a change in x*y alone leaves nothing.
proc made_up_change {formula} {
    set change [dict create]
    foreach iy $dcfig::inputs {
        foreach ix $dcfig::inputs {
            set x [expr {$ix / 5e-6}]
            set y [expr {$iy / 5e-6}]
            dict set change $ix,$iy [list [expr $formula] 0.0]
        }
    }
    return $change
}

test contrib-residual-cube "the residual of a cubic change by hand" -body {
    set residual [contrib::residual [made_up_change {$x ** 3 * 1e-9}]]
    format "%.3f %.3f %.3f" [expr {[dict get $residual 10e-6,5e-6] * 1e9}] \
        [expr {[dict get $residual 5e-6,-10e-6] * 1e9}] [expr {[dict get $residual 0.0,0.0] * 1e9}]
} -result {1.200 -2.400 0.000}

test contrib-residual-product "the product term and the trims leave no residual" -body {
    set residual [contrib::residual [made_up_change {(3 + 2 * $x - $y + $x * $x + 0.5 * $y * $y + 7 * $x * $y) * 1e-9}]]
    set worst 0.0
    dict for {point value} $residual {
        set worst [expr {max($worst, abs($value))}]
    }
    expr {$worst < 1e-20}
} -result 1

# SHARES
# Hand values, variance per measure:
#   offset     A: a1 3^2 + a2 1^2 = 10    B: b1 2^2 + 4^2 = 20    -> 33.33, 66.67
#   odd        A: a1 1^2 + 2^2 = 5        B: b1 1^2 = 1           -> 83.33, 16.67
#   even       A: a2 3^2 = 9              B: b1 1^2 = 1           -> 90.00, 10.00
#   linearity  A: a1 2^2 = 4              B: b1 2^2 + 2^2 = 8     -> 33.33, 66.67
# predicted sigma of offset sqrt(30) = 5.477, residual RMS sqrt(12 / 25) = 0.6928
proc made_up_sensitivity {offset odd_x odd_y even_x even_y residual} {
    while {[llength $residual] < 25} {
        lappend residual 0.0
    }
    return [dict create offset $offset odd_x $odd_x odd_y $odd_y even_x $even_x even_y $even_y residual $residual]
}

set made_up_rows [list \
    a1 [dict create vth [made_up_sensitivity 3 1 2 0 0 {2}] beta [made_up_sensitivity 0 0 0 0 0 {}]] \
    a2 [dict create vth [made_up_sensitivity 1 0 0 0 3 {}] beta [made_up_sensitivity 0 0 0 0 0 {}]] \
    b1 [dict create vth [made_up_sensitivity 2 0 0 1 0 {2 2}] beta [made_up_sensitivity 4 1 0 0 0 {}]]]
set made_up_groups {a1 A a2 A b1 B}

proc share_line {table} {
    set shares [contrib::shares $table $::made_up_groups]
    set result {}
    foreach group {A B} {
        foreach measure {offset odd even linearity} {
            lappend result [format %.2f [dict get $shares $group $measure]]
        }
    }
    foreach measure {offset odd even linearity} {
        lappend result [contrib::largest $shares $measure]
    }
    return $result
}

test contrib-shares "shares of a made-up table by hand" -body {
    share_line $made_up_rows
} -result {33.33 83.33 90.00 33.33 66.67 16.67 10.00 66.67 B A A B}

test contrib-shares-reversed "the same shares with the groups in the other order" -body {
    share_line [dict create b1 [dict get $made_up_rows b1] a2 [dict get $made_up_rows a2] a1 [dict get $made_up_rows a1]]
} -result {33.33 83.33 90.00 33.33 66.67 16.67 10.00 66.67 B A A B}

test contrib-predicted "predicted sigma and residual RMS by hand" -body {
    set predicted [contrib::predicted $made_up_rows]
    format "%.3f %.4f %.4f" [dict get $predicted offset] [dict get $predicted residual_rms] [dict get $predicted odd_y]
} -result {5.477 0.6928 2.0000}

test contrib-shares-zero "a measure that no device moves fails" -body {
    contrib::shares [dict create a1 [dict create vth [made_up_sensitivity 1 0 0 0 0 {}]]] {a1 A}
} -returnCodes error -match glob -result {*no device moves the odd*}

# MISMATCH RUN OUTPUT
test contrib-samples-missing "a missing mismatch run fails" -body {
    contrib::measured [file join $scratch no_run] tt {}
} -returnCodes error -match glob -result {split: no dc runs in *}

test contrib-samples-garbled "a garbled sample grid fails" -body {
    set folder [file join $scratch mc spec dc]
    set lines {}
    foreach iy $dcfig::inputs {
        foreach ix $dcfig::inputs {
            lappend lines [format "%g %.6e %g 1e-4" $ix [expr {1e10 * $ix * $iy}] $ix]
        }
    }
    write_text [file join $folder tt_sample_1 grid.txt] [join $lines \n]\n
    write_text [file join $folder tt_sample_2 grid.txt] [string map {1e-4 1e-0x4} [join $lines \n]]\n
    set nominal [dcfig::read_grid [file join $folder tt_sample_1 grid.txt]]
    contrib::measured [file join $scratch mc] tt $nominal
} -returnCodes error -match glob -result {*not a number*}

test contrib-usage "the script wants corner, run folder and mismatch folder" -body {
    list [catch {exec tclsh study/contrib.tcl tt 2>@1} message] [lindex [split $message \n] 0]
} -result {1 {usage: tclsh study/contrib.tcl CORNER RUN_FOLDER MC_FOLDER [JOBS]}}

test contrib-run-failed "a deck that ngspice rejects fails the runs" -body {
    contrib::run_jobs [list [contrib::spice_job [file join $scratch broken] \
        "broken deck\nX1 a b nosuchmodel\n.control\nop\n.endc\n.end\n" ""]] 1
} -returnCodes error -match glob -result {contrib: ngspice *broken*}

# KIT VALUE
# The kit states sigma Vth = 8.2 mV um / sqrt(W L) for nfet_g5v0d10v5; the
# one-device run for the unit NMOS of sq must come within 15%. Any current in
# strong inversion serves, as the extraction takes the current factor out.
test contrib-kit-nmos "one-device sigma Vth of the unit NMOS against the kit" -body {
    set cells [contrib::load_cells netlist sq]
    foreach device [contrib::flatten $cells sq] {
        if {[dict get $device leaf] eq "xn"} {
            set key [contrib::size_key $device]
            set params [dict create {*}[string map {= " "} [dict get $device params]]]
        }
    }
    set deck [contrib::device_deck $key 2e-6 1]
    set folder [file join $scratch kit]
    contrib::run_jobs [list [contrib::spice_job [file join $folder nominal] $deck [contrib::models tt]] \
        [contrib::spice_job [file join $folder mismatch] $deck [contrib::models tt_mm]]] 2
    set sigma [contrib::size_sigma [file join $folder nominal gate.txt] [file join $folder mismatch gate.txt] 2e-6]
    set kit [expr {8.2e-3 / sqrt([dict get $params w] * [dict get $params l])}]
    set ratio [expr {[dict get $sigma vth] / $kit}]
    expr {abs($ratio - 1) < 0.15 ? "within" : "off by $ratio"}
} -result within

file delete -force $scratch

# LIMITS
test contrib-outside-inside "predictions 24.9% over and under the samples pass" -body {
    contrib::outside {offset 12.49 odd_x 7.51} {offset 10.0 odd_x 10.0} {offset odd_x}
} -result {}

test contrib-outside-over "a prediction 25.1% over the samples fails" -body {
    contrib::outside {offset 10.0 odd_x 12.51} {offset 10.0 odd_x 10.0} {offset odd_x}
} -result odd_x

test contrib-outside-under "a prediction 25.1% under the samples fails" -body {
    contrib::outside {offset 7.49 odd_x 10.0} {offset 10.0 odd_x 10.0} {offset odd_x}
} -result offset

test contrib-outside-zero "samples without spread fail" -body {
    contrib::outside {offset 1.0} {offset 0.0} {offset}
} -returnCodes error -result {contrib: the samples give no spread of offset}

test contrib-stray-inside "a flat deck 4.9e-4 off the bench passes" -body {
    contrib::stray {fs_ua 1.0 offset_pct -2.0} {fs_ua 1.00049 offset_pct -2.00098} {fs_ua offset_pct}
} -result {}

test contrib-stray-past "a flat deck 5.1e-4 off the bench fails, in either figure" -body {
    list [llength [contrib::stray {fs_ua 1.0 offset_pct -2.0} {fs_ua 1.00051 offset_pct -2.0} {fs_ua offset_pct}]] \
        [llength [contrib::stray {fs_ua 1.0 offset_pct -2.0} {fs_ua 1.0 offset_pct -2.00102} {fs_ua offset_pct}]]
} -result {1 1}
