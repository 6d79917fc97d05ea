#!/usr/bin/env tclsh
# =============================================================================
# capture_margin.tcl -- reset capture window from measured line delays
# =============================================================================

source [file join [file dirname [info script]] line_char.tcl]

if {[llength $argv] < 1} { puts stderr "usage: capture_margin.tcl OUTDIR \[POINTS\]"; exit 2 }
set folder [file normalize [lindex $argv 0]]
set points [lrange $argv 1 end]
if {![llength $points]} {
    set points {tt ss_cold ff_hot ss_hot_lv ff_hot_lv ff_cold_hv ss_cold_rlow ff_hot_rhigh}
}
set target 546.875
file mkdir $folder

# divider_char keeps its own globals and procs, so it lives in a child interpreter
interp create divider
divider eval [list set argv [list $folder]]
divider eval [list set argv0 $argv0]
divider eval [list source [file join $root sim divider_char.tcl]]
divider eval {check_netlists; cd $outdir; spiceinit}

# Only tcq is read from the start run. The retime edge is launched at 11.77 ns,
# so the run stops at 14 ns, before the code steps of the full divider run.
divider eval {set stop 14}

# -----------------------------------------------------------------------------
# Line at the picked trim code
# -----------------------------------------------------------------------------

proc line_delays {point} {
    set vdd [lindex [corner_info $point] 4]
    lassign [run_deck $::folder capture_line_$point [deck $point {0 1 2 3 4 5 6 7} {0 7} 0]] lines seconds
    set result [parse $lines $vdd]
    set best ""
    foreach code {0 1 2 3 4 5 6 7} {
        set s [summary $result $code]
        if {$s eq "" || ![dict exists $s span]} { continue }
        set error [expr {abs([dict get $s span] - $::target)}]
        if {$best eq "" || $error < $best_error} {
            set best $code
            set best_error $error
            set delays [dict get $s delays]
        }
    }
    if {$best eq ""} { error "$point: the line gives no edge at any code" }
    return [list $best [dict get $delays 0] [dict get $delays 7] $seconds]
}

# -----------------------------------------------------------------------------
# Retime and capture flop at the same point
# -----------------------------------------------------------------------------
# Bisection brackets as in divider_char's bisect. A result on a bracket end
# means the flop never switched over inside it, so it counts as failed.

set brackets {setup {-150 500} hold {-400 300}}

proc flop_timing {point d0 d7} {
    lassign [corner_info $point] fet res cap temp vdd
    if {$res ne $cap} { error "$point: divider_char takes one res/cap corner" }
    set rescap [dict get {nom typical high high low low} $res]
    divider eval [list dict set corners $point \
        [list fet $fet res $res rescap $rescap cap $cap temp $temp vdd $vdd d0 [expr {$d0 / 1000.0}]]]
    divider eval [list set line_max [expr {($d7 - $d0) / 1000.0}]]

    set tcq [divider eval "retime_tcq $point \[run_deck divider_main_$point \[main_deck $point\]\]"]
    set worst {}
    foreach kind {setup hold} {
        set value -1e9
        foreach rst_from [list $vdd 0] {
            set result [lindex [divider eval [list bisect $point $kind $rst_from]] 0]
            lassign [dict get $::brackets $kind] low high
            if {$result - $low < 3 || $high - $result < 3} { error "$point: $kind bisection ends on its bracket" }
            set value [expr {max($value, $result)}]
        }
        lappend worst $value
    }
    return [list $tcq {*}$worst]
}

# -----------------------------------------------------------------------------
# Point loop
# -----------------------------------------------------------------------------

set columns {point code d0 d7 tcq tsetup thold early late}
set rows [list $columns]
set status 0
set failures {}
set line_seconds 0.0
foreach point $points {
    if {[catch {
        lassign [line_delays $point] code d0 d7 seconds
        set line_seconds [expr {$line_seconds + $seconds}]
        lassign [flop_timing $point $d0 $d7] tcq setup hold
        set early [expr {$d0 - $tcq - $setup}]
        set late [expr {1250 + $tcq - $d7 - $hold}]
        set row [list $point $code]
        foreach value [list $d0 $d7 $tcq $setup $hold $early $late] { lappend row [format %.1f $value] }
        lappend rows $row
    } message]} {
        lappend failures $message
        lappend rows [list $point failed - - - - - - -]
        set status 1
    }
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

set sources {}
foreach cell {gilt_reference gilt_span_dac gilt_delay_line} {
    set kind [expr {[netlist $cell] eq [file join $root build xschem $cell.spice] ? "schematic" : "extracted"}]
    lappend sources "$cell $kind ([netlist $cell])"
}
lappend sources "gilt_divider and gilt_reset_retime schematic"

set flop_seconds 0.0
foreach entry [divider eval {set cpu_log}] { set flop_seconds [expr {$flop_seconds + [lindex $entry 2]}] }

set text "Reset capture margin, all times in ps\n"
append text "early = d0 - tcq - tsetup, late = 1250 + tcq - d7 - thold\n"
foreach source $sources { append text "netlist $source\n" }
append text "\n"
foreach row $rows { append text [format "%-13s %-6s %7s %7s %6s %7s %6s %6s %6s" {*}$row] \n }
foreach message $failures { append text "failed: $message\n" }
append text [format "\nngspice time %.0f s line, %.0f s divider and retime, one run at a time\n" \
                 $line_seconds $flop_seconds]

puts -nonewline $text
set out [open [file join $folder capture_margin.txt] w]
puts -nonewline $out $text
close $out
exit $status
