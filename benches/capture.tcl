# =============================================================================
# capture.tcl -- reset capture with the two lines on taps 0 and 7
# =============================================================================

source [file join [file dirname [file normalize [info script]]] lib channel.tcl]

bench::accuracy_only $argv
set context [bench::context]
set vdd [dict get $context vdd]
set first 15e-9
set window 15e-9

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# (3, 7) captures the release on tap 0 for the rising path and tap 7 for the
# falling one; (11, 9) the other way round. A divider that starts a clock late
# or early moves the width by 16 codes.

set settings {{3 7} {11 9}}
set runs [lmap setting $settings { bench::setting_run $setting 3 }]
set options [dict create title "gilt-null reset capture" runs $runs nsteps 1 first $first step $window \
                 stop [expr {$first + $window}] vdd $vdd saves {v(xdut.lo_p)}]
set session [bench::open_session $context capture [bench::deck $context $options]]

set worst 0.0
foreach run $runs setting $settings {
    set record [bench::run_case session $run $options]
    set times [gilt::column $record time]
    set lo [gilt::column $record v(xdut.lo_p)]
    set rises [gilt::crossings $times $lo [expr {$vdd / 2}] rise $first]
    set falls [gilt::crossings $times $lo [expr {$vdd / 2}] fall [lindex $rises 0]]
    if {[llength $rises] < 2 || [llength $falls] < 2} { error "setting $setting: no LO pulses after [expr {$first * 1e9}] ns" }
    set width [expr {([lindex $falls 0] - [lindex $rises 0]) / ($gilt::code_ps * 1e-12)}]
    set miss [expr {$width - [lindex $setting 1]}]
    bench::figure width_codes_p[lindex $setting 0] $width
    if {abs($miss) > abs($worst)} { set worst $miss }
}
set seconds [bench::close_session session]

bench::figure width_error_codes $worst
bench::figure run_seconds $seconds
bench::figure cpu_seconds [dict get $session cpu]
