# Run each cell script named in POWCELLS_SCRIPTS; stop with exit code 1 on the first error.
foreach script $::env(POWCELLS_SCRIPTS) {
    if {[catch {source $script} message]} {
        puts stderr "error: $script: $message"
        exit 1
    }
    puts "built: $message"
}
quit -noprompt
