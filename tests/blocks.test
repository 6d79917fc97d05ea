# =============================================================================
# blocks.test -- readings of the model's block runs on known waveforms
# =============================================================================

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib blocks.tcl]

# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------
# A square wave of period P that rises at r and falls at f (modulo P), with
# 20 ps ramps centred on the crossings, sampled every 2 ps.

proc square {t rise fall period} {
    set ramp 20e-12
    set u [expr {fmod($t - $rise + 100 * $period, $period)}]
    set high [expr {fmod($fall - $rise + 100 * $period, $period)}]
    # time before the rise counts negative, so both ramps are whole
    if {$u > ($period + $high) / 2} { set u [expr {$u - $period}] }
    return [expr {1.8 * min(1.0, max(0.0, min($u, $high - $u) / $ramp + 0.5))}]
}

proc grid {stop} {
    set times {}
    for {set k 0} {$k * 2e-12 <= $stop} {incr k} { lappend times [expr {$k * 2e-12}] }
    return $times
}

set clk_rise [expr {$bench::clk_start + 20e-12}]

proc clock_wave {times delay} {
    global clk_rise
    lmap t $times { square $t [expr {$clk_rise + $delay}] [expr {$clk_rise + 625e-12 + $delay}] 1.25e-9 }
}

# A line whose delay follows the tap code in force when each clk edge is
# 0.5 ns old, as a tap mux does.
proc line_wave {times delays late_fall} {
    global clk_rise
    set out {}
    foreach t $times {
        set edge [expr {$clk_rise + 1.25e-9 * floor(($t - $clk_rise) / 1.25e-9)}]
        set value 0.0
        foreach shift {0 1 2} {
            set e [expr {$edge - $shift * 1.25e-9}]
            # the operating point holds clk and the line low
            if {$e < $clk_rise} break
            set step [expr {min(7, max(0, int(floor(($e + 0.5e-9 - $blocks::lead) / $blocks::search_step))))}]
            set d [expr {[lindex $delays $step] * 1e-12}]
            if {$t >= $e + $d - 10e-12} {
                set value [square $t [expr {$e + $d}] [expr {$e + 625e-12 + $d + $late_fall}] 1.25e-9]
                break
            }
        }
        lappend out $value
    }
    return $out
}

proc rounded {values} { lmap v $values { format %.1f [expr {$v * 1e12}] } }

# -----------------------------------------------------------------------------
# Tap delays
# -----------------------------------------------------------------------------

set tap_stop [expr {$blocks::lead + 8 * $blocks::search_step}]
set tap_times [grid $tap_stop]
set tap_clk [clock_wave $tap_times 0]

test tap-delays-known {a line of 700 ps plus 80 ps a tap reads back} -body {
    set delays {700 780 860 940 1020 1100 1180 1260}
    rounded [blocks::tap_delays $tap_times $tap_clk [line_wave $tap_times $delays 0] 0.9 rise $blocks::search_step 8]
} -result {700.0 780.0 860.0 940.0 1020.0 1100.0 1180.0 1260.0}

test tap-delays-past-a-clock {delays longer than a clock unwrap from tap 0} -body {
    set delays {1100 1170 1260 1330 1400 1480 1560 1640}
    rounded [blocks::tap_delays $tap_times $tap_clk [line_wave $tap_times $delays 0] 0.9 rise $blocks::search_step 8]
} -result {1100.0 1170.0 1260.0 1330.0 1400.0 1480.0 1560.0 1640.0}

test tap-delays-falling {falling edges read their own delay, rising edges theirs} -body {
    set delays {700 780 860 940 1020 1100 1180 1260}
    set wave [line_wave $tap_times $delays 30e-12]
    list [lindex [rounded [blocks::tap_delays $tap_times $tap_clk $wave 0.9 rise $blocks::search_step 8]] 3] \
         [lindex [rounded [blocks::tap_delays $tap_times $tap_clk $wave 0.9 fall $blocks::search_step 8]] 3]
} -result {940.0 970.0}

test tap-delays-dead-line {a line that never switches fails} -body {
    blocks::tap_delays $tap_times $tap_clk [lrepeat [llength $tap_times] 0.0] 0.9 rise $blocks::search_step 8
} -returnCodes error -match glob -result {*no rise edges*}

# -----------------------------------------------------------------------------
# Divider delays
# -----------------------------------------------------------------------------
# dclk_p is clk 700 ps later; code c rises 625 c + 450 ps + offset(c) after
# the first clock edge, read in its own step.

set phase_stop [expr {$blocks::lead + 8 * $blocks::full_step}]
set phase_times [grid $phase_stop]
set phase_dclk [clock_wave $phase_times 700e-12]

proc divider_wave {times rises falls} {
    global clk_rise
    set out {}
    foreach t $times {
        set c [expr {min(7, max(0, int(floor(($t - $blocks::lead) / $blocks::full_step))))}]
        set r [expr {$clk_rise + 700e-12 + $c * 625e-12 + 450e-12 + [lindex $rises $c] * 1e-12}]
        set f [expr {$r + 2.5e-9 + ([lindex $falls $c] - [lindex $rises $c]) * 1e-12}]
        lappend out [square $t $r $f 5e-9]
    }
    return $out
}

test phase-delays-known {each code's own offset reads back on both edges} -body {
    set rises {0 5 10 15 20 25 30 35}
    set falls {3 6 9 12 15 18 21 24}
    lassign [blocks::phase_delays $phase_times $phase_dclk [divider_wave $phase_times $rises $falls] 0.9 $blocks::full_step] r f
    list [rounded $r] [rounded $f]
} -result {{450.0 455.0 460.0 465.0 470.0 475.0 480.0 485.0} {453.0 456.0 459.0 462.0 465.0 468.0 471.0 474.0}}

test phase-delays-swapped {codes 3 and 4 following each other's phase read one edge late and early} -body {
    set offsets {0 0 0 625 -625 0 0 0}
    lassign [blocks::phase_delays $phase_times $phase_dclk [divider_wave $phase_times $offsets $offsets] 0.9 $blocks::full_step] r f
    rounded $r
} -result {450.0 450.0 450.0 1075.0 -175.0 450.0 450.0 450.0}

test phase-delays-stopped {a divider output that stops fails} -body {
    blocks::phase_delays $phase_times $phase_dclk [lrepeat [llength $phase_times] 1.8] 0.9 $blocks::full_step
} -returnCodes error -match glob -result {*gave no rise edge*}

# -----------------------------------------------------------------------------
# Quad and filter
# -----------------------------------------------------------------------------
# Gains of A0 sin(pi W/T) e^(j (2 pi tc/T + phi0)) / (1 + j f/fp) at two tones.

proc mixer_case {a0 phi0_deg pole} {
    set pi [expr {acos(-1.0)}]
    set mixer [dict create]
    foreach w {8 20 32} rise {250 260 270} fall {240 250 200} centre {1000 1500 2000} {
        set width [expr {$w * 78.125}]
        set gains {}
        foreach f {20e6 40e6} {
            set magnitude [expr {$a0 * sin($pi * $width / 5000.0) / hypot(1.0, $f / $pole)}]
            set angle [expr {2 * $pi * $centre / 5000.0 + $phi0_deg * $pi / 180.0 - atan($f / $pole)}]
            lappend gains [gilt::polar $magnitude $angle]
        }
        dict set mixer $w [dict create rise $rise fall $fall width $width centre $centre gains $gains]
    }
    return $mixer
}

test mixer-parameters-known {gain, phase and pole of a known quad read back} -body {
    set p [blocks::mixer_parameters [mixer_case 0.54 -30.0 110e6]]
    format "%.4f %.2f %.2f %.1f %.1f %.1f %.1f" [dict get $p gain] [dict get $p gain_phase_deg] \
        [expr {[dict get $p filter_pole_hz] / 1e6}] [dict get $p combiner_rise_ps] [dict get $p combiner_fall_ps] \
        [dict get $p combiner_rise_32_ps] [dict get $p combiner_fall_32_ps]
} -result {0.5400 -30.00 110.00 255.0 245.0 270.0 200.0}

test mixer-parameters-pole-sign {a lower pole is read lower, not mirrored} -body {
    set low [dict get [blocks::mixer_parameters [mixer_case 0.54 0.0 60e6]] filter_pole_hz]
    set high [dict get [blocks::mixer_parameters [mixer_case 0.54 0.0 200e6]] filter_pole_hz]
    format "%.1f %.1f" [expr {$low / 1e6}] [expr {$high / 1e6}]
} -result {60.0 200.0}

test mixer-parameters-no-pole {a higher tone that comes out larger fails} -body {
    set mixer [mixer_case 0.54 0.0 110e6]
    dict set mixer 20 gains [lreverse [dict get $mixer 20 gains]]
    dict set mixer 8 gains [lreverse [dict get $mixer 8 gains]]
    blocks::mixer_parameters $mixer
} -returnCodes error -match glob -result {*gives no single pole*}

cleanupTests
