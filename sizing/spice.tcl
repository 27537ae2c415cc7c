namespace eval spice {}

# RUN ONE DECK
# Each run gets its own folder with the corner's model line and a .spiceinit
# that keeps ngspice to one thread. ngspice exits 0 after a failed measure or
# let, so the log is searched as well.
proc spice::run {folder deck corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "spice::run: PDK_ROOT is not set"
    }
    file mkdir $folder
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    write [file join $folder models.lib] ".lib $library $corner\n"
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
