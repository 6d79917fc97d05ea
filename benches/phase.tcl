# =============================================================================
# phase.tcl -- 64-code phase sweep at width code 20
# =============================================================================

source [file join [file dirname [file normalize [info script]]] lib channel.tcl]

set trim ""
foreach {option value} [bench::accuracy $argv] {
    switch -- $option {
        --trim  { set trim $value }
        default { error "unknown option $option" }
    }
}

set context [bench::context]
set vdd [dict get $context vdd]
set width 20
set first 10e-9
set step 6.25e-9
set period 5e-9

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# Eight tap pairs, each after its own reset; within a pair the coarse codes
# step every 6.25 ns and the LO is read over the last 5 ns of each step.

set runs {}
for {set tap 0} {$tap < 8} {incr tap} {
    set steps {}
    set codes {}
    for {set coarse 0} {$coarse < 8} {incr coarse} {
        set p [expr {(8 * $coarse + $tap + $width / 2) % 64}]
        set edges [gilt::edge_codes $p $width]
        if {[dict get $edges rise_tap] != $tap} { error "code $p does not sit on tap $tap" }
        lappend steps [list [dict get $edges rise_coarse] [dict get $edges fall_coarse]]
        lappend codes $p
        set fall_tap [dict get $edges fall_tap]
    }
    lappend runs [dict create trim 0 rise_tap $tap fall_tap $fall_tap \
                      release [bench::release_time 2] steps $steps codes $codes]
}

set options [dict create title "gilt-null phase sweep" runs $runs nsteps 8 first $first \
                 step $step stop [expr {$first + 8 * $step}] vdd $vdd \
                 saves {v(xdut.lo_p) v(xdut.lo_n) v(xdut.xrise.dclk_p) v(xdut.xfall.dclk_p)}]
set session [bench::open_session $context phase [bench::deck $context $options]]

# -----------------------------------------------------------------------------
# Trim
# -----------------------------------------------------------------------------

if {$trim eq ""} {
    lassign [bench::trim_search session $options] trim spans
} else {
    set spans [dict create $trim [bench::line_span session $options $trim]]
}

# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------

set phases [lrepeat 64 {}]
foreach run $runs {
    dict set run trim $trim
    set record [bench::run_case session $run $options]
    set times [gilt::column $record time]
    set lo [gilt::difference $record v(xdut.lo_p) v(xdut.lo_n)]
    set k 0
    foreach p [dict get $run codes] {
        set t0 [expr {$first + $k * $step + ($step - $period)}]
        lset phases $p [gilt::lo_phase $times $lo $t0 $period]
        incr k
    }
}
set seconds [bench::close_session session]

set dnl [gilt::dnl $phases]
set f [open [file join [dict get $context dir] phases.txt] w]
puts $f "# code phase_deg dnl_lsb (step to the next code); trim $trim"
for {set p 0} {$p < 64} {incr p} { puts $f [format "%2d %9.3f %7.3f" $p [lindex $phases $p] [lindex $dnl $p]] }
close $f

bench::figure dnl_lsb [gilt::worst_abs $dnl]
bench::figure trim_code $trim
bench::figure span_ps [dict get $spans $trim]
bench::figure run_seconds $seconds
bench::figure cpu_seconds [dict get $session cpu]
