=====================================
gilt-null channel design review table
=====================================

1. Scope
========

The channel plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second time on the revised plan. A further
reading of the plan and the specification added three cases (S1 to S3). Each
row below gives the failing case, its severity, the fix taken or the reason
for none, and the test or run that covers it. Runs named here are defined in
the sign-off configuration (signoff/gilt_null.toml) or the Makefile.

2. First review
===============

The table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A tap of two starved stages cannot reach 78 ps at ss_cold at any
       current, so the span never reaches 625 ps.
     - blocks phase_dnl, weighting
     - One inverting starved stage per tap. A splitter after the tap mux makes
       two complementary rails, swapped at odd taps.
     - ``make span`` (span-need table), phase bench at ss_cold
   * - 2
     - The current a tap needs rises at ss_cold and falls at ff_hot, while a
       beta-multiplier current moves the other way, so ss_cold needs a code
       past 7.
     - blocks phase_dnl at a corner
     - The reference feeds the DAC from an output leg that tracks the
       threshold and depends on R once. The picked code must lie in 1 to 6.
     - ``make span``, phase bench (trim_code figure)
   * - 3
     - The trim residual moves the width by up to 7e, which leaves about
       0.023 A of sine error against 0.02 A.
     - risks gain_sine
     - Budget 7e, keep every need in codes 2 to 6, NAND and chain offsets
       within 5 ps. The gain bench holds the rising edge on tap 7.
     - gain bench (gain_sine)
   * - 4
     - An odd width centres the pulse half a code late, so a complex fit
       cannot come closer than 0.0245 A.
     - blocks gain_sine as first written
     - The gain row judges abs(G). The decoder and the model quantize odd
       widths on the half-code grid.
     - gain bench, tests sine-fit-* and weight-odd-width; decoder bench
       (width and centre of every (p, w) pair through the model), model tests
   * - 5
     - A 20 um switch has 35 to 69 ohm at ss_cold, leaving IIP3 near +8 dBm.
     - risks iip3
     - Switches of about 80 um each in fingers; the drive power budget raised
       to 0.55 mW. A 200 um quad reaches the 14 dBm stretch at ss_cold for
       0.50 mW more at tt and is not adopted (design failure log, section
       3.6).
     - iip3 bench at ss_cold, weight bench (power)
   * - 6
     - rst_n released before the bias settles starts the two dividers a clock
       apart, so width 20 becomes 4.
     - risks every row in use
     - rst_n stays low until 3 us after vdd is final, stated in the datasheet.
     - ``make powerup``: vdd ramped in 1 us with clk running and rst_n
       released 3 us later; no slip at tt or ss_cold (width within 0.09 codes
       and phase within 0.14 LSB of a run from an operating point, schematic
       of commit acf0817)
   * - 7
     - Channels reset through their own synchronizers can start a clock apart
       and turn a weight by 90 degrees.
     - blocks the array function
     - rst_n is one synchronous net for the array, retimed by one flop per
       channel. Tap and trim codes change only under reset.
     - weight bench (one common phase over four resets)
   * - 8
     - One code per LO period with a reset for each tap needed 42 to 59
       minutes of CI.
     - risks the CI aim
     - Sweeps by tap pair with a reset each, coarse codes stepped while
       running, the width sweep at IF + 40 MHz.
     - run_seconds figure of every bench, CI time in the README
   * - 9
     - A divider fault on unnamed phase wires can miss the null weights,
       which use phases 3 and 6.
     - risks the faults check
     - The planted fault swaps phase wires 3 and 4 (nets ph3 and ph4).
     - planted fault divider_phase_swap, which must fail model_nulls
   * - 10
     - The DFT phase of lo_p - lo_n has the opposite sign of the mixer's
       output phase, which would conjugate the weights.
     - risks model_nulls
     - Phase is minus the DFT phase.
     - tests lo-phase-sign and weight-fit-conjugate, the model test of the
       weight's sign, model_nulls
   * - 11
     - The load and the gain reference were open, so conversion_gain could
       pass or fail on a choice.
     - risks conversion_gain
     - Next stage 1 kohm of res_high_po per side to vcm, series filter
       resistance within 150 ohm, gain referred to the if pins.
     - weight bench (conversion_gain)
   * - 12
     - At w = 8 the quad passes 0.75 of the IF straight through.
     - cosmetic
     - The datasheet gives the feedthrough level.
     - weight bench (feedthrough_db), datasheet section 6
   * - 13
     - The array pattern peaks near -18 degrees, not at 50 degrees.
     - cosmetic
     - The datasheet calls 50 degrees the steered direction.
     - model bench (pattern), datasheet section 9

3. Review of the revised plan
=============================

The table lists the findings on the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Two rails along both lines cost 1.4 to 2.0 mW and put the channel
       near 3 mW.
     - risks power
     - One single-ended line per edge with a splitter after the tap mux.
     - weight bench (power), bare-line power in ``make span``
   * - R2
     - A leg that depends on R twice, or an even sum, leaves the need past
       code 7 at ss_cold.
     - risks phase_dnl, gain_sine
     - The DAC is fed by a leg that depends on R once and tracks the
       threshold. Resistor corners are crossed against transistor corners.
     - ``make span``, phase and gain benches
   * - R3
     - Unstarved keepers along a two-rail line bring Vdd into the need and can
       latch at code 0.
     - risks rows at crossings
     - The only cross-coupled pair is in the splitter after the tap mux.
     - ``make span`` at fast, cold, 1.98 V and code 0
   * - R4
     - The CPU table used the rate of 500 transistors.
     - misses the CI aim
     - Costed at 1.1 s per simulated ns, with CI stated near 45 minutes.
     - run_seconds figures, CI time in the README

4. Second reading of the plan
=============================

The table lists the cases found by a second reading. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The decoder has no ports, clock or reset. A decoder reset by rst_n
       holds both taps at 0 and loads new taps after release, with the clock
       running, so a runt pulse can slip a divider by 16 codes.
     - risks every row in use
     - The decoder gets its own reset and loads tap codes only while rst_n is
       low, stable before release. The model fails on a tap change while
       rst_n is high.
     - decoder bench (decoder_bench) and the model's refusal of a tap or
       trim change while rst_n is high (model tests)
   * - S2
     - A reference that never starts holds 95% of its own final value at
       once, so the start-up row passes with no bias.
     - blocks reference_startup as first written
     - The startup bench takes the final value from a separate solution in
       the live state and reports the whole remaining window when the ramped
       current does not settle within 5% of it.
     - startup bench, start-up leg fault
   * - S3
     - Only the bare line was planned at the crossings, so the start-up leg,
       reset capture and IIP3 could fail there with every row met.
     - risks rows at crossings
     - Each block's shortest bench is run at the crossings before the corners
       close.
     - ``make span`` for the line; start-up and reset capture at taps 0 and
       7 at seven points, IIP3 at slow, 85 C and 1.62 V (doc/crossings.rst)

5. Findings of the first cut
============================

The table lists faults in the plan that the first transistor-level cut
showed. Figures are schematic, from the block characterisation scripts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The stage's current-independent delay is 62 to 66 ps of the 78 ps at
       ss_cold against about 35 ps at tt, so ss_cold needs about 1.8 times
       the typical current and ff_hot 0.69 times, a 2.6 times spread against
       the DAC's 2.08 times (the plan assumed +11% and -9%).
     - blocks phase_dnl at ss_cold
     - A lighter, faster stage and a reference leg that tracks the threshold
       are needed together. Open where the span-need table shows codes
       outside 1 to 6.
     - ``make span``, phase bench at every corner
   * - D2
     - The voltage at the if pins changes with w by about 6%, because the
       quad's input impedance depends on the LO duty. Referred to the if
       pins, the gain departs from the sine law by 0.013 A with ideal edges.
     - risks gain_sine
     - The gain law and the weights are read against the source voltage
       (C5), where this loading is part of each weight; the if-pin figures
       are printed beside them.
     - gain bench
   * - D3
     - At w = 32 both NAND inputs switch together, so the pulse is 52 ps
       short at tt and its centre 23 ps (0.3 LSB) early.
     - risks model_nulls
     - None in the circuit. The model takes the w = 32 offset from block
       runs.
     - model bench: its combiner run gives the w = 32 offsets (55.6 ps
       short at tt on the schematic, model bench run at tt)
   * - D4
     - The divider's fall-to-rise mismatch adds to the pulse width and has no
       budget line (+22.7 ps at ss_cold in the first cut).
     - risks gain_sine at ss_cold
     - Budgeted with the NAND and chain offsets, 5 ps in all.
     - gain bench at ss_cold
   * - D5
     - Mismatch moves the span need at tt by up to two codes: 3 of the 20
       mismatch samples pick code 0, outside the rule of codes 1 to 6, while
       their phase DNL stays within 0.65 LSB.
     - risks phase_dnl_mismatch
     - None yet. The nominal need at tt sits at code 2, so it is to be
       centred when the corners and mismatch are closed.
     - phase bench (trim_code of each sample)

6. Review of the first cut
==========================

The first cut of the whole channel was reviewed by reading its netlists,
benches, measurement code, failure log and CI records, with one run of the Tcl
tests against a deliberately broken copy of the measurement library. The
table gives each finding and its present state. Open findings are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The stage's fall minus rise is -22 ps at tt and -46 ps at ss_cold
       against 6 ps, cancelled at tt only by a minimum tap-gate pfet that
       mismatch moves by about 10 ps per sigma.
     - risks phase_dnl_mismatch, phase_dnl at ss_cold
     - Open after a sizing study (design failure log, section 4.13): no set
       of stage sizes brought the fall minus rise within 6 ps at ss_cold,
       and the best spread over the corners was 19 to 24 ps, because the
       fall follows the low-Vt switch nfet and the rise the standard pfet.
       A symmetric stage left the tap gate's own skew in the steps (26/112 ps
       at tt), and tap gates of four times the area lengthened the line
       beyond the trim range. A change of topology (a buffer between each
       stage and its tap gate, or a switch pair of matched thresholds) is
       needed.
     - phase bench at every corner and over 20 samples
   * - C2
     - The splitter's pass-gate rail is 8.4 ps late at ss_cold.
     - risks phase_dnl at ss_cold
     - Open. Two identical inverting paths are to replace it.
     - phase bench at ss_cold
   * - C3
     - Mismatch and extraction move the span need by about two codes, and
       three of twenty samples pick code 0.
     - blocks phase_dnl on the extracted core
     - Open. The schematic now holds the unit-copy bias diodes that the DAC
       layout draws and the width-specific 0.35 um resistors, and the vbn
       units are 1.1 um wide, which balances the odd-phase spacing and keeps
       the gain law at ff_hot within its target (design failure log,
       sections 4.14 and 5.3). The compact line extracts 35 to
       39% slower than the schematic, so with the present base units the
       extracted line picks code 7 at tt (span-need table of the extracted
       line) and the base units must be re-centred for it. Nine stage
       sizings and two topologies were drawn and extracted (design failure
       log, section 5.9). The best puts every span-need point in codes 1 to
       6 with 1.9 times the DAC input current, but typical at code 2. Of 21 output legs of
       the reference, the best brings typical to code 3 only with ss_cold at
       code 7, because every V/R leg carries the resistor corner that the
       need does not have.
     - span-need table of the extracted line, phase rows
   * - C4
     - The output filter's small series resistance may make the if-pin law
       depend on the width.
     - risks gain_sine
     - Kept. With ideal LO edges at tt (``sim/filter_compare.tcl``), the
       present filter (129 ohm, 9.09 pF) gives a law error of 0.0002 A
       against the source and 0.0195 A against the if pins. Two, four and
       eight times the resistance at the same pole lower the pin figure to
       0.0077, 0.0024 and 0.0005 A but not the source figure, and cost 1.5,
       3.4 and 6.0 dB of conversion gain. The limit is read against the
       source, so the filter stays, and the 0.0077 A of the gain bench at tt
       comes from the real LO edges.
     - filter comparison run (schematic), gain bench
   * - C5
     - The gain law and weight error were referred to the if pins, which
       divides out the quad's loading of the source.
     - wrong figure for gain_sine and weighting
     - Fixed. sine_error and weight_error are read against the source
       voltage behind the 100 ohm source, from a complex DFT of the source
       nodes. The if-pin figures are printed beside them (sine_error_pins,
       weight_error_pins). The conversion gain stays at the if pins.
     - tests transfer-source, transfer-source-against-pins and
       source-nodes-*, gain and weight benches
   * - C6
     - The reference's V_GS loop had no stability bench, and the start-up
       capacitor had no discharge path.
     - risks every row
     - Fixed. The stability bench breaks the loop by two current
       injections; the compensation capacitor was doubled (margin 70 to 73
       degrees). A low-Vt pfet bleed re-arms the start-up leg, shown by a
       power cycle in the start-up bench.
     - loop_phase_margin, startup bench (cycle_delay_us)
   * - C7
     - The reset capture window shrinks as extraction lengthens d0.
     - risks every row after extraction
     - Open. ``sim/capture_margin.tcl`` takes d0 and d7 at the picked trim
       code from the line and tcq, setup and hold from the divider's own
       runs at each corner and crossing. On the schematic the window leaves
       at least 224 ps early and 331 ps late at all eight points. On the
       extracted line with 1.2 um vbn units, which picks code 7 everywhere,
       the late side fails at ss_cold (-45.9 ps), ss_hot_lv (-26.0 ps) and
       ff_hot_rhigh (-23.8 ps). With the present 1.1 um units the
       extracted line slips a divider at trim code 0 at tt and ss_cold with
       the tap extremes. The release must be retimed through a replica of
       d0, or d0 shortened, before the layout is given to the channel.
     - capture margin run (schematic and extracted line)
   * - C8
     - The test runner passed when a test file failed to load, and several
       broken measurement copies passed every test.
     - a check that cannot fail
     - Fixed. The runner fails on a file error and on zero tests; known
       answers for the weight fit's scale, the complex division's sign, the
       crossing start time and the trim bit order. The complex division
       also divided integers as integers, now fixed.
     - tests runner-*, weight-fit-scale, cdiv-*, crossings-after-start,
       trim-bit-order
   * - C9
     - The trim search bisected on the assumption that the span falls
       steadily, and kept the nearer of two bracketing codes only.
     - risks phase_dnl_mismatch
     - Fixed. The nearest of every measured code is picked, and a span that
       does not fall with the code stops the bench.
     - tests trim-search-*, trim-monotonic-both-orders
   * - C10, C12
     - A whole CI run took about 490 CPU-minutes.
     - blocks landing on a smaller machine
     - Open. One transient per sweep with the reset asserted and released
       inside it, device bypass and a shorter coarse settle were tried and
       rejected, with the figures in the design failure log. The whole run
       stays near 520 CPU-minutes.
     - run_seconds of every bench, README
   * - C11
     - The phase DNL depends on which side of the target span the trim
       lands.
     - risks phase_dnl at every corner
     - Open. The systematic part was found: the odd coarse phases move with
       the high time of the selected tap and with the rail skew, which add
       on one tap parity and cancel on the other (design failure log,
       section 4.12). It goes with C1 and C2. The wrap from tap 7 adds three
       times the span error at p = 1 and 5 mod 8.
     - phase bench at both codes around the target
