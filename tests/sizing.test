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
