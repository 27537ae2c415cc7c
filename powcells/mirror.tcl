# A current mirror in one diffusion row: the first entry of -ratio is the
# diode-connected input (port IN), the others are outputs OUT1, OUT2 and so on.
# Each unit is one finger of -w by -l.
proc pow::mirror {args} {
    set command pow::mirror
    set o [options $command {dev {} w {} l {} ratio {} dummies 1 name {}} $args]
    dict with o {}
    check_name $command $name
    check_device $command $dev $w $l
    check_count $command -dummies $dummies 0
    if {[llength $ratio] < 2} {
        error "$command: -ratio '$ratio' needs the input and at least one output"
    }
    foreach units $ratio {
        check_count $command -ratio $units 1
    }

    # net names
    set nets {IN}
    for {set k 1} {$k < [llength $ratio]} {incr k} {
        lappend nets OUT$k
    }

    # A unit with an odd count needs a row end of its own; the pairs go between.
    set odd {}
    set pairs {}
    foreach net $nets units $ratio {
        if {$units % 2} {
            lappend odd $net
        }
        lappend pairs [expr {$units / 2}]
    }
    if {[llength $odd] > 2} {
        error "$command: -ratio {$ratio} has more than two odd entries, which one diffusion row cannot hold"
    }
    set drains {}
    if {[llength $odd] > 0} {
        lappend drains [lindex $odd 0]
    }
    set left [expr {[tcl::mathop::+ {*}$pairs]}]
    while {$left > 0} {
        for {set k 0} {$k < [llength $nets]} {incr k} {
            if {[lindex $pairs $k] > 0} {
                lappend drains [lindex $nets $k] [lindex $nets $k]
                lset pairs $k [expr {[lindex $pairs $k] - 1}]
                incr left -1
            }
        }
    }
    if {[llength $odd] > 1} {
        lappend drains [lindex $odd 1]
    }
    set regions [region_nets $drains S]
    set gates [lrepeat [llength $drains] IN]
    lassign [add_dummies $gates $regions $dummies] fingers regions
    set order [lindex [add_dummies $drains {} $dummies] 0]

    new_cell $name
    set ports [draw_row $dev $w $l $fingers $regions {IN} [list S {*}$nets] B]
    return [save_cell $name $ports [list {*}$nets S B] \
        [list powcells_kind mirror powcells_device $dev powcells_fingers $order]]
}
