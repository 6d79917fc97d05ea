# =============================================================================
# gilt_delay_line.tcl -- Magic layout of the starved tap line
# =============================================================================

set top gilt_delay_line

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------
# role       model            w      l
set sizes {
    buf_n    nfet_01v8        0.42   0.15
    buf_p    pfet_01v8        0.84   0.15
    head_p   pfet_01v8        12.0   0.3
    sw_p     pfet_01v8        1.8    0.15
    sw_n     nfet_01v8_lvt    0.7    0.15
    foot_n   nfet_01v8        4.8    0.3
    mux_sp   pfet_01v8        0.42   0.15
    mux_tp   pfet_01v8        0.63   0.15
    mux_sn   nfet_01v8        0.42   0.15
    mux_tn   nfet_01v8        0.42   0.15
    inv_p    pfet_01v8        0.42   0.15
    inv_n    nfet_01v8        0.42   0.15
    dec_p    pfet_01v8        0.42   0.15
    dec_n    nfet_01v8        0.42   0.15
    b_p      pfet_01v8        1.6    0.15
    b_n      nfet_01v8        0.5    0.15
    c_p      pfet_01v8        1.0    0.15
    c_n      nfet_01v8        0.42   0.15
    mx_p     pfet_01v8        1.6    0.15
    mx_n     nfet_01v8        0.5    0.15
    sa_p     pfet_01v8        1.5    0.15
    sa_n     nfet_01v8        0.6    0.15
    pass_p   pfet_01v8        1.5    0.15
    pass_n   nfet_01v8        0.6    0.15
    ra_p     pfet_01v8        2.0    0.15
    ra_n     nfet_01v8        0.8    0.15
    hold_p   pfet_01v8        1.05   0.15
    hold_n   nfet_01v8        0.42   0.15
    swap_p   pfet_01v8        1.5    0.15
    swap_n   nfet_01v8        0.6    0.15
    out_p    pfet_01v8        2.3    0.15
    out_n    nfet_01v8        1.0    0.15
}

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------
# A slot holds one device in its own guard ring. Each device brings its left
# diffusion, gate and right diffusion on metal2 at -0.8, 0 and +0.8 um from
# its centre to the horizontal metal3 tracks of a channel: the channel under
# its row, or for a row in up_rows the channel above it, which that row then
# shares with the row above. Metal4 joins the channels of one net.

set slot_pitch   2.3
set column_pitch 4.6
set stub         0.8
set track_pitch  0.7
set rail_width   0.48
set vdd_bus     -1.4
set vss_bus     -2.2
set left_edge   -2.6
set right_edge  55.4
set rows        {PA NA PB NB PH PS NS NF P3 N3 P4 N4 P5 N5 P6 N6}
set up_rows     {NS}

proc xs {n} { expr {1.15 + $::slot_pitch * $n} }
proc xc {c} { expr {$::column_pitch * $c} }

proc grid {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc centred {layer x y w h} {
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

proc via3 {x y} {
    centred via3 $x $y 0.32 0.32
}

proc mcon {x y} {
    centred mcon $x $y 0.17 0.17
}

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
# dev ROW SLOT ROLE LEFT GATE RIGHT: a supply on a side of its own ring type
# is tied to the ring; gtie also ties the gate to the ring.

set devices   {}
set links     {}
set stretches {}

proc dev {row n role left gate right {flags {}}} {
    lappend ::devices [list $row [xs $n] $role $left $gate $right $flags]
}

proc link {net x rowlist} {
    lappend ::links [list $net $x $rowlist]
}

proc stretch {net x row} {
    lappend ::stretches [list $net $x $row]
}

# line: the switches and the tap-gated mux devices sit in rows PS and NS,
# which face one channel, so every tap node is one identical track there;
# headers, footers and the select-gated mux devices sit in rows PH and NF
dev PS 0 buf_p vdd clk  buf0
dev PS 1 buf_p vdd buf0 out.0
dev NS 0 buf_n vss clk  buf0
dev NS 1 buf_n vss buf0 out.0

for {set c 1} {$c < 12} {incr c} {
    set x  [xc $c]
    set in out.[expr {$c - 1}]
    dev PH [expr {2*$c}] head_p vdd   vbp hp.$c
    dev PS [expr {2*$c}] sw_p   hp.$c $in out.$c
    dev NS [expr {2*$c}] sw_n   fn.$c $in out.$c
    dev NF [expr {2*$c}] foot_n vss   vbn fn.$c
    link hp.$c [expr {$x + 1.2}] {PH PS}
    link fn.$c [expr {$x + 1.2}] {NS NF}
}

# one NAND per tap; the dummy's copy has its select held low
for {set c 2} {$c <= 10} {incr c} {
    set x [xc $c]
    set flags [expr {$c == 10 ? "gtie" : ""}]
    dev PH [expr {2*$c + 1}] mux_sp vdd  sel.$c a.$c
    dev PS [expr {2*$c + 1}] mux_tp a.$c out.$c vdd
    dev NS [expr {2*$c + 1}] mux_tn ma.$c out.$c a.$c
    dev NF [expr {2*$c + 1}] mux_sn vss  sel.$c ma.$c $flags
    link ma.$c [expr {$x + 3.0}] {NS NF}
    if {$c == 10} {
        link sel.$c [expr {$x + 3.75}] {PH NF}
        link a.$c   [expr {$x + 2.3}]  {PH PS NS}
    } else {
        set decoder [expr {$c % 2 ? {PB NB} : {PA NA}}]
        link sel.$c [expr {$x + 3.75}] [concat {PH NF} $decoder]
        link a.$c   [expr {$x + 2.3}]  {PH PS NS P3 N3}
    }
}

# tree, first level: NAND of a tap pair, stacks crossed for symmetry
for {set j 0} {$j < 4} {incr j} {
    set n  [expr {4 + 4*$j}]
    set ae a.[expr {2 + 2*$j}]
    set ao a.[expr {3 + 2*$j}]
    dev N3 $n              b_n vss   $ao mbu.$j
    dev N3 [expr {$n + 1}] b_n mbu.$j $ae b.$j
    dev N3 [expr {$n + 2}] b_n b.$j  $ao mbv.$j
    dev N3 [expr {$n + 3}] b_n mbv.$j $ae vss
    dev P3 [expr {$n + 1}] b_p vdd   $ae b.$j
    dev P3 [expr {$n + 2}] b_p b.$j  $ao vdd
    link b.$j [expr {13.8 + 9.2*$j}] {P3 N3 P4 N4}
}

# tree, second level: NOR of two pairs
for {set j 0} {$j < 2} {incr j} {
    set n  [expr {6 + 8*$j}]
    set be b.[expr {2*$j}]
    set bo b.[expr {2*$j + 1}]
    dev P4 $n              c_p vdd    $bo mcu.$j
    dev P4 [expr {$n + 1}] c_p mcu.$j $be c.$j
    dev P4 [expr {$n + 2}] c_p c.$j   $bo mcv.$j
    dev P4 [expr {$n + 3}] c_p mcv.$j $be vdd
    dev N4 [expr {$n + 1}] c_n vss    $be c.$j
    dev N4 [expr {$n + 2}] c_n c.$j   $bo vss
    link c.$j [expr {18.4 + 18.4*$j}] {P4 N4}
}

# tree, last level: NAND at the centre
dev N4 10 mx_n vss c.1 mdu
dev N4 11 mx_n mdu c.0 mx
dev N4 12 mx_n mx  c.1 mdv
dev N4 13 mx_n mdv c.0 vss
dev P4 11 mx_p vdd c.0 mx
dev P4 12 mx_p mx  c.1 vdd
link mx 27.6 {P4 N4 P5 N5}

# splitter, mirrored about the mux output: rail a on the left, rail b on the
# right; the rail swap and the output inverters sit in rows P6 and N6, one
# transmission gate per column
dev N5 11 sa_n   sa     mx      vss
dev N5 12 pass_n mx     vdd     sb
dev N5 10 ra_n   ra     sa      vss
dev N5 13 ra_n   vss    sb      rb
dev N5  9 hold_n vss    rb      ra
dev N5 14 hold_n rb     ra      vss
dev P5 11 sa_p   sa     mx      vdd
dev P5 12 pass_p mx     vss     sb
dev P5 10 ra_p   ra     sa      vdd
dev P5 13 ra_p   vdd    sb      rb
dev P5  9 hold_p vdd    rb      ra
dev P5 14 hold_p rb     ra      vdd
link sa 24.9 {P5 N5}
link sb 30.3 {P5 N5}
link ra 23.0 {P5 N5 P6 N6}
link rb 32.2 {P5 N5 P6 N6}

dev N6 10 swap_n ra     tap.0   sp
dev N6 11 swap_n sp     tapb.0  rb
dev N6 12 swap_n ra     tapb.0  sn
dev N6 13 swap_n sn     tap.0   rb
dev N6  9 out_n  dclk_p sp      vss
dev N6 14 out_n  vss    sn      dclk_n
dev P6 10 swap_p ra     tapb.0  sp
dev P6 11 swap_p sp     tap.0   rb
dev P6 12 swap_p ra     tap.0   sn
dev P6 13 swap_p sn     tapb.0  rb
dev P6  9 out_p  dclk_p sp      vdd
dev P6 14 out_p  vdd    sn      dclk_n
link sp     25.4 {P6 N6}
link sn     29.8 {P6 N6}
link dclk_p 20.4 {P6 N6}
link dclk_n 34.8 {P6 N6}

# static tracks run the full width under both rails, so that the rails see
# the same crossings and are shielded from each other
foreach {net row} {vss P5 vdd N5 tap.0 P6 tapb.0 P6 tap.0 N6 tapb.0 N6} {
    stretch $net -2.4 $row
    stretch $net 57.6 $row
}

# select decode above the line, so that the select wires cross no timing
# path: even taps in row pair A, odd taps in row pair B
for {set k 0} {$k < 8} {incr k} {
    set c [expr {$k + 2}]
    foreach bit {2 1 0} {
        set lit($bit) [expr {($k >> $bit) & 1 ? "tapb.$bit" : "tap.$bit"}]
    }
    if {$k % 2} {
        lassign {PB NB} rowp rown
        set n [expr {2*($c - 1)}]
    } else {
        lassign {PA NA} rowp rown
        set n [expr {2*$c}]
    }
    dev $rowp $n              dec_p vdd   $lit(2) p0.$k
    dev $rowp [expr {$n + 1}] dec_p p0.$k $lit(1) p1.$k
    dev $rowp [expr {$n + 2}] dec_p p1.$k $lit(0) sel.$c
    dev $rown $n              dec_n vss    $lit(2) sel.$c
    dev $rown [expr {$n + 1}] dec_n sel.$c $lit(1) vss
    dev $rown [expr {$n + 2}] dec_n vss    $lit(0) sel.$c
}

# tap word inverters
foreach bit {0 1 2} {
    dev PB [expr {20 + $bit}] inv_p vdd tap.$bit tapb.$bit
    dev NB [expr {20 + $bit}] inv_n vss tap.$bit tapb.$bit
}

# tap word buses at the right edge
link tap.2  56.0 {PA NA PB NB}
link tap.1  56.8 {PA NA PB NB}
link tap.0  57.6 {P6 N6 PA NA PB NB}
link tapb.2 58.4 {PA NA PB NB}
link tapb.1 59.2 {PA NA PB NB}
link tapb.0 60.0 {P6 N6 PA NA PB NB}

# ports: net, schematic name, row whose rail or channel carries the label
set ports {
    vdd    vdd     PH
    vss    vss     NF
    clk    clk     PS
    vbn    vbn     NF
    vbp    vbp     PH
    tap.2  tap[2]  PA
    tap.1  tap[1]  PA
    tap.0  tap[0]  PA
    dclk_p dclk_p  N6
    dclk_n dclk_n  N6
}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------
# Stale views go first: load would read an old cell back, and an old GDS
# would hide a failed run from make.

foreach file [glob -nocomplain $top.gds $top.mag ${top}_*.mag] {
    file delete $file
}

# Each device gets the poly contact on its channel side only, and its gate
# and diffusion contacts are measured, because the generator then moves the
# device off the centre of its guard ring.

proc centre_of {layer} {
    select top cell
    select clear
    select area $layer
    box select
    lassign [box values] x1 y1 x2 y2
    expr {($y1 + $y2) * 0.0025}
}

foreach {role model w l} $sizes {
    set row [lindex [lsearch -index 2 -inline $devices $role] 0]
    set heads [expr {$row in $up_rows ? {topc 1 botc 0} : {topc 0 botc 1}}]
    load ${top}_$role
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w $w l $l {*}$heads]]
    sky130::sky130_fd_pr__${model}_draw $params
    save ${top}_$role
    select top cell
    lassign [box values] x1 y1 x2 y2
    set kind($role)   [string index $model 0]
    set width($role)  $w
    set length($role) $l
    set half_w($role) [expr {($x2 - $x1) * 0.0025}]
    set half_h($role) [expr {($y2 - $y1) * 0.0025}]
    set gate_y($role) [centre_of pc]
    set core_y($role) [centre_of [expr {$kind($role) eq "n" ? "ndc" : "pdc"}]]
}

# -----------------------------------------------------------------------------
# Channel points and tracks
# -----------------------------------------------------------------------------
# Nets of one class share a track. Listed classes take the upper tracks, in
# the order given, and the others follow in the order met. In the line
# channel, which rows PS and NS share, the classes that only PS reaches go
# on top and those that only NS reaches at the bottom, so that metal2 from
# the two rows never meets at one x on different nets; the buffer, the clock
# and the mux nodes share the stage tracks, which keeps it three tracks tall.
# Under the first tree level the stack nodes share the output track, midway
# between the two inputs. The two nets of a mirrored pair swap places
# between the P and N channels so that both cross the same tracks, and the
# splitter rails have a static track between them.

set track_order {
    PS {hp out fn}
    P3 {a0 b a1}
    N3 {a1 b a0}
    P4 {b1 c.0 c.1 b0}
    N4 {b0 c.1 c.0 b1}
    P5 {ra vss rb}
    N5 {rb vdd ra}
    P6 {ra tap.0 tapb.0 rb}
    N6 {rb tapb.0 tap.0 ra}
}

proc track_class {row net} {
    if {$row eq "PS"} {
        switch -glob -- $net {
            buf0 - a.*  { return hp }
            clk  - ma.* { return fn }
        }
    }
    if {$row eq "N3" && [regexp {^mb[uv]\.} $net]} { return b }
    if {[regexp {^(a|b|c)\.([0-9]+)$} $net -> prefix index]} {
        if {$prefix eq "a" && $row in {P3 N3}} { return a[expr {$index % 2}] }
        if {$prefix eq "b" && $row in {P4 N4}} { return b[expr {$index % 2}] }
        if {$prefix eq "c"} { return $net }
        return $prefix
    }
    set shared {out|hp|fn|ma|sel|mbu|mbv|mcu|mcv|p0|p1}
    if {[regexp "^($shared)\\." $net -> prefix]} { return $prefix }
    return $net
}

proc supply_of {role} {
    expr {$::kind($role) eq "n" ? "vss" : "vdd"}
}

set previous ""
foreach row $rows {
    if {$row in $up_rows} {
        set channel_of($row) $previous
        set facing($row) 1
    } else {
        set channel_of($row) $row
        set facing($row) -1
    }
    set previous $row
    set points($row) {}
}

foreach d $devices {
    lassign $d row x role left gate right flags
    set supply [supply_of $role]
    set ch $channel_of($row)
    foreach net [list $left $gate $right] dx [list -$stub 0 $stub] {
        if {$dx != 0 && $net eq $supply} continue
        lappend points($ch) [list $net [expr {$x + $dx}]]
    }
}

set joins {}
foreach l $links {
    lassign $l net x rowlist
    set chs {}
    foreach row $rowlist {
        if {$channel_of($row) ni $chs} { lappend chs $channel_of($row) }
    }
    if {[llength $chs] < 2} continue
    foreach ch $chs { lappend points($ch) [list $net $x] }
    lappend joins [list $net $x $chs]
}

foreach st $stretches {
    lassign $st net x row
    lappend points($row) [list $net $x]
}

foreach ch $rows {
    foreach net {vdd vss} bus [list $vdd_bus $vss_bus] {
        if {[lsearch -index 0 $points($ch) $net] >= 0} {
            lappend points($ch) [list $net $bus]
        }
    }
}

foreach ch $rows {
    set order {}
    foreach p $points($ch) {
        lassign $p net x
        set class [track_class $ch $net]
        if {$class ni $order} { lappend order $class }
        if {![info exists span($ch,$net)]} { set span($ch,$net) [list $x $x] }
        lassign $span($ch,$net) lo hi
        set span($ch,$net) [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
    }
    set ranked {}
    set listed {}
    if {[dict exists $track_order $ch]} {
        set listed [dict get $track_order $ch]
    }
    foreach class $order {
        set index [lsearch -exact $listed $class]
        lappend ranked [list [expr {$index < 0 ? 1000 : $index}] $class]
    }
    set classes($ch) {}
    foreach r [lsort -integer -index 0 $ranked] {
        lappend classes($ch) [lindex $r 1]
    }

    foreach class $classes($ch) {
        set pieces {}
        foreach key [array names span $ch,*] {
            set net [lindex [split $key ,] 1]
            if {[track_class $ch $net] ne $class} continue
            lassign $span($key) lo hi
            set lo [expr {$lo - 0.2}]
            set hi [expr {max($hi + 0.2, $lo + 0.8)}]
            set span($key) [list $lo $hi]
            lappend pieces [list $lo $hi $net]
        }
        set pieces [lsort -real -index 0 $pieces]
        for {set i 1} {$i < [llength $pieces]} {incr i} {
            lassign [lindex $pieces [expr {$i - 1}]] lo1 hi1 net1
            lassign [lindex $pieces $i] lo2 hi2 net2
            if {$lo2 - $hi1 < 0.295} {
                error "channel $ch: $net1 and $net2 share a track"
            }
        }
    }
}

# -----------------------------------------------------------------------------
# Row heights
# -----------------------------------------------------------------------------
# A row facing down has its rail on top and is aligned to its channel below;
# a row facing up is aligned to the channel above and has its rail below.

set y 0.0
foreach row $rows {
    set height 0.0
    foreach d $devices {
        lassign $d drow x role
        if {$drow ne $row} continue
        set height [expr {max($height, 2*$half_h($role))}]
    }
    if {$facing($row) < 0} {
        set rail_top($row) $y
        set row_bottom($row) [expr {$y - $rail_width - 0.3 - $height}]
        set y [expr {$row_bottom($row) - 0.15}]
    } else {
        set row_top($row) [expr {$y - 0.15}]
        set rail_top($row) [expr {$row_top($row) - $height - 0.3}]
        set y [expr {$rail_top($row) - $rail_width - 0.3}]
    }
    set i 0
    foreach class $classes($row) {
        set track($row,$class) [grid [expr {$y - 0.35 - $i*$track_pitch}]]
        incr i
    }
    if {$i > 0} { set y [expr {$y - $i*$track_pitch}] }
    set y [grid $y]
}
set floor [expr {$y - 0.4}]

proc track_y {ch net} {
    return $::track($ch,[track_class $ch $net])
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

load $top

set drops {}
foreach d $devices {
    lassign $d row x role left gate right flags
    set w   $width($role)
    set hw  $half_w($role)
    set hh  $half_h($role)
    set dir $facing($row)
    set ch  $channel_of($row)
    if {$dir < 0} {
        set yc [grid [expr {$row_bottom($row) + $hh}]]
        set rail_edge [expr {$rail_top($row) - $rail_width}]
    } else {
        set yc [grid [expr {$row_top($row) - $hh}]]
        set rail_edge $rail_top($row)
    }
    box values [grid $x]um ${yc}um [grid $x]um ${yc}um
    getcell ${top}_$role child 0 0

    set supply [supply_of $role]
    set sd [expr {$length($role)/2.0 + 0.145}]
    set ys [expr {$yc + $core_y($role) + $dir*($w/2.0 - 0.13)}]
    set yg [expr {$yc + $gate_y($role) + $dir*0.03}]

    # diffusions
    foreach sign {-1 1} net [list $left $right] {
        set xd [expr {$x + $sign*$sd}]
        if {$net eq $supply} {
            set xr [expr {$x + $sign*($hw - 0.265)}]
            set xe [expr {$xr + $sign*0.145}]
            rect m1 $xd [expr {$ys - 0.13}] $xe [expr {$ys + 0.13}]
            mcon $xr $ys
        } else {
            set xv [expr {$x + $sign*$stub}]
            rect m1 $xd [expr {$ys - 0.13}] $xv [expr {$ys + 0.13}]
            via1 $xv $ys
            lappend drops [list $ch $net $xv $ys]
        }
    }

    # gate
    via1 $x $yg
    lappend drops [list $ch $gate $x $yg]
    if {"gtie" in $flags} {
        set yb [expr {$yc + $dir*($hh - 0.265)}]
        rect m1 [expr {$x - 0.145}] [expr {$yb + $dir*0.145}] \
            [expr {$x + 0.145}] $yg
        mcon $x $yb
    }

    # ring to rail
    set yt [expr {$yc - $dir*($hh - 0.265)}]
    mcon $x $yt
    rect m1 [expr {$x - 0.145}] [expr {$yt + $dir*0.145}] \
        [expr {$x + 0.145}] $rail_edge

    lappend extent($row) [list [expr {$x - $hw}] [expr {$yc - $hh}] \
        [expr {$x + $hw}] [expr {$yc + $hh}]]
}

# metal2 from the two rows of a shared channel must not meet on different nets
foreach a $drops {
    lassign $a ch net x y
    set ya [track_y $ch $net]
    foreach b $drops {
        lassign $b chb netb xb yb
        if {$chb ne $ch || $netb eq $net || abs($xb - $x) > 0.4} continue
        set yb2 [track_y $ch $netb]
        set low  [expr {max(min($y,$ya), min($yb,$yb2))}]
        set high [expr {min(max($y,$ya), max($yb,$yb2))}]
        if {$high + 0.4 > $low} {
            error "channel $ch: $net and $netb meet at x = $x"
        }
    }
}

# -----------------------------------------------------------------------------
# Wells, rails and supply buses
# -----------------------------------------------------------------------------

foreach row $rows {
    set top_y $rail_top($row)
    rect m1 $left_edge [expr {$top_y - $rail_width}] $right_edge $top_y
    if {[string index $row 0] eq "P"} {
        via1 $vdd_bus [expr {$top_y - $rail_width/2.0}]
        set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
        foreach e $extent($row) {
            lassign $e ex1 ey1 ex2 ey2
            set x1 [expr {min($x1,$ex1)}]; set y1 [expr {min($y1,$ey1)}]
            set x2 [expr {max($x2,$ex2)}]; set y2 [expr {max($y2,$ey2)}]
        }
        rect nwell $x1 $y1 $x2 $y2
    } else {
        via1 $vss_bus [expr {$top_y - $rail_width/2.0}]
    }
}
rect m2 [expr {$vdd_bus-0.15}] $floor [expr {$vdd_bus+0.15}] 0
rect m2 [expr {$vss_bus-0.15}] $floor [expr {$vss_bus+0.15}] 0

# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------

foreach key [array names span] {
    lassign [split $key ,] ch net
    lassign $span($key) lo hi
    set yt [track_y $ch $net]
    rect m3 $lo [expr {$yt-0.17}] $hi [expr {$yt+0.17}]
}

foreach drop $drops {
    lassign $drop ch net x ypad
    set yt [track_y $ch $net]
    rect m2 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $ypad
    via2 $x $yt
}

foreach ch $rows {
    foreach net {vdd vss} bus [list $vdd_bus $vss_bus] {
        if {[info exists span($ch,$net)]} { via2 $bus [track_y $ch $net] }
    }
}

foreach j $joins {
    lassign $j net x chs
    set ys {}
    foreach ch $chs {
        set yt [track_y $ch $net]
        via3 $x $yt
        lappend ys $yt
    }
    rect m4 [expr {$x-0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] \
        [expr {$x+0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set index 1
foreach {net name row} $ports {
    if {$net in {vdd vss}} {
        set x [expr {$left_edge + 0.3}]
        set y [expr {$rail_top($row) - $rail_width/2.0}]
        set layer m1
    } else {
        set x [expr {[lindex $span($row,$net) 0] + 0.2}]
        set y [track_y $row $net]
        set layer m3
    }
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name center $layer
    port make $index
    incr index
}

# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------

select top cell
save $top
gds write $top
quit -noprompt
