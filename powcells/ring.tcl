# A closed tap ring around a written cell C, as a new cell that holds C as
# instance C_0. With -dnw yes the cell and its ring sit in deep n-well inside an
# n-well collar; with -shield vss a metal2 plate (metal3 over a cell with its
# own metal2) tied to the ring covers the output nets of C.
proc pow::ring {args} {
    variable rule
    set command pow::ring
    set o [options $command {around {} type ptap dnw yes shield vss name -} $args]
    dict with o {}
    if {$name eq "-"} {
        set name ${around}_ring
    }
    check_name $command $name
    check_choice $command -type $type {ptap ntap}
    check_choice $command -dnw $dnw {yes no}
    check_choice $command -shield $shield {vss none}
    if {$type eq "ntap" && $dnw eq "yes"} {
        error "$command: -type ntap with -dnw yes is refused, because the collar is already an n-tap ring around the tub (use -type ptap)"
    }
    if {$type eq "ntap" && $shield eq "vss"} {
        error "$command: -shield vss ties the shield to the ring, so it needs -type ptap"
    }
    set path [file join [output_dir] $around.mag]
    if {![file readable $path]} {
        error "$command: no cell '$around' in [output_dir]"
    }
    if {$name eq $around} {
        error "$command: -name $name must differ from the cell inside it"
    }
    set inner [read_mag $command $path]
    set layers [dict keys [dict get $inner layers]]
    set plate metal2
    if {[lsearch -regexp $layers {^(metal2|via1)$}] >= 0} {
        set plate metal3
    }
    if {$shield eq "vss" && [lsearch -regexp $layers {^(metal3|via2|metal4|via3)$}] >= 0} {
        error "$command: cell '$around' has its own metal3, where the shield plate would go"
    }

    # body of the cell
    set bodies {}
    foreach layer $layers {
        switch -- $layer {
            mvpsubdiff - psubdiff { lappend bodies p }
            mvnsubdiff - nsubdiff { lappend bodies n }
        }
    }
    set bodies [lsort -unique $bodies]
    if {[llength $bodies] != 1} {
        error "$command: cell '$around' must hold body taps of one type, found '[join $bodies ,]'"
    }
    set ports [dict get $inner ports]
    set outputs {}
    foreach port $ports {
        if {[regexp {^(OUT\d+|D[AB])$} [lindex $port 0]]} {
            lappend outputs [lindex $port 0]
        }
    }
    if {$shield eq "vss" && ![llength $outputs]} {
        error "$command: cell '$around' has no output port (OUT1 ... or DA, DB) to shield"
    }
    lassign [dict get $inner bbox] x1 y1 x2 y2

    # ring and collar outlines
    set gap $rule(ring_gap)
    if {$type eq "ntap"} {
        set gap [expr {$gap + $rule(nwell_tap_enc)}]
    }
    set ring_out [grow [list $x1 $y1 $x2 $y2] [expr {$gap + $rule(ring_width)}]]
    set collar_in [grow $ring_out $rule(collar_gap)]
    set dnwell [grow $collar_in $rule(dnwell_inside)]
    set collar_out [grow $dnwell $rule(dnwell_outside)]

    new_cell $name
    addpath [file dirname $path]
    box values [snap $x1]um [snap $y1]um [snap $x1]um [snap $y1]um
    getcell $around
    if {[lsearch -exact [cellname list children $name] $around] < 0} {
        error "$command: Magic could not place cell '$around'"
    }
    identify ${around}_0

    # tap ring
    if {$type eq "ptap"} {
        set layers {mvpsubdiff mvpsubdiffcont}
    } else {
        set layers {mvnsubdiff mvnsubdiffcont}
        set well [grow $ring_out $rule(nwell_tap_enc)]
        if {$bodies eq "n"} {
            # one n-well from the ring to the cell, so that the ring ties the body
            rect nwell {*}$well
        } else {
            loop nwell $well [expr {$rule(ring_width) + 2 * $rule(nwell_tap_enc)}]
        }
    }
    set ring_metal [tap_loop {*}$layers $ring_out]

    # deep n-well and collar
    if {$dnw eq "yes"} {
        rect dnwell {*}$dnwell
        loop nwell $collar_out [expr {[lindex $collar_in 0] - [lindex $collar_out 0]}]
        set collar_tap [grow $collar_in [expr {$rule(nwell_tap_enc) + $rule(ring_width)}]]
        set collar_metal [tap_loop mvnsubdiff mvnsubdiffcont $collar_tap]
    }

    # shield plate over the output nets, tied to the ring's metal1 by via1 on both sides
    if {$shield eq "vss"} {
        set bottom Inf
        foreach port $ports {
            if {[lsearch -exact $outputs [lindex $port 0]] >= 0} {
                set bottom [expr {min($bottom, [lindex $port 3])}]
            }
        }
        set top -Inf
        dict for {layer rects} [dict get $inner layers] {
            if {[regexp {^mv[np](diff|diffc|mos)$} $layer]} {
                foreach rect $rects {
                    set top [expr {max($top, [lindex $rect 3])}]
                }
            }
        }
        set py1 [expr {$bottom - $rule(shield_margin)}]
        set py2 [expr {$top + $rule(shield_margin)}]
        lassign $ring_metal mx1 my1 mx2 my2 mw
        rect $plate $mx1 $py1 $mx2 $py2
        foreach x [list $mx1 [expr {$mx2 - $mw}]] {
            set center [expr {$x + $mw / 2.0}]
            if {$plate eq "metal2"} {
                via_strip via1 $center $py1 $py2
                continue
            }
            # metal3 plate over a cell with its own metal2: via1 and via2 share
            # the metal2 plane, so they sit one above the other on the side
            set middle [expr {($py1 + $py2) / 2.0}]
            rect metal2 $x $py1 [expr {$x + $mw}] $py2
            via_strip via1 $center $py1 [expr {$middle - $rule(via_gap)}]
            via_strip via2 $center [expr {$middle + $rule(via_gap)}] $py2
        }
    }

    # ports: those of the cell, with B joined to the ring or the collar
    set joined ""
    if {$type eq "ptap" && $bodies eq "p" || $type eq "ntap" && $bodies eq "n"} {
        set joined RING
    } elseif {$dnw eq "yes" && $bodies eq "n"} {
        set joined COLLAR
    }
    set order {}
    set labels {}
    foreach port $ports {
        lassign $port net - px1 py1 px2 py2 layer
        if {$net eq "B" && $joined ne ""} {
            continue
        }
        rect $layer $px1 $py1 $px2 $py2
        lappend labels [list $net $px1 $py1 $px2 $py2]
        lappend order $net
    }
    lassign $ring_metal mx1 my1 mx2 my2 mw
    lappend labels [list RING $mx1 $my1 [expr {$mx1 + $mw}] [expr {$my1 + $mw}]]
    lappend order RING
    if {$dnw eq "yes"} {
        lassign $collar_metal cx1 cy1 cx2 cy2 cw
        lappend labels [list COLLAR $cx1 $cy1 [expr {$cx1 + $cw}] [expr {$cy1 + $cw}]]
        lappend order COLLAR
    }
    if {$shield eq "vss" && $dnw eq "yes"} {
        property pow_sensitive [list ${around}_0 $outputs]
    }
    return [save_cell $name $labels $order]
}

# Grow a box {x1 y1 x2 y2} by d on every side (shrink for d < 0).
proc pow::grow {box d} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

# A vertical via strip of the via's drawn width, centred on x.
proc pow::via_strip {layer center y1 y2} {
    variable rule
    set half [expr {$rule($layer) / 2.0}]
    rect $layer [expr {$center - $half}] $y1 [expr {$center + $half}] $y2
}

# A closed band of the given width just inside the outline.
proc pow::loop {layer outline width} {
    lassign $outline x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# A tap ring of ring_width just inside the outline, contacted all the way
# round, with li, mcon and metal1 loops over the contact. Returns the metal1
# loop as {x1 y1 x2 y2 width}.
proc pow::tap_loop {tap contact outline} {
    variable rule
    loop $tap $outline $rule(ring_width)
    set inset $rule(tap_contact_enc)
    set cut [grow $outline [expr {-$inset}]]
    loop $contact $cut $rule(contact)
    loop locali [grow $cut $rule(li_contact_enc)] [expr {$rule(contact) + 2 * $rule(li_contact_enc)}]
    loop mcon $cut $rule(contact)
    set side [expr {($rule(ring_metal) - $rule(contact)) / 2.0}]
    set metal [grow $cut $side]
    loop metal1 $metal $rule(ring_metal)
    return [list {*}$metal $rule(ring_metal)]
}
