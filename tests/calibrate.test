# QUANTIZED SEARCH OF THE CALIBRATION STUDY

source [file join [pwd] study calibrate.tcl]

proc cal_line {offset slope code} {
    return [expr {$slope * $code + $offset}]
}

proc cal_text {text code} {
    return $text
}

# A made-up block, in nA: each part and its trim add, and the odd part of an
# input cancels in the sum of its +10 and -10 uA points. leak and tap are what
# each even and odd level add at zero input, as a trim that moves the standing
# current would.
proc cal_block {parts codes point} {
    set plan $::cal_plan
    dict with parts {}
    foreach trim {offset odd_x odd_y even_x even_y} {
        set $trim [cal::level [cal::bits $plan $trim] [dict get $codes $trim]]
    }
    set zero [expr {$offset_part + $offset + $leak * ($even_x + $even_y) + $tap * ($odd_x + $odd_y)}]
    set even_x_total [expr {$even_x_part + 4 * $even_x}]
    set even_y_total [expr {$even_y_part + 4 * $even_y}]
    switch -- $point {
        zero {return $zero}
        x_sum {return [expr {2 * ($zero + $even_x_total)}]}
        y_sum {return [expr {2 * ($zero + $even_y_total)}]}
        x_plus {return [expr {$zero + $even_x_total + $odd_x_part + 2 * $odd_x}]}
        y_plus {return [expr {$zero + $even_y_total + $odd_y_part + 2 * $odd_y}]}
    }
    error "no point $point"
}

set cal_plan {offset {bits 6} odd {bits 7} even {bits 6}}

proc cal_codes {parts {bias 0}} {
    set result [cal::calibrate $::cal_plan [list cal_block $parts] $bias]
    set codes [dict get $result codes]
    list [dict get $codes offset] [dict get $codes even_x] [dict get $codes odd_x] \
        [dict get $codes even_y] [dict get $codes odd_y] [dict get $result offset_move]
}

# By hand: 4 bits, level = code - 8, Iout = -23 nA + 5 nA per level. Level 4
# leaves -3 nA and level 5 +2 nA, so the code is 8 + 4 = 12.
test cal-hand "offset search against the hand calculation" -body {
    cal::search 4 {apply {{code} {expr {-23e-9 + 5e-9 * ($code - 8)}}}}
} -result {12 none}

test cal-top-inside "a crossing between the two top codes is found" -body {
    cal::search 4 {cal_line -14.5 1}
} -result {14 none}

test cal-top-outside "a crossing above the top code is at the end" -body {
    cal::search 4 {cal_line -15.5 1}
} -result {15 high}

test cal-bottom-inside "a crossing between codes 0 and 1 is found" -body {
    cal::search 4 {cal_line -0.5 1}
} -result {0 none}

test cal-bottom-outside "a crossing below code 0 is at the end" -body {
    cal::search 4 {cal_line 0.5 1}
} -result {0 low}

test cal-offset-negative "a negative offset takes a code above the middle" -body {
    lindex [cal_codes {offset_part -10.5 even_x_part 0 odd_x_part 0 even_y_part 0 odd_y_part 0 leak 0 tap 0}] 0
} -result 42

test cal-offset-positive "a positive offset takes a code below the middle" -body {
    lindex [cal_codes {offset_part 10.5 even_x_part 0 odd_x_part 0 even_y_part 0 odd_y_part 0 leak 0 tap 0}] 0
} -result 21

# By hand, offset -10.5 with 1 nA steps leaves -0.5 (code 42).
#   even 30, odd -70: -0.5 + 30 + 4 L < 0 gives L = -8 (code 24), leaving -2;
#     -0.5 - 2 - 70 + 2 L < 0 gives L = 36 (code 100).
#   even -70, odd 30: L = 17 (code 49), leaving -2; -0.5 - 2 + 30 + 2 L < 0
#     gives L = -14 (code 50).
# Iy carries nothing and takes the middle codes less what -0.5 leaves.
test cal-even-small "even part smaller than the odd part" -body {
    cal_codes {offset_part -10.5 even_x_part 30 odd_x_part -70 even_y_part 0 odd_y_part 0 leak 0 tap 0}
} -result {42 24 100 32 64 0}

test cal-even-large "even part larger than the odd part" -body {
    cal_codes {offset_part -10.5 even_x_part -70 odd_x_part 30 even_y_part 0 odd_y_part 0 leak 0 tap 0}
} -result {42 49 50 32 64 0}

test cal-y-alone "the same parts on Iy leave Ix at the middle" -body {
    cal_codes {offset_part -10.5 even_x_part 0 odd_x_part 0 even_y_part 30 odd_y_part -70 leak 0 tap 0}
} -result {42 32 64 24 100 0}

# By hand, even 31 and odd -70 with the offset word 2 steps up (+1.5 nA):
# 1.5 + 31 + 4 L < 0 gives L = -9 (code 23), leaving -5; 1.5 - 5 - 70 + 2 L < 0
# gives L = 36 (code 100), an odd part of +2 nA. Without the raise: L = -8
# (code 24) leaves -1, and -0.5 - 1 - 70 + 2 L < 0 gives L = 35 (code 99).
test cal-even-bias "the even and odd searches with the offset word raised" -body {
    set parts {offset_part -10.5 even_x_part 31 odd_x_part -70 even_y_part 0 odd_y_part 0 leak 0 tap 0}
    list [lrange [cal_codes $parts] 1 2] [lrange [cal_codes $parts 2] 1 2]
} -result {{24 99} {23 100}}

# By hand: an offset of -40 nA ends the offset word at its top (level 31,
# leaving -9 nA), so the raised word stays there and -9 + 4 L < 0 gives L = 2
# (code 34); an unclamped word would have left 0 nA and code 31.
test cal-even-bias-top "the raised offset word stops at its top code" -body {
    lindex [cal_codes {offset_part -40 even_x_part 0 odd_x_part 0 even_y_part 0 odd_y_part 0 leak 0 tap 0} 9] 1
} -result 34

proc cal_moves {parts {passes 4}} {
    set result [cal::calibrate $::cal_plan [list cal_block $parts] 0 $passes]
    list [dict get $result tap_move] [dict get $result offset_move]
}

proc cal_passes {parts {passes 4}} {
    set result [cal::calibrate $::cal_plan [list cal_block $parts] 0 $passes]
    list [dict get $result passes] [dict get $result settled]
}

# Each even level adds 0.5 nA at zero input, in the searches as well. By hand,
# first pass: even_x -0.5 + 30 + 4.5 L < 0 gives L = -7, leaving -4 nA at
# zero input; even_y -4 + 4.5 L < 0 gives L = 0; the offset search then takes
# 3 more levels (-14 + L < 0, L = 13). Second pass: even_x 2.5 + 30 + 4.5 L < 0
# gives L = -8, and the offset search one more level (-14.5 + L < 0, L = 14).
test cal-offset-move "a trim that moves the standing current moves the offset until it settles" -body {
    cal_moves {offset_part -10.5 even_x_part 30 odd_x_part -70 even_y_part 0 odd_y_part 0 leak 0.5 tap 0}
} -result {4 1}

# Each odd level adds 0.2 nA at zero input. By hand, first pass: offset L = 10
# (-0.5 left), both even L = 0; odd_x -0.5 + 2.2 L - 70 < 0 gives L = 32,
# leaving -6 nA of odd part; odd_y 5.9 + 2.2 L < 0 gives L = -3. Second
# offset: -10.5 + 5.8 + L < 0 gives L = 4 (code 36). Second pass: both even
# searches keep L = 0 (-0.7 + 4 L < 0); odd_x
# -7.1 + 2.2 L - 70 < 0 gives L = 35 (code 99), no odd part left; odd_y
# 0.5 + 2.2 L < 0 gives L = -1 (code 63). Third offset: -3.7 + L < 0 gives
# L = 3 (code 35), one step from the second and seven from the first.
test cal-odd-tap "the second odd pass takes out what the odd taps add at zero input" -body {
    set parts {offset_part -10.5 even_x_part 0 odd_x_part -70 even_y_part 0 odd_y_part 0 leak 0 tap 0.2}
    list [cal_codes $parts] [cal_moves $parts] [cal_passes $parts]
} -result {{35 32 99 32 63 -1} {-7 -1} {2 1}}

test cal-one-pass "without odd taps one pass settles" -body {
    cal_passes {offset_part -10.5 even_x_part 30 odd_x_part -70 even_y_part 0 odd_y_part 0 leak 0 tap 0}
} -result {1 1}

# The same taps with one pass allowed: the second offset search moves six
# steps and nothing runs after it.
test cal-unsettled "a search that moves more than one step after its last pass is unsettled" -body {
    set parts {offset_part -10.5 even_x_part 0 odd_x_part -70 even_y_part 0 odd_y_part 0 leak 0 tap 0.2}
    list [cal_passes $parts 1] [cal_moves $parts 1]
} -result {{1 0} {-6 -6}}

# One pass allowed, odd levels of 34 and -1 (codes 98 and 63) by the same
# reckoning: 0.03 nA a level leaves -9.51 + L < 0 at the second offset search,
# L = 9, one step from the first (code 42); 0.05 nA leaves -8.85 + L < 0,
# L = 8, two steps.
test cal-settle-inside "an offset move of one step is settled" -body {
    cal_passes {offset_part -10.5 even_x_part 0 odd_x_part -70 even_y_part 0 odd_y_part 0 leak 0 tap 0.03} 1
} -result {1 1}

test cal-settle-past "an offset move of two steps is not" -body {
    cal_passes {offset_part -10.5 even_x_part 0 odd_x_part -70 even_y_part 0 odd_y_part 0 leak 0 tap 0.05} 1
} -result {1 0}

test cal-garbled "a garbled operating point fails" -body {
    cal::search 4 {cal_text 1.2e-0x}
} -returnCodes error -result "calibrate: '1.2e-0x' is not an operating point"

test cal-missing "a missing operating point fails" -body {
    cal::search 4 {cal_text {}}
} -returnCodes error -result "calibrate: '' is not an operating point"

test cal-nan "an operating point of nan fails" -body {
    cal::search 4 {cal_text nan}
} -returnCodes error -result "calibrate: 'nan' is not an operating point"

test cal-answer "the value is read from ngspice's answer" -body {
    cal::read_value {{ngspice 12 -> print cal_value} {cal_value = -3.250000e-08}} cal_value
} -result -3.250000e-08

test cal-answer-missing "an answer without the value fails" -body {
    cal::read_value {{ngspice 12 -> print cal_value} {Doing analysis at TEMP = 27}} cal_value
} -returnCodes error -result "calibrate: 0 values of cal_value in ngspice's answer"

test cal-answer-twice "an answer with the value twice fails" -body {
    cal::read_value {{cal_value = 1e-9} {cal_value = 2e-9}} cal_value
} -returnCodes error -result "calibrate: 2 values of cal_value in ngspice's answer"

# ngspice in pipe mode, on a divider of made-up values
set cal_scratch [file join [::tcltest::temporaryDirectory] powcells_calibrate]
file delete -force $cal_scratch
file mkdir $cal_scratch
set cal_deck [file join $cal_scratch divider.sp]
set channel [open $cal_deck w]
puts $channel "divider\n.param top=1k\nv1 a 0 1\nr1 a b {top}\nr2 b 0 1k\n.end"
close $channel

test cal-pipe "a value through alterparam and reset, by hand 1 V * 1k / 4k" -body {
    set pipe [cal::start $cal_deck]
    set value [cal::measure $pipe {{alterparam top = 3k} reset op {let cal_value = v(b)} {print cal_value}} cal_value]
    puts $pipe quit
    read $pipe
    close $pipe
    format %.4f $value
} -result 0.2500

test cal-pipe-error "an ngspice error stops the run" -body {
    set pipe [cal::start $cal_deck]
    set caught [catch {cal::send $pipe {op {print nosuch}}} message]
    puts $pipe quit
    read $pipe
    close $pipe
    list $caught [string match "calibrate: ngspice: *" $message]
} -result {1 1}

# STUDY DECK
# The study instantiates the core alone, so its configuration must list core
# and every cell under it, and the instance must match the ports of core.
proc cal_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test cal-deck-core "the study deck instantiates core with its ports" -body {
    regexp -line -nocase {^\.subckt\s+core\s+(.*)$} [cal_file netlist/core.spice] -> ports
    regexp -line -nocase {^xdut\s+(.*\S)\s*$} [cal_file study/calibration.sp] -> nodes
    list [lindex $nodes end] [llength [lrange $nodes 0 end-1]] [llength $ports]
} -result {core 7 7}

test cal-deck-cells "the study configuration lists core and the cells under it" -body {
    set listed [regexp -all -inline -line {^name = "(\w+)"$} [cal_file study/calibration.toml]]
    set cells {}
    foreach {line name} $listed {
        lappend cells $name
    }
    set wanted [lsort -unique [lmap {line model} [regexp -all -inline -line {^X\S*\s.*\s(sqc?)\s*$} \
        [cal_file netlist/core.spice]] {set model}]]
    list [expr {"core" in $cells}] [lmap cell $wanted {expr {$cell in $cells}}]
} -result {1 {1 1}}
