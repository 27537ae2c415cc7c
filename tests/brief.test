# USERS' COMMANDS

# The four library calls exactly as users type them, in a fresh Magic with an
# empty output folder. pow::block comes with the block layout.
test brief-commands "the users' commands draw sqA, cpy, their array and the ringed cpy" -body {
    set folder [file normalize [file join [::tcltest::temporaryDirectory] brief]]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder commands.tcl]
    set channel [open $script w]
    puts $channel {package require powcells
pow::pair -dev nfet_g5v0d10v5 -w 4 -l 1 -nf 2 -pattern ABBA -dummies 1 -name sqA
pow::mirror -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio {1 1 2} -dummies 1 -name cpy
pow::array -cell sqA -rows 2 -cols 2 -centroid yes
pow::ring -around cpy -type ptap -dnw yes -shield vss
quit -noprompt}
    close $channel
    set ::env(POWCELLS_MAG) $folder
    set status [catch {exec magic -dnull -noconsole -rcfile .magicrc $script < /dev/null 2>@1} output]
    unset ::env(POWCELLS_MAG)
    set written [lsort [lmap path [glob -nocomplain -directory $folder *.mag] {file tail $path}]]
    list $status $written [regexp -nocase {error} $output]
} -result {0 {cpy.mag cpy_ring.mag sqA.mag sqA_2x2.mag} 0}
