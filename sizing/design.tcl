# DESIGN VALUES
# Unit pair of every squarer, chain and copy. L = 2.5 um and both widths sit
# inside their model bins (L 2 to 4 um, W 0.75 to 1 and 1 to 3 um).
namespace eval design {
    variable unit_n {w 0.85 l 2.5}
    variable unit_p {w 2.2 l 2.5}
    variable cascode_n {w 2 l 1}
    variable diffusion 0.37         ;# source or drain region length of a powcells row, um

    variable unit_current 1.75e-6   ;# Iq_u, one unit pair at zero input
    variable input_units 4          ;# input squarer of sqc
    variable chain_units 1          ;# output chain of sq, per side
    variable outmirror_units 4      ;# each of input, cascode and output
    variable copy_ratio 0.25        ;# copies of Iin into the sq nodes
    variable ibias_spread 0.05      ;# IBIAS within 5%
    variable input_max 10e-6        ;# each input, both signs
    variable off_floor [expr {0.25e-6 * [dict get $unit_n w] / 2}] ;# nearly-off device of a unit pair at IBIAS -5%: 0.25 uA per 2 um of NMOS width
    variable pole_tolerance 0.35
    variable square_law_tolerance 0.25 ;# eq. 5.13 against the simulated pair current
    variable budget_tolerance 0.15  ;# square-law core current against the dc bench

    # The squarer bench bounds are about 1.5 times its tt run with the unit in
    # use: 4.2% and 9.2% for 0.85/2.5 um (2.6% and 8.4% for the 1.05/1.8 um
    # unit before it, with bounds of 4% and 12%).
    variable squarer_error_used 6.5 ;# % of 2 Iq, largest deviation from the square law over +-5 uA
    variable squarer_error_range 13 ;# % of 2 Iq, the same over +-4 Iq_u
    variable out_voltage 1.65
    variable vcn 1.95
    variable supply_target 130e-6
    variable supply_limit 150e-6

    # Rail and bias cells
    variable ibias 10e-6
    variable startup_current 10e-9  ;# XSU1, a weak copy of the OSRC diode
    variable shunt_floor 3e-6       ;# least shunt current at Ix = Iy = -10 uA, IBIAS within 5%
    variable headroom_floor 0.05    ;# V above Vdsat for XM1, XMDC and the rail source
    variable vddl_tolerance 0.005   ;# V, predicted VDDL against the dc bench at tt

    variable vbo_floor 0.1          ;# V, VBO of the dc bench
    variable vbo_temps {-40 27 125}

    # Trims of the power-up calibration: offset binary words, the offset step
    # in units of Iq_u, the odd and even steps as gains on a copy of Iin/4.
    variable trims {
        offset {bits 11 step 0.00087}
        odd {bits 10 step 0.000405}
        even {bits 8 step 0.00122}
    }
    variable even_bias 4            ;# offset steps added during the even and odd searches
    variable passes 6               ;# most passes of the even, odd and offset searches
    variable tap_fraction 0.5       ;# trim taps of half the unit's width at its length
    variable tap_sets {odd 2 even 2} ;# per input, one on IN and one on UP and DOWN for each sign

    variable corners {tt ss ff sf fs}
}
