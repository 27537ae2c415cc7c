# bw_mhz: the lowest of the four -3 dB frequencies that bench/ac.sp prints.
# Run by signoff after each ac run: tclsh bench/ac_figures.tcl
proc lowest_bandwidth {log} {
    set names {bandwidth_ix_at_10u bandwidth_ix_at_-10u bandwidth_iy_at_10u bandwidth_iy_at_-10u}
    set lowest ""
    foreach name $names {
        set found [regexp -all -inline -line "^[string map {- \\-} $name] = (\\S+)\\s*$" $log]
        if {[llength $found] != 2} {
            error "ac figures: $name is missing or printed more than once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value <= 0} {
            error "ac figures: $name = $value is not a frequency"
        }
        if {$lowest eq "" || $value < $lowest} {
            set lowest $value
        }
    }
    return $lowest
}

if {[info exists argv0] && [file tail $argv0] eq "ac_figures.tcl"} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "ac figures: SIGNOFF_DIR is not set"
        exit 1
    }
    set path [file join $env(SIGNOFF_DIR) run.log]
    if {[catch {
        set channel [open $path]
        set log [read $channel]
        close $channel
        puts "bw_mhz = [format %.6g [expr {[lowest_bandwidth $log] / 1e6}]]"
    } message]} {
        puts stderr $message
        exit 1
    }
}
