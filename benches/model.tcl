# =============================================================================
# model.tcl -- block runs, channel model parameters and the array's nulls
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib blocks.tcl]
source [file join $here lib model.tcl]

bench::accuracy_only $argv
set context [bench::context]
set dir [dict get $context dir]

# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------
# The timing path picks its own trim code, as the channel's search does.

set blocks [blocks::parameters $context]
set parameters [dict get $blocks parameters]
set path [file join $dir channel.par]
model::write_parameters $path $parameters

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------

set array [model::array [dict get $context root] $path $dir]

set f [open [file join $dir blocks.txt] w]
puts $f "# block figures of the model, corner [dict get $context corner]"
dict for {code span} [dict get $blocks path spans] { puts $f [format "span_ps code %d %.1f" $code $span] }
dict for {key value} $parameters { puts $f "$key $value" }
puts $f "codes [dict get $array codes]"
close $f

bench::figure null_rejection_db [dict get $array null_rejection_db]
bench::figure null_minus60_db [dict get $array null_minus60_db]
bench::figure null_15_db [dict get $array null_15_db]
bench::figure trim_code [dict get $parameters trim_code]
bench::figure span_ps [dict get $blocks path span_ps]
bench::figure width_offset_32_ps [expr {[dict get $parameters combiner_fall_32_ps] - [dict get $parameters combiner_rise_32_ps]}]
bench::figure filter_pole_mhz [expr {[dict get $parameters filter_pole_hz] / 1e6}]
bench::figure cpu_seconds [dict get $blocks cpu_seconds]
