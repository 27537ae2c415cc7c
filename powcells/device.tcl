namespace eval pow {
    variable outdir ""
}

# GEOMETRY HELPERS

proc pow::snap {value} {
    variable rule
    set step $rule(grid)
    return [format %.3f [expr {round($value / $step) * $step}]]
}

proc pow::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# ARGUMENTS

# Parse "-option value" pairs against a list of {option default}; a default of
# {} marks a required option.
proc pow::options {command spec arguments} {
    set known [dict create]
    foreach {option default} $spec {
        dict set known $option $default
    }
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs, got: $arguments"
    }
    set result [dict create]
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $known $key]} {
            error "$command: unknown option '$option' (known: -[join [dict keys $known] { -}])"
        }
        dict set result $key $value
    }
    dict for {key default} $known {
        if {![dict exists $result $key]} {
            if {$default eq ""} {
                error "$command: missing option -$key"
            }
            dict set result $key $default
        }
    }
    return $result
}

proc pow::check_device {command dev w l} {
    variable device
    variable rule
    if {![info exists device($dev)]} {
        error "$command: unknown device '$dev' (known: [join [lsort [::array names device]] {, }])"
    }
    if {![string is double -strict $w] || $w < $rule(device_width_min)} {
        error "$command: -w $w is below the minimum width of $rule(device_width_min) um for $dev"
    }
    if {![string is double -strict $l] || $l < $rule(gate_length_min)} {
        error "$command: -l $l is below the minimum length of $rule(gate_length_min) um for $dev"
    }
    if {[snap $w] != $w || [snap $l] != $l} {
        error "$command: -w $w and -l $l must lie on the $rule(grid) um grid"
    }
}

proc pow::check_count {command option value minimum} {
    if {![string is integer -strict $value] || $value < $minimum} {
        error "$command: $option must be an integer of at least $minimum, got '$value'"
    }
}

proc pow::check_choice {command option value choices} {
    if {[lsearch -exact $choices $value] < 0} {
        error "$command: $option must be one of [join $choices {, }], got '$value'"
    }
}

proc pow::check_name {command name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$command: -name '$name' is not a valid cell name"
    }
}

# S/D NET ASSIGNMENT

# Given the drain net of each finger in order, return the net of every
# diffusion region (one more than the fingers), so that each finger sits
# between the shared source and its own drain. Returns {} when no such
# assignment exists.
proc pow::region_nets {drains source} {
    foreach start [list $source [lindex $drains 0]] {
        set regions [list $start]
        set current $start
        foreach drain $drains {
            if {$current eq $source} {
                set current $drain
            } elseif {$current eq $drain} {
                set current $source
            } else {
                set regions {}
                break
            }
            lappend regions $current
        }
        if {[llength $regions]} {
            return $regions
        }
    }
    return {}
}

# Add dummy fingers at both ends of a strip. The region outside each dummy is
# the source, and draw_row ties the dummy's gate to it, so a dummy next to a
# drain is an off device that loads that drain with its overlap only.
proc pow::add_dummies {fingers regions count source} {
    for {set i 0} {$i < $count} {incr i} {
        set fingers [list dummy {*}$fingers dummy]
        set regions [list $source {*}$regions $source]
    }
    return [list $fingers $regions]
}

# ROW OF FINGERS

# Draw one row of fingers. fingers is a list of gate nets, one per finger slot,
# with dummies written as {dummy} and diffusion breaks as {break}; regions holds
# the net of each diffusion region, one more than the slots. A break slot has no
# poly and no diffusion, so the regions on either side end two strips.
# Active gates are contacted above the row, one row per gate net in gate_order;
# dummies are contacted below and tied to the region outside them. Every region
# net gets a metal1 bus below the row, and the body tap runs under the buses.
proc pow::draw_row {dev w l fingers regions gate_order bus_order body} {
    variable rule
    variable device
    ::array set type [set device($dev)]
    ::array set r [::array get rule]

    set sd [expr {$r(contact) + 2 * $r(contact_gate_space)}]
    set pitch [expr {$sd + $l}]
    set count [llength $fingers]
    set length [expr {$count * $pitch + $sd}]
    set half [expr {$r(contact) / 2.0}]

    # diffusion strips between breaks
    set start 0
    for {set i 0} {$i <= $count} {incr i} {
        if {$i == $count || [lindex $fingers $i] eq "break"} {
            rect $type(diff) [expr {$start * $pitch}] 0 [expr {$i * $pitch + $sd}] $w
            set start [expr {$i + 1}]
        }
    }

    # gates
    # A dummy before the first active finger of its strip faces left, any
    # other dummy faces right.
    set active 0
    set bottom_pc_top [expr {-$r(pc_diff_space)}]
    set bottom_pc_bottom [expr {$bottom_pc_top - $r(contact)}]
    for {set i 0} {$i < $count} {incr i} {
        set gate [lindex $fingers $i]
        if {$gate eq "break"} {
            set active 0
            continue
        }
        set x1 [expr {$i * $pitch + $sd}]
        set x2 [expr {$x1 + $l}]
        set xc [expr {($x1 + $x2) / 2.0}]
        if {$gate eq "dummy"} {
            set y1 [expr {$bottom_pc_bottom - $r(poly_contact_enc)}]
            set y2 [expr {$w + $r(poly_endcap)}]
            rect poly $x1 $y1 $x2 $y2
            rect pc [expr {$xc - $half}] $bottom_pc_bottom [expr {$xc + $half}] $bottom_pc_top
            if {$active} {
                set outer [expr {$xc + $pitch / 2.0}]
            } else {
                set outer [expr {$xc - $pitch / 2.0}]
            }
            set reach [expr {$half + $r(li_contact_enc)}]
            set pad1 [expr {min($xc - $reach, $outer - $half)}]
            set pad2 [expr {max($xc + $reach, $outer + $half)}]
            rect locali $pad1 $bottom_pc_bottom $pad2 $bottom_pc_top
            continue
        }
        set active 1
        set row [lsearch -exact $gate_order $gate]
        set pc_bottom [expr {$w + $r(pc_diff_space) + $row * $r(bus_pitch)}]
        set pc_top [expr {$pc_bottom + $r(contact)}]
        rect poly $x1 [expr {-$r(poly_endcap)}] $x2 [expr {$pc_top + $r(poly_contact_enc)}]
        rect pc [expr {$xc - $half}] $pc_bottom [expr {$xc + $half}] $pc_top
    }

    # gate rows: li strip over the poly contacts, metal1 over it
    set rows {}
    foreach gate $gate_order {
        set row [llength $rows]
        set xs {}
        for {set i 0} {$i < $count} {incr i} {
            if {[lindex $fingers $i] eq $gate} {
                lappend xs [expr {$i * $pitch + $sd + $l / 2.0}]
            }
        }
        if {$row == 0} {
            for {set i 0} {$i <= $count} {incr i} {
                if {[lindex $regions $i] eq $gate} {
                    lappend xs [expr {$i * $pitch + $sd / 2.0}]
                }
            }
        }
        set pc_bottom [expr {$w + $r(pc_diff_space) + $row * $r(bus_pitch)}]
        set pc_top [expr {$pc_bottom + $r(contact)}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half - $r(li_contact_enc)}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half + $r(li_contact_enc)}]
        rect locali $x1 $pc_bottom $x2 $pc_top
        rect mcon [expr {$x1 + $r(m1_mcon_enc)}] $pc_bottom [expr {$x2 - $r(m1_mcon_enc)}] $pc_top
        set m1_enclosure [expr {($r(bus_width) - $r(mcon)) / 2.0}]
        set m1_bottom [expr {$pc_bottom - $m1_enclosure}]
        set m1_top [expr {$pc_top + $m1_enclosure}]
        rect metal1 $x1 $m1_bottom $x2 $m1_top
        lappend rows [list $gate $x1 $m1_bottom $x2 $m1_top]
    }

    # source and drain regions: contacts, li strip down to the net's bus
    set bus_top [expr {$bottom_pc_bottom - $r(bus_pitch) + $r(bus_width) / 2.0}]
    set buses {}
    foreach net $bus_order {
        set index [llength $buses]
        set center [expr {$bus_top - $r(bus_width) / 2.0 - $index * $r(bus_pitch)}]
        lappend buses [list $net $center]
    }
    set contact_bottom $r(diff_contact_enc)
    set contact_top [expr {$w - $r(diff_contact_enc)}]
    for {set i 0} {$i <= $count} {incr i} {
        set net [lindex $regions $i]
        set xc [expr {$i * $pitch + $sd / 2.0}]
        rect $type(contact) [expr {$xc - $half}] $contact_bottom [expr {$xc + $half}] $contact_top
        set top [expr {$contact_top + $r(li_contact_enc)}]
        set row [lsearch -exact $gate_order $net]
        if {$row == 0} {
            # diode connection: the drain strip runs up into the first gate row
            set top [expr {$w + $r(pc_diff_space) + $r(contact)}]
        } elseif {$row > 0} {
            error "pow: a diode-connected gate must take the first gate row"
        }
        set center [lindex [lsearch -inline -index 0 $buses $net] 1]
        set bottom [expr {$center - $half}]
        rect locali [expr {$xc - $half}] $bottom [expr {$xc + $half}] $top
        rect mcon [expr {$xc - $half}] $bottom [expr {$xc + $half}] [expr {$bottom + $r(mcon)}]
    }
    # Each bus runs only over its own regions, at least bus_min long, to keep
    # the coupling between the buses of a row down.
    set spans {}
    foreach bus $buses {
        lassign $bus net center
        set xs {}
        for {set i 0} {$i <= $count} {incr i} {
            if {[lindex $regions $i] eq $net} {
                lappend xs [expr {$i * $pitch + $sd / 2.0}]
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half - $r(m1_mcon_enc)}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half + $r(m1_mcon_enc)}]
        set short [expr {$r(bus_min) - ($x2 - $x1)}]
        if {$short > 0} {
            set x1 [expr {max(0.0, min($x1 - $short / 2.0, $length - $r(bus_min)))}]
            set x2 [expr {min($length, $x1 + $r(bus_min))}]
        }
        set y1 [expr {$center - $r(bus_width) / 2.0}]
        set y2 [expr {$center + $r(bus_width) / 2.0}]
        rect metal1 $x1 $y1 $x2 $y2
        lappend spans $x1
    }

    # body tap under the buses
    set last_bus [lindex $buses end 1]
    set tap_top [expr {$last_bus - $r(bus_width) / 2.0 - $r(bus_pitch)}]
    set tap_bottom [expr {$tap_top - $r(tap_height)}]
    rect $type(tap) 0 $tap_bottom $length $tap_top
    set cy1 [expr {$tap_bottom + $r(tap_contact_enc)}]
    set cy2 [expr {$cy1 + $r(contact)}]
    set cx1 $r(tap_contact_enc)
    set cx2 [expr {$length - $r(tap_contact_enc)}]
    rect $type(tap_contact) $cx1 $cy1 $cx2 $cy2
    rect locali [expr {$cx1 - $r(li_contact_enc)}] $cy1 [expr {$cx2 + $r(li_contact_enc)}] $cy2
    rect mcon $cx1 $cy1 $cx2 $cy2
    set m1_enclosure [expr {($r(bus_width) - $r(mcon)) / 2.0}]
    set tap_m1 [list [expr {$cx1 - $r(m1_mcon_enc)}] [expr {$cy1 - $m1_enclosure}] \
        [expr {$cx2 + $r(m1_mcon_enc)}] [expr {$cy2 + $m1_enclosure}]]
    rect metal1 {*}$tap_m1

    # well
    if {$type(well) ne ""} {
        set top [expr {$w + $r(nwell_diff_enc)}]
        rect $type(well) [expr {-$r(nwell_diff_enc)}] [expr {$tap_bottom - $r(nwell_tap_enc)}] \
            [expr {$length + $r(nwell_diff_enc)}] $top
    }

    # ports: gate rows, buses, body
    set ports {}
    foreach row $rows {
        lassign $row gate x1 y1 x2 y2
        if {[lsearch -exact $regions $gate] < 0} {
            lappend ports [list $gate $x1 $y1 $x2 $y2]
        }
    }
    foreach bus $buses start $spans {
        lassign $bus net center
        set x1 [expr {$start + $r(m1_mcon_enc)}]
        lappend ports [list $net $x1 [expr {$center - $r(bus_width) / 2.0}] \
            [expr {$x1 + $r(contact)}] [expr {$center + $r(bus_width) / 2.0}]]
    }
    lappend ports [list $body {*}$tap_m1]
    return $ports
}

# CELL OUTPUT

proc pow::output_dir {} {
    variable outdir
    if {$outdir ne ""} {
        return $outdir
    }
    if {[info exists ::env(POWCELLS_MAG)]} {
        return $::env(POWCELLS_MAG)
    }
    return [file join [pwd] build mag]
}

# Start an empty cell of the given name in memory, replacing any earlier one.
proc pow::new_cell {name} {
    load pow_scratch -silent
    drop_cell $name
    load $name -silent
}

# Magic keeps a cell that another cell in memory uses, so the cells that use
# it (arrays and rings already saved) go first.
proc pow::drop_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        return
    }
    foreach parent [cellname list parents $name] {
        drop_cell $parent
    }
    cellname delete $name
}

# properties is a list of key and value pairs stored on the cell, which
# pow::array reads back from the .mag.
proc pow::save_cell {name ports order {properties {}} {layer metal1}} {
    foreach {key value} $properties {
        property $key $value
    }
    set index 1
    foreach net $order {
        set entry [lsearch -inline -index 0 $ports $net]
        port_label $net $index {*}[lrange $entry 1 4] $layer
        incr index
    }
    set dir [output_dir]
    file mkdir $dir

    # Saving to a path would rename the cell in memory to that path, and a
    # second call of the same name could then no longer save. Setting the
    # folder keeps the plain name.
    cellname filepath $name $dir
    select top cell
    save
    return [file join $dir $name.mag]
}

proc pow::port_label {name index x1 y1 x2 y2 {layer metal1}} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name center $layer
    port make $index
}
