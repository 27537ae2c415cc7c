# One ngspice in pipe mode runs every search of a sample, so that the kit's
# mismatch draw is kept across each alterparam and reset.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench dc_figures.tcl]
source [file join $root sizing design.tcl]

namespace eval cal {
    variable trims {offset odd_x odd_y even_x even_y}
    variable marker @@calibrate@@
}

# CODES
# Offset binary: code 2^(bits - 1) is level zero, and a higher code makes the
# measure of its search rise.
proc cal::middle {bits} {
    return [expr {1 << ($bits - 1)}]
}

proc cal::level {bits code} {
    return [expr {$code - [middle $bits]}]
}

proc cal::value {text} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "calibrate: '$text' is not an operating point"
    }
    return $text
}

# SEARCH
# Successive approximation on the sign of one measure. The result is the
# highest code whose measure is still below zero, so what is left lies within
# one step. end is high when even the top code leaves the measure below zero,
# low when code 0 already leaves it at zero or above.
proc cal::search {bits measure} {
    set top [expr {(1 << $bits) - 1}]
    set code 0
    for {set bit [middle $bits]} {$bit >= 1} {set bit [expr {$bit >> 1}]} {
        set trial [expr {$code | $bit}]
        if {[value [{*}$measure $trial]] < 0} {
            set code $trial
        }
    }
    set end none
    if {$code == $top} {
        set end high
    } elseif {$code == 0 && [value [{*}$measure 0]] >= 0} {
        set end low
    }
    return [list $code $end]
}

# one step of the sequence: the trim under search takes the trial code
proc cal::trial {probe codes trim point code} {
    dict set codes $trim $code
    return [{*}$probe $codes $point]
}

# The receiver's order: offset at zero input; the even part of each input from
# the sum of its +10 and -10 uA points, which the odd part does not move; the
# odd part of each input at +10 uA; the offset once more. The odd taps carry
# current at zero input, and their error moves OUT there and bends it at +-10
# uA, so the first even and odd searches take part of it for their own parts.
# While the last offset search moves by more than one step, the even, odd and
# offset searches run again, up to passes times in all. During the even and
# odd searches the offset word stands bias steps above its code, so that each
# input keeps an even part of about -bias offset steps and the odd search does
# not take it for an odd part. probe is called with the codes and a point
# (zero, x_sum, y_sum, x_plus, y_plus) and returns Iout, or the sum of the two
# Iout of a sum point.
proc cal::calibrate {plan probe {bias 0} {passes 6}} {
    variable trims
    set codes [dict create]
    foreach trim $trims {
        dict set codes $trim [middle [bits $plan $trim]]
    }
    set ends [dict create]
    set offsets {}
    set steps {offset zero}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        lappend steps even_x x_sum even_y y_sum odd_x x_plus odd_y y_plus offset zero
        foreach {trim point} $steps {
            set codes [step $plan $probe $bias $codes $trim $point ends]
            if {$trim eq "offset"} {
                lappend offsets [dict get $codes offset]
            }
        }
        set steps {}
        set move [expr {[lindex $offsets end] - [lindex $offsets end-1]}]
        if {abs($move) <= 1} {
            break
        }
    }
    return [dict create codes $codes ends $ends offsets $offsets passes [expr {min($pass, $passes)}] \
        settled [expr {abs($move) <= 1}] offset_move $move \
        tap_move [expr {[lindex $offsets end] - [lindex $offsets 0]}]]
}

# one search of the sequence, with the offset word raised for the others
proc cal::step {plan probe bias codes trim point endsName} {
    upvar 1 $endsName ends
    set held $codes
    if {$trim ne "offset"} {
        set top [expr {(1 << [bits $plan offset]) - 1}]
        dict set held offset [expr {min([dict get $codes offset] + $bias, $top)}]
    }
    lassign [search [bits $plan $trim] [list cal::trial $probe $held $trim $point]] code end
    dict set codes $trim $code
    dict set ends $trim $end
    return $codes
}

proc cal::bits {plan trim} {
    return [dict get $plan [lindex [::split $trim _] 0] bits]
}

# NGSPICE
proc cal::start {deck} {
    set channel [open [list | stdbuf -oL ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line
    return $channel
}

# Sends commands and returns ngspice's lines up to the marker. Any error line
# of ngspice, or its end, stops the run.
proc cal::send {channel commands} {
    variable marker
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "calibrate: ngspice ended before answering: [join [lrange $lines end-5 end] { | }]"
        }
        set line [string trim $line]
        if {$line eq $marker} {
            break
        }
        if {[regexp -nocase {\m(error|fatal)\M|aborted|not available|singular matrix|iteration limit} $line]} {
            error "calibrate: ngspice: $line"
        }
        lappend lines $line
    }
    return $lines
}

# the single "name = number" line among ngspice's answer
proc cal::read_value {lines name} {
    set found {}
    foreach line $lines {
        if {[regexp "^[string map {( \\( ) \\)} $name] = (\\S+)\$" $line -> text]} {
            lappend found $text
        }
    }
    if {[llength $found] != 1} {
        error "calibrate: [llength $found] values of $name in ngspice's answer"
    }
    return [value [lindex $found 0]]
}

proc cal::measure {channel commands name} {
    return [read_value [send $channel $commands] $name]
}

# The study's own bias: VDDL from the unit replica, then VBO that puts the
# outmirror input drain at 1.65 V with both inputs at zero.
proc cal::bias {channel} {
    set rail [measure $channel {op {let rail_v = v(rail)} {print rail_v}} rail_v]
    set vbo [measure $channel {{alterparam vddl_v = $&rail_v} reset
        {dc vbo 0 1.4 2m} {meas dc vbo_v when v(xdut.drain)=1.65 cross=1} {print vbo_v}} vbo_v]
    send $channel {{alterparam vbo_v = $&vbo_v} reset}
    return [list $rail $vbo]
}

proc cal::settings {plan codes} {
    variable trims
    set commands {}
    foreach trim $trims {
        lappend commands "alterparam ${trim}_level = [level [bits $plan $trim] [dict get $codes $trim]]"
    }
    lappend commands reset
    return $commands
}

proc cal::probe {channel plan codes point} {
    set commands [settings $plan $codes]
    switch -- $point {
        zero {
            lappend commands {alter iix dc = 0} {alter iiy dc = 0} op {let cal_value = i(vhold)}
        }
        x_plus {
            lappend commands {alter iix dc = 10u} {alter iiy dc = 0} op {let cal_value = i(vhold)}
        }
        y_plus {
            lappend commands {alter iix dc = 0} {alter iiy dc = 10u} op {let cal_value = i(vhold)}
        }
        x_sum {
            lappend commands {alter iiy dc = 0} {dc iix -10u 10u 20u} {let cal_value = i(vhold)[0] + i(vhold)[1]}
        }
        y_sum {
            lappend commands {alter iix dc = 0} {dc iiy -10u 10u 20u} {let cal_value = i(vhold)[0] + i(vhold)[1]}
        }
        default {
            error "calibrate: no point $point"
        }
    }
    lappend commands {print cal_value}
    return [measure $channel $commands cal_value]
}

proc cal::grid {channel plan codes path} {
    set commands [settings $plan $codes]
    lappend commands {alter iix dc = 0} {alter iiy dc = 0} {dc iix -10u 10u 5u iiy -10u 10u 5u} \
        {let iout = i(vhold)} {let idd = -i(vddl)} "wrdata $path iout idd"
    send $channel $commands
    return [dcfig::read_grid $path]
}

# RUN
proc cal::deck {folder ibias} {
    global env root
    set path [file join $folder calibration.sp]
    set channel [open $path w]
    puts $channel "mult4q calibration with quantized trims"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".param ibias=$ibias"
    dict for {trim values} $design::trims {
        puts $channel ".param ${trim}_step=[dict get $values step]"
    }
    puts $channel ".include [file join $root study calibration.sp]"
    puts $channel ".control\nset num_threads=1\n.endc\n.end"
    close $channel
    return $path
}

proc cal::run {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "calibrate: $name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set ibias [expr {[info exists env(SIGNOFF_IBIAS)] ? $env(SIGNOFF_IBIAS) : "10u"}]
    set plan $design::trims
    set channel [start [deck $folder $ibias]]
    lassign [bias $channel] rail vbo
    set middle [dict create]
    foreach trim $cal::trims {
        dict set middle $trim [middle [bits $plan $trim]]
    }
    set untrimmed [dcfig::figures [grid $channel $plan $middle [file join $folder untrimmed.txt]]]
    set result [calibrate $plan [list cal::probe $channel $plan] $design::even_bias $design::passes]
    set trimmed [dcfig::figures [grid $channel $plan [dict get $result codes] [file join $folder trimmed.txt]]]
    puts $channel quit
    read $channel
    close $channel

    set lines [list "vddl_v = $rail" "vbo_v = $vbo"]
    foreach name {fs_ua linearity_pct feedthrough_pct offset_pct} {
        lappend lines [format "untrimmed_%s = %.6g" $name [dict get $untrimmed $name]]
    }
    # no supply figure: the study's taps and dumps are not the block's
    foreach name {fs_ua linearity_pct feedthrough_pct offset_pct} {
        lappend lines [format "%s = %.6g" $name [dict get $trimmed $name]]
    }
    set at_end 0
    dict for {trim code} [dict get $result codes] {
        lappend lines "${trim}_code = $code"
        set end [dict get $result ends $trim]
        lappend lines "${trim}_end = [dict get {none 0 low -1 high 1} $end]"
        if {$end ne "none"} {
            incr at_end
        }
    }
    lappend lines "offset_first_code = [lindex [dict get $result offsets] 0]"
    lappend lines "offset_move_steps = [expr {abs([dict get $result offset_move])}]"
    lappend lines "tap_move_steps = [expr {abs([dict get $result tap_move])}]"
    lappend lines "passes = [dict get $result passes]" "settled = [dict get $result settled]"
    lappend lines "trims_at_end = $at_end"
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "calibrate.tcl"} {
    if {[catch {cal::run} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}
