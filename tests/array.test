# CELLS TO ARRAY

set array_scratch [file join [::tcltest::temporaryDirectory] powcells_array]
file delete -force $array_scratch
set pow::outdir $array_scratch
pow::pair -dev nfet_g5v0d10v5 -w 4 -l 1 -nf 2 -pattern ABBA -dummies 1 -name t_abba
pow::pair -dev pfet_g5v0d10v5 -w 2 -l 0.5 -nf 4 -pattern ABAB -dummies 2 -name t_abab
pow::mirror -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio {1 1 2} -dummies 1 -name t_cpy
pow::mirror -dev pfet_g5v0d10v5 -w 2.2 -l 2.5 -ratio {1 1 1} -dummies 1 -name t_cp3

# a cell whose only port is X
pow::new_cell t_plain
pow::rect metal1 0 0 1 1
pow::save_cell t_plain {{X 0 0 1 1}} {X}

# ABBA pairs as an older pow::pair wrote them, and with a finger on a net
# that is no port
proc copy_with {from to map} {
    set channel [open [file join $::array_scratch $from.mag]]
    set text [read $channel]
    close $channel
    set channel [open [file join $::array_scratch $to.mag] w]
    puts -nonewline $channel [string map $map $text]
    close $channel
}
copy_with t_abba t_old {"string powcells_kind pair\n" "" "string powcells_fingers" "string old_fingers"}
copy_with t_abba t_wrong_net {"dummy DA DB DB DA dummy" "dummy DA DC DC DA dummy"}
copy_with t_abba t_wrong_kind {"string powcells_kind pair" "string powcells_kind mirror"}
set pow::outdir ""

proc scratch_files {} {
    lmap path [lsort [glob -nocomplain -directory $::array_scratch *]] {
        list [file tail $path] [file mtime $path] [file size $path]
    }
}

# BAD ARGUMENTS

# Every file is dated back first, so that a file written by the call shows in
# its time as well as in its size.
proc bad_array {arguments} {
    foreach path [glob -nocomplain -directory $::array_scratch *] {
        file mtime $path 1000000000
    }
    set before [scratch_files]
    set pow::outdir $::array_scratch
    set failed [catch {pow::array {*}$arguments} message]
    set pow::outdir ""
    list $failed [regexp {\n} $message] [expr {[scratch_files] ne $before}] $message
}

set array_good {-cell t_abba -rows 2 -cols 2 -centroid yes}

set cases {
    missing_cell      {-cell nocell}                {no cell 'nocell'}
    bad_cell_name     {-cell 9x}                    {-cell '9x' is not a valid cell name}
    plain_ports       {-cell t_plain}               {cell t_plain has no pair or mirror ports (found: X)}
    no_finger_order   {-cell t_old}                 {cell t_old records no powcells_kind}
    finger_not_port   {-cell t_wrong_net}           {records a finger on 'DC'}
    kind_not_ports    {-cell t_wrong_kind}          {records kind 'mirror', which does not fit its ports DA DB GA GB S B}
    zero_rows         {-rows 0}                     {-rows must be an integer of at least 1, got '0'}
    negative_cols     {-cols -2}                    {-cols must be an integer of at least 1, got '-2'}
    fraction_cols     {-cols 1.5}                   {-cols must be an integer of at least 1, got '1.5'}
    text_rows         {-rows two}                   {-rows must be an integer of at least 1, got 'two'}
    bad_centroid      {-centroid maybe}             {-centroid must be one of yes, no, got 'maybe'}
    unknown_option    {-size 4}                     {unknown option '-size'}
    odd_arguments     {-rows}                       {options come in pairs}
    bad_name          {-name 9x}                    {-name '9x' is not a valid cell name}
    own_name          {-name t_abba}                {-name t_abba is the arrayed cell's own name}
    odd_abab          {-cell t_abab -rows 1 -cols 3} {cell t_abab is not symmetric}
    odd_mirror        {-cell t_cpy -rows 3 -cols 1} {needs an even count of copies, not 3 x 1}
}

foreach {name change expected} $cases {
    if {$name eq "odd_arguments"} {
        set call [list {*}$array_good -rows]
    } else {
        set call [dict merge $array_good $change]
    }
    test array-$name "array: $change fails with one line and writes no file" -body {
        lassign [bad_array $call] failed multiline changed message
        list $failed $multiline $changed [string match *[string map {[ \\[ ] \\] * \\*} $expected]* $message]
    } -result {1 0 0 1}
}

test array-missing-cell-option "array: no -cell fails with one line" -body {
    lassign [bad_array {-rows 2 -cols 2}] failed multiline changed message
    list $failed $multiline $changed $message
} -result {1 0 0 {pow::array: missing option -cell}}

# GOOD CALLS

proc good_array {arguments} {
    set pow::outdir $::array_scratch
    set path [pow::array {*}$arguments]
    set pow::outdir ""
    return $path
}

proc array_ports {path} {
    lmap port [dict get [pow::read_mag test $path] ports] {lindex $port 0}
}

# 1 for each copy flipped in x, row by row
proc array_flips {path} {
    lmap use [dict get [pow::read_mag test $path] uses] {expr {[lindex $use 2 0] < 0}}
}

test array-writes-one "array: a good call writes exactly one .mag, with the default name" -body {
    set before [llength [scratch_files]]
    set path [good_array $array_good]
    list [file tail $path] [expr {[llength [scratch_files]] - $before}]
} -result {t_abba_2x2.mag 1}

test array-name "array: -name names the cell" -body {
    file tail [good_array [list {*}$array_good -name t_named]]
} -result t_named.mag

test array-pair-ports "array of a pair: ports in the pair's order" -body {
    array_ports [good_array $array_good]
} -result {DA DB GA GB S B}

test array-mirror-ports "array of a mirror: ports in the mirror's order" -body {
    array_ports [good_array {-cell t_cpy -rows 1 -cols 2 -name t_cpy_ports}]
} -result {IN OUT1 OUT2 S B}

test array-break-ports "array of a mirror with a break: ports in the mirror's order" -body {
    array_ports [good_array {-cell t_cp3 -rows 2 -cols 1 -name t_cp3_ports}]
} -result {IN OUT1 OUT2 S B}

test array-odd-symmetric "array: an odd count of an ABBA pair is allowed" -body {
    file tail [good_array {-cell t_abba -rows 1 -cols 3}]
} -result t_abba_1x3.mag

# PLACEMENT

test array-flips-abba "ABBA is symmetric, so no copy is flipped" -body {
    array_flips [good_array {-cell t_abba -rows 2 -cols 2 -name t_flips_abba}]
} -result {0 0 0 0}

test array-flips-abab "ABAB 2x2: the copies on one diagonal are flipped" -body {
    array_flips [good_array {-cell t_abab -rows 2 -cols 2 -name t_flips_abab}]
} -result {0 1 1 0}

test array-flips-plain "-centroid no flips nothing" -body {
    array_flips [good_array {-cell t_abab -rows 2 -cols 2 -centroid no -name t_flips_plain}]
} -result {0 0 0 0}

# Hand value: in t_abab the fingers of A sit at places 2, 3, 6 and 7 of the
# row and those of B at 4, 5, 8 and 9 (two dummies lead), so B lies two finger
# pitches of 0.37 + 0.5 um to the right of A.
test array-centroids-hand "centroids of an ABAB pair by hand: B is 1.74 um right of A" -body {
    set centroids [pow::centroids [file join $array_scratch t_abab.mag]]
    list [format %.3f [expr {[lindex [dict get $centroids DB] 0] - [lindex [dict get $centroids DA] 0]}]] \
        [expr {[lindex [dict get $centroids DB] 1] - [lindex [dict get $centroids DA] 1]}]
} -result {1.740 0.0}

# Hand value: in t_cp3 IN sits in slot 1 and OUT2 in slot 6, behind the break
# in slot 4, so OUT2 lies five pitches of 0.37 + 2.5 um to the right of IN.
test array-centroids-break "centroids of a mirror with a break by hand: OUT2 is 14.35 um right of IN" -body {
    set centroids [pow::centroids [file join $array_scratch t_cp3.mag]]
    list [dict keys $centroids] \
        [format %.3f [expr {[lindex [dict get $centroids OUT2] 0] - [lindex [dict get $centroids IN] 0]}]]
} -result {{IN OUT1 OUT2} 14.350}

set centroid_cases {
    abba_2x2   {-cell t_abba -rows 2 -cols 2}
    abba_1x3   {-cell t_abba -rows 1 -cols 3}
    abab_2x2   {-cell t_abab -rows 2 -cols 2}
    abab_2x1   {-cell t_abab -rows 2 -cols 1}
    abab_1x4   {-cell t_abab -rows 1 -cols 4}
    mirror_2x2 {-cell t_cpy -rows 2 -cols 2}
    mirror_2x1 {-cell t_cpy -rows 2 -cols 1}
    break_2x1  {-cell t_cp3 -rows 2 -cols 1}
    break_1x2  {-cell t_cp3 -rows 1 -cols 2}
}
foreach {name arguments} $centroid_cases {
    test array-centroid-$name "common centroid: $arguments" -body {
        set path [good_array [list {*}$arguments -centroid yes -name t_centroid_$name]]
        pow::centroid_spread [pow::centroids $path]
    } -result 0.0000
}

# Without flips an ABAB or mirror array keeps the spread of one cell.
foreach {name cell} {abab t_abab mirror t_cpy break t_cp3} {
    test array-plain-$name "-centroid no on $cell: the devices keep unequal centroids" -body {
        set path [good_array [list -cell $cell -rows 2 -cols 2 -centroid no -name t_plain_$name]]
        set spread [pow::centroid_spread [pow::centroids $path]]
        set single [pow::centroid_spread [pow::centroids [file join $array_scratch $cell.mag]]]
        list [expr {$spread > 0}] [expr {$spread == $single}]
    } -result {1 1}
}

# CENTROID HELPERS

test array-spread-order "spread: the same for either order of two devices" -body {
    list [pow::centroid_spread {DA {0 0} DB {1.5 0}}] [pow::centroid_spread {DA {1.5 0} DB {0 0}}]
} -result {1.5000 1.5000}

test array-spread-worst "spread: the worst pair of three, in both orders" -body {
    list [pow::centroid_spread {IN {0 0} OUT1 {1 0} OUT2 {3 4}}] \
        [pow::centroid_spread {OUT2 {3 4} OUT1 {1 0} IN {0 0}}]
} -result {5.0000 5.0000}

test array-spread-y "spread: a difference in y alone counts" -body {
    pow::centroid_spread {DA {2 0.5} DB {2 0}}
} -result 0.5000

test array-symmetric "finger orders: ABBA symmetric, ABAB and cpy not, a lone dummy breaks it" -body {
    list [pow::symmetric_order {dummy DA DB DB DA dummy}] \
        [pow::symmetric_order {DA DA DB DB DA DA DB DB}] \
        [pow::symmetric_order {dummy IN OUT2 OUT2 OUT1 dummy}] \
        [pow::symmetric_order {dummy DA DB DB DA}]
} -result {1 0 0 0}

test array-symmetric-break "finger orders: a break holds its slot" -body {
    list [pow::symmetric_order {IN break IN}] \
        [pow::symmetric_order {IN IN break}] \
        [pow::symmetric_order {dummy IN OUT1 dummy break dummy OUT2 dummy}]
} -result {1 0 0}

test array-centroids-missing "centroids of a missing file fail" -body {
    catch {pow::centroids [file join $array_scratch nocell.mag]} message
    set message
} -match glob -result {pow::centroids: cannot read *nocell.mag}

test array-centroids-garbled "centroids fail when the recorded fingers do not fit the gates" -body {
    copy_with t_abba t_short {"dummy DA DB DB DA dummy" "DA DB DB DA"}
    catch {pow::centroids [file join $array_scratch t_short.mag]} message
    set message
} -result {pow::centroids: cell t_short has 6 gates but records 4 fingers}

test array-centroids-lost-break "centroids fail when a break is recorded as a finger" -body {
    copy_with t_cp3 t_lost_break {"dummy break dummy" "dummy OUT1 dummy"}
    catch {pow::centroids [file join $array_scratch t_lost_break.mag]} message
    set message
} -result {pow::centroids: cell t_lost_break has 7 gates but records 8 fingers}

test array-centroids-garbled-number "centroids fail on a rectangle with text for a number" -body {
    copy_with t_abba t_text_number {"rect 74 0 274 800" "rect 74 0 27x 800"}
    catch {pow::centroids [file join $array_scratch t_text_number.mag]} message
    set message
} -match glob -result {pow::centroids: *t_text_number.mag:*: cannot parse 'rect 74 0 27x 800'}

test array-centroids-short-line "centroids fail on a rectangle short of values" -body {
    copy_with t_abba t_short_line {"rect 74 0 274 800" "rect 74 0 274"}
    catch {pow::centroids [file join $array_scratch t_short_line.mag]} message
    set message
} -match glob -result {pow::centroids: *t_short_line.mag:*: cannot parse 'rect 74 0 274'}

test array-centroids-not-mag "centroids fail on a file that is not a Magic cell" -body {
    set path [file join $array_scratch t_text.mag]
    set channel [open $path w]
    puts $channel "not a cell"
    close $channel
    catch {pow::centroids $path} message
    set message
} -match glob -result {pow::centroids: *t_text.mag is not a Magic cell*}

file delete -force $array_scratch

# GENERATED NETLISTS

foreach {cell rows cols} {sqA 2 2 prB 2 2} {
    test array-netlist-$cell "netlist/${cell}_${rows}x${cols}.spice is what netlist/array.tcl types out now" -body {
        set folder [file join [::tcltest::temporaryDirectory] array_netlist]
        file delete -force $folder
        file mkdir $folder
        file copy netlist/array.tcl netlist/$cell.spice $folder
        exec tclsh [file join $folder array.tcl] $cell $rows $cols
        set fresh [read [set channel [open [file join $folder ${cell}_${rows}x${cols}.spice]]]]
        close $channel
        set committed [read [set channel [open netlist/${cell}_${rows}x${cols}.spice]]]
        close $channel
        expr {$fresh eq $committed}
    } -result 1
}
