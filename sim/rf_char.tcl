#!/usr/bin/env tclsh
# =============================================================================
# rf_char.tcl -- combiner, switch quad and output filter characterisation
# =============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set workdir [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/sim"}]]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models  $pdk/sky130A/libs.tech/combined
set cells   {gilt_combiner gilt_switch_quad gilt_output_filter}
set pi      [expr {acos(-1.0)}]

# -----------------------------------------------------------------------------
# Corners and stimulus
# -----------------------------------------------------------------------------

set corners {
    tt      {fet tt rescap typical param nom  temp  27 vdd 1.80}
    ss_cold {fet ss rescap high    param high temp -40 vdd 1.62}
    ff_hot  {fet ff rescap low     param low  temp  85 vdd 1.98}
}

set period     5e-9
set code       78.125e-12
set edge       40e-12
set pulse_at   1e-9
set vcm        0.4
set f_lo       200e6
set f_if       220e6
set f_if2      224e6
set settle     15e-9
set gain_span  50e-9
set iip3_span  250e-9
set widths     {8 16 24 32}
set gain_dbm   -20.0
set iip3_dbm   -10.0

# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

proc header {corner} {
    global corners models cells root
    set fet    [dict get $corners $corner fet]
    set param  [dict get $corners $corner param]
    set rescap [dict get $corners $corner rescap]

    set text ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    foreach file [list continuous/parameters_fet_$fet.spice continuous/parameters_res_$param.spice \
                      continuous/parameters_cap_$param.spice continuous/models_global.spice \
                      continuous/models_fet.spice continuous/models_bjt.spice \
                      continuous/models_diodes.spice continuous/models_resistors.spice \
                      continuous/models_capacitors.spice corners/$fet.spice \
                      corners/$fet/specialized_cells.spice rescap/res_${rescap}__cap_${rescap}.spice \
                      rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        append text ".include $models/$file\n"
    }
    append text ".temp [dict get $corners $corner temp]\n.option seed=1\n"
    foreach cell $cells { append text ".include $root/build/xschem/$cell.spice\n" }
    return $text
}

# Tone levels are available power from the 100 ohm differential source, so
# the peak open-circuit voltage per side is half the differential one.
proc tone_amplitude {dbm} {
    set emf_rms [expr {sqrt(4.0 * 100.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
    return [expr {$emf_rms * sqrt(2.0) / 2.0}]
}

# Tones are stacked in series from vcm up to if_src_p and if_src_n.
proc if_sources {tones} {
    set text ""
    set count [expr {[llength $tones] / 2}]
    set index 0
    foreach {freq amplitude} $tones {
        incr index
        foreach side {p n} sign {1 -1} {
            set lower [expr {$index == 1 ? "vcm" : "tone[expr {$index - 1}]_$side"}]
            set upper [expr {$index == $count ? "if_src_$side" : "tone${index}_$side"}]
            append text [format "Vif%d%s %s %s SIN(0 %.6g %.6g)\n" $index $side $upper $lower \
                             [expr {$sign * $amplitude}] $freq]
        }
    }
    return $text
}

# sa rises at pulse_at and sbn falls width codes later, each 50% duty, both
# through a phase-mux-sized buffer. The drive sources are therefore inverted.
proc channel {corner width tones} {
    global corners period code edge pulse_at vcm
    set vdd  [dict get $corners $corner vdd]
    set high [expr {$period / 2 - $edge}]
    set fall [expr {$pulse_at + $width * $code}]

    return "
* supplies
Vbench vdd_bench 0 $vdd
Vcore  vdd_core  0 $vdd
Vcm    vcm       0 $vcm

* phase inputs
Vsa_drive  sa_drive  0 PULSE($vdd 0 $pulse_at $edge $edge $high $period)
Vsbn_drive sbn_drive 0 PULSE(0 $vdd $fall $edge $edge $high $period)
XMPA sa_buf  sa_drive  vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA sa_buf  sa_drive  0         0         sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB sbn_buf sbn_drive vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB sbn_buf sbn_drive 0         0         sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsa_probe  sa_buf  sa  0
Vsbn_probe sbn_buf sbn 0

* blocks
Xcombiner vdd_core 0 sa sbn lo_p lo_n gilt_combiner
Xquad     0 lo_p lo_n if_p if_n mix_p mix_n gilt_switch_quad
Xfilter   0 mix_p mix_n out_p out_n gilt_output_filter

* next stage input
XRload_p out_p vcm 0 sky130_fd_pr__res_high_po W=1.41 L=3.14
XRload_n out_n vcm 0 sky130_fd_pr__res_high_po W=1.41 L=3.14

* IF source
[if_sources $tones]Rsrc_p if_src_p if_p 50
Rsrc_n if_src_n if_n 50
"
}

proc write_file {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# Every measure is printed as "name = value" and a missing name is an error,
# because a failed meas leaves no line rather than a wrong number.

proc run_deck {name} {
    set start [clock milliseconds]
    catch {exec ngspice -b $name.sp > $name.log 2>@1}
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set f [open $name.log]
    set log [read $f]
    close $f
    set values [dict create cpu_s $seconds]
    foreach {- key value} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)} $log] {
        dict set values [string tolower $key] $value
    }
    return $values
}

proc need {values key deck} {
    if {![dict exists $values $key]} { error "$deck: measure $key failed, see $deck.log" }
    return [dict get $values $key]
}

# -----------------------------------------------------------------------------
# Spectral helpers
# -----------------------------------------------------------------------------
# Records and DFTs come from the project's measurement library.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib measure.tcl]

proc db {x} { return [expr {20.0 * log10($x)}] }

# -----------------------------------------------------------------------------
# Static quad: on-resistance and filter pole
# -----------------------------------------------------------------------------
# lo_p is held high, so the pole is that of the whole path from the 50 ohm
# source through one switch and the filter into the 1 kohm load.

proc static_deck {corner} {
    global corners vcm
    set vdd [dict get $corners $corner vdd]
    return "* static quad at $corner
[header $corner]
Vlo_p lo_p 0 $vdd
Vlo_n lo_n 0 0
Vcm   vcm  0 $vcm

* on-resistance
Vron_if  ron_if  0 [expr {$vcm + 0.005}]
Vron_mix ron_mix 0 [expr {$vcm - 0.005}]
Vron_n   ron_n   0 $vcm
Xron 0 lo_p lo_n ron_if ron_n ron_mix ron_n gilt_switch_quad

* pole
Vac_p src_p vcm DC 0 AC 0.5
Vac_n src_n vcm DC 0 AC -0.5
Rsrc_p src_p if_p 50
Rsrc_n src_n if_n 50
Xquad   0 lo_p lo_n if_p if_n mix_p mix_n gilt_switch_quad
Xfilter 0 mix_p mix_n out_p out_n gilt_output_filter
XRload_p out_p vcm 0 sky130_fd_pr__res_high_po W=1.41 L=3.14
XRload_n out_n vcm 0 sky130_fd_pr__res_high_po W=1.41 L=3.14

.control
op
let ron = 0.01 / abs(i(vron_if))
echo ron_ohm = \$&ron
ac dec 200 1e6 1e9
let gain = mag(v(out_p) - v(out_n))
let ref  = gain\[0\] / sqrt(2)
meas ac pole_hz when gain=\$&ref fall=1
.endc
.end"
}

# -----------------------------------------------------------------------------
# Single tone, one width
# -----------------------------------------------------------------------------
# Edge times are taken in the fourth LO period. The input charge of sa and sbn
# is integrated over their own switching edges.

proc gain_deck {corner width} {
    global corners settle gain_span period pulse_at gain_dbm f_if code
    set vdd  [dict get $corners $corner vdd]
    set half [expr {$vdd / 2}]
    set td   [expr {$settle + $pulse_at - 0.5e-9}]
    set rise [expr {$settle + $pulse_at}]
    set fall [expr {$rise + $width * $code}]
    return "* single tone at $corner, width $width
[header $corner]
[channel $corner $width [list $f_if [tone_amplitude $gain_dbm]]]
.save v(out_p) v(out_n) v(if_p) v(if_n) v(lo_p) v(lo_n) v(sa) v(sbn) i(vcore) i(vsa_probe) i(vsbn_probe)
.tran 10p [expr {$settle + $gain_span}] 0 10p

.control
run

* edges
meas tran sa_rise   when v(sa)=$half rise=1 td=$td
meas tran sbn_fall  when v(sbn)=$half fall=1 td=$td
meas tran lop_rise  when v(lo_p)=$half rise=1 td=$td
meas tran lop_fall  when v(lo_p)=$half fall=1 td=$td
meas tran lon_fall  when v(lo_n)=$half fall=1 td=$td
meas tran lon_rise  when v(lo_n)=$half rise=1 td=$td
meas tran cross_on  when v(lo_p)=v(lo_n) cross=1 td=$td
meas tran cross_off when v(lo_p)=v(lo_n) cross=2 td=$td
meas tran vx_on     find v(lo_p) when v(lo_p)=v(lo_n) cross=1 td=$td
meas tran vx_off    find v(lo_p) when v(lo_p)=v(lo_n) cross=2 td=$td

* supply and input charge
meas tran i_core avg   i(vcore)      from=$settle to=[expr {$settle + 10 * $period}]
meas tran q_sa   integ i(vsa_probe)  from=[expr {$rise - 0.2e-9}] to=[expr {$rise + 0.7e-9}]
meas tran q_sbn  integ i(vsbn_probe) from=[expr {$fall - 0.2e-9}] to=[expr {$fall + 0.7e-9}]

* record
let vo = v(out_p) - v(out_n)
let vi = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata gain_${corner}_w$width.dat vo vi
.endc
.end"
}

proc gain_figures {corner width values} {
    global corners settle gain_span f_lo f_if gain_dbm
    set deck gain_${corner}_w$width
    set vdd  [dict get $corners $corner vdd]
    foreach key {sa_rise sbn_fall lop_rise lop_fall lon_fall lon_rise cross_on cross_off
                 vx_on vx_off i_core q_sa q_sbn} {
        set $key [need $values $key $deck]
    }

    set record [gilt::read_record $deck.dat]
    set times  [gilt::column $record time]
    set stop   [expr {$settle + $gain_span}]
    set if_in  [gilt::cabs [gilt::dft $times [gilt::column $record vi] $f_if $settle $stop]]
    set base   [gilt::cabs [gilt::dft $times [gilt::column $record vo] [expr {$f_if - $f_lo}] $settle $stop]]
    set feed   [gilt::cabs [gilt::dft $times [gilt::column $record vo] $f_if $settle $stop]]
    set input  [expr {$sbn_fall - $sa_rise}]
    set emf    [expr {2.0 * [tone_amplitude $gain_dbm]}]

    return [dict create \
        gain         [expr {$base / $if_in}] \
        gain_db      [db [expr {$base / $if_in}]] \
        gain_src     [expr {$base / $emf}] \
        gain_src_db  [db [expr {$base / $emf}]] \
        feed_db      [db [expr {$feed / $if_in}]] \
        pwd_ps       [expr {($lop_fall - $lop_rise - $input) * 1e12}] \
        pwd_cross_ps [expr {($cross_off - $cross_on - $input) * 1e12}] \
        skew_on_ps   [expr {($lon_fall - $lop_rise) * 1e12}] \
        skew_off_ps  [expr {($lon_rise - $lop_fall) * 1e12}] \
        vx_on        $vx_on \
        vx_off       $vx_off \
        delay_ps     [expr {($cross_on - $sa_rise) * 1e12}] \
        power_mw     [expr {-$i_core * $vdd * 1e3}] \
        cin_sa_ff    [expr {abs($q_sa) / $vdd * 1e15}] \
        cin_sbn_ff   [expr {abs($q_sbn) / $vdd * 1e15}] \
        cpu_s        [dict get $values cpu_s]]
}

# -----------------------------------------------------------------------------
# Two tones at width 32
# -----------------------------------------------------------------------------
# Tones and products lie on a 4 MHz grid, so the 250 ns window is coherent.
# reltol is tightened because the third-order products sit 50 to 60 dB under
# the wanted tones.

proc iip3_deck {corner} {
    global settle iip3_span f_if f_if2 iip3_dbm
    set amplitude [tone_amplitude $iip3_dbm]
    return "* two tones at $corner, width 32
[header $corner]
.option reltol=1e-4
[channel $corner 32 [list $f_if $amplitude $f_if2 $amplitude]]
.save v(out_p) v(out_n)
.tran 10p [expr {$settle + $iip3_span}] 0 10p

.control
run
let vo = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata iip3_$corner.dat vo
.endc
.end"
}

proc iip3_figures {corner values} {
    global settle iip3_span f_lo f_if f_if2 iip3_dbm
    set record [gilt::read_record iip3_$corner.dat]
    set times  [gilt::column $record time]
    set vo     [gilt::column $record vo]
    set stop   [expr {$settle + $iip3_span}]

    set low      [expr {$f_if - $f_lo}]
    set high     [expr {$f_if2 - $f_lo}]
    set im3_low  [expr {2 * $low - $high}]
    set im3_high [expr {2 * $high - $low}]
    foreach name {low high im3_low im3_high} {
        set level($name) [gilt::cabs [gilt::dft $times $vo [set $name] $settle $stop]]
    }
    set iip3_low  [expr {$iip3_dbm + [db [expr {$level(low) / $level(im3_low)}]] / 2}]
    set iip3_high [expr {$iip3_dbm + [db [expr {$level(high) / $level(im3_high)}]] / 2}]

    return [dict create \
        iip3_dbm      [expr {min($iip3_low, $iip3_high)}] \
        iip3_low_dbm  $iip3_low \
        iip3_high_dbm $iip3_high \
        tone_mv       [expr {$level(low) * 1e3}] \
        im3_uv        [expr {max($level(im3_low), $level(im3_high)) * 1e6}] \
        cpu_s         [dict get $values cpu_s]]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc report {channel corner deck figures} {
    set line [format "%-8s %-20s" $corner $deck]
    dict for {key value} $figures { append line [format "  %s %.4g" $key $value] }
    puts $line
    puts $channel $line
    flush $channel
}

foreach cell $cells {
    if {![file exists $root/build/xschem/$cell.spice]} {
        exec make -C $root build/xschem/$cell.spice >@stdout 2>@stderr
    }
}
file mkdir $workdir
cd $workdir
write_file .spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"

set selected [expr {$argc > 1 ? [lrange $argv 1 end] : [dict keys $corners]}]
set results  [open rf_char.txt w]

foreach corner $selected {
    if {![dict exists $corners $corner]} { error "unknown corner $corner" }

    # static quad
    set deck static_$corner
    write_file $deck.sp [static_deck $corner]
    set values [run_deck $deck]
    report $results $corner $deck [dict create \
        ron_ohm      [need $values ron_ohm $deck] \
        pole_mhz     [expr {[need $values pole_hz $deck] / 1e6}] \
        cpu_s        [dict get $values cpu_s]]

    # widths
    set gains [dict create gain {} gain_src {}]
    foreach width $widths {
        set deck gain_${corner}_w$width
        write_file $deck.sp [gain_deck $corner $width]
        set figures [gain_figures $corner $width [run_deck $deck]]
        foreach key {gain gain_src} { dict lappend gains $key $width [dict get $figures $key] }
        report $results $corner $deck $figures
    }

    # sine law against the if pins and against the source, amplitude fitted
    foreach key {gain gain_src} {
        set num 0.0
        set den 0.0
        foreach {width gain} [dict get $gains $key] {
            set s [expr {sin($pi * $width / 64.0)}]
            set num [expr {$num + $gain * $s}]
            set den [expr {$den + $s * $s}]
        }
        set amplitude [expr {$num / $den}]
        set worst 0.0
        foreach {width gain} [dict get $gains $key] {
            set error [expr {($gain - $amplitude * sin($pi * $width / 64.0)) / $amplitude}]
            if {abs($error) > abs($worst)} { set worst $error }
        }
        report $results $corner sine_law_$key [dict create amplitude $amplitude worst_error_a $worst]
    }

    # two tones
    set deck iip3_$corner
    write_file $deck.sp [iip3_deck $corner]
    report $results $corner $deck [iip3_figures $corner [run_deck $deck]]
}
close $results
