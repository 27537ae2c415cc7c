# BAD ARGUMENTS

set scratch [file join [::tcltest::temporaryDirectory] powcells_args]

proc bad_call {arguments} {
    file delete -force $::scratch
    set pow::outdir $::scratch
    set failed [catch {{*}$arguments} message]
    set pow::outdir ""
    set files [glob -nocomplain -directory $::scratch *]
    list $failed [regexp {\n} $message] [llength $files] $message
}

set pair_good {pow::pair -dev nfet_g5v0d10v5 -w 4 -l 1 -nf 2 -pattern ABBA -dummies 1 -name t_pair}
set mirror_good {pow::mirror -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio {1 1 2} -dummies 1 -name t_mirror}

proc with {call option value} {
    set index [lsearch -exact $call $option]
    if {$index < 0} {
        return [list {*}$call $option $value]
    }
    lset call [expr {$index + 1}] $value
    return $call
}

proc without {call option} {
    set index [lsearch -exact $call $option]
    return [lreplace $call $index [expr {$index + 1}]]
}

proc chop {call} {
    return [lrange $call 0 end-1]
}

set cases {
    pair_unknown_device   pair   {with -dev nokit}                {unknown device 'nokit'}
    pair_narrow           pair   {with -w 0.41}                   {-w 0.41 is below the minimum width}
    pair_short            pair   {with -l 0.49}                   {-l 0.49 is below the minimum length}
    pair_width_text       pair   {with -w four}                   {-w four is below the minimum width}
    pair_off_grid         pair   {with -w 4.002}                  {must lie on the 0.005 um grid}
    pair_odd_abba         pair   {with -nf 3}                     {-nf 3 does not divide over the 2 letters A}
    pair_no_shared_source pair   {with -pattern ABAB}             {cannot share one source}
    pair_bad_letter       pair   {with -pattern ABCA}             {must use only the letters A and B}
    pair_unequal          pair   {with -pattern ABB}              {must hold A and B equally often}
    pair_zero_fingers     pair   {with -nf 0}                     {-nf must be an integer of at least 1}
    pair_negative_dummies pair   {with -dummies -1}               {-dummies must be an integer of at least 0}
    pair_unknown_option   pair   {with -width 4}                  {unknown option '-width'}
    pair_missing_name     pair   {without -name}                  {missing option -name}
    pair_bad_name         pair   {with -name 9x}                  {-name '9x' is not a valid cell name}
    pair_odd_arguments    pair   {chop}                           {options come in pairs}
    mirror_unknown_device mirror {with -dev nokit}                {unknown device 'nokit'}
    mirror_narrow         mirror {with -w 0.3}                    {-w 0.3 is below the minimum width}
    mirror_short          mirror {with -l 0.3}                    {-l 0.3 is below the minimum length}
    mirror_empty_ratio    mirror {with -ratio {}}                 {needs the input and at least one output}
    mirror_single_ratio   mirror {with -ratio 1}                  {needs the input and at least one output}
    mirror_fraction       mirror {with -ratio {1 1.5}}            {-ratio must be an integer of at least 1, got '1.5'}
    mirror_zero_ratio     mirror {with -ratio {1 0}}              {-ratio must be an integer of at least 1, got '0'}
    mirror_broken_zero    mirror {with -ratio {1 1 1 0}}          {-ratio must be an integer of at least 1, got '0'}
    mirror_broken_text    mirror {with -ratio {1 1 x 1}}          {-ratio must be an integer of at least 1, got 'x'}
    mirror_unknown_option mirror {with -units 2}                  {unknown option '-units'}
    mirror_missing_name   mirror {without -name}                  {missing option -name}
}

foreach {name kind change expected} $cases {
    set call [set ${kind}_good]
    set call [{*}[lrange $change 0 0] $call {*}[lrange $change 1 end]]
    test args-$name "$kind: [lrange $change 1 end] fails with one line and writes no file" \
        -body {
            lassign [bad_call $call] failed multiline files message
            list $failed $multiline $files [string match *[string map {[ \\[ ] \\] * \\*} $expected]* $message]
        } -result {1 0 0 1}
}

# GOOD CALLS

foreach kind {pair mirror} {
    test args-$kind-writes-one "$kind: a good call writes exactly one .mag" -body {
        file delete -force $scratch
        set pow::outdir $scratch
        set written [{*}[set ${kind}_good]]
        set pow::outdir ""
        list [file tail $written] [llength [glob -nocomplain -directory $scratch *]]
    } -result [list t_$kind.mag 1]
}

# FINGER ORDER

test rows-abba "ABBA with one finger per letter shares the inner sources" -body {
    pow::region_nets {DA DB DB DA} S
} -result {DA S DB S DA}

test rows-abab "ABAB with two fingers per letter" -body {
    pow::region_nets {DA DA DB DB DA DA DB DB} S
} -result {S DA S DB S DA S DB S}

test rows-abab-single "ABAB with one finger per letter has no shared source" -body {
    pow::region_nets {DA DB DA DB} S
} -result {}

file delete -force $scratch
