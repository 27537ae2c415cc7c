# RING CHECK FIXTURES

set ring_dir [file normalize [file join [::tcltest::temporaryDirectory] ring_check]]
file delete -force $ring_dir
file mkdir $ring_dir

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc paint_band {layer x1 y1 x2 y2 width} {
    paint_box $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paint_box $layer $x1 [expr {$y2 - $width}] $x2 $y2
    paint_box $layer $x1 $y1 [expr {$x1 + $width}] $y2
    paint_box $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc grown {box distance} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $distance}] [expr {$y1 - $distance}] [expr {$x2 + $distance}] [expr {$y2 + $distance}]
}

# Tap, contact, li, mcon and metal1 bands of one tap ring whose outer edge is box.
proc paint_tap_ring {tap contact box} {
    paint_band $tap {*}$box 0.41
    set cut [grown $box -0.12]
    paint_band $contact {*}$cut 0.17
    paint_band locali {*}[grown $cut 0.08] 0.33
    paint_band viali {*}$cut 0.17
    paint_band metal1 {*}[grown $cut 0.115] 0.40
}

# Bounding box of a written cell in um.
proc cell_box {path} {
    pow::mag_forget
    lmap value [pow::mag_bbox [pow::mag_flatten $path]] {expr {$value * 0.005}}
}

# A cell holding inner at each offset, each with its own ring stack drawn in
# the test. Parts lists what to draw: ring, dnwell, collar, shield.
proc synthetic_ring {name inner offsets tags {parts {ring dnwell collar shield}}} {
    set box [cell_box [file join $::ring_dir $inner.mag]]
    pow::new_cell $name
    addpath $::ring_dir
    set index 0
    foreach {dx dy} $offsets {
        lassign $box x1 y1 x2 y2
        set placed [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        box values [um [lindex $placed 0]] [um [lindex $placed 1]] [um [lindex $placed 0]] [um [lindex $placed 1]]
        getcell $inner
        identify ${inner}_$index
        incr index

        set ring [grown $placed 1.51]
        set metal [grown $ring -0.005]
        if {"ring" in $parts} {
            paint_tap_ring mvpsubdiff mvpsubdiffcont $ring
        }
        set collar_in [grown $ring 1.0]
        set tub [grown $collar_in 1.1]
        set collar_out [grown $tub 0.45]
        if {"dnwell" in $parts} {
            paint_box dnwell {*}$tub
        }
        if {"collar" in $parts} {
            paint_band nwell {*}$collar_out 1.55
            paint_tap_ring mvnsubdiff mvnsubdiffcont [grown $collar_in 0.74]
        }
        if {"shield" in $parts} {
            lassign $metal mx1 - mx2 -
            paint_box metal2 $mx1 [expr {[lindex $placed 1] - 0.2}] $mx2 [expr {[lindex $placed 3] + 0.2}]
            paint_box via1 [expr {$mx1 + 0.07}] [lindex $placed 1] [expr {$mx1 + 0.33}] [lindex $placed 3]
            paint_box via1 [expr {$mx2 - 0.33}] [lindex $placed 1] [expr {$mx2 - 0.07}] [lindex $placed 3]
        }
    }
    if {$tags ne ""} {
        property pow_sensitive $tags
    }
    return [saved $name]
}

# Saving under a path renames the cell in memory to that path, so the cell is
# dropped after saving to keep later loads reading the file.
proc saved {name} {
    set path [file join $::ring_dir $name]
    select top cell
    save $path
    load pow_scratch -silent
    cellname delete $path
    return $path.mag
}

# Copy of a written cell with the given layers erased over box (um).
proc erased_copy {source name layers box} {
    load [file rootname $source] -silent
    addpath [file dirname $source]
    box values {*}[lmap value $box {um $value}]
    erase $layers
    return [saved $name]
}

# Outline of the top-level p-tap ring of a written cell in um.
proc ring_outline {path} {
    pow::mag_forget
    set paint [dict get [pow::mag_cell $path] paint]
    lmap value [pow::ring_extent [dict get $paint mvpsubdiff]] {expr {$value * 0.005}}
}

proc check {path} {
    pow::mag_forget
    pow::ring_check $path
}

# Whether the point in the first line lies inside box (um).
proc near {lines box} {
    if {![regexp {near \((-?[\d.]+), (-?[\d.]+)\) um} [lindex $lines 0] -> x y]} {
        return "no point in '[lindex $lines 0]'"
    }
    lassign $box x1 y1 x2 y2
    expr {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2}
}

proc run_entry {args} {
    set ::env(POWCELLS_RING) $args
    set status [catch {exec magic -dnull -noconsole -rcfile .magicrc powcells/ring_check_run.tcl < /dev/null 2>@1} output]
    set code 0
    if {$status} {
        set code [lindex $::errorCode 2]
    }
    unset ::env(POWCELLS_RING)
    regsub {\nchild process exited abnormally$} $output "" output
    list $code [lindex [split [string trim $output] \n] end]
}

set saved_outdir $pow::outdir
set pow::outdir $ring_dir
pow::mirror -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio {1 1 2} -dummies 1 -name rc_cpy
set pow::outdir $saved_outdir

set clean [synthetic_ring rc_ring rc_cpy {0 0} {rc_cpy_0 {OUT1 OUT2}}]
lassign [ring_outline $clean] rx1 ry1 rx2 ry2
set middle_x [expr {($rx1 + $rx2) / 2.0}]
set middle_y [expr {($ry1 + $ry2) / 2.0}]
set ring_layers mvpsubdiff,mvpsubdiffcont,locali,viali,metal1

# CLEAN CELLS

test ring-synthetic "a synthetic ring around a mirror passes" -body {
    check $clean
} -result [list "rc_ring/rc_cpy_0: ring closed, dnw and collar closed, OUT1 OUT2 shielded" "ring check: 1 cells, 0 failed"]

foreach cell {cpy sqA mnC sqA_2x2} nets {{OUT1 OUT2} {DA DB} {OUT1 OUT2} {DA DB}} {
    test ring-clean-$cell "${cell}_ring from pow::ring passes" -body {
        check build/mag/${cell}_ring.mag
    } -result [list "${cell}_ring/${cell}_0: ring closed, dnw and collar closed, $nets shielded" "ring check: 1 cells, 0 failed"]
}

# CUT RING

set library_ring build/mag/cpy_ring.mag
# A missing library cell leaves an empty outline, and every cut test fails.
if {[catch {ring_outline $library_ring} outline]} {
    set outline {0 0 0 0}
}
lassign $outline lx1 ly1 lx2 ly2
set library_x [expr {($lx1 + $lx2) / 2.0}]
set library_y [expr {($ly1 + $ly2) / 2.0}]
set cuts [list \
    left   [list [expr {$lx1 - 0.3}] [expr {$library_y - 0.25}] [expr {$lx1 + 0.8}] [expr {$library_y + 0.25}]] \
    right  [list [expr {$lx2 - 0.8}] [expr {$library_y - 0.25}] [expr {$lx2 + 0.3}] [expr {$library_y + 0.25}]] \
    top    [list [expr {$library_x - 0.25}] [expr {$ly2 - 0.8}] [expr {$library_x + 0.25}] [expr {$ly2 + 0.3}]] \
    bottom [list [expr {$library_x - 0.25}] [expr {$ly1 - 0.3}] [expr {$library_x + 0.25}] [expr {$ly1 + 0.8}]]]

foreach {side cut} $cuts {
    test ring-cut-$side "cpy_ring with a slice of its ring cut away on the $side side fails there" -body {
        set lines [check [erased_copy $library_ring cut_$side $ring_layers $cut]]
        list [regexp {^cut_[a-z]+/cpy_0: FAIL ring gap on tap, licon, li, mcon, metal1 near } [lindex $lines 0]] \
            [near $lines $cut] [lindex $lines end]
    } -result {1 1 {ring check: 1 cells, 1 failed}}
}

# One grid step through a single layer. Magic takes the contacts that a layer
# carries out with it, so li also opens licon and mcon, and metal1 opens mcon.
set slit [list [expr {$rx1 - 0.3}] $middle_y [expr {$rx1 + 0.8}] [expr {$middle_y + 0.005}]]
foreach {layer opened} {
    mvpsubdiff      {tap, licon}
    mvpsubdiffcont  {licon}
    locali          {licon, li, mcon}
    viali           {mcon}
    metal1          {mcon, metal1}
} {
    test ring-slit-$layer "a one-step slit through $layer opens $opened" -body {
        set lines [check [erased_copy $clean rc_slit_$layer $layer $slit]]
        list [regexp "FAIL ring gap on $opened near" [lindex $lines 0]] [near $lines $slit]
    } -result {1 1}
}

# SHIELD

# Bottom of OUT2, the lowest output bus of the mirror, in um.
regexp {rlabel metal1 \S+ (-?\d+) \S+ \S+ \d+ OUT2} [read [set channel [open [file join $ring_dir rc_cpy.mag]]]] -> out2_bottom
close $channel
set out2_bottom [expr {$out2_bottom * 0.005}]

test ring-shield-edge "a shield that ends exactly at the net passes" -body {
    set path [erased_copy $clean rc_shield_edge metal2 [list [expr {$rx1 - 1}] [expr {$ry1 - 1}] [expr {$rx2 + 1}] $out2_bottom]]
    lindex [check $path] end
} -result {ring check: 1 cells, 0 failed}

test ring-shield-short "a shield one grid step short of the net fails" -body {
    set top [expr {$out2_bottom + 0.005}]
    set lines [check [erased_copy $clean rc_shield_short metal2 [list [expr {$rx1 - 1}] [expr {$ry1 - 1}] [expr {$rx2 + 1}] $top]]]
    list [regexp {^rc_shield_short/rc_cpy_0: FAIL OUT2 not shielded near } [lindex $lines 0]] \
        [near $lines [list $rx1 $out2_bottom $rx2 $top]] [lindex $lines end]
} -result {1 1 {ring check: 1 cells, 1 failed}}

# Erasing metal2 over the via1 columns leaves their metal1, so the ring stays whole.
test ring-shield-untied "a shield cut off from its via1 fails" -body {
    set path [erased_copy $clean rc_shield_untied metal2 [list [expr {$rx1 - 1}] [expr {$ry1 - 1}] [expr {$rx1 + 0.5}] [expr {$ry2 + 1}]]]
    set path [erased_copy $path rc_shield_untied metal2 [list [expr {$rx2 - 0.5}] [expr {$ry1 - 1}] [expr {$rx2 + 1}] [expr {$ry2 + 1}]]]
    lindex [check $path] 0
} -result {rc_shield_untied/rc_cpy_0: FAIL OUT1 OUT2 not shielded, no metal2, metal3 or metal4 tied to the ring over the instance}

# The ringed array has a metal3 plate. Its DA vertical on metal2 crosses the
# space between the two rows of sqA, where no li or metal1 of DA lies under it.
proc array_gap_over_da {} {
    pow::mag_forget
    set array [pow::mag_cell build/mag/sqA_2x2.mag]
    foreach label [dict get $array labels] {
        if {[dict get $label text] eq "DA"} {
            lassign [dict get $label rect] x1 - x2 -
        }
    }
    set tops {}
    set bottoms {}
    foreach use [dict get $array uses] {
        lassign [pow::mag_transform [dict get $use transform] [list [dict get $use box]]] placed
        lappend tops [lindex $placed 3]
        lappend bottoms [lindex $placed 1]
    }
    set low_top [tcl::mathfunc::min {*}$tops]
    set high_bottom [tcl::mathfunc::max {*}$bottoms]
    lmap value [list [expr {$x1 - 10}] [expr {$low_top + 10}] [expr {$x2 + 10}] [expr {$high_bottom - 10}]] {expr {$value * 0.005}}
}

test ring-metal3-hole "a hole in the metal3 plate over the array's own metal2 of DA fails there" -body {
    set hole [array_gap_over_da]
    set lines [check [erased_copy build/mag/sqA_2x2_ring.mag rc_metal3_hole metal3 $hole]]
    list [regexp {^rc_metal3_hole/sqA_2x2_0: FAIL DA not shielded near } [lindex $lines 0]] [near $lines $hole]
} -result {1 1}

# DEEP N-WELL AND COLLAR

test ring-collar-slit "a one-step slit through the collar n-well fails there" -body {
    set slit [list $middle_x [expr {$ry1 - 4}] [expr {$middle_x + 0.005}] [expr {$ry1 - 0.5}]]
    set lines [check [erased_copy $clean rc_collar_slit nwell $slit]]
    list [regexp {^rc_collar_slit/rc_cpy_0: FAIL collar gap near } [lindex $lines 0]] [near $lines $slit]
} -result {1 1}

test ring-no-dnwell "a ring without deep n-well fails" -body {
    lindex [check [synthetic_ring rc_no_dnwell rc_cpy {0 0} {rc_cpy_0 {OUT1 OUT2}} {ring collar shield}]] 0
} -match glob -result {rc_no_dnwell/rc_cpy_0: FAIL instance outside deep n-well near (*) um}

# TAGS

test ring-no-ring "a tagged instance with no ring fails" -body {
    check [synthetic_ring rc_bare rc_cpy {0 0} {rc_cpy_0 {OUT1}} {}]
} -result {{rc_bare/rc_cpy_0: FAIL no p-tap ring around the instance} {ring check: 1 cells, 1 failed}}

test ring-no-tag "a cell with no sensitive instance fails" -body {
    check [file join $ring_dir rc_cpy.mag]
} -result {{rc_cpy: FAIL no sensitive instance (no pow_sensitive property in the cell or below it)} {ring check: 1 cells, 1 failed}}

test ring-unknown-instance "a tag naming a missing instance fails" -body {
    lindex [check [synthetic_ring rc_tag_instance rc_cpy {0 0} {rc_cpy_7 {OUT1}}]] 0
} -result {rc_tag_instance/rc_cpy_7: FAIL no instance rc_cpy_7 in rc_tag_instance}

test ring-unknown-net "a tag naming a missing net fails" -body {
    lindex [check [synthetic_ring rc_tag_net rc_cpy {0 0} {rc_cpy_0 {OUT1 OUT9}}]] 0
} -result {rc_tag_net/rc_cpy_0: FAIL no port OUT9 in cell rc_cpy}

# TWO INSTANCES

# The first instance loses a slice of its ring. Offsets leave 20 um between
# the two tubs.
set pair_cut [list [expr {$rx1 - 0.3}] [expr {$middle_y - 0.25}] [expr {$rx1 + 0.8}] [expr {$middle_y + 0.25}]]

foreach {order tags} {
    failing_first  {rc_cpy_0 {OUT1 OUT2} rc_cpy_1 {OUT1 OUT2}}
    failing_second {rc_cpy_1 {OUT1 OUT2} rc_cpy_0 {OUT1 OUT2}}
} {
    set path [synthetic_ring rc_pair_$order rc_cpy {0 0 40 0} $tags]
    set path [erased_copy $path rc_pair_${order}_cut $ring_layers $pair_cut]
    test ring-two-$order "two instances, the failing one listed [string map {_ { }} $order]" -body {
        set lines [check $path]
        list [lmap line [lrange $lines 0 end-1] {regexp {FAIL} $line}] [lindex $lines end] [run_entry $path]
    } -result [list [expr {$order eq "failing_first" ? {1 0} : {0 1}}] "ring check: 2 cells, 1 failed" {1 {ring check: 2 cells, 1 failed}}]
}

test ring-entry-pass "the entry script exits 0 on a clean cell" -body {
    run_entry $clean
} -result {0 {ring check: 1 cells, 0 failed}}

# METAL4 SHIELD

# The cases in tests/cases are written as .mag text. ring_m4 rings
# ring_m4_core, whose OUT and CPY run on li, metal1, metal2 and metal3, and
# covers them with a metal4 plate tied to the ring's metal1 by via3, via2 and
# via1 on both sides. ring_m4_bare has a hole in the plate over CPY's metal3
# at (6..8, 4.5..6.5) um.
set cases [file normalize tests/cases]

# Copy of a case in the scratch folder, beside a copy of the core, with map
# applied to its text and the rects of the dropped layers left out.
proc case_copy {source name {map {}} {drop {}}} {
    set channel [open [file join $::cases $source.mag]]
    set text [string map $map [read $channel]]
    close $channel
    set kept {}
    set skip 0
    foreach line [split [string trimright $text] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set skip [expr {$section in $drop}]
        } elseif {[regexp {^use } $line]} {
            set skip 0
        }
        if {!$skip} {
            lappend kept $line
        }
    }
    file copy -force [file join $::cases ring_m4_core.mag] $::ring_dir
    return [write_cell $name [join $kept \n]\n]
}

# A cell in the scratch folder with the given paint text and use records,
# each as cell, ID and the lines of the record. Cells come from tests/cases.
proc holder {name uses {paint ""}} {
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n$paint"
    foreach {cell id lines} $uses {
        append text "use $cell  $id $::cases\ntimestamp 0\n[join $lines \n]\n"
    }
    return [write_cell $name "$text<< end >>\n"]
}

proc write_cell {name text} {
    set path [file join $::ring_dir $name.mag]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test ring-metal4 "a metal4 plate tied by via3, via2 and via1 passes" -body {
    check tests/cases/ring_m4.mag
} -result {{ring_m4/core: ring closed, dnw and collar closed, OUT CPY shielded} {ring check: 1 cells, 0 failed}}

test ring-metal4-hole "CPY's metal3 under a hole in the metal4 plate fails there" -body {
    set lines [check tests/cases/ring_m4_bare.mag]
    list [regexp {^ring_m4_bare/core: FAIL CPY not shielded near } [lindex $lines 0]] \
        [near $lines {6 4.5 8 6.5}] [lindex $lines end]
} -result {1 1 {ring check: 1 cells, 1 failed}}

# The plate's bottom edge lies on the bottom of the pin stubs of OUT and CPY.
test ring-metal4-short "a metal4 plate one grid step short of the stubs fails" -body {
    check [case_copy ring_m4 rc_m4_short {"rect -600 0 3000 1500" "rect -600 5 3000 1500"}]
} -result {{rc_m4_short/core: FAIL OUT not shielded near (10.5, 0.013) um, CPY not shielded near (4.5, 0.013) um} {ring check: 1 cells, 1 failed}}

# The strap joins the ring's metal2 on the left and crosses the core above
# OUT's metal1, so the plate is still the metal4 over it.
test ring-metal4-strap "a metal2 strap of the ring under the metal4 plate passes" -body {
    lindex [check [case_copy ring_m4 rc_m4_strap {"<< via2 >>" "rect -500 1650 1800 1750\n<< via2 >>"}]] end
} -result {ring check: 1 cells, 0 failed}

foreach via {via1 via2 via3} {
    test ring-metal4-no-$via "a metal4 plate whose stack lacks $via fails" -body {
        check [case_copy ring_m4 rc_m4_no_$via {} $via]
    } -result [list "rc_m4_no_$via/core: FAIL OUT CPY not shielded, no metal2, metal3 or metal4 tied to the ring over the instance" \
        "ring check: 1 cells, 1 failed"]
}

# The plate moved down to metal3 lies on the core's own metal3 of both nets.
test ring-metal3-own "a metal3 plate over a cell with metal3 of its output nets fails" -body {
    lindex [check [case_copy ring_m4 rc_m3_own {"<< metal4 >>" "<< metal3 >>"} via3]] 0
} -match regexp -result {^rc_m3_own/core: FAIL OUT on metal3, at or above the metal3 plate, near \([-\d.]+, [-\d.]+\) um, CPY on metal3, at or above the metal3 plate, near \([-\d.]+, [-\d.]+\) um$}

# HIERARCHY

# ring_nest holds ring_nest_mid as mid, which holds ring_m4 as blk, turned
# and flipped. In ring_nest_bare the hole of ring_m4_bare lands at
# (35..36, -1.5..0.5) um.
test ring-nested "a tagged cell two levels down passes" -body {
    check tests/cases/ring_nest.mag
} -result {{ring_nest/mid/blk/core: ring closed, dnw and collar closed, OUT CPY shielded} {ring check: 1 cells, 0 failed}}

test ring-nested-hole "a tagged cell two levels down fails at its place in the top" -body {
    set lines [check tests/cases/ring_nest_bare.mag]
    list [regexp {^ring_nest_bare/mid/blk/core: FAIL CPY not shielded near } [lindex $lines 0]] \
        [near $lines {35 -1.5 36 0.5}] [lindex $lines end]
} -result {1 1 {ring check: 1 cells, 1 failed}}

foreach {order expected} {
    good_first {
        {ring_pair_good_first/good/core: ring closed, dnw and collar closed, OUT CPY shielded}
        {ring_pair_good_first/bad/core: FAIL CPY not shielded near (37, 5.5) um}
    }
    bad_first {
        {ring_pair_bad_first/bad/core: FAIL CPY not shielded near (7, 5.5) um}
        {ring_pair_bad_first/good/core: ring closed, dnw and collar closed, OUT CPY shielded}
    }
} {
    test ring-hierarchy-$order "two tagged cells below the top, [string map {_ { }} $order]" -body {
        set path tests/cases/ring_pair_$order.mag
        list {*}[check $path] [run_entry $path]
    } -result [list {*}$expected "ring check: 2 cells, 1 failed" {1 {ring check: 2 cells, 1 failed}}]
}

# An n-tap contact beside the ring of element x 1, y 0 shorts that ring only.
test ring-hierarchy-array "each element of an array is checked under Magic's name" -body {
    set grid [holder rc_grid {ring_m4 blk {
        "array 0 1 6000 0 1 6000" "transform 1 0 0 0 1 0" "box -1100 -1100 3500 3100"
    }} "<< mvnsubdiffcont >>\nrect 5350 1000 5400 1100\n"]
    lmap line [check $grid] {regsub {, dnw and collar closed, OUT CPY shielded} $line ""}
} -result {{rc_grid/blk[0,0]/core: ring closed} {rc_grid/blk[1,0]/core: ring closed} {rc_grid/blk[0,1]/core: FAIL ring shorted to an n-tap near (26.875, 5.25) um} {rc_grid/blk[1,1]/core: ring closed} {ring check: 4 cells, 1 failed}}

test ring-hierarchy-instance "a tag below the top naming a missing instance fails" -body {
    case_copy ring_m4 rc_m4_tag_instance {"core {OUT CPY}" "core7 {OUT}"}
    lindex [check [holder rc_instance_holder {rc_m4_tag_instance blk {"transform 1 0 0 0 1 0" "box 0 0 1 1"}}]] 0
} -result {rc_instance_holder/blk/core7: FAIL no instance core7 in rc_m4_tag_instance}

test ring-hierarchy-port "a tag below the top naming a missing port fails" -body {
    case_copy ring_m4 rc_m4_tag_port {"core {OUT CPY}" "core {OUT OUT9}"}
    lindex [check [holder rc_port_holder {rc_m4_tag_port blk {"transform 1 0 0 0 1 0" "box 0 0 1 1"}}]] 0
} -result {rc_port_holder/blk/core: FAIL no port OUT9 in cell ring_m4_core}

test ring-hierarchy-missing "a missing cell anywhere below the top fails" -body {
    set middle [holder rc_lost_middle {rc_none lost {"transform 1 0 0 0 1 0" "box 0 0 1 1"}}]
    check [holder rc_lost {ring_m4 blk {"transform 1 0 0 0 1 0" "box 0 0 1 1"} rc_lost_middle mid {"transform 1 0 0 0 1 0" "box 0 0 1 1"}}]
} -result {{rc_lost: FAIL cannot find cell rc_none (use lost in rc_lost_middle)} {ring check: 1 cells, 1 failed}}

test ring-hierarchy-garbled "a garbled cell below the top fails with its place" -body {
    check [holder rc_garbled_holder {ring_m4 blk {"transform 1 0 0 0 1 0" "box 0 0 1 1"} ring_garbled bad {"transform 1 0 0 0 1 0" "box 0 0 1 1"}}]
} -match glob -result {{rc_garbled_holder: FAIL */tests/cases/ring_garbled.mag:9: cannot parse 'rect 0 0 120'} {ring check: 1 cells, 1 failed}}

# READER

# rc_cpy spans 1850 by 2182 steps of 0.005 um.
test ring-reader-array "a 2 by 3 array in a file without magscale reads in 0.005 um" -body {
    pow::new_cell rc_array
    addpath $ring_dir
    box values 0 0 0 0
    getcell rc_cpy
    select cell rc_cpy_0
    array 0 1 0 2
    set path [saved rc_array]
    set channel [open $path]
    set scaled [regexp -line {^magscale} [read $channel]]
    close $channel
    pow::mag_forget
    list $scaled [pow::mag_bbox [pow::mag_flatten $path]]
} -result [list 0 [list 0 0 [expr {2 * 1850}] [expr {3 * 2182}]]]

# UNREADABLE FILES

test ring-missing-file "a missing file fails" -body {
    check [file join $ring_dir rc_none.mag]
} -match glob -result {{rc_none: FAIL cannot read */rc_none.mag} {ring check: 1 cells, 1 failed}}

test ring-garbled-file "a garbled line fails with its place" -body {
    check tests/cases/ring_garbled.mag
} -result {{ring_garbled: FAIL tests/cases/ring_garbled.mag:9: cannot parse 'rect 0 0 120'} {ring check: 1 cells, 1 failed}}

test ring-cut-short "a file cut short fails" -body {
    set channel [open $clean]
    set text [read $channel]
    close $channel
    set path [file join $ring_dir rc_short.mag]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]\n
    close $channel
    check $path
} -match glob -result {{rc_short: FAIL *} {ring check: 1 cells, 1 failed}}

test ring-entry-garbled "the entry script exits 1 on a garbled file" -body {
    run_entry tests/cases/ring_garbled.mag
} -result {1 {ring check: 1 cells, 1 failed}}

pow::mag_forget
