# =============================================================================
# weight.tcl -- complex weights of four settings, gain and power
# =============================================================================

source [file join [file dirname [file normalize [info script]]] lib channel.tcl]

bench::accuracy_only $argv
set context [bench::context]
set vdd [dict get $context vdd]
set settings {{0 32} {21 32} {42 20} {57 8}}
set tone 220e6
set output 20e6
set first 20e-9
set window 50e-9
# 100 mV differential peak from the source
set peak 0.1

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# Each setting after its own reset, so a divider that slips on release shows
# as a weight error against the common phase.

set runs [lmap setting $settings { bench::setting_run $setting 0 }]
set options [dict create title "gilt-null weights" runs $runs nsteps 1 first $first step $window \
                 stop [expr {$first + $window}] vdd $vdd tones [list $tone $peak]]
lassign [bench::source_nodes $options] source_p source_n
dict set options saves [list v(out_p) v(out_n) v(if_p) v(if_n) v($source_p) v($source_n) i(vvdd) \
                            i(vclk) v(xdut.xrise.dclk_p) v(xdut.xfall.dclk_p)]
set session [bench::open_session $context weight [bench::deck $context $options]]

lassign [bench::trim_search session $options] trim spans

set gains {}
set pin_gains {}
set power 0.0
set clock_energy 0.0
foreach run $runs setting $settings {
    dict set run trim $trim
    set record [bench::run_case session $run $options]
    set times [gilt::column $record time]
    set out [gilt::difference $record v(out_p) v(out_n)]
    set source [gilt::difference $record v($source_p) v($source_n)]
    set t1 [expr {$first + $window}]
    lassign [gilt::transfers $times $out $output $tone $first $t1 $source [gilt::difference $record v(if_p) v(if_n)]] \
        from_source from_pins
    lappend gains $from_source
    lappend pin_gains $from_pins
    set power [expr {$power + [gilt::power_mw $times [gilt::column $record i(vvdd)] $vdd $first $t1] / [llength $settings]}]
    set clock_energy [expr {$clock_energy + [gilt::drive_energy $times [gilt::column $record i(vclk)] $vdd \
                                                 $first $t1 $bench::clk_period] / [llength $settings]}]

    # IF straight through the quad at w = 8, where the LO's mean is largest
    if {[lindex $setting 1] == 8} {
        lassign [gilt::transfers $times $out $tone $tone $first $t1 $source] through
        set feedthrough [expr {20 * log10([gilt::cabs $through])}]
    }
}
set seconds [bench::close_session session]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# Weights are read against the source voltage, the conversion gain against
# the if pins.
lassign [gilt::weight_fit $settings $gains] amplitude phase error
set pin_error [lindex [gilt::weight_fit $settings $pin_gains] 2]
set full {}
foreach setting $settings gain $pin_gains {
    if {[lindex $setting 1] == 32} { lappend full [gilt::cabs $gain] }
}
set f [open [file join [dict get $context dir] weights.txt] w]
puts $f "# p w |G| angle_deg |G_pins|; gain from the source voltage; trim $trim; fitted A $amplitude, phase $phase"
foreach setting $settings gain $gains pin_gain $pin_gains {
    puts $f [format "%2d %2d %.5f %8.2f %.5f" {*}$setting [gilt::cabs $gain] [expr {[gilt::carg $gain] * 180 / acos(-1)}] [gilt::cabs $pin_gain]]
}
close $f

bench::figure gain_db [expr {20 * log10([tcl::mathfunc::min {*}$full])}]
bench::figure weight_error $error
bench::figure weight_error_pins $pin_error
bench::figure power_mw $power
bench::figure feedthrough_db $feedthrough
bench::figure clock_energy_pj [expr {$clock_energy * 1e12}]
bench::figure trim_code $trim
bench::figure run_seconds $seconds
bench::figure cpu_seconds [dict get $session cpu]
