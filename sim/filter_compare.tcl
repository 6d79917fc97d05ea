#!/usr/bin/env tclsh
# =============================================================================
# filter_compare.tcl -- output filter variants against the sine law
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here line_char.tcl]
source [file join $here .. benches lib measure.tcl]

set corner  tt
set vdd     [lindex [corner_info $corner] 4]
set vcm     0.4
set period  5e-9
set code    78.125e-12
set edge    40e-12
set tone    220e6
set output  20e6
set peak    0.1
set settle  15e-9
set window  50e-9
set widths  {}
for {set w 8} {$w <= 32} {incr w} { lappend widths $w }

# -----------------------------------------------------------------------------
# Filters
# -----------------------------------------------------------------------------
# Series res_high_po at W = 5.73 um and five MIM units per side; every
# variant keeps the product R C of the present filter. The row named cell is
# the filter netlisted from the schematic.

# name  res_w  res_l   mim_w  mim_l  units
set variants {
    r1     5.73   1.0     30     30     5
    r2     5.73   3.285   30     14.9   5
    r4     5.73   7.85    15     14.85  5
    r8     5.73  16.99    15     7.35   5
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
# An ideal LO pulse of exactly w codes at the 50% points and its complement
# drive one quad per filter; all quads share one source voltage.

# Source resistors, quad, wire loads and next stage of one filter.
proc channel {name} {
    return "RSP_$name src_p if_p_$name 50
RSN_$name src_n if_n_$name 50
XQ_$name  0 lo_p lo_n if_p_$name if_n_$name mix_p_$name mix_n_$name gilt_switch_quad
CWP_$name mix_p_$name 0 3f
CWN_$name mix_n_$name 0 3f
XLP_$name out_p_$name vcm 0 sky130_fd_pr__res_high_po W=1.41 L=3.14
XLN_$name out_n_$name vcm 0 sky130_fd_pr__res_high_po W=1.41 L=3.14
"
}

proc compare_deck {} {
    global corner vdd vcm period code edge tone peak settle window widths variants
    set text "filter comparison $corner\n[header $corner]"
    foreach cell {gilt_switch_quad gilt_output_filter} {
        append text ".include [file join $::root build xschem $cell.spice]\n"
    }
    append text "
.param wcode=[lindex $widths 0]
.param pw={wcode*$code-$edge}

* supplies and LO
VCM  vcm  0 $vcm
VLOP lo_p 0 pulse(0 $vdd 1n $edge $edge {pw} $period)
VLON lo_n 0 pulse($vdd 0 1n $edge $edge {pw} $period)

* IF source voltage
VSP  src_p vcm sin(0 [expr {$peak / 2}] $tone)
VSN  src_n vcm sin(0 [expr {-$peak / 2}] $tone)
"
    set names cell
    append text "\n* cell\n[channel cell]"
    append text "XF_cell 0 mix_p_cell mix_n_cell out_p_cell out_n_cell gilt_output_filter\n"
    foreach {name res_w res_l mim_w mim_l units} $variants {
        lappend names $name
        append text "\n* $name\n[channel $name]"
        foreach side {p n} {
            append text "XRS${side}_$name out_${side}_$name mix_${side}_$name 0 sky130_fd_pr__res_high_po W=$res_w L=$res_l\n"
            append text "XCS${side}_$name out_${side}_$name 0 sky130_fd_pr__cap_mim_m3_1 W=$mim_w L=$mim_l MF=$units m=$units\n"
        }
        # lone copies for the R and C readout
        append text "VRT_$name rt_$name 0 dc 0 ac 1\nXRT_$name rt_$name 0 0 sky130_fd_pr__res_high_po W=$res_w L=$res_l\n"
        append text "VCT_$name ct_$name 0 dc 0 ac 1\nXCT_$name ct_$name 0 sky130_fd_pr__cap_mim_m3_1 W=$mim_w L=$mim_l MF=$units m=$units\n"
    }

    set saves {v(src_p) v(src_n)}
    foreach name $names { lappend saves v(if_p_$name) v(if_n_$name) v(out_p_$name) v(out_n_$name) }
    foreach name [lrange $names 1 end] { lappend saves i(VRT_$name) i(VCT_$name) }
    append text "\n.save [join $saves { }]\n.control\nset noaskquit\nset wr_singlescale\nset wr_vecnames\n"

    # R and C at 1 MHz
    append text "ac lin 1 1e6 1e6\n"
    foreach {name - - - - -} $variants {
        append text "let r_$name = -1 / real(i(VRT_$name))\nlet c_$name = -imag(i(VCT_$name)) / (2 * pi * 1e6)\n"
        append text "echo \"PART $name \$&r_$name \$&c_$name\"\n"
    }

    foreach w $widths {
        append text "alterparam wcode=$w\nreset\n"
        append text "tran 5p [expr {$settle + $window}] 0 5p\n"
        set vectors {}
        append text "let src = v(src_p) - v(src_n)\n"
        foreach name $names {
            append text "let pins_$name = v(if_p_$name) - v(if_n_$name)\n"
            append text "let out_$name = v(out_p_$name) - v(out_n_$name)\n"
            lappend vectors pins_$name out_$name
        }
        append text "wrdata width_$w.dat src [join $vectors { }]\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

set folder [file normalize [expr {$argc ? [lindex $argv 0] : [file join $root build sim filter]}]]
foreach w $widths { file delete [file join $folder width_$w.dat] }
lassign [run_deck $folder filter_compare [compare_deck]] lines seconds

# a failed transient would leave wrdata writing the previous width's plot
set parts [dict create]
foreach line $lines {
    if {[regexp -nocase {^error|aborted|timestep too small} $line]} { error "ngspice: $line, see filter_compare.log" }
    if {[string match "PART *" $line]} {
        lassign $line - name r c
        if {![numbers [list $r $c]]} { error "unparsed line '$line'" }
        dict set parts $name [list $r $c]
    }
}
set names [concat cell [lmap {name - - - - -} $variants {set name}]]
foreach name [lrange $names 1 end] {
    if {![dict exists $parts $name]} { error "no R and C readout for $name, see filter_compare.log" }
}

set magnitudes [dict create]
set t0 $settle
set t1 [expr {$settle + $window}]
foreach w $widths {
    set record [gilt::read_record [file join $folder width_$w.dat]]
    set times [gilt::column $record time]
    set source [gilt::column $record src]
    foreach name $names {
        lassign [gilt::transfers $times [gilt::column $record out_$name] $output $tone $t0 $t1 \
                     $source [gilt::column $record pins_$name]] from_source from_pins
        dict lappend magnitudes $name,source [gilt::cabs $from_source]
        dict lappend magnitudes $name,pins [gilt::cabs $from_pins]
    }
}

set table [open [file join $folder filter_compare.txt] w]
set heading [format "%-6s %8s %8s %8s %12s %10s %10s %10s %10s" \
                 filter R_ohm C_pF RC_ps gain32_dB A_source err_source A_pins err_pins]
puts $table "# $corner, ideal LO edges, w = [lindex $widths 0] to [lindex $widths end]; schematic; ngspice [format %.0f $seconds] s wall"
puts $table $heading
foreach name $names {
    set pins [dict get $magnitudes $name,pins]
    lassign [gilt::sine_fit $widths [dict get $magnitudes $name,source]] a_source e_source
    lassign [gilt::sine_fit $widths $pins] a_pins e_pins
    set gain32 [expr {20 * log10([lindex $pins [lsearch $widths 32]])}]
    if {[dict exists $parts $name]} {
        lassign [dict get $parts $name] r c
        set part [format "%8.1f %8.3f %8.1f" $r [expr {$c * 1e12}] [expr {$r * $c * 1e12}]]
    } else {
        set part [format "%8s %8s %8s" - - -]
    }
    puts $table [format "%-6s %s %12.2f %10.4f %10.4f %10.4f %10.4f" $name $part $gain32 $a_source $e_source $a_pins $e_pins]
}
puts $table "\n# w |G_source| |G_pins| per filter"
foreach w $widths {
    set index [lsearch $widths $w]
    set row [format "%2d" $w]
    foreach name $names {
        append row [format "  %.5f %.5f" [lindex [dict get $magnitudes $name,source] $index] [lindex [dict get $magnitudes $name,pins] $index]]
    }
    puts $table $row
}
close $table

set in [open [file join $folder filter_compare.txt]]
puts -nonewline [read $in]
close $in
