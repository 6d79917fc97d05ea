# =============================================================================
# divider_char.test -- boundary search of the capture characterisation
# =============================================================================

package require tcltest 2
namespace import tcltest::*

# divider_char keeps its globals at the top level, so it is read in a child
interp create divider
divider eval [list set argv [list [makeDirectory divider_char]]]
divider eval [list set argv0 divider_char.test]
divider eval [list source [file join [file dirname [file dirname [file normalize [info script]]]] sim divider_char.tcl]]

# Stub flops whose boundary is known. Eight halvings of 650 ps (setup) or
# 700 ps (hold) end on the grid point next to the boundary on the passing
# side: -500 + 211 x 650/256 = 35.7 ps and 300 - 153 x 700/256 = -118.4 ps.
divider eval {
    proc below {limit i offset} { expr {$offset < $limit} }
    proc above {limit i offset} { expr {$offset > $limit} }
}

test search-setup-side {passing below a boundary of 37 ps, searched upward} -body {
    format %.1f [divider eval {search -500.0 150.0 8 {below 37.0}}]
} -result 35.7

test search-hold-side {passing above a boundary of -120 ps, searched downward} -body {
    format %.1f [divider eval {search 300.0 -400.0 8 {above -120.0}}]
} -result -118.4

test search-within-step {the figure lies within one step of the boundary either way} -body {
    set up [divider eval {search -500.0 150.0 8 {below -213.0}}]
    set down [divider eval {search 300.0 -400.0 8 {above 55.0}}]
    list [expr {$up <= -213.0 && $up > -213.0 - 650.0 / 256}] [expr {$down >= 55.0 && $down < 55.0 + 700.0 / 256}]
} -result {1 1}

test search-never-passes {a flop that fails everywhere gives no figure} -body {
    divider eval {search -500.0 150.0 8 {below -900.0}}
} -returnCodes error -result {search: no boundary between -500.0 and 150.0}

test search-always-passes {a flop that passes everywhere gives no figure} -body {
    divider eval {search 300.0 -400.0 8 {above -900.0}}
} -returnCodes error -result {search: no boundary between 300.0 and -400.0}

interp delete divider
cleanupTests
