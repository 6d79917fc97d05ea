# =============================================================================
# blocks.tcl -- block runs that give the channel model its parameters
# =============================================================================

source [file join [file dirname [file normalize [info script]]] channel.tcl]

namespace eval blocks {
    variable period    5e-9
    variable lead      7.5e-9
    # Tap steps of three clocks: an edge in flight when the tap changes can
    # leave runts on dclk_p, and at ss_cold the first clean edge of a step
    # comes out about 2.9 ns after the change. Coarse steps of the divider
    # run read one LO period after a clock of settling.
    variable search_step 3.75e-9
    variable full_step   6.25e-9
    # sa and sbn ramps of the combiner run, near the divider's own edges
    variable phase_ramp  60e-12
    # tones of the combiner run, 50 mV differential peak each
    variable tones {220e6 0.05 240e6 0.05}
    variable outputs {20e6 40e6}
    variable widths {8 20 32}
    variable settle 5e-9
    variable window 50e-9
}

# -----------------------------------------------------------------------------
# Timing path: reference, span DAC, line and divider
# -----------------------------------------------------------------------------
# The line under test drives a running divider whose output feeds a combiner
# input, as in the channel; a second line on the same clock and bias loads the
# DAC as the other edge path does. Tap codes step through 0 to 7 every
# tap_step with coarse code 0, or coarse codes every coarse_step with tap 0;
# a step of 1 s holds the code.

proc blocks::step_bits {prefix count parameter} {
    variable lead
    set lines {}
    foreach bit {2 1 0} {
        set points {0 0}
        for {set s 1} {$s < $count} {incr s} {
            set before [expr {(($s - 1) >> $bit) & 1}]
            set after [expr {($s >> $bit) & 1}]
            lappend points "\{[format %.6g $lead]+$s*$parameter-25e-12\}" "\{$before*vdd\}" \
                "\{[format %.6g $lead]+$s*$parameter+25e-12\}" "\{$after*vdd\}"
        }
        lappend lines "v$prefix$bit ${prefix}${bit}_src 0 pwl([join $points { }])"
        lappend lines "r$prefix$bit ${prefix}${bit}_src $prefix$bit 1k"
    }
    return $lines
}

proc blocks::path_deck {context} {
    set lines {}
    lappend lines {*}[bench::head $context "gilt-null timing path blocks" {}]
    lappend lines ".param tr2=0 tr1=0 tr0=0 tap_step=1 coarse_step=1"
    lappend lines ""
    lappend lines "vvdd vdd 0 {vdd}"
    lappend lines "vclk clk_src 0 pulse(0 {vdd} [format %.6g $bench::clk_start] 40p 40p 585p 1.25n)"
    lappend lines "rclk clk_src clk 50"
    lappend lines "* divider held for one clock, then running"
    lappend lines "vrst rst 0 pwl(0 {vdd} [format %.6g [bench::release_time 1]] {vdd} [format %.6g [expr {[bench::release_time 1] + 40e-12}]] 0)"
    foreach bit {2 1 0} {
        lappend lines "vtr$bit tr${bit}_src 0 {tr$bit*vdd}"
        lappend lines "rtr$bit tr${bit}_src tr$bit 1k"
    }
    lappend lines {*}[step_bits tap 8 tap_step] {*}[step_bits coarse 8 coarse_step]
    lappend lines ""
    lappend lines "xref  vdd 0 iref gilt_reference"
    lappend lines "xdac  vdd 0 iref tr2 tr1 tr0 vbn vbp gilt_span_dac"
    lappend lines "xline vdd 0 clk vbn vbp tap2 tap1 tap0 dclk_p dclk_n gilt_delay_line"
    lappend lines "xdiv  vdd 0 dclk_p dclk_n rst coarse2 coarse1 coarse0 phase gilt_divider"
    lappend lines "xcomb vdd 0 phase vdd lo_p lo_n gilt_combiner"
    lappend lines "xother vdd 0 clk vbn vbp 0 0 0 other_p other_n gilt_delay_line"
    lappend lines ""
    lappend lines "* wire loads of the channel"
    foreach {net cap} {clk 15f vbn 10f vbp 10f iref 3f dclk_p 2f dclk_n 2f other_p 2f other_n 2f
                       phase 5f lo_p 4f lo_n 4f} {
        lappend lines "cw_$net $net 0 $cap"
    }
    lappend lines ".save v(clk) v(dclk_p) v(phase)"
    lappend lines ".end"
    return [join $lines \n]
}

# Delays from the clk edges to the line's matching edges, one per tap step.
# The line is longer than a clock at slow corners, so an output edge is read
# late in its step, where its edge passed the tap mux after the code changed,
# taken modulo the clock and unwrapped from tap 0, whose first edge after the
# operating point is causal.
proc blocks::tap_delays {times clk dclk level sense step count} {
    variable lead
    set clk_period $bench::clk_period
    set inputs [gilt::crossings $times $clk $level $sense]
    set outputs [gilt::crossings $times $dclk $level $sense]
    if {[llength $inputs] < 2 || [llength $outputs] < 2} { error "line: no $sense edges on clk or dclk_p" }
    set reference [lindex $inputs 0]
    set delays {}
    for {set s 0} {$s < $count} {incr s} {
        set start [expr {$lead + $s * $step + 0.5e-9}]
        set stop [expr {$lead + ($s + 1) * $step}]
        set edge ""
        foreach t $outputs { if {$t > $start && $t < $stop} { set edge $t } }
        if {$edge eq ""} { error "line: no $sense edge of dclk_p late in tap step $s" }
        set raw [expr {fmod($edge - $reference, $clk_period)}]
        if {$s == 0} {
            set expected [expr {[lindex $outputs 0] - $reference}]
        } else {
            set expected [expr {[lindex $delays end] + $gilt::code_ps * 1e-12}]
        }
        lappend delays [expr {$raw + $clk_period * round(($expected - $raw) / $clk_period)}]
    }
    return $delays
}

# Delays of each coarse code's output edges from the dclk edge that launches
# that code in a divider that never slips: the frame is set by the edges that
# launch codes 0 (dclk_p rising) and 1 (dclk_p falling), and every later code
# is read against it modulo the LO period, so a code that follows the wrong
# phase shows as an edge early or late.
proc blocks::wrap_period {t} {
    variable period
    return [expr {$t - $period * round($t / $period)}]
}

proc blocks::phase_delays {times dclk phase level step} {
    variable lead
    variable period
    set edges [dict create]
    for {set c 0} {$c < 8} {incr c} {
        set start [expr {$lead + $c * $step + $step - $period}]
        set stop [expr {$lead + ($c + 1) * $step}]
        foreach sense {rise fall} {
            set edge ""
            foreach t [gilt::crossings $times $phase $level $sense $start] {
                if {$t < $stop} { set edge $t; break }
            }
            if {$edge eq ""} { error "divider: coarse code $c gave no $sense edge" }
            dict set edges $c $sense $edge
        }
    }
    set first [dict get $edges 0 rise]
    set launch_even ""
    foreach t [gilt::crossings $times $dclk $level rise] { if {$t < $first} { set launch_even $t } }
    if {$launch_even eq ""} { error "divider: no dclk_p edge before code 0" }
    set launch_odd [lindex [gilt::crossings $times $dclk $level fall $launch_even] 0]
    if {$launch_odd eq ""} { error "divider: no dclk_p falling edge after code 0" }
    set rise_delays {}
    set fall_delays {}
    for {set c 0} {$c < 8} {incr c} {
        set launch [expr {$c % 2 ? $launch_odd - $bench::clk_period / 2 : $launch_even}]
        foreach sense {rise fall} {
            set late [expr {$sense eq "fall" ? $period / 2 : 0.0}]
            lappend ${sense}_delays [wrap_period [expr {[dict get $edges $c $sense] - $launch - $c * $bench::clk_period / 2 - $late}]]
        }
    }
    return [list $rise_delays $fall_delays]
}

proc blocks::ps {values} { return [lmap v $values { expr {$v * 1e12} }] }

proc blocks::trim_params {trim} {
    set params [dict create]
    foreach bit {2 1 0} value [bench::bits $trim 3] { dict set params tr$bit $value }
    return $params
}

# Tap delays of both edges and the span at one trim code, coarse code 0.
proc blocks::taps_at {sessionVar vdd trim} {
    upvar 1 $sessionVar session
    variable lead
    variable search_step
    set params [dict merge [trim_params $trim] [dict create tap_step $search_step coarse_step 1]]
    set record [bench::transient session $params [expr {$lead + 8 * $search_step}] $bench::step_ceiling \
                    {v(clk) v(dclk_p)} path]
    set times [gilt::column $record time]
    set clk [gilt::column $record v(clk)]
    set dclk [gilt::column $record v(dclk_p)]
    set level [expr {$vdd / 2.0}]
    set rise [ps [tap_delays $times $clk $dclk $level rise $search_step 8]]
    set fall [ps [tap_delays $times $clk $dclk $level fall $search_step 8]]
    return [dict create tap_rise_ps $rise tap_fall_ps $fall span_ps [expr {[lindex $rise 7] - [lindex $rise 0]}]]
}

# Divider delays at one trim code, tap code 0.
proc blocks::phases_at {sessionVar vdd trim} {
    upvar 1 $sessionVar session
    variable lead
    variable full_step
    set params [dict merge [trim_params $trim] [dict create tap_step 1 coarse_step $full_step]]
    set record [bench::transient session $params [expr {$lead + 8 * $full_step}] $bench::step_ceiling \
                    {v(dclk_p) v(phase)} path]
    set times [gilt::column $record time]
    lassign [phase_delays $times [gilt::column $record v(dclk_p)] [gilt::column $record v(phase)] \
                 [expr {$vdd / 2.0}] $full_step] rises falls
    return [dict create phase_rise_ps [ps $rises] phase_fall_ps [ps $falls]]
}

# The span search of the timing path, or one given trim code; returns the
# parameters of the code used.
proc blocks::timing_path {context {trim ""}} {
    set vdd [dict get $context vdd]
    set session [bench::open_session $context path [path_deck $context]]
    set found [dict create]
    set measure [list apply {{sessionVar foundVar vdd code} {
        upvar 1 $sessionVar session
        upvar 1 $foundVar found
        dict set found $code [blocks::taps_at session $vdd $code]
        return [dict get $found $code span_ps]
    }} session found $vdd]
    if {$trim eq ""} {
        lassign [gilt::trim_search $measure] trim spans
    } else {
        set spans [dict create $trim [{*}$measure $trim]]
    }
    set result [dict merge [dict get $found $trim] [phases_at session $vdd $trim]]
    dict set result trim_code $trim
    dict set result spans $spans
    bench::close_session session
    dict set result cpu_seconds [dict get $session cpu]
    return $result
}

# -----------------------------------------------------------------------------
# Combiner, quad and filter
# -----------------------------------------------------------------------------
# sa and sbn are ideal square waves with ramps near the divider's, through
# 100 ohm. Each width is held for a settle and a window of the two tones.

proc blocks::pulse_edges {width_codes} {
    variable lead
    variable period
    variable settle
    variable window
    # sa rises at lead + k T; sbn falls a width later and rises T/2 before that
    set edges {}
    set segment [expr {$settle + $window}]
    set k 0
    foreach w $width_codes {
        set cycles [expr {int(round($segment / $period))}]
        for {set n 0} {$n < $cycles} {incr n} {
            set rise [expr {$lead + $k * $segment + $n * $period}]
            lappend edges [list $rise [expr {$rise + $w * $period / 64.0}]]
        }
        incr k
    }
    return $edges
}

proc blocks::square_pwl {times_rise_fall ramp vdd_expr} {
    set points [list 0 0]
    foreach {rise fall} $times_rise_fall {
        lappend points [format %.6g [expr {$rise - $ramp / 2}]] 0 [format %.6g [expr {$rise + $ramp / 2}]] $vdd_expr
        lappend points [format %.6g [expr {$fall - $ramp / 2}]] $vdd_expr [format %.6g [expr {$fall + $ramp / 2}]] 0
    }
    return "pwl([join $points { }])"
}

proc blocks::mixer_deck {context} {
    variable period
    variable phase_ramp
    variable tones
    variable widths
    set edges [pulse_edges $widths]
    set sa {}
    set sbn {}
    foreach pair $edges {
        lassign $pair rise fall
        lappend sa $rise [expr {$rise + $period / 2}]
        lappend sbn [expr {$fall - $period / 2}] $fall
    }
    set lines {}
    lappend lines {*}[bench::head $context "gilt-null combiner, quad and filter" {}]
    lappend lines "vvdd vdd 0 {vdd}"
    lappend lines "vvcm vcm 0 {vcm}"
    lappend lines "vsa sa_src 0 [square_pwl $sa $phase_ramp {{vdd}}]"
    lappend lines "rsa sa_src sa 100"
    lappend lines "vsbn sbn_src 0 [square_pwl $sbn $phase_ramp {{vdd}}]"
    lappend lines "rsbn sbn_src sbn 100"
    lassign [bench::if_source $tones] source np nn
    lappend lines {*}$source
    lappend lines "xcomb vdd 0 sa sbn lo_p lo_n gilt_combiner"
    lappend lines "xquad 0 lo_p lo_n if_p if_n mix_p mix_n gilt_switch_quad"
    lappend lines "xfilt 0 mix_p mix_n out_p out_n gilt_output_filter"
    lappend lines "xrlp out_p vcm 0 sky130_fd_pr__res_high_po W=1.41 L=3.14"
    lappend lines "xrln out_n vcm 0 sky130_fd_pr__res_high_po W=1.41 L=3.14"
    foreach {net cap} {sa 5f sbn 5f lo_p 4f lo_n 4f mix_p 3f mix_n 3f} {
        lappend lines "cw_$net $net 0 $cap"
    }
    lappend lines ".save v(sa) v(sbn) v(lo_p) v(lo_n) v(out_p) v(out_n) v($np) v($nn)"
    lappend lines ".end"
    return [list [join $lines \n] [list v($np) v($nn)]]
}

# Pulse edges of lo_p - lo_n against sa and sbn, and the transfer from the
# source at each tone, for every width of the run.
proc blocks::mixer {context} {
    variable lead
    variable period
    variable tones
    variable outputs
    variable widths
    variable settle
    variable window
    set vdd [dict get $context vdd]
    set level [expr {$vdd / 2.0}]
    lassign [mixer_deck $context] text source
    set session [bench::open_session $context mixer $text]
    set segment [expr {$settle + $window}]
    set record [bench::transient session {} [expr {$lead + [llength $widths] * $segment}] $bench::step_ceiling \
                    [list v(sa) v(sbn) v(lo_p) v(lo_n) v(out_p) v(out_n) {*}$source] mixer]
    bench::close_session session

    set times [gilt::column $record time]
    set lo [gilt::difference $record v(lo_p) v(lo_n)]
    set sa [gilt::column $record v(sa)]
    set sbn [gilt::column $record v(sbn)]
    set out [gilt::difference $record v(out_p) v(out_n)]
    set src [gilt::difference $record {*}$source]
    set result [dict create cpu_seconds [dict get $session cpu]]
    set k 0
    foreach w $widths {
        set t0 [expr {$lead + $k * $segment + $settle}]
        set t1 [expr {$t0 + $window}]
        # one pulse in the middle of the window
        set sa_rise [lindex [gilt::crossings $times $sa $level rise [expr {$t0 + $window / 2}]] 0]
        set start [lindex [gilt::crossings $times $lo 0.0 rise [expr {$sa_rise - 0.5e-9}]] 0]
        set end [lindex [gilt::crossings $times $lo 0.0 fall $start] 0]
        set sbn_fall [lindex [gilt::crossings $times $sbn $level fall [expr {$end - 1.0e-9}]] 0]
        foreach value [list $sa_rise $start $end $sbn_fall] {
            if {$value eq ""} { error "mixer: width $w gave no LO pulse" }
        }
        set gains {}
        foreach {freq peak} $tones f_out $outputs {
            lappend gains [lindex [gilt::transfers $times $out $f_out $freq $t0 $t1 $src] 0]
        }
        dict set result $w [dict create rise [expr {($start - $sa_rise) * 1e12}] \
                                fall [expr {($end - $sbn_fall) * 1e12}] \
                                width [expr {($end - $start) * 1e12}] \
                                centre [expr {fmod(($start + $end) / 2.0, $period) * 1e12}] \
                                gains $gains]
        incr k
    }
    return $result
}

# Model parameters of the quad and filter: a single pole from the two tones'
# magnitudes, and A0 and phi0 by least squares over the widths below 32,
# against the measured pulse widths.
proc blocks::mixer_parameters {mixer} {
    variable outputs
    variable widths
    set pi [expr {acos(-1.0)}]
    set period_ps [expr {$blocks::period * 1e12}]
    lassign $outputs f_low f_high
    # w = 32 has its own combiner offsets and sits on the flat top of the law
    set below [lsearch -all -inline -not -exact $widths 32]
    set ratios {}
    foreach w $below {
        lassign [dict get $mixer $w gains] low high
        lappend ratios [expr {[gilt::cabs $high] / [gilt::cabs $low]}]
    }
    set r2 [expr {pow(([tcl::mathop::+ {*}$ratios]) / [llength $ratios], 2)}]
    if {$r2 >= 1.0 || $r2 <= pow($f_low / $f_high, 2)} { error "mixer: tone ratio [expr {sqrt($r2)}] gives no single pole" }
    set pole [expr {sqrt(($f_low**2 - $f_high**2 * $r2) / ($r2 - 1.0))}]

    set num 0.0
    set den 0.0
    set re 0.0
    set im 0.0
    foreach w $below {
        set pulse [dict get $mixer $w]
        set s [expr {sin($pi * [dict get $pulse width] / $period_ps)}]
        foreach gain [dict get $pulse gains] f $outputs {
            set h [expr {1.0 / hypot(1.0, $f / $pole)}]
            set num [expr {$num + [gilt::cabs $gain] * $s * $h}]
            set den [expr {$den + ($s * $h) ** 2}]
            set angle [expr {[gilt::carg $gain] + atan($f / $pole) - 2 * $pi * [dict get $pulse centre] / $period_ps}]
            set re [expr {$re + cos($angle)}]
            set im [expr {$im + sin($angle)}]
        }
    }
    set rises [lmap w $below { dict get $mixer $w rise }]
    set falls [lmap w $below { dict get $mixer $w fall }]
    return [dict create \
        combiner_rise_ps [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}] \
        combiner_fall_ps [expr {[tcl::mathop::+ {*}$falls] / [llength $falls]}] \
        combiner_rise_32_ps [dict get $mixer 32 rise] \
        combiner_fall_32_ps [dict get $mixer 32 fall] \
        gain [expr {$num / $den}] \
        gain_phase_deg [expr {atan2($im, $re) * 180.0 / $pi}] \
        filter_pole_hz $pole]
}

# -----------------------------------------------------------------------------
# All blocks
# -----------------------------------------------------------------------------

proc blocks::parameters {context {trim ""}} {
    set path [timing_path $context $trim]
    set mixer [mixer $context]
    set parameters [mixer_parameters $mixer]
    foreach key {trim_code tap_rise_ps tap_fall_ps phase_rise_ps phase_fall_ps} {
        dict set parameters $key [dict get $path $key]
    }
    return [dict create parameters $parameters path $path mixer $mixer \
                cpu_seconds [expr {[dict get $path cpu_seconds] + [dict get $mixer cpu_seconds]}]]
}
