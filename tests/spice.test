# NGSPICE OUTPUT

source [file join [pwd] lib spice.tcl]

set spice_scratch [file join [::tcltest::temporaryDirectory] powcells_spice]
file delete -force $spice_scratch
file mkdir $spice_scratch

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

# RUNS
test spice-run-error "a deck that ngspice rejects fails" -body {
    set folder [file join $spice_scratch run_error]
    spice::run $folder "broken deck\n.include models.lib\nX1 a b nosuchmodel\n.control\nop\n.endc\n.end\n" tt
} -returnCodes error -match glob -result {spice: ngspice *run_error*}

test spice-run-failed-measure "a failed measure fails the run" -body {
    set folder [file join $spice_scratch run_measure]
    spice::run $folder "failed measure\nV1 a 0 1\nR1 a 0 1k\n.control\ndc V1 0 1 0.1\nmeas dc x when v(a)=5\necho x = \$&x\n.endc\n.end\n" tt
} -returnCodes error -match glob -result {spice: ngspice reported a problem in *}

test spice-run-files "a run keeps the files already in its folder and returns the log" -body {
    set folder [file join $spice_scratch run_files]
    file mkdir $folder
    spice::write [file join $folder divider.inc] "R2 a 0 3k\n"
    set log [spice::run $folder "divider\nV1 in 0 4\nR1 in a 1k\n.include divider.inc\n.control\nop\nlet va = v(a)\necho va = \$&va\n.endc\n.end\n" tt]
    dict get [spice::figures $log va] va
} -result 3.0

test spice-error-word-in-figure "a figure whose name holds 'error' is no error" -body {
    spice::first_error "error_used_pct = 2.6\n" ""
} -result {}

test spice-error-line "an ngspice error line is found" -body {
    spice::first_error "x = 1\nError: no such vector foo\n" ""
} -result {Error: no such vector foo}

test spice-jobs-failed "a deck that ngspice rejects fails the runs" -body {
    spice::run_jobs [list [spice::job [file join $spice_scratch broken] \
        "broken deck\nX1 a b nosuchmodel\n.control\nop\n.endc\n.end\n" ""]] 1
} -returnCodes error -match glob -result {spice: ngspice *broken*}

# A job that exits non-zero fails the runs unless its accept command passes it.
test spice-jobs-accepted "a failed job that its accept command passes is returned" -body {
    set folder [file join $spice_scratch accepted]
    file mkdir $folder
    llength [spice::run_jobs [list [dict create folder $folder kind check log [file join $folder log] \
        command {sh -c {exit 1}} accept {string is true 1}]] 1]
} -result 1

test spice-jobs-refused "a failed job that its accept command refuses fails the runs" -body {
    set folder [file join $spice_scratch refused]
    file mkdir $folder
    spice::run_jobs [list [dict create folder $folder kind check log [file join $folder log] \
        command {sh -c {exit 1}} accept {string is true 0}]] 1
} -returnCodes error -match glob -result {spice: check failed in *refused*}

test spice-jobs-vanished "a job whose folder is gone when it ends fails the runs and leaves no wait" -body {
    set folder [file join $spice_scratch vanished]
    file mkdir $folder
    spice::run_jobs [list [dict create folder $folder kind check log [file join $folder log] \
        command [list sh -c {rm -rf "$1"} sh $folder]]] 1
} -returnCodes error -match glob -result {spice: check in *vanished*}

test spice-jobs-named "a failed job with a name is given by its name, and its log is written" -body {
    set folder [file join $spice_scratch named]
    file mkdir $folder
    set log [file join $spice_scratch named.out]
    list [catch {spice::run_jobs [list [dict create folder $folder kind check log $log name "none at ss" \
        command {sh -c {echo Error: no such bench; exit 1}}]] 1} message] $message [spice::read_file $log]
} -result [list 1 {spice: check failed for none at ss: Error: no such bench} "Error: no such bench\n"]

test spice-jobs-limit "no more jobs run at once than the limit" -body {
    set folder [file join $spice_scratch limit]
    file mkdir $folder
    set jobs {}
    foreach index {1 2 3 4 5} {
        lappend jobs [dict create folder $folder kind check log [file join $folder $index.log] \
            command [list sh -c {mkdir "$1" 2>/dev/null && n=$(ls -d run.* | wc -l) && echo $n > "count.$1" && sleep 0.3 && rmdir "$1"} sh run.$index]]
    }
    spice::run_jobs $jobs 2
    set counts [lmap index {1 2 3 4 5} {string trim [spice::read_file [file join $folder count.run.$index]]}]
    list [tcl::mathfunc::max {*}$counts] [llength $counts]
} -result {2 5}

# READING SPICE
test spice-statements "comments dropped, continuations joined, each statement in its cell" -body {
    lmap statement [spice::statements "* title\n.SUBCKT Top A B\nX1 A B 0 0 sky130_fd_pr__nfet_g5v0d10v5\n+ W=1 L=2 ; trailing\nC1 A B 1.5f \$ **FLOATING\n.ENDS Top\n\nR9 a 0 1k\n"] {
        list [dict get $statement cell] [dict get $statement text]
    }
} -result {{top {.subckt top a b}} {top {x1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2}} {top {c1 a b 1.5f}} {top {.ends top}} {{} {r9 a 0 1k}}}

test spice-statements-raw "a statement keeps its lines as written" -body {
    dict get [lindex [spice::statements "X1 A B\n+ CELL"] 0] raw
} -result "X1 A B\n+ CELL"

test spice-statements-continuation "a continuation with no line before it fails" -body {
    spice::statements "+ w=1\n" top.spice
} -returnCodes error -result {spice: continuation with no line before it in top.spice: + w=1}

test spice-statements-nested "a subcircuit inside another fails" -body {
    spice::statements ".subckt a x\n.subckt b y\n.ends\n.ends\n"
} -returnCodes error -result {spice: unparsed line: '.subckt b y'}

test spice-statements-open "a subcircuit without .ends fails" -body {
    spice::statements ".subckt a x\nx1 x b\n" a.spice
} -returnCodes error -result {spice: a in a.spice has no .ends}

test spice-element "nodes, model and parameters of an instance, a capacitor and a resistor" -body {
    lmap line {{x3 out1 out1 out1 collar sky130_fd_pr__pfet_g5v0d10v5 ad = 1.11 w=6}
        {cw0 collar in 1.37906e-15} {rsubstrate untied_substrate 0 1m}} {
        set element [spice::element $line]
        list [dict get $element name] [dict get $element nodes] [dict get $element model] [dict get $element params]
    }
} -result {{x3 {out1 out1 out1 collar} sky130_fd_pr__pfet_g5v0d10v5 {ad=1.11 w=6}} {cw0 {collar in} 1.37906e-15 {}} {rsubstrate {untied_substrate 0} 1m {}}}

test spice-element-capacitor-nodes "a capacitor with three nodes fails" -body {
    spice::element {c1 a b c 1f}
} -returnCodes error -result {spice: unparsed line 'c1 a b c 1f'}

test spice-element-word-after-parameter "a word after the parameters fails" -body {
    spice::element {x1 a b cell w=1 c}
} -returnCodes error -result {spice: unparsed line 'x1 a b cell w=1 c'}

test spice-cells-kinds "elements outside the kinds asked for are unparsed lines" -body {
    set path [file join $spice_scratch kinds.spice]
    spice::write $path ".subckt top a b\nX1 a b pair\nC1 a b 1f\n.ends\n"
    list [dict get [spice::read_cells $path {x c}] top elements] [catch {spice::read_cells $path} message] $message
} -result {{{name x1 nodes {a b} model pair params {}} {name c1 nodes {a b} model 1f params {}}} 1 {spice: unparsed line in kinds.spice: 'c1 a b 1f'}}

test spice-cells-outside "an element outside a subcircuit fails" -body {
    set path [file join $spice_scratch outside.spice]
    spice::write $path "X1 a b pair\n"
    spice::read_cells $path
} -returnCodes error -result {spice: element outside a subcircuit in outside.spice: 'x1 a b pair'}

test spice-cells-twice "a subcircuit defined twice fails" -body {
    set path [file join $spice_scratch twice.spice]
    spice::write $path ".subckt a x\n.ends\n.subckt a y\n.ends\n"
    spice::read_cells $path
} -returnCodes error -result {spice: a is defined twice in twice.spice}

test spice-cells-missing "a missing netlist fails" -body {
    spice::read_cells [file join $spice_scratch none.spice]
} -returnCodes error -match glob -result {spice: no netlist *none.spice}

test spice-number "numbers with and without scale letters" -body {
    lmap text {1.37906e-15 21.3878f 2MEG 1m 3 -.5u 4.7K} {format %.6g [spice::number $text]}
} -result {1.37906e-15 2.13878e-14 2e+06 0.001 3 -5e-07 4700}

test spice-number-garbled "a garbled number fails" -body {
    spice::number 1.3e-1x5
} -returnCodes error -result {spice: '1.3e-1x5' is not a number}

# CORNERS
set made_up_limits {
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 27   # room
res = "high"
cap = "high"

[[spec]]
name = "ss"
}

test spice-corner-read "a corner's process, supply, temperature and passives" -body {
    set corner [spice::corner_of $made_up_limits ss]
    lmap key {process vdd temp res cap} {dict get $corner $key}
} -result {ss 3.0 27 high high}

test spice-corner-typical "passives default to typical" -body {
    set corner [spice::corner_of $made_up_limits tt]
    lmap key {res cap} {dict get $corner $key}
} -result {typ typ}

test spice-corner-missing "a corner that is not there is an error" -body {
    spice::corner_of $made_up_limits ff
} -returnCodes error -result "spice: 0 corners named 'ff' in the limits"

test spice-corner-garbled "a garbled supply is an error" -body {
    spice::corner_of [string map {"vdd = 3.0" "vdd = 3.0V"} $made_up_limits] ss
} -returnCodes error -result "spice: corner ss has vdd '3.0V', not a number"

test spice-corner-no-temp "a corner without its temperature is an error" -body {
    spice::corner_of [string map {"temp = 27   # room" ""} $made_up_limits] ss
} -returnCodes error -result "spice: corner ss has no temp"

test spice-corner-passive "an unknown passive corner is an error" -body {
    spice::corner_of [string map {{res = "high"} {res = "mid"}} $made_up_limits] ss
} -returnCodes error -result "spice: corner ss has res 'mid'"

test spice-corner-no-file "a missing limits file is an error" -body {
    spice::corner tt [file join $spice_scratch none.toml]
} -returnCodes error -match glob -result "spice: no limits file *none.toml"

# MODELS
set made_up_library [file join $spice_scratch library sky130.lib.spice]
file mkdir [file dirname $made_up_library]
spice::write $made_up_library ".lib tt\n.param a=1\n.include continuous/parameters_res_nom.spice\n.include continuous/parameters_cap_nom.spice\n.include rescap/res_typical__cap_typical.spice\n.endl tt\n\n.lib ss\n.param a=2\n.endl ss\n"

test spice-section-passives "high passives swapped into a section" -body {
    lmap line [split [string trim [spice::section $made_up_library tt high high]] \n] {file tail [lindex $line end]}
} -result {a=1 parameters_res_high.spice parameters_cap_high.spice res_high__cap_high.spice}

test spice-section-typical "typical passives leave a section as it is" -body {
    llength [lsearch -all [split [spice::section $made_up_library tt typ typ] \n] *nom*]
} -result 2

test spice-section-missing "a section that is not there is an error" -body {
    spice::section $made_up_library ff typ typ
} -returnCodes error -match glob -result "spice: no section ff in *"

test spice-section-no-passives "a section without passives to swap is an error" -body {
    spice::section $made_up_library ss low low
} -returnCodes error -result "spice: section ss names no passive corner to replace"

test spice-corner-passives "ss takes the high resistor and capacitor corner, tt the typical one, in the kit" -body {
    set slow [spice::corner_section [spice::corner ss]]
    set typical [spice::corner_section [spice::corner tt]]
    set mismatch [spice::corner_section [spice::corner ss] _mm]
    list [regexp {res_high__cap_high\.spice} $slow] [regexp {parameters_res_high\.spice} $slow] \
        [regexp {res_nom|typical} $slow] [regexp {res_typical__cap_typical\.spice} $typical] \
        [regexp {MC_MM_SWITCH=1} $mismatch] [regexp {res_high__cap_high\.spice} $mismatch]
} -result {1 1 0 1 1 1}

# PROJECT OPTIONS
test spice-project-read "options and includes of the spice section" -body {
    spice::project_of "\[spice\]\noptions = \"reltol=1e-5 abstol=1e-14\"\ninclude = \[\"bench/a.spice\", \"bench/b.spice\"\]\n\n\[\[cell\]\]\noptions = \"x\"\n"
} -result {include {bench/a.spice bench/b.spice} options {reltol=1e-5 abstol=1e-14}}

test spice-project-no-include "a spice section without includes" -body {
    dict get [spice::project_of "\[spice\]\noptions = \"reltol=1e-5\"\n"] include
} -result {}

test spice-project-no-options "a spice section without options is an error" -body {
    spice::project_of "\[spice\]\ninclude = \[\"bench/a.spice\"\]\n"
} -returnCodes error -result "spice: no \[spice\] options"

test spice-project-garbled "a garbled include list is an error" -body {
    spice::project_of "\[spice\]\noptions = \"reltol=1e-5\"\ninclude = \[bench/a.spice\]\n"
} -returnCodes error -result "spice: unparsed include 'bench/a.spice'"

file delete -force $spice_scratch
