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
} -returnCodes error -match glob -result {spice: no netlist *nosuch.spice}

test contrib-netlist-garbled "a line that is not an instance fails" -body {
    write_text [file join $scratch garbled top.spice] ".subckt top a b\nR1 a b 1k\n.ends\n"
    contrib::load_cells [file join $scratch garbled] top
} -returnCodes error -match glob -result {spice: unparsed line in top.spice: 'r1 a b 1k'}

test contrib-netlist-unknown "an instance of an unknown model fails" -body {
    write_text [file join $scratch unknown top.spice] ".subckt top a b\nX1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    contrib::load_cells [file join $scratch unknown] top
} -returnCodes error -match glob -result {contrib: sky130_fd_pr__nfet_01v8 in top is no kit device and has no netlist *}

test contrib-netlist-ports "an instance with the wrong node count fails" -body {
    write_text [file join $scratch ports top.spice] ".subckt top a b\nX1 a pair\n.ends\n.subckt pair p q\n.ends\n"
    contrib::flatten [contrib::load_cells [file join $scratch ports] top] top
} -returnCodes error -match glob -result {*x1 has 1 nodes, pair has 2 ports}

# RESISTORS AND CAPACITORS
set passives [file join $scratch passives]
write_text [file join $passives top.spice] {.subckt top A B VSS
XM A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XR A MID VSS sky130_fd_pr__res_high_po_0p35 l=35
XC MID VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
}

test contrib-passive-lines "a resistor and a capacitor are written as drawn and left out of the shifted devices" -body {
    set devices [contrib::flatten [contrib::load_cells $passives top] top]
    set lines {}
    foreach device $devices {
        lappend lines {*}[contrib::device_lines $device]
    }
    list $lines [lmap device [contrib::mosfets $devices] {dict get $device name}]
} -result {{{xm a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2} {xr a mid vss sky130_fd_pr__res_high_po_0p35 l=35} {xc mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5}} xm}

test contrib-passive-shift "a resistor is not shifted" -body {
    contrib::device_lines [lindex [contrib::flatten [contrib::load_cells $passives top] top] 1] vth 0.005
} -returnCodes error -result {contrib: xr is a sky130_fd_pr__res_high_po_0p35, which is not shifted}

test contrib-passive-nodes "a resistor with two nodes fails" -body {
    write_text [file join $scratch two top.spice] ".subckt top a b\nXR a b sky130_fd_pr__res_high_po_0p35 l=35\n.ends\n"
    contrib::flatten [contrib::load_cells [file join $scratch two] top] top
} -returnCodes error -result {contrib: xr has 2 nodes, sky130_fd_pr__res_high_po_0p35 has 3}

# GROUPS
proc made_up_device {name cell} {
    return [dict create name $name cell $cell leaf [lindex [split $name .] end]]
}

test contrib-groups "devices fall in their groups by cell and name" -body {
    set result {}
    foreach {name cell group} {
        xcore.xsqx.xn3 sqc {input squarer}
        xcore.xsqy.xp1 sqc {input squarer}
        xcore.xsqx.xk5 sqc {copy diodes}
        xcore.xsqy.xua sqc {copy A outputs}
        xcore.xsqy.xvb sqc {copy B outputs}
        xcore.xsum.xn sq {sq pairs}
        xcore.xsqx.xsq.xo1 sq {I1 chain}
        xcore.xsum.xo5 sq {I5 chain}
        xcore.xsum.xto sq {turn mirrors}
        xcore.xsum.xc5 sq {chain cascodes}
        xcore.xcan.xo1 sq cancel
        xcore.xcan.xp sq cancel
        xcore.xmo4 core outmirror
        xcore.xmi1 core outmirror
        xcore.xmc2 core {outmirror cascode}
        xibm.xi0_12 ibm {IBIAS mirror}
        xibm.xc3 ibm {IBIAS mirror}
        xrail.xsd_3 rail {rail source and shunt}
        xrail.xcd rail {rail source and shunt}
        xrail.xs_26 rail {rail source and shunt}
        xrail.xsc_1 rail {rail source and shunt}
        xrail.xsh_2 rail {rail source and shunt}
        xrail.xp0 rail {rail reference and follower}
        xrail.xn_2 rail {rail reference and follower}
        xrail.xm1c rail {rail reference and follower}
        xrail.xmdc rail {rail reference and follower}
        xstart.xsu3 startup start-up
        xbias.xpv vbias {VCN generator}
        xbias.xvs vbias {VCN generator}
        xbias.xpb vbias {VBO generator}
        xref.xo2 receiver_ibias {receiver model}
    } {
        set got [contrib::group [made_up_device $name $cell]]
        if {$got ne $group} {
            lappend result "$name: $got"
        }
    }
    set result
} -result {}

test contrib-groups-unknown "a device that no group takes fails" -body {
    contrib::group [made_up_device xcore.xsqx.xw1 sqc]
} -returnCodes error -match glob -result {contrib: no group takes xcore.xsqx.xw1*}

test contrib-groups-bench "a MOSFET at the top level of the bench has no group" -body {
    contrib::group [made_up_device xreplicap bench]
} -returnCodes error -result {contrib: no group takes xreplicap (in bench)}

test contrib-groups-order "the group names end with cancel and the receiver model" -body {
    lrange [contrib::group_names] end-2 end
} -result {{VBO generator} cancel {receiver model}}

# The dc bench is read with the files that the configuration includes, as
# the study reads it.
test contrib-groups-netlist "every MOSFET of mult4q and the dc bench has a group, and only resistors, capacitors and dummies are left" -body {
    set elements [contrib::flatten [contrib::load_cells netlist mult4q] mult4q]
    set devices [contrib::mosfets $elements]
    set bench [dict get [contrib::read_bench bench/dc.sp \
        [dict get [contrib::spice_table signoff/mult4q.toml] include]] devices]
    lappend devices {*}$bench
    set missing {}
    foreach device $devices {
        if {[catch {contrib::group $device}]} {
            lappend missing [dict get $device name]
        }
    }
    set others [lsort -unique [lmap element $elements {
        if {$element in $devices} continue
        dict get $element model
    }]]
    set receiver [lsort -unique [lmap device $bench {contrib::group $device}]]
    list [expr {[llength $devices] > 100}] $receiver $missing $others
} -result {1 {{receiver model}} {} {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5 sky130_fd_pr__res_high_po_0p35}}

# BENCH
# A made-up bench: a subcircuit of its own with a MOSFET and a current
# source, one instance of it, and the cell under test.
set made_up_bench [file join $scratch bench.sp]
write_text $made_up_bench {made-up bench
.subckt source VDD OUT
iref g 0 1u
XA OUT G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
.ends
vdd vdd 0 3.3
xsrc vdd in source
xdut vdd 0 in top
.control
op
quit 0
.endc
.end
}

test contrib-bench-subcircuit "a MOSFET of a bench subcircuit is named by its instance and written in place" -body {
    set bench [contrib::read_bench $made_up_bench]
    set device [lindex [dict get $bench devices] 0]
    set deck [contrib::dc_deck $bench {temp 27 vdd 3.3 options "reltol=1e-5"} xsrc.xa vth 0.002 \
        [list xsrc.xa [contrib::probe_path $device ""]]]
    list [dict get $device name] [dict get $device cell] [join [lrange [split $deck \n] 0 12] |] \
        [lsearch -inline [split $deck \n] {let current*}]
} -result [list xsrc.xa source [join {
    {made-up bench} {.include models.lib} {.include cells.spice} {.temp 27} {.param vdd=3.3} {.option reltol=1e-5}
    {.subckt source VDD OUT} {iref g 0 1u} {vth_xa g xa_gate -0.002} {xa out xa_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2}
    .ends {vdd vdd 0 3.3} {xsrc vdd in source}
} |] {let current = @m.xsrc.xa.msky130_fd_pr__pfet_g5v0d10v5[id]}]

# The same subcircuit from a file that the configuration includes: its lines
# come after the title, ahead of the deck's own.
test contrib-bench-include "a MOSFET of an included subcircuit is read as one of the deck" -body {
    set deck [file join $scratch included.sp]
    set source [file join $scratch source.spice]
    write_text $deck "made-up bench\nvdd vdd 0 3.3\nxsrc vdd in source\n.end\n"
    write_text $source ".subckt source VDD OUT\nXA OUT OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2\n.ends\n"
    set bench [contrib::read_bench $deck [list $source]]
    list [lmap device [dict get $bench devices] {dict get $device name}] [dict get $bench lines]
} -result {xsrc.xa {{made-up bench} {.subckt source VDD OUT} {@DEVICE xsrc.xa} .ends {vdd vdd 0 3.3} {xsrc vdd in source} .end}}

test contrib-bench-include-missing "a missing include fails" -body {
    contrib::read_bench $made_up_bench [list [file join $scratch no_source.spice]]
} -returnCodes error -match glob -result {contrib: no bench file *no_source.spice}

test contrib-bench-twice "a bench subcircuit with MOSFETs and two instances fails" -body {
    set path [file join $scratch twice.sp]
    write_text $path "twice\n.subckt source VDD OUT\nXA OUT OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2\n.ends\nx1 vdd a source\nx2 vdd b source\n.end\n"
    contrib::read_bench $path
} -returnCodes error -result {contrib: source holds MOSFETs and has 2 instances in the bench, not 1}

test contrib-bench-defined-twice "a subcircuit in both the deck and an include fails" -body {
    contrib::read_bench $made_up_bench [list [file join $scratch source.spice]]
} -returnCodes error -result {contrib: source is defined twice in the bench}

test contrib-bench-nested "a bench subcircuit inside another fails" -body {
    set path [file join $scratch nested.sp]
    write_text $path "nested\n.subckt inner A\nXA A A 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n.subckt outer A\nxi A inner\n.ends\nxo a outer\n.end\n"
    contrib::read_bench $path
} -returnCodes error -result {contrib: outer holds an instance of inner, and nested subcircuits of the bench are not read}

test contrib-bench-missing "a missing bench fails" -body {
    contrib::read_bench [file join $scratch no_bench.sp]
} -returnCodes error -match glob -result {contrib: no bench file *no_bench.sp}

# SETTINGS
test contrib-spice "the options and includes of the spice table" -body {
    set path [file join $scratch options.toml]
    write_text $path [join {
        {[library]} {options = "other"} {} {[spice]} {options = "reltol=1e-5 abstol=1e-14"  # tight}
        {include = ["bench/one.spice", "bench/two.spice"]} {} {[[cell]]} {include = "other"}
    } \n]\n
    contrib::spice_table $path
} -result {options {reltol=1e-5 abstol=1e-14} include {bench/one.spice bench/two.spice}}

test contrib-spice-none "a configuration without a spice table gives no options and no includes" -body {
    set path [file join $scratch plain.toml]
    write_text $path "\[library\]\ncells = \[\"a\"\]\n"
    contrib::spice_table $path
} -result {options {} include {}}

test contrib-spice-garbled "garbled options fail" -body {
    set path [file join $scratch garbled.toml]
    write_text $path "\[spice\]\noptions = reltol=1e-5\n"
    contrib::spice_table $path
} -returnCodes error -result {contrib: garbled.toml: spice: unparsed options line 'options = reltol=1e-5'}

test contrib-spice-garbled-include "an include that is no list of strings fails" -body {
    set path [file join $scratch garbled.toml]
    write_text $path "\[spice\]\ninclude = \"bench/one.spice\"\n"
    contrib::spice_table $path
} -returnCodes error -result {contrib: garbled.toml: spice: unparsed include line 'include = "bench/one.spice"'}

test contrib-spice-missing "a missing configuration fails" -body {
    contrib::spice_table [file join $scratch none.toml]
} -returnCodes error -match glob -result {contrib: no configuration *none.toml}

# EXTRACTION CURRENT
test contrib-current-median "the median current of a size, in either order" -body {
    lmap values {{3e-6 1e-6 2e-6} {2e-6 3e-6 1e-6} {1e-6 2e-6 3e-6}} {
        format %.3g [contrib::extraction_current $values]
    }
} -result {2e-06 2e-06 2e-06}

test contrib-current-floor "a size just under the floor is taken at it, one just over at its own" -body {
    lmap values {{0.49e-6} {0.51e-6} {0.0 1e-8 0.0}} {
        format %.3g [contrib::extraction_current $values]
    }
} -result {5e-07 5.1e-07 5e-07}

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

test contrib-reference-ran "the reference stands with its grid and figure script log, not without the latter" -body {
    set run [file join $scratch reference spec dc tt]
    file mkdir $run
    write_text [file join $run grid.txt] "0 0 0 0\n"
    set before [contrib::reference_ran [file join $scratch reference] tt]
    write_text [file join $run post.log] "fs_ua = 0.77\n"
    list $before [contrib::reference_ran [file join $scratch reference] tt] [contrib::reference_ran [file join $scratch reference] ss]
} -result {0 1 0}

# With the high end rounded to six digits, 4.00291 uA gave a step of 12.0087
# against ends 4.00291 and 16.0116, and the sweep kept only its first point.
test contrib-device-sweep "the device sweep ends exactly on four times its start" -body {
    set key {sky130_fd_pr__pfet_g5v0d10v5 w=7 l=2}
    lmap current {4.00291e-6 1.75e-6} {
        lsearch -inline [split [contrib::device_deck $key $current 1] \n] {dc vbias*}
    }
} -result {{dc vbias 4.00291 16.01164 12.00873} {dc vbias 1.75 7 5.25}}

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
    set library [spice::library]
    spice::run_jobs [list [spice::job [file join $folder nominal] $deck [spice::section $library tt]] \
        [spice::job [file join $folder mismatch] $deck [spice::section $library tt_mm]]] 2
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
