===========================
gilt-null channel datasheet
===========================

1. Description
==============

gilt-null weights one antenna of a receive array by timing alone. A passive
quad of four nfet_01v8 switches mixes a 200 MHz IF down to baseband. Its LO is
a pulse train of period 5 ns, made from an 800 MHz clock, whose width w (in
codes of 78.125 ps) sets the gain A sin(pi w/64) and whose position p sets the
phase in 64 steps of 5.625 degrees. Widths 8 to 32 are the usable range. The
channel is built in SKY130.

Each pulse edge has its own timing path. A current-starved delay line delays
the clock by one of eight taps 78.125 ps apart (the fine bits), and a
divide-by-four that runs on both clock edges gives eight phases 625 ps apart
(the coarse bits). The rising-edge path selects phase sa and the falling-edge
path the complement phase sbn. A NAND combiner and two tapered inverter
chains turn them into the switch drives lo_p and lo_n. A constant-gm
reference and a 3-bit span DAC bias both lines, and the trim word sets the
span of the eight taps to one coarse step. One retime flop launches the
synchronous reset on clk to both dividers.

The block diagram shows the signal path of one channel.

::

   clk 800 MHz --+----------------------> reset_retime <-- rst_n (one net for the array)
                 |                             | rst to both dividers
                 +--> delay line A --> divider A --- sa ---+
                 |    rise_tap         rise_coarse         +--> combiner --> lo_p, lo_n
                 +--> delay line B --> divider B --- sbn --+                    |
                      fall_tap         fall_coarse                              v
                                           if_p, if_n (100 ohm, at vcm) --> switch quad --> output filter --> out_p, out_n

   reference --> span DAC (trim) --> vbn, vbp to both delay lines

2. Ports and code mapping
=========================

Table 1 lists the ports of the channel (spice/gilt_channel.spice). Digital
inputs are static CMOS levels.

.. table:: Table 1 Channel ports

   ===============================  =========  ==============================================================
   Port                             Direction  Description
   ===============================  =========  ==============================================================
   vdd, vss                         supply     1.62 to 1.98 V
   clk                              in         800 MHz, 50% duty, shared by the array
   rst_n                            in         active low, synchronous to the rising edge of clk, one net for every channel
   if_p, if_n                       in         IF from a 100 ohm differential source at vcm
   out_p, out_n                     out        baseband into 1 kohm of res_high_po per side to vcm
   rise_coarse[2:0], rise_tap[2:0]  in         rising-edge code r
   fall_coarse[2:0], fall_tap[2:0]  in         falling-edge code f
   trim[2:0]                        in         span word of both delay lines
   ===============================  =========  ==============================================================

A weight (p, w), with p and w from 0 to 63, maps to the two edge codes as
follows.

::

   r = (p - floor(w/2)) mod 64     rise_coarse = r[5:3]               rise_tap = r[2:0]
   f = (r + w) mod 64              fall_coarse = (f[5:3] + 4) mod 8   fall_tap = f[2:0]

For example, (p, w) = (21, 20) gives r = 11 and f = 31, so rise_coarse is 1,
rise_tap 3, fall_coarse 7 and fall_tap 7. The benches, the decoder and the
channel model use this one mapping.

One p code moves the pulse centre one LSB (78.125 ps) later and advances the
output phase by 5.625 degrees. An odd width puts the centre half a code later
still. A setting therefore gives the weight A sin(pi w/64) exp(j 5.625 deg
(p + (w mod 2)/2)), where A and a common angle belong to the channel, and a
weight angle phi needs p = round(phi / 5.625 deg) mod 64 for an even width
and round(phi / 5.625 deg - 0.5) mod 64 for an odd one. This holds for an IF
tone above 200 MHz, as in every bench. A tone below the LO sees the conjugate
weight. At the switch gates the phase is the negative of the phase of the DFT
of lo_p - lo_n over one period.

The decoder (rtl/gilt_decoder.sv) turns a weight word into the edge codes.
Table 2 lists its ports.

.. table:: Table 2 Decoder ports

   =============================================  =========  ==========================================================
   Port                                           Direction  Description
   =============================================  =========  ==========================================================
   clk                                            in         decoder clock, separate from the channel's clk, at most 100 MHz (the flow closes at 10 ns)
   reset_n                                        in         active low, asynchronous, clears the codes to those of (p, w) = (16, 32)
   channel_rst_n                                  in         the array's rst_n, synchronised by two flops
   phase[5:0]                                     in         phase code p
   width[5:0]                                     in         width code w
   rise_coarse, rise_tap, fall_coarse, fall_tap   out        edge codes to the channel, 3 bits each, registered
   =============================================  =========  ==========================================================

3. Operating conditions
=======================

Table 3 gives the conditions under which the characteristics of section 4
apply.

.. table:: Table 3 Operating conditions

   ===================  =========================================================
   Parameter            Value
   ===================  =========================================================
   Supply vdd           1.62 to 1.98 V
   Temperature          -40 to 85 C
   clk                  800 MHz, 50% duty
   IF                   200 MHz, from a 100 ohm differential source at vcm
   vcm                  0.4 V
   Load                 1 kohm of res_high_po per side, returned to vcm
   ===================  =========================================================

Table 4 gives the three sign-off corners. The benches supply vcm as a second
rail at every corner.

.. table:: Table 4 Sign-off corners

   ========  =======  =======  ===========  =====================
   Corner    Process  vdd (V)  Temperature  Resistors, capacitors
   ========  =======  =======  ===========  =====================
   tt        tt       1.80     27 C         typical
   ss_cold   ss       1.62     -40 C        high
   ff_hot    ff       1.98     85 C         low
   ========  =======  =======  ===========  =====================

4. Electrical characteristics
=============================

4.1 Channel
-----------

Table 5 gives every row of the specification at the three corners, with its
limit, its view and the bench that made it, followed by the picked trim code
and two reported figures. Every figure is from the CI run of commit ecaaed9
(``.ci/run`` on a clean clone with an empty HOME, ``signoff run
signoff/gilt_null.toml``), which ended SIGNOFF PASS for the channel. The CI
run of commit 0a24b56 gave the same figure for every row. Figures in
parentheses are measured at corners where the row does not apply.

.. table:: Table 5 Channel characteristics

   =========================  ========================  ================  ============  =======  ================  ===============
   Row                        Limit                     tt                ss_cold       ff_hot   View              Bench
   =========================  ========================  ================  ============  =======  ================  ===============
   phase_dnl (LSB)            at most 0.5               0.174             0.281         0.177    schematic         phase
   phase_dnl_mismatch (LSB)   at most 0.75, 20 samples  0.659, sample 19  \-            \-       schematic         phase
   phase_dnl_untrimmed (LSB)  reported, trim code 3     0.168             0.401         0.494    schematic         phase_untrimmed
   gain_sine (A)              at most 0.02              0.0078            0.0094        0.0071   schematic         gain
   iip3 (dBm)                 at least 8                18.5              11.6          20.7     schematic         iip3
   iip3_stretch (dBm)         at least 14, stretch      18.5              11.6, missed  20.7     schematic         iip3
   conversion_gain (dB)       at least -7, tt           -4.00             (-4.13)       (-3.91)  schematic         weight
   weighting (A)              at most 0.1               0.017             0.030         0.012    schematic         weight
   power (mW)                 at most 2.6, tt           1.73              (1.34)        (2.38)   schematic         weight
   reference_startup (us)     at most 2                 0                 0             0        schematic         startup
   loop_phase_margin (deg)    at least 45               71.6              72.5          70.2     schematic         stability
   model_nulls (dB)           at least 20               28.7              30.7          28.2     model             model
   model_nulls_stretch (dB)   at least 26, stretch      28.7              30.7          28.2     model             model
   model_agreement (dB)       at most 0.2               0.055             0.187         0.105    model, schematic  gain
   decoder_bench (failures)   at most 0, tt             0                 \-            \-       model             decoder
   decoder_reset (unknowns)   at most 0, tt             0                 \-            \-       model             decoder
   flow_violations            at most 0, tt             0                 \-            \-       routed decoder    flow
   setup_slack (ns)           at least 0, tt            0.99              \-            \-       routed decoder    flow
   hold_slack (ns)            at least 0, tt            0.11              \-            \-       routed decoder    flow
   trim code picked           1 to 6                    2                 5             4        schematic         phase
   feedthrough, w = 8 (dB)    reported                  -11.2             -12.8         -9.8     schematic         weight
   clock energy (pJ)          reported                  0.073             0.058         0.090    schematic         weight
   =========================  ========================  ================  ============  =======  ================  ===============

The specification asks for the three phase rows on the extracted core. Their
figures are from the schematics of the delay line and span DAC. The drawn
cells as they stand fail phase_dnl at ss_cold (section 4.2). The gain law
(gain_sine) and the weighting error are read against the source voltage
behind the 100 ohm source, because the array sums the antennas' signals and
the quad's loading of its source is part of each weight. Read against the
if pins, the same runs give 0.0189, 0.0233 and 0.0161 A for the gain law and
0.025, 0.039 and 0.020 A for the weights at tt, ss_cold and ff_hot. The
conversion gain is read from the if pins, as its row says.

The mismatch row is the worst of 20 samples at tt. The samples picked trim
codes 1 (four samples), 2 (eight), 3 (six) and 4 (two), and the three worst
(0.659, 0.655 and 0.614 LSB) are all at code 1. The IIP3 stretch is missed at
ss_cold only. A start-up delay of 0 means that the reference holds 95% of its
current by the end of the 10 us supply ramp. After a 1 us loss of supply it
is back within the ramp at every corner.

The decoder rows run in Icarus Verilog and the flow rows in the OpenROAD flow
of the decoder, where no transistor corner bears on them, so they are given
once. The flow times setup at its slow Liberty corner and hold at its fast
one, each with a 5% derate.

4.2 Drawn core
--------------

The delay line (26.2 x 41.1 um) and the span DAC (174.9 x 10.4 um) are
signed off on their own from their extracted layouts (C only), with the DAC
fed by the output current of the reference schematic at each corner (12.80,
13.73 and 12.09 uA at tt, ss_cold and ff_hot). Table 6 gives their rows from
``signoff run signoff/gilt_null_core.toml`` in the CI run of commit ecaaed9,
which gave the same figures as that of commit cd495f3.
In that run both cells are DRC clean in the kit's KLayout deck and Magic's
full rules and match their schematics.

.. table:: Table 6 Drawn core characteristics

   ===========================  =================  ============  ============  ============  =========  =====  =======
   Row                          Limit              tt            ss_cold       ff_hot        View       Bench  Run
   ===========================  =================  ============  ============  ============  =========  =====  =======
   trim_reach_slow (ps)         at least 546.875   846.0         961.2         2262.0        extracted  line   ecaaed9
   trim_reach_fast (ps)         at most 546.875    600.2, unmet  717.2, unmet  634.9, unmet  extracted  line   ecaaed9
   dac_dnl (LSB)                at most 0.5        0.031         0.047         0.017         extracted  dac    ecaaed9
   ===========================  =================  ============  ============  ============  =========  =====  =======

The trim_reach_slow figure at ff_hot is one clock period long. At code 1 the
line's pulse narrows from 575 ps at tap 0 to 169 ps at tap 7 on the first
clock, so the first pulse does not reach the output and the bench counts one
period too many. The tap nodes give about 1.0 ns, which still meets the row
(a probe of the tap nodes in a copy of the bench's deck, extracted).
trim_reach_fast is unmet at every corner, because the extracted line is 35 to
39% slower than its schematic (``sim/line_char.tcl`` on both netlists, design
failure log, section 5.2) and the DAC's base units are not yet re-centred
for it.

The drawn cells are not yet in the channel's sign-off configuration, and as
they stand they fail the channel. In the channel with the extracted line and
DAC and every other block from its schematic, trim code 7, the end of the
range, still spans too long at ss_cold. phase_dnl fails there, and the
example array's weaker null (section 9) falls below 20 dB at ss_cold. Both
rows are therefore unmet on the drawn core, and Table 5 gives them from the
schematic and the model. At trim code 0 the extracted line slips a divider at
tt and at ss_cold when one edge takes tap 0 and the other tap 7, so the two
dividers leave reset a clock apart. The mismatch and untrimmed phase rows
have not been run on the drawn cells.

5. Typical curves
=================

.. figure:: gain_law.png

   Figure 1 Gain against width code at tt. From the tt run of the gain bench
   in the CI run of commit ecaaed9 (schematic).

.. figure:: phase_sweep.png

   Figure 2 Phase DNL at width code 20 at tt after the trim. From the tt run
   of the phase bench in the CI run of commit ecaaed9 (schematic).

.. figure:: array_pattern.png

   Figure 3 Response of the three-element example of section 9 against angle,
   relative to the response at 50 degrees. From the model bench at tt in run
   ecaaed9 (model).

.. figure:: gilt_delay_line.png

   Figure 4 Delay line layout, 26.2 x 41.1 um. Drawn by ``make layout-png``
   from the layout that ``make layout`` builds.

.. figure:: gilt_span_dac.png

   Figure 5 Span DAC layout, 174.9 x 10.4 um. Drawn by ``make layout-png``
   from the layout that ``make layout`` builds.

6. Feedthrough
==============

The quad multiplies the IF by a switching waveform that is +1 for the w codes
of the pulse and -1 for the rest of the period. The waveform's mean,
2w/64 - 1, passes the IF straight to the output at its own frequency, and
only the output filter attenuates it. The term vanishes at w = 32 and is
largest in the usable range at w = 8, where the quad passes 0.75 of the IF
while the wanted output is smallest. At w = 8 the output carries the IF at
-11.2 dB relative to the source voltage at tt (weight bench,
schematic, run ecaaed9), and Table 5 gives every corner. A next stage
that needs more rejection must filter the IF band itself.

7. Clock input
==============

The clk input draws 0.073 pJ per clock period at tt (weight
bench, schematic, run ecaaed9), and Table 5 gives every corner. The
figure is vdd times the charge that flows into the clk pin in one period,
which is what a CMOS driver spends on it. This energy comes from the clock
driver, not from vdd, so it is not part of the power row. At 800 MHz each
pJ per period is 0.8 mW, and the array's clock driver must deliver the
figure for every channel it feeds.

Every channel times its LO from its own clk pin, so the skew of the clock
tree between channels adds to their weight angles. A skew of 78.125 ps is one
phase code (5.625 degrees). The dividers use both clock edges, so a duty
error moves the odd coarse phases and shows as phase DNL.

8. Reset and code-change rules
==============================

Table 7 gives the rules that every channel of the array must follow.

.. table:: Table 7 Reset and code-change rules

   ==================  ===============================================  ==================================================================
   Signal              Rule                                             Reason
   ==================  ===============================================  ==================================================================
   rst_n               one synchronous net for the whole array          channels reset on their own can start a clock apart and turn a weight by 90 degrees
   rst_n               low until 3 us after vdd is final                a line with its bias unsettled spans more than a clock period, and the two dividers can start a clock apart
   rise_tap, fall_tap  change only while rst_n is low                   a tap change with the clock running can slip a divider by 16 codes
   trim                change only while rst_n is low                   the trim moves every tap delay of both lines, as a tap change does
   coarse codes        may change at any time                           the phase mux sits after the divider and cannot slip it, so a change spoils at most one LO period
   ==================  ===============================================  ==================================================================

The benches release rst_n at a falling edge of clk, half a period before
the rising edge that samples it. A divider that started a clock late would
move the width by 16 codes and the phase by 16 LSB. A power-up run with vdd
ramped in 1 us, the clock running and rst_n released 3 us after the ramp
showed no slip at tt or ss_cold (``signoff sim`` with sim/powerup.toml,
schematic of commit acf0817). The widths came to 20.08 and 20.51 codes
against 20.16 and 20.46 from an operating point, with phase shifts of -0.13
and 0.00 LSB.

The decoder has its own clock and its own reset, and reset_n must not be
driven by rst_n. It registers the coarse codes from the word on every decoder
clock. It loads the tap codes only while rst_n is low, as seen through its
two-flop synchroniser, so the word must be stable for two decoder clocks
before rst_n rises. The synchroniser also keeps the tap registers loading for
up to three decoder clocks after rst_n rises, and the word must not change in
that time either. The channel model (rtl/gilt_channel_model.sv) rejects a tap
or trim change while rst_n is high.

9. Array use
============

Every channel of an array shares clk and rst_n. A weight change that keeps
both tap codes, such as a move of p by a multiple of 8 at the same w, changes
coarse codes only and can be made while the array runs. Any other change
needs a reset of the whole array, because rst_n is one net.

The example array has three elements half a wavelength apart. With element n
(0 to 2) placed n half-wavelengths along the axis and the angle theta measured
from broadside, the array's response is the sum of G_n exp(-j pi n sin theta)
over the elements, where G_n is the weight of element n. The weights
0.977+0.216i, 0.286-0.261i and -0.120-0.994i steer the array to 50 degrees
with nulls at -60 and 15 degrees. Table 8 gives their codes and the weights
that the codes give by the sine law and the phase step, before the channel's
A and common angle.

.. table:: Table 8 Three-element example

   =======  ==============  ========  ======  ==============
   Element  Ideal weight    (p, w)    r, f    Coded weight
   =======  ==============  ========  ======  ==============
   0        0.977+0.216i    (2, 32)   50, 18  0.981+0.195i
   1        0.286-0.261i    (56, 8)   52, 60  0.271-0.271i
   2        -0.120-0.994i   (47, 32)  31, 63  -0.098-0.995i
   =======  ==============  ========  ======  ==============

50 degrees is the steered direction, not the pattern's maximum, which lies
near -18 degrees (Figure 3). The null figure is the weaker of the two nulls
below the response at 50 degrees. It is 28.7 dB at tt,
30.7 dB at ss_cold and 28.2 dB at ff_hot
(model bench, model, run ecaaed9), against a limit of 20 dB and a
stretch goal of 26 dB. The model's parameters come from schematic block
runs. With the drawn core as it stands the weaker null falls below 20 dB at
ss_cold (section 4.2). The model bench measures each corner's tap delays,
coarse phase offsets and the response of the combiner, quad and filter in
block runs, writes them as the model's parameters and runs the array in
Icarus Verilog. Two of the three weights are at w = 32, where both NAND
inputs switch together, so the pulse is 52 ps short and its centre 23 ps
(0.3 LSB) early at tt (schematic block runs, design failure log, section
3.5). The model takes this offset from its own block runs.

10. Noise
=========

No noise figure is given. ngspice has no periodic noise analysis, and its
devices are silent in a transient run, so the transient benches that give
every other figure cannot show the noise of the switched channel.

11. Design changes
==================

Each change below is recorded with its figures in the gilt-null design
failure log or the gilt-null channel design review table, cited by section.
Figures are from schematic runs unless stated.

1. Each tap is one inverting starved stage, and a splitter after the tap mux
   makes two complementary rails that are swapped at odd taps. Two starved
   stages in series cannot reach 78 ps at ss_cold at any current (design
   review table, section 2, item 1).
2. Each edge has one single-ended line. Two full rails along both lines cost
   1.4 to 2.0 mW (design review table, section 3, item R1).
3. The switches are about 80 um each in fingers, with 0.55 mW budgeted for
   their drive, so that IIP3 holds at ss_cold (design review table, section
   2, item 5). A 200 um quad meets the IIP3 stretch but costs 0.50 mW more at
   tt and is not adopted (design failure log, section 3.6).
4. rst_n is one synchronous net for the array, retimed by one flop per
   channel and held low until 3 us after vdd is final. Channels reset on their
   own, or released before the bias settles, can start their dividers a clock
   apart (design review table, section 2, items 6 and 7).
5. The decoder has its own reset and loads tap codes only while rst_n is low.
   A decoder reset by rst_n would load new taps after the release with the
   clock running and could slip a divider by 16 codes (design review table,
   section 4, item S1).
6. The load is 1 kohm of res_high_po per side to vcm, and the conversion gain
   is read from the if pins (design review table, section 2, item 11). The
   gain law and the weights are read against the source voltage, because the
   quad's loading of the source is part of each weight (design review table,
   section 6, item C5).
7. The gain row judges the magnitude of the gain, because an odd width
   centres the pulse half a code late. The decoder and the model quantize odd
   widths on the half-code grid (design review table, section 2, item 4).
8. The retime flop's output inverters are back at L = 0.15 um. At L = 0.5 um
   the flop took 619 ps at tt, and a divider on tap 0 missed setup and started
   a clock after one on tap 7 (design failure log, section 2.1).
9. The divider latches use 0.5 um nfet and 2.5 um pfet stacks, because the
   complement output fell first and left the true output's high time 53 ps
   short (design failure log, section 2.2).
10. The phase mux is a three-level pass-gate tree switched directly by the
    coarse bits, with an inverter after each of the first two levels and both
    select polarities from equal inverters. The earlier muxes added 45 to
    148 ps to the high time at ss_cold, which adds directly to the pulse
    width (design failure log, sections 2.3 to 2.7).
11. The combiner's stages are balanced without a deliberate skew, the lo_n
    pass gate is widened with keepers at both chain levels, the keepers on
    the drive outputs are removed and the first chain inverter is enlarged.
    Together these bring the pulse-width error within 2.4 ps at the three
    corners (design failure log, sections 3.1 to 3.4).
12. The tap mux is a symmetric NAND2/NOR2 tree, because a four-high stack
    made the tap delay depend on the input's position by up to 90 ps (design
    failure log, section 4.1).
13. The NAND pfets, the stage footer and the tap-gate pfet are sized to even
    out the odd and even tap steps, and the splitter's output inverter has a
    p/n ratio of 2.3 to match its rails (design failure log, sections 4.2
    and 4.3).
14. The stage's switch nfets are low-Vt devices at L = 0.15 um, and the
    headers and footers are at L = 0.3 um. With longer devices the stage took
    94 ps at ss_cold at any current, and headers and footers at L = 0.15 um
    made the line's need depend on the supply (design failure log, sections
    4.4 and 4.5).
15. The reference feeds the DAC from a leg that holds the V_GS of a low-Vt
    nfet across one res_high_po through a loop with a MIM dominant pole.
    Copies of the constant-gm current fall at cold, where the line needs more
    (design failure log, section 4.6, and design review table, section 2,
    item 2).
16. The DAC's cascode bias resistor is shortened to L = 8 um, because it
    pushed the output pfet into triode (design failure log, section 4.7).
17. The dummy stage after tap 7 drives a load stage and an idle tap gate, so
    the last step matches the others (design failure log, section 4.8).
18. The reference loop's compensation capacitor is two 28 x 28 um MIM plates
    (3.1 pF). A 25 x 25 um capacitor left 46.9 to 51.3 degrees of phase
    margin, and the present one gives 70 to 73 degrees (design failure log,
    section 4.10).
19. A low-Vt pfet bleed discharges the start-up capacitor after a loss of
    supply. Without it the capacitor held its charge and the ss_cold start
    came 3.7 us after the ramp (design failure log, section 4.11).
20. The vbn diode units of the span DAC are 1.1 um wide, which balances the
    odd-phase spacing and keeps the gain law at ff_hot within its target
    (design failure log, section 4.14).
21. The schematics hold the DAC's unit-copy bias diodes and the
    width-specific 0.35 um res_high_po, so that they simulate what is drawn
    (design failure log, sections 5.3 and 5.4).
22. The delay line is drawn compact, with its logic as abutting gate rows,
    because the first layout's wiring doubled the tap step (design failure
    log, sections 5.1, 5.2 and 5.6). The span DAC layout has one continuous
    ground rail, because the devices' own contact rows left gaps at shared
    ring corners (design failure log, section 5.5).
23. The output filter keeps its 129 ohm and 9.09 pF. Larger series
    resistance lowers only the if-pin error of the gain law and costs 1.5 to
    6.0 dB of conversion gain (design review table, section 6, item C4).
24. Stage sizes, stage topologies and reference legs that would re-centre the
    trim range for the extracted line are not adopted, because none of the
    trials puts typical at code 3 or 4 with every corner in codes 1 to 6
    (design failure log, section 5.9).
