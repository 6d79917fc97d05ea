# =============================================================================
# channel.test -- code words and source nodes of the channel decks
# =============================================================================

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib channel.tcl]

set context [dict create root /project header header.spice netlist cells.spice]

# -----------------------------------------------------------------------------
# Code words
# -----------------------------------------------------------------------------

test bits-msb-first {code 6 is 1 1 0, most significant bit first} -body {
    list [bench::bits 6 3] [bench::bits 1 3]
} -result {{1 1 0} {0 0 1}}

test trim-bit-order {trim 6 drives tr2 and tr1, not tr0} -body {
    set params [bench::run_params [dict create trim 6 rise_tap 1 fall_tap 4 release 0 steps {{3 5}}] 1]
    list [dict get $params tr2] [dict get $params tr1] [dict get $params tr0] \
         [dict get $params rt0] [dict get $params ft2] \
         [dict get $params rc0b1] [dict get $params rc0b0] [dict get $params fc0b2] [dict get $params fc0b0]
} -result {1 1 0 1 1 1 1 1 1}

test steps-too-many {a run with more steps than the deck allows fails} -body {
    bench::run_params [dict create trim 0 rise_tap 0 fall_tap 0 release 0 steps {{0 0} {1 1}}] 1
} -returnCodes error -match glob -result {*deck allows 1*}

test release-held {a run that holds the reset puts the release far past the run} -body {
    set held [bench::run_params [dict create trim 0 rise_tap 0 fall_tap 0 release 0 steps {{0 0}}] 1]
    set released [bench::run_params [dict create trim 0 rise_tap 0 fall_tap 0 release 3.4375e-9 steps {{0 0}}] 1]
    list [dict get $held trel] [dict get $released trel]
} -result {1.0 3.4375e-9}

# -----------------------------------------------------------------------------
# Source nodes
# -----------------------------------------------------------------------------

test source-nodes-two-tones {two tones put the source behind the second pair} -body {
    set options [dict create tones {220e6 0.1 224e6 0.1}]
    bench::source_nodes $options
} -result {ifp2 ifn2}

test source-nodes-none {with no tone the source is the common mode} -body {
    bench::source_nodes [dict create]
} -result {vcm vcm}

test source-nodes-in-deck {the deck's 50 ohm resistors hang on the source nodes} -body {
    set options [dict create title t runs [list [dict create trim 0 rise_tap 0 fall_tap 0 release 0 steps {{0 0}}]] \
                     nsteps 1 first 1e-9 step 1e-9 stop 2e-9 tones {240e6 0.1} saves {v(out_p)}]
    set deck [split [bench::deck $context $options] \n]
    list [lsearch -inline $deck "rifp *"] [lsearch -inline $deck "rifn *"] [lsearch -inline $deck "vifn1 *"]
} -result {{rifp ifp1 if_p 50} {rifn ifn1 if_n 50} {vifn1 ifn1 vcm sin(0 -0.05 240e6)}}

test accuracy-only-reference {--reference alone is accepted} -body {
    bench::accuracy_only {--reference}
    set bench::step_ceiling
} -cleanup {
    set bench::step_ceiling 20e-12
    set bench::reltol ""
} -result 5e-12

test accuracy-only {a bench that takes no argument refuses one} -body {
    bench::accuracy_only {--trim 3}
} -cleanup {
    set bench::step_ceiling 20e-12
    set bench::reltol ""
} -returnCodes error -result {unknown arguments --trim 3}

# -----------------------------------------------------------------------------
# Simulator CPU time
# -----------------------------------------------------------------------------

test cpu-seconds-busy-child {a child that computes for a while shows its CPU time, an idle one none} -body {
    set busy [open "|[info nameofexecutable]" r+]
    fconfigure $busy -buffering line
    # the child spins until the kernel has booked 0.4 s of its own CPU time,
    # so the answer does not depend on the machine's load
    puts $busy {set ticks 0; while {$ticks < 40} {set f [open /proc/self/stat]; set x [split [lindex [split [read $f] )] end]]; close $f; set ticks [expr {[lindex $x 12] + [lindex $x 13]}]}; puts done}
    gets $busy
    set idle [open "|[info nameofexecutable]" r+]
    set used [bench::cpu_seconds [dict create pipe $busy]]
    set rest [bench::cpu_seconds [dict create pipe $idle]]
    close $busy
    close $idle
    list [expr {$used >= 0.4 && $used < 0.6}] [expr {$rest < 0.1}]
} -result {1 1}

test process-cpu-finished-children {a finished child's CPU time counts among the children, not the parent's own} -body {
    set f [file tempfile script busy.tcl]
    puts $f {set ticks 0; while {$ticks < 40} {set f [open /proc/self/stat]; set x [split [lindex [split [read $f] )] end]]; close $f; set ticks [expr {[lindex $x 12] + [lindex $x 13]}]}}
    close $f
    set own [bench::process_cpu [pid]]
    set before [bench::process_cpu [pid] 1]
    exec [info nameofexecutable] $script
    set children [expr {[bench::process_cpu [pid] 1] - $before}]
    set own [expr {[bench::process_cpu [pid]] - $own}]
    file delete $script
    list [expr {$children >= 0.4 && $children < 0.6}] [expr {$own < 0.2}]
} -result {1 1}

test cpu-seconds-no-process {a session without a simulator fails} -body {
    bench::cpu_seconds [dict create]
} -returnCodes error -match glob -result {*not known*}

# -----------------------------------------------------------------------------
# Reference accuracy
# -----------------------------------------------------------------------------

test accuracy-reference {--reference tightens the step ceiling and tolerance} -body {
    set rest [bench::accuracy {--trim 3 --reference}]
    list $rest $bench::step_ceiling $bench::reltol
} -cleanup {
    set bench::step_ceiling 20e-12
    set bench::reltol ""
} -result {{--trim 3} 5e-12 1e-4}

cleanupTests
