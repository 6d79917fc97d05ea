# =============================================================================
# plots.tcl -- gain, phase and array-pattern plots for the datasheet
# =============================================================================

proc draw {script} {
    set f [open "|gnuplot" w]
    puts $f $script
    close $f
}

# -----------------------------------------------------------------------------
# Gain against width
# -----------------------------------------------------------------------------

proc gain_plot {gain_file out_dir} {
    draw [subst -nocommands {
set terminal pngcairo size 640,420 font ",10"
set output "$out_dir/gain_law.png"
set title "Gain against width code (schematic, tt, gain bench)"
set xlabel "width code w"
set ylabel "|G| (V/V)"
set key left top
set grid
plot "$gain_file" using 1:2 with points pt 7 title "from the source voltage", \\
     "$gain_file" using 1:3 smooth unique with lines title "A sin(pi w/64), A fitted", \\
     "$gain_file" using 1:4 with points pt 6 title "from the if pins", \\
     "$gain_file" using 1:5 with lines lw 1.5 dt 2 lc rgb "black" title "model, from block runs"
}]
}

# -----------------------------------------------------------------------------
# Phase sweep
# -----------------------------------------------------------------------------

proc phase_plot {phase_file out_dir} {
    draw [subst -nocommands {
set terminal pngcairo size 640,420 font ",10"
set output "$out_dir/phase_sweep.png"
set title "Phase DNL at width code 20 (schematic, tt, phase bench, trimmed)"
set xlabel "phase code p"
set ylabel "DNL (LSB)"
set yrange [-0.6:0.6]
set xrange [0:63]
set key bottom center
set grid
plot "$phase_file" using 1:3 with linespoints pt 7 ps 0.6 title "step p to p+1", \\
     0.5 with lines dt 2 lc rgb "red" title "limit", -0.5 with lines dt 2 lc rgb "red" notitle
}]
}

# -----------------------------------------------------------------------------
# Array pattern
# -----------------------------------------------------------------------------
# Rows of theta_deg and response_db relative to the 50-degree response.
# gnuplot skips rows it cannot read, so every row is checked here first.

proc check_pattern {path} {
    if {![file readable $path]} { error "pattern: $path is missing" }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set thetas {}
    set steered ""
    set row 0
    foreach line $lines {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} { continue }
        if {[llength $fields] != 2 || ![regexp $number [lindex $fields 0]] || ![regexp $number [lindex $fields 1]]} {
            error "pattern: $path line $row is not two numbers: $line"
        }
        lassign $fields theta db
        if {$theta < -90 || $theta > 90} { error "pattern: $path line $row: theta $theta lies outside -90 to 90" }
        if {[llength $thetas] && $theta <= [lindex $thetas end]} {
            error "pattern: $path line $row: theta $theta is not above the row before"
        }
        lappend thetas $theta
        if {$theta == 50} { set steered $db }
    }

    if {[llength $thetas] < 2 || [lindex $thetas 0] > -60 || [lindex $thetas end] < 50} {
        error "pattern: $path does not cover -60 to 50 degrees"
    }
    if {$steered eq ""} { error "pattern: $path has no row at 50 degrees" }
    if {abs($steered) > 0.01} { error "pattern: $path reads $steered dB at 50 degrees, not 0 dB" }
}

proc pattern_plot {pattern_file out_dir} {
    draw [subst -nocommands {
set terminal pngcairo size 640,420 font ",10"
set output "$out_dir/array_pattern.png"
set title "Three-element array, half-wavelength spacing (model, tt)"
set xlabel "angle (deg)"
set ylabel "response re 50 deg (dB)"
set xrange [-90:90]
set yrange [-50:*]
set xtics 15
set grid
set key bottom right
set arrow from -60, graph 0 to -60, graph 1 nohead dt 2 lc rgb "red"
set arrow from 15, graph 0 to 15, graph 1 nohead dt 2 lc rgb "red"
set arrow from 50, graph 0 to 50, graph 1 nohead dt 2 lc rgb "blue"
set label "null -60" at -60, graph 0.95 offset 0.5,0 left
set label "null 15" at 15, graph 0.95 offset 0.5,0 left
set label "steered 50" at 50, graph 0.95 offset 0.5,0 left
plot "$pattern_file" using 1:2 with lines lw 2 title "quantized weights (2,32) (56,8) (47,32)"
}]
}

# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

set usage "usage: tclsh sim/plots.tcl GAIN PHASE OUT_DIR ?PATTERN?, or tclsh sim/plots.tcl --pattern PATTERN OUT_DIR"
if {[lindex $argv 0] eq "--pattern"} {
    if {[llength $argv] != 3} { error $usage }
    lassign $argv - pattern_file out_dir
    set curve_files {}
} else {
    if {[llength $argv] ni {3 4}} { error $usage }
    lassign $argv gain_file phase_file out_dir pattern_file
    set curve_files [list $gain_file $phase_file]
}
foreach path $curve_files {
    if {![file readable $path]} { error "$path is missing; run make sim" }
}
if {$pattern_file ne ""} { check_pattern $pattern_file }
if {![file isdirectory $out_dir] || ![file writable $out_dir]} { error "$out_dir is not a writable folder" }
if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed (Debian package gnuplot-nox)" }

if {[llength $curve_files]} {
    gain_plot $gain_file $out_dir
    phase_plot $phase_file $out_dir
}
if {$pattern_file ne ""} { pattern_plot $pattern_file $out_dir }
