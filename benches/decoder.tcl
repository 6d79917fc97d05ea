# =============================================================================
# decoder.tcl -- decoder bench around the model and its reset test
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib channel.tcl]
source [file join $here lib model.tcl]

if {[llength $argv]} { error "unknown arguments $argv" }
set dir [bench::setting SIGNOFF_DIR]
set failures [model::decoder_bench [pwd] $dir]
set unknown [model::reset_bench [pwd] $dir]
if {$failures || $unknown} { bench::note "failed checks are listed in the logs under $dir" }
bench::figure failures $failures
bench::figure unknown_outputs $unknown
bench::figure cpu_seconds [bench::process_cpu [pid] 1]
