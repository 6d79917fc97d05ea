# =============================================================================
# runner.test -- the test runner fails on a broken library or no tests
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]

# copy of the measurement library and its tests, optionally patched
proc runner_copy {name patch} {
    global root tests_dir
    set copy [file join $root build tests $name-[pid]]
    file delete -force $copy
    file mkdir [file join $copy benches lib] [file join $copy tests]
    file copy [file join $root benches lib measure.tcl] [file join $copy benches lib]
    foreach file {all.tcl measure.test cases} { file copy [file join $tests_dir $file] [file join $copy tests] }
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy -i [file join $tests_dir cases $patch]
    }
    return $copy
}

# exit code and output of the runner in a copy
proc runner_result {copy} {
    set status [catch {exec [info nameofexecutable] [file join $copy tests all.tcl] 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} { error $output }
    }
    file delete -force $copy
    # exec adds its own line after the child's output
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

test runner-clean-copy {an unpatched copy passes} -body {
    lindex [runner_result [runner_copy clean ""]] 0
} -result 0

test runner-library-cut-short {a library that does not load fails the run} -body {
    runner_result [runner_copy cut library_cut_short.patch]
} -result {1 {tcltest: a test file stopped with an error}}

test runner-no-tests {a folder with no test files fails the run} -body {
    set copy [runner_copy empty ""]
    file delete [file join $copy tests measure.test]
    runner_result $copy
} -result {1 {tcltest: no test ran}}

cleanupTests
