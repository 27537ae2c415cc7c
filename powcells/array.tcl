# Copies of one pair or mirror cell on a grid, wired in parallel into one
# larger pair or mirror.
proc pow::array {args} {
    set command pow::array
    variable rule
    variable device
    ::array set r [::array get rule]

    # A dot stands for the default name, which needs the other options first.
    set o [options $command {cell {} rows {} cols {} centroid yes name .} $args]
    dict with o {}
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "$command: -cell '$cell' is not a valid cell name"
    }
    check_count $command -rows $rows 1
    check_count $command -cols $cols 1
    check_choice $command -centroid $centroid {yes no}
    if {$name eq "."} {
        set name ${cell}_${rows}x${cols}
    }
    check_name $command $name
    if {$name eq $cell} {
        error "$command: -name $name is the arrayed cell's own name"
    }

    # arrayed cell
    set dir [output_dir]
    set path [file join $dir $cell.mag]
    if {![file exists $path]} {
        error "$command: no cell '$cell' in $dir (draw it with pow::pair or pow::mirror first)"
    }
    set child [read_mag $command $path]
    set ports [dict get $child ports]
    set nets [lmap port $ports {lindex $port 0}]
    if {![regexp {^(DA DB GA GB|IN( OUT[1-9][0-9]*)+) S B$} $nets]} {
        error "$command: cell $cell has no pair or mirror ports (found: [join $nets { }])"
    }
    set properties [dict get $child properties]
    foreach key {powcells_kind powcells_device powcells_fingers} {
        if {![dict exists $properties $key]} {
            error "$command: cell $cell records no $key (draw it again with pow::pair or pow::mirror)"
        }
    }
    set kind [dict get $properties powcells_kind]
    set dev [dict get $properties powcells_device]
    set fingers [dict get $properties powcells_fingers]
    if {!($kind eq "pair" && [lindex $nets 0] eq "DA") && !($kind eq "mirror" && [lindex $nets 0] eq "IN")} {
        error "$command: cell $cell records kind '$kind', which does not fit its ports [join $nets { }]"
    }
    if {![info exists device($dev)]} {
        error "$command: cell $cell records an unknown device '$dev'"
    }
    foreach finger $fingers {
        if {$finger ni {dummy break} && $finger ni $nets} {
            error "$command: cell $cell records a finger on '$finger', which is not one of its ports"
        }
    }
    ::array set type [set device($dev)]
    if {![dict exists $child layers $type(diff)]} {
        error "$command: cell $cell holds no $type(diff) for its device $dev"
    }

    # flips
    # Every finger of a cell sits at the same height, so the devices share one
    # centroid in y by themselves. Along the row, a cell whose finger order is
    # not symmetric needs as many copies flipped in x as not.
    set symmetric [symmetric_order $fingers]
    set count [expr {$rows * $cols}]
    set flip_alternate [expr {$centroid eq "yes" && !$symmetric}]
    if {$flip_alternate && $count % 2} {
        error "$command: cell $cell is not symmetric (fingers [join $fingers { }]), so a common centroid needs an even count of copies, not $rows x $cols"
    }

    # grid
    # Neighbouring diffusions are one mv_diff_space apart, and a flipped copy is
    # shifted so that its diffusion lands where an unflipped one would.
    lassign [dict get $child bbox] bx1 by1 bx2 by2
    set diffusion [dict get $child layers $type(diff)]
    set dx1 [tcl::mathfunc::min {*}[lmap rect $diffusion {lindex $rect 0}]]
    set dx2 [tcl::mathfunc::max {*}[lmap rect $diffusion {lindex $rect 2}]]
    set diffusion_length [expr {$dx2 - $dx1}]
    set pitch_x [expr {$diffusion_length + $r(mv_diff_space)}]
    set pitch_y [expr {$by2 - $by1 + $r(diff_tap_space)}]
    set left_normal [expr {$dx1 - $bx1}]
    set left_flipped [expr {$bx2 - $dx2}]

    # copies
    # A copy already in memory may be older than the file, so it is read again.
    load pow_scratch -silent
    drop_cell $cell
    load [file rootname $path] -silent
    new_cell $name
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set flipped [expr {$flip_alternate && ($row + $col) % 2}]
            set x [expr {$col * $pitch_x - ($flipped ? $left_flipped : $left_normal)}]
            set y [expr {$row * $pitch_y}]
            box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
            if {$flipped} {
                getcell $cell h
            } else {
                getcell $cell
            }
        }
    }

    # well over every copy
    if {$type(well) ne ""} {
        set margin [expr {max($left_normal, $left_flipped)}]
        rect $type(well) -$margin 0 [expr {($cols - 1) * $pitch_x + $diffusion_length + $margin}] \
            [expr {($rows - 1) * $pitch_y + $by2 - $by1}]
    }

    # metal2 verticals, one per port, centred on the array
    set middle [expr {(($cols - 1) * $pitch_x + $diffusion_length) / 2.0}]
    set verticals {}
    set index 0
    foreach net $nets {
        lappend verticals [expr {$middle + ($index - ([llength $nets] - 1) / 2.0) * $r(bus_pitch)}]
        incr index
    }
    set strip_x1 [expr {min(0.0, [lindex $verticals 0] - $r(bus_pitch) / 2.0)}]
    set strip_x2 [expr {max(($cols - 1) * $pitch_x + $diffusion_length, [lindex $verticals end] + $r(bus_pitch) / 2.0)}]

    # metal1 strips along each row, via1 onto the vertical of the net
    # Ports are labelled on the first row's metal1 under the via, as in a pair
    # or mirror, because pow::ring copies port labels onto metal1.
    set half_via [expr {$r(via1) / 2.0}]
    set half_bus [expr {$r(bus_width) / 2.0}]
    set labels {}
    foreach port $ports xc $verticals {
        lassign $port net number px1 py1 px2 py2
        set centres {}
        for {set row 0} {$row < $rows} {incr row} {
            set y1 [expr {$row * $pitch_y + $py1 - $by1}]
            set y2 [expr {$row * $pitch_y + $py2 - $by1}]
            rect metal1 $strip_x1 $y1 $strip_x2 $y2
            set yc [expr {($y1 + $y2) / 2.0}]
            rect via1 [expr {$xc - $half_via}] [expr {$yc - $half_via}] \
                [expr {$xc + $half_via}] [expr {$yc + $half_via}]
            lappend centres $yc
            if {$row == 0} {
                lappend labels [list $net [expr {$xc - $half_bus}] $y1 [expr {$xc + $half_bus}] $y2]
            }
        }
        rect metal2 [expr {$xc - $half_bus}] [expr {[lindex $centres 0] - $half_via - $r(via1_extra)}] \
            [expr {$xc + $half_bus}] [expr {[lindex $centres end] + $half_via + $r(via1_extra)}]
    }

    return [save_cell $name $labels $nets]
}

# A finger order is symmetric when every device's fingers have their centroid
# at the middle of the row. A break takes a finger slot of its own.
proc pow::symmetric_order {fingers} {
    set last [expr {[llength $fingers] - 1}]
    set offsets [dict create]
    set index 0
    foreach finger $fingers {
        if {$finger ni {dummy break}} {
            dict incr offsets $finger [expr {2 * $index - $last}]
        }
        incr index
    }
    foreach offset [dict values $offsets] {
        if {$offset != 0} {
            return 0
        }
    }
    return 1
}

# CENTROIDS

# Centroid in um of every device of a pair, mirror or array cell, from the
# gate areas of its fingers. Returns a dict of device (drain net) to {x y}.
proc pow::centroids {path} {
    set command pow::centroids
    set top [read_mag $command $path]
    set uses [dict get $top uses]
    if {![llength $uses]} {
        set uses [list [list [file rootname [file tail $path]] self {1 0 0 0 1 0}]]
    }
    ::array set area {}
    ::array set moment_x {}
    ::array set moment_y {}
    foreach use $uses {
        lassign $use cell id transform
        if {[llength $transform] != 6} {
            error "$command: instance $id in $path has no transform"
        }
        set data [read_mag $command [file join [file dirname $path] $cell.mag]]
        set properties [dict get $data properties]
        if {![dict exists $properties powcells_fingers]} {
            error "$command: cell $cell records no finger order"
        }
        set fingers [dict get $properties powcells_fingers]
        set slots [lsearch -all -not -exact $fingers break]
        set gates {}
        foreach layer {mvnmos mvpmos} {
            if {[dict exists $data layers $layer]} {
                lappend gates {*}[dict get $data layers $layer]
            }
        }
        set spans [lsort -real -unique [lmap rect $gates {lindex $rect 0}]]
        if {[llength $spans] != [llength $slots]} {
            error "$command: cell $cell has [llength $spans] gates but records [llength $slots] fingers"
        }
        lassign $transform a b c d e f
        foreach rect $gates {
            lassign $rect x1 y1 x2 y2
            set finger [lindex $fingers [lindex $slots [lsearch -real -exact $spans $x1]]]
            if {$finger eq "dummy"} {
                continue
            }
            if {![info exists area($finger)]} {
                set area($finger) 0.0
                set moment_x($finger) 0.0
                set moment_y($finger) 0.0
            }
            set gate_area [expr {($x2 - $x1) * ($y2 - $y1)}]
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            set area($finger) [expr {$area($finger) + $gate_area}]
            set moment_x($finger) [expr {$moment_x($finger) + $gate_area * ($a * $x + $b * $y + $c)}]
            set moment_y($finger) [expr {$moment_y($finger) + $gate_area * ($d * $x + $e * $y + $f)}]
        }
    }
    set result [dict create]
    foreach finger [lsort [::array names area]] {
        dict set result $finger [list \
            [format %.4f [expr {$moment_x($finger) / $area($finger)}]] \
            [format %.4f [expr {$moment_y($finger) / $area($finger)}]]]
    }
    return $result
}

# Largest distance in um between the centroids of any two devices.
proc pow::centroid_spread {centroids} {
    set worst 0.0
    dict for {device point} $centroids {
        dict for {other point_other} $centroids {
            set distance [expr {hypot([lindex $point 0] - [lindex $point_other 0], \
                [lindex $point 1] - [lindex $point_other 1])}]
            set worst [expr {max($worst, $distance)}]
        }
    }
    return [format %.4f $worst]
}
