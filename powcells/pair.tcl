# Two matched devices A and B with a shared source, interdigitated along one
# diffusion row. -w is the width of one finger; each device has -nf fingers.
proc pow::pair {args} {
    set command pow::pair
    set o [options $command {dev {} w {} l {} nf 2 pattern ABBA dummies 1 name {}} $args]
    dict with o {}
    check_name $command $name
    check_device $command $dev $w $l
    check_count $command -nf $nf 1
    check_count $command -dummies $dummies 0

    set letters [split $pattern ""]
    if {$pattern eq "" || [regexp {[^AB]} $pattern]} {
        error "$command: -pattern '$pattern' must use only the letters A and B"
    }
    set count_a [llength [lsearch -all -exact $letters A]]
    set count_b [llength [lsearch -all -exact $letters B]]
    if {$count_a == 0 || $count_a != $count_b} {
        error "$command: -pattern $pattern must hold A and B equally often"
    }
    if {$nf % $count_a} {
        error "$command: -nf $nf does not divide over the $count_a letters A of pattern $pattern (use a multiple of $count_a)"
    }

    # fingers and regions
    set per_letter [expr {$nf / $count_a}]
    set drains {}
    set gates {}
    foreach letter $letters {
        for {set i 0} {$i < $per_letter} {incr i} {
            lappend drains D$letter
            lappend gates G$letter
        }
    }
    set regions [region_nets $drains S]
    if {$regions eq ""} {
        error "$command: pattern $pattern with $per_letter finger(s) per letter cannot share one source (use twice the -nf)"
    }
    lassign [add_dummies $gates $regions $dummies S] fingers regions
    set order [lindex [add_dummies $drains {} $dummies S] 0]

    new_cell $name
    set ports [draw_row $dev $w $l $fingers $regions {GA GB} {S DA DB} B]
    return [save_cell $name $ports {DA DB GA GB S B} \
        [list powcells_kind pair powcells_device $dev powcells_fingers $order]]
}
