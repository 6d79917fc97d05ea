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

# runAllTests reports a file that fails to load without counting a failure,
# so its own verdict is kept as well as the counts.
set troubled [runAllTests]
puts "tcltest: $::tally(Passed) passed, $::tally(Failed) failed"
set tests_run [expr {$::tally(Passed) + $::tally(Failed)}]
if {$tests_run == 0} { puts "tcltest: no test ran" }
if {$troubled && $::tally(Failed) == 0} { puts "tcltest: a test file stopped with an error" }
exit [expr {$troubled || $tests_run == 0}]
