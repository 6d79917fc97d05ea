# =============================================================================
# channel.tcl -- deck writer and runner for whole-channel benches
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval bench {
    variable clk_period 1.25e-9
    # first clk ramp starts here; edges are 40 ps
    variable clk_start  0.3125e-9
    variable bit_ramp   50e-12
    # A 20 ps ceiling moved every LO edge of a 20 ns channel run by the same
    # 2.6 ps against 10 ps, and edge differences by under 0.5 ps, in 0.56 of
    # the time; the phase and width figures depend on differences only.
    variable step_ceiling 20e-12
    # relative tolerance of every run; empty keeps ngspice's own
    variable reltol ""
}

# --reference runs a bench at a 5 ps step ceiling and reltol 1e-4, the
# setting against which every speed-up of the benches is compared. Returns
# the other arguments.
proc bench::accuracy {arguments} {
    variable step_ceiling
    variable reltol
    set rest {}
    foreach argument $arguments {
        if {$argument eq "--reference"} {
            set step_ceiling 5e-12
            set reltol 1e-4
        } else {
            lappend rest $argument
        }
    }
    return $rest
}

# For benches that take no argument but --reference.
proc bench::accuracy_only {arguments} {
    set rest [accuracy $arguments]
    if {[llength $rest]} { error "unknown arguments $rest" }
}

# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set; run through signoff" }
    return $::env($name)
}

proc bench::context {} {
    set context [dict create root [pwd]]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR
                        vdd SIGNOFF_VDD corner SIGNOFF_CORNER vcm SIGNOFF_VCM} {
        dict set context $key [setting $name]
    }
    foreach key {header netlist} {
        if {![file readable [dict get $context $key]]} { error "[dict get $context $key] is missing" }
    }
    return $context
}

# Release of rst_n: at a falling clk edge, so the retime flop sees it a half
# period before its capturing edge.
proc bench::release_time {cycles} {
    variable clk_period
    variable clk_start
    return [expr {$clk_start + 0.04e-9 + 0.585e-9 + $cycles * $clk_period}]
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# A run is a dict: trim, rise_tap, fall_tap, release (seconds, or 0 to hold the
# reset) and steps, a list of {rise_coarse fall_coarse}. Coarse codes step at
# first + k * step while the dividers run; taps and trim change only between
# runs, each of which starts from its own operating point under reset.

# A run that holds one weight (p, w) after its own reset.
proc bench::setting_run {setting trim} {
    set edges [gilt::edge_codes {*}$setting]
    return [dict create trim $trim rise_tap [dict get $edges rise_tap] fall_tap [dict get $edges fall_tap] \
                release [release_time 2] \
                steps [list [list [dict get $edges rise_coarse] [dict get $edges fall_coarse]]]]
}

proc bench::bits {value width} {
    set out {}
    for {set b [expr {$width - 1}]} {$b >= 0} {incr b -1} { lappend out [expr {($value >> $b) & 1}] }
    return $out
}

proc bench::run_params {run nsteps} {
    set params [dict create]
    foreach {key name} {trim tr rise_tap rt fall_tap ft} {
        foreach bit {2 1 0} value [bits [dict get $run $key] 3] { dict set params $name$bit $value }
    }
    set steps [dict get $run steps]
    if {[llength $steps] == 0 || [llength $steps] > $nsteps} { error "run has [llength $steps] steps, deck allows $nsteps" }
    for {set k 0} {$k < $nsteps} {incr k} {
        set step [lindex $steps [expr {min($k, [llength $steps] - 1)}]]
        lassign $step rise_coarse fall_coarse
        foreach bit {2 1 0} r [bits $rise_coarse 3] f [bits $fall_coarse 3] {
            dict set params rc${k}b$bit $r
            dict set params fc${k}b$bit $f
        }
    }
    set release [dict get $run release]
    dict set params trel [expr {$release > 0 ? $release : 1.0}]
    return $params
}

proc bench::pwl_bit {prefix bit nsteps first step} {
    variable bit_ramp
    set points [list 0 "\{${prefix}0b$bit*vdd\}"]
    for {set k 1} {$k < $nsteps} {incr k} {
        set t [expr {$first + $k * $step}]
        lappend points [format %.6g [expr {$t - $bit_ramp / 2}]] "\{${prefix}[expr {$k-1}]b$bit*vdd\}"
        lappend points [format %.6g [expr {$t + $bit_ramp / 2}]] "\{${prefix}${k}b$bit*vdd\}"
    }
    return "pwl([join $points { }])"
}

# The source voltage behind the 100 ohm source is read across the last tone
# generators of each side, ahead of the two 50 ohm resistors.
proc bench::source_nodes {options} {
    set count [expr {[dict exists $options tones] ? [llength [dict get $options tones]] / 2 : 0}]
    if {$count == 0} { return {vcm vcm} }
    return [list ifp$count ifn$count]
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# Title, cells and options shared by every deck; includes are the SPICE
# levels above the leaves.
proc bench::head {context title includes} {
    set lines [list "* $title" ".include [dict get $context header]" ".include [dict get $context netlist]"]
    foreach path $includes { lappend lines ".include $path" }
    lappend lines ""
    lappend lines "* KLU ran the channel 1.5 times faster than the default solver"
    lappend lines ".options klu"
    lappend lines "* 10 Gohm from every node lets the operating point converge at ff_hot"
    lappend lines "* without a transient start; all of them together leak under 0.2 uA"
    lappend lines ".options rshunt=1e10"
    if {$bench::reltol ne ""} { lappend lines ".options reltol=$bench::reltol" }
    lappend lines ""
    return $lines
}

# Tones {freq diff_peak ...} stacked on vcm per side, then 50 ohm to the if
# pins; returns the lines and the two source nodes behind the resistors.
proc bench::if_source {tones} {
    set lines {}
    set np vcm
    set nn vcm
    set index 0
    foreach {freq peak} $tones {
        incr index
        lappend lines "vifp$index ifp$index $np sin(0 [expr {$peak / 2.0}] $freq)"
        lappend lines "vifn$index ifn$index $nn sin(0 [expr {-$peak / 2.0}] $freq)"
        set np ifp$index
        set nn ifn$index
    }
    lappend lines "rifp $np if_p 50" "rifn $nn if_n 50"
    return [list $lines $np $nn]
}
# options: title, runs, nsteps, first, step, stop, tones ({freq diff_peak}
# pairs), saves, tmax, extra (lines before the end).

proc bench::deck {context options} {
    set root  [dict get $context root]
    set runs  [dict get $options runs]
    set nsteps [dict get $options nsteps]
    set first [dict get $options first]
    set step  [dict get $options step]
    set lines {}

    lappend lines {*}[head $context [dict get $options title] \
                          [list $root/spice/gilt_edge_path.spice $root/spice/gilt_channel.spice]]

    # first run's values; later runs change them by alterparam
    set params [run_params [lindex $runs 0] $nsteps]
    foreach name [dict keys $params] { lappend lines ".param $name=[dict get $params $name]" }
    lappend lines ""

    lappend lines "* supply and common mode"
    lappend lines "vvdd vdd 0 {vdd}"
    lappend lines "vvcm vcm 0 {vcm}"
    lappend lines ""
    lappend lines "* 800 MHz clock from 50 ohm"
    lappend lines "vclk clk_src 0 pulse(0 {vdd} [format %.6g $bench::clk_start] 40p 40p 585p 1.25n)"
    lappend lines "rclk clk_src clk 50"
    lappend lines ""
    lappend lines "* array reset, released at a falling clk edge"
    lappend lines "vrst rst_src 0 pwl(0 0 {trel} 0 {trel+40p} {vdd})"
    lappend lines "rrst rst_src rst_n 50"
    lappend lines ""

    lappend lines "* code words through 1 kohm"
    foreach {name prefix} {trim tr rise_tap rt fall_tap ft} {
        foreach bit {2 1 0} {
            lappend lines "v$prefix$bit ${prefix}${bit}_src 0 {$prefix$bit*vdd}"
            lappend lines "r$prefix$bit ${prefix}${bit}_src ${prefix}$bit 1k"
        }
    }
    foreach prefix {rc fc} {
        foreach bit {2 1 0} {
            lappend lines "v$prefix$bit ${prefix}${bit}_src 0 [pwl_bit $prefix $bit $nsteps $first $step]"
            lappend lines "r$prefix$bit ${prefix}${bit}_src ${prefix}$bit 1k"
        }
    }
    lappend lines ""

    lappend lines "* IF from 50 ohm per side at vcm"
    set tones [expr {[dict exists $options tones] ? [dict get $options tones] : {}}]
    lassign [if_source $tones] source np nn
    if {[list $np $nn] ne [source_nodes $options]} { error "deck: source nodes $np $nn do not follow the tones" }
    lappend lines {*}$source
    lappend lines ""

    lappend lines "* channel"
    lappend lines "xdut vdd 0 clk rst_n if_p if_n out_p out_n rc2 rc1 rc0 rt2 rt1 rt0"
    lappend lines "+ fc2 fc1 fc0 ft2 ft1 ft0 tr2 tr1 tr0 gilt_channel"
    lappend lines ""
    lappend lines "* next stage input, 1 kohm of res_high_po per side to vcm"
    lappend lines "xrlp out_p vcm 0 sky130_fd_pr__res_high_po W=1.41 L=3.14"
    lappend lines "xrln out_n vcm 0 sky130_fd_pr__res_high_po W=1.41 L=3.14"
    lappend lines ""
    if {[dict exists $options extra]} { lappend lines {*}[dict get $options extra] "" }

    lappend lines ".save [join [dict get $options saves] { }]"
    lappend lines ".end"
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# Session
# -----------------------------------------------------------------------------
# One ngspice process serves every run of a bench, because a mismatch sample
# is tied to the netlist: a trim search and the sweep it serves must share it.
# ngspice reads commands from a pipe; each command is followed by an echo of a
# marker so that its output can be told apart. Any error line voids the bench.
# A gmin or source stepping that fails before another method succeeds is
# only a note. An operating point found by a transient start is accepted:
# every latch of the channel is clocked or held by the reset before rst_n is
# released, so none is left metastable when a bench measures.

proc bench::open_session {context name text} {
    set dir [dict get $context dir]
    file mkdir $dir
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue"
    close $init
    set f [open [file join $dir $name.sp] w]
    puts $f $text
    close $f

    set here [pwd]
    cd $dir
    set pipe [open "|ngspice -p $name.sp 2>@1" r+]
    cd $here
    fconfigure $pipe -buffering line -blocking 1
    set log [open [file join $dir $name.log] w]
    set session [dict create pipe $pipe log $log count 0 dir $dir start [clock milliseconds] runs 0]
    send session "set wr_singlescale"
    send session "set wr_vecnames"
    return $session
}

proc bench::send {sessionVar command} {
    upvar 1 $sessionVar session
    set pipe [dict get $session pipe]
    set log [dict get $session log]
    dict incr session count
    set marker "@@gilt[dict get $session count]"
    set sent [clock milliseconds]
    puts $pipe $command
    puts $pipe "echo $marker"
    set output {}
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[string trim $line] eq $marker} {
            puts $log [format "@@time %.3f s: %s" [expr {([clock milliseconds] - $sent) / 1000.0}] [string range $command 0 60]]
            flush $log
            if {[lsearch -glob $output "*Transient op started*"] >= 0
                && [lsearch -glob $output "*Transient op finished successfully*"] < 0} {
                error "ngspice: the operating point did not converge after '$command' (log [dict get $session dir])"
            }
            foreach entry $output {
                if {[regexp -nocase {^\s*(error|fatal)|no such command|too small|singular|aborted} $entry]} {
                    error "ngspice: '[string trim $entry]' after '$command' (log [dict get $session dir])"
                }
            }
            return $output
        }
        lappend output $line
    }
    flush $log
    error "ngspice ended during '$command' (log [dict get $session dir])"
}

# One transient from its own operating point with the given parameters; its
# record is written as PREFIX<count>.txt in the session's folder and returned.
proc bench::transient {sessionVar params stop tmax saves prefix} {
    upvar 1 $sessionVar session
    foreach name [dict keys $params] { send session "alterparam $name=[dict get $params $name]" }
    send session "reset"
    send session "tran 1p [format %.12g $stop] 0 [format %.6g $tmax]"
    # time points and iterations go to the log, a measure of cost that does
    # not depend on the machine's load
    send session "rusage time totiter traniter tranpoints"
    set index [dict get $session runs]
    dict incr session runs
    set path [file join [dict get $session dir] $prefix$index.txt]
    file delete $path
    send session "wrdata $path [join $saves { }]"
    return [gilt::read_record $path]
}

# Runs one case from its own operating point and returns its record.
proc bench::run_case {sessionVar run options} {
    upvar 1 $sessionVar session
    set tmax [expr {[dict exists $options tmax] ? [dict get $options tmax] : $bench::step_ceiling}]
    set stop [expr {[dict exists $run stop] ? [dict get $run stop] : [dict get $options stop]}]
    return [transient session [run_params $run [dict get $options nsteps]] $stop $tmax \
                [dict get $options saves] run]
}

# CPU seconds from the kernel's account of a process: its own (utime and
# stime, fields 14 and 15 of the stat line) or, with children set, those of
# its finished children (cutime and cstime, fields 16 and 17), in clock ticks.
proc bench::process_cpu {process {children 0}} {
    set stat [open /proc/$process/stat]
    set fields [split [lindex [split [read $stat] )] end]]
    close $stat
    set first [expr {$children ? 14 : 12}]
    return [expr {([lindex $fields $first] + [lindex $fields [expr {$first + 1}]]) / 100.0}]
}

# CPU seconds of the simulator so far; the wall time of a run depends on
# what else the machine runs.
proc bench::cpu_seconds {session} {
    return [process_cpu [pid [dict get $session pipe]]]
}

# Ends the session; returns its wall time and leaves the simulator's CPU
# seconds in the session under cpu.
proc bench::close_session {sessionVar} {
    upvar 1 $sessionVar session
    dict set session cpu [cpu_seconds $session]
    catch {send session "quit"}
    catch {close [dict get $session pipe]}
    close [dict get $session log]
    return [expr {([clock milliseconds] - [dict get $session start]) / 1000.0}]
}

# Printed figures are read by the sign-off tool, so nothing else printed may
# look like 'name = number'.
proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc bench::note {text} {
    puts stderr "note: $text"
}

# -----------------------------------------------------------------------------
# Span trim search
# -----------------------------------------------------------------------------
# Each line's seven tap steps are timed with the dividers held in reset: one
# run puts the rising line on tap 0 and the falling line on tap 7, the next
# the other way round, and the two spans are averaged. Spans lie well inside
# one clock period, so edge times are compared modulo the period.

proc bench::line_span {sessionVar options trim} {
    upvar 1 $sessionVar session
    variable clk_period
    set vdd [dict get $options vdd]
    set total 0.0
    foreach {rise_tap fall_tap late} {0 7 fall 7 0 rise} {
        set run [dict create trim $trim rise_tap $rise_tap fall_tap $fall_tap release 0 \
                     steps {{0 0}} stop 6e-9]
        set record [run_case session $run $options]
        set times [gilt::column $record time]
        set rise [lindex [gilt::crossings $times [gilt::column $record v(xdut.xrise.dclk_p)] [expr {$vdd/2}] rise 3e-9] 0]
        set fall [lindex [gilt::crossings $times [gilt::column $record v(xdut.xfall.dclk_p)] [expr {$vdd/2}] rise 3e-9] 0]
        if {$rise eq "" || $fall eq ""} { error "trim $trim: a line gave no edge after 3 ns" }
        set skew [expr {$late eq "fall" ? $fall - $rise : $rise - $fall}]
        set total [expr {$total + fmod($skew + 10 * $clk_period, $clk_period)}]
    }
    return [expr {$total / 2.0 * 1e12}]
}

proc bench::trim_search {sessionVar options} {
    upvar 1 $sessionVar session
    return [gilt::trim_search [list bench::line_span session $options]]
}
