# =============================================================================
# gilt_decoder.tcl -- decoder through the stock flow, routed and timed
# =============================================================================

namespace eval flow {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable design   gilt_decoder
    variable platform sky130hd
    variable corners  {slow fast}
}

source [file join $flow::root benches lib channel.tcl]

proc flow::read_text {path} {
    if {![file isfile $path]} { error "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# -----------------------------------------------------------------------------
# Timing report
# -----------------------------------------------------------------------------
# Each section of the final report opens with a rule, a "STAGE TITLE" line
# and a dashed line, and runs to the next rule.

proc flow::section {text title} {
    set lines [split $text \n]
    set last [expr {[llength $lines] - 2}]
    set start -1
    for {set index 1} {$index <= $last} {incr index} {
        if {[regexp {^=+$} [lindex $lines [expr {$index - 1}]]]
            && [regexp {^\S+ (.*\S)\s*$} [lindex $lines $index] -> name] && $name eq $title
            && [regexp {^-+$} [lindex $lines [expr {$index + 1}]]]} {
            if {$start >= 0} { error "section '$title' appears twice" }
            set start [expr {$index + 2}]
        }
    }
    if {$start < 0} { error "section '$title' is missing" }

    set body {}
    foreach line [lrange $lines $start end] {
        if {[regexp {^=+$} $line]} break
        lappend body $line
    }
    return [join $body \n]
}

# One {corner slack} pair for each path of a report_checks section. Every
# path must name its corner and end on one slack line whose sign agrees with
# MET or VIOLATED.
proc flow::path_slacks {body} {
    set paths {}
    set open 0
    set corner ""
    foreach line [split $body \n] {
        if {[string match "Startpoint:*" $line]} {
            if {$open} { error "a path has no slack line" }
            set open 1
            set corner ""
        } elseif {[regexp {^Corner:\s*(\S+)\s*$} $line -> name]} {
            set corner $name
        } elseif {[string match "*slack (*" $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]
                || ![string is double -strict $value]} {
                error "unparsed slack line '[string trim $line]'"
            }
            if {!$open} { error "slack line outside a path" }
            if {$corner eq ""} { error "a path names no corner" }
            if {($state eq "MET" && $value < 0) || ($state eq "VIOLATED" && $value > 0)} {
                error "slack $value is marked $state"
            }
            lappend paths [list $corner $value]
            set open 0
        }
    }
    if {$open} { error "a path has no slack line" }
    if {![llength $paths]} { error "no timing path" }
    return $paths
}

# Worst {corner slack} of one section, over every path group and corner
proc flow::worst_slack {text title} {
    variable corners
    if {[catch {path_slacks [section $text $title]} paths]} {
        error "$title: $paths"
    }
    set worst {}
    foreach path $paths {
        lassign $path corner value
        if {$corner ni $corners} { error "$title: corner '$corner' is not one of $corners" }
        if {![llength $worst] || $value < [lindex $worst 1]} { set worst $path }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Router report
# -----------------------------------------------------------------------------
# The router lists each violation as a type line, a source line, an optional
# comment and a box. A clean route leaves the report empty, so the count is
# checked against the last count in the route log as well.

proc flow::route_violations {drc_text log_text} {
    set count 0
    foreach line [split $drc_text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^\s*violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s*(srcs:|comment:|congestion information:|bbox = \(.*\) - \(.*\) on Layer \S+\s*$)} $line]} {
            error "unparsed line in the router's report '[string trim $line]'"
        }
    }

    set logged [regexp -all -inline {Number of violations = (\d+)\.} $log_text]
    if {![llength $logged]} { error "the route log gives no violation count" }
    set last [lindex $logged end]
    if {$last != $count} {
        error "the router's report lists $count violations, its log ends with $last"
    }
    return $count
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

proc flow::figures {finish drc route_log} {
    set text [read_text $finish]
    set setup [worst_slack $text "report_checks -path_delay max"]
    set hold  [worst_slack $text "report_checks -path_delay min"]
    set violations [route_violations [read_text $drc] [read_text $route_log]]
    return [dict create route_violations $violations \
                setup_slack_ns [lindex $setup 1] setup_corner [lindex $setup 0] \
                hold_slack_ns [lindex $hold 1] hold_corner [lindex $hold 0]]
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
# Every run starts from an empty work folder, so a failed step can never
# leave the reports of an earlier run to be read.

proc flow::run {} {
    variable root
    variable design
    variable platform

    foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }
    foreach tool {make openroad yosys klayout} {
        if {[auto_execok $tool] eq ""} { error "missing tool: $tool" }
    }
    set makefile [file join $::env(FLOW_HOME) Makefile]
    if {![file isfile $makefile]} { error "$makefile is missing" }

    set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    # abc can hang on a long TMPDIR
    set ::env(TMPDIR) /tmp
    if {[catch {exec make -C $work -f $makefile DESIGN_CONFIG=[file join $root flow config.mk] \
                    WORK_HOME=$work >& $log < /dev/null} message]} {
        error "the flow failed ($message), see $log"
    }

    set reports [file join $work reports $platform $design base]
    set logs    [file join $work logs $platform $design base]
    set gds     [file join $work results $platform $design base 6_final.gds]
    if {![file isfile $gds]} { error "the flow wrote no $gds" }

    set figures [figures [file join $reports 6_finish.rpt] [file join $reports 5_route_drc.rpt] \
                     [file join $logs 5_2_route.log]]
    puts "worst setup path at corner [dict get $figures setup_corner],\
          worst hold path at corner [dict get $figures hold_corner]"
    foreach name {route_violations setup_slack_ns hold_slack_ns} {
        puts "$name = [dict get $figures $name]"
    }

    # CPU of the finished make and every tool below it
    puts [format "cpu_seconds = %.2f" [bench::process_cpu [pid] 1]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::run message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
