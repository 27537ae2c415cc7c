namespace eval size {}

# SQUARE LAW
# Thesis convention: Id = (K/2)(Vgs - Vth)^2, so a pair with equal K at rail
# excess A = VDDL - Vtn - |Vtp| carries Iq = K A^2 / 8 (its eq. 5.13).
proc size::transconductance_factor {id vgs vth} {
    set overdrive [expr {abs($vgs) - abs($vth)}]
    if {$overdrive <= 0} {
        error "size: overdrive $overdrive V is not positive (Vgs $vgs, Vth $vth)"
    }
    return [expr {2.0 * $id / ($overdrive * $overdrive)}]
}

proc size::pair_current {kn kp excess} {
    if {$excess <= 0} {
        error "size: rail excess $excess V leaves no overdrive"
    }
    set root [expr {sqrt(2.0 / $kn) + sqrt(2.0 / $kp)}]
    return [expr {$excess * $excess / ($root * $root)}]
}

# Branch currents of a squarer at quiescent current iq and input i (eqs. 5.15, 5.16).
proc size::nmos_current {iq input} {
    return [expr {pow(4.0 * $iq + $input, 2) / (16.0 * $iq)}]
}

proc size::pmos_current {iq input} {
    return [expr {pow(4.0 * $iq - $input, 2) / (16.0 * $iq)}]
}

proc size::square {iq input} {
    return [expr {2.0 * $iq + $input * $input / (8.0 * $iq)}]
}

# CHECKS
# Each returns {pass|fail text}.
proc size::check_range {iq input} {
    set limit [expr {4.0 * $iq}]
    set verdict [expr {abs($input) <= $limit ? "pass" : "fail"}]
    return [list $verdict [format "input %.2f uA against 4 Iq = %.2f uA" [expr {abs($input) * 1e6}] [expr {$limit * 1e6}]]]
}

proc size::check_floor {current floor} {
    set verdict [expr {$current >= $floor ? "pass" : "fail"}]
    return [list $verdict [format "%.3f uA against %.3f uA" [expr {$current * 1e6}] [expr {$floor * 1e6}]]]
}

proc size::check_pole {predicted simulated tolerance} {
    if {$simulated <= 0 || $predicted <= 0} {
        error "size: pole $predicted or $simulated Hz is not positive"
    }
    set error [expr {$predicted / $simulated - 1.0}]
    set verdict [expr {abs($error) <= $tolerance ? "pass" : "fail"}]
    return [list $verdict [format "%.1f MHz predicted, %.1f MHz simulated (%+.0f%%)" \
        [expr {$predicted / 1e6}] [expr {$simulated / 1e6}] [expr {100.0 * $error}]]]
}

proc size::check_max {value limit} {
    set verdict [expr {$value <= $limit ? "pass" : "fail"}]
    return [list $verdict [format "%.1f uA against %.1f uA" [expr {$value * 1e6}] [expr {$limit * 1e6}]]]
}

# VBO of the dc bench's search at each temperature, a dict temp -> volts, or
# "none" where the search found no crossing
proc size::check_vbo {values floor} {
    if {[dict size $values] == 0} {
        error "size: no VBO values"
    }
    set least ""
    dict for {temp value} $values {
        if {$value eq "none"} {
            return [list fail "no VBO crossing at $temp C"]
        }
        if {![string is double -strict $value]} {
            error "size: VBO at $temp C is '$value', not a number"
        }
        if {$least eq "" || $value < $least} {
            set least $value
            set least_temp $temp
        }
    }
    set verdict [expr {$least >= $floor ? "pass" : "fail"}]
    return [list $verdict [format "least %.3f V at %s C against %.2f V" $least $least_temp $floor]]
}

proc size::pole {gm capacitance} {
    return [expr {$gm / (2.0 * acos(-1) * $capacitance)}]
}

# WORST CORNER
# values is a dict corner -> number; returns {corner value} of the least or greatest.
proc size::worst {values sense} {
    if {[dict size $values] == 0} {
        error "size: no values to pick the worst from"
    }
    set best_corner ""
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "size: $corner value '$value' is not a number"
        }
        if {$best_corner eq ""
            || ($sense eq "least" && $value < $best_value)
            || ($sense eq "greatest" && $value > $best_value)} {
            set best_corner $corner
            set best_value $value
        }
    }
    if {$sense ni {least greatest}} {
        error "size: sense must be least or greatest, got '$sense'"
    }
    return [list $best_corner $best_value]
}

# -3 dB point of a cascade of first-order poles, by bisection
proc size::cascade_bandwidth {poles} {
    set low 1.0
    set high [tcl::mathfunc::min {*}$poles]
    while {$high - $low > 1e3} {
        set middle [expr {($low + $high) / 2}]
        set gain 1.0
        foreach pole $poles {
            set gain [expr {$gain / sqrt(1 + pow($middle / $pole, 2))}]
        }
        if {$gain > sqrt(0.5)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# TRIMS
# The largest trim of a word is its most negative level, 2^(bits - 1) steps.
proc size::trim_span {bits step} {
    if {$bits < 2 || $step <= 0} {
        error "size: a trim word of $bits bits and step $step"
    }
    return [expr {(1 << ($bits - 1)) * $step}]
}

# Offset word: its reference branch at Iq_u, and the largest code sunk from
# MIRROR, which the outmirror draws from VDDL once more for OUT.
proc size::trim_offset_current {bits step iq} {
    return [expr {$iq + 2 * [trim_span $bits $step] * $iq}]
}

# Odd or even word of one input: each tap set copies I1/4 and I5/4 of the
# input squarer at fraction of a unit's current, and a steered ladder passes
# that current at every code.
proc size::trim_tap_current {fraction sets i1 i5} {
    if {$fraction <= 0 || $sets < 1} {
        error "size: a tap word of $sets sets at fraction $fraction"
    }
    return [expr {$sets * $fraction * ($i1 + $i5) / 4}]
}

# Device area of a powcells row finger: (L + 0.37 um) along the row, about
# W + 4.6 um across it, and 0.66 um more of n-well for a pfet.
proc size::footprint {w l type} {
    return [expr {($l + 0.37) * ($w + 4.6 + ($type eq "p" ? 0.66 : 0))}]
}

# Segmented word: the top three magnitude bits as seven unary cells, the rest
# as MOS-ladder sections of three devices, and two steering switches for each
# cell or section. cell is the area of one unary cell or ladder device.
proc size::trim_area {bits cell switch} {
    set magnitude [expr {$bits - 1}]
    if {$magnitude < 3} {
        error "size: a segmented word needs 3 magnitude bits or more, not $magnitude"
    }
    set sections [expr {$magnitude - 3}]
    return [expr {(7 + 3 * $sections) * $cell + 2 * (7 + $sections) * $switch}]
}

# FIGURES
proc size::require {name value} {
    if {$value eq ""} {
        error "size: $name is missing"
    }
    if {![string is double -strict $value]} {
        error "size: $name = '$value' is not a number"
    }
    return $value
}

# NETLIST FACTS
# The MOS devices of a cell as dicts of name, drain, gate, source, body,
# model, w, l and the rest of the line.
proc size::devices {text} {
    set devices {}
    foreach line [split $text \n] {
        if {![regexp {^X\S*\s.*_[np]fet_g5v0d10v5} $line]} {
            continue
        }
        if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_g5v0d10v5)\s+w=([0-9.]+)\s+l=([0-9.]+)(.*)$} \
                $line -> name drain gate source body model w l rest]} {
            error "size: unparsed device line '$line'"
        }
        lappend devices [dict create name $name drain $drain gate $gate source $source body $body \
            model $model w $w l $l rest [string trim $rest]]
    }
    if {[llength $devices] == 0} {
        error "size: no devices in the netlist"
    }
    return $devices
}

proc size::device {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "size: no device $name"
}

# Stacks of devices in series with their gates on gate, each from a device
# of tops down through the devices whose drain is the source of the one above.
proc size::stacks {devices gate tops {others {}}} {
    set stacks {}
    foreach top $tops {
        set stack [list $top]
        set below [dict get $top source]
        while {[llength $stack] <= [llength $devices]} {
            set next {}
            foreach other $devices {
                if {[dict get $other drain] eq $below && [dict get $other gate] eq $gate
                        && [dict get $other name] ni $others} {
                    lappend next $other
                }
            }
            if {[llength $next] == 0} {
                break
            }
            if {[llength $next] > 1} {
                error "size: [llength $next] devices on $gate meet on $below"
            }
            lappend stack [lindex $next 0]
            set below [dict get [lindex $next 0] source]
        }
        lappend stacks $stack
    }
    return $stacks
}

# W/L of stacks in devices of their own size: a stack of two counts as half a
# device, so two stacked pairs count as one. Every device must match the
# first in model, width and length.
proc size::stack_fingers {stacks first} {
    set fingers 0.0
    foreach stack $stacks {
        foreach device $stack {
            foreach key {model w l} {
                if {[dict get $device $key] ne [dict get $first $key]} {
                    error "size: [dict get $device name] differs from [dict get $first name] in $key"
                }
            }
        }
        set fingers [expr {$fingers + 1.0 / [llength $stack]}]
    }
    return $fingers
}

# The diode on a node: stacks from each device with its drain and gate on the
# node down to the rail the diode hangs on, and its W/L in fingers.
proc size::diode_of {devices node} {
    set tops {}
    foreach device $devices {
        if {[dict get $device drain] eq $node && [dict get $device gate] eq $node} {
            lappend tops $device
        }
    }
    if {[llength $tops] == 0} {
        error "size: no diode on $node"
    }
    set stacks [stacks $devices $node $tops]
    set first [lindex $stacks 0 0]
    set fingers [stack_fingers $stacks $first]
    set members {}
    set supplies {}
    foreach stack $stacks {
        lappend members {*}[lmap device $stack {dict get $device name}]
        lappend supplies [dict get [lindex $stack end] source]
    }
    set supplies [lsort -unique $supplies]
    if {[llength $supplies] != 1} {
        error "size: the $node diode hangs on [join $supplies { and }]"
    }
    set depths [lsort -unique [lmap stack $stacks {llength $stack}]]
    set names [lmap device $devices {expr {[dict get $device name] in $members ? [dict get $device name] : [continue]}}]
    return [dict create names $names supply [lindex $supplies 0] fingers $fingers \
        stacks [llength $stacks] depths $depths model [dict get $first model] w [dict get $first w] l [dict get $first l]]
}

# XP0, or XSD_1 to XSD_4 in 2 stacks of 2
proc size::diode_text {diode} {
    set names [dict get $diode names]
    if {[llength $names] == 1} {
        return [lindex $names 0]
    }
    set text "[lindex $names 0] to [lindex $names end]"
    set depths [dict get $diode depths]
    if {$depths eq "1"} {
        append text " in parallel"
    } elseif {[llength $depths] == 1} {
        set stacks [dict get $diode stacks]
        append text " in [expr {$stacks == 1 ? "one stack" : "$stacks stacks"}] of $depths"
    }
    return $text
}

# Units under the cascodes, gated by gate, that feed a node: every device
# whose drain is the cascodes' source node.
proc size::branch_units {devices node gate} {
    set sources {}
    foreach device $devices {
        if {[dict get $device drain] eq $node && [dict get $device gate] eq $gate} {
            lappend sources [dict get $device source]
        }
    }
    set sources [lsort -unique $sources]
    if {[llength $sources] != 1} {
        error "size: $node is fed by [llength $sources] cascode nodes"
    }
    set units 0
    foreach device $devices {
        if {[dict get $device drain] eq [lindex $sources 0]} {
            incr units
        }
    }
    if {$units == 0} {
        error "size: no units under the cascodes of $node"
    }
    return $units
}

# Copies of a diode: the other devices on its gate, which must match it in
# model, width and length for the ratio to hold, counted by W/L as the diode
# is. A copy is the top of a stack when its drain is no other copy's source.
proc size::copies {devices node} {
    set diode [diode_of $devices $node]
    set copies {}
    foreach device $devices {
        if {[dict get $device gate] eq $node && [dict get $device name] ni [dict get $diode names]} {
            lappend copies $device
        }
    }
    set sources [lmap device $copies {dict get $device source}]
    set tops [lmap device $copies {expr {[dict get $device drain] in $sources ? [continue] : $device}}]
    set stacks [stacks $devices $node $tops [dict get $diode names]]
    set counted [llength [concat {*}$stacks]]
    if {$counted != [llength $copies]} {
        error "size: the [llength $copies] devices on $node form no separate stacks"
    }
    return [stack_fingers $stacks [size::device $devices [lindex [dict get $diode names] 0]]]
}

# The rail's follower: XM1, a PMOS on N from VDDL with its drain on Y, so that
# VDDL - Y is its source-drain voltage.
proc size::follower {devices} {
    set device [device $devices XM1]
    foreach {terminal node} {drain Y gate N source VDDL} {
        if {[dict get $device $terminal] ne $node} {
            error "size: XM1 has its $terminal on [dict get $device $terminal], not $node"
        }
    }
    if {![string match *pfet* [dict get $device model]]} {
        error "size: XM1 is [dict get $device model], not a PMOS"
    }
    return $device
}

# BIAS BRANCHES
proc size::mirror_share {ibias units input} {
    require IBIAS $ibias
    require "mirror units" $units
    require "mirror input units" $input
    if {$input <= 0 || $units < 0} {
        error "size: a mirror of $units units on an input of $input"
    }
    return [expr {double($ibias) * $units / $input}]
}

# The rail source: fingers of the OSRC diode's own size, against the diode's
# W/L counted in the same fingers, so each finger carries the OSRC current
# over diode.
proc size::source_current {ibias fingers diode units input} {
    require "source fingers" $fingers
    require "diode fingers" $diode
    if {$diode <= 0} {
        error "size: a source on a diode of $diode fingers"
    }
    return [expr {$fingers / double($diode) * [mirror_share $ibias $units $input]}]
}

# What the source leaves to the shunt after the core and the bias branches on VDDL
proc size::shunt_current {source core bias} {
    require "source current" $source
    require "core current" $core
    require "VDDL bias current" $bias
    return [expr {$source - $core - $bias}]
}

# values is a dict case -> shunt current; the least must reach the floor
proc size::check_shunt {values floor} {
    if {[dict size $values] == 0} {
        error "size: no shunt currents"
    }
    set least ""
    dict for {case value} $values {
        require "shunt current at $case" $value
        if {$least eq "" || $value < $least} {
            set least $value
            set least_case $case
        }
    }
    set verdict [expr {$least >= $floor ? "pass" : "fail"}]
    return [list $verdict [format "least %.1f uA at %s against %.1f uA" [expr {$least * 1e6}] $least_case [expr {$floor * 1e6}]]]
}

# HEADROOM
# Each part of the rail as {voltage across, Vdsat needed}, from the figures
# of the one-device deck: XM1 from its copy's rail to Y at the shunt's
# greatest current, XMDC from Y at the least to the XMD drain, and the rail
# source's main device and cascode together across VDD - VDDL.
proc size::rail_headroom {figures} {
    foreach name {vdd vddl_high vddl_m1 v_yn v_ylow v_yhigh vdsat_m1 vdsat_mdc vdsat_s vdsat_sc} {
        set $name [require $name [expr {[dict exists $figures $name] ? [dict get $figures $name] : ""}]]
    }
    return [dict create XM1 [list [expr {$vddl_m1 - $v_yhigh}] $vdsat_m1] \
        XMDC [list [expr {$v_ylow - $v_yn}] $vdsat_mdc] \
        source [list [expr {$vdd - $vddl_high}] [expr {$vdsat_s + $vdsat_sc}]]]
}

# left is the voltage a device or stack has across it, vdsat what it needs.
proc size::check_headroom {left vdsat floor} {
    require "voltage across the device" $left
    require Vdsat $vdsat
    set above [expr {$left - $vdsat}]
    set verdict [expr {$above >= $floor ? "pass" : "fail"}]
    return [list $verdict [format "%.0f mV across, Vdsat %.0f mV, %.0f mV above it against %.0f mV" \
        [expr {$left * 1e3}] [expr {$vdsat * 1e3}] [expr {$above * 1e3}] [expr {$floor * 1e3}]]]
}

proc size::check_match {predicted simulated tolerance} {
    require "predicted value" $predicted
    require "simulated value" $simulated
    set difference [expr {$predicted - $simulated}]
    set verdict [expr {abs($difference) <= $tolerance ? "pass" : "fail"}]
    return [list $verdict [format "%.4f V predicted, %.4f V simulated (%+.1f mV, within %.0f mV)" \
        $predicted $simulated [expr {$difference * 1e3}] [expr {$tolerance * 1e3}]]]
}
