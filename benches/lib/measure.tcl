# =============================================================================
# measure.tcl -- channel measurements from transient records
# =============================================================================

namespace eval gilt {
    variable lsb_deg [expr {360.0 / 64}]
    variable pi      [expr {acos(-1.0)}]
    variable code_ps 78.125
}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
# ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then
# one row of numbers per time point.

proc gilt::read_record {path} {
    if {![file readable $path]} { error "record $path is missing" }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] < 3} { error "record $path has fewer than two rows" }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    # one list per column, appended in place so the reader stays linear
    for {set index 0} {$index < $width} {incr index} { set columns($index) {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} { error "record $path line $row has [llength $values] values, not $width" }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} { error "record $path line $row: '$value' is not a number" }
            lappend columns($index) $value
            incr index
        }
    }

    set record [dict create]
    set index 0
    foreach name $names {
        dict set record [string tolower $name] $columns($index)
        incr index
    }
    return $record
}

proc gilt::column {record name} {
    set key [string tolower $name]
    if {![dict exists $record $key]} { error "record has no column $name (has [dict keys $record])" }
    return [dict get $record $key]
}

# Differential signal a - b of two columns.
proc gilt::difference {record a b} {
    set out {}
    foreach p [column $record $a] n [column $record $b] { lappend out [expr {$p - $n}] }
    return $out
}

# -----------------------------------------------------------------------------
# Spectral
# -----------------------------------------------------------------------------
# Complex amplitude at f over [t0, t1]: A cos(2 pi f t + phi) gives A e^(j phi).
# The exponent uses absolute time, so a periodic signal gives the same answer
# from any whole-period window. Samples may be unevenly spaced; the signal is
# taken as piecewise linear, which ngspice's records are, and each piece is
# integrated exactly.

proc gilt::dft {times values f t0 t1} {
    variable pi
    if {[llength $times] != [llength $values]} { error "dft: [llength $times] times against [llength $values] values" }
    if {$t1 <= $t0} { error "dft: empty window $t0 to $t1" }
    # a femtosecond of rounding in the window's end is not a miss
    set slack [expr {1e-6 * ($t1 - $t0)}]
    if {[lindex $times 0] > $t0 + $slack || [lindex $times end] < $t1 - $slack} {
        error "dft: window $t0 to $t1 lies outside the record [lindex $times 0] to [lindex $times end]"
    }

    set w [expr {2.0 * $pi * $f}]
    set re 0.0
    set im 0.0
    set tp {}
    set vp {}
    foreach t $times v $values {
        if {$tp ne "" && $t > $t0 && $tp < $t1 && $t > $tp} {
            set ta [expr {max($tp, $t0)}]
            set tb [expr {min($t, $t1)}]
            set slope [expr {($v - $vp) / ($t - $tp)}]
            set va [expr {$vp + $slope * ($ta - $tp)}]
            set vb [expr {$vp + $slope * ($tb - $tp)}]
            if {$w == 0} {
                set re [expr {$re + ($tb - $ta) * ($va + $vb) / 2.0}]
            } else {
                # exact integral of a linear piece against e^(-j w t)
                set ca [expr {cos($w * $ta)}]; set sa [expr {sin($w * $ta)}]
                set cb [expr {cos($w * $tb)}]; set sb [expr {sin($w * $tb)}]
                set re [expr {$re + ($vb*$sb - $va*$sa) / $w + $slope * ($cb - $ca) / ($w*$w)}]
                set im [expr {$im + ($vb*$cb - $va*$ca) / $w - $slope * ($sb - $sa) / ($w*$w)}]
            }
        }
        set tp $t
        set vp $v
    }

    set scale [expr {2.0 / ($t1 - $t0)}]
    return [list [expr {$re * $scale}] [expr {$im * $scale}]]
}

proc gilt::cabs {z}   { lassign $z re im; return [expr {hypot($re, $im)}] }
proc gilt::carg {z}   { lassign $z re im; return [expr {atan2($im, $re)}] }
proc gilt::cmul {a b} { lassign $a ar ai; lassign $b br bi; return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]] }
proc gilt::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {double($br*$br + $bi*$bi)}]
    if {$d == 0} { error "division by a zero complex value" }
    return [list [expr {($ar*$br + $ai*$bi) / $d}] [expr {($ai*$br - $ar*$bi) / $d}]]
}
proc gilt::polar {mag rad} { return [list [expr {$mag * cos($rad)}] [expr {$mag * sin($rad)}]] }

proc gilt::wrap_deg {deg} {
    set x [expr {fmod($deg, 360.0)}]
    if {$x < 0} { set x [expr {$x + 360.0}] }
    return $x
}

# -----------------------------------------------------------------------------
# LO phase and DNL
# -----------------------------------------------------------------------------
# Phase is minus the DFT phase of lo_p - lo_n at 1/T over one period, so it
# grows by one LSB when the pulse moves one code later.

proc gilt::lo_phase {times lo_diff t0 period} {
    variable pi
    set z [dft $times $lo_diff [expr {1.0 / $period}] $t0 [expr {$t0 + $period}]]
    if {[cabs $z] < 1e-3} { error "lo_phase: no LO fundamental in the window at $t0" }
    return [wrap_deg [expr {-[carg $z] * 180.0 / $pi}]]
}

# phases: 64 values in degrees, indexed by p. Returns the steps' DNL in LSB,
# step k running from code k to code k + 1 (code 63 to 0 last).
proc gilt::dnl {phases} {
    variable lsb_deg
    if {[llength $phases] != 64} { error "dnl: [llength $phases] phases, not 64" }
    set steps {}
    for {set k 0} {$k < 64} {incr k} {
        set step [expr {[lindex $phases [expr {($k + 1) % 64}]] - [lindex $phases $k]}]
        set step [expr {[wrap_deg [expr {$step + 180.0}]] - 180.0}]
        lappend steps [expr {$step / $lsb_deg - 1.0}]
    }
    return $steps
}

proc gilt::worst_abs {values} {
    if {[llength $values] == 0} { error "worst_abs: no values" }
    set worst 0.0
    foreach v $values { if {abs($v) > $worst} { set worst [expr {abs($v)}] } }
    return $worst
}

# -----------------------------------------------------------------------------
# Gain law and weights
# -----------------------------------------------------------------------------

# Largest difference in dB of values from reference, both lists of positive
# magnitudes in the same order.
proc gilt::worst_db {reference values} {
    if {[llength $reference] != [llength $values] || [llength $values] == 0} {
        error "worst_db: [llength $values] values against [llength $reference] references"
    }
    set worst 0.0
    foreach r $reference v $values {
        if {[catch {expr {$r > 0 && $v > 0}} positive] || !$positive} {
            error "worst_db: '$v' against '$r' is not a pair of positive magnitudes"
        }
        set worst [expr {max($worst, abs(20.0 * log10($v / $r)))}]
    }
    return $worst
}

# Fits A in |G(w)| = A sin(pi w/64) by least squares; returns {A error}, the
# error being the largest distance from the law in units of A.
proc gilt::sine_fit {widths magnitudes} {
    variable pi
    if {[llength $widths] != [llength $magnitudes] || [llength $widths] < 2} {
        error "sine_fit: need matching widths and magnitudes, at least two"
    }
    set num 0.0
    set den 0.0
    foreach w $widths m $magnitudes {
        set s [expr {sin($pi * $w / 64.0)}]
        set num [expr {$num + $m * $s}]
        set den [expr {$den + $s * $s}]
    }
    set a [expr {$num / $den}]
    if {$a <= 0} { error "sine_fit: fitted amplitude $a is not positive" }
    set errors {}
    foreach w $widths m $magnitudes { lappend errors [expr {($m - $a * sin($pi * $w / 64.0)) / $a}] }
    return [list $a [worst_abs $errors]]
}

# Angle of the weight of code (p, w) in degrees: an odd width centres the
# pulse half a code later.
proc gilt::weight_angle {p w} {
    variable lsb_deg
    return [expr {($p + ($w % 2) / 2.0) * $lsb_deg}]
}

proc gilt::ideal_weight {p w} {
    variable pi
    return [polar [expr {sin($pi * $w / 64.0)}] [expr {[weight_angle $p $w] * $pi / 180.0}]]
}

# settings: list of {p w}; gains: complex G per setting. One complex c = A
# e^(j phi0) is fitted; returns {A phi0_deg error}, error in units of A.
proc gilt::weight_fit {settings gains} {
    variable pi
    if {[llength $settings] != [llength $gains] || [llength $settings] < 2} {
        error "weight_fit: need matching settings and gains, at least two"
    }
    set nr 0.0; set ni 0.0; set den 0.0
    foreach s $settings g $gains {
        lassign [ideal_weight {*}$s] ur ui
        lassign $g gr gi
        set nr  [expr {$nr + $ur*$gr + $ui*$gi}]
        set ni  [expr {$ni + $ur*$gi - $ui*$gr}]
        set den [expr {$den + $ur*$ur + $ui*$ui}]
    }
    set c [list [expr {$nr / $den}] [expr {$ni / $den}]]
    set a [cabs $c]
    if {$a == 0} { error "weight_fit: zero fitted gain" }
    set errors {}
    foreach s $settings g $gains {
        lassign [cmul $c [ideal_weight {*}$s]] mr mi
        lassign $g gr gi
        lappend errors [expr {hypot($gr - $mr, $gi - $mi) / $a}]
    }
    return [list $a [expr {[carg $c] * 180.0 / $pi}] [worst_abs $errors]]
}

# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------
# Two tones f1 < f2 of pin_dbm each: the low side pairs the f1 product with
# IM3 at 2 f1 - f2, the high side f2 with 2 f2 - f1. The worse side is kept.

proc gilt::iip3_dbm {pin_dbm fund_low fund_high im3_low im3_high} {
    foreach v [list $fund_low $fund_high $im3_low $im3_high] {
        if {![string is double -strict $v] || $v <= 0} { error "iip3: amplitude '$v' is not positive" }
    }
    set low  [expr {$pin_dbm + 10.0 * log10($fund_low / $im3_low)}]
    set high [expr {$pin_dbm + 10.0 * log10($fund_high / $im3_high)}]
    return [expr {min($low, $high)}]
}

# -----------------------------------------------------------------------------
# Supply
# -----------------------------------------------------------------------------

proc gilt::power_mw {times current vdd t0 t1} {
    set z [dft $times $current 0.0 $t0 $t1]
    # at f = 0 the scale gives twice the mean
    return [expr {-[lindex $z 0] / 2.0 * $vdd * 1e3}]
}

# Energy per period that a CMOS driver spends on an input: vdd times the
# charge that flows into the input over [t0, t1], divided into periods. The
# current is ngspice's through the driving source (negative while it drives
# charge into the input); charge that flows back is returned to ground by a
# real driver and is not counted.
proc gilt::drive_energy {times current vdd t0 t1 period} {
    set inflow [lmap i $current { expr {max(-$i, 0.0)} }]
    set z [dft $times $inflow 0.0 $t0 $t1]
    # at f = 0 the scale gives twice the mean
    return [expr {[lindex $z 0] / 2.0 * $period * $vdd}]
}

# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

# Times at which values cross level in the given sense (rise or fall), after t0.
proc gilt::crossings {times values level sense {t0 0}} {
    set out {}
    set tp {}
    foreach t $times v $values {
        if {$tp ne "" && $t >= $t0} {
            set up [expr {$vp < $level && $v >= $level}]
            set down [expr {$vp > $level && $v <= $level}]
            if {($sense eq "rise" && $up) || ($sense eq "fall" && $down)} {
                lappend out [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
            }
        }
        set tp $t
        set vp $v
    }
    return $out
}

# Delay from the first reference crossing after t0 to the next signal crossing.
proc gilt::delay_after {times reference signal level t0} {
    set ref [lindex [crossings $times $reference $level rise $t0] 0]
    if {$ref eq ""} { error "delay: no reference edge after $t0" }
    set sig [lindex [crossings $times $signal $level rise $ref] 0]
    if {$sig eq ""} { error "delay: no signal edge after $ref" }
    return [expr {$sig - $ref}]
}

# -----------------------------------------------------------------------------
# Span trim
# -----------------------------------------------------------------------------
# spans: dict of trim code to the span of seven tap steps in ps, averaged over
# both lines. The code closest to seven codes is picked.

proc gilt::trim_pick {spans} {
    variable code_ps
    if {[dict size $spans] == 0} { error "trim_pick: no spans" }
    set target [expr {7 * $code_ps}]
    set best {}
    foreach code [lsort -integer [dict keys $spans]] {
        set miss [expr {abs([dict get $spans $code] - $target)}]
        if {$best eq "" || $miss < $best_miss} { set best $code; set best_miss $miss }
    }
    return $best
}

# The span must fall as the code rises; a binary-weighted DAC under mismatch
# can step backwards at a major carry, and a pick across such a step would be
# wrong, so the search stops there.
proc gilt::trim_monotonic {spans} {
    set previous {}
    foreach code [lsort -integer [dict keys $spans]] {
        set span [dict get $spans $code]
        if {$previous ne "" && $span >= $previous} {
            error "trim: span [format %.1f $span] ps at code $code is not below [format %.1f $previous] ps at code $previous_code"
        }
        set previous $span
        set previous_code $code
    }
}

# measure: command prefix that returns the span in ps of a trim code, run in
# the caller's frame. Codes are bisected, the ends of the bracket measured,
# and the nearest of every measured code is picked. Returns {code spans}.
proc gilt::trim_search {measure} {
    variable code_ps
    set target [expr {7 * $code_ps}]
    set spans [dict create]
    set low 0
    set high 7
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set span [uplevel 1 [list {*}$measure $middle]]
        if {![string is double -strict $span]} { error "trim: code $middle gave '$span', not a span" }
        dict set spans $middle $span
        if {$span > $target} { set low $middle } else { set high $middle }
    }
    foreach code [list $low $high] {
        if {![dict exists $spans $code]} {
            set span [uplevel 1 [list {*}$measure $code]]
            if {![string is double -strict $span]} { error "trim: code $code gave '$span', not a span" }
            dict set spans $code $span
        }
    }
    trim_monotonic $spans
    return [list [trim_pick $spans] $spans]
}

# -----------------------------------------------------------------------------
# Transfer
# -----------------------------------------------------------------------------
# Complex gains from a tone at f_in on each of the inputs to its product at
# f_out on out, over one window; the output is transformed once.

proc gilt::transfers {times out f_out f_in t0 t1 args} {
    if {[llength $args] == 0} { error "transfers: no input signal" }
    set product [dft $times $out $f_out $t0 $t1]
    return [lmap in $args { cdiv $product [dft $times $in $f_in $t0 $t1] }]
}

# -----------------------------------------------------------------------------
# Code mapping
# -----------------------------------------------------------------------------
# r = (p - floor(w/2)) mod 64, f = (r + w) mod 64; the falling path selects the
# complement phase, four coarse steps on.

proc gilt::edge_codes {p w} {
    if {$p < 0 || $p > 63 || $w < 0 || $w > 63} { error "edge_codes: p $p or w $w out of range" }
    set r [expr {($p - $w / 2) % 64}]
    set f [expr {($r + $w) % 64}]
    return [dict create r $r f $f \
        rise_coarse [expr {$r >> 3}] rise_tap [expr {$r & 7}] \
        fall_coarse [expr {(($f >> 3) + 4) % 8}] fall_tap [expr {$f & 7}]]
}

proc gilt::code_for_angle {deg w} {
    variable lsb_deg
    set x [expr {$deg / $lsb_deg - ($w % 2) / 2.0}]
    return [expr {int(floor($x + 0.5)) % 64}]
}
