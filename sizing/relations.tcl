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
