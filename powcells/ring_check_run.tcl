# Checks every cell named in POWCELLS_RING; exits 1 on a failed cell and 2 when the check cannot run.
if {[catch {
    package require powcells
    if {![info exists ::env(POWCELLS_RING)] || $::env(POWCELLS_RING) eq ""} {
        error "POWCELLS_RING names no cell"
    }
    set lines [pow::ring_check {*}$::env(POWCELLS_RING)]
    set status [expr {[pow::ring_check_failed $lines] > 0}]
} message]} {
    puts "ring check: error: $message"
    exit 2
}
foreach line $lines {
    puts $line
}
exit $status
