# =============================================================================
# gilt_delay_line.tcl -- Magic layout of the starved tap line
# =============================================================================

set top gilt_delay_line

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------
# role       model            w      l      nf
set sizes {
    buf_n    nfet_01v8        0.42   0.15   1
    buf_p    pfet_01v8        0.84   0.15   1
    head_p   pfet_01v8        12.0   0.3    2
    sw_p     pfet_01v8        1.8    0.15   1
    sw_n     nfet_01v8_lvt    0.7    0.15   1
    foot_n   nfet_01v8        4.8    0.3    2
    mux_sp   pfet_01v8        0.42   0.15   1
    mux_tp   pfet_01v8        0.63   0.15   1
    mux_sn   nfet_01v8        0.42   0.15   1
    mux_tn   nfet_01v8        0.42   0.15   1
    inv_p    pfet_01v8        0.42   0.15   1
    inv_n    nfet_01v8        0.42   0.15   1
    dec_p    pfet_01v8        0.42   0.15   1
    dec_n    nfet_01v8        0.42   0.15   1
    b_p      pfet_01v8        1.6    0.15   1
    b_n      nfet_01v8        0.5    0.15   1
    c_p      pfet_01v8        1.0    0.15   1
    c_n      nfet_01v8        0.42   0.15   1
    mx_p     pfet_01v8        1.6    0.15   1
    mx_n     nfet_01v8        0.5    0.15   1
    sa_p     pfet_01v8        1.5    0.15   1
    sa_n     nfet_01v8        0.6    0.15   1
    pass_p   pfet_01v8        1.5    0.15   1
    pass_n   nfet_01v8        0.6    0.15   1
    ra_p     pfet_01v8        2.0    0.15   1
    ra_n     nfet_01v8        0.8    0.15   1
    hold_p   pfet_01v8        1.05   0.15   1
    hold_n   nfet_01v8        0.42   0.15   1
    swap_p   pfet_01v8        1.5    0.15   1
    swap_n   nfet_01v8        0.6    0.15   1
    out_p    pfet_01v8        2.3    0.15   1
    out_n    nfet_01v8        1.0    0.15   1
}

foreach {role model w l nf} $sizes {
    dict set size $role [list $model $w $l $nf]
}

# -----------------------------------------------------------------------------
# Spacings
# -----------------------------------------------------------------------------
# name         um      between
set strip_half  0.205  ;# strip centre and tap edge
set pad_clear   0.55   ;# strip centre and gate pad centre
set diff_clear  0.475  ;# strip centre and diffusion
set diff_gap    0.27   ;# diffusions of two devices
set cap_gap     0.47   ;# diffusions whose gate ends face each other
set well_clear  0.34   ;# n diffusion and n-well
set bar_width   0.2
set np_gap      0.6    ;# n and p diffusions under one poly bridge
set pad_shift   0.4    ;# switch gate and its side pad
set rail_width  0.48
set track_edge  0.25   ;# logic diffusion and its first track
set track_pitch 0.4
set pad_track   0.42   ;# pad row and track; keeps the drops off the pads
set pad_edge    0.35   ;# logic diffusion and a pad row next to it
set pad_pitch   0.54   ;# poly pads of abutted gates in neighbouring rows

proc grid {v} { expr {round($v * 200.0) / 200.0} }
proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}
proc centred {layer x y w h} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] \
        [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}
proc via1 {x y} {
    centred via1 $x $y 0.26 0.26
    centred m1   $x $y 0.32 0.26
    centred m2   $x $y 0.26 0.32
}
proc via2 {x y} {
    centred via2 $x $y 0.28 0.28
    centred m2   $x $y 0.28 0.37
}
proc column {layer half x y1 y2} {
    set x [grid $x]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc bar {layer half x1 x2 y} {
    set y [grid $y]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
interp alias {} m1_column {} column m1 0.115
interp alias {} li_column {} column li 0.085
interp alias {} m2_column {} column m2 0.07
interp alias {} m2_run    {} bar m2 0.07
interp alias {} m1_bar    {} bar m1 0.13

# tap strip under its rail
proc strip {kind x1 x2 y} {
    foreach {layer inset half} [list m1 0 [expr {$::rail_width/2}] ${kind}subdiff 0.3 \
            $::strip_half ${kind}sc 0.42 0.085 li 0.34 0.085 mcon 0.5 0.085] {
        rect $layer [expr {$x1 + $inset}] [expr {$y - $half}] [expr {$x2 - $inset}] [expr {$y + $half}]
    }
}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------
# A device cell is named by role and variant. The first letter of the
# variant puts the gate pads on top, at the bottom or nowhere (t, b, n), the
# second asks for metal on all contacts, gate pads on local interconnect
# only, or no metal at all (m, l, s). The generator's own n-well is erased,
# because the rows draw theirs. Stale views are deleted first, because load
# would read an old cell back and an old GDS would hide a failed run.

foreach file [glob -nocomplain $top.gds $top.mag ${top}_*.mag] {
    file delete $file
}

proc extent {layer} {
    select top cell
    select clear
    select area $layer
    box select
    lmap v [box values] { expr {$v * 0.005} }
}
proc device_cell {role variant} {
    set name ${::top}_${role}_$variant
    if {[info exists ::cell($name)]} { return $name }
    lassign [dict get $::size $role] model w l nf
    lassign [split $variant ""] pads metal
    set gate [expr {$metal eq "m" ? 100 : 0}]
    set diff [expr {$metal eq "s" ? 0 : 100}]
    load $name
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w [expr {$w / $nf}] l $l nf $nf guard 0 \
            topc [expr {$pads eq "t"}] botc [expr {$pads eq "b"}] \
            viagate $gate viasrc $diff viadrn $diff]]
    select top cell
    erase nwell
    save $name
    lassign [extent [string index $model 0]diff] x1 y1 x2 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    set reach 0.0
    if {$pads ne "n"} {
        lassign [extent pc] px1 py1 px2 py2
        set reach [expr {abs(($py1 + $py2) / 2.0 - $centre) - ($y2 - $y1) / 2.0}]
    }
    set ::cell($name) [list $centre $reach]
    return $name
}

proc width  {role} { lindex [dict get $::size $role] 1 }
proc finger {role} { expr {[width $role] / [lindex [dict get $::size $role] 3]} }
# contacts sit half a finger pitch, l + 0.29 um, from each gate
proc pitch_of {role} { expr {[lindex [dict get $::size $role] 2] + 0.29} }
proc sd     {role} { expr {[pitch_of $role] / 2.0} }
proc half_width {role} {
    expr {[lindex [dict get $::size $role] 3] * [pitch_of $role] / 2.0 + 0.145}
}
proc supply_of {role} {
    expr {[string index [lindex [dict get $::size $role] 0] 0] eq "n" ? "vss" : "vdd"}
}

# distance from diffusion edge to gate pad centre
proc reach {role variant} { lindex $::cell([device_cell $role $variant]) 1 }

# place a device by the centre of its diffusion
proc place {role variant x y} {
    set name [device_cell $role $variant]
    load $::top
    set y [grid [expr {$y - [lindex $::cell($name) 0]}]]
    box values [grid $x]um ${y}um [grid $x]um ${y}um
    getcell $name child 0 0
}

# -----------------------------------------------------------------------------
# Line floorplan
# -----------------------------------------------------------------------------
# Column 0 holds the clock buffers, 1 the pre-stage, 2 to 9 the taps t0..t7,
# 10 and 11 the two dummy stages. A stage is stacked from the top as footer,
# header and switch pair, with its tap gate right under the n switch drain.
# The footer sits on top so that no tall device lies between a tap node and
# its tap gate, and fn rises to it on metal2 beside the header.

set tap_span [expr {max([half_width mux_tn] + [half_width mux_sn], \
    [half_width mux_tp] + [half_width mux_sp]) + $diff_gap}]
set buf_span [expr {2 * max([half_width buf_p], [half_width buf_n]) + $diff_gap}]
set pitch [expr {max(2*[half_width head_p], 2*[half_width foot_n], \
    [half_width mux_tn] + $tap_span + [half_width mux_sn], \
    $buf_span + 2*[half_width buf_p]) + $diff_gap}]
# room between two footers for the vbn strap contact
set pitch [expr {max($pitch, 2*[half_width foot_n] + 0.5)}]
set pitch [expr {ceil($pitch * 20) / 20.0}]
set drain [sd sw_n]
# fn riser, clear of the via stack on the pre-stage pad
set fn_x  [expr {- $pad_shift - 0.35}]
proc col {c} { expr {$::pitch * $c} }

# rows, from the top strip down
set y_vss1   0.0
set foot_top [expr {$y_vss1 - $diff_clear}]
set foot_bot [expr {$foot_top - [finger foot_n]}]
set y_vbn    [expr {$foot_bot - 0.1 - $bar_width / 2.0}]
set y_vdd    [expr {min($foot_bot - $well_clear - 0.18 - $strip_half, \
    $y_vbn - 0.3 - $rail_width / 2.0)}]
set y_vbp    [expr {$y_vdd - $pad_clear}]
set head_top [expr {$y_vbp - [reach head_p tl]}]
set head_bot [expr {$head_top - [finger head_p]}]
set swp_bot  [expr {$head_bot - $cap_gap - max([width sw_p], [width buf_p])}]
set y_gate   [expr {$swp_bot - [reach buf_p bm]}]
set swn_top  [expr {$y_gate - [reach buf_n tm]}]
set swn_bot  [expr {$swn_top - max([width sw_n], [width buf_n])}]
set y_vss    [expr {$swn_bot - $diff_clear}]
set y_tpad   [expr {$y_vss - $pad_clear}]
set n_top    [expr {$y_tpad - [reach mux_tn tm]}]
set n_bot    [expr {$n_top - max([width mux_tn], [width mux_sn])}]
set p_top    [expr {$n_bot - $np_gap}]
set p_bot    [expr {$p_top - max([width mux_tp], [width mux_sp])}]
set y_vdd2   [expr {$p_bot - $diff_clear}]

set left_edge  [expr {[col 0] - $pitch/2.0 - 0.6}]
set line_right [expr {[col 11] + $pitch/2.0}]

# -----------------------------------------------------------------------------
# Line stages
# -----------------------------------------------------------------------------
# The switches are wired in local interconnect, except for one contact on
# the n switch drain for the tap drop and one on its source for the fn
# riser. The run to the next gate is local interconnect too, and the gate
# pad sits beside the gate on the side the run comes from, which keeps each
# tap node away from its neighbours.

load $top

for {set c 1} {$c <= 11} {incr c} {
    set x  [col $c]
    set xh [expr {$x - [sd sw_p]}]
    set xf [expr {$x + $fn_x}]
    set swp_mid [expr {$swp_bot + [width sw_p] / 2.0}]
    set swn_mid [expr {$swn_top - [width sw_n] / 2.0}]
    place head_p tl $xh [expr {($head_top + $head_bot) / 2.0}]
    place sw_p   ns $x  $swp_mid
    place sw_n   ns $x  $swn_mid
    place foot_n nm $xf [expr {($foot_top + $foot_bot) / 2.0}]

    # header and footer
    foreach side {-1 1} {
        m1_column [expr {$xh + $side * [pitch_of head_p]}] $head_top $y_vdd
        m1_column [expr {$xf + $side * [pitch_of foot_n]}] $foot_top $y_vss1
    }
    li_column $xh $head_bot $swp_mid

    # fn riser
    set xn [expr {$x - [sd sw_n]}]
    set yf [expr {$swn_top - 0.22}]
    centred mcon $xn $yf 0.17 0.17
    centred via1 $xn $yf 0.26 0.26
    centred m1   $xn $yf 0.26 0.32
    centred m2   $xn $yf 0.26 0.32
    m2_run [expr {$xf - 0.07}] $xn $yf
    m2_column $xf [expr {$yf - 0.07}] [expr {$foot_bot + 0.15}]
    via1 $xf [expr {$foot_bot + 0.15}]

    # gate bridge and side pad
    foreach role {sw_p sw_n} y [list $swp_bot $swn_top] {
        set half [expr {[lindex [dict get $size $role] 2] / 2.0}]
        rect poly [expr {$x - $half}] $y [expr {$x + $half}] $y_gate
    }
    set xp [expr {$x - $pad_shift}]
    rect poly [expr {$xp - 0.165}] [expr {$y_gate - 0.165}] $x [expr {$y_gate + 0.165}]
    centred pc $xp $y_gate 0.17 0.17
    centred li $xp $y_gate 0.33 0.17

    # stage output
    set xd [expr {$x + [sd sw_p]}]
    set xn [expr {$x + $drain}]
    li_column $xd $y_gate $swp_mid
    li_column $xn $swn_mid $y_gate
    set xr [expr {$c < 11 ? [col [expr {$c + 1}]] - $pad_shift : max($xd, $xn) + 0.085}]
    rect li [expr {min($xd, $xn) - 0.085}] [expr {$y_gate - 0.085}] $xr [expr {$y_gate + 0.085}]
    if {$c >= 2 && $c <= 10} {
        set yd [expr {$swn_top - [width sw_n] + 0.15}]
        centred mcon $xn $yd 0.17 0.17
        via1 $xn $yd
        m2_column $xn $yd $y_tpad
    }
}

# clock buffers on the switch rows of column 0
set xa [expr {[col 0] - $buf_span / 2.0}]
set xb [expr {[col 0] + $buf_span / 2.0}]
foreach x [list $xa $xb] {
    place buf_p bm $x [expr {$swp_bot + [width buf_p] / 2.0}]
    place buf_n tm $x [expr {$swn_top - [width buf_n] / 2.0}]
    m1_column [expr {$x - [sd buf_p]}] [expr {$swp_bot + [width buf_p]}] $y_vdd
    m1_column [expr {$x - [sd buf_n]}] [expr {$swn_top - [width buf_n]}] $y_vss
    set xd [expr {$x + [sd buf_p]}]
    via1 $xd [expr {$swp_bot + 0.15}]
    via1 $xd [expr {$swn_top - 0.15}]
    column m2 0.14 $xd [expr {$swp_bot + 0.15}] [expr {$swn_top - 0.15}]
}
m2_run [expr {$xa + [sd buf_p]}] [expr {$xb - 0.3}] $y_gate
via1 [expr {$xb - 0.3}] $y_gate
m1_bar [expr {$xb - 0.3}] $xb $y_gate
set xd [expr {$xb + [sd buf_p]}]
set xp [expr {[col 1] - $pad_shift}]
via2 $xd $y_gate
rect m3 [expr {$xd - 0.2}] [expr {$y_gate - 0.2}] [expr {$xp + 0.2}] [expr {$y_gate + 0.2}]
centred mcon $xp $y_gate 0.17 0.17
via1 $xp $y_gate
via2 $xp $y_gate

# clock input on metal3 to the left edge
set xc [expr {$xa - 0.4}]
m1_bar [expr {$xc - 0.16}] $xa $y_gate
via1 $xc $y_gate
via2 $xc $y_gate
rect m3 $left_edge [expr {$y_gate - 0.2}] [expr {$xc + 0.2}] [expr {$y_gate + 0.2}]

# -----------------------------------------------------------------------------
# Tap gates
# -----------------------------------------------------------------------------
# Each stage has a NAND2 below it, with the tap-gated pair under the switch
# drain and the select-gated pair beside it. Each gate is bridged from n to p
# in poly, and the output crosses the n-p gap once. The dummy copy has its
# select on vss.

for {set c 2} {$c <= 10} {incr c} {
    set xt [expr {[col $c] + $drain}]
    set xs [expr {$xt + $tap_span}]
    place mux_tn tm $xt [expr {$n_top - [width mux_tn] / 2.0}]
    place mux_sn bm $xs [expr {$n_top - [width mux_sn] / 2.0}]
    place mux_tp nm $xt [expr {$p_top - [width mux_tp] / 2.0}]
    place mux_sp nm $xs [expr {$p_top - [width mux_sp] / 2.0}]
    set yj [expr {$n_bot - $np_gap / 2.0}]
    foreach x [list $xt $xs] pair {{mux_tn mux_tp} {mux_sn mux_sp}} {
        foreach role $pair y [list [expr {$n_top - [width [lindex $pair 0]]}] $p_top] {
            set half [expr {[lindex [dict get $size $role] 2] / 2.0}]
            rect poly [expr {$x - $half}] $y [expr {$x + $half}] $yj
        }
    }
    via1 $xt $y_tpad

    # series node, output and supplies
    set yn [expr {$n_top - min([width mux_tn], [width mux_sn]) / 2.0}]
    set yp [expr {$p_top - min([width mux_tp], [width mux_sp]) / 2.0}]
    m1_bar [expr {$xt + [sd mux_tn]}] [expr {$xs - [sd mux_sn]}] $yn
    m1_bar [expr {$xt + [sd mux_tp]}] [expr {$xs - [sd mux_sp]}] $yp
    m1_column [expr {$xt - [sd mux_tn]}] [expr {$n_top - [width mux_tn]}] [expr {$yj - 0.1}]
    m1_column [expr {$xt + [sd mux_tp]}] $p_top [expr {$yj + 0.1}]
    bar m1 0.1 [expr {$xt - [sd mux_tn]}] [expr {$xt + [sd mux_tp]}] $yj
    m1_column [expr {$xs + [sd mux_sn]}] [expr {$n_top - [width mux_sn]}] $y_vss
    m1_column [expr {$xt - [sd mux_tp]}] [expr {$p_top - [width mux_tp]}] $y_vdd2
    m1_column [expr {$xs + [sd mux_sp]}] [expr {$p_top - [width mux_sp]}] $y_vdd2

    # select pad, to the decoder or for the dummy to vss
    set y_spad [expr {$n_top - [width mux_sn] - [reach mux_sn bm]}]
    via1 $xs $y_spad
    if {$c == 10} {
        m2_column $xs $y_spad $y_vss
        via1 $xs $y_vss
    } else {
        set k  [expr {$c - 2}]
        set xo [expr {($xt + $xs) / 2.0}]
        via1 $xo $yp
        set a_x($k)   $xo
        set sel_x($k) $xs
        set a_top     $yp
        set sel_top   $y_spad
    }
}

# -----------------------------------------------------------------------------
# Line wells, strips and bias bars
# -----------------------------------------------------------------------------
# vbp runs on local interconnect over the header pads and vbn in poly across
# the footer gates. A metal4 strap above each is tied down between every two
# columns, so that the bars carry no current along the row.

strip p $left_edge $line_right $y_vss1
strip n $left_edge $line_right $y_vdd
strip p $left_edge $line_right $y_vss
strip n $left_edge $line_right $y_vdd2
rect nwell $left_edge [expr {$swp_bot - 0.18}] $line_right [expr {$y_vdd + $strip_half + 0.18}]
rect nwell $left_edge [expr {$y_vdd2 - $strip_half - 0.18}] $line_right [expr {$p_top + 0.18}]

set bias_x   [expr {$left_edge + 0.35}]
set bias_end [expr {$line_right - 0.3}]
rect li   $bias_x [expr {$y_vbp - 0.085}] $bias_end [expr {$y_vbp + 0.085}]
rect poly $bias_x [expr {$y_vbn - $bar_width/2}] $bias_end [expr {$y_vbn + $bar_width/2}]
centred poly $bias_x $y_vbn 0.33 0.33
centred pc   $bias_x $y_vbn 0.17 0.17
centred li   $bias_x $y_vbn 0.17 0.33
foreach y [list $y_vbp $y_vbn] dx [list [expr {- [sd sw_p]}] $fn_x] {
    centred mcon $bias_x $y 0.17 0.17
    centred m1   $bias_x $y 0.3 0.3
    rect m4 [col 0] [expr {$y - 0.2}] $bias_end [expr {$y + 0.2}]
    for {set c 0} {$c <= 10} {incr c} {
        set x [expr {[col $c] + $dx + $pitch / 2.0}]
        if {$y == $y_vbn} {
            centred poly $x $y 0.33 0.33
            centred pc   $x $y 0.17 0.17
            centred li   $x $y 0.17 0.33
        }
        centred mcon $x $y 0.17 0.17
        centred m1   $x $y 0.26 0.32
        centred via1 $x $y 0.26 0.26
        centred m2   $x $y 0.26 0.32
        via2 $x $y
        centred m3   $x $y 0.5 0.5
        centred via3 $x $y 0.32 0.32
    }
}

# -----------------------------------------------------------------------------
# Logic rows
# -----------------------------------------------------------------------------
# A row holds one device type above the other, between rails that it shares
# with the rows next to it. Gates run in poly from one diffusion to the
# other and meet their net on a metal1 bar in one of the pad rows between
# them. A drain reaches a metal1 track on its own side of the pad rows in
# local interconnect, and metal2 risers join contacts, tracks and bars.
# Abutted devices share a contact, which is listed on both.

# row     top  pad rows, top down                            tracks, from the diffusion out
#                                                            top side       bottom side
set row_spec {
    tree   p   {{a.1 a.3 a.5 a.7} {a.0 a.2 a.4 a.6}}         {}             {}
    merge  n   {{b.0 c.1} {b.1 b.2} {c.0 b.3}}               {}             {}
    split  p   {{tap.0} {tapb.0} {sp rb sa mx vss vdd sb ra sn}}
                                                             {ra {sa mx sb} rb}  {rb {sa mx sb} ra}
    decode n   {{tap.2} {tapb.2} {tap.1} {tapb.1} {tap.0} {tapb.0}}
                                                             {{sel.0 sel.1 sel.2 sel.3 sel.4 sel.5 sel.6 sel.7}} {}
}
set rows [lmap {row upper pads near far} $row_spec { set row }]

# dev ROW SIDE ROLE X GATE LEFT RIGHT. A contact net of vdd or vss goes to
# the rail, one marked @ takes a riser, - is the shared node of a stack.
proc dev {row side role x gate left right} {
    lappend ::devices [list $row $side $role [grid $x] $gate $left $right]
}
# riser NET X LANDINGS, each landing a contact, track or rail given by row
# and side, a pad row given by row, or a point above given by its y
proc riser {net x landings} { lappend ::risers [list $net [grid $x] $landings] }

# Abutted gates sit one contact pitch apart, so a stack of four spans
# offsets -3 f to 3 f from its output contact.
set f [sd b_n]

# Two-input gate of a series stack with its inputs crossed, four devices
# abutted about the output contact, and a parallel pair beside it.
proc gate2 {row stack stack_rail single single_rail x in0 in1 out} {
    set f $::f
    lassign $stack side role
    dev $row $side $role [expr {$x - 3*$f}] $in0 $stack_rail -
    dev $row $side $role [expr {$x - $f}]   $in1 -           @$out
    dev $row $side $role [expr {$x + $f}]   $in0 @$out       -
    dev $row $side $role [expr {$x + 3*$f}] $in1 -           $stack_rail
    lassign $single side role
    dev $row $side $role [expr {$x - $f}]   $in1 $single_rail @$out
    dev $row $side $role [expr {$x + $f}]   $in0 @$out        $single_rail
}

# tree, one NAND2 under each tap pair
for {set j 0} {$j < 4} {incr j} {
    set x  [expr {($a_x([expr {2*$j}]) + $a_x([expr {2*$j + 1}])) / 2.0}]
    set ae a.[expr {2*$j}]
    set ao a.[expr {2*$j + 1}]
    gate2 tree {n b_n} vss {p b_p} vdd $x $ae $ao b.$j
    set b_x($j) $x
    riser $ae $a_x([expr {2*$j}])     [list top $a_top pad tree]
    riser $ao $a_x([expr {2*$j + 1}]) [list top $a_top pad tree]
    riser b.$j $x {contact tree p contact tree n pad merge}
}

# NOR2 of each pair of b
for {set j 0} {$j < 2} {incr j} {
    set x  [expr {($b_x([expr {2*$j}]) + $b_x([expr {2*$j + 1}])) / 2.0}]
    gate2 merge {p c_p} vdd {n c_n} vss $x b.[expr {2*$j}] b.[expr {2*$j + 1}] c.$j
    set c_x($j) $x
    riser c.$j $x {contact merge n contact merge p pad merge}
}

# NAND2 of c0 and c1
set xm [expr {($c_x(0) + $c_x(1)) / 2.0}]
gate2 merge {n mx_n} vss {p mx_p} vdd $xm c.0 c.1 mx
riser mx $xm {contact merge n contact merge p track split p pad split track split n}

# Splitter about mx, rail a on the left and rail b on the right, with the
# rail swaps and output inverters at the ends. The pass gate is drawn as
# two columns, so that each gate can rise to the opposite rail, and the
# offsets (um from mx) balance the wiring of sa against sb and ra against rb.
proc split_dev {dx role gate left right} {
    foreach side {p n} {
        set own [expr {$side eq "p" ? "vdd" : "vss"}]
        dev split $side ${role}_$side [expr {$::xm + $dx}] $gate \
            [string map [list S $own] $left] [string map [list S $own] $right]
    }
}
split_dev -0.8  sa   mx    sa      S
split_dev -2.0  ra   sa    ra      S
split_dev -3.0  hold rb    S       ra
split_dev  2.3  ra   sb    S       rb
split_dev  3.3  hold ra    rb      S
split_dev -5.44 out  sp    @dclk_p S
split_dev  5.74 out  sn    S       @dclk_n
dev split p pass_p [expr {$xm + 0.7}]  vss mx sb
dev split n pass_n [expr {$xm + 1.24}] vdd mx sb

# rail swap, each pair abutted on its output
dev split p swap_p [expr {$xm - 4.44}] tap.0  rb  @sp
dev split p swap_p [expr {$xm - 4.0}]  tapb.0 @sp ra
dev split n swap_n [expr {$xm - 4.44}] tap.0  ra  @sp
dev split n swap_n [expr {$xm - 4.0}]  tapb.0 @sp rb
dev split p swap_p [expr {$xm + 4.3}]  tapb.0 rb  @sn
dev split p swap_p [expr {$xm + 4.74}] tap.0  @sn ra
dev split n swap_n [expr {$xm + 4.3}]  tapb.0 ra  @sn
dev split n swap_n [expr {$xm + 4.74}] tap.0  @sn rb

foreach {net dx landings} {
    sa     -2.0  {track split p pad split track split n}
    sb      2.3  {track split p pad split track split n}
    ra      3.3  {track split p pad split track split n}
    rb     -3.0  {track split p pad split track split n}
    sp     -4.22 {contact split p pad split contact split n}
    sn      4.52 {contact split p pad split contact split n}
    dclk_p -5.66 {contact split p contact split n}
    dclk_n  5.96 {contact split p contact split n}
    vss     0.7  {pad split rail split n}
    vdd     1.24 {rail split p pad split}
    tap.0  -4.94 {pad split pad decode}
    tap.0   3.9  {pad split pad decode}
    tapb.0 -3.5  {pad split pad decode}
    tapb.0  6.4  {pad split pad decode}
} {
    riser $net [expr {$xm + $dx}] $landings
}

# select decode, each NOR3 with its output under its tap gate's select pad
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$sel_x($k) - 6*$f}]
    foreach bit {2 1 0} {
        set lit($bit) [expr {($k >> $bit) & 1 ? "tapb.$bit" : "tap.$bit"}]
    }
    dev decode p dec_p [expr {$x + $f}]   $lit(2) vdd     -
    dev decode p dec_p [expr {$x + 3*$f}] $lit(1) -       -
    dev decode p dec_p [expr {$x + 5*$f}] $lit(0) -       @sel.$k
    dev decode n dec_n [expr {$x + $f}]   $lit(2) vss     sel.$k
    dev decode n dec_n [expr {$x + 3*$f}] $lit(1) sel.$k  vss
    dev decode n dec_n [expr {$x + 5*$f}] $lit(0) vss     @sel.$k
    riser sel.$k $sel_x($k) {contact decode n track decode n contact decode p}
}

# tap word inverters left of the decoder
set slot [expr {2 * [half_width inv_n] + $diff_gap}]
foreach bit {2 1 0} {
    set x [expr {$sel_x(0) - 6*$f - ($bit + 1) * $slot}]
    set inv_x($bit) $x
    dev decode n inv_n $x tap.$bit vss @tapb.$bit
    dev decode p inv_p $x tap.$bit vdd @tapb.$bit
    riser tapb.$bit [expr {$x + $f}] {contact decode n contact decode p pad decode}
}

# -----------------------------------------------------------------------------
# Row geometry
# -----------------------------------------------------------------------------
# A device is aligned on its gap side, and the gap is stacked from the top
# as tracks, pad rows and tracks.

set y $y_vdd2
foreach {row upper pads near far} $row_spec {
    set bottom [expr {$upper eq "p" ? "n" : "p"}]
    foreach side {p n} { set tall($side) 0.0 }
    foreach d $devices {
        lassign $d drow side role
        if {$drow eq $row} { set tall($side) [expr {max($tall($side), [width $role])}] }
    }
    set near_of($row) $upper
    set rail($row,$upper) $y
    set edge($row,$upper) [expr {$y - $diff_clear - $tall($upper)}]
    set yt [expr {$edge($row,$upper) - $track_edge}]
    foreach nets $near {
        foreach net $nets { set track($row,$upper,$net) $yt }
        set yt [expr {$yt - $track_pitch}]
    }
    set yp [expr {[llength $near] ? $yt + $track_pitch - $pad_track : $edge($row,$upper) - $pad_edge}]
    foreach nets $pads {
        foreach net $nets { set pad_y($row,$net) $yp }
        set yp [expr {$yp - $pad_pitch}]
    }
    set last [expr {$yp + $pad_pitch}]
    set yt [expr {$last - $pad_track - $track_pitch * ([llength $far] - 1)}]
    set edge($row,$bottom) [expr {[llength $far] ? $yt - $track_edge : $last - $pad_edge}]
    foreach nets $far {
        foreach net $nets { set track($row,$bottom,$net) $yt }
        set yt [expr {$yt + $track_pitch}]
    }
    set y [expr {$edge($row,$bottom) - $tall($bottom) - $diff_clear}]
    set rail($row,$bottom) $y
    set bottom_of($row) $bottom
}

proc sign_of {row side} { expr {$::near_of($row) eq $side ? 1 : -1} }
# contact landing, just inside the gap edge of the diffusion
proc contact_y {row side} { expr {$::edge($row,$side) + [sign_of $row $side] * 0.16} }

# -----------------------------------------------------------------------------
# Logic devices
# -----------------------------------------------------------------------------

proc pad {x y} {
    centred poly $x $y 0.27 0.33
    centred pc   $x $y 0.17 0.17
    centred li   $x $y 0.17 0.33
    centred mcon $x $y 0.17 0.17
}
proc on_contact {x y} {
    centred mcon $x $y 0.17 0.17
    via1 $x $y
}
proc add_point {key x} { lappend ::points($key) $x }

foreach d $devices {
    lassign $d row side role x gate left right
    set sign [sign_of $row $side]
    set w    [width $role]
    set mid  [expr {$edge($row,$side) + $sign * $w / 2.0}]
    place $role ns $x $mid
    lappend gates($row,$x) $side $gate
    set gate_role($row,$x) $role

    foreach dx [list -[sd $role] [sd $role]] net [list $left $right] {
        set xc [grid [expr {$x + $dx}]]
        if {$net eq "-" || [info exists done($row,$side,$xc)]} continue
        set done($row,$side,$xc) 1
        if {$net in {vdd vss}} {
            li_column $xc $mid $rail($row,$side)
        } elseif {[string index $net 0] eq "@"} {
            on_contact $xc [contact_y $row $side]
        } else {
            set yt $track($row,$side,$net)
            li_column $xc $mid [expr {$yt - $sign * 0.085}]
            centred mcon $xc $yt 0.17 0.17
            add_point track,$row,$side,$net $xc
        }
    }
}

# gate poly and pads; a gate shared by both devices spans the gap
foreach key [array names gates] {
    lassign [split $key ,] row x
    set nets [dict values $gates($key)]
    if {[llength [lsort -unique $nets]] != 1} { error "gate at $x in $row has two nets" }
    set net [lindex $nets 0]
    set yp $pad_y($row,$net)
    set ys [lmap side [dict keys $gates($key)] { set edge($row,$side) }]
    if {[llength $ys] == 1} { lappend ys $yp }
    set half [expr {[lindex [dict get $size $gate_role($key)] 2] / 2.0}]
    rect poly [expr {$x - $half}] [lindex $ys 0] [expr {$x + $half}] [lindex $ys 1]
    pad $x $yp
    add_point pad,$row,$net $x
}

# risers
foreach r $risers {
    lassign $r net x landings
    set ys {}
    while {[llength $landings]} {
        set landings [lassign $landings kind row]
        if {$kind in {contact track rail}} { set landings [lassign $landings side] }
        switch $kind {
            contact { set y [contact_y $row $side] }
            track   { set y $track($row,$side,$net); add_point track,$row,$side,$net $x }
            pad     { set y $pad_y($row,$net); add_point pad,$row,$net $x }
            rail    { set y $rail($row,$side) }
            top     { set y $row }
        }
        if {$kind ni {contact top}} { via1 $x $y }
        lappend ys $y
    }
    set ys [lsort -real $ys]
    m2_column $x [lindex $ys 0] [lindex $ys end]
    # close landings are joined at pad width, which leaves no notch
    foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        if {$y2 - $y1 < 0.7} { column m2 0.14 $x $y1 $y2 }
    }
}

# Tracks and pad bars are minimum width between the points of their net,
# which keeps their coupling to the parallel runs low. The swap selects are
# fed at both ends of the splitter and leave its centre free.
foreach key [array names points] {
    lassign [split $key ,] kind row side net
    if {$kind eq "pad"} {
        set net $side
        set y $pad_y($row,$net)
    } else {
        set y $track($row,$side,$net)
    }
    set xs [lsort -real -unique $points($key)]
    foreach x $xs { centred m1 $x $y 0.29 0.23 }
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 < 0.6} {
            rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
        } elseif {$row ne "split" || $kind ne "pad" || $x2 - $x1 < 3.5} {
            rect m1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
        }
    }
    if {[llength $xs] == 1} { centred m1 $x $y 0.37 0.23 }
}

# select lines up to the tap gates in metal4
for {set k 0} {$k < 8} {incr k} {
    set x $sel_x($k)
    set y0 [contact_y decode n]
    foreach y [list $y0 $sel_top] {
        via2 $x $y
        centred m3   $x $y 0.5 0.5
        centred via3 $x $y 0.32 0.32
    }
    rect m4 [expr {$x - 0.17}] [expr {$y0 - 0.17}] [expr {$x + 0.17}] [expr {$sel_top + 0.17}]
}

# -----------------------------------------------------------------------------
# Rails, wells and supply buses
# -----------------------------------------------------------------------------

set right_edge $line_right
set vdd_bus [expr {$left_edge - 0.5}]
set vss_bus [expr {$left_edge - 1.1}]
foreach row $rows {
    set side $bottom_of($row)
    set y $rail($row,$side)
    strip [expr {$side eq "p" ? "n" : "p"}] $left_edge $right_edge $y
    rect m1 $vss_bus [expr {$y - $rail_width/2}] $left_edge [expr {$y + $rail_width/2}]
    via1 [expr {$side eq "p" ? $vdd_bus : $vss_bus}] $y
    set low($row) [expr {$edge($row,p) - [sign_of $row p] * 0.18}]
}
set well_end [expr {$rail(decode,p) - $strip_half - 0.18}]
foreach {y1 y2} [list $y_vdd2 $low(tree) $low(merge) $low(split) $low(decode) $well_end] {
    rect nwell [expr {$left_edge - 0.3}] $y1 [expr {$right_edge + 0.3}] $y2
}
foreach y [list $y_vss1 $y_vdd $y_vss $y_vdd2] bus [list $vss_bus $vdd_bus $vss_bus $vdd_bus] {
    rect m1 $vss_bus [expr {$y - $rail_width/2}] $left_edge [expr {$y + $rail_width/2}]
    via1 $bus $y
}
foreach bus [list $vdd_bus $vss_bus] {
    rect m2 [expr {$bus - 0.15}] [expr {$rail(decode,p) - 0.3}] [expr {$bus + 0.15}] 0.3
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set index 1
proc port_label {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name center $layer
    port make $::index
    incr ::index
}
port_label vdd m1 [expr {$left_edge + 0.3}] $y_vdd
port_label vss m1 [expr {$left_edge + 0.3}] $y_vss
port_label clk m3 [expr {$left_edge + 0.2}] $y_gate
port_label vbn m1 $bias_x $y_vbn
port_label vbp m1 $bias_x $y_vbp
foreach bit {2 1 0} {
    port_label tap\[$bit\] m1 $inv_x($bit) $pad_y(decode,tap.$bit)
}
foreach net {dclk_p dclk_n} {
    set x [lindex [lsearch -inline -index 0 $risers $net] 1]
    port_label $net m2 $x [contact_y split n]
}

# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------

select top cell
save $top
gds write $top
quit -noprompt
