# Runs every tests/*.test inside Magic and ends with "N passed, N failed".
package require tcltest
namespace import ::tcltest::*
file mkdir build/tests
configure -verbose {} -singleproc 1 -tmpdir build/tests
package require powcells

set misses {}
if {[file exists tests/misses]} {
    set channel [open tests/misses]
    foreach line [split [read $channel] \n] {
        if {[regexp {^([^#\s]\S*)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
}

set failures {}
rename ::tcltest::test ::tcltest::test_plain
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_plain $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failures $name
    }
}
# The import above still points at the renamed command, so take the wrapper in its place.
namespace import -force ::tcltest::test

foreach file [lsort [glob tests/*.test]] {
    if {[catch {source $file} message]} {
        puts "error: $file: $message"
        exit 2
    }
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set listed 0
foreach name $failures {
    if {[lsearch -exact $misses $name] >= 0} {
        puts "listed miss: $name"
        incr listed
    } else {
        puts "FAILED: $name"
    }
}
foreach name $misses {
    if {[lsearch -exact $failures $name] < 0} {
        puts "listed miss now passes, remove it from tests/misses: $name"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > $listed}]
