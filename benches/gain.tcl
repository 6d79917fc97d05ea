# =============================================================================
# gain.tcl -- gain against width code, rising edge on tap 7
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib blocks.tcl]
source [file join $here lib model.tcl]

bench::accuracy_only $argv
set context [bench::context]
set vdd [dict get $context vdd]
set tone 240e6
set output 40e6
set first 10e-9
set settle 5e-9
set window 25e-9
set step [expr {$settle + $window}]
set peak 0.1

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# The rising edge stays on code 7, so widths that share a falling tap differ
# only in the falling coarse code and are stepped within one run.

set runs {}
for {set group 0} {$group < 8} {incr group} {
    set steps {}
    set widths {}
    for {set width 8} {$width <= 32} {incr width} {
        if {$width % 8 != $group} continue
        set edges [gilt::edge_codes [expr {(7 + $width / 2) % 64}] $width]
        if {[dict get $edges r] != 7} { error "width $width does not start on code 7" }
        lappend steps [list [dict get $edges rise_coarse] [dict get $edges fall_coarse]]
        lappend widths $width
        set fall_tap [dict get $edges fall_tap]
    }
    lappend runs [dict create trim 0 rise_tap 7 fall_tap $fall_tap release [bench::release_time 2] \
                      steps $steps widths $widths stop [expr {$first + [llength $steps] * $step}]]
}
set options [dict create title "gilt-null gain law" runs $runs nsteps 4 first $first step $step \
                 stop [expr {$first + 4 * $step}] vdd $vdd tones [list $tone $peak]]
lassign [bench::source_nodes $options] source_p source_n
dict set options saves [list v(out_p) v(out_n) v(if_p) v(if_n) v($source_p) v($source_n) \
                            v(xdut.xrise.dclk_p) v(xdut.xfall.dclk_p)]
set session [bench::open_session $context gain [bench::deck $context $options]]

lassign [bench::trim_search session $options] trim spans

set widths {}
set magnitudes {}
set pin_magnitudes {}
foreach run $runs {
    dict set run trim $trim
    set record [bench::run_case session $run $options]
    set times [gilt::column $record time]
    set out [gilt::difference $record v(out_p) v(out_n)]
    set pins [gilt::difference $record v(if_p) v(if_n)]
    set source [gilt::difference $record v($source_p) v($source_n)]
    set k 0
    foreach width [dict get $run widths] {
        set t0 [expr {$first + $k * $step + $settle}]
        set t1 [expr {$t0 + $window}]
        lappend widths $width
        lassign [gilt::transfers $times $out $output $tone $t0 $t1 $source $pins] from_source from_pins
        lappend magnitudes [gilt::cabs $from_source]
        lappend pin_magnitudes [gilt::cabs $from_pins]
        incr k
    }
}
set seconds [bench::close_session session]

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------
# The model's parameters come from block runs at the channel's trim code,
# never from the sweep above, and its gain is read at the same codes.

set blocks [blocks::parameters $context $trim]
set parameters [file join [dict get $context dir] channel.par]
model::write_parameters $parameters [dict get $blocks parameters]
set cases {}
foreach width $widths {
    set edges [gilt::edge_codes [expr {(7 + $width / 2) % 64}] $width]
    lappend cases [list [dict get $edges rise_coarse] [dict get $edges rise_tap] \
                       [dict get $edges fall_coarse] [dict get $edges fall_tap]]
}
set model_magnitudes {}
foreach result [model::gain_sweep [dict get $context root] $parameters [dict get $context dir] $cases $output] {
    lassign $result width_ps centre_ps re im
    lappend model_magnitudes [expr {hypot($re, $im)}]
}
set model_error [gilt::worst_db $magnitudes $model_magnitudes]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# The law is read against the source voltage, because an array sums the
# antennas' sources and the quad's loading of the source is part of each
# weight. The if-pin law is printed beside it.
lassign [gilt::sine_fit $widths $magnitudes] amplitude error
lassign [gilt::sine_fit $widths $pin_magnitudes] pin_amplitude pin_error
set f [open [file join [dict get $context dir] gain.txt] w]
puts $f "# w |G| law |G_pins| |G_model|; gain from the source voltage; trim $trim; fitted A $amplitude"
set rows [lsort -integer -index 0 [lmap w $widths m $magnitudes q $pin_magnitudes g $model_magnitudes {list $w $m $q $g}]]
foreach row $rows {
    lassign $row width magnitude pin_magnitude model
    puts $f [format "%2d %.5f %.5f %.5f %.5f" $width $magnitude [expr {$amplitude * sin(acos(-1) * $width / 64.0)}] \
                 $pin_magnitude $model]
}
close $f

bench::figure sine_error $error
bench::figure sine_error_pins $pin_error
bench::figure model_error_db $model_error
bench::figure amplitude $amplitude
bench::figure amplitude_pins $pin_amplitude
bench::figure trim_code $trim
bench::figure run_seconds $seconds
bench::figure cpu_seconds [expr {[dict get $session cpu] + [dict get $blocks cpu_seconds]}]
bench::figure model_cpu_seconds [dict get $blocks cpu_seconds]
