# BLOCK SPEC ERRORS

set block_dir [file join [::tcltest::temporaryDirectory] powcells_block]
set block_specs [file join [::tcltest::temporaryDirectory] powcells_block_specs]
file delete -force $block_dir $block_specs
file mkdir $block_dir $block_specs

set channel [open tests/cases/block_small.tcl]
set block_small [read $channel]
close $channel

proc block_spec {name text} {
    set path [file join $::block_specs $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The spec text with one line replaced, added (old of "") or dropped (new of "").
proc block_variant {old new} {
    if {$old eq ""} {
        return "$::block_small\n$new\n"
    }
    if {[string first $old $::block_small] < 0} {
        error "block_variant: '$old' is not in the spec"
    }
    return [string map [list $old $new] $::block_small]
}

proc block_call {name path} {
    set before [lsort [glob -nocomplain -directory $::block_dir *]]
    set pow::outdir $::block_dir
    set failed [catch {pow::block $name -spec $path} message]
    set pow::outdir ""
    set after [lsort [glob -nocomplain -directory $::block_dir *]]
    list $failed [regexp {\n} $message] [expr {$after ne $before}] $message
}

set cases {
    unknown_instance {net G low.IN}             {net G low.IN nobody.IN}           {unknown instance 'nobody'}
    unknown_port     {net G low.IN}             {net G low.IN low.OUT9}            {unknown port 'low.OUT9'}
    port_two_nets    {net G low.IN}             {net G low.IN low.OUT1}            {port low.OUT1 is on two nets, A and G}
    one_port         {pin G -side bottom}       {}                                 {net G has one port and no pin}
    pin_no_net       {}                         {pin H -side top}                  {pin H is on no net}
    overlap          {-row 1 -col 0}            {-row 0 -col 0}                    {instances low and high overlap at row 0, column 0}
    port_no_net      {net VDDL high.S high.B}   {net VDDL high.S}                  {port high.B is on no net}
    unparsed         {}                         {net X [list A}                    {missing close-bracket}
    unknown_command  {}                         {route A 1 2}                      {invalid command name "route"}
    bad_class        {-class noisy}             {-class loud}                      {-class must be one of quiet, noisy, plain}
    bad_side         {pin A -side top}          {pin A -side left}                 {-side must be one of top, bottom}
    bad_port_name    {net G low.IN}             {net G low/IN}                     {'low/IN' is not INSTANCE.PORT}
    bad_row          {-row 0 -col 0}            {-row x -col 0}                    {-row must be an integer}
    call_named       {-ratio {1 1 1} -dummies 1} {-ratio {1 1 1} -dummies 1 -name x} {takes no -name}
    not_a_call       {pow::mirror -dev nfet}    {pow::ring -dev nfet}              {neither pow::pair, pow::mirror nor a written block}
    missing_block    {}                         {instance extra nowhere -row 2 -col 0} {no cell 'nowhere'}
    bad_call         {-w 0.85 -l 1}             {-w 0.1 -l 1}                      {-w 0.1 is below the minimum width}
    ring_no_pin      {}                         {ring -tap VSS -collar VDDX -shield A -sensitive low} {ring -collar VDDX is not a pin}
    ring_no_shield   {}                         {ring -tap VSS -collar VDDL -shield {} -sensitive low} {-shield names no output net}
}

foreach {name old new expected} $cases {
    test block-$name "block: a spec with $name fails with one line and writes no file" -body {
        set path [block_spec $name [block_variant $old $new]]
        lassign [block_call b_$name $path] failed multiline changed message
        list $failed $multiline $changed [string match *[string map {[ \\[ ] \\] * \\*} $expected]* $message]
    } -result {1 0 0 1}
}

test block-missing_spec "block: a missing spec file fails with one line and writes no file" -body {
    lassign [block_call b_missing [file join $block_specs none.tcl]] failed multiline changed message
    list $failed $multiline $changed [string match {*cannot read spec file*} $message]
} -result {1 0 0 1}

test block-bad_name "block: a bad block name fails with one line and writes no file" -body {
    lassign [block_call 9b [block_spec good $block_small]] failed multiline changed message
    list $failed $multiline $changed [string match {*-name '9b' is not a valid cell name*} $message]
} -result {1 0 0 1}

# PLAN

proc block_plan_of {name text} {
    set spec [pow::block_read_spec test [block_spec $name $text]]
    set scratch [file join $::block_specs scratch_$name]
    file delete -force $scratch
    set pow::outdir $::block_dir
    set failed [catch {pow::block_prepare test $name $spec $scratch} result]
    set pow::outdir ""
    file delete -force $scratch
    if {$failed} {
        error $result
    }
    return [lindex $result 0]
}

test block-parted "block: a quiet and a noisy net in one channel have the VSS track between them" -body {
    set plan [block_plan_of parted $block_small]
    set tracks [dict get $plan tracks]
    list [dict get $tracks A 1] [dict get $tracks VSS 1] [dict get $tracks B 1] \
        [dict get $plan channels_of VSS 1]
} -match glob -result {0 1 2 {0.0 *}}

test block-parted_reversed "block: the VSS track parts them with the classes swapped too" -body {
    set text [string map {{-class quiet} {-class QQ} {-class noisy} {-class quiet}} $block_small]
    set plan [block_plan_of parted_reversed [string map {{-class QQ} {-class noisy}} $text]]
    set tracks [dict get $plan tracks]
    list [dict get $tracks B 1] [dict get $tracks VSS 1] [dict get $tracks A 1]
} -result {0 1 2}

test block-unparted "block: plain nets take no VSS track" -body {
    set plan [block_plan_of unparted [string map {{-class noisy} {-class plain}} $block_small]]
    dict exists [dict get $plan tracks] VSS 1
} -result 0

test block-no_vss "block: quiet and noisy nets in one channel without a VSS net fail" -body {
    set text [string map {VSS GND} $block_small]
    catch {block_plan_of no_vss $text} message
    set message
} -match glob -result {*holds quiet and noisy nets, and the block has no VSS net*}

test block-trunk "block: a net in two channels gets a trunk right of the columns, with a track in each" -body {
    set plan [block_plan_of trunk $block_small]
    set right [lindex [dict get $plan box] 2]
    list [dict exists [dict get $plan trunks] G] [dict keys [dict get $plan channels_of G]] \
        [expr {[dict get $plan trunks VSS] < $right}]
} -result {0 0 1}

test block-verticals_apart "block: verticals in one channel keep a vertical pitch" -body {
    set plan [block_plan_of apart $block_small]
    set closest Inf
    set verticals [dict get $plan verticals]
    foreach first $verticals {
        foreach second $verticals {
            if {$first ne $second && [lindex $first 3] == [lindex $second 3]} {
                set closest [expr {min($closest, abs([lindex $first 4] - [lindex $second 4]))}]
            }
        }
    }
    expr {$closest >= $pow::rule(vertical_pitch) - 1e-6}
} -result 1

test block-flip "block: a port of an instance flipped in x lands mirrored in its bounding box" -body {
    set view [dict create bbox {0.0 0.0 10.0 4.0}]
    set ports [dict create P {1.0 1.0 3.0 1.3 metal1 {}}]
    set plain [dict create view $view ports $ports flip none]
    set mirrored [dict create view $view ports $ports flip x]
    list [pow::block_port_box $plain P 20.0] [pow::block_port_box $mirrored P 20.0]
} -result {{21.0 1.0 23.0 1.3 {}} {27.0 1.0 29.0 1.3 {}}}

test block-flip_edge "block: a pin stub on the top edge faces down when flipped in y" -body {
    set view [dict create bbox {0.0 0.0 10.0 4.0}]
    set ports [dict create P {2.0 3.7 2.3 4.0 metal2 top}]
    lmap value [pow::block_port_box [dict create view $view ports $ports flip y] P 0.0] {
        if {[string is double -strict $value]} {format %.3f $value} else {set value}
    }
} -result {2.000 0.000 2.300 0.300 bottom}

# WRITTEN BLOCK

test block-written "block: the block is written with its pins in spec order, its rows and its kind" -body {
    lassign [block_call b_good [block_spec good $block_small]] failed multiline changed message
    set view [pow::read_mag test [file join $block_dir b_good.mag]]
    list $failed [lmap port [dict get $view ports] {lindex $port 0}] \
        [lsort [lmap use [dict get $view uses] {lindex $use 1}]] \
        [dict get $view properties powcells_kind] \
        [file exists [file join $block_dir b_good_low.mag]] \
        [glob -nocomplain -directory $block_dir .block*]
} -result {0 {A G VSS VDDL} {high low} block 1 {}}

test block-ring "block: a ringed block tags its instance and shields its outputs" -body {
    set text "instance core b_good -row 0 -col 0\n"
    foreach {net side} {A top G bottom VSS bottom VDDL top} {
        append text "net $net core.$net\npin $net -side $side\n"
    }
    append text "ring -tap VSS -collar VDDL -shield A -sensitive core\n"
    lassign [block_call b_ringed [block_spec ringed $text]] failed multiline changed message
    set view [pow::read_mag test [file join $block_dir b_ringed.mag]]
    set layers [dict get $view layers]
    list $failed [dict get $view properties pow_sensitive] \
        [dict exists $layers metal4] [dict exists $layers via3] [dict exists $layers dnwell]
} -result {0 {core A} 1 1 1}

test block-ring_check "block: the ringed block passes the ring check" -body {
    set lines [pow::ring_check [file join $block_dir b_ringed.mag]]
    lindex $lines end
} -result {ring check: 1 cells, 0 failed}

file delete -force $block_dir $block_specs
