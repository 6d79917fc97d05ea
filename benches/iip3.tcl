# =============================================================================
# iip3.tcl -- two-tone intercept at width code 32
# =============================================================================

source [file join [file dirname [file normalize [info script]]] lib channel.tcl]

bench::accuracy_only $argv
set context [bench::context]
set vdd [dict get $context vdd]
set pin_dbm -10.0
set first 20e-9
set window 250e-9

# -10 dBm available from 100 ohm: 0.2 V rms of EMF
set peak [expr {sqrt(2.0) * sqrt(4 * 100 * 1e-3 * pow(10, $pin_dbm / 10.0))}]

# w = 32 puts both edges on tap 0, so no trim search is needed
set run [bench::setting_run {0 32} 3]
set options [dict create title "gilt-null two-tone" runs [list $run] nsteps 1 first $first \
                 step $window stop [expr {$first + $window}] vdd $vdd \
                 tones [list 220e6 $peak 224e6 $peak] saves {v(out_p) v(out_n)} \
                 extra [list "* products 40 dB down need a tighter tolerance" ".options reltol=1e-4"]]
set session [bench::open_session $context iip3 [bench::deck $context $options]]

set record [bench::run_case session $run $options]
set seconds [bench::close_session session]

set times [gilt::column $record time]
set out [gilt::difference $record v(out_p) v(out_n)]
set t1 [expr {$first + $window}]
foreach name {im3_low fund_low fund_high im3_high} freq {16e6 20e6 24e6 28e6} {
    set $name [gilt::cabs [gilt::dft $times $out $freq $first $t1]]
}

bench::figure iip3_dbm [gilt::iip3_dbm $pin_dbm $fund_low $fund_high $im3_low $im3_high]
bench::figure fund_db [expr {20 * log10(($fund_low + $fund_high) / 2)}]
bench::figure run_seconds $seconds
bench::figure cpu_seconds [dict get $session cpu]
