# DESIGN VALUES
# Unit pair of every squarer, chain and copy. L = 1.8 um keeps clear of the
# model bin edges at 1 and 2 um; Wn = 2 and Wp = 5.1 um sit inside their W bins.
namespace eval design {
    variable unit_n {w 2 l 1.8}
    variable unit_p {w 5.1 l 1.8}
    variable cascode_n {w 4 l 1}

    variable iq 6.8e-6              ;# quiescent current of a 2-unit squarer
    variable ibias_spread 0.05      ;# IBIAS within 5%
    variable r 0.5                  ;# sqc output ratio
    variable input_max 10e-6        ;# each input, both signs
    variable off_floor 0.25e-6      ;# per unit pair, at IBIAS -5%
    variable pole_tolerance 0.35
    variable out_voltage 1.65
    variable supply_target 130e-6
    variable supply_limit 150e-6

    variable corners {tt ss ff sf fs}
}
