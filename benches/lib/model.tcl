# =============================================================================
# model.tcl -- Icarus runs of the channel model and decoder benches
# =============================================================================

namespace eval model {
    # parameter file lines in file order, each with its count of values
    variable layout {
        trim_code            1
        tap_rise_ps          8
        tap_fall_ps          8
        phase_rise_ps        8
        phase_fall_ps        8
        combiner_rise_ps     1
        combiner_fall_ps     1
        combiner_rise_32_ps  1
        combiner_fall_32_ps  1
        gain                 1
        gain_phase_deg       1
        filter_pole_hz       1
    }
    # checks of the decoder bench: six for each (p, w) pair, no centre at w = 0
    variable decoder_checks [expr {64 * 64 * 6 - 64}]
    # pattern from -90 to 90 degrees in 0.5 degree steps
    variable pattern_rows 361
}

# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------

# Ideal channel: 78.125 ps taps, no phase or combiner offsets, unit gain.
proc model::ideal_parameters {} {
    set taps {}
    for {set tap 0} {$tap < 8} {incr tap} { lappend taps [expr {78.125 * $tap}] }
    set zeros [lrepeat 8 0.0]
    return [dict create trim_code 3 tap_rise_ps $taps tap_fall_ps $taps \
                phase_rise_ps $zeros phase_fall_ps $zeros \
                combiner_rise_ps 0.0 combiner_fall_ps 0.0 combiner_rise_32_ps 0.0 combiner_fall_32_ps 0.0 \
                gain 1.0 gain_phase_deg 0.0 filter_pole_hz 100e6]
}

# A plain decimal number; Tcl's own test also takes Inf, NaN and hex.
proc model::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc model::write_parameters {path parameters} {
    variable layout
    dict for {key values} $parameters {
        if {![dict exists $layout $key]} { error "write_parameters: unknown key $key" }
    }
    set text "# gilt_channel_model parameters\n"
    dict for {key count} $layout {
        if {![dict exists $parameters $key]} { error "write_parameters: $key is missing" }
        set values [dict get $parameters $key]
        if {[llength $values] != $count} {
            error "write_parameters: $key has [llength $values] values, not $count"
        }
        set words {}
        foreach value $values {
            if {$key eq "trim_code" ? ![regexp {^[0-7]$} $value] : ![is_number $value]} {
                error "write_parameters: $key value '$value' is not valid"
            }
            lappend words [expr {$key eq "trim_code" ? $value : [format %.12g $value]}]
        }
        append text [format "%-20s %s\n" $key [join $words " "]]
    }
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

# Runs a tool and keeps its output in log. A non-zero exit or a missing tool
# fails with the first error line of the output.
proc model::execute {log args} {
    set status [catch {exec {*}$args 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output "" output
    set f [open $log w]
    puts $f $output
    close $f
    if {!$status} { return $output }

    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} { error "[lindex $args 0] did not run: $output" }
    set status [lindex $code 2]
    set lines [split $output \n]
    set reason [lsearch -inline -regexp $lines {ERROR|FATAL|[Ee]rror:}]
    if {$reason eq ""} { set reason [lindex [lsearch -all -inline -regexp $lines {\S}] end] }
    error "[file tail [lindex $args 0]] exited $status: [string trim $reason] (log $log)"
}

proc model::compile {root dir top sources} {
    file mkdir $dir
    set image [file join $dir $top.vvp]
    file delete $image
    set files [lmap source $sources { file join $root $source }]
    execute [file join $dir $top.compile.log] iverilog -g2012 -s $top -o $image {*}$files
    return $image
}

proc model::simulate {image args} {
    return [execute [file rootname $image].log vvp -n $image {*}$args]
}

# The one line 'name = number' of a bench's output.
proc model::figure {output name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $output]
    if {[llength $found] != 2} { error "model: '$name = ' is missing or repeated in the bench output" }
    set value [lindex $found 1]
    if {![is_number $value]} { error "model: $name '$value' is not a number" }
    return $value
}

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

proc model::array {root parfile dir} {
    variable pattern_rows
    set dir [file normalize $dir]
    set image [compile $root $dir gilt_array_tb {tb/gilt_array_tb.sv rtl/gilt_channel_model.sv rtl/gilt_decoder.sv}]
    set pattern [file join $dir pattern.txt]
    file delete $pattern
    set output [simulate $image +parameters=[file normalize $parfile] +pattern=$pattern]

    set result [dict create pattern $pattern]
    foreach name {null_minus60_db null_15_db null_rejection_db} {
        dict set result $name [figure $output $name]
    }
    set codes {}
    foreach {line p w} [regexp -all -inline -line {^element \d: .*code p (\d+) w (\d+)} $output] {
        lappend codes [list $p $w]
    }
    if {[llength $codes] != 3} { error "model: the array bench gave [llength $codes] element codes, not 3" }
    dict set result codes $codes

    if {![file readable $pattern]} { error "model: pattern $pattern was not written" }
    set f [open $pattern]
    set rows [lsearch -all -inline -not -regexp [split [string trim [read $f]] \n] {^#}]
    close $f
    if {[llength $rows] != $pattern_rows} { error "model: pattern has [llength $rows] rows, not $pattern_rows" }
    foreach row $rows {
        if {[llength $row] != 2 || ![is_number [lindex $row 0]] || ![is_number [lindex $row 1]]} {
            error "model: pattern row '$row' is not two numbers"
        }
    }
    return $result
}

# cases: list of {rise_coarse rise_tap fall_coarse fall_tap}. Returns one
# {width_ps centre_ps gain_re gain_im} for each.
proc model::gain_sweep {root parfile dir cases frequency_hz} {
    set dir [file normalize $dir]
    if {![is_number $frequency_hz]} { error "gain_sweep: frequency '$frequency_hz' is not a number" }
    if {![llength $cases]} { error "gain_sweep: no cases" }
    set text ""
    foreach case $cases {
        if {[llength $case] != 4 || [lsearch -not -regexp $case {^[0-7]$}] >= 0} {
            error "gain_sweep: case '$case' is not four codes from 0 to 7"
        }
        append text [join $case " "] \n
    }
    set image [compile $root $dir gilt_gain_tb {tb/gilt_gain_tb.sv rtl/gilt_channel_model.sv}]
    set case_file [file join $dir model_cases.txt]
    set results [file join $dir model_weights.txt]
    set f [open $case_file w]
    puts -nonewline $f $text
    close $f
    file delete $results
    simulate $image +parameters=[file normalize $parfile] +cases=$case_file +output=$results +frequency=$frequency_hz

    if {![file readable $results]} { error "model: $results was not written" }
    set f [open $results]
    set rows [split [string trim [read $f]] \n]
    close $f
    if {[llength $rows] != [llength $cases]} {
        error "model: [llength $rows] weights for [llength $cases] cases"
    }
    foreach row $rows {
        if {[llength $row] != 4 || ![is_number [lindex $row 0]] || ![is_number [lindex $row 1]]
            || ![is_number [lindex $row 2]] || ![is_number [lindex $row 3]]} {
            error "model: weight row '$row' is not four numbers"
        }
    }
    return $rows
}

# Every (p, w) pair through the decoder and an ideal model; returns failures.
proc model::decoder_bench {root dir} {
    variable decoder_checks
    set dir [file normalize $dir]
    file mkdir $dir
    set parfile [write_parameters [file join $dir model_ideal.par] [ideal_parameters]]
    set image [compile $root $dir gilt_decoder_tb {tb/gilt_decoder_tb.sv rtl/gilt_channel_model.sv rtl/gilt_decoder.sv}]
    set output [simulate $image +parameters=$parfile]
    set checks [figure $output checks]
    if {$checks != $decoder_checks} { error "model: the decoder bench made $checks checks, not $decoder_checks" }
    return [figure $output failures]
}

# Decoder reset with unknown and toggling inputs; returns unknown output bits.
proc model::reset_bench {root dir} {
    set dir [file normalize $dir]
    set image [compile $root $dir gilt_decoder_reset_tb {tb/gilt_decoder_reset_tb.sv rtl/gilt_decoder.sv}]
    set output [simulate $image]
    if {[figure $output checks] <= 0} { error "model: the reset test made no check" }
    return [figure $output unknown_outputs]
}
