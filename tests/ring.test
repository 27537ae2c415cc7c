# RING ARGUMENTS

set ring_dir [file join [::tcltest::temporaryDirectory] powcells_ring]
file delete -force $ring_dir
set pow::outdir $ring_dir
pow::pair -dev nfet_g5v0d10v5 -w 4 -l 1 -nf 2 -pattern ABBA -dummies 1 -name r_pair
pow::mirror -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio {1 1 2} -dummies 1 -name r_mirror
pow::ring -around r_mirror -name r_ringed
pow::ring -around r_pair -dnw no -name r_shielded
pow::ring -around r_shielded -name r_double
set pow::outdir ""

proc ring_call {arguments} {
    set before [lsort [glob -directory $::ring_dir *]]
    set pow::outdir $::ring_dir
    set failed [catch {pow::ring {*}$arguments} message]
    set pow::outdir ""
    set after [lsort [glob -directory $::ring_dir *]]
    list $failed [regexp {\n} $message] [expr {$after ne $before}] $message
}

set cases {
    missing_cell      {-around nocell}                                {no cell 'nocell'}
    missing_around    {-type ptap}                                    {missing option -around}
    bad_type          {-around r_pair -type ptub}                     {-type must be one of ptap, ntap, got 'ptub'}
    bad_dnw           {-around r_pair -dnw maybe}                     {-dnw must be one of yes, no}
    bad_shield        {-around r_pair -shield vdd}                    {-shield must be one of vss, none}
    ntap_in_dnw       {-around r_pair -type ntap -dnw yes -shield none} {the collar is already an n-tap ring}
    ntap_shield       {-around r_pair -type ntap -dnw no -shield vss} {-shield vss ties the shield to the ring}
    bad_name          {-around r_pair -name 9x}                       {-name '9x' is not a valid cell name}
    own_name          {-around r_pair -name r_pair}                   {must differ from the cell inside it}
    unknown_option    {-around r_pair -collar yes}                    {unknown option '-collar'}
    odd_arguments     {-around r_pair -dnw}                           {options come in pairs}
    own_metal3        {-around r_double -name r_twice}                {has its own metal3}
    two_bodies        {-around r_ringed -shield none -name r_twice}   {body taps of one type}
}

foreach {name arguments expected} $cases {
    test ring-$name "ring: $arguments fails with one line and writes no file" -body {
        lassign [ring_call $arguments] failed multiline changed message
        list $failed $multiline $changed [string match *[string map {[ \\[ ] \\] * \\*} $expected]* $message]
    } -result {1 0 0 1}
}

# PORTS AND TAG

proc mag_ports_of {name} {
    set ports {}
    foreach port [dict get [pow::read_mag test [file join $::ring_dir $name.mag]] ports] {
        lappend ports [lindex $port 0]
    }
    return $ports
}

proc mag_tag_of {name} {
    set channel [open [file join $::ring_dir $name.mag]]
    set text [read $channel]
    close $channel
    if {[regexp -line {^string pow_sensitive (.*)$} $text -> tag]} {
        return $tag
    }
    return none
}

set ring_cases {
    nmos_dnw   r_pair   {-type ptap -dnw yes -shield vss}  {DA DB GA GB S RING COLLAR}  {r_pair_0 {DA DB}}
    pmos_dnw   r_mirror {-type ptap -dnw yes -shield vss}  {IN OUT1 OUT2 S RING COLLAR} {r_mirror_0 {OUT1 OUT2}}
    pmos_ptap  r_mirror {-type ptap -dnw no -shield vss}   {IN OUT1 OUT2 S B RING}      none
    nmos_ntap  r_pair   {-type ntap -dnw no -shield none}  {DA DB GA GB S B RING}       none
    nmos_plain r_pair   {-type ptap -dnw no -shield none}  {DA DB GA GB S RING}         none
    pmos_ntap  r_mirror {-type ntap -dnw no -shield none}  {IN OUT1 OUT2 S RING}        none
}

foreach {name around options ports tag} $ring_cases {
    test ring-ports-$name "ring around $around with $options: ports and sensitive tag" -body {
        set pow::outdir $ring_dir
        pow::ring -around $around {*}$options -name r_$name
        set pow::outdir ""
        list [mag_ports_of r_$name] [mag_tag_of r_$name]
    } -result [list $ports $tag]
}

test ring-metal3-plate "a cell with its own metal2 gets a metal3 plate" -body {
    set channel [open [file join $ring_dir r_double.mag]]
    set text [read $channel]
    close $channel
    list [regexp {<< metal3 >>} $text] [regexp {<< via2 >>} $text] [mag_tag_of r_double]
} -result {1 1 {r_shielded_0 {DA DB}}}

test ring-default-name "the default name adds _ring" -body {
    set pow::outdir $ring_dir
    set written [pow::ring -around r_pair]
    set pow::outdir ""
    file tail $written
} -result r_pair_ring.mag

file delete -force $ring_dir
