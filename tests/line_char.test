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

cleanupTests
