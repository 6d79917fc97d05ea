#!/usr/bin/env tclsh
# =============================================================================
# divider_char.tcl -- divider and reset retime characterisation
# =============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set outdir  [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/sim"}]]
set chosen  [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : {tt ss_cold ff_hot}}]
set pdkroot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models  $pdkroot/sky130A/libs.tech/combined

set divider_net $root/build/xschem/gilt_divider.spice
set retime_net  $root/build/xschem/gilt_reset_retime.spice

proc check_netlists {} {
    foreach net [list $::divider_net $::retime_net] {
        if {![file exists $net]} { error "missing netlist $net, run make netlist first" }
    }
}

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# d0 is the line insertion delay at tap 0, the early end of the capture window.

set corners {
    tt      {fet tt res nom  rescap typical cap nom  temp 27  vdd 1.80 d0 0.70}
    ss_cold {fet ss res high rescap high    cap high temp -40 vdd 1.62 d0 0.95}
    ff_hot  {fet ff res low  rescap low     cap low  temp 85  vdd 1.98 d0 0.50}
}

set period   1.25
set lo       5.0
set step     0.625
set line_max 0.547
set edge     0.040

proc header {corner} {
    global corners models
    set c [dict get $corners $corner]
    set fet [dict get $c fet]
    set rc  res_[dict get $c rescap]__cap_[dict get $c rescap]
    set lines [list "* $corner" \
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach part [list parameters_fet_$fet parameters_res_[dict get $c res] parameters_cap_[dict get $c cap] \
                      models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $models/continuous/$part.spice"
    }
    lappend lines ".include $models/corners/$fet.spice" \
        ".include $models/corners/$fet/specialized_cells.spice" \
        ".include $models/rescap/$rc.spice" ".include $models/rescap/${rc}__lin.spice" \
        ".option seed=1" ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]"
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# Running and reading
# -----------------------------------------------------------------------------

set cpu_log {}

proc run_deck {name text} {
    global outdir cpu_log
    set deck $outdir/$name.sp
    set f [open $deck w]; puts $f $text; close $f
    set start [clock milliseconds]
    # ngspice can return nonzero on warnings, so the data file is the judge
    catch {exec ngspice -b $name.sp >& $outdir/$name.log}
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu $seconds
    set f [open $outdir/$name.log]; set log [read $f]; close $f
    if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> analysis]} { set cpu $analysis }
    lappend cpu_log [list $name $cpu $seconds]
    if {![file exists $outdir/$name.txt]} { error "$name produced no data, see $name.log" }
    return [read_data $outdir/$name.txt]
}

proc read_data {path} {
    set f [open $path]; set lines [split [string trim [read $f]] \n]; close $f
    set names [lindex $lines 0]
    set data [dict create]
    foreach n $names { dict set data $n {} }
    set columns [llength $names]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $columns} { error "garbled row in $path" }
        foreach n $names v $line { dict lappend data $n $v }
    }
    if {[llength [dict get $data time]] < 10} { error "too few rows in $path" }
    return $data
}

proc crossings {data node level direction {from 0} {to 1e9}} {
    set times [dict get $data time]
    set values [dict get $data $node]
    set found {}
    set t0 [lindex $times 0]; set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up   [expr {$v0 < $level && $v >= $level}]
        set down [expr {$v0 > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set tc [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
            if {$tc >= $from * 1e-9 && $tc <= $to * 1e-9} { lappend found [expr {$tc * 1e9}] }
        }
        set t0 $t; set v0 $v
    }
    return $found
}

proc average {data node from to} {
    set times [dict get $data time]
    set values [dict get $data $node]
    set sum 0.0
    set t0 [lindex $times 0]; set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set a [expr {max($t0, $from * 1e-9)}]; set b [expr {min($t, $to * 1e-9)}]
        if {$b > $a && $t > $t0} {
            set va [expr {$v0 + ($v - $v0) * ($a - $t0) / ($t - $t0)}]
            set vb [expr {$v0 + ($v - $v0) * ($b - $t0) / ($t - $t0)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t; set v0 $v
    }
    return [expr {$sum / (($to - $from) * 1e-9)}]
}

proc first_after {times t} {
    foreach x $times { if {$x > $t} { return $x } }
    error "no edge after $t ns"
}

proc last_before {times t} {
    set best ""
    foreach x $times { if {$x <= $t} { set best $x } }
    if {$best eq ""} { error "no edge before $t ns" }
    return $best
}

proc spiceinit {} {
    global outdir
    set f [open $outdir/.spiceinit w]
    puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $f
}

# -----------------------------------------------------------------------------
# Bench pieces
# -----------------------------------------------------------------------------
# Every clock and input is an ideal source with 40 ps edges behind 50 ohm.

proc clock_source {name node delay vdd {invert 0}} {
    global period edge
    set high [expr {$period / 2 - $edge}]
    lassign [expr {$invert ? [list $vdd 0] : [list 0 $vdd]}] v1 v2
    return "V$name ${node}_src 0 PULSE($v1 $v2 ${delay}n ${edge}n ${edge}n ${high}n ${period}n)\nR$name ${node}_src ${node}_in 50\nV${name}_sense ${node}_in $node 0"
}

proc step_source {name node points} {
    return "V$name ${node}_src 0 PWL($points)\nR$name ${node}_src $node 50"
}

proc code_points {changes vdd bit} {
    global edge
    set points "0 [expr {([lindex $changes 1] >> $bit) & 1 ? $vdd : 0}]"
    set level [expr {([lindex $changes 1] >> $bit) & 1}]
    foreach {t code} [lrange $changes 2 end] {
        set new [expr {($code >> $bit) & 1}]
        if {$new != $level} {
            append points " ${t}n [expr {$level * $vdd}] [expr {$t + $edge}]n [expr {$new * $vdd}]"
            set level $new
        }
    }
    return $points
}

# -----------------------------------------------------------------------------
# Main run: retime, divider A at d0 and divider B at d0 + 547 ps
# -----------------------------------------------------------------------------
# The first clk rising edge crosses 50% at 0.52 ns. rst_n is released at the
# falling edge before rising edge 9, which launches rst at 11.77 ns.

set launch_index 9
set start_offset 0.52
set window       {20 40}
set code_start   40
set code_dwell   10
set code_skew    0.31
set stop         [expr {$code_start + 7 * $code_dwell + 2}]

proc main_deck {corner} {
    global corners divider_net retime_net period edge launch_index start_offset window
    global code_start code_dwell code_skew stop line_max
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set d0 [dict get $c d0]
    set release [expr {$start_offset + ($launch_index - 0.5) * $period - $edge / 2}]
    set changes [list 0 0]
    for {set code 1} {$code < 8} {incr code} {
        lappend changes [expr {$code_start + ($code - 1) * $code_dwell + $code_skew}] $code
    }
    set text "divider characterisation, main run, $corner\n[header $corner]"
    append text "\n.include $divider_net\n.include $retime_net\n"
    append text "
Vretime vdd_retime 0 {vdd}
Vdivider_a vdd_a 0 {vdd}
Vdivider_b vdd_b 0 {vdd}
[clock_source clk clk 0.5 $vdd]
[step_source rst_n rst_n "0 0 ${release}n 0 [expr {$release + $edge}]n $vdd"]
[clock_source clk_ap dclk_pa [expr {0.5 + $d0}] $vdd]
[clock_source clk_an dclk_na [expr {0.5 + $d0}] $vdd 1]
[clock_source clk_bp dclk_pb [expr {0.5 + $d0 + $line_max}] $vdd]
[clock_source clk_bn dclk_nb [expr {0.5 + $d0 + $line_max}] $vdd 1]
[step_source code2 code2 [code_points $changes $vdd 2]]
[step_source code1 code1 [code_points $changes $vdd 1]]
[step_source code0 code0 [code_points $changes $vdd 0]]

xretime vdd_retime 0 clk rst_n rst gilt_reset_retime
xdiva vdd_a 0 dclk_pa dclk_na rst code2 code1 code0 phase_a gilt_divider
xdivb vdd_b 0 dclk_pb dclk_nb rst 0 0 0 phase_b gilt_divider
Cwire rst 0 15f
Cload_a phase_a 0 10f
Cload_b phase_b 0 10f

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(rst) v(dclk_pa) v(dclk_pb) v(xdiva.hold) v(xdivb.hold) v(phase_a) v(phase_b) v(xdivb.ph0)
+ v(xdiva.ph0) v(xdiva.ph1) v(xdiva.ph2) v(xdiva.ph3) v(xdiva.ph4) v(xdiva.ph5) v(xdiva.ph6) v(xdiva.ph7)
+ v(dclk_na)
+ i(vretime) i(vdivider_a) i(vdivider_b) i(vclk_sense) i(vclk_ap_sense) i(vclk_an_sense)
tran 10p ${stop}n 0 10p
let q_clk = abs(i(vclk_sense))
let q_rails = abs(i(vclk_ap_sense)) + abs(i(vclk_an_sense))
wrdata divider_main_$corner.txt v(clk) v(rst) v(dclk_pa) v(dclk_pb) v(xdiva.hold) v(xdivb.hold)
+ v(phase_a) v(phase_b) v(xdivb.ph0) v(xdiva.ph0) v(xdiva.ph1) v(xdiva.ph2) v(xdiva.ph3) v(xdiva.ph4)
+ v(xdiva.ph5) v(xdiva.ph6) v(xdiva.ph7) i(vretime) i(vdivider_a) i(vdivider_b) q_clk q_rails
rusage
.endc
.end"
    return $text
}

proc retime_tcq {corner data} {
    global corners period launch_index start_offset
    set half [expr {[dict get $corners $corner vdd] / 2}]
    set launch [expr {$start_offset + $launch_index * $period}]
    set rst_fall [first_after [crossings $data v(rst) $half fall] [expr {$launch - 0.1}]]
    return [expr {($rst_fall - $launch) * 1000}]
}

proc main_figures {corner data} {
    global corners period lo step launch_index start_offset window code_start code_dwell code_skew stop line_max
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set d0 [dict get $c d0]
    set half [expr {$vdd / 2}]
    set launch [expr {$start_offset + $launch_index * $period}]
    set r [dict create]

    # retime and capture
    dict set r retime_tcq_ps [retime_tcq $corner $data]
    foreach side {a b} node {v(dclk_pa) v(dclk_pb)} {
        set release [first_after [crossings $data v(xdiv$side.hold) $half fall] $launch]
        set capture [last_before [crossings $data $node $half rise] $release]
        dict set r capture_tcq_${side}_ps [expr {($release - $capture) * 1000}]
        dict set r capture_edge_${side}_ns $capture
    }

    # line delays as driven
    foreach side {a b} node {v(dclk_pa) v(dclk_pb)} extra [list 0 $line_max] {
        set rail [first_after [crossings $data $node $half rise] [expr {$launch + $d0 + $extra - 0.3}]]
        dict set r line_delay_${side}_ps [expr {($rail - $launch) * 1000}]
    }

    # start latency and common start
    set capture_a [dict get $r capture_edge_a_ns]
    set first_a [first_after [crossings $data v(xdiva.ph0) $half rise] $capture_a]
    set first_b [first_after [crossings $data v(xdivb.ph0) $half rise] [dict get $r capture_edge_b_ns]]
    dict set r start_edges [expr {round(($first_a - $capture_a) / $period)}]
    set cycle_a [expr {round(($first_a - $d0 - $start_offset) / $period)}]
    set cycle_b [expr {round(($first_b - $d0 - $line_max - $start_offset) / $period)}]
    dict set r start_cycle_a $cycle_a
    dict set r start_cycle_b $cycle_b
    dict set r same_start [expr {$cycle_a == $cycle_b ? "yes" : "no"}]

    # phase spacing and duty at code 0
    lassign $window from to
    set rises {}; set falls {}
    for {set k 0} {$k < 8} {incr k} {
        lappend rises [crossings $data v(xdiva.ph$k) $half rise $from $to]
        lappend falls [crossings $data v(xdiva.ph$k) $half fall $from $to]
    }
    set reference [lindex $rises 0 0]
    set worst 0.0; set worst_fall 0.0; set worst_duty 0.0
    for {set k 0} {$k < 8} {incr k} {
        set rise [first_after [lindex $rises $k] [expr {$reference - 0.1}]]
        set fall [first_after [lindex $falls $k] $rise]
        set next [first_after [lindex $rises [expr {($k + 1) % 8}]] [expr {$reference - 0.1}]]
        if {$k == 7} { set next [first_after [lindex $rises 0] [expr {$rise}]] }
        set spacing [expr {($next - $rise) * 1000 - $step * 1000}]
        set fall_next [first_after [lindex $falls [expr {($k + 1) % 8}]] [expr {$fall - 0.1}]]
        set fall_spacing [expr {($fall_next - $fall) * 1000 - $step * 1000}]
        set duty [expr {($fall - $rise) / $lo * 100}]
        dict set r spacing_ps_$k [format %.2f $spacing]
        dict set r duty_$k [format %.3f $duty]
        if {abs($spacing) > abs($worst)} { set worst $spacing }
        if {abs($fall_spacing) > abs($worst_fall)} { set worst_fall $fall_spacing }
        if {abs($duty - 50) > abs($worst_duty)} { set worst_duty [expr {$duty - 50}] }
    }
    dict set r spacing_worst_ps $worst
    dict set r spacing_fall_worst_ps $worst_fall
    dict set r duty_worst_pct $worst_duty

    # mux delay for every code
    set delays {}; set fall_delays {}
    for {set code 0} {$code < 8} {incr code} {
        if {$code == 0} { lassign $window from to } else {
            set from [expr {$code_start + ($code - 1) * $code_dwell + $code_skew + $lo}]
            set to [expr {$from + $code_dwell - $lo}]
        }
        set out_rise [lindex [crossings $data v(phase_a) $half rise $from $to] 0]
        set out_fall [lindex [crossings $data v(phase_a) $half fall $from $to] 0]
        if {$out_rise eq "" || $out_fall eq ""} { error "$corner: no output edge for code $code" }
        set in_rise [last_before [crossings $data v(xdiva.ph$code) $half rise] $out_rise]
        set in_fall [last_before [crossings $data v(xdiva.ph$code) $half fall] $out_fall]
        set delay [expr {($out_rise - $in_rise) * 1000}]
        lappend delays $delay
        lappend fall_delays [expr {($out_fall - $in_fall) * 1000}]
        dict set r mux_delay_ps_$code [format %.2f $delay]
        set high [expr {$out_fall - $out_rise}]
        if {$high < 0} { set high [expr {$high + $lo}] }
        dict set r mux_out_high_error_ps_$code [format %.2f [expr {($high - $lo / 2) * 1000}]]
    }
    set sorted [lsort -real $delays]
    dict set r mux_spread_ps [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    set sorted [lsort -real $fall_delays]
    dict set r mux_fall_spread_ps [expr {[lindex $sorted end] - [lindex $sorted 0]}]

    # ring undisturbed by code changes
    # The window opens 50 ps early so that the first edge survives the round trip through ns.
    set edges [crossings $data v(xdiva.ph0) $half rise [expr {$first_a - 0.05}] $stop]
    set jitter 0.0
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set error [expr {abs($b - $a - $lo) * 1000}]
        if {$error > $jitter} { set jitter $error }
    }
    dict set r ring_period_error_ps $jitter
    dict set r ring_edges [llength $edges]

    # output settled one LO period after each change
    set settled yes
    for {set code 1} {$code < 8} {incr code} {
        set change [expr {$code_start + ($code - 1) * $code_dwell + $code_skew}]
        set reference [expr {[dict get $r mux_delay_ps_$code] / 1000.0}]
        set inputs [crossings $data v(xdiva.ph$code) $half rise $change [expr {$change + $code_dwell}]]
        foreach t [crossings $data v(phase_a) $half rise [expr {$change + $lo}] [expr {$change + $code_dwell}]] {
            set near [last_before $inputs $t]
            if {abs($t - $near - $reference) > 0.01} { set settled no }
        }
    }
    dict set r code_change_settled $settled

    # power over the window
    lassign $window from to
    dict set r power_divider_a_uw [expr {-[average $data i(vdivider_a) $from $to] * $vdd * 1e6}]
    dict set r power_divider_b_uw [expr {-[average $data i(vdivider_b) $from $to] * $vdd * 1e6}]
    dict set r power_retime_uw [expr {-[average $data i(vretime) $from $to] * $vdd * 1e6}]
    # An ideal ramp behind 50 ohm charges a gate almost without loss, so the
    # input power is taken as the C V^2 f that a CMOS driver would spend.
    dict set r power_clk_input_uw [expr {[average $data q_clk $from $to] * $vdd / 2 * 1e6}]
    dict set r power_rails_a_uw [expr {[average $data q_rails $from $to] * $vdd / 2 * 1e6}]
    return $r
}

# -----------------------------------------------------------------------------
# Retime start from forced initial states
# -----------------------------------------------------------------------------
# rst must be high after the second rising clk edge (1.77 ns) whatever the
# operating point left in the flop, so each state is forced with .ic.

set retime_states {
    master0_slave0 {0 0}
    master0_slave1 {0 1}
    master1_slave0 {1 0}
    master1_slave1 {1 1}
    midrail        {0.5 0.5}
}

proc retime_deck {corner state} {
    global corners retime_net retime_states
    set vdd [dict get $corners $corner vdd]
    lassign [dict get $retime_states $state] master slave
    set text "divider characterisation, retime start, $corner $state\n[header $corner]"
    append text "\n.include $retime_net\n"
    append text "
Vretime vdd_retime 0 {vdd}
[clock_source clk clk 0.5 $vdd]
Vrst_n rst_n 0 0
xretime vdd_retime 0 clk rst_n rst gilt_reset_retime
Cwire rst 0 20f
.ic v(xretime.master)=[expr {$master * $vdd}] v(xretime.master_n)=[expr {(1 - $master) * $vdd}]
+ v(xretime.slave)=[expr {$slave * $vdd}] v(xretime.slave_n)=[expr {(1 - $slave) * $vdd}]

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(rst)
tran 10p 5n 0 10p
wrdata divider_retime_${corner}_$state.txt v(clk) v(rst)
rusage
.endc
.end"
    return $text
}

# -----------------------------------------------------------------------------
# Capture flop setup and hold by bisection
# -----------------------------------------------------------------------------
# The flop is inside the divider, so its output is read at the internal hold
# net. Setup passes when hold settles within 1.1 times the tcq of a long setup.
# Hold passes when hold never leaves the old level during the capture cycle.

set test_edge 4.27

proc capture_deck {corner name rst_from offset} {
    global corners divider_net test_edge edge
    set vdd [dict get $corners $corner vdd]
    set change [expr {$test_edge + $offset / 1000.0 - $edge / 2}]
    set rst_to [expr {$vdd - $rst_from}]
    set text "divider characterisation, capture, $corner\n[header $corner]"
    append text "\n.include $divider_net\n"
    append text "
Vdivider vdd_a 0 {vdd}
[clock_source clk_p dclk_p 0.5 $vdd]
[clock_source clk_n dclk_n 0.5 $vdd 1]
[step_source rst rst "0 $rst_from ${change}n $rst_from [expr {$change + $edge}]n $rst_to"]
Cwire rst 0 15f
xdiv vdd_a 0 dclk_p dclk_n rst 0 0 0 phase gilt_divider
Cload phase 0 10f

.control
set wr_singlescale
set wr_vecnames
save v(dclk_p) v(rst) v(xdiv.hold)
tran 10p [expr {$test_edge + 0.9}]n 0 10p
wrdata $name.txt v(dclk_p) v(rst) v(xdiv.hold)
rusage
.endc
.end"
    return $text
}

proc capture_result {corner name rst_from offset} {
    global corners test_edge
    set vdd [dict get $corners $corner vdd]
    set data [run_deck $name [capture_deck $corner $name $rst_from $offset]]
    set direction [expr {$rst_from > 0 ? "fall" : "rise"}]
    set other [expr {$rst_from > 0 ? "rise" : "fall"}]
    set moved [crossings $data v(xdiv.hold) [expr {$vdd / 2}] $direction [expr {$test_edge - 0.3}] 1e3]
    set wrong [crossings $data v(xdiv.hold) [expr {$vdd / 2}] $other [expr {$test_edge - 0.3}] 1e3]
    if {[llength $wrong] > 0 && [llength $moved] > 0 && [lindex $wrong 0] < [lindex $moved 0]} {
        error "$name: hold moved the wrong way"
    }
    return [expr {[llength $moved] ? ([lindex $moved 0] - $test_edge) * 1000 : 1e9}]
}

# Halves the interval from a passing to a failing offset. A boundary that the
# search never brackets lies outside the range and gives no figure.
proc search {good bad steps test} {
    set range [list $good $bad]
    set moved_good 0
    set moved_bad 0
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {($good + $bad) / 2.0}]
        if {[{*}$test $i $middle]} {
            set good $middle
            set moved_good 1
        } else {
            set bad $middle
            set moved_bad 1
        }
    }
    if {!($moved_good && $moved_bad)} {
        error "search: no boundary between [lindex $range 0] and [lindex $range 1]"
    }
    return $good
}

proc capture_pass {corner kind tag rst_from reference i offset} {
    set tcq [capture_result $corner divider_capture_${corner}_${tag}_${kind}_$i $rst_from $offset]
    if {$kind eq "setup"} { return [expr {$tcq < 1.1 * $reference}] }
    return [expr {$tcq > 600}]
}

proc bisect {corner kind rst_from} {
    set tag [expr {$rst_from > 0 ? "release" : "assert"}]
    set reference {}
    if {$kind eq "setup"} {
        set reference [capture_result $corner divider_capture_${corner}_${tag}_ref $rst_from -500]
        if {$reference > 1e8} { error "$corner: capture fails with 500 ps of setup" }
        lassign {-500.0 150.0} good bad
    } else {
        lassign {300.0 -400.0} good bad
    }
    if {[catch {search $good $bad 8 [list capture_pass $corner $kind $tag $rst_from $reference]} good]} {
        error "$corner $kind $tag: $good"
    }

    # setup is the data lead before the clock, hold the lag after it
    if {$kind eq "setup"} { return [list [expr {-$good}] $reference] }
    return [list $good {}]
}

# -----------------------------------------------------------------------------
# Corner loop
# -----------------------------------------------------------------------------
# Runs only as the main script, so that other scripts can source the procs.

if {[info script] eq $::argv0} {
    check_netlists
    file mkdir $outdir
    cd $outdir
    spiceinit
    set report {}
    foreach corner $chosen {
        if {![dict exists $corners $corner]} { error "unknown corner $corner" }
        set figures [main_figures $corner [run_deck divider_main_$corner [main_deck $corner]]]

        set worst_start 0.0
        set vdd [dict get $corners $corner vdd]
        foreach state [dict keys $retime_states] {
            set data [run_deck divider_retime_${corner}_$state [retime_deck $corner $state]]
            set high [crossings $data v(rst) [expr {$vdd / 2}] rise]
            set low [crossings $data v(rst) [expr {$vdd / 2}] fall 0.1]
            set last_rise [expr {[llength $high] ? [lindex $high end] : 0.0}]
            set final [lindex [dict get $data v(rst)] end]
            if {$final < 0.9 * $vdd || ([llength $low] && [lindex $low end] > $last_rise)} { set last_rise 1e9 }
            if {$last_rise > $worst_start} { set worst_start $last_rise }
            dict set figures retime_high_ns_$state [format %.3f $last_rise]
        }
        dict set figures retime_high_after_two_edges [expr {$worst_start < 1.77 + 0.8 ? "yes" : "no"}]

        foreach kind {setup hold} {
            foreach rst_from [list $vdd 0] tag {release assert} {
                lassign [bisect $corner $kind $rst_from] value reference
                dict set figures capture_${kind}_${tag}_ps $value
                if {$reference ne ""} { dict set figures capture_tcq_${tag}_ps $reference }
            }
        }

        # window check with the worst of both directions
        set setup [expr {max([dict get $figures capture_setup_release_ps], [dict get $figures capture_setup_assert_ps])}]
        set hold [expr {max([dict get $figures capture_hold_release_ps], [dict get $figures capture_hold_assert_ps])}]
        set tcq [dict get $figures retime_tcq_ps]
        set d0 [expr {[dict get $corners $corner d0] * 1000}]
        dict set figures window_early_margin_ps [expr {$d0 - $tcq - $setup}]
        dict set figures window_late_margin_ps [expr {1250 + $tcq - $d0 - 547 - $hold}]

        dict for {key value} $figures {
            if {[string is double -strict $value]} { set value [format %.2f $value] }
            lappend report [format "%-8s %-36s %s" $corner $key $value]
        }
    }

    # report and run times

    set f [open $outdir/divider_char.txt w]
    foreach line $report { puts $line; puts $f $line }
    foreach entry $cpu_log {
        lassign $entry name cpu wall
        set line [format "cpu %-44s %8.1f s analysis %8.1f s wall" $name $cpu $wall]
        puts $f $line
    }
    close $f
    set total 0.0
    foreach entry $cpu_log { set total [expr {$total + [lindex $entry 1]}] }
    puts [format "analysis time of %d runs: %.1f s" [llength $cpu_log] $total]
}
