namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# FILES
proc spice::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc spice::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# READING SPICE
# SPICE is not case sensitive, so the text of a statement is taken in lower
# case, without comments and with its continuation lines joined; raw keeps
# the lines as written. cell is the subcircuit that the statement opens,
# closes or sits in. Subcircuits inside subcircuits are not read.
proc spice::statements {text {file ""}} {
    set where [expr {$file eq "" ? "" : " in $file"}]
    set statements {}
    set cell ""
    foreach raw [split $text \n] {
        set line [string tolower [string trim [lindex [split $raw ";"] 0]]]
        regsub {\s\$(\s.*)?$} $line "" line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "spice: continuation with no line before it$where: $raw"
            }
            set last [lindex $statements end]
            set first [lindex [regexp -all -inline {\S+} [dict get $last text]] 0]
            if {$first in {.subckt .ends}} {
                error "spice: continued $first line$where is not read"
            }
            dict append last text " [string trim [string range $line 1 end]]"
            dict append last raw \n$raw
            lset statements end $last
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                if {$cell ne "" || [llength $words] < 2} {
                    error "spice: unparsed line$where: '$line'"
                }
                set cell [lindex $words 1]
                lappend statements [dict create text $line raw $raw cell $cell]
            }
            .ends {
                if {$cell eq ""} {
                    error "spice: .ends with no .subckt$where"
                }
                lappend statements [dict create text $line raw $raw cell $cell]
                set cell ""
            }
            default {
                lappend statements [dict create text $line raw $raw cell $cell]
            }
        }
    }
    if {$cell ne ""} {
        error "spice: $cell$where has no .ends"
    }
    return $statements
}

# An element line as name, nodes, model and parameters. A capacitor or
# resistor has two nodes and its value stands as the model.
proc spice::element {line} {
    regsub -all {\s*=\s*} $line = line
    set words {}
    set params {}
    foreach token [regexp -all -inline {\S+} $line] {
        if {[string first = $token] >= 0} {
            if {![regexp {^[a-z_]\w*=\S+$} $token]} {
                error "spice: unparsed line '$line'"
            }
            lappend params $token
        } elseif {[llength $params]} {
            error "spice: unparsed line '$line'"
        } else {
            lappend words $token
        }
    }
    set kind [string index [lindex $words 0] 0]
    if {$kind in {c r}} {
        if {[llength $words] != 4 || [llength $params]} {
            error "spice: unparsed line '$line'"
        }
    } elseif {$kind ne "x" || [llength $words] < 3} {
        error "spice: unparsed line '$line'"
    }
    return [dict create name [lindex $words 0] nodes [lrange $words 1 end-1] \
        model [lindex $words end] params $params]
}

# Subcircuits of one file: name -> ports, elements. Elements other than
# those whose first letters kinds lists are unparsed lines.
proc spice::read_cells {path {kinds x}} {
    if {![file exists $path]} {
        error "spice: no netlist $path"
    }
    set file [file tail $path]
    set cells [dict create]
    foreach statement [statements [read_file $path] $file] {
        set line [dict get $statement text]
        set cell [dict get $statement cell]
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {[string first = $line] >= 0} {
                error "spice: unparsed line in $file: '$line'"
            }
            if {[dict exists $cells $cell]} {
                error "spice: $cell is defined twice in $file"
            }
            dict set cells $cell [dict create ports [lrange $words 2 end] elements {}]
        } elseif {$first eq ".ends"} {
            continue
        } elseif {[string index $first 0] ni $kinds} {
            error "spice: unparsed line in $file: '$line'"
        } elseif {$cell eq ""} {
            error "spice: element outside a subcircuit in $file: '$line'"
        } else {
            if {[catch {element $line} element]} {
                error "spice: unparsed line in $file: '$line'"
            }
            dict with cells $cell {
                lappend elements $element
            }
        }
    }
    return $cells
}

# A number as SPICE writes it, with its scale letters
proc spice::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|mil|m|u|n|p|f)?$} $text -> value scale]} {
        error "spice: '$text' is not a number"
    }
    if {$scale eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales $scale]}]
}

# RUNS
# A job is a folder and a command started in it. An ngspice job gets its
# deck, its models, any other files it reads and a .spiceinit that keeps
# ngspice to one thread. ngspice exits 0 after a failed measure or let, so
# its log is searched as well. A job may carry accept, a command that tells
# whether its non-zero exit still left what is read from it; run_jobs
# returns such jobs. A job may carry name, which its messages give in place
# of its folder.
namespace eval spice {
    variable running 0
    variable failures {}
    variable accepted {}
    variable output
    variable event 0
}

proc spice::job {folder deck models {files {}}} {
    variable spiceinit
    file mkdir $folder
    write [file join $folder models.lib] $models
    write [file join $folder .spiceinit] $spiceinit
    write [file join $folder deck.sp] $deck
    dict for {name text} $files {
        write [file join $folder $name] $text
    }
    return [dict create folder $folder kind ngspice log [file join $folder run.log] \
        command [list env OMP_NUM_THREADS=1 ngspice -b deck.sp]]
}

proc spice::run_jobs {jobs limit} {
    variable running
    variable failures
    variable accepted
    set failures {}
    set accepted {}
    set queue $jobs
    while {[llength $queue] || $running} {
        while {$running < $limit && [llength $queue] && [llength $failures] == 0} {
            set queue [lassign $queue job]
            start $job
        }
        if {$running} {
            vwait spice::event
        } elseif {[llength $failures]} {
            break
        }
    }
    if {[llength $failures]} {
        error [lindex $failures 0]
    }
    return $accepted
}

proc spice::start {job} {
    variable running
    variable output
    set here [pwd]
    cd [dict get $job folder]
    set failed [catch {open |[list {*}[dict get $job command] 2>@1] r} channel]
    cd $here
    if {$failed} {
        error "spice: cannot start [dict get $job kind] [where $job]: $channel"
    }
    fconfigure $channel -blocking 0
    set output($channel) ""
    fileevent $channel readable [list spice::collect $channel $job]
    incr running
}

proc spice::collect {channel job} {
    variable running
    variable failures
    variable accepted
    variable output
    variable event
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set log $output($channel)
    unset output($channel)

    # An error in a file event ends in the background and would leave
    # run_jobs waiting for ever, so it counts as the job's failure.
    if {[catch {judge $job $log $failed [lindex [split $message \n] 0]} verdict]} {
        set verdict [list failed "spice: [dict get $job kind] [where $job]: $verdict"]
    }
    lassign $verdict kind text
    if {$kind eq "failed"} {
        lappend failures $text
    } elseif {$kind eq "accepted"} {
        lappend accepted $text
    }
    incr running -1
    set event 1
}

proc spice::judge {job log failed message} {
    set where [where $job]
    write [dict get $job log] $log
    if {$failed && [dict exists $job accept] && [{*}[dict get $job accept]]} {
        return [list accepted "[dict get $job kind] $where ($message)"]
    }
    if {$failed} {
        return [list failed "spice: [dict get $job kind] failed $where: [first_error $log $message]"]
    }
    if {[dict get $job kind] eq "ngspice" && [set problem [first_error $log ""]] ne ""} {
        return [list failed "spice: ngspice reported a problem $where: $problem"]
    }
    return {passed ""}
}

proc spice::where {job} {
    if {[dict exists $job name]} {
        return "for [dict get $job name]"
    }
    return "in [dict get $job folder]"
}

# One deck in folder, with the kit's own section for the corner unless
# models is given; the files already in the folder stay.
proc spice::run {folder deck corner {models ""}} {
    if {$models eq ""} {
        set models ".lib [library] $corner\n"
    }
    run_jobs [list [job $folder $deck $models]] 1
    return [read_file [file join $folder run.log]]
}

proc spice::first_error {log fallback} {
    foreach line [split $log \n] {
        if {[regexp {^\w+ = \S+$} $line]} {
            continue
        }
        if {[regexp -nocase {error|failed|not found|no such|singular|timestep too small|not available} $line]} {
            return [string trim $line]
        }
    }
    return $fallback
}

# FIGURES
# Every name must be printed exactly once as "name = number".
proc spice::figures {log names} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set result [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $log]
        if {[llength $lines] == 0} {
            error "spice::figures: $name is missing from the ngspice output"
        }
        if {[llength $lines] > 2} {
            error "spice::figures: $name is printed more than once"
        }
        set value [lindex $lines 1]
        if {![regexp "^$number\$" $value]} {
            error "spice::figures: $name = $value is not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# CORNERS AS SIGNOFF RUNS THEM
# A corner of the limits file names its process, supply and temperature
# and, for ss and ff, resistor and capacitor corners that the kit's own
# sections leave typical.
proc spice::corner_of {text name} {
    set corners {}
    set inside 0
    foreach line [concat [split $text \n] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $fields
            }
            set inside [expr {$line eq {[[corner]]}}]
            set fields [dict create res typ cap typ]
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            dict set fields $key $value
        }
    }
    set found {}
    foreach fields $corners {
        if {[dict exists $fields name] && [dict get $fields name] eq $name} {
            lappend found $fields
        }
    }
    if {[llength $found] != 1} {
        error "spice: [llength $found] corners named '$name' in the limits"
    }
    set fields [lindex $found 0]
    foreach key {process vdd temp} {
        if {![dict exists $fields $key]} {
            error "spice: corner $name has no $key"
        }
    }
    if {[dict get $fields process] ni {tt ss ff sf fs}} {
        error "spice: corner $name has process '[dict get $fields process]'"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $fields $key]]} {
            error "spice: corner $name has $key '[dict get $fields $key]', not a number"
        }
    }
    foreach key {res cap} {
        if {[dict get $fields $key] ni {typ low high}} {
            error "spice: corner $name has $key '[dict get $fields $key]'"
        }
    }
    return $fields
}

proc spice::corner {name {path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff mult4q.limits.toml]
    }
    if {![file exists $path]} {
        error "spice: no limits file $path"
    }
    return [corner_of [read_file $path] $name]
}

# MODELS
proc spice::library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "spice: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# The kit's section name with whole paths and the given passive corner in
# place of the typical one, as signoff writes it, since the kit pairs res
# and cap corners with typical transistors only. ngspice reads the same
# models far more slowly through .lib (4.8 s against 1.4 s for one shifted
# dc deck of the contribution study, ngspice -b deck.sp on 996c130).
proc spice::section {library name {res typ} {cap typ}} {
    if {![file exists $library]} {
        error "spice: no model library $library"
    }
    set folder [file dirname $library]
    set lines {}
    set inside 0
    set closed 0
    foreach line [split [read_file $library] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            set inside [expr {$first eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name}]
        } elseif {$first eq ".endl"} {
            set closed 1
            break
        } elseif {$first eq ".include"} {
            lappend lines ".include [file join $folder [string trim [lindex $words 1] {"'}]]"
        } elseif {$first eq ".lib"} {
            lappend lines [string trim [section [file join $folder [string trim [lindex $words 1] {"'}]] [lindex $words 2]]]
        } elseif {[string index $first 0] eq "."} {
            lappend lines [string trim $line]
        }
    }
    if {!$closed || [llength $lines] == 0} {
        error "spice: no section $name in $library"
    }
    set text [join $lines \n]
    if {$res ne "typ" || $cap ne "typ"} {
        if {![string match *res_nom* $text] || ![string match *res_typical__cap_typical* $text]} {
            error "spice: section $name names no passive corner to replace"
        }
        set parameter [dict create typ nom low low high high]
        set table [dict create typ typical low low high high]
        set text [string map [list res_nom res_[dict get $parameter $res] cap_nom cap_[dict get $parameter $cap] \
            res_typical__cap_typical res_[dict get $table $res]__cap_[dict get $table $cap]] $text]
    }
    return $text\n
}

# The section of a corner of the limits; suffix _mm gives its mismatch models.
proc spice::corner_section {corner {suffix ""}} {
    return [section [library] [dict get $corner process]$suffix [dict get $corner res] [dict get $corner cap]]
}

# The [spice] options of signoff/mult4q.toml, and the files that it has
# signoff include in every run, with paths from the project's root
proc spice::project_of {text} {
    set inside 0
    set found [dict create include {}]
    foreach line [split $text \n] {
        if {[string match {\[*} $line]} {
            set inside [expr {[string trim $line] eq {[spice]}}]
        } elseif {!$inside} {
            continue
        } elseif {[regexp {^\s*options\s*=} $line]} {
            if {![regexp {^\s*options\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> options]} {
                error "spice: unparsed options line '$line'"
            }
            dict set found options $options
        } elseif {[regexp {^\s*include\s*=} $line]} {
            if {![regexp {^\s*include\s*=\s*\[([^\]]*)\]\s*(#.*)?$} $line -> list]} {
                error "spice: unparsed include line '$line'"
            }
            foreach item [split $list ,] {
                set item [string trim $item]
                if {$item eq ""} {
                    continue
                }
                if {![regexp {^"([^"]+)"$} $item -> file]} {
                    error "spice: unparsed include '$item'"
                }
                dict lappend found include $file
            }
        }
    }
    if {![dict exists $found options]} {
        error "spice: no \[spice\] options"
    }
    return $found
}

# The corner's section, the project's options and the files that signoff
# includes, as one models file
proc spice::models {name} {
    variable root
    set project [project_of [read_file [file join $root signoff mult4q.toml]]]
    set lines [list [string trimright [corner_section [corner $name]]] ".option [dict get $project options]"]
    foreach file [dict get $project include] {
        set path [file join $root $file]
        if {![file exists $path]} {
            error "spice: $file of signoff/mult4q.toml is missing"
        }
        lappend lines ".include $path"
    }
    return "[join $lines \n]\n"
}
