# =============================================================================
# line_char.test -- known answers of the line characterisation arithmetic
# =============================================================================

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] sim line_char.tcl]

# -----------------------------------------------------------------------------
# Odd-phase spacing
# -----------------------------------------------------------------------------
# clk rises at 1.0 ns and falls at 1.625 ns; dclk_p rises 700 ps after the
# rise, dclk_n 705 ps after the fall, so the odd phase is 5 ps late.

test spacing-late {odd phase 5 ps late} -body {
    format %.3f [spacing_error 1.0e-9 1.625e-9 1.7e-9 2.330e-9]
} -result 5.000

test spacing-early {edges swapped turn the sign} -body {
    format %.3f [spacing_error 1.0e-9 1.625e-9 1.705e-9 2.325e-9]
} -result -5.000

test spacing-wrapped {an edge read a clock period later is wrapped back} -body {
    format %.3f [spacing_error 1.0e-9 1.625e-9 1.7e-9 3.58e-9]
} -result 5.000

test spacing-garbled {a missing measurement fails} -body {
    spacing_error 1.0e-9 1.625e-9 {} 2.33e-9
} -returnCodes error -match glob -result *

# -----------------------------------------------------------------------------
# Parts of the spacing error
# -----------------------------------------------------------------------------
# even taps at -9 and -7 ps, odd taps at +3 and +5 ps: offset -12/2 = -6 ps
# and alternation -4/2 = -2 ps

test parts-known {offset and alternation} -body {
    lmap x [spacing_parts {0 -9 1 3 2 -7 3 5}] { format %.2f $x }
} -result {-6.00 -2.00}

test parts-order {taps in any order give the same parts} -body {
    lmap x [spacing_parts {3 5 2 -7 1 3 0 -9}] { format %.2f $x }
} -result {-6.00 -2.00}

test parts-one-parity {odd taps alone cannot be split} -body {
    spacing_parts {1 3 3 5}
} -returnCodes error -result {spacing_parts: needs even and odd taps}

test rail-skew-wrap {a skew of one period less 2 ps is -2 ps} -body {
    format %.3f [rail_skew 1248.0]
} -result -2.000

# -----------------------------------------------------------------------------
# Output swing
# -----------------------------------------------------------------------------
# A line whose pulse dies leaves dclk_p stuck near one rail or swinging short
# of both; such a run gives no tap delay.

test swing-full {a full swing is read} -body {
    swinging 1.78 0.02 1.8
} -result 1

test swing-stuck-high {an output that never falls is refused} -body {
    swinging 1.8 1.2 1.8
} -result 0

test swing-short {an output that never rises fully is refused} -body {
    swinging 1.2 0.0 1.8
} -result 0

test swing-garbled {a missing level fails} -body {
    swinging {} 0.0 1.8
} -returnCodes error -result {swinging: levels must be numbers}

# clk rises at 1.45 ns, dclk_p 700 ps later; bottom is the second-last field
set run_line {RUN 0 5 1.45e-9 2.075e-9 2.15e-9 2.152e-9 2.78e-9 2.776e-9 -3e-4 -1e-4 1.28e-5 1.8 BOTTOM 0.22e-9 0.92e-9}

test parse-swinging {a full-swing run gives its tap delay} -body {
    set r [parse [list [string map {BOTTOM 0.01} $run_line]] 1.8]
    list [dict get $r failures] [format %.1f [lindex [dict get $r 0 tap 5] 0]]
} -result {0 700.0}

test parse-dying {a run stuck high is a failed run} -body {
    set r [parse [list [string map {BOTTOM 1.1} $run_line]] 1.8]
    list [dict get $r failures] [dict exists $r 0 tap 5]
} -result {1 0}

test parse-short-row {a row missing a field is a failed run} -body {
    set r [parse [list [lrange [string map {BOTTOM 0.01} $run_line] 0 end-1]] 1.8]
    dict get $r failures
} -result 1

cleanupTests
