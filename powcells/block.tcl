# A block of row cells and other blocks, placed on a grid of rows and columns
# and routed from the nets of its spec file: metal2 verticals from each port
# into the channels between rows, metal3 tracks along the channels, metal2
# trunks across the rows for nets that use more than one channel, and metal2
# pin stubs out of the top and bottom edges.
proc pow::block {name args} {
    set command pow::block
    set o [options $command {spec {}} $args]
    set path [dict get $o spec]
    check_name $command $name
    set spec [block_read_spec $command $path]
    set scratch [file join [output_dir] .block_$name]
    file delete -force $scratch
    file mkdir $scratch
    set status [catch {block_build $command $name $spec $scratch} result options]
    file delete -force $scratch
    if {$status} {
        return -options $options $result
    }
    return $result
}

# SPEC FILE

# The spec is run in a safe interpreter that knows only the four spec
# commands, so a stray command or a syntax error names the file.
proc pow::block_read_spec {command path} {
    if {![file readable $path]} {
        error "$command: cannot read spec file '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set interp [interp create -safe]
    variable block_spec
    set block_spec [dict create instances {} nets {} pins {} ring {} order {}]
    foreach word {instance net pin ring} {
        interp alias $interp $word {} pow::block_spec_$word
    }
    set failed [catch {interp eval $interp $text} message]
    interp delete $interp
    if {$failed} {
        error "$command: $path: $message"
    }
    return $block_spec
}

proc pow::block_spec_instance {name cell args} {
    variable block_spec
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "instance '$name' is not a valid name"
    }
    if {[dict exists $block_spec instances $name]} {
        error "instance $name is given twice"
    }
    set o [options "instance $name" {row {} col {} flip none} $args]
    foreach key {row col} {
        check_count "instance $name" -$key [dict get $o $key] 0
    }
    check_choice "instance $name" -flip [dict get $o flip] {none x y xy}
    if {[llength $cell] == 1} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
            error "instance $name: '$cell' is not a cell name"
        }
    } elseif {[lindex $cell 0] ni {pow::pair pow::mirror}} {
        error "instance $name: '[lindex $cell 0]' is neither pow::pair, pow::mirror nor a written block"
    } elseif {[lsearch -exact $cell -name] >= 0} {
        error "instance $name: the block names its cells, so the call takes no -name"
    }
    dict set block_spec instances $name [dict merge $o [dict create cell $cell]]
    dict lappend block_spec order $name
    return
}

proc pow::block_spec_net {name args} {
    variable block_spec
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "net '$name' is not a valid name"
    }
    if {[dict exists $block_spec nets $name]} {
        error "net $name is given twice"
    }
    set class plain
    if {[lindex $args 0] eq "-class"} {
        set class [lindex $args 1]
        check_choice "net $name" -class $class {quiet noisy plain}
        set args [lrange $args 2 end]
    }
    foreach port $args {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*\.[A-Za-z][A-Za-z0-9_]*$} $port]} {
            error "net $name: '$port' is not INSTANCE.PORT"
        }
    }
    dict set block_spec nets $name [dict create class $class ports $args]
    return
}

proc pow::block_spec_pin {name args} {
    variable block_spec
    set o [options "pin $name" {side {}} $args]
    check_choice "pin $name" -side [dict get $o side] {top bottom}
    foreach pin [dict get $block_spec pins] {
        if {[lindex $pin 0] eq $name} {
            error "pin $name is given twice"
        }
    }
    dict lappend block_spec pins [list $name [dict get $o side]]
    return
}

proc pow::block_spec_ring {args} {
    variable block_spec
    if {[dict size [dict get $block_spec ring]]} {
        error "ring is given twice"
    }
    set o [options ring {tap {} collar {} shield {} sensitive {}} $args]
    if {[llength [dict get $o shield]] == 0} {
        error "ring: -shield names no output net"
    }
    dict set block_spec ring $o
    return
}

# BUILD

proc pow::block_build {command name spec scratch} {
    set final [output_dir]
    lassign [block_prepare $command $name $spec $scratch] plan drawn

    # The spec is good: the instance cells join the output folder.
    foreach cellname $drawn {
        file rename -force [file join $scratch $cellname.mag] [file join $final $cellname.mag]
        cellname filepath $cellname $final
    }
    return [block_draw $name $spec $plan]
}

# Everything short of writing: the instance cells drawn into the scratch
# folder, their ports read, the spec checked against them, the block placed
# and routed. Returns the plan and the names of the cells drawn.
proc pow::block_prepare {command name spec scratch} {
    variable outdir
    set final [output_dir]

    # instance cells, drawn into the scratch folder first
    set saved $outdir
    set outdir $scratch
    set drawn {}
    set status [catch {
        dict for {instance entry} [dict get $spec instances] {
            set cell [dict get $entry cell]
            if {[llength $cell] > 1} {
                set cellname ${name}_$instance
                uplevel #0 [list {*}$cell -name $cellname]
                lappend drawn $cellname
            }
        }
    } message options]
    set outdir $saved
    if {$status} {
        error "$command: $message"
    }

    # cells and ports
    set instances [dict create]
    foreach instance [dict get $spec order] {
        set entry [dict get $spec instances $instance]
        set cell [dict get $entry cell]
        if {[llength $cell] > 1} {
            set cellname ${name}_$instance
            set path [file join $scratch $cellname.mag]
        } else {
            set cellname $cell
            set path [file join $final $cellname.mag]
            if {$cellname eq $name} {
                error "$command: instance $instance is the block itself"
            }
            if {![file readable $path]} {
                error "$command: instance $instance: no cell '$cellname' in $final (write the block first)"
            }
        }
        set view [read_mag $command $path]
        dict set entry cellname $cellname
        dict set entry view $view
        dict set entry ports [block_ports $command $instance $view]
        dict set instances $instance $entry
    }
    set nets [block_check $command $spec $instances]

    return [list [block_plan $command $spec $instances $nets] $drawn]
}

# Every port of a written cell as {x1 y1 x2 y2 layer edge}: the whole metal
# strip under its label, and for a block's pin stub the edge it ends on.
# A cell with its own metal2 is closed to verticals, so its ports must be
# stubs on its top or bottom edge.
proc pow::block_ports {command instance view} {
    set layers [dict get $view layers]
    set closed [expr {[dict exists $layers metal2] || [dict exists $layers via1]}]
    lassign [dict get $view bbox] bx1 by1 bx2 by2
    set ports [dict create]
    foreach port [dict get $view ports] {
        lassign $port net - x1 y1 x2 y2 layer
        if {$closed} {
            if {$layer ne "metal2" || ($y2 != $by2 && $y1 != $by1)} {
                error "$command: instance $instance has its own metal2, and its port $net is no pin on its top or bottom edge"
            }
            set edge [expr {$y2 == $by2 ? "top" : "bottom"}]
            set strip [block_strip $layers {metal2 via1 via2} $x1 $y1 $x2 $y2 vertical]
        } else {
            set edge ""
            set strip [block_strip $layers {metal1 viali via1} $x1 $y1 $x2 $y2 horizontal]
        }
        dict set ports $net [list {*}$strip $layer $edge]
    }
    return $ports
}

# The run of metal under a label: pieces of the given types that cross the
# label's middle line are merged along it, and the run through the label's
# centre is returned as {x1 y1 x2 y2}.
proc pow::block_strip {layers types x1 y1 x2 y2 direction} {
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set spans {}
    foreach type $types {
        if {![dict exists $layers $type]} {
            continue
        }
        foreach rect [dict get $layers $type] {
            lassign $rect a b c d
            if {$direction eq "horizontal" && $b <= $yc && $yc <= $d} {
                lappend spans [list $a $c $b $d]
            } elseif {$direction eq "vertical" && $a <= $xc && $xc <= $c} {
                lappend spans [list $b $d $a $c]
            }
        }
    }
    set run ""
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high side1 side2
        if {$run ne "" && $low <= [lindex $run 1] + 1e-6} {
            lset run 1 [expr {max([lindex $run 1], $high)}]
            continue
        }
        if {$run ne "" && [lindex $run 0] <= ($direction eq "horizontal" ? $xc : $yc) + 1e-6
            && ($direction eq "horizontal" ? $xc : $yc) <= [lindex $run 1] + 1e-6} {
            break
        }
        set run [list $low $high $side1 $side2]
    }
    if {$run eq ""} {
        error "no metal under the label at ($xc, $yc)"
    }
    lassign $run low high side1 side2
    if {$direction eq "horizontal"} {
        return [list $low $y1 $high $y2]
    }
    return [list $x1 $low $x2 $high]
}

# Checks that need the cells: ports known and each on one net, every net with
# two ends, every pin on a net, the grid free of overlaps. Returns the nets
# with their ports as {instance port} pairs.
proc pow::block_check {command spec instances} {
    set owner [dict create]
    set nets [dict create]
    dict for {net entry} [dict get $spec nets] {
        set ends {}
        foreach port [dict get $entry ports] {
            lassign [split $port .] instance pin
            if {![dict exists $instances $instance]} {
                error "$command: net $net names an unknown instance '$instance'"
            }
            if {![dict exists $instances $instance ports $pin]} {
                set known [dict keys [dict get $instances $instance ports]]
                error "$command: net $net names an unknown port '$port' (instance $instance has [join $known { }])"
            }
            if {[dict exists $owner $instance.$pin]} {
                error "$command: port $port is on two nets, [dict get $owner $instance.$pin] and $net"
            }
            dict set owner $instance.$pin $net
            lappend ends [list $instance $pin]
        }
        dict set nets $net [dict create class [dict get $entry class] ports $ends]
    }
    set pinned {}
    foreach pin [dict get $spec pins] {
        lassign $pin net side
        if {![dict exists $nets $net]} {
            error "$command: pin $net is on no net"
        }
        lappend pinned $net
    }
    dict for {net entry} $nets {
        set count [llength [dict get $entry ports]]
        if {$net in $pinned} {
            incr count
        }
        if {$count < 2} {
            error "$command: net $net has one port and no pin"
        }
    }
    set places [dict create]
    dict for {instance entry} $instances {
        foreach port [dict keys [dict get $entry ports]] {
            if {![dict exists $owner $instance.$port]} {
                error "$command: port $instance.$port is on no net"
            }
        }
        set place [list [dict get $entry row] [dict get $entry col]]
        if {[dict exists $places $place]} {
            error "$command: instances [dict get $places $place] and $instance overlap at row [lindex $place 0], column [lindex $place 1]"
        }
        dict set places $place $instance
    }
    set ring [dict get $spec ring]
    if {[dict size $ring]} {
        foreach key {tap collar} {
            set net [dict get $ring $key]
            if {$net ni $pinned} {
                error "$command: ring -$key $net is not a pin of the block"
            }
        }
        foreach net [dict get $ring shield] {
            if {![dict exists $nets $net]} {
                error "$command: ring -shield names an unknown net '$net'"
            }
        }
        set sensitive [dict get $ring sensitive]
        if {![dict exists $instances $sensitive]} {
            error "$command: ring -sensitive names an unknown instance '$sensitive'"
        }
    }
    return $nets
}

# PLACEMENT AND ROUTING

# Columns are as wide as their widest instance and rows as tall as their
# tallest; the channels take the height of their tracks. Returns everything
# block_draw needs, in um.
proc pow::block_plan {command spec instances nets} {
    variable rule
    ::array set r [::array get rule]

    # columns and rows
    set widths [dict create]
    set heights [dict create]
    dict for {instance entry} $instances {
        lassign [dict get $entry view bbox] x1 y1 x2 y2
        set col [dict get $entry col]
        set row [dict get $entry row]
        dict set widths $col [expr {max([dict_get $widths $col 0], $x2 - $x1)}]
        dict set heights $row [expr {max([dict_get $heights $row 0], $y2 - $y1)}]
    }
    set cols [expr {[tcl::mathfunc::max {*}[dict keys $widths]] + 1}]
    set rows [expr {[tcl::mathfunc::max {*}[dict keys $heights]] + 1}]
    set column_x {}
    set x 0.0
    for {set col 0} {$col < $cols} {incr col} {
        lappend column_x $x
        set x [expr {$x + [dict_get $widths $col 0] + $r(column_gap)}]
    }
    set right [expr {$x - $r(column_gap)}]

    # ports in x, and the channel each one takes
    # Channel k lies under row k; channel rows lies over the top row. A port
    # of a row cell goes towards the middle of its net, or, for a net that
    # stays within its row, out of the nearer side of the cell.
    set ends {}
    dict for {net entry} $nets {
        set sum 0.0
        set count 0
        foreach end [dict get $entry ports] {
            set sum [expr {$sum + [dict get $instances [lindex $end 0] row] + 0.5}]
            incr count
        }
        foreach pin [dict get $spec pins] {
            if {[lindex $pin 0] eq $net} {
                set sum [expr {$sum + ([lindex $pin 1] eq "top" ? $rows : 0)}]
                incr count
            }
        }
        set target [expr {$sum / $count}]
        foreach end [dict get $entry ports] {
            lassign $end instance port
            set place [dict get $instances $instance]
            set row [dict get $place row]
            lassign [dict get $place view bbox] - by1 - by2
            set height [expr {$by2 - $by1}]
            lassign [block_port_box $place $port [lindex $column_x [dict get $place col]]] x1 y1 x2 y2 edge
            if {$edge eq "top"} {
                set channel [expr {$row + 1}]
            } elseif {$edge eq "bottom"} {
                set channel $row
            } elseif {abs($target - $row - 0.5) > 1e-6} {
                set channel [expr {$target > $row + 0.5 ? $row + 1 : $row}]
            } else {
                set channel [expr {$y1 + $y2 > $height ? $row + 1 : $row}]
            }
            if {$channel > $row} {
                set span [list $y1 $height]
            } else {
                set span [list 0.0 $y2]
            }
            lappend ends [list $net $instance $port $channel $x1 $y1 $x2 $y2 $edge $span]
        }
    }

    # x of each vertical: stubs of blocks first, where they are, then the
    # other ports by the room they have, nearest the middle of their strip
    set reach [expr {$r(via1) / 2.0 + $r(via1_extra)}]
    set order {}
    foreach end $ends {
        lassign $end net instance port channel x1 y1 x2 y2 edge
        set room [expr {$edge ne "" ? -1.0 : $x2 - $x1}]
        lappend order [list $room $end]
    }
    set taken [dict create]
    set verticals {}
    foreach item [lsort -real -index 0 $order] {
        lassign [lindex $item 1] net instance port channel x1 y1 x2 y2 edge span
        set middle [expr {($x1 + $x2) / 2.0}]
        if {$edge ne ""} {
            set xc $middle
        } else {
            set xc [block_free_x $taken [list [list c$channel {}] [list i$instance $span]] \
                [expr {$x1 + $reach}] [expr {$x2 - $reach}] $middle]
            if {$xc eq ""} {
                error "$command: no room for a vertical from $instance.$port"
            }
        }
        dict lappend taken c$channel [list $xc -Inf Inf]
        dict lappend taken i$instance [list $xc {*}$span]
        lappend verticals [list $net $instance $port $channel $xc $y1 $y2 $edge]
    }

    # pin stubs, in the edge channel
    set stubs {}
    foreach pin [dict get $spec pins] {
        lassign $pin net side
        set channel [expr {$side eq "top" ? $rows : 0}]
        set xs [lmap vertical $verticals {
            if {[lindex $vertical 0] ne $net} continue
            lindex $vertical 4
        }]
        set middle [expr {[llength $xs] ? [tcl::mathop::+ {*}$xs] / [llength $xs] : $right / 2.0}]
        set xc [block_free_x $taken [list [list c$channel {}]] 0.0 $right $middle]
        if {$xc eq ""} {
            error "$command: no room for the stub of pin $net"
        }
        dict lappend taken c$channel [list $xc -Inf Inf]
        lappend stubs [list $net $side $channel $xc]
    }

    # segments: one per net and channel
    set segments [dict create]
    foreach vertical $verticals {
        lassign $vertical net - - channel xc
        dict lappend segments $net $channel $xc
    }
    foreach stub $stubs {
        lassign $stub net - channel xc
        dict lappend segments $net $channel $xc
    }
    set channels_of [dict create]
    dict for {net pairs} $segments {
        set spans [dict create]
        foreach {channel xc} $pairs {
            set span [dict_get $spans $channel [list $xc $xc]]
            dict set spans $channel [list [expr {min([lindex $span 0], $xc)}] [expr {max([lindex $span 1], $xc)}]]
        }
        dict set channels_of $net $spans
    }

    # A quiet and a noisy net share a channel only with a VSS track between
    # them, which runs the channel's whole width.
    set shields {}
    for {set channel 0} {$channel <= $rows} {incr channel} {
        set classes {}
        dict for {net spans} $channels_of {
            if {[dict exists $spans $channel]} {
                lappend classes [dict get $nets $net class]
            }
        }
        if {"quiet" in $classes && "noisy" in $classes} {
            if {![dict exists $nets VSS]} {
                error "$command: channel $channel holds quiet and noisy nets, and the block has no VSS net to part them"
            }
            dict set channels_of VSS $channel [list 0.0 $right]
            lappend shields $channel
        }
    }

    # trunks: a metal2 vertical joins the tracks of a net in several channels.
    # It goes where a vertical of the net already is, or the nearest free
    # place, crossing the rows between; noisy nets and those that find no
    # room go right of the columns, quiet ones left of VSS and noisy ones right.
    set trunk_nets {}
    foreach class {quiet VSS plain noisy} {
        foreach net [lsort [dict keys $channels_of]] {
            if {[dict size [dict get $channels_of $net]] < 2} {
                continue
            }
            set is_vss [expr {$net eq "VSS"}]
            if {$class eq "VSS" ? $is_vss : (!$is_vss && [dict get $nets $net class] eq $class)} {
                lappend trunk_nets $net
            }
        }
    }
    set trunks [dict create]
    set x [expr {$right + $r(column_gap)}]
    set outside 0
    foreach net $trunk_nets {
        set channels [lsort -integer [dict keys [dict get $channels_of $net]]]
        set low [lindex $channels 0]
        set high [lindex $channels end]
        set xc ""
        if {[dict get $nets $net class] ne "noisy"} {
            set constraints {}
            for {set channel $low} {$channel <= $high} {incr channel} {
                lappend constraints [list c$channel {}]
            }
            set barred {}
            dict for {instance place} $instances {
                set row [dict get $place row]
                if {$row >= $low && $row < $high} {
                    lappend constraints [list i$instance {-Inf Inf}]
                    set edges [lmap port [dict values [dict get $place ports]] {lindex $port end}]
                    if {[lsearch -exact -not $edges ""] >= 0} {
                        lassign [dict get $place view bbox] bx1 - bx2
                        set left [lindex $column_x [dict get $place col]]
                        lappend barred [list $left [expr {$left + $bx2 - $bx1}]]
                    }
                }
            }
            set xs [lsort -real [lmap vertical $verticals {
                if {[lindex $vertical 0] ne $net} continue
                lindex $vertical 4
            }]]
            set want [lindex $xs [expr {[llength $xs] / 2}]]
            set xc [block_free_x $taken $constraints 0.0 $right $want $barred]
        }
        if {$xc eq ""} {
            set xc $x
            set x [expr {$x + $r(vertical_pitch)}]
            incr outside
        } else {
            for {set channel $low} {$channel <= $high} {incr channel} {
                dict lappend taken c$channel [list $xc -Inf Inf]
            }
            dict for {instance place} $instances {
                set row [dict get $place row]
                if {$row >= $low && $row < $high} {
                    dict lappend taken i$instance [list $xc -Inf Inf]
                }
            }
        }
        dict set trunks $net $xc
        dict for {channel span} [dict get $channels_of $net] {
            dict set channels_of $net $channel [list [expr {min([lindex $span 0], $xc)}] [expr {max([lindex $span 1], $xc)}]]
        }
    }
    if {$outside} {
        set right_edge [expr {$x - $r(vertical_pitch) + $r(vertical_width) / 2.0}]
    } else {
        set right_edge $right
    }

    # tracks by left edge, in class groups from the bottom: quiet, VSS where
    # it parts them, plain, noisy
    set gap [expr {$r(via2) + 2 * $r(track_end) + $r(m3_space)}]
    set tracks [dict create]
    set counts {}
    for {set channel 0} {$channel <= $rows} {incr channel} {
        set track 0
        foreach group {quiet shield plain noisy} {
            set members {}
            dict for {net spans} $channels_of {
                if {![dict exists $spans $channel]} {
                    continue
                }
                set shield [expr {$net eq "VSS" && $channel in $shields}]
                set class [dict get $nets $net class]
                if {$group eq "shield" ? $shield : (!$shield && $class eq $group)} {
                    lappend members [list $net {*}[dict get $spans $channel]]
                }
            }
            set lasts {}
            foreach member [lsort -real -index 1 $members] {
                lassign $member net x1 x2
                set placed 0
                for {set i 0} {$i < [llength $lasts]} {incr i} {
                    if {[lindex $lasts $i] + $gap <= $x1} {
                        lset lasts $i $x2
                        set placed 1
                        break
                    }
                }
                if {!$placed} {
                    lappend lasts $x2
                }
                dict set tracks $net $channel [expr {$track + $i}]
            }
            incr track [llength $lasts]
        }
        lappend counts $track
    }

    # heights: channels, then rows
    set channel_y {}
    set row_y {}
    set y 0.0
    for {set channel 0} {$channel <= $rows} {incr channel} {
        lappend channel_y $y
        set height [expr {[lindex $counts $channel] * $r(track_pitch)}]
        if {$channel > 0 && $channel < $rows} {
            set height [expr {max($height, $r(channel_min))}]
        }
        set y [expr {$y + $height}]
        if {$channel < $rows} {
            lappend row_y $y
            set y [expr {$y + [dict_get $heights $channel 0]}]
        }
    }
    set top $y

    return [dict create instances $instances nets $nets column_x $column_x row_y $row_y \
        channel_y $channel_y verticals $verticals stubs $stubs channels_of $channels_of \
        tracks $tracks trunks $trunks box [list 0.0 0.0 $right_edge $top] rows $rows]
}

proc pow::dict_get {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# A port's strip in block coordinates for an instance whose bounding box has
# its lower left corner at (x, 0) before the row's height is known, with the
# flips applied. Returns {x1 y1 x2 y2 edge}, y relative to the row.
proc pow::block_port_box {place port x} {
    lassign [dict get $place view bbox] bx1 by1 bx2 by2
    lassign [dict get $place ports $port] x1 y1 x2 y2 layer edge
    set flip [dict get $place flip]
    if {$flip in {x xy}} {
        lassign [list [expr {$bx2 - $x2 + $bx1}] [expr {$bx2 - $x1 + $bx1}]] x1 x2
    }
    if {$flip in {y xy}} {
        lassign [list [expr {$by2 - $y2 + $by1}] [expr {$by2 - $y1 + $by1}]] y1 y2
        if {$edge ne ""} {
            set edge [expr {$edge eq "top" ? "bottom" : "top"}]
        }
    }
    return [list [expr {$x + $x1 - $bx1}] [expr {$y1 - $by1}] [expr {$x + $x2 - $bx1}] [expr {$y2 - $by1}] $edge]
}

# Nearest free x to want within low and high, on a 0.05 um step, that keeps
# a vertical pitch from the verticals already taken under each constraint
# {key span}: all of them for a span of {}, or else those whose own span in y
# meets it. "" when there is none.
proc pow::block_free_x {taken constraints low high want {barred {}}} {
    variable rule
    set pitch $rule(vertical_pitch)
    set step 0.05
    set used {}
    foreach constraint $constraints {
        lassign $constraint key span
        foreach entry [dict_get $taken $key {}] {
            lassign $entry x u1 u2
            if {$span eq "" || ([lindex $span 0] < $u2 && $u1 < [lindex $span 1])} {
                lappend used $x
            }
        }
    }
    set best ""
    set count [expr {int(floor(($high - $low) / $step + 1e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [snap [expr {$low + $i * $step}]]
        set free 1
        foreach bar $barred {
            if {$x > [lindex $bar 0] - $pitch && $x < [lindex $bar 1] + $pitch} {
                set free 0
            }
        }
        foreach other $used {
            if {abs($other - $x) < $pitch - 1e-6} {
                set free 0
                break
            }
        }
        if {$free && ($best eq "" || abs($x - $want) < abs($best - $want))} {
            set best $x
        }
    }
    return $best
}

# DRAWING

proc pow::block_draw {name spec plan} {
    variable rule
    ::array set r [::array get rule]
    set final [output_dir]
    set instances [dict get $plan instances]
    set nets [dict get $plan nets]
    set row_y [dict get $plan row_y]
    set channel_y [dict get $plan channel_y]
    set rows [dict get $plan rows]
    set tracks [dict get $plan tracks]
    set trunks [dict get $plan trunks]
    lassign [dict get $plan box] bx1 by1 bx2 by2

    # A child already in memory may be older than its file, so it is read again.
    load pow_scratch -silent
    foreach instance [dict get $spec order] {
        drop_cell [dict get $instances $instance cellname]
    }
    new_cell $name
    addpath $final

    # instances
    foreach instance [dict get $spec order] {
        set place [dict get $instances $instance]
        set x [lindex [dict get $plan column_x] [dict get $place col]]
        set y [lindex $row_y [dict get $place row]]
        set cellname [dict get $place cellname]
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        set orientation [dict get {none {} x h y v xy 180} [dict get $place flip]]
        getcell $cellname {*}$orientation
        if {[lsearch -exact [cellname list children $name] $cellname] < 0} {
            error "pow::block: Magic could not place cell '$cellname'"
        }
        identify $instance
    }

    # track centre of a net in a channel
    set track_y [dict create]
    dict for {net per_channel} $tracks {
        dict for {channel track} $per_channel {
            dict set track_y $net $channel [expr {[lindex $channel_y $channel] + ($track + 0.5) * $r(track_pitch)}]
        }
    }

    # verticals, with via1 onto a row cell's strip and via2 onto the track
    set half_v [expr {$r(vertical_width) / 2.0}]
    set half_1 [expr {$r(via1) / 2.0}]
    set half_2 [expr {$r(via2) / 2.0}]
    set end_2 [expr {$half_2 + $r(via_end)}]
    foreach vertical [dict get $plan verticals] {
        lassign $vertical net instance port channel xc y1 y2 edge
        set base [lindex $row_y [dict get $instances $instance row]]
        set y1 [expr {$base + $y1}]
        set y2 [expr {$base + $y2}]
        set yt [dict get $track_y $net $channel]
        if {$edge eq ""} {
            set yp [expr {($y1 + $y2) / 2.0}]
            rect via1 [expr {$xc - $half_1}] [expr {$yp - $half_1}] [expr {$xc + $half_1}] [expr {$yp + $half_1}]
            set reach [expr {$half_1 + $r(via_end)}]
        } else {
            set yp [expr {$edge eq "top" ? $y2 : $y1}]
            set reach [expr {$y2 - $y1}]
        }
        set low [expr {min($yp - ($yp < $yt ? $reach : 0), $yt - $end_2)}]
        set high [expr {max($yp + ($yp > $yt ? $reach : 0), $yt + $end_2)}]
        rect metal2 [expr {$xc - $half_v}] $low [expr {$xc + $half_v}] $high
        rect via2 [expr {$xc - $half_2}] [expr {$yt - $half_2}] [expr {$xc + $half_2}] [expr {$yt + $half_2}]
    }

    # tracks
    set half_t [expr {$r(track_width) / 2.0}]
    set track_end [expr {$half_2 + $r(track_end)}]
    dict for {net spans} [dict get $plan channels_of] {
        dict for {channel span} $spans {
            lassign $span x1 x2
            set yt [dict get $track_y $net $channel]
            rect metal3 [expr {$x1 - $track_end}] [expr {$yt - $half_t}] [expr {$x2 + $track_end}] [expr {$yt + $half_t}]
        }
    }

    # trunks
    dict for {net xc} $trunks {
        set ys [dict values [dict get $track_y $net]]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect metal2 [expr {$xc - $half_v}] [expr {$low - $end_2}] [expr {$xc + $half_v}] [expr {$high + $end_2}]
        foreach yt $ys {
            rect via2 [expr {$xc - $half_2}] [expr {$yt - $half_2}] [expr {$xc + $half_2}] [expr {$yt + $half_2}]
        }
    }

    # ring, collar and deep n-well around everything drawn so far
    set ring [dict get $spec ring]
    set outer [list $bx1 $by1 $bx2 $by2]
    if {[dict size $ring]} {
        set ring_out [grow $outer [expr {$r(ring_gap) + $r(ring_width)}]]
        set collar_in [grow $ring_out $r(collar_gap)]
        set dnwell [grow $collar_in $r(dnwell_inside)]
        set collar_out [grow $dnwell $r(dnwell_outside)]
        set ring_metal [tap_loop mvpsubdiff mvpsubdiffcont $ring_out]
        rect dnwell {*}$dnwell
        loop nwell $collar_out [expr {[lindex $collar_in 0] - [lindex $collar_out 0]}]
        set collar_tap [grow $collar_in [expr {$r(nwell_tap_enc) + $r(ring_width)}]]
        set collar_metal [tap_loop mvnsubdiff mvnsubdiffcont $collar_tap]
        set outer [grow $collar_out $r(pin_margin)]
    }

    # pin stubs out to the edge, tied by via1 to the ring or collar they cross
    set labels {}
    set order {}
    foreach stub [dict get $plan stubs] {
        lassign $stub net side channel xc
        set yt [dict get $track_y $net $channel]
        if {$side eq "top"} {
            set edge [lindex $outer 3]
            rect metal2 [expr {$xc - $half_v}] [expr {$yt - $end_2}] [expr {$xc + $half_v}] $edge
            set label [list $net [expr {$xc - $half_v}] [expr {$edge - $r(vertical_width)}] [expr {$xc + $half_v}] $edge]
        } else {
            set edge [lindex $outer 1]
            rect metal2 [expr {$xc - $half_v}] $edge [expr {$xc + $half_v}] [expr {$yt + $end_2}]
            set label [list $net [expr {$xc - $half_v}] $edge [expr {$xc + $half_v}] [expr {$edge + $r(vertical_width)}]]
        }
        rect via2 [expr {$xc - $half_2}] [expr {$yt - $half_2}] [expr {$xc + $half_2}] [expr {$yt + $half_2}]
        lappend labels $label
        lappend order $net
        if {[dict size $ring]} {
            foreach {key metal} [list tap $ring_metal collar $collar_metal] {
                if {[dict get $ring $key] ne $net} {
                    continue
                }
                lassign $metal mx1 my1 mx2 my2 mw
                set band [expr {$side eq "top" ? $my2 - $mw / 2.0 : $my1 + $mw / 2.0}]
                rect via1 [expr {$xc - $half_1}] [expr {$band - $half_1}] [expr {$xc + $half_1}] [expr {$band + $half_1}]
            }
        }
    }

    # shield plate over the output nets
    set properties [list powcells_kind block]
    if {[dict size $ring]} {
        set sensitive [dict get $ring sensitive]
        set outputs {}
        foreach net [dict get $ring shield] {
            foreach end [dict get $nets $net ports] {
                if {[lindex $end 0] eq $sensitive} {
                    lappend outputs [lindex $end 1]
                }
            }
        }
        block_shield $name $plan [dict get $ring shield] $ring_metal
        lappend properties pow_sensitive [list $sensitive $outputs]
    }

    # net names on their tracks
    dict for {net per_channel} $track_y {
        if {$net in $order} {
            continue
        }
        set channel [lindex [dict keys $per_channel] 0]
        set yt [dict get $per_channel $channel]
        set span [dict get $plan channels_of $net $channel]
        set xc [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
        box values [snap $xc]um [snap $yt]um [snap $xc]um [snap $yt]um
        label $net center metal3
    }

    set ports [lmap label $labels {list [lindex $label 0] {*}[lrange $label 1 end]}]
    return [save_cell $name $ports $order $properties metal2]
}

# SHIELD

# Metal4 over every li, metal1, metal2 and metal3 shape of each shielded net,
# traced from the net's own tracks through the flattened block, instances
# included. Each piece of the plate is strapped along metal4 to the ring's
# left side, where a stack of via3, via2 and via1 lands on the ring's metal1.
proc pow::block_shield {name plan shielded ring_metal} {
    variable rule
    variable conductor
    ::array set r [::array get rule]
    set unit $r(grid)

    # the block as written so far, flattened in grid units
    set dir [output_dir]
    select top cell
    cellname filepath $name $dir
    save
    mag_forget
    set paint [mag_flatten [file join $dir $name.mag]]
    set cell [mag_cell [file join $dir $name.mag]]
    set shapes [ring_shapes $paint [::array names conductor]]
    set groups [ring_groups $shapes conductor]

    # seeds: the block's own wires of each net, found at its track centres
    set plates {}
    foreach net $shielded {
        set seeds [dict create]
        dict for {channel span} [dict get $plan channels_of $net] {
            set yt [expr {[lindex [dict get $plan channel_y] $channel] + ([dict get $plan tracks $net $channel] + 0.5) * $r(track_pitch)}]
            set xc [lindex $span 0]
            set probe [list [expr {round($xc / $unit)}] [expr {round($yt / $unit)}] [expr {round($xc / $unit)}] [expr {round($yt / $unit)}]]
            foreach shape $shapes group $groups {
                if {[ring_share {m3} $conductor([lindex $shape 4])] && [ring_touch $shape $probe 1]} {
                    dict set seeds $group 1
                }
            }
        }
        if {![dict size $seeds]} {
            error "pow::block: shield net $net has no track"
        }
        set rects {}
        foreach shape $shapes group $groups {
            if {![dict exists $seeds $group]} {
                continue
            }
            if {[ring_share {li m1 m2 m3} $conductor([lindex $shape 4])]} {
                lappend rects [lmap value [lrange $shape 0 3] {expr {$value * $unit}}]
            }
        }
        foreach rect $rects {
            lappend plates [grow $rect $r(shield_margin)]
        }
    }

    # The plate is the grown shapes closed on a 0.1 um raster, so that no gap
    # or notch under the metal4 spacing is left; each piece then gets a strap
    # to the ring's left side, and the straps are closed in with the plate.
    lassign $ring_metal mx1 my1 mx2 my2 mw
    set xc [expr {$mx1 + $mw / 2.0}]
    set pad [expr {$r(stack_pad) / 2.0}]
    set raster [plate_raster $plates]
    set closed [plate_close $raster]
    set pieces [plate_pieces [plate_rects $closed]]
    set used {}
    set space [expr {2 * $pad + $r(m4_merge)}]
    set straps {}
    foreach piece [lsort -real -index 1 [lmap piece $pieces {plate_anchor $piece $pad}]] {
        lassign $piece x1 yc
        foreach other $used {
            if {abs($other - $yc) < $space} {
                error "pow::block: no room on the ring for the strap of the shield at y $yc um"
            }
        }
        lappend used $yc
        lappend straps [list [expr {$xc - $pad}] [expr {$yc - $pad}] [expr {$x1 + $pad}] [expr {$yc + $pad}]]
    }
    foreach rect [plate_rects [plate_close [plate_raster [concat $plates $straps]]]] {
        rect metal4 {*}$rect
    }

    # via stacks on the ring
    set half_3 [expr {$r(via3) / 2.0}]
    foreach yc $used {
        rect metal3 [expr {$xc - $pad}] [expr {$yc - $pad}] [expr {$xc + $pad}] [expr {$yc + $pad}]
        rect metal2 [expr {$xc - $pad}] [expr {$yc - $pad}] [expr {$xc + $pad}] [expr {$yc + $pad}]
        rect via3 [expr {$xc - $half_3}] [expr {$yc - $half_3}] [expr {$xc + $half_3}] [expr {$yc + $half_3}]
        rect via2 [expr {$xc - $r(via2) / 2.0}] [expr {$yc - $r(via2) / 2.0}] [expr {$xc + $r(via2) / 2.0}] [expr {$yc + $r(via2) / 2.0}]
        rect via1 [expr {$xc - $r(via1) / 2.0}] [expr {$yc - $r(via1) / 2.0}] [expr {$xc + $r(via1) / 2.0}] [expr {$yc + $r(via1) / 2.0}]
    }
}

# PLATE RASTER
# A raster is a dict of row index to a sorted list of {from to} column
# intervals, in steps of plate_step um.

proc pow::plate_raster {rects} {
    variable rule
    set step $rule(plate_step)
    set rows [dict create]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set c1 [expr {int(floor($x1 / $step + 1e-6))}]
        set c2 [expr {int(ceil($x2 / $step - 1e-6))}]
        for {set row [expr {int(floor($y1 / $step + 1e-6))}]} {$row < int(ceil($y2 / $step - 1e-6))} {incr row} {
            dict lappend rows $row [list $c1 $c2]
        }
    }
    dict for {row spans} $rows {
        dict set rows $row [plate_union $spans]
    }
    return $rows
}

proc pow::plate_union {spans} {
    set result {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span a b
        if {[llength $result] && $a <= [lindex $result end 1]} {
            lset result end 1 [expr {max([lindex $result end 1], $b)}]
        } else {
            lappend result [list $a $b]
        }
    }
    return $result
}

# Square dilation by k steps.
proc pow::plate_dilate {rows k} {
    set wide [dict create]
    dict for {row spans} $rows {
        dict set wide $row [lmap span $spans {list [expr {[lindex $span 0] - $k}] [expr {[lindex $span 1] + $k}]}]
    }
    set result [dict create]
    dict for {row spans} $wide {
        for {set other [expr {$row - $k}]} {$other <= $row + $k} {incr other} {
            dict lappend result $other {*}$spans
        }
    }
    dict for {row spans} $result {
        dict set result $row [plate_union $spans]
    }
    return $result
}

# Complement within a frame of rows and columns.
proc pow::plate_invert {rows frame} {
    lassign $frame c1 r1 c2 r2
    set result [dict create]
    for {set row $r1} {$row < $r2} {incr row} {
        set at $c1
        set spans {}
        foreach span [expr {[dict exists $rows $row] ? [dict get $rows $row] : {}}] {
            lassign $span a b
            if {$a > $at} {
                lappend spans [list $at $a]
            }
            set at [expr {max($at, $b)}]
        }
        if {$at < $c2} {
            lappend spans [list $at $c2]
        }
        if {[llength $spans]} {
            dict set result $row $spans
        }
    }
    return $result
}

# Closing: dilation and then erosion by the metal4 spacing's half, so gaps
# and notches narrower than the spacing fill in.
proc pow::plate_close {rows} {
    variable rule
    set k [expr {int(ceil($rule(m4_merge) / 2.0 / $rule(plate_step) - 1e-6))}]
    set grown [plate_dilate $rows $k]
    set rowkeys [dict keys $grown]
    set c1 Inf
    set c2 -Inf
    dict for {row spans} $grown {
        set c1 [expr {min($c1, [lindex $spans 0 0])}]
        set c2 [expr {max($c2, [lindex $spans end 1])}]
    }
    set frame [list [expr {$c1 - $k - 1}] [expr {[tcl::mathfunc::min {*}$rowkeys] - $k - 1}] \
        [expr {$c2 + $k + 1}] [expr {[tcl::mathfunc::max {*}$rowkeys] + $k + 2}]]
    return [plate_invert [plate_dilate [plate_invert $grown $frame] $k] $frame]
}

# Rects in um, runs of equal rows stacked into one.
proc pow::plate_rects {rows} {
    variable rule
    set step $rule(plate_step)
    set open [dict create]
    set rects {}
    set previous ""
    foreach row [lsort -integer [dict keys $rows]] {
        set spans [dict get $rows $row]
        set next [dict create]
        foreach span $spans {
            if {$previous ne "" && $previous == $row - 1 && [dict exists $open $span]} {
                dict set next $span [dict get $open $span]
            } else {
                dict set next $span $row
            }
        }
        dict for {span start} $open {
            if {![dict exists $next $span] || [dict get $next $span] != $start} {
                lappend rects [list {*}$span $start $previous]
            }
        }
        set open $next
        set previous $row
    }
    dict for {span start} $open {
        lappend rects [list {*}$span $start $previous]
    }
    return [lmap rect $rects {
        lassign $rect a b first last
        list [expr {$a * $step}] [expr {$first * $step}] [expr {$b * $step}] [expr {($last + 1) * $step}]
    }]
}

# Connected pieces of rects that touch, each a list of rects.
proc pow::plate_pieces {rects} {
    set count [llength $rects]
    set owner {}
    for {set i 0} {$i < $count} {incr i} {
        lappend owner $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[ring_touch [lindex $rects $i] [lindex $rects $j]]} {
                set from [lindex $owner $j]
                set to [lindex $owner $i]
                if {$from != $to} {
                    for {set k 0} {$k < $count} {incr k} {
                        if {[lindex $owner $k] == $from} {
                            lset owner $k $to
                        }
                    }
                }
            }
        }
    }
    set pieces [dict create]
    foreach rect $rects id $owner {
        dict lappend pieces $id $rect
    }
    return [dict values $pieces]
}

# Where a strap meets a piece: the left edge of its leftmost rect that is
# tall enough for the strap, and the middle of that rect in y.
proc pow::plate_anchor {piece pad} {
    set best ""
    foreach rect $piece {
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 >= 2 * $pad && ($best eq "" || $x1 < [lindex $best 0])} {
            set best [list $x1 [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {$best eq ""} {
        error "pow::block: a piece of the shield is too narrow for a strap"
    }
    return $best
}
