# =============================================================================
# model.test -- channel model, array and decoder benches in Icarus
# =============================================================================

package require tcltest 2
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib model.tcl]

set work [file join $root build tests model-[pid]]
file delete -force $work
file mkdir $work

# parameter file from the ideal set with some keys replaced
proc parameters {name args} {
    global work
    set path [file join $work $name.par]
    model::write_parameters $path [dict merge [model::ideal_parameters] $args]
    return $path
}

# ideal parameters with from and to exchanged in the text of their file
proc edited {name from to} {
    global work
    set f [open [parameters ideal]]
    set text [read $f]
    close $f
    set path [file join $work $name.par]
    set f [open $path w]
    puts -nonewline $f [string map [list $from $to $to $from] $text]
    close $f
    return $path
}

# width, centre, |G| and angle (degrees) of each (p, w)
proc weights {parfile settings frequency_hz} {
    global root work
    set cases {}
    foreach setting $settings {
        set edges [gilt::edge_codes {*}$setting]
        lappend cases [lmap key {rise_coarse rise_tap fall_coarse fall_tap} { dict get $edges $key }]
    }
    set result {}
    foreach row [model::gain_sweep $root $parfile [file join $work sweep] $cases $frequency_hz] {
        lassign $row width centre re im
        lappend result [format "%.4f %.4f %.5f %.4f" $width $centre [expr {hypot($re, $im)}] \
                            [expr {atan2($im, $re) * 180 / acos(-1)}]]
    }
    return $result
}

# exit code of the change bench with its width line or its error
proc change {what} {
    global root work
    set dir [file join $work change]
    set image [model::compile $root $dir model_change_tb {tests/cases/model_change_tb.sv rtl/gilt_channel_model.sv}]
    if {[catch {model::simulate $image +parameters=[parameters ideal] +change=$what} output]} {
        return [list 1 $output]
    }
    return [list 0 [lindex [regexp -inline -line {^width .*$} $output] 0]]
}

set ideal [parameters ideal]

# -----------------------------------------------------------------------------
# Weights
# -----------------------------------------------------------------------------

# (63, 7) is odd and wraps the centre; (0, 20) puts r at 54 and f at 10.
test weights-ideal {ideal parameters give W = 78.125 w and t_c = 78.125 (p + (w mod 2)/2)} -body {
    weights $ideal {{0 20} {63 7} {21 32} {57 8} {5 1}} 0
} -result {{1562.5000 0.0000 0.83147 0.0000} {546.8750 4960.9375 0.33689 -2.8125} {2500.0000 1640.6250 1.00000 118.1250} {625.0000 4453.1250 0.38268 -39.3750} {78.1250 429.6875 0.04907 30.9375}}

test weights-pole {at the filter pole the weight falls 3 dB and lags 45 degrees} -body {
    weights $ideal {{0 32}} 100e6
} -result {{2500.0000 0.0000 0.70711 -45.0000}}

test weights-phase-sign {every phase delay 78.125 ps later turns the weight by +5.625 degrees} -body {
    set late [parameters late phase_rise_ps [lrepeat 8 78.125] phase_fall_ps [lrepeat 8 78.125]]
    weights $late {{0 20} {21 32}} 0
} -result {{1562.5000 78.1250 0.83147 5.6250} {2500.0000 1718.7500 1.00000 123.7500}}

test weights-gain-phase {A0 and phi0 scale and turn the weight} -body {
    weights [parameters turned gain 0.5 gain_phase_deg 30] {{0 32}} 0
} -result {{2500.0000 0.0000 0.50000 30.0000}}

# (16, 33) has one coarse code on both edges but not one tap.
test weights-combiner-32 {only w = 32 uses the _32 combiner offsets} -body {
    weights [parameters narrow combiner_rise_32_ps 78.125] {{0 32} {0 30} {16 33}} 0
} -result {{2421.8750 39.0625 0.99880 2.8125} {2343.7500 0.0000 0.99518 0.0000} {2578.1250 1289.0625 0.99880 92.8125}}

# (0, 20) rises on coarse 6 and falls on 5, (42, 20) rises on 4 and falls on
# 2: start moves by c + 3 ps and end by 10 c + 20 ps.
test weights-offsets {phase and combiner offsets move their own edge} -body {
    set offsets [parameters offsets phase_rise_ps {0 1 2 3 4 5 6 7} phase_fall_ps {0 10 20 30 40 50 60 70} \
                     combiner_rise_ps 3 combiner_fall_ps 20]
    lmap row [weights $offsets {{0 20} {42 20}} 0] { lrange $row 0 1 }
} -result {{1623.5000 39.5000} {1595.5000 3304.7500}}

# (0, 20) falls on an odd coarse code, (12, 8) rises on one.
test weights-tap-parity {odd coarse codes take the falling-edge tap delays} -body {
    set taps {}
    for {set tap 0} {$tap < 8} {incr tap} { lappend taps [expr {78.125 * $tap + 10}] }
    lmap row [weights [parameters parity tap_fall_ps $taps] {{0 20} {12 8}} 0] { lrange $row 0 1 }
} -result {{1572.5000 5.0000} {615.0000 942.5000}}

test sweep-bad-case {a case outside the codes fails} -body {
    model::gain_sweep $root $ideal [file join $work sweep] {{8 0 0 0}} 0
} -returnCodes error -result {gain_sweep: case '8 0 0 0' is not four codes from 0 to 7}

# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------

test parameters-missing {a parameter file that is not there fails} -body {
    weights [file join $work none.par] {{0 20}} 0
} -returnCodes error -match glob -result {vvp exited 1: *none.par cannot be read*}

test parameters-garbled {a value that is not a number fails} -body {
    weights [edited garbled "78.125 156.25" "78.125 15x6.25"] {{0 20}} 0
} -returnCodes error -match glob -result {vvp exited 1: *tap_rise_ps value '15x6.25' is not a number*}

test parameters-short {a line one value short fails} -body {
    weights [edited short " 468.75 546.875\nphase" " 546.875\nphase"] {{0 20}} 0
} -returnCodes error -match glob -result {vvp exited 1: *tap_fall_ps has 7 values, not 8*}

test parameters-order {two lines swapped fail} -body {
    weights [edited swapped tap_rise_ps tap_fall_ps] {{0 20}} 0
} -returnCodes error -match glob -result {vvp exited 1: *has tap_fall_ps where tap_rise_ps is expected*}

test parameters-ends-early {a file without its last line fails} -body {
    weights [edited early "filter_pole_hz" "# filter_pole_hz"] {{0 20}} 0
} -returnCodes error -match glob -result {vvp exited 1: *ends before filter_pole_hz*}

test parameters-comments {comment and blank lines are taken anywhere} -body {
    weights [edited commented "\ngain " "\n\n# note\n  # indented\ngain "] {{0 20}} 0
} -result {{1562.5000 0.0000 0.83147 0.0000}}

test write-missing-key {a set without its pole is refused} -body {
    model::write_parameters [file join $work x.par] [dict remove [model::ideal_parameters] filter_pole_hz]
} -returnCodes error -result {write_parameters: filter_pole_hz is missing}

test write-wrong-count {seven tap delays are refused} -body {
    model::write_parameters [file join $work x.par] [dict replace [model::ideal_parameters] tap_fall_ps {0 1 2 3 4 5 6}]
} -returnCodes error -result {write_parameters: tap_fall_ps has 7 values, not 8}

# -----------------------------------------------------------------------------
# Changes while rst_n is high
# -----------------------------------------------------------------------------

test change-rise-tap {a rising tap change while rst_n is high stops the run} -body {
    change rise_tap
} -match glob -result {1 {vvp exited 1: *tap or trim word changed while rst_n is high*}}

test change-fall-tap {a falling tap change while rst_n is high stops the run} -body {
    change fall_tap
} -match glob -result {1 {vvp exited 1: *tap or trim word changed while rst_n is high*}}

test change-trim {a trim change while rst_n is high stops the run} -body {
    change trim
} -match glob -result {1 {vvp exited 1: *tap or trim word changed while rst_n is high*}}

test change-trim-code {a trim other than trim_code stops the run} -body {
    change trim_at_release
} -match glob -result {1 {vvp exited 1: *trim 2 differs from trim_code 3*}}

test change-coarse {a coarse change while rst_n is high is taken} -body {
    change coarse
} -result {0 {width 1875.000}}

test change-tap-low {a tap change while rst_n is low is taken} -body {
    change tap_low
} -result {0 {width 937.500}}

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------
# Element 1, (56, 8), is the only one off w = 32, so the plain combiner offsets
# widen its pulse alone and keep its centre: +-33.25 ps raise its gain by
# 1.100 and +-381.7 ps double it. The expected depths are from the sine law.

proc nulls {parfile} {
    global root work
    set result [model::array $root $parfile [file join $work array]]
    return [lmap key {null_minus60_db null_15_db null_rejection_db} { format %.2f [dict get $result $key] }]
}

test array-ideal {ideal parameters give the quantized codes and a weaker null at -60 degrees} -body {
    set result [model::array $root $ideal [file join $work array]]
    list [dict get $result codes] {*}[lmap key {null_minus60_db null_15_db null_rejection_db} {
        format %.2f [dict get $result $key] }]
} -result {{{2 32} {56 8} {47 32}} 29.59 32.17 29.59}

test array-weaker-15 {with element 1 at 1.1 times its gain the null at 15 degrees is the weaker} -body {
    nulls [parameters wider combiner_rise_ps -33.25 combiner_fall_ps 33.25]
} -result {36.43 26.23 26.23}

test array-filled {with element 1 at twice its gain both nulls fill} -body {
    nulls [parameters doubled combiner_rise_ps -381.7 combiner_fall_ps 381.7]
} -result {11.03 9.13 9.13}

test array-pattern {the pattern is 0 dB at 50 degrees and shows the null at -60 degrees} -body {
    set result [model::array $root $ideal [file join $work array]]
    set f [open [dict get $result pattern]]
    set rows [lrange [split [string trim [read $f]] \n] 1 end]
    close $f
    list [llength $rows] [lindex $rows 0 0] [lindex $rows end 0] \
        [lsearch -inline -index 0 $rows 50.0] [lsearch -inline -index 0 $rows -60.0]
} -result {361 -90.0 90.0 {50.0 0.0000} {-60.0 -29.5911}}

test array-bad-parameters {an array run with a garbled parameter file fails} -body {
    model::array $root [edited pole 100000000 fast] [file join $work array]
} -returnCodes error -match glob -result {vvp exited 1: *filter_pole_hz value 'fast' is not a number*}

# -----------------------------------------------------------------------------
# Decoder
# -----------------------------------------------------------------------------

test decoder-bench {every word decodes and gives its ideal width and centre} -body {
    model::decoder_bench $root [file join $work decoder]
} -result 0

test decoder-fault {the planted decoder fault fails the bench} -body {
    set copy [file join $work fault]
    file mkdir $copy
    foreach folder {rtl tb} { file copy -force [file join $root $folder] $copy }
    exec patch -s -p1 -d $copy -i [file join $tests_dir faults decoder_offset_dropped.patch]
    expr {[model::decoder_bench $copy [file join $copy run]] > 0}
} -result 1

test decoder-missing-source {a bench whose sources are missing fails} -body {
    model::decoder_bench [file join $work nowhere] [file join $work decoder]
} -returnCodes error -match glob -result {iverilog exited *}

test decoder-command {the command bench prints both figures and exits 0} -body {
    # benches start in the project's root
    set here [pwd]
    cd $root
    set env(SIGNOFF_DIR) [file join $work command]
    set output [exec [info nameofexecutable] benches/decoder.tcl 2>@1]
    lrange [split $output \n] 0 1
} -cleanup {
    cd $here
    unset -nocomplain env(SIGNOFF_DIR)
} -result {{failures = 0} {unknown_outputs = 0}}

test decoder-reset {no decoder output is unknown after reset} -body {
    model::reset_bench $root [file join $work reset]
} -result 0

# -----------------------------------------------------------------------------
# Output parsing
# -----------------------------------------------------------------------------

test figure-read {a figure line is read} -body {
    model::figure "x\nfailures = 3\nchecks = 9\n" failures
} -result 3

test figure-missing {a missing figure fails} -body {
    model::figure "checks = 9\n" failures
} -returnCodes error -match glob -result {*'failures = ' is missing*}

test figure-repeated {a figure printed twice fails} -body {
    model::figure "failures = 0\nfailures = 2\n" failures
} -returnCodes error -match glob -result {*'failures = ' is missing or repeated*}

test figure-garbled {a figure that is not a number fails} -body {
    model::figure "failures = nan\n" failures
} -returnCodes error -result {model: failures 'nan' is not a number}

test execute-missing-tool {a tool that is not installed fails} -body {
    model::execute [file join $work tool.log] gilt_no_such_tool
} -returnCodes error -match glob -result {*gilt_no_such_tool did not run*}

file delete -force $work
cleanupTests
