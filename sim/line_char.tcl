#!/usr/bin/env tclsh
# =============================================================================
# line_char.tcl -- delay line characterisation at corners and trim codes
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# name       fet  res   cap   temp  vdd
set corners {
    tt           tt   nom   nom    27  1.80
    ss_cold      ss   high  high  -40  1.62
    ff_hot       ff   low   low    85  1.98
    ss_hot_lv    ss   nom   nom    85  1.62
    ff_hot_lv    ff   nom   nom    85  1.62
    ff_cold_hv   ff   nom   nom   -40  1.98
    ss_cold_rlow ss   low   low   -40  1.62
    ff_hot_rhigh ff   high  high   85  1.98
}

proc corner_info {name} {
    foreach {n fet res cap temp vdd} $::corners {
        if {$n eq $name} { return [list $fet $res $cap $temp $vdd] }
    }
    error "unknown corner $name"
}

proc header {name} {
    lassign [corner_info $name] fet res cap temp vdd
    set rescap [dict create nom typical high high low low]
    set m $::models
    set text "* $name\n"
    foreach p {MC_MM_SWITCH MC_PR_SWITCH} { append text ".param $p=0\n" }
    foreach p {corner_factor process_mc_factor mismatch_factor} { append text ".param $p=1\n" }
    append text ".include $m/continuous/parameters_fet_$fet.spice\n"
    append text ".include $m/continuous/parameters_res_$res.spice\n"
    append text ".include $m/continuous/parameters_cap_$cap.spice\n"
    foreach part {global fet bjt diodes resistors capacitors} {
        append text ".include $m/continuous/models_$part.spice\n"
    }
    append text ".include $m/corners/$fet.spice\n"
    append text ".include $m/corners/$fet/specialized_cells.spice\n"
    set r [dict get $rescap $res]
    set c [dict get $rescap $cap]
    append text ".include $m/rescap/res_${r}__cap_${c}.spice\n"
    append text ".include $m/rescap/res_${r}__cap_${c}__lin.spice\n"
    append text ".option seed=1\n.temp $temp\n.param vdd=$vdd\n"
    return $text
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
# One ngspice process per corner steps the trim word and the tap word with
# alterparam and reset. The reference starts from a set operating point, and
# every run checks that iref is live.

# GILT_EXTRACTED names a folder of extracted netlists (signoff extract --to);
# a cell found there replaces its schematic netlist, and the report names the
# view of every cell.
proc netlist {cell} {
    if {[info exists ::env(GILT_EXTRACTED)] && $::env(GILT_EXTRACTED) ne ""} {
        set path [file normalize [file join $::env(GILT_EXTRACTED) $cell.spice]]
        if {[file exists $path]} { return $path }
    }
    return [file join $::root build xschem $cell.spice]
}

proc views {} {
    lmap cell {gilt_reference gilt_span_dac gilt_delay_line} {
        set view [expr {[string match */build/xschem/* [netlist $cell]] ? "schematic" : "extracted"}]
        list $cell $view
    }
}

proc deck {corner codes taps stages} {
    set text "line characterisation $corner\n"
    append text [header $corner]
    foreach cell {gilt_reference gilt_span_dac gilt_delay_line} {
        append text ".include [netlist $cell]\n"
    }
    append text {
.param code=0 tap=0
.param t0={floor(code/1)-2*floor(code/2)} t1={floor(code/2)-2*floor(code/4)} t2={floor(code/4)}
.param s0={floor(tap/1)-2*floor(tap/2)} s1={floor(tap/2)-2*floor(tap/4)} s2={floor(tap/4)}

* supplies
VDD     vdd     0       {vdd}
VDDL    vddl    0       {vdd}
VSS     vss     0       0
VT0     trim0   0       {t0*vdd}
VT1     trim1   0       {t1*vdd}
VT2     trim2   0       {t2*vdd}
VS0     sel0    0       {s0*vdd}
VS1     sel1    0       {s1*vdd}
VS2     sel2    0       {s2*vdd}

* bias
XREF    vdd vss irefm gilt_reference
VMEAS   irefm   iref    0
XDAC    vdd vss iref trim2 trim1 trim0 vbn vbp gilt_span_dac

* line under test and its divider clock loads
VCLK    clksrc  0       pulse(0 {vdd} 0.2n 40p 40p 0.585n 1.25n)
RCLK    clksrc  clk     50
XLINE   vddl vss clk vbn vbp sel2 sel1 sel0 dp dn gilt_delay_line
CDP     dp      0       20f
CDN     dn      0       20f

* gate load of the second line
CBN     vbn     vss     0.2p
CBP     vbp     vdd     0.3p

.nodeset v(xref.n1)=0.6 v(xref.pg)=0.8 v(xref.sx)={vdd}
}
    append text ".save v(clk) v(dp) v(dn) i(VDDL) i(VDD) i(VMEAS)"
    if {$stages} {
        append text " v(xline.pre)"
        for {set k 0} {$k < 8} {incr k} { append text " v(xline.t$k)" }
    }
    append text "\n\n.control\nset noaskquit\n"
    foreach code $codes {
        foreach tap $taps {
            append text "alterparam code=$code\nalterparam tap=$tap\nreset\n"
            append text "tran 2p 4.6n 0 10p\n"
            append text "meas tran top max v(dp) from=1.5n to=4.6n\nlet half = top / 2\n"
            append text "meas tran bottom min v(dp) from=1.5n to=4.6n\n"
            append text "meas tran clk_rise when v(clk)=half rise=2\n"
            append text "meas tran clk_fall when v(clk)=half fall=2\n"
            append text "meas tran p_rise when v(dp)=half rise=1 td=clk_rise\n"
            append text "meas tran n_fall when v(dn)=half fall=1 td=clk_rise\n"
            append text "meas tran p_fall when v(dp)=half fall=1 td=clk_fall\n"
            append text "meas tran n_rise when v(dn)=half rise=1 td=clk_fall\n"
            append text "meas tran clk_first when v(clk)=half rise=1\n"
            append text "meas tran p_first when v(dp)=half rise=1\n"
            append text "meas tran i_line avg i(VDDL) from=2.1n to=4.6n\n"
            append text "meas tran i_bias avg i(VDD) from=2.1n to=4.6n\n"
            append text "meas tran i_ref avg i(VMEAS) from=2.1n to=4.6n\n"
            append text "echo \"RUN $code $tap \$&clk_rise \$&clk_fall \$&p_rise \$&n_fall"
            append text " \$&p_fall \$&n_rise \$&i_line \$&i_bias \$&i_ref \$&top \$&bottom \$&clk_first \$&p_first\"\n"
            if {$stages && $tap == 0} {
                for {set k 0} {$k < 8} {incr k} {
                    set in [expr {$k == 0 ? "xline.pre" : "xline.t[expr {$k - 1}]"}]
                    append text "meas tran in_rise when v($in)=half rise=2\n"
                    append text "meas tran out_fall when v(xline.t$k)=half fall=1 td=in_rise\n"
                    append text "meas tran in_fall when v($in)=half fall=2\n"
                    append text "meas tran out_rise when v(xline.t$k)=half rise=1 td=in_fall\n"
                    append text "echo \"STAGE $code $k \$&in_rise \$&out_fall \$&in_fall \$&out_rise\"\n"
                }
            }
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# -----------------------------------------------------------------------------
# Run and parse
# -----------------------------------------------------------------------------

proc run_deck {folder name text} {
    file mkdir $folder
    set spiceinit [open [file join $folder .spiceinit] w]
    puts $spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $spiceinit
    set path [file join $folder $name.sp]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    set start [clock milliseconds]
    set status [catch {exec sh -c "cd [list $folder] && ngspice -b $name.sp > $name.log 2>&1"} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set log [open [file join $folder $name.log]]
    set lines [split [read $log] \n]
    close $log
    return [list $lines $seconds]
}

proc numbers {fields} {
    foreach f $fields {
        if {![string is double -strict $f]} { return 0 }
    }
    return 1
}

# Delay of a tap in ps on the second clock edge, taken modulo the clock
# period nearest to the delay of the first edge, because a slow tap lands
# after the next clock edge. The line is static before the first edge, so
# that delay is unambiguous.
proc unwrap {raw first} {
    set period 1250.0
    set turns [expr {round(($first - $raw) / $period)}]
    return [expr {$raw + $turns * $period}]
}

# The two rails' edges may be read on neighbouring clock edges.
proc rail_skew {raw} {
    return [expr {$raw - 1250.0 * round($raw / 1250.0)}]
}

# The divider takes its even phases from the rise of dclk_p after a rising
# clk edge and its odd phases from the rise of dclk_n after a falling one.
# Returns in ps how much later than half a clock period the odd phase comes.
proc spacing_error {clk_rise clk_fall p_rise n_rise} {
    set raw [expr {(($n_rise - $clk_fall) - ($p_rise - $clk_rise)) * 1e12}]
    return [rail_skew $raw]
}

# Even and odd taps' mean spacing errors split into the part that changes
# sign with the tap parity (a duty offset or rail skew, which moves every
# step) and the part that keeps it (a duty alternation, which moves the wraps
# from tap 7). Takes a list of tap and error pairs.
proc spacing_parts {errors} {
    set even {}
    set odd {}
    foreach {tap error} $errors {
        if {$tap % 2} { lappend odd $error } else { lappend even $error }
    }
    if {![llength $even] || ![llength $odd]} { error "spacing_parts: needs even and odd taps" }
    set e [expr {[tcl::mathop::+ {*}$even] / double([llength $even])}]
    set o [expr {[tcl::mathop::+ {*}$odd] / double([llength $odd])}]
    return [list [expr {($e - $o) / 2.0}] [expr {($e + $o) / 2.0}]]
}

# An output that stops short of either rail gives no edge worth reading.
proc swinging {top bottom vdd} {
    if {![string is double -strict $top] || ![string is double -strict $bottom]} {
        error "swinging: levels must be numbers"
    }
    expr {$top >= 0.8 * $vdd && $bottom <= 0.2 * $vdd}
}

# Returns a dict keyed by code with taps, delays, skews, powers and stages.
proc parse {lines vdd} {
    set result [dict create]
    set failures 0
    foreach line $lines {
        if {[string match "RUN *" $line]} {
            set f [lrange $line 1 end]
            lassign $f code tap
            if {[llength $f] != 15 || ![numbers [lrange $f 2 end]]} { incr failures; continue }
            lassign [lrange $f 2 end] clk_rise clk_fall p_rise n_fall p_fall n_rise i_line i_bias i_ref top bottom clk_first p_first
            if {![swinging $top $bottom $vdd] || $i_ref < 1e-6} { incr failures; continue }
            set first [expr {($p_first - $clk_first) * 1e12}]
            dict set result $code tap $tap [list \
                [unwrap [expr {($p_rise - $clk_rise) * 1e12}] $first] \
                [expr {($p_fall - $clk_fall) * 1e12}] \
                [rail_skew [expr {($p_rise - $n_fall) * 1e12}]] \
                [rail_skew [expr {($p_fall - $n_rise) * 1e12}]] \
                [expr {-$i_line * $vdd * 1e3}] \
                [expr {-$i_bias * $vdd * 1e3}] \
                [expr {$i_ref * 1e6}] \
                [spacing_error $clk_rise $clk_fall $p_rise $n_rise]]
        } elseif {[string match "STAGE *" $line]} {
            set f [lrange $line 1 end]
            lassign $f code k
            if {[llength $f] != 6 || ![numbers [lrange $f 2 end]]} { incr failures; continue }
            lassign [lrange $f 2 end] in_rise out_fall in_fall out_rise
            dict set result $code stage $k [list [expr {($out_fall - $in_rise) * 1e12}] \
                                                 [expr {($out_rise - $in_fall) * 1e12}]]
        }
    }
    dict set result failures $failures
    return $result
}

# Summary of one code: unwrapped delays, span, steps and worst figures.
proc summary {result code} {
    set delays {}
    set spacings {}
    set skew 0.0
    set power 0.0
    set bias 0.0
    set iref 0.0
    if {![dict exists $result $code tap]} { return {} }
    set taps [lsort -integer [dict keys [dict get $result $code tap]]]
    foreach tap $taps {
        lassign [dict get $result $code tap $tap] rise fall skew_rise skew_fall p b i spacing
        lappend spacings $tap $spacing
        lappend delays $tap $rise
        foreach s [list $skew_rise $skew_fall] {
            if {abs($s) > abs($skew)} { set skew $s }
        }
        set power [expr {max($power, $p)}]
        set bias $b
        set iref $i
    }
    set stepsList {}
    for {set j 0} {$j + 2 < [llength $delays]} {incr j 2} {
        set t0 [lindex $delays $j]
        set t1 [lindex $delays [expr {$j + 2}]]
        if {$t1 == $t0 + 1} {
            lappend stepsList [expr {[lindex $delays [expr {$j + 3}]] - [lindex $delays [expr {$j + 1}]]}]
        }
    }
    set d [dict create {*}$delays]
    set summary [dict create delays $delays skew $skew power $power bias $bias iref $iref steps $stepsList \
                     spacings $spacings]
    if {[catch {spacing_parts $spacings} parts] == 0} {
        lassign $parts offset alternation
        dict set summary spacing_offset $offset
        dict set summary spacing_alternation $alternation
    }
    if {[dict exists $d 0]} { dict set summary d0 [dict get $d 0] }
    if {[dict exists $d 0] && [dict exists $d 7]} {
        dict set summary span [expr {[dict get $d 7] - [dict get $d 0]}]
    }
    if {[llength $stepsList]} {
        dict set summary spread [expr {[tcl::mathfunc::max {*}$stepsList] - [tcl::mathfunc::min {*}$stepsList]}]
    }
    set mismatch 0.0
    if {[dict exists $result $code stage]} {
        dict for {k pair} [dict get $result $code stage] {
            lassign $pair fall_delay rise_delay
            if {abs($fall_delay - $rise_delay) > abs($mismatch)} {
                set mismatch [expr {$fall_delay - $rise_delay}]
            }
        }
        dict set summary mismatch $mismatch
    }
    return $summary
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc main {argv} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join $::root build sim]}]
    set folder [file normalize $folder]
    file mkdir $folder
    set report [open [file join $folder line_char.txt] w]
    set status 0
    puts $report "views: [join [lmap pair [views] {join $pair { }}] {, }]"
    foreach corner {tt ss_cold ff_hot} {
        set vdd [lindex [corner_info $corner] 4]
        lassign [run_deck $folder line_$corner [deck $corner {0 3 7} {0 1 2 3 4 5 6 7} 1]] lines seconds
        set result [parse $lines $vdd]
        set failures [dict get $result failures]
        puts $report [format "%s  cpu %.0f s  failed runs %d" $corner $seconds $failures]
        if {$failures} { set status 1 }
        foreach code {0 3 7} {
            set s [summary $result $code]
            if {$s eq "" || ![dict exists $s span]} {
                puts $report [format "  code %d  no result" $code]
                set status 1
                continue
            }
            set taps {}
            foreach {tap delay} [dict get $s delays] { lappend taps [format %.1f $delay] }
            puts $report [format "  code %d  iref %.2f uA  d0 %.1f ps  span %.1f ps  spread %.1f ps  mismatch %.1f ps  skew %.1f ps  line %.3f mW  bias %.3f mW" \
                $code [dict get $s iref] [dict get $s d0] [dict get $s span] [dict get $s spread] \
                [dict get $s mismatch] [dict get $s skew] [dict get $s power] [dict get $s bias]]
            puts $report "          taps (ps) [join $taps { }]"
            puts $report "          steps (ps) [join [lmap x [dict get $s steps] {format %.1f $x}] { }]"
            puts $report "          odd-phase spacing (ps) [join [lmap {t x} [dict get $s spacings] {format %.1f $x}] { }]"
            if {[dict exists $s spacing_offset]} {
                puts $report [format "          spacing offset %.1f ps  alternation %.1f ps" \
                    [dict get $s spacing_offset] [dict get $s spacing_alternation]]
            } else {
                puts $report "          spacing offset and alternation not computed: taps of one parity only"
            }
        }
        flush $report
    }
    close $report
    set in [open [file join $folder line_char.txt]]
    puts -nonewline [read $in]
    close $in
    return $status
}

if {[info script] eq $::argv0} {
    exit [main $argv]
}
