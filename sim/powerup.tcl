# =============================================================================
# powerup.tcl -- channel from a supply ramp with the clock running
# =============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib channel.tcl]

set context [bench::context]
set vdd [dict get $context vdd]
set setting {21 20}
set period 5e-9
set windows 4
# The 16-code slip that this run looks for is far above the error of a 50 ps
# step ceiling, and 4 us of the whole channel at 20 ps would take hours.
set bench::step_ceiling 50e-12

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# The reference run releases rst_n two cycles after an operating point at
# full supply. The power-up run ramps vdd from 0 in 1 us with the clock and
# code words following the supply, and releases rst_n 3 us after the ramp, on
# a clock cycle of the same count modulo four, so both runs must give the
# same LO phase. Both read the LO at the same time after their release.

set window [expr {$windows * $period}]
set first 10e-9
set run [bench::setting_run $setting 3]
set options [dict create title "gilt-null power-up" runs [list $run] nsteps 1 first $first step $window \
                 stop [expr {$first + $window}] vdd $vdd saves {v(xdut.lo_p) v(xdut.lo_n) v(vdd)}]
set deck [bench::deck $context $options]

set cycle 2
while {[bench::release_time $cycle] < 4e-6} { incr cycle 4 }
set release [bench::release_time $cycle]
set offset [expr {$release - [dict get $run release]}]

# supply ramp, and every bench source scaled by the supply
set lines {}
foreach line [split $deck \n] {
    if {[regexp {^vvdd vdd 0 } $line]} {
        lappend lines "vvdd vdd 0 pwl(0 0 1u {vdd})"
    } elseif {[regexp {^vclk clk_src 0 pulse\(0 \{vdd\} (.*)\)$} $line -> rest]} {
        lappend lines "vclkn clk_unit 0 pulse(0 1 $rest)" "bclk clk_src 0 v=v(vdd)*v(clk_unit)"
    } elseif {[regexp {^vrst rst_src 0 } $line]} {
        lappend lines "vrstn rst_unit 0 pwl(0 0 {trel} 0 {trel+40p} 1)" "brst rst_src 0 v=v(vdd)*v(rst_unit)"
    } elseif {[regexp {^v(tr|rt|ft|rc|fc)([0-2]) (\S+) 0 (?:pwl\(0 )?\{([a-z0-9]+)\*vdd\}\)?$} $line -> prefix bit node name]} {
        lappend lines "b$prefix$bit $node 0 v=v(vdd)*$name"
    } elseif {[regexp {^v(tr|rt|ft|rc|fc)[0-2] } $line]} {
        error "power-up: code source '$line' is not a constant"
    } else {
        lappend lines $line
    }
}
set powerup [join $lines \n]

# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

proc pulse_figures {record t0 count} {
    global period vdd
    set times [gilt::column $record time]
    set lo [gilt::difference $record v(xdut.lo_p) v(xdut.lo_n)]
    set rises [gilt::crossings $times [gilt::column $record v(xdut.lo_p)] [expr {$vdd / 2}] rise $t0]
    set falls [gilt::crossings $times [gilt::column $record v(xdut.lo_p)] [expr {$vdd / 2}] fall [lindex $rises 0]]
    if {[llength $rises] < 2 || [llength $falls] < 1} { error "no LO pulses after [expr {$t0 * 1e9}] ns" }
    set width [expr {([lindex $falls 0] - [lindex $rises 0]) / ($gilt::code_ps * 1e-12)}]
    set phase [gilt::lo_phase $times $lo [expr {$t0 + ($count - 1) * $period}] $period]
    return [list $width $phase]
}

set session [bench::open_session $context reference $deck]
set record [bench::run_case session $run $options]
lassign [pulse_figures $record $first $windows] reference_width reference_phase
set reference_seconds [bench::close_session session]
set reference_cpu [dict get $session cpu]

set session [bench::open_session $context powerup $powerup]
dict set run release $release
dict set run stop [expr {$first + $offset + $window}]
set record [bench::run_case session $run $options]
lassign [pulse_figures $record [expr {$first + $offset}] $windows] width phase
set seconds [bench::close_session session]

# a slip of one clock turns the phase by 90 degrees and moves the width 16 codes
set shift [expr {[gilt::wrap_deg [expr {$phase - $reference_phase + 180.0}]] - 180.0}]
bench::figure width_codes $width
bench::figure reference_width_codes $reference_width
bench::figure phase_shift_lsb [expr {$shift / $gilt::lsb_deg}]
bench::figure release_us [expr {$release * 1e6}]
bench::figure run_seconds [expr {$seconds + $reference_seconds}]
bench::figure cpu_seconds [expr {[dict get $session cpu] + $reference_cpu}]
