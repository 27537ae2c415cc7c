# ROW CELLS

set rows_dir [file normalize [file join [::tcltest::temporaryDirectory] powcells_rows]]
file delete -force $rows_dir
set pow::outdir $rows_dir
pow::mirror -dev pfet_g5v0d10v5 -w 2.2 -l 2.5 -ratio {1 1 1} -dummies 1 -name w_three
pow::mirror -dev nfet_g5v0d10v5 -w 0.85 -l 2.5 -ratio {1 1 1 1} -dummies 1 -name w_four
pow::mirror -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio {1 1 2} -dummies 1 -name w_cpy
pow::pair -dev nfet_g5v0d10v5 -w 4 -l 1 -nf 2 -pattern ABBA -dummies 2 -name w_abba
set pow::outdir ""

proc row_cell {name} {
    pow::read_mag test [file join $::rows_dir $name.mag]
}

proc row_ports {name} {
    lmap port [dict get [row_cell $name] ports] {lindex $port 0}
}

# x extents in um of the pieces that the layers matching pattern form along the row
proc row_pieces {name pattern} {
    set spans {}
    dict for {layer rects} [dict get [row_cell $name] layers] {
        if {[regexp $pattern $layer]} {
            foreach rect $rects {
                lappend spans [list [lindex $rect 0] [lindex $rect 2]]
            }
        }
    }
    set pieces {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2
        if {[llength $pieces] && $x1 <= [lindex $pieces end 1] + 1e-6} {
            lset pieces end 1 [expr {max([lindex $pieces end 1], $x2)}]
        } else {
            lappend pieces [list $x1 $x2]
        }
    }
    lmap piece $pieces {lmap value $piece {format %.3f $value}}
}

proc row_gates {name} {
    lsort -real -unique [lmap rect [dict get [row_cell $name] layers mvpmos] {format %.3f [lindex $rect 0]}]
}

# Devices as Magic extracts them: the gate net, then drain and source sorted.
proc row_devices {name} {
    load [file join $::rows_dir $name] -silent
    select top cell
    extract path $::rows_dir
    extract all
    ext2spice lvs
    ext2spice -p $::rows_dir -o [file join $::rows_dir $name.spice] [file join $::rows_dir $name]
    set channel [open [file join $::rows_dir $name.spice]]
    set text [read $channel]
    close $channel
    set devices {}
    foreach {- drain gate source} [regexp -all -inline -line {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__} $text] {
        lappend devices [list $gate [lsort [list $drain $source]]]
    }
    lsort $devices
}

# DUMMIES

test dummies-mirror "mirror: the dummies beside IN and OUT1 have their gate and outer side on S" -body {
    row_devices w_cpy
} -result {{IN {IN S}} {IN {OUT1 S}} {IN {OUT2 S}} {IN {OUT2 S}} {S {IN S}} {S {OUT1 S}}}

test dummies-pair "pair with two dummies: the inner ones sit on DA and S, the outer ones on S alone" -body {
    row_devices w_abba
} -result {{GA {DA S}} {GA {DA S}} {GB {DB S}} {GB {DB S}} {S {DA S}} {S {DA S}} {S {S S}} {S {S S}}}

test dummies-break "mirror with a break: every strip's dummies have their gate on S" -body {
    row_devices w_three
} -result {{IN {IN S}} {IN {OUT1 S}} {IN {OUT2 S}} {S {IN S}} {S {OUT1 S}} {S {OUT2 S}} {S {S S}}}

test dummies-regions "dummies add S regions outside the end regions" -body {
    pow::add_dummies {GA GB GB GA} {DA S DB S DA} 2 S
} -result {{dummy dummy GA GB GB GA dummy dummy} {S S DA S DB S DA S S}}

# DIFFUSION BREAKS

test break-three-odd "ratio {1 1 1}: ports, finger order and two strips of diffusion" -body {
    list [row_ports w_three] \
        [dict get [row_cell w_three] properties powcells_fingers] \
        [llength [row_pieces w_three {^mvp(diff|diffc|mos)$}]]
} -result {{IN OUT1 OUT2 S B} {dummy IN OUT1 dummy break dummy OUT2 dummy} 2}

# Hand values: the pitch is 0.37 + 2.5 um. The first strip holds regions 0 to
# 4 and the second regions 5 to 8, so the strips are one gate length apart,
# and slot 4 has no gate.
test break-pitch "the break takes one finger slot, and the gates keep the pitch" -body {
    list [row_pieces w_three {^mvp(diff|diffc|mos)$}] [row_gates w_three]
} -result {{{0.000 11.850} {14.350 23.330}} {0.370 3.240 6.110 8.980 14.720 17.590 20.460}}

test break-rails "tap, n-well, buses and the gate row run on over the break" -body {
    list [row_pieces w_three {^mvnsubdiff}] [row_pieces w_three {^nwell$}] \
        [llength [row_pieces w_three {^metal1$}]]
} -result {{{0.000 23.330}} {{-0.330 23.660}} 1}

test break-four-odd "ratio {1 1 1 1}: OUT2 and OUT3 each get a strip" -body {
    list [row_ports w_four] \
        [dict get [row_cell w_four] properties powcells_fingers] \
        [llength [row_pieces w_four {^mvn(diff|diffc|mos)$}]]
} -result {{IN OUT1 OUT2 OUT3 S B} {dummy IN OUT1 dummy break dummy OUT2 dummy break dummy OUT3 dummy} 3}

test break-none "ratio {1 1 2} needs no break" -body {
    list [dict get [row_cell w_cpy] properties powcells_fingers] \
        [llength [row_pieces w_cpy {^mvp(diff|diffc|mos)$}]]
} -result {{dummy IN OUT2 OUT2 OUT1 dummy} 1}

file delete -force $rows_dir
