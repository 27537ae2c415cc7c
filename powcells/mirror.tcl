# A current mirror in one row of fingers: the first entry of -ratio is the
# diode-connected input (port IN), the others are outputs OUT1, OUT2 and so on.
# Each unit is one finger of -w by -l. A ratio with more than two odd entries
# splits the row into strips of diffusion along the same finger pitch.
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

    # A unit with an odd count needs a strip end of its own. The first two odd
    # entries take the ends of the main strip, with the pairs between them, and
    # the odd unit of every further entry sits alone in a strip behind a
    # diffusion break.
    set odd {}
    set pairs {}
    foreach net $nets units $ratio {
        if {$units % 2} {
            lappend odd $net
        }
        lappend pairs [expr {$units / 2}]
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
    set strips [list $drains]
    foreach net [lrange $odd 2 end] {
        lappend strips [list $net]
    }

    # strips with their dummies, joined by breaks
    set fingers {}
    set regions {}
    set order {}
    foreach strip $strips {
        if {[llength $fingers]} {
            lappend fingers break
            lappend order break
        }
        set gates [lrepeat [llength $strip] IN]
        lassign [add_dummies $gates [region_nets $strip S] $dummies S] strip_fingers strip_regions
        lappend fingers {*}$strip_fingers
        lappend regions {*}$strip_regions
        lappend order {*}[lindex [add_dummies $strip {} $dummies S] 0]
    }

    new_cell $name
    set ports [draw_row $dev $w $l $fingers $regions {IN} [list S {*}$nets] B]
    return [save_cell $name $ports [list {*}$nets S B] \
        [list powcells_kind mirror powcells_device $dev powcells_fingers $order]]
}
