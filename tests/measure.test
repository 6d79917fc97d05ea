# =============================================================================
# measure.test -- known-answer tests of the channel measurements
# =============================================================================

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib measure.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# -----------------------------------------------------------------------------
# Signal makers
# -----------------------------------------------------------------------------

proc tone {amplitude f phase_deg t0 t1 step} {
    set pi [expr {acos(-1.0)}]
    set times {}; set values {}
    # uneven steps, as ngspice gives them
    set t $t0; set k 0
    while {$t <= $t1 + 1e-18} {
        lappend times $t
        lappend values [expr {$amplitude * cos(2*$pi*$f*$t + $phase_deg*$pi/180.0)}]
        set t [expr {$t + $step * (0.6 + 0.8 * (($k * 7) % 11) / 10.0)}]
        incr k
    }
    return [list $times $values]
}

# lo_p - lo_n of a pulse of width codes centred at centre_ps, period 5 ns,
# with 30 ps edges
proc pulse_train {width centre_ps t_end} {
    set period 5000.0
    set half [expr {$width * 78.125 / 2.0}]
    set times {}; set values {}
    for {set t 0.0} {$t <= $t_end} {set t [expr {$t + 2.0}]} {
        set x [expr {fmod($t - $centre_ps + 10*$period, $period)}]
        if {$x > $period / 2} { set x [expr {$x - $period}] }
        set d [expr {abs($x) - $half}]
        set v [expr {$d <= -15 ? 1.8 : ($d >= 15 ? -1.8 : -1.8 * $d / 15.0)}]
        lappend times [expr {$t * 1e-12}]
        lappend values $v
    }
    return [list $times $values]
}

# -----------------------------------------------------------------------------
# DFT
# -----------------------------------------------------------------------------

test dft-amplitude-phase {a cosine gives its amplitude and phase} -body {
    lassign [tone 0.3 200e6 40 0 20e-9 5e-12] t v
    set z [gilt::dft $t $v 200e6 5e-9 15e-9]
    format "%.3f %.2f" [gilt::cabs $z] [expr {[gilt::carg $z] * 180 / acos(-1)}]
} -result {0.300 40.00}

test dft-other-bin {a tone in another coherent bin gives nothing} -body {
    lassign [tone 0.3 220e6 0 0 60e-9 5e-12] t v
    expr {[gilt::cabs [gilt::dft $t $v 20e6 5e-9 55e-9]] < 1e-4}
} -result 1

test dft-window-outside {a window past the record fails} -body {
    lassign [tone 0.3 200e6 0 0 10e-9 5e-12] t v
    gilt::dft $t $v 200e6 5e-9 15e-9
} -returnCodes error -match glob -result {*outside the record*}

test dft-window-rounding {a window end a femtosecond past the record is read} -body {
    lassign [tone 0.3 200e6 0 0 10e-9 5e-12] t v
    format %.3f [gilt::cabs [gilt::dft $t $v 200e6 [expr {[lindex $t end] - 5e-9}] [expr {[lindex $t end] + 1e-15}]]]
} -result 0.300

test dft-lengths {unequal lists fail} -body {
    gilt::dft {0 1 2} {0 1} 1.0 0 2
} -returnCodes error -match glob -result {*times against*}

test cdiv-sign {(1 + 2j) / (3 - 1j) is 0.1 + 0.7j} -body {
    format "%.3f %.3f" {*}[gilt::cdiv {1 2} {3 -1}]
} -result {0.100 0.700}

test cdiv-zero {division by zero fails} -body {
    gilt::cdiv {1 2} {0 0}
} -returnCodes error -match glob -result {*zero complex*}

test transfer-source {output over a source tone, phases subtracted} -body {
    # 0.1 V at 220 MHz and 40 degrees in; 0.03 V at 20 MHz and 100 degrees out
    lassign [tone 0.1 220e6 40 0 60e-9 5e-12] t source
    set out [lmap x $t { expr {0.03 * cos(2*acos(-1)*20e6*$x + 100*acos(-1)/180.0)} }]
    set g [lindex [gilt::transfers $t $out 20e6 220e6 5e-9 55e-9 $source] 0]
    format "%.3f %.2f" [gilt::cabs $g] [expr {[gilt::carg $g] * 180 / acos(-1)}]
} -result {0.300 60.00}

test transfer-source-against-pins {a pin at half the source reads twice the gain} -body {
    lassign [tone 0.1 220e6 0 0 60e-9 5e-12] t source
    set pins [lmap x $source { expr {$x / 2.0} }]
    set out [lmap x $t { expr {0.03 * cos(2*acos(-1)*20e6*$x)} }]
    lassign [gilt::transfers $t $out 20e6 220e6 5e-9 55e-9 $source $pins] from_source from_pins
    format "%.3f %.3f" [gilt::cabs $from_source] [gilt::cabs $from_pins]
} -result {0.300 0.600}

test transfers-no-input {a transfer with no input fails} -body {
    gilt::transfers {0 1e-9 2e-9} {0 1 0} 1e8 1e8 0 2e-9
} -returnCodes error -match glob -result {*no input*}

# -----------------------------------------------------------------------------
# LO phase
# -----------------------------------------------------------------------------

test lo-phase-sign {a pulse one code later reads one LSB more} -body {
    lassign [pulse_train 20 1000.0 12000] t v
    set a [gilt::lo_phase $t $v 5e-9 5e-9]
    lassign [pulse_train 20 1078.125 12000] t v
    set b [gilt::lo_phase $t $v 5e-9 5e-9]
    format "%.3f %.3f" $a [expr {$b - $a}]
} -result {72.000 5.625}

test lo-phase-flat {a record with no LO fails} -body {
    gilt::lo_phase {0 1e-8} {0.5 0.5} 1e-9 5e-9
} -returnCodes error -match glob -result {*no LO fundamental*}

# -----------------------------------------------------------------------------
# DNL
# -----------------------------------------------------------------------------

proc ramp_phases {errors} {
    set out {}
    for {set k 0} {$k < 64} {incr k} {
        set e 0.0
        if {[dict exists $errors $k]} { set e [dict get $errors $k] }
        lappend out [gilt::wrap_deg [expr {33.0 + ($k + $e) * 5.625}]]
    }
    return $out
}

test dnl-ideal {ideal phases give zero DNL} -body {
    format %.6f [gilt::worst_abs [gilt::dnl [ramp_phases {}]]]
} -result 0.000000

test dnl-one-code-late {code 10 late by 0.3 LSB gives +0.3 then -0.3} -body {
    set d [gilt::dnl [ramp_phases {10 0.3}]]
    format "%.3f %.3f %.3f" [lindex $d 9] [lindex $d 10] [gilt::worst_abs $d]
} -result {0.300 -0.300 0.300}

test dnl-wrap-step {the step from code 63 to 0 counts} -body {
    set d [gilt::dnl [ramp_phases {0 -0.4}]]
    format "%.3f %.3f" [lindex $d 63] [lindex $d 0]
} -result {-0.400 0.400}

test dnl-worst-both-orders {the worst is found first or last} -body {
    set first [gilt::worst_abs [gilt::dnl [ramp_phases {1 0.2 40 0.45}]]]
    set last  [gilt::worst_abs [gilt::dnl [ramp_phases {1 0.45 40 0.2}]]]
    format "%.3f %.3f" $first $last
} -result {0.450 0.450}

test dnl-count {a sweep with a code missing fails} -body {
    gilt::dnl [lrange [ramp_phases {}] 1 end]
} -returnCodes error -match glob -result {*63 phases*}

# -----------------------------------------------------------------------------
# Gain law
# -----------------------------------------------------------------------------

proc law {a widths {errors {}}} {
    set out {}
    foreach w $widths {
        set e 0.0
        if {[dict exists $errors $w]} { set e [dict get $errors $w] }
        lappend out [expr {$a * (sin(acos(-1) * $w / 64.0) + $e)}]
    }
    return $out
}

test sine-fit-exact {an exact law fits with no error} -body {
    set w {8 12 16 20 24 28 32}
    format "%.4f %.5f" {*}[gilt::sine_fit $w [law 0.55 $w]]
} -result {0.5500 0.00000}

test sine-fit-half-width {magnitudes that follow sin(pi w/128) miss by far} -body {
    set w {8 12 16 20 24 28 32}
    set m {}
    foreach x $w { lappend m [expr {0.5 * sin(acos(-1) * $x / 128.0)}] }
    expr {[lindex [gilt::sine_fit $w $m] 1] > 0.05}
} -result 1

test sine-fit-worst-both-orders {a miss at either end of the sweep is found} -body {
    set w {8 16 24 32}
    set first [lindex [gilt::sine_fit $w [law 1.0 $w {8 0.04}]] 1]
    set last  [lindex [gilt::sine_fit $w [law 1.0 $w {32 0.04}]] 1]
    format "%.4f %.4f" $first $last
} -result {0.0374 0.0236}

test sine-fit-empty {one point cannot be fitted} -body {
    gilt::sine_fit {8} {0.1}
} -returnCodes error -match glob -result {*at least two*}

test worst-db-known {a model twice the reference is 6.02 dB off} -body {
    format %.2f [gilt::worst_db {0.2 0.4} {0.2 0.8}]
} -result 6.02

test worst-db-both-orders {a miss in either list position and either sign is found} -body {
    format "%.3f %.3f %.3f" [gilt::worst_db {1.0 1.0 1.0} {1.1 1.0 1.01}] \
        [gilt::worst_db {1.0 1.0 1.0} {1.01 1.0 0.9}] [gilt::worst_db {0.5 0.5} {0.25 0.5}]
} -result {0.828 0.915 6.021}

test worst-db-garbled {a magnitude that is not a number fails} -body {
    gilt::worst_db {1.0 1.0} {1.0 nan}
} -returnCodes error -match glob -result {*positive magnitudes*}

test worst-db-short {lists of unequal length fail} -body {
    gilt::worst_db {1.0 1.0} {1.0}
} -returnCodes error -match glob -result {*1 values against 2*}

# -----------------------------------------------------------------------------
# Weights
# -----------------------------------------------------------------------------

set settings {{0 32} {21 32} {42 20} {57 8}}

test weight-fit-exact {weights times one complex gain fit exactly} -body {
    set c [gilt::polar 0.53 1.0]
    set g {}
    foreach s $settings { lappend g [gilt::cmul $c [gilt::ideal_weight {*}$s]] }
    format "%.3f %.2f %.5f" {*}[gilt::weight_fit $settings $g]
} -result {0.530 57.30 0.00000}

test weight-fit-conjugate {weights of the wrong phase sign miss} -body {
    set g {}
    foreach s $settings { lassign [gilt::ideal_weight {*}$s] re im; lappend g [list $re [expr {-$im}]] }
    expr {[lindex [gilt::weight_fit $settings $g] 2] > 0.5}
} -result 1

test weight-fit-slipped-divider {a weight turned 90 degrees shows} -body {
    set g {}
    foreach s $settings { lappend g [gilt::ideal_weight {*}$s] }
    lset g 2 [gilt::cmul [lindex $g 2] {0 1}]
    expr {[lindex [gilt::weight_fit $settings $g] 2] > 0.3}
} -result 1

test weight-fit-scale {the error is in units of the fitted A} -body {
    # A = 0.5, one weight off by 0.01 in its real part: 0.0065 of distance
    # from the fit, which is 0.0129 of the fitted A
    set g {}
    foreach s $settings { lappend g [gilt::cmul {0.5 0} [gilt::ideal_weight {*}$s]] }
    lset g 0 0 [expr {[lindex $g 0 0] + 0.01}]
    lassign [gilt::weight_fit $settings $g] a phase error
    format "%.4f %.4f" $a $error
} -result {0.5035 0.0129}

test weight-odd-width {an odd width sits half a code later} -body {
    gilt::weight_angle 3 9
} -result 19.6875

# -----------------------------------------------------------------------------
# IIP3
# -----------------------------------------------------------------------------

test iip3-known {60 dB between tone and IM3 gives Pin + 30} -body {
    gilt::iip3_dbm -10 1.0 1.0 1e-3 1e-3
} -result 20.0

test iip3-worst-both-orders {the worse side is kept on either side} -body {
    set a [gilt::iip3_dbm -10 1.0 1.0 1e-3 1e-2]
    set b [gilt::iip3_dbm -10 1.0 1.0 1e-2 1e-3]
    list $a $b
} -result {10.0 10.0}

test iip3-zero {a missing IM3 fails} -body {
    gilt::iip3_dbm -10 1.0 1.0 0 1e-3
} -returnCodes error -match glob -result {*not positive*}

test iip3-garbled {a garbled amplitude fails} -body {
    gilt::iip3_dbm -10 1.0 abc 1e-3 1e-3
} -returnCodes error -match glob -result {*not positive*}

# -----------------------------------------------------------------------------
# Supply and edges
# -----------------------------------------------------------------------------

test drive-energy-known {1 mA into the input for 5 ns at 1 V is 1.25 pJ a 1.25 ns period} -body {
    format %.4f [expr {1e12 * [gilt::drive_energy {0 1e-9 5e-9} {-1e-3 -1e-3 -1e-3} 1.0 0 5e-9 1.25e-9]}]
} -result 1.2500

test drive-energy-returned {charge that flows back out of the input is not counted} -body {
    set times {}
    set current {}
    for {set k 0} {$k <= 16} {incr k} {
        lappend times [expr {$k * 0.3125e-9}]
        lappend current [lindex {0 -1e-3 0 1e-3} [expr {$k % 4}]]
    }
    # one triangle of 1 mA and 0.625 ns into the input each 1.25 ns
    format %.4f [expr {1e15 * [gilt::drive_energy $times $current 1.8 0 5e-9 1.25e-9]}]
} -result 562.5000

test drive-energy-scale {the energy scales with the supply, not its square} -body {
    set one [gilt::drive_energy {0 1e-9} {-1e-3 -1e-3} 1.0 0 1e-9 1e-9]
    set two [gilt::drive_energy {0 1e-9} {-1e-3 -1e-3} 2.0 0 1e-9 1e-9]
    format %.2f [expr {$two / $one}]
} -result 2.00

test drive-energy-garbled {a current that is not a number fails} -body {
    gilt::drive_energy {0 1e-9} {-1e-3 x} 1.0 0 1e-9 1e-9
} -returnCodes error -match glob -result {*non-numeric*}

test power-sign {1 mA drawn from 1.8 V is 1.8 mW} -body {
    format %.4f [gilt::power_mw {0 1e-9 2e-9} {-1e-3 -1e-3 -1e-3} 1.8 0 2e-9]
} -result 1.8000

test crossings-sense {rising and falling edges are told apart} -body {
    set t {0 1 2 3 4}
    set v {0 1 0 1 0}
    list [gilt::crossings $t $v 0.5 rise] [gilt::crossings $t $v 0.5 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test crossings-after-start {edges before the start time are left out} -body {
    gilt::crossings {0 1 2 3 4 5 6} {0 1 0 1 0 1 0} 0.5 rise 2.2
} -result {2.5 4.5}

test delay-after {delay to the next signal edge} -body {
    set t {0 1 2 3 4 5}
    format %.2f [gilt::delay_after $t {0 1 1 1 1 1} {0 0 0 1 1 1} 0.5 0]
} -result 2.00

test delay-after-none {no signal edge fails} -body {
    gilt::delay_after {0 1 2} {0 1 1} {0 0 0} 0.5 0
} -returnCodes error -match glob -result {*no signal edge*}

# -----------------------------------------------------------------------------
# Span trim
# -----------------------------------------------------------------------------

test trim-pick {the code nearest seven codes is picked} -body {
    gilt::trim_pick {0 700.0 1 620.0 2 560.0 3 520.0 4 480.0}
} -result 2

test trim-pick-reversed {order of entry does not matter} -body {
    gilt::trim_pick {4 480.0 3 520.0 2 560.0 1 620.0 0 700.0}
} -result 2

test trim-pick-empty {no spans fails} -body {
    gilt::trim_pick {}
} -returnCodes error -match glob -result {*no spans*}

# spans of a line whose span falls 25 ps a code from start_ps at code 0
proc falling_spans {start_ps} {
    set spans {}
    for {set code 0} {$code < 8} {incr code} { lappend spans $code [expr {$start_ps - 25.0 * $code}] }
    return $spans
}

proc stub_span {spans code} {
    lappend ::stub_codes $code
    return [dict get $spans $code]
}

test trim-search-falling {a falling span picks the nearest code, bracket measured} -body {
    set ::stub_codes {}
    # target 546.875: code 5 gives 545, code 6 gives 520
    lassign [gilt::trim_search [list stub_span [falling_spans 670.0]]] code spans
    list $code [lsort -integer [dict keys $spans]]
} -result {5 {3 4 5}}

test trim-search-nearest-upper {the nearer code is kept when it is the upper one} -body {
    # code 2 gives 560.0, code 3 gives 548.0
    lindex [gilt::trim_search [list stub_span {0 700.0 1 640.0 2 560.0 3 548.0 4 500.0 5 480.0 6 460.0 7 440.0}]] 0
} -result 3

test trim-search-above {spans above the target at every code pick code 7} -body {
    lindex [gilt::trim_search [list stub_span [falling_spans 900.0]]] 0
} -result 7

test trim-search-below {spans below the target at every code pick code 0} -body {
    lindex [gilt::trim_search [list stub_span [falling_spans 500.0]]] 0
} -result 0

test trim-search-backwards {a span that steps backwards stops the search} -body {
    # the carry from code 3 to 4 adds span instead of removing it
    gilt::trim_search [list stub_span {0 700.0 1 650.0 2 600.0 3 560.0 4 570.0 5 530.0 6 500.0 7 480.0}]
} -returnCodes error -match glob -result {*at code 4 is not below*}

test trim-search-garbled {a measurement that is not a number fails} -body {
    gilt::trim_search [list stub_span {0 a 1 b 2 c 3 d 4 e 5 f 6 g 7 h}]
} -returnCodes error -match glob -result {*not a span*}

test trim-monotonic-both-orders {a backward step is found at either end} -body {
    set low  [catch {gilt::trim_monotonic {0 600.0 1 610.0 2 500.0}}]
    set high [catch {gilt::trim_monotonic {0 600.0 1 550.0 2 560.0}}]
    list $low $high
} -result {1 1}

# -----------------------------------------------------------------------------
# Code mapping
# -----------------------------------------------------------------------------

test codes-even {p 57 w 8} -body {
    gilt::edge_codes 57 8
} -result {r 53 f 61 rise_coarse 6 rise_tap 5 fall_coarse 3 fall_tap 5}

test codes-odd {p 5 w 9} -body {
    gilt::edge_codes 5 9
} -result {r 1 f 10 rise_coarse 0 rise_tap 1 fall_coarse 5 fall_tap 2}

test codes-wrap {p 2 w 32 wraps the rising code} -body {
    gilt::edge_codes 2 32
} -result {r 50 f 18 rise_coarse 6 rise_tap 2 fall_coarse 6 fall_tap 2}

test codes-range {p 64 fails} -body {
    gilt::edge_codes 64 8
} -returnCodes error -match glob -result {*out of range*}

test code-for-angle-parity {odd widths use the half-code grid} -body {
    list [gilt::code_for_angle 10.0 32] [gilt::code_for_angle 10.0 31] [gilt::code_for_angle -5.625 8]
} -result {2 1 63}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

test record-good {columns by name} -body {
    set r [gilt::read_record [file join $cases record_good.txt]]
    list [gilt::column $r time] [gilt::column $r V(b)]
} -result {{0.000000000000e+00 1.000000000000e-09 2.000000000000e-09} {1.000000000000e+00 1.000000000000e+00 0.000000000000e+00}}

test record-difference {a differential column, in order} -body {
    set r [gilt::read_record [file join $cases record_good.txt]]
    gilt::difference $r v(a) v(b)
} -result {-1.0 -0.5 1.0}

test record-difference-missing {a missing column fails} -body {
    gilt::difference [gilt::read_record [file join $cases record_good.txt]] v(a) v(c)
} -returnCodes error -match glob -result {*no column*}

test record-missing {a missing record fails} -body {
    gilt::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*missing*}

test record-garbled {a garbled value fails} -body {
    gilt::read_record [file join $cases record_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test record-short-row {a short row fails} -body {
    gilt::read_record [file join $cases record_short_row.txt]
} -returnCodes error -match glob -result {*has 2 values*}

test record-no-column {an absent column fails} -body {
    gilt::column [gilt::read_record [file join $cases record_good.txt]] v(c)
} -returnCodes error -match glob -result {*no column*}

cleanupTests
