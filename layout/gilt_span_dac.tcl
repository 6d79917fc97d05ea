# =============================================================================
# gilt_span_dac.tcl -- span DAC layout, common-centroid unit arrays
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
# Each device kind is one generated cell, placed once per unit. Widths and
# lengths in um, as in the schematic.

array set size {
    mirror   {nfet_01v8  1.0   2.0}
    cascode  {nfet_01v8  1.0   0.5}
    switch   {nfet_01v8  0.5   0.15}
    ndiode   {nfet_01v8  1.1   0.3}
    pdiode   {pfet_01v8  2.0   0.3}
    rcas     {res_high_po_0p35  0.35  8.0}
    cap      {cap_mim_m3_1  10.0  10.0}
}

set pitch     3.43    ;# nfet ring pitch, set by the mirror unit
set bus_gap   0.7     ;# switch gate bus pitch
set cap_off   7.6     ;# top plate island to MIM centre, for the MIM's spacing to third metal
set cap_tap   4.9     ;# MIM centre to its bottom plate via
set ndiodes   {X N N X}
set pdiodes   {X D M M D X}

# Groups of the main row: input diode, base units, trim bits 0 to 2. Every
# group but the base is even, so a mirrored sequence centres them all.
set groups    {D 10  B 13  T0 2  T1 4  T2 8}

# A stale stream from an earlier run would hide a failed one from make.
file delete -force gilt_span_dac.gds

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc at {x y half} {
    box values [expr {$x - $half}]um [expr {$y - $half}]um \
        [expr {$x + $half}]um [expr {$y + $half}]um
}

proc mcon {x y} {at $x $y 0.085; sky130::mcon_draw vert}
proc via1 {x y} {at $x $y 0.13;  sky130::via1_draw}
proc via2 {x y} {at $x $y 0.14;  sky130::via2_draw}
proc via3 {x y} {at $x $y 0.16;  sky130::via3_draw}

# vertical and horizontal wires of width w
proc vwire {layer x y1 y2 {w 0.23}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}
proc hwire {layer y x1 x2 {w 0.23}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

# Bounding box in um of one layer of the edit cell. The generators leave the
# snap at internal units (5 nm), which select bbox reports in.
snap internal
proc extent {layer} {
    select clear
    box values -50um -50um 50um 50um
    select area $layer
    set bbox [select bbox]
    select clear
    return [lmap value $bbox {expr {$value * 0.005}}]
}

# one device in its own cell, with where its ring and contacts landed
proc device {name args} {
    global size cell
    lassign $size($name) kind w l
    fresh gilt_span_dac_$name
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params w $w
    dict set params l $l
    foreach {key value} $args {dict set params $key $value}
    sky130::sky130_fd_pr__${kind}_draw $params
    if {[string match nfet* $kind]} {
        set tap psubdiffcont
        set diffc ndiffc
    } else {
        set tap nsubdiffcont
        set diffc pdiffc
    }
    lassign [extent $tap] x1 y1 x2 y2
    lassign [extent polycont] gx1 gy1 gx2 gy2
    lassign [extent $diffc] dx1 dy1 dx2 dy2
    set cell($name) [dict create \
        ring_x [expr {$x2 - 0.085}] ring_y [expr {$y2 - 0.085}] \
        gate_y [expr {($gy1 + $gy2) / 2.0}] \
        diff_x [expr {$dx2 - 0.085}] diff_y [expr {($dy1 + $dy2) / 2.0}]]
    save gilt_span_dac_$name
}

# A cell left by an earlier run in the same folder is read back by load, so
# each cell is emptied before it is drawn.
proc fresh {name} {
    load $name
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
}

proc place {name x y {orient ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell gilt_span_dac_$name child 0 0
    } else {
        getcell gilt_span_dac_$name $orient child 0 0
    }
}

proc get {name key} {
    global cell
    return [dict get $cell($name) $key]
}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------
# Every nfet ring is stretched to the mirror's pitch, so rings of one row and
# of stacked rows share their sides. The mirror's gate contact is cut to half
# its length so that the source can pass it on first metal.

proc ring_side {name} {
    global size pitch
    set l [lindex $size($name) 2]
    # device width with its two diffusion contacts
    return [expr {($pitch - ($l + 0.58)) / 2.0}]
}

device mirror  topc 0 polycov 50 viagate 50 set_x_to_guard [ring_side mirror]
device cascode topc 0 set_x_to_guard [ring_side cascode]
device switch  botc 0 set_x_to_guard [ring_side switch]
device ndiode  topc 0 set_x_to_guard [ring_side ndiode]
device pdiode  topc 0

fresh gilt_span_dac_rcas
set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set params w [lindex $size(rcas) 1]
dict set params l [lindex $size(rcas) 2]
sky130::sky130_fd_pr__res_high_po_0p35_draw $params
lassign [extent xpolycontact] x1 y1 x2 y2
lassign [extent ppolyres] rx1 ry1 rx2 ry2
set rcas_end [expr {($y2 + $ry2) / 2.0}]
lassign [extent psubdiffcont] x1 y1 x2 y2
# ring half sizes once the resistor is turned on its side
set rcas_long  [expr {$y2 - 0.085}]
set rcas_short [expr {$x2 - 0.085}]
save gilt_span_dac_rcas

fresh gilt_span_dac_cap
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w [lindex $size(cap) 1]
dict set params l [lindex $size(cap) 2]
sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
save gilt_span_dac_cap

# -----------------------------------------------------------------------------
# Main row sequence
# -----------------------------------------------------------------------------
# Half of every group goes on each side of the centre, spread by largest
# remainder, and the base unit left over takes the centre.

set half {}
set total 0
foreach {group count} $groups {
    set want($group) [expr {$count / 2}]
    set placed($group) 0
    incr total [expr {$count / 2}]
}
for {set slot 1} {$slot <= $total} {incr slot} {
    set best ""
    set best_lag -1e9
    foreach {group count} $groups {
        set lag [expr {$want($group) * $slot / double($total) - $placed($group)}]
        if {$placed($group) < $want($group) && $lag > $best_lag} {
            set best $group
            set best_lag $lag
        }
    }
    lappend half $best
    incr placed($best)
}
set sequence [concat X [lreverse $half] B $half X]
set columns [llength $sequence]

# -----------------------------------------------------------------------------
# Top cell and rows
# -----------------------------------------------------------------------------

fresh gilt_span_dac
set mirror_y  0.0
set cascode_y [expr {[get mirror ring_y] + [get cascode ring_y]}]
set switch_y  [expr {$cascode_y + [get cascode ring_y] + [get switch ring_y]}]
set low_line  [expr {$mirror_y - [get mirror ring_y]}]
set mid_line  [expr {$mirror_y + [get mirror ring_y]}]
set vbp_y     [expr {$cascode_y + [get cascode ring_y]}]
set top_line  [expr {$switch_y + [get switch ring_y]}]
set ng_y      [expr {$mirror_y + [get mirror gate_y]}]
set iref_y    [expr {$cascode_y + [get cascode gate_y]}]
set step 0
foreach group {B T0 T1 T2} {
    set bus_y($group) [expr {$top_line + 0.6 + $step * $bus_gap}]
    incr step
}

for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]
    place mirror  $x $mirror_y
    place cascode $x $cascode_y
    place switch  $x $switch_y
}
set nfirst $columns
foreach unit $ndiodes {
    place ndiode [expr {$nfirst * $pitch}] $mirror_y
    incr nfirst
}

# -----------------------------------------------------------------------------
# Main row wiring
# -----------------------------------------------------------------------------

set mirror_dx  [get mirror diff_x]
set mirror_dy  [expr {$mirror_y + [get mirror diff_y]}]
set cascode_dx [get cascode diff_x]
set cascode_dy [expr {$cascode_y + [get cascode diff_y]}]
set switch_dx  [get switch diff_x]
set switch_dy  [expr {$switch_y + [get switch diff_y]}]
set switch_gy  [expr {$switch_y + [get switch gate_y]}]
set cascode_gy $iref_y

proc dummy_cascode {x} {
    global cascode_dx cascode_dy cascode_gy mid_line vbp_y
    vwire m1 $x $cascode_gy $mid_line
    mcon $x $mid_line
    foreach side {-1 1} {
        vwire m1 [expr {$x + $side * $cascode_dx}] $cascode_dy $vbp_y
    }
}
proc dummy_switch {x} {
    global switch_dx switch_dy switch_gy vbp_y top_line cascode_dx
    vwire m1 $x $switch_gy $top_line
    mcon $x $top_line
    foreach side {-1 1} {
        vwire m1 [expr {$x + $side * $switch_dx}] $switch_dy $vbp_y
    }
    hwire m1 $vbp_y [expr {$x - $cascode_dx - 0.115}] [expr {$x + $cascode_dx + 0.115}] 0.29
    foreach side {-1 1} {
        mcon [expr {$x + $side * $cascode_dx}] $vbp_y
    }
}

set column 0
foreach unit $sequence {
    set x [expr {$column * $pitch}]
    incr column

    # mirror: source down to the rail, gate to ng
    vwire m1 [expr {$x - $mirror_dx}] $mirror_dy $low_line
    switch $unit {
        X {
            vwire m1 [expr {$x + $mirror_dx}] $mirror_dy $low_line
            vwire m1 $x $ng_y $low_line 0.4
            dummy_cascode $x
            dummy_switch $x
            continue
        }
        D {
            vwire m1 [expr {$x + $mirror_dx}] $mirror_dy $ng_y
            hwire m1 $ng_y $x [expr {$x + $mirror_dx}]
            via1 $x $ng_y
            dummy_cascode $x
            dummy_switch $x
            continue
        }
    }
    via1 $x $ng_y

    # mirror drain up to the cascode source
    vwire m1 [expr {$x + $mirror_dx}] $mirror_dy $cascode_dy
    hwire m1 $cascode_dy [expr {$x + $cascode_dx}] [expr {$x + $mirror_dx}]

    # cascode gate to iref, drain across and up to the switch source
    via1 $x $cascode_gy
    hwire m1 $cascode_dy [expr {$x - $mirror_dx}] [expr {$x - $cascode_dx}]
    vwire m1 [expr {$x - $mirror_dx}] $cascode_dy $switch_dy
    hwire m1 $switch_dy [expr {$x - $mirror_dx}] [expr {$x - $switch_dx}]

    # switch drain down to vbp, gate up to its bus
    vwire m1 [expr {$x + $switch_dx}] $switch_dy $vbp_y
    via1 [expr {$x + $switch_dx}] $vbp_y
    vwire m1 $x $switch_gy $bus_y($unit)
    via1 $x $bus_y($unit)
}

# -----------------------------------------------------------------------------
# vbn diode units
# -----------------------------------------------------------------------------

set ndiode_dx [get ndiode diff_x]
set ndiode_dy [expr {$mirror_y + [get ndiode diff_y]}]
set ndiode_gy [expr {$mirror_y + [get ndiode gate_y]}]
set column $columns
foreach unit $ndiodes {
    set x [expr {$column * $pitch}]
    incr column
    vwire m1 [expr {$x - $ndiode_dx}] $ndiode_dy $mid_line
    mcon [expr {$x - $ndiode_dx}] $mid_line
    if {$unit eq "X"} {
        vwire m1 [expr {$x + $ndiode_dx}] $ndiode_dy $mid_line
        mcon [expr {$x + $ndiode_dx}] $mid_line
        vwire m1 $x $ndiode_gy $low_line
        continue
    }

    # drain over to the gate on second metal
    via1 [expr {$x + $ndiode_dx}] $ndiode_dy
    vwire m2 [expr {$x + $ndiode_dx}] $ndiode_dy $ndiode_gy 0.26
    hwire m2 $ndiode_gy $x [expr {$x + $ndiode_dx}] 0.36
    via1 $x $ndiode_gy
}
set nlast [expr {($column - 1) * $pitch}]

# -----------------------------------------------------------------------------
# vss rail along the bottom ring line
# -----------------------------------------------------------------------------

set left_edge  [expr {-$pitch / 2.0}]
set right_edge [expr {$nlast + $pitch / 2.0}]
box values [expr {$left_edge + 0.3}]um [expr {$low_line - 0.085}]um \
    [expr {$right_edge - 0.3}]um [expr {$low_line + 0.085}]um
sky130::mcon_draw horz

# -----------------------------------------------------------------------------
# vbp diode and span copy units
# -----------------------------------------------------------------------------

set ppitch    [expr {2 * [get pdiode ring_x]}]
set pfirst    [expr {$right_edge + 1.5 + [get pdiode ring_x]}]
set pdiode_y  [expr {$vbp_y - [get pdiode gate_y]}]
set pdiode_dx [get pdiode diff_x]
set pdiode_dy [expr {$pdiode_y + [get pdiode diff_y]}]
set ptop      [expr {$pdiode_y + [get pdiode ring_y]}]
set pbottom   [expr {$pdiode_y - [get pdiode ring_y]}]
set vbn_top_y [expr {$ptop + 0.7}]

set column 0
foreach unit $pdiodes {
    set x [expr {$pfirst + $column * $ppitch}]
    incr column
    place pdiode $x $pdiode_y
    vwire m1 [expr {$x - $pdiode_dx}] $pdiode_dy $ptop
    switch $unit {
        X {
            vwire m1 [expr {$x + $pdiode_dx}] $pdiode_dy $ptop
            vwire m1 $x $vbp_y $pbottom
            mcon $x $pbottom
        }
        D {
            via1 $x $vbp_y
            via1 [expr {$x + $pdiode_dx}] $pdiode_dy
            vwire m2 [expr {$x + $pdiode_dx}] $pdiode_dy $vbp_y 0.26
        }
        M {
            via1 $x $vbp_y
            via1 [expr {$x + $pdiode_dx}] $pdiode_dy
            vwire m2 [expr {$x + $pdiode_dx}] $pdiode_dy $vbn_top_y 0.26
        }
    }
}
set plast [expr {$pfirst + ($column - 1) * $ppitch}]
set pleft [expr {$pfirst - [get pdiode ring_x]}]
set pright [expr {$plast + [get pdiode ring_x]}]

# vdd rail along the top ring line
box values [expr {$pleft + 0.3}]um [expr {$ptop - 0.085}]um \
    [expr {$pright - 0.3}]um [expr {$ptop + 0.085}]um
sky130::mcon_draw horz

# -----------------------------------------------------------------------------
# Cascode gate resistor
# -----------------------------------------------------------------------------
# The resistor is turned on its side left of the main row: its inner end is
# ng, its outer end iref.

set rcas_y  [expr {($ng_y + $iref_y) / 2.0}]
set rcas_x  [expr {$left_edge - 1.0 - $rcas_long}]
set rcas_in [expr {$rcas_x + $rcas_end}]
set rcas_out [expr {$rcas_x - $rcas_end}]
place rcas $rcas_x $rcas_y 90
foreach end [list $rcas_in $rcas_out] {
    via1 $end $rcas_y
}
vwire m2 $rcas_in $rcas_y $ng_y 0.26
vwire m2 $rcas_out $rcas_y $iref_y 0.26

# ring to the vss rail
set rcas_low [expr {$rcas_y - $rcas_short}]
mcon $rcas_x $rcas_low
vwire m1 $rcas_x $rcas_low $low_line
hwire m1 $low_line $rcas_x [expr {$left_edge + 0.3}] 0.23

# -----------------------------------------------------------------------------
# Buses
# -----------------------------------------------------------------------------

set main_right [expr {($columns - 1) * $pitch + $pitch / 2.0}]
set last_unit  [expr {($columns - 2) * $pitch}]
set vbn_left   [expr {$columns * $pitch}]
set vbn_right  [expr {$pright + 0.8}]

hwire m2 $ng_y   $rcas_in  [expr {$last_unit + 0.3}] 0.36
hwire m2 $iref_y $rcas_out [expr {$last_unit + 0.3}] 0.36
set cbp_island [expr {$left_edge - 14.0}]
hwire m2 $vbp_y  $cbp_island [expr {$plast + 0.4}] 0.36
foreach group {T0 T1 T2} {
    hwire m2 $bus_y($group) [expr {$left_edge - 0.3}] [expr {$main_right + 0.3}] 0.36
}

# vdd across to the pfet rail
hwire m2 $bus_y(B) [expr {$cbp_island + $cap_off + $cap_tap - 0.3}] [expr {$pleft + 0.4}] 0.36
vwire m2 [expr {$pleft + 0.4}] $bus_y(B) $ptop 0.26
via1 [expr {$pleft + 0.4}] $ptop

# vbn from the span copy units round to the vbn diode units
set first_copy [expr {$pfirst + [lsearch $pdiodes M] * $ppitch + $pdiode_dx}]
hwire m2 $vbn_top_y $first_copy $vbn_right 0.36
vwire m2 $vbn_right $vbn_top_y $ndiode_gy 0.36
# raised off the gate pads, clear of the vss drop to the CBN plate
hwire m2 [expr {$ndiode_gy + 0.15}] [expr {$vbn_left - 0.3}] $vbn_right 0.36

# -----------------------------------------------------------------------------
# Bias capacitors
# -----------------------------------------------------------------------------
# CBP lies over the resistor and CBN over the vbn diode units, so that no
# plate covers part of the main row. The top plate reaches its net through a
# third metal island left of the bottom plate. The bottom plate takes its net
# from second metal underneath, clear of the MIM itself.

# plate bottom edge 1 um below the vss rail
set cap_y [expr {$low_line - 1.0 + [lindex $size(cap) 2] / 2.0 + 0.2}]

proc bias_cap {island_x island_y} {
    global cap_off cap_tap cap_y
    place cap [expr {$island_x + $cap_off}] $cap_y
    set via_y [expr {$island_y + 0.8}]
    via2 $island_x $island_y
    vwire m3 $island_x $island_y $via_y 0.5
    via3 $island_x $via_y
    hwire m4 $via_y $island_x [expr {$island_x + $cap_off - 5.0}] 0.6
    return [expr {$island_x + $cap_off + $cap_tap}]
}

set plate_x [bias_cap $cbp_island $vbp_y]
via2 $plate_x $bus_y(B)

set plate_x [bias_cap $vbn_left $ndiode_gy]
set rail_x  [expr {$right_edge - 0.6}]
set plate_y [expr {$low_line - 0.6}]
via1 $rail_x $low_line
vwire m2 $rail_x $low_line $plate_y 0.26
hwire m2 $plate_y $rail_x $plate_x 0.36
via2 $plate_x $plate_y

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

proc pin {name layer x y index} {
    at $x $y 0.1
    label $name c $layer
    port make $index
}

set label_x [expr {$left_edge - 0.2}]
pin vdd       metal2 $label_x                   $bus_y(B)                  1
pin vss       metal1 [expr {$left_edge + 0.5}]  $low_line                  2
pin iref      metal2 [expr {$rcas_out + 0.5}]   $iref_y                    3
pin {trim[2]} metal2 $label_x                   $bus_y(T2)                 4
pin {trim[1]} metal2 $label_x                   $bus_y(T1)                 5
pin {trim[0]} metal2 $label_x                   $bus_y(T0)                 6
pin vbn       metal2 $vbn_right                 [expr {$ndiode_gy + 1.0}]  7
pin vbp       metal2 $label_x                   $vbp_y                     8

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
save gilt_span_dac
gds write gilt_span_dac
quit -noprompt
