# =============================================================================
# plots.tcl -- gain-law and phase-sweep plots for the datasheet
# =============================================================================

lassign $argv gain_file phase_file out_dir
foreach path [list $gain_file $phase_file] {
    if {![file readable $path]} { error "$path is missing; run make sim" }
}
if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed (Debian package gnuplot-nox)" }

proc draw {script} {
    set f [open "|gnuplot" w]
    puts $f $script
    close $f
}

# -----------------------------------------------------------------------------
# Gain against width
# -----------------------------------------------------------------------------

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
     "$gain_file" using 1:4 with points pt 6 title "from the if pins"
}]

# -----------------------------------------------------------------------------
# Phase sweep
# -----------------------------------------------------------------------------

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
