# =============================================================================
# all.tcl -- runs every tcltest file of the project
# =============================================================================

package require tcltest 2
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

array set ::tally {Passed 0 Failed 0}
# the last call carries the totals of every file
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::tally(Passed) $numTests(Passed)
    set ::tally(Failed) $numTests(Failed)
}

runAllTests
puts "tcltest: $::tally(Passed) passed, $::tally(Failed) failed"
exit [expr {$::tally(Failed) > 0}]
