namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# RUN ONE DECK
# Each run gets its own folder with the corner's model line and a .spiceinit
# that keeps ngspice to one thread. ngspice exits 0 after a failed measure or
# let, so the log is searched as well. models, when given, takes the place of
# the kit's own section for the corner.
proc spice::run {folder deck corner {models ""}} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "spice::run: PDK_ROOT is not set"
    }
    file mkdir $folder
    if {$models eq ""} {
        set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
        set models ".lib $library $corner\n"
    }
    write [file join $folder models.lib] $models
    write [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>@1} message]
    cd $here
    set log [read_file [file join $folder run.log]]
    if {$failed} {
        error "spice::run: ngspice failed in $folder: [first_error $log $message]"
    }
    set problem [first_error $log ""]
    if {$problem ne ""} {
        error "spice::run: ngspice reported a problem in $folder: $problem"
    }
    return $log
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
# A corner of the limits file names its process and, for ss and ff, resistor
# and capacitor corners that the kit's own sections leave typical.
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
    foreach key {process vdd} {
        if {![dict exists $fields $key]} {
            error "spice: corner $name has no $key"
        }
    }
    if {[dict get $fields process] ni {tt ss ff sf fs}} {
        error "spice: corner $name has process '[dict get $fields process]'"
    }
    if {![string is double -strict [dict get $fields vdd]]} {
        error "spice: corner $name has vdd '[dict get $fields vdd]', not a number"
    }
    foreach key {res cap} {
        if {[dict get $fields $key] ni {typ low high}} {
            error "spice: corner $name has $key '[dict get $fields $key]'"
        }
    }
    return $fields
}

proc spice::corner {name} {
    variable root
    return [corner_of [read_file [file join $root signoff mult4q.limits.toml]] $name]
}

# The kit's section for the process with the corner's passives swapped in,
# as signoff does, and the project's simulator options.
proc spice::section {library process res cap} {
    set lines {}
    set inside 0
    set closed 0
    foreach line [split [read_file $library] \n] {
        if {!$inside} {
            set inside [regexp "^\\.lib $process\\s*$" $line]
        } elseif {[string match .endl* $line]} {
            set closed 1
            break
        } elseif {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend lines ".include [file join [file dirname $library] $file]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    if {!$closed || [llength $lines] == 0} {
        error "spice: no section $process in $library"
    }
    set text [join $lines \n]
    if {$res ne "typ" || $cap ne "typ"} {
        if {![string match *res_nom* $text] || ![string match *res_typical__cap_typical* $text]} {
            error "spice: section $process names no passive corner to replace"
        }
        set parameter [dict create typ nom low low high high]
        set table [dict create typ typical low low high high]
        set text [string map [list res_nom res_[dict get $parameter $res] cap_nom cap_[dict get $parameter $cap] \
            res_typical__cap_typical res_[dict get $table $res]__cap_[dict get $table $cap]] $text]
    }
    return $text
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

proc spice::models {name} {
    variable root
    if {![info exists ::env(PDK_ROOT)]} {
        error "spice::models: PDK_ROOT is not set"
    }
    set corner [corner $name]
    set project [project_of [read_file [file join $root signoff mult4q.toml]]]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list [section $library [dict get $corner process] [dict get $corner res] [dict get $corner cap]] \
        ".option [dict get $project options]"]
    foreach file [dict get $project include] {
        set path [file join $root $file]
        if {![file exists $path]} {
            error "spice: $file of signoff/mult4q.toml is missing"
        }
        lappend lines ".include $path"
    }
    return "[join $lines \n]\n"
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
