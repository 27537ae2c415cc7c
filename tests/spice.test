# NGSPICE OUTPUT

source [file join [pwd] sizing spice.tcl]

test spice-figures-read "figures are read by name" -body {
    spice::figures "x\ngm_n = 1.5e-04\nvddl = 2.336\n" {vddl gm_n}
} -result {vddl 2.336 gm_n 0.00015}

test spice-figures-missing "a missing figure fails" -body {
    spice::figures "vddl = 2.336\n" {vddl gm_n}
} -returnCodes error -match glob -result {*gm_n is missing*}

test spice-figures-garbled "a garbled value fails" -body {
    spice::figures "vddl = 2.3.36\n" {vddl}
} -returnCodes error -match glob -result {*not a number*}

test spice-figures-nan "nan fails" -body {
    spice::figures "vddl = nan\n" {vddl}
} -returnCodes error -match glob -result {*not a number*}

test spice-figures-twice "a figure printed twice fails" -body {
    spice::figures "vddl = 2.3\nvddl = 2.4\n" {vddl}
} -returnCodes error -match glob -result {*more than once*}

test spice-figures-empty "an empty log fails" -body {
    spice::figures "" {vddl}
} -returnCodes error -match glob -result {*missing*}

test spice-run-error "a deck that ngspice rejects fails" -body {
    set folder [file join [::tcltest::temporaryDirectory] spice_run_error]
    file delete -force $folder
    spice::run $folder "broken deck\n.include models.lib\nX1 a b nosuchmodel\n.control\nop\n.endc\n.end\n" tt
} -returnCodes error -match glob -result {spice::run: *}

test spice-run-failed-measure "a failed measure fails the run" -body {
    set folder [file join [::tcltest::temporaryDirectory] spice_run_measure]
    file delete -force $folder
    spice::run $folder "failed measure\nV1 a 0 1\nR1 a 0 1k\n.control\ndc V1 0 1 0.1\nmeas dc x when v(a)=5\necho x = \$&x\n.endc\n.end\n" tt
} -returnCodes error -match glob -result {spice::run: *}

test spice-error-word-in-figure "a figure whose name holds 'error' is no error" -body {
    spice::first_error "error_used_pct = 2.6\n" ""
} -result {}

test spice-error-line "an ngspice error line is found" -body {
    spice::first_error "x = 1\nError: no such vector foo\n" ""
} -result {Error: no such vector foo}
