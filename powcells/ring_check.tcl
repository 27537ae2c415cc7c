namespace eval pow {
    # CONDUCTORS
    # Magic's sky130A types and the conductors each one stands for. A contact
    # type is also the layers above and below it, as in Magic's own connect
    # rules, and a transistor is gate poly.
    variable conductor
    ::array set conductor {
        metal4          m4
        via3            {m3 m4}
        metal3          m3
        via2            {m2 m3}
        metal2          m2
        via1            {m1 m2}
        metal1          m1
        viali           {li m1}
        locali          li
        polycont        {poly li}
        ndiffc          {nactive li}
        mvndiffc        {nactive li}
        nsubdiffcont    {nactive li}
        mvnsubdiffcont  {nactive li}
        pdiffc          {pactive li}
        mvpdiffc        {pactive li}
        psubdiffcont    {pactive li}
        mvpsubdiffcont  {pactive li}
        ndiff           nactive
        mvndiff         nactive
        nsubdiff        nactive
        mvnsubdiff      nactive
        pdiff           pactive
        mvpdiff         pactive
        psubdiff        pactive
        mvpsubdiff      pactive
        poly            poly
        nmos            poly
        pmos            poly
        nnmos           poly
        mvnmos          poly
        mvpmos          poly
        mvnnmos         poly
        pmoslvt         poly
        pmosmvt         poly
        pmoshvt         poly
        nmoslvt         poly
        varactor        poly
        mvvaractor      poly
        varactorhvt     poly
    }

    # RING LAYERS
    # Each ring layer with the Magic types that carry it, bottom up. The ring
    # is always a p-tap, because the n-tap around a deep n-well tub is its collar.
    variable ring_layers {
        tap     {mvpsubdiff psubdiff mvpsubdiffcont psubdiffcont}
        licon   {mvpsubdiffcont psubdiffcont}
        li      {locali viali polycont ndiffc mvndiffc nsubdiffcont mvnsubdiffcont pdiffc mvpdiffc psubdiffcont mvpsubdiffcont}
        mcon    {viali}
        metal1  {metal1 viali via1}
    }
}

# ENTRY POINTS

# Check every path and return the printed lines, the last one the count.
proc pow::ring_check {args} {
    if {![llength $args]} {
        error "no cell to check"
    }
    set lines {}
    set cells 0
    set failed 0
    foreach path $args {
        foreach result [ring_check_cell $path] {
            lassign $result bad line
            lappend lines $line
            incr cells
            incr failed $bad
        }
    }
    lappend lines "ring check: $cells cells, $failed failed"
    return $lines
}

proc pow::ring_check_failed {lines} {
    if {![regexp {^ring check: \d+ cells, (\d+) failed$} [lindex $lines end] -> failed]} {
        error "no count line"
    }
    return $failed
}

# One {failed line} pair for each sensitive instance in the cell or below it,
# or a single failed pair when the cell cannot be checked at all.
proc pow::ring_check_cell {path} {
    variable ring_held
    ::array unset ring_held
    set name [file rootname [file tail $path]]
    if {[catch {mag_cell $path} top]} {
        return [list [list 1 "$name: FAIL $top"]]
    }
    if {[catch {ring_tagged $top} tagged]} {
        return [list [list 1 "$name: FAIL $tagged"]]
    }
    if {![llength $tagged]} {
        return [list [list 1 "$name: FAIL no sensitive instance (no pow_sensitive property in the cell or below it)"]]
    }

    set results {}
    foreach found $tagged {
        lassign $found where chain transform cell
        set tags [dict get [dict get $cell properties] pow_sensitive]
        if {[catch {llength $tags} count] || $count == 0 || $count % 2} {
            lappend results [list 1 "$where: FAIL pow_sensitive '$tags' is not a list of instance and output nets"]
            continue
        }
        foreach {id nets} $tags {
            if {[catch {ring_check_instance $top $chain $transform $cell $id $nets} failures]} {
                set failures [list $failures]
            }
            if {[llength $failures]} {
                lappend results [list 1 "$where/$id: FAIL [join $failures {, }]"]
            } else {
                lappend results [list 0 "$where/$id: ring closed, dnw and collar closed, [join $nets] shielded"]
            }
        }
    }
    return $results
}

# HIERARCHY

# Every cell at or below cell that carries pow_sensitive, in the order of the
# use records, as {where chain transform cell}. Where is the path of use IDs
# from the top, chain the same path as {id element} pairs for
# ring_flatten_except, and transform places the cell in the top. Every cell
# below is read, so an unreadable one stops the walk with its error.
proc pow::ring_tagged {cell {where ""} {chain {}} {transform {1 0 0 0 1 0}} {stack {}}} {
    set name [dict get $cell name]
    if {$where eq ""} {
        set where $name
    }
    if {$name in $stack} {
        error "cell $name contains itself"
    }
    lappend stack $name
    set found {}
    if {[dict exists [dict get $cell properties] pow_sensitive]} {
        lappend found [list $where $chain $transform $cell]
    }
    foreach use [dict get $cell uses] {
        set child [mag_cell [mag_locate $cell $use]]
        if {![ring_holds_tag $child $stack]} {
            continue
        }
        set element 0
        foreach placement [mag_placements $use] suffix [ring_element_names $use] {
            lappend found {*}[ring_tagged $child "$where/[dict get $use id]$suffix" \
                [list {*}$chain [list [dict get $use id] $element]] [mag_compose $transform $placement] $stack]
            incr element
        }
    }
    return $found
}

# Whether cell or any cell below it carries pow_sensitive, remembered by path
# for one top cell.
proc pow::ring_holds_tag {cell stack} {
    variable ring_held
    set key [file normalize [dict get $cell path]]
    if {[info exists ring_held($key)]} {
        return $ring_held($key)
    }
    set name [dict get $cell name]
    if {$name in $stack} {
        error "cell $name contains itself"
    }
    lappend stack $name
    set held [dict exists [dict get $cell properties] pow_sensitive]
    foreach use [dict get $cell uses] {
        if {[ring_holds_tag [mag_cell [mag_locate $cell $use]] $stack]} {
            set held 1
        }
    }
    set ring_held($key) $held
    return $held
}

# Magic's names of the elements of a use, in the order of mag_placements: ""
# for a single use, [i] for a row or column and [y,x] for a full array.
proc pow::ring_element_names {use} {
    if {![llength [dict get $use array]]} {
        return [list ""]
    }
    lassign [dict get $use array] xlo xhi - ylo yhi -
    set names {}
    for {set i [expr {min($xlo, $xhi)}]} {$i <= max($xlo, $xhi)} {incr i} {
        for {set j [expr {min($ylo, $yhi)}]} {$j <= max($ylo, $yhi)} {incr j} {
            if {$xlo != $xhi && $ylo != $yhi} {
                lappend names "\[$j,$i\]"
            } elseif {$xlo != $xhi} {
                lappend names "\[$i\]"
            } elseif {$ylo != $yhi} {
                lappend names "\[$j\]"
            } else {
                lappend names ""
            }
        }
    }
    return $names
}

# Paint of cell and everything below it, but for the use at the end of chain.
# Each {id element} pair of chain goes down one level into that element of
# the use, and the last pair leaves out every element of its use.
proc pow::ring_flatten_except {cell chain} {
    set result [dict create]
    ring_flatten_except_into result $cell {1 0 0 0 1 0} $chain {}
    return $result
}

proc pow::ring_flatten_except_into {resultName cell transform chain stack} {
    upvar 1 $resultName result
    lassign [lindex $chain 0] id element
    mag_flatten_into result $cell $transform [list $id] $stack
    if {[llength $chain] == 1} {
        return
    }
    lappend stack [dict get $cell name]
    foreach use [dict get $cell uses] {
        if {[dict get $use id] ne $id} {
            continue
        }
        set child [mag_cell [mag_locate $cell $use]]
        set index 0
        foreach placement [mag_placements $use] {
            set placed [mag_compose $transform $placement]
            if {$index == $element} {
                ring_flatten_except_into result $child $placed [lrange $chain 1 end] $stack
            } else {
                mag_flatten_into result $child $placed {} $stack
            }
            incr index
        }
    }
}

# INSTANCE

# Checks instance id of cell, which the top cell holds at the end of chain
# and places with transform. Everything is done in the top's coordinates.
proc pow::ring_check_instance {top chain transform cell id nets} {
    variable ring_layers
    variable conductor

    # instance and its paint
    if {[catch {llength $nets}] || [llength $nets] == 0} {
        error "no output net listed for $id"
    }
    set use ""
    foreach candidate [dict get $cell uses] {
        if {[dict get $candidate id] eq $id} {
            set use $candidate
        }
    }
    if {$use eq ""} {
        error "no instance $id in [dict get $cell name]"
    }
    set child [mag_cell [mag_locate $cell $use]]
    set placements [lmap placement [mag_placements $use] {mag_compose $transform $placement}]
    set inner [dict create]
    foreach placement $placements {
        mag_flatten_into inner $child $placement {} [list [dict get $cell name]]
    }
    set box [mag_bbox $inner]
    if {$box eq ""} {
        error "instance $id holds no paint"
    }
    set ports {}
    foreach label [dict get $child labels] {
        if {[dict get $label port] ne ""} {
            lappend ports [dict get $label text]
        }
    }
    foreach net $nets {
        if {[lsearch -exact $ports $net] < 0} {
            error "no port $net in cell [dict get $child name]"
        }
    }

    # nets of everything around the instance
    set around [ring_flatten_except $top [list {*}$chain [list $id ""]]]
    set shapes [ring_shapes $around [::array names conductor]]
    set groups [ring_groups $shapes conductor]
    set ring_nets {}
    set ptap [dict get $ring_layers tap]
    set ntap {mvnsubdiff nsubdiff mvnsubdiffcont nsubdiffcont}
    foreach shape $shapes group $groups {
        if {[lsearch -exact $ptap [lindex $shape 4]] >= 0} {
            dict set ring_nets $group 1
        }
    }
    if {![dict size $ring_nets]} {
        return [list "no p-tap ring around the instance"]
    }

    # ring: one closed piece on every layer
    set gaps {}
    set gap_point ""
    set pieces [dict create]
    set ring_own [dict create]
    foreach {layer types} $ring_layers {
        set candidates {}
        set owner [dict create]
        foreach shape $shapes group $groups {
            if {[dict exists $ring_nets $group] && [lindex $shape 4] in $types} {
                lappend candidates $shape
                dict set owner [lrange $shape 0 3] $group
            }
        }
        lassign [ring_piece $candidates $box] piece point
        if {$piece ne ""} {
            dict set pieces $layer $piece
            foreach rect $piece {
                dict set ring_own [dict get $owner $rect] 1
            }
            continue
        }
        lappend gaps $layer
        if {$gap_point eq "" && $point ne ""} {
            set gap_point $point
        }
    }
    if {[llength $gaps]} {
        if {$gap_point eq ""} {
            return [list "ring has no loop on [join $gaps {, }]"]
        }
        return [list "ring gap on [join $gaps {, }] near [ring_point $gap_point]"]
    }

    # Only the ring's own nets are held free of n-taps, since the rest of the
    # top may hold other rings and taps of every kind.
    foreach shape $shapes group $groups {
        if {[dict exists $ring_own $group] && [lindex $shape 4] in $ntap} {
            return [list "ring shorted to an n-tap near [ring_point [ring_center $shape]]"]
        }
    }

    # deep n-well and collar
    set failures {}
    set dnwell {}
    if {[dict exists $around dnwell]} {
        set dnwell [dict get $around dnwell]
    }
    if {[dict exists $inner dnwell]} {
        lappend dnwell {*}[dict get $inner dnwell]
    }
    set bare [ring_uncovered [list $box] $dnwell]
    if {$bare ne ""} {
        lappend failures "instance outside deep n-well near [ring_point $bare]"
    } else {
        set ring_rects {}
        dict for {layer piece} $pieces {
            lappend ring_rects {*}$piece
        }
        set bare [ring_uncovered $ring_rects $dnwell]
        if {$bare ne ""} {
            lappend failures "ring outside deep n-well near [ring_point $bare]"
        }
        set nwell {}
        if {[dict exists $around nwell]} {
            set nwell [ring_shapes [dict create nwell [dict get $around nwell]] nwell]
        }
        lassign [ring_piece $nwell $box] collar point
        if {$collar eq ""} {
            if {$point eq ""} {
                lappend failures "no n-well collar"
            } else {
                lappend failures "collar gap near [ring_point $point]"
            }
        } else {
            set tub [ring_tub $dnwell $box]
            set bare [ring_bare_edge $tub [ring_rects_near $collar [ring_extent $tub]]]
            if {$bare ne ""} {
                lappend failures "collar gap near [ring_point $bare]"
            }
        }
    }

    # shield over each output net
    set metal [dict get $pieces metal1]
    set probe [lindex $metal 0]
    set ring_group ""
    foreach shape $shapes group $groups {
        if {[lrange $shape 0 3] eq $probe && [lindex $shape 4] in [dict get $ring_layers metal1]} {
            set ring_group $group
            break
        }
    }
    # The plate is the highest metal of the ring's net over the instance. Net
    # shapes on li and on every metal below it must lie under it, and a net
    # shape on the plate's metal or above is not shielded at all.
    set levels {li m1 m2 m3 m4}
    set plate ""
    foreach shape $shapes group $groups {
        if {$group ne $ring_group || ![ring_overlap $shape $box]} {
            continue
        }
        foreach layer $conductor([lindex $shape 4]) {
            if {$layer in {m2 m3 m4} && [lsearch $levels $layer] > [lsearch $levels $plate]} {
                set plate $layer
            }
        }
    }
    if {$plate eq ""} {
        lappend failures "[join $nets] not shielded, no metal2, metal3 or metal4 tied to the ring over the instance"
        return $failures
    }
    set shield {}
    foreach shape $shapes group $groups {
        if {$group eq $ring_group && $plate in $conductor([lindex $shape 4])} {
            lappend shield [lrange $shape 0 3]
        }
    }
    set below [lrange $levels 0 [lsearch $levels $plate]-1]
    set above [lrange $levels [lsearch $levels $plate] end]
    set inner_shapes [ring_shapes $inner [::array names conductor]]
    set inner_groups [ring_groups $inner_shapes conductor]
    foreach net $nets {
        set seeds {}
        foreach label [dict get $child labels] {
            if {[dict get $label text] ne $net || [dict get $label port] eq ""} {
                continue
            }
            set layer [dict get $label layer]
            if {![info exists conductor($layer)]} {
                error "port $net of [dict get $child name] is on $layer, which conducts nothing"
            }
            foreach placement $placements {
                set rect [lindex [mag_transform $placement [list [dict get $label rect]]] 0]
                lassign $rect a b c d
                set point [expr {$a == $c || $b == $d}]
                foreach shape $inner_shapes group $inner_groups {
                    if {($point ? [ring_touch $shape $rect 1] : [ring_overlap $shape $rect])
                        && [ring_share $conductor($layer) $conductor([lindex $shape 4])]} {
                        dict set seeds $group 1
                    }
                }
            }
        }
        if {![dict size $seeds]} {
            error "port $net of [dict get $child name] touches no shape"
        }
        set wires {}
        set high ""
        foreach shape $inner_shapes group $inner_groups {
            if {![dict exists $seeds $group]} {
                continue
            }
            set layers $conductor([lindex $shape 4])
            if {[ring_share $below $layers]} {
                lappend wires [lrange $shape 0 3]
            }
            if {$high eq "" && [ring_share $above $layers]} {
                set high $shape
            }
        }
        if {$high ne ""} {
            set layer [lindex $conductor([lindex $high 4]) end]
            lappend failures "$net on [string map {m metal} $layer], at or above the [string map {m metal} $plate] plate, near [ring_point [ring_center $high]]"
            continue
        }
        set bare [ring_uncovered $wires $shield]
        if {$bare ne ""} {
            lappend failures "$net not shielded near [ring_point $bare]"
        }
    }
    return $failures
}

# SHAPES AND NETS

# Shapes {x1 y1 x2 y2 layer} of the named layers.
proc pow::ring_shapes {paint layers} {
    set shapes {}
    foreach layer $layers {
        if {[dict exists $paint $layer]} {
            foreach rect [dict get $paint $layer] {
                lappend shapes [list {*}$rect $layer]
            }
        }
    }
    return $shapes
}

# Touching shapes: overlapping or sharing an edge of some length. With
# closed set, a shared corner or a zero-size box counts too (for labels).
proc pow::ring_touch {a b {closed 0}} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    if {$ox < 0 || $oy < 0} {
        return 0
    }
    return [expr {$closed || $ox > 0 || $oy > 0}]
}

proc pow::ring_share {first second} {
    foreach item $first {
        if {$item in $second} {
            return 1
        }
    }
    return 0
}

# Group number of every shape, joining touching shapes whose conductors meet.
# Without a conductor table every touching pair joins. Shapes are binned on a
# square grid so that only neighbours are compared.
proc pow::ring_groups {shapes {tableName ""}} {
    if {$tableName ne ""} {
        upvar 1 $tableName table
    }
    set count [llength $shapes]
    if {$count == 0} {
        return {}
    }
    ring_bin $shapes bin
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }

    foreach key [::array names bin] {
        set members $bin($key)
        set length [llength $members]
        for {set m 0} {$m < $length} {incr m} {
            set first [lindex $members $m]
            lassign [lindex $shapes $first] ax1 ay1 ax2 ay2 alayer
            for {set n [expr {$m + 1}]} {$n < $length} {incr n} {
                set second [lindex $members $n]
                lassign [lindex $shapes $second] bx1 by1 bx2 by2 blayer
                set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
                set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
                if {$ox < 0 || $oy < 0 || ($ox == 0 && $oy == 0)} {
                    continue
                }
                if {$tableName ne "" && $alayer ne $blayer && ![ring_share $table($alayer) $table($blayer)]} {
                    continue
                }
                set p $first
                while {$parent($p) != $p} { set p $parent($p) }
                set q $second
                while {$parent($q) != $q} { set q $parent($q) }
                if {$p != $q} {
                    set parent($q) $p
                }
                set parent($first) $p
                set parent($second) $p
            }
        }
    }

    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        set p $i
        while {$parent($p) != $p} { set p $parent($p) }
        set parent($i) $p
        lappend groups $p
    }
    return $groups
}

# Index of every rectangle in each square bin that it reaches, with bins sized
# for a few rectangles each. Returns the bin size.
proc pow::ring_bin {rects binName} {
    upvar 1 $binName bin
    lassign [ring_extent $rects] x1 y1 x2 y2
    set size [expr {max(1, int(sqrt(double($x2 - $x1) * ($y2 - $y1) / [llength $rects])) * 2)}]
    set index 0
    foreach rect $rects {
        lassign $rect a b c d
        for {set i [expr {$a / $size}]} {$i <= $c / $size} {incr i} {
            for {set j [expr {$b / $size}]} {$j <= $d / $size} {incr j} {
                lappend bin($i,$j) $index
            }
        }
        incr index
    }
    return $size
}

proc pow::ring_extent {shapes} {
    return [mag_bbox [dict create shapes $shapes]]
}

proc pow::ring_inside {inner outer} {
    lassign $inner a b c d
    lassign $outer e f g h
    return [expr {$a >= $e && $b >= $f && $c <= $g && $d <= $h}]
}

proc pow::ring_center {shape} {
    lassign $shape a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

proc pow::ring_point {point} {
    lassign $point x y
    set text {}
    foreach value [list $x $y] {
        set value [format %.3f [expr {$value * 0.005}]]
        regsub {\.?0+$} $value "" value
        if {$value eq "-0"} {
            set value 0
        }
        lappend text $value
    }
    return "([join $text {, }]) um"
}

proc pow::ring_rects_near {shapes box} {
    set result {}
    foreach shape $shapes {
        if {[ring_touch $shape $box 1]} {
            lappend result [lrange $shape 0 3]
        }
    }
    return $result
}

# LOOPS

# The piece of shapes that encloses box as {rects ""}, or {"" point} with a
# point near the gap of the best candidate, or {"" ""} when no piece even
# spans the middle of box.
proc pow::ring_piece {shapes box} {
    set groups [ring_groups $shapes]
    set members [dict create]
    foreach shape $shapes group $groups {
        dict lappend members $group [lrange $shape 0 3]
    }
    set center [ring_center $box]
    set best ""
    set best_area -1
    set found ""
    set found_area Inf
    dict for {group rects} $members {
        set extent [ring_extent $rects]
        lassign $extent x1 y1 x2 y2
        lassign $center cx cy
        if {$cx < $x1 || $cx > $x2 || $cy < $y1 || $cy > $y2} {
            continue
        }
        set area [expr {double($x2 - $x1) * ($y2 - $y1)}]
        if {$area > $best_area} {
            set best $rects
            set best_area $area
        }
        if {[ring_inside $box $extent] && $area < $found_area && [ring_escape $rects $box] eq ""} {
            set found $rects
            set found_area $area
        }
    }
    if {$found ne ""} {
        return [list $found ""]
    }
    if {$best eq ""} {
        return {"" ""}
    }

    # Gaps are looked for in every shape of the layer near the best piece, so
    # that a path around a second piece does not hide the real opening.
    set extent [ring_extent $best]
    set point [ring_escape [ring_rects_near $shapes $extent] $box $extent]
    if {$point eq ""} {
        set point [ring_escape $best $box $extent]
    }
    return [list "" $point]
}

# Flood fill over the compressed grid of the shapes' edges, from the free cells
# inside box. Returns "" when no free path reaches the outside, or else the
# centre of the last free cell on the path that still lies inside hull.
proc pow::ring_escape {rects box {hull ""}} {
    if {$hull eq ""} {
        set hull [ring_extent [list {*}$rects $box]]
    } else {
        set hull [ring_extent [list $hull $box]]
    }
    lassign [ring_grid [list {*}$rects $box] 1] xs ys
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set blocked [ring_mark $xs $ys $rects]

    lassign $box a b c d
    set queue {}
    for {set i [lsearch -sorted -integer $xs $a]} {$i < [lsearch -sorted -integer $xs $c]} {incr i} {
        for {set j [lsearch -sorted -integer $ys $b]} {$j < [lsearch -sorted -integer $ys $d]} {incr j} {
            set cell [expr {$j * $nx + $i}]
            if {![lindex $blocked $cell]} {
                lset blocked $cell 1
                set from($cell) -1
                lappend queue $cell
            }
        }
    }
    set head 0
    set exit -1
    while {$head < [llength $queue]} {
        set cell [lindex $queue $head]
        incr head
        set i [expr {$cell % $nx}]
        set j [expr {$cell / $nx}]
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            set exit $cell
            break
        }
        foreach next [list [expr {$cell - 1}] [expr {$cell + 1}] [expr {$cell - $nx}] [expr {$cell + $nx}]] {
            if {![lindex $blocked $next]} {
                lset blocked $next 1
                set from($next) $cell
                lappend queue $next
            }
        }
    }
    if {$exit < 0} {
        return ""
    }

    set path {}
    for {set cell $exit} {$cell >= 0} {set cell $from($cell)} {
        set path [linsert $path 0 $cell]
    }
    set last ""
    foreach cell $path {
        set i [expr {$cell % $nx}]
        set j [expr {$cell / $nx}]
        set rect [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
        if {![ring_inside $rect $hull]} {
            break
        }
        set last $rect
    }
    return [ring_center $last]
}

# GRID

# Sorted x and y edges of rects, with one more line beyond their extent on
# each side when margin is set, so that the outermost cells are free.
proc pow::ring_grid {rects margin} {
    set xs {}
    set ys {}
    if {$margin} {
        lassign [ring_extent $rects] x1 y1 x2 y2
        lappend xs [expr {$x1 - 1}] [expr {$x2 + 1}]
        lappend ys [expr {$y1 - 1}] [expr {$y2 + 1}]
    }
    foreach rect $rects {
        lassign $rect a b c d
        lappend xs $a $c
        lappend ys $b $d
    }
    return [list [lsort -integer -unique $xs] [lsort -integer -unique $ys]]
}

# One flag per cell of the grid, row by row, set where one of rects lies.
# Every edge of rects must be a line of the grid.
proc pow::ring_mark {xs ys rects} {
    set i 0
    foreach x $xs { set column($x) $i; incr i }
    set j 0
    foreach y $ys { set row($y) $j; incr j }
    set nx [expr {[llength $xs] - 1}]
    set flags [lrepeat [expr {$nx * ([llength $ys] - 1)}] 0]
    foreach rect $rects {
        lassign $rect a b c d
        for {set i $column($a)} {$i < $column($c)} {incr i} {
            for {set j $row($b)} {$j < $row($d)} {incr j} {
                lset flags [expr {$j * $nx + $i}] 1
            }
        }
    }
    return $flags
}

# COVER

# A point of rects that no rectangle of cover lies over, or "".
proc pow::ring_uncovered {rects cover} {
    if {![llength $rects]} {
        return ""
    }
    if {![llength $cover]} {
        return [ring_center [lindex $rects 0]]
    }
    set size [ring_bin $cover bin]

    foreach rect $rects {
        lassign $rect a b c d
        set near [dict create]
        for {set i [expr {$a / $size}]} {$i <= $c / $size} {incr i} {
            for {set j [expr {$b / $size}]} {$j <= $d / $size} {incr j} {
                if {[info exists bin($i,$j)]} {
                    foreach k $bin($i,$j) {
                        dict set near $k 1
                    }
                }
            }
        }
        set pieces {}
        set whole 0
        foreach k [dict keys $near] {
            set piece [lindex $cover $k]
            if {[ring_inside $rect $piece]} {
                set whole 1
                break
            }
            if {[ring_overlap $piece $rect]} {
                lappend pieces $piece
            }
        }
        if {$whole} {
            continue
        }
        set point [ring_bare_point $rect $pieces]
        if {$point ne ""} {
            return $point
        }
    }
    return ""
}

proc pow::ring_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}

# Centre of a cell of rect that none of pieces covers, or "".
proc pow::ring_bare_point {rect pieces} {
    lassign $rect a b c d
    set xs [list $a $c]
    set ys [list $b $d]
    foreach piece $pieces {
        lassign $piece p q r s
        lappend xs [expr {max($a, min($c, $p))}] [expr {max($a, min($c, $r))}]
        lappend ys [expr {max($b, min($d, $q))}] [expr {max($b, min($d, $s))}]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set clipped {}
    foreach piece $pieces {
        lassign $piece p q r s
        lappend clipped [list [expr {max($a, $p)}] [expr {max($b, $q)}] [expr {min($c, $r)}] [expr {min($d, $s)}]]
    }
    set covered [ring_mark $xs $ys $clipped]
    set cell [lsearch -exact $covered 0]
    if {$cell < 0} {
        return ""
    }
    set i [expr {$cell % $nx}]
    set j [expr {$cell / $nx}]
    return [ring_center [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]]
}

# COLLAR

# Deep n-well rectangles of the tub that holds the middle of box.
proc pow::ring_tub {dnwell box} {
    set shapes [ring_shapes [dict create dnwell $dnwell] dnwell]
    set groups [ring_groups $shapes]
    lassign [ring_center $box] cx cy
    set tub ""
    foreach shape $shapes group $groups {
        lassign $shape a b c d
        if {$a <= $cx && $cx <= $c && $b <= $cy && $cy <= $d} {
            set tub $group
            break
        }
    }
    set result {}
    foreach shape $shapes group $groups {
        if {$group eq $tub} {
            lappend result [lrange $shape 0 3]
        }
    }
    return $result
}

# A point on the outline of the tub where n-well does not lie on both sides,
# or "".
proc pow::ring_bare_edge {tub nwell} {
    lassign [ring_grid [list {*}$tub {*}$nwell] 1] xs ys
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set inside [ring_mark $xs $ys $tub]
    set well [ring_mark $xs $ys $nwell]

    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set cell [expr {$j * $nx + $i}]
            if {$i + 1 < $nx} {
                set next [expr {$cell + 1}]
                if {[lindex $inside $cell] != [lindex $inside $next]
                    && !([lindex $well $cell] && [lindex $well $next])} {
                    return [ring_center [list [lindex $xs $i+1] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]]
                }
            }
            if {$j + 1 < $ny} {
                set next [expr {$cell + $nx}]
                if {[lindex $inside $cell] != [lindex $inside $next]
                    && !([lindex $well $cell] && [lindex $well $next])} {
                    return [ring_center [list [lindex $xs $i] [lindex $ys $j+1] [lindex $xs $i+1] [lindex $ys $j+1]]]
                }
            }
        }
    }
    return ""
}
