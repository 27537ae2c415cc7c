# SIZING RELATIONS

source [file join [pwd] sizing relations.tcl]

test sizing-range-inside "4 Iq just above the input passes" -body {
    lindex [size::check_range 2.5001e-6 10e-6] 0
} -result pass

test sizing-range-past "4 Iq just below the input fails" -body {
    lindex [size::check_range 2.4999e-6 10e-6] 0
} -result fail

test sizing-range-negative "a negative input is judged by its size" -body {
    lindex [size::check_range 2.4999e-6 -10e-6] 0
} -result fail

test sizing-floor-inside "off-device current at the floor passes" -body {
    lindex [size::check_floor 0.25e-6 0.25e-6] 0
} -result pass

test sizing-floor-past "off-device current just below the floor fails" -body {
    lindex [size::check_floor 0.2499e-6 0.25e-6] 0
} -result fail

test sizing-pole-inside "a pole 34.9% high passes" -body {
    lindex [size::check_pole 134.9e6 100e6 0.35] 0
} -result pass

test sizing-pole-high "a pole 35.1% high fails" -body {
    lindex [size::check_pole 135.1e6 100e6 0.35] 0
} -result fail

test sizing-pole-low "a pole 35.1% low fails" -body {
    lindex [size::check_pole 64.9e6 100e6 0.35] 0
} -result fail

test sizing-pole-zero "a zero pole is an error, not a pass" -body {
    size::check_pole 100e6 0 0.35
} -returnCodes error -match glob -result {*not positive*}

test sizing-supply-past "supply just over the limit fails" -body {
    lindex [size::check_max 150.1e-6 150e-6] 0
} -result fail

test sizing-worst-least-first "least value, smaller one first" -body {
    size::worst {tt 0.3 ss 0.5} least
} -result {tt 0.3}

test sizing-worst-least-second "least value, smaller one second" -body {
    size::worst {tt 0.5 ss 0.3} least
} -result {ss 0.3}

test sizing-worst-greatest-first "greatest value, larger one first" -body {
    size::worst {ff 140 fs 120} greatest
} -result {ff 140}

test sizing-worst-greatest-second "greatest value, larger one second" -body {
    size::worst {ff 120 fs 140} greatest
} -result {fs 140}

test sizing-worst-garbled "a garbled value fails" -body {
    size::worst {tt 0.3 ss x} least
} -returnCodes error -match glob -result {*not a number*}

test sizing-worst-empty "no values fail" -body {
    size::worst {} least
} -returnCodes error -match glob -result {*no values*}

# HAND CALCULATION
# K = 2 * 10 uA / (0.3 V)^2 = 222.2 uA/V^2; with equal K and A = 0.6 V,
# Iq = K A^2 / 8 = 10 uA.
test sizing-hand-factor "transconductance factor by hand" -body {
    format %.4e [size::transconductance_factor 10e-6 1.1 0.8]
} -result 2.2222e-04

test sizing-hand-pair "pair current by hand" -body {
    set k [expr {2 * 10e-6 / 0.09}]
    format %.4e [size::pair_current $k $k 0.6]
} -result 1.0000e-05

test sizing-hand-square "square law by hand: 2 Iq + i^2 / (8 Iq)" -body {
    format %.4e [size::square 7.5e-6 10e-6]
} -result 1.6667e-05

test sizing-hand-branches "eqs. 5.15 and 5.16 add to the square law and differ by the input" -body {
    set n [size::nmos_current 7.5e-6 10e-6]
    set p [size::pmos_current 7.5e-6 10e-6]
    list [format %.4e [expr {$n + $p}]] [format %.4e [expr {$n - $p}]]
} -result {1.6667e-05 1.0000e-05}

# POLE CASCADE
# One pole: the -3 dB point is the pole. Two equal poles p: sqrt(sqrt(2) - 1) p.
test sizing-cascade-one "one pole" -body {
    format %.3e [size::cascade_bandwidth {100e6}]
} -result 1.000e+08

test sizing-cascade-two "two equal poles by hand" -body {
    format %.4f [expr {[size::cascade_bandwidth {100e6 100e6}] / 100e6}]
} -result 0.6436

test sizing-cascade-order "the order of the poles does not matter" -body {
    expr {abs([size::cascade_bandwidth {80e6 200e6}] - [size::cascade_bandwidth {200e6 80e6}]) < 2e3}
} -result 1

# VBO BOUND
test sizing-vbo-at-floor "VBO at the floor passes" -body {
    size::check_vbo {-40 0.1 27 0.25 125 0.45} 0.1
} -result {pass {least 0.100 V at -40 C against 0.10 V}}

test sizing-vbo-past "VBO just below the floor fails" -body {
    lindex [size::check_vbo {-40 0.0999 27 0.25 125 0.45} 0.1] 0
} -result fail

test sizing-vbo-least-first "least VBO, smaller one first" -body {
    size::check_vbo {-40 0.12 125 0.3} 0.1
} -result {pass {least 0.120 V at -40 C against 0.10 V}}

test sizing-vbo-least-second "least VBO, smaller one second" -body {
    size::check_vbo {-40 0.3 125 0.12} 0.1
} -result {pass {least 0.120 V at 125 C against 0.10 V}}

test sizing-vbo-no-crossing "a search without a crossing fails" -body {
    size::check_vbo {-40 none 27 0.25} 0.1
} -result {fail {no VBO crossing at -40 C}}

test sizing-vbo-garbled "a garbled VBO is an error" -body {
    size::check_vbo {-40 0.2x} 0.1
} -returnCodes error -match glob -result {*not a number*}

test sizing-vbo-empty "no VBO values is an error" -body {
    size::check_vbo {} 0.1
} -returnCodes error -result {size: no VBO values}

# TRIM BUDGET
# By hand: 10 bits of 0.002 Iq_u reach 512 * 0.002 = 1.024 Iq_u; at Iq_u =
# 1.75 uA the offset word draws 1.75 + 2 * 1.792 = 5.334 uA.
test sizing-trim-offset "offset word current by hand" -body {
    format %.3f [expr {[size::trim_offset_current 10 0.002 1.75e-6] * 1e6}]
} -result 5.334

# Two tap sets at a quarter of the unit's current, taps of 12 and 4 uA:
# 2 * 0.25 * 16 / 4 = 2 uA.
test sizing-trim-tap "tap word current by hand" -body {
    format %.3f [expr {[size::trim_tap_current 0.25 2 12e-6 4e-6] * 1e6}]
} -result 2.000

test sizing-trim-tap-order "the two taps count alike in either order" -body {
    expr {[size::trim_tap_current 0.25 2 12e-6 4e-6] == [size::trim_tap_current 0.25 2 4e-6 12e-6]}
} -result 1

test sizing-trim-tap-none "a tap word without sets is an error" -body {
    size::trim_tap_current 0.25 0 12e-6 4e-6
} -returnCodes error -result "size: a tap word of 0 sets at fraction 0.25"

test sizing-trim-bad-step "a word without a step is an error" -body {
    size::trim_span 8 0
} -returnCodes error -result "size: a trim word of 8 bits and step 0"

# 7 bits: 6 magnitude bits, 7 unary cells and 3 sections of 3 devices, and
# 2 * 10 switches: 16 * 10 + 20 * 1 = 180.
test sizing-trim-area "segmented word area by hand" -body {
    size::trim_area 7 10.0 1.0
} -result 180.0

test sizing-trim-area-short "a word of 3 bits has too few magnitude bits" -body {
    size::trim_area 3 10.0 1.0
} -returnCodes error -result "size: a segmented word needs 3 magnitude bits or more, not 2"

test sizing-footprint "unit footprints by hand" -body {
    list [format %.2f [size::footprint 0.85 2.5 n]] [format %.2f [size::footprint 2.2 2.5 p]]
} -result {15.64 21.41}

# BIAS BRANCHES
# By the ratio of W/L: 25 fingers on a diode of one finger's W/L, at 16/40 of
# 10 uA, are 100 uA. On one stack of two, half a finger, they are 200 uA.
test sizing-source-hand "rail source by the ratio" -body {
    format %.3f [expr {[size::source_current 10e-6 25 1 16 40] * 1e6}]
} -result 100.000

test sizing-source-stack "rail source on one stack of two" -body {
    format %.3f [expr {[size::source_current 10e-6 25 0.5 16 40] * 1e6}]
} -result 200.000

test sizing-source-no-diode "a source on a diode of no fingers is an error" -body {
    size::source_current 10e-6 25 0 16 40
} -returnCodes error -result "size: a source on a diode of 0 fingers"

test sizing-mirror-hand "OREF, OSRC and OCAS shares of 10 uA" -body {
    lmap units {7 16 4} {format %.3f [expr {[size::mirror_share 10e-6 $units 40] * 1e6}]}
} -result {1.750 4.000 1.000}

test sizing-mirror-no-input "a mirror without input units is an error" -body {
    size::mirror_share 10e-6 7 0
} -returnCodes error -result "size: a mirror of 7 units on an input of 0"

test sizing-source-missing "a missing finger count is an error" -body {
    size::source_current 10e-6 "" 1 16 40
} -returnCodes error -result "size: source fingers is missing"

test sizing-source-garbled "a garbled diode count is an error" -body {
    size::source_current 10e-6 25 1x 16 40
} -returnCodes error -result "size: diode fingers = '1x' is not a number"

# 104 uA less 80 uA of core and 10.5 uA of bias leaves 13.5 uA.
test sizing-shunt-hand "shunt current by hand" -body {
    format %.3f [expr {[size::shunt_current 104e-6 80e-6 10.5e-6] * 1e6}]
} -result 13.500

test sizing-shunt-missing "a missing core current is an error" -body {
    size::shunt_current 104e-6 "" 10.5e-6
} -returnCodes error -result "size: core current is missing"

test sizing-shunt-garbled "a garbled bias current is an error" -body {
    size::shunt_current 104e-6 80e-6 10.5u
} -returnCodes error -result "size: VDDL bias current = '10.5u' is not a number"

# SHUNT FLOOR
test sizing-shunt-at-floor "least shunt current at the floor passes" -body {
    lindex [size::check_shunt {low 3e-6 high 5e-6} 3e-6] 0
} -result pass

test sizing-shunt-past "least shunt current just below the floor fails" -body {
    lindex [size::check_shunt {low 2.999e-6 high 5e-6} 3e-6] 0
} -result fail

test sizing-shunt-least-first "least shunt current, smaller one first" -body {
    size::check_shunt {{IBIAS -5%} 4e-6 {IBIAS +5%} 6e-6} 3e-6
} -result {pass {least 4.0 uA at IBIAS -5% against 3.0 uA}}

test sizing-shunt-least-second "least shunt current, smaller one second" -body {
    size::check_shunt {{IBIAS -5%} 6e-6 {IBIAS +5%} 4e-6} 3e-6
} -result {pass {least 4.0 uA at IBIAS +5% against 3.0 uA}}

test sizing-shunt-figure-missing "a missing shunt current is an error, not a pass" -body {
    size::check_shunt {low "" high 5e-6} 3e-6
} -returnCodes error -result "size: shunt current at low is missing"

test sizing-shunt-none "no shunt currents is an error" -body {
    size::check_shunt {} 3e-6
} -returnCodes error -result "size: no shunt currents"

# HEADROOM
test sizing-headroom-inside "50.1 mV above Vdsat passes" -body {
    size::check_headroom 0.2501 0.2 0.05
} -result {pass {250 mV across, Vdsat 200 mV, 50 mV above it against 50 mV}}

test sizing-headroom-past "49.9 mV above Vdsat fails" -body {
    lindex [size::check_headroom 0.2499 0.2 0.05] 0
} -result fail

test sizing-headroom-below "less than Vdsat across fails" -body {
    lindex [size::check_headroom 0.04 0.21 0.05] 0
} -result fail

test sizing-headroom-missing "a missing Vdsat is an error, not a pass" -body {
    size::check_headroom 0.3 "" 0.05
} -returnCodes error -result "size: Vdsat is missing"

test sizing-headroom-garbled "a garbled voltage is an error" -body {
    size::check_headroom 0.3x 0.1 0.05
} -returnCodes error -result "size: voltage across the device = '0.3x' is not a number"

# XM1 from its copy's rail to Y at the shunt's greatest current
set made_up_rail {vdd 3.3 vddl_high 2.44 vddl_m1 2.44 v_yn 0.57 v_ylow 0.85 v_yhigh 1.2
    vdsat_m1 0.3 vdsat_mdc 0.115 vdsat_s 0.33 vdsat_sc 0.155}

test sizing-follower-inside "XM1 50.1 mV above its Vdsat passes" -body {
    set figures [dict replace $made_up_rail v_yhigh 2.0899]
    size::check_headroom {*}[dict get [size::rail_headroom $figures] XM1] 0.05
} -result {pass {350 mV across, Vdsat 300 mV, 50 mV above it against 50 mV}}

test sizing-follower-past "XM1 49.9 mV above its Vdsat fails" -body {
    set figures [dict replace $made_up_rail v_yhigh 2.0901]
    lindex [size::check_headroom {*}[dict get [size::rail_headroom $figures] XM1] 0.05] 0
} -result fail

test sizing-follower-own-rail "XM1 is judged from its own rail, not VDDL at IBIAS +5%" -body {
    set figures [dict replace $made_up_rail vddl_m1 2.40 v_yhigh 2.0899]
    lindex [size::check_headroom {*}[dict get [size::rail_headroom $figures] XM1] 0.05] 0
} -result fail

test sizing-follower-parts "the parts of the rail by hand" -body {
    dict map {part pair} [size::rail_headroom $made_up_rail] {lmap value $pair {format %.3f $value}}
} -result {XM1 {1.240 0.300} XMDC {0.280 0.115} source {0.860 0.485}}

test sizing-follower-no-vdsat "a missing XM1 Vdsat is an error, not a pass" -body {
    size::rail_headroom [dict remove $made_up_rail vdsat_m1]
} -returnCodes error -result "size: vdsat_m1 is missing"

test sizing-follower-garbled "a garbled Y is an error" -body {
    size::rail_headroom [dict replace $made_up_rail v_yhigh 1.2V]
} -returnCodes error -result "size: v_yhigh = '1.2V' is not a number"

# VDDL AGAINST THE BENCH
test sizing-vddl-inside "4.9 mV off passes" -body {
    size::check_match 2.4251 2.4300 0.005
} -result {pass {2.4251 V predicted, 2.4300 V simulated (-4.9 mV, within 5 mV)}}

test sizing-vddl-past-low "5.1 mV low fails" -body {
    lindex [size::check_match 2.4249 2.4300 0.005] 0
} -result fail

test sizing-vddl-past-high "5.1 mV high fails" -body {
    lindex [size::check_match 2.4351 2.4300 0.005] 0
} -result fail

test sizing-vddl-missing "a missing bench figure is an error" -body {
    size::check_match 2.4251 "" 0.005
} -returnCodes error -result "size: simulated value is missing"

# NETLIST FACTS
# A mirror input of four units and two outputs of one and three, and a PMOS
# diode with two copies on its gate.
set made_up_cell {
.subckt made_up IBIAS OA OB VSS VDD
XR IBIAS B VSS sky130_fd_pr__res_high_po_0p35 l=35
XC0 B IBIAS D0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XI0_1 D0 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XI0_2 D0 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XI0_3 D0 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XI0_4 D0 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XC1 OA IBIAS D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XI1_1 D1 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XC2 OB IBIAS D2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XI2_1 D2 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XI2_2 D2 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XI2_3 D2 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5
XD OA OA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=2 ad=2.45 as=2.45 pd=14.7 ps=14.7
XF_1 S OA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=2 ad=2.45 as=2.45 pd=14.7 ps=14.7
XF_2 S OA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=2 ad=2.45 as=2.45 pd=14.7 ps=14.7
.ends
}

test sizing-netlist-units "units under each mirror output" -body {
    set devices [size::devices $made_up_cell]
    lmap node {B OA OB} {size::branch_units $devices $node IBIAS}
} -result {4 1 3}

test sizing-netlist-no-cascode "a node without cascodes is an error" -body {
    size::branch_units [size::devices $made_up_cell] S IBIAS
} -returnCodes error -result "size: S is fed by 0 cascode nodes"

test sizing-netlist-copies "copies of a diode and the rail the diode hangs on" -body {
    set devices [size::devices $made_up_cell]
    set diode [size::diode_of $devices OA]
    list [size::copies $devices OA] [dict get $diode supply] [dict get $diode fingers] [size::diode_text $diode]
} -result {2.0 VDD 1.0 XD}

test sizing-netlist-unequal "a copy of another length is an error" -body {
    size::copies [size::devices [string map {"XF_2 S OA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=2" "XF_2 S OA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4"} $made_up_cell]] OA
} -returnCodes error -result "size: XF_2 differs from XD in l"

test sizing-netlist-no-diode "a node without a diode is an error" -body {
    size::diode_of [size::devices $made_up_cell] OB
} -returnCodes error -result "size: no diode on OB"

# A diode of two stacked pairs, as the rail's OSRC diode, with three fingers
# on its gate
set made_up_stacks {
XSD_1 SD1 OSRC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4
XSD_2 OSRC OSRC SD1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4
XSD_3 SD2 OSRC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4
XSD_4 OSRC OSRC SD2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4
XS_1 SRC OSRC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4
XS_2 SRC OSRC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4
XS_3 SRC OSRC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4
}

test sizing-netlist-stacks "two stacked pairs count as one finger" -body {
    set devices [size::devices $made_up_stacks]
    set diode [size::diode_of $devices OSRC]
    list [dict get $diode fingers] [dict get $diode supply] [size::copies $devices OSRC] [size::diode_text $diode]
} -result {1.0 VDD 3.0 {XSD_1 to XSD_4 in 2 stacks of 2}}

test sizing-netlist-one-stack "one stacked pair counts as half a finger" -body {
    set text [join [lrange [split $made_up_stacks \n] 0 2] \n]
    dict get [size::diode_of [size::devices $text] OSRC] fingers
} -result 0.5

test sizing-netlist-stack-unequal "a stacked device of another length is an error" -body {
    size::diode_of [size::devices [string map {"XSD_3 SD2 OSRC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4" "XSD_3 SD2 OSRC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7 l=2"} $made_up_stacks]] OSRC
} -returnCodes error -result "size: XSD_3 differs from XSD_2 in l"

test sizing-netlist-stack-supplies "stacks on two rails are an error" -body {
    size::diode_of [size::devices [string map {"XSD_3 SD2 OSRC VDD VDD" "XSD_3 SD2 OSRC VDDL VDD"} $made_up_stacks]] OSRC
} -returnCodes error -result "size: the OSRC diode hangs on VDD and VDDL"

test sizing-netlist-stack-meet "two devices under one stack node are an error" -body {
    size::diode_of [size::devices [string map {"XSD_3 SD2" "XSD_3 SD1"} $made_up_stacks]] OSRC
} -returnCodes error -result "size: 2 devices on OSRC meet on SD1"

# A feed of two stacked pairs and a single unit on the gate of a one-unit
# diode, as on OREF
set made_up_feeds {
XP0 OREF OREF VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XPV_1 PV1 OREF VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XPV_2 VCN OREF PV1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XPV_3 PV2 OREF VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XPV_4 VCN OREF PV2 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
XPB VBO OREF VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=2.5
}

test sizing-netlist-stacked-copies "stacked copies count by W/L" -body {
    size::copies [size::devices $made_up_feeds] OREF
} -result 2.0

test sizing-netlist-stacked-copy-unequal "a stacked copy of another width is an error" -body {
    size::copies [size::devices [string map {"XPV_3 PV2 OREF VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2.2" "XPV_3 PV2 OREF VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4.4"} $made_up_feeds]] OREF
} -returnCodes error -result "size: XPV_3 differs from XP0 in w"

test sizing-netlist-garbled "a garbled device line is an error" -body {
    size::devices "XI0_1 D0 B VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=2.5\n"
} -returnCodes error -match glob -result "size: unparsed device line *"

test sizing-netlist-empty "a netlist without devices is an error" -body {
    size::devices "* nothing\n.subckt x A\n.ends\n"
} -returnCodes error -result "size: no devices in the netlist"

test sizing-netlist-missing-device "a device that is not there is an error" -body {
    size::device [size::devices $made_up_cell] XMDC
} -returnCodes error -result "size: no device XMDC"

# THE RAIL'S FOLLOWER
set channel [open [file join [pwd] netlist rail.spice]]
set rail_text [read $channel]
close $channel

test sizing-follower-netlist "XM1 of netlist/rail.spice runs from VDDL to Y under N" -body {
    set device [size::follower [size::devices $rail_text]]
    lmap key {drain gate source} {dict get $device $key}
} -result {Y N VDDL}

test sizing-follower-missing "a rail without its XM1 line is an error" -body {
    size::follower [size::devices [regsub -line -all {^XM1\s.*$} $rail_text {}]]
} -returnCodes error -result "size: no device XM1"

test sizing-follower-cascoded "XM1 with its drain on a cascode is an error" -body {
    size::follower [size::devices [regsub -line {^XM1 Y } $rail_text {XM1 YP }]]
} -returnCodes error -result "size: XM1 has its drain on YP, not Y"
