============================
gilt-null design failure log
============================

1. Purpose
==========

Each failure met while the first cut of the channel was designed is kept here
with its cause and fix. Figures are from schematic runs of the block
characterisation scripts under sim/ unless a sign-off bench is named.

2. Divider and reset retime
===========================

2.1 Dividers started on different clock edges
---------------------------------------------

The retime flop's clock-to-output delay was 619 ps at tt because its two
output inverters had L = 0.5 um. A divider on tap 0 (d0 = 0.7 ns) then missed
setup and started one clock after a divider on tap 7. Both inverters were
returned to L = 0.15 um, which gives 309, 492 and 226 ps at tt, ss_cold and
ff_hot. The flop must not become faster than this, because the late side of
the capture window at ss_cold needs more than 247 ps plus the capture hold
time.

2.2 Ring output high time 53 ps short
-------------------------------------

With 0.84 um nfet and 1.68 um pfet stacks in the latches, the complement
output fell first and the keeper pulled the true output up late. The stacks
were changed to 0.5 um (nfet) and 2.5 um (pfet), which leaves +2.4 ps at tt.

2.3 Tristate phase mux
----------------------

A tristate-inverter mux pulled its node up through a slow stacked pfet and
added +27 ps (tt) and +80 ps (ss_cold) to the output high time. The mux was
returned to an isolation inverter and a transmission gate per phase. A wider
transmission-gate pfet (1.5 um) slowed the mux to 231 ps and turned the error
to -19 ps at tt, so 0.84 um was kept.

2.4 Output high time at ss_cold
-------------------------------

The selected phase stayed high 22.7 ps too long at ss_cold (+3.0 ps at tt,
-3.2 ps at ff_hot), and the error adds directly to the LO pulse width. The
ring alone gives -22 ps at ss_cold; the first mux, an isolation inverter and a
transmission gate per phase onto one node with a 70-device decoder, added
+45 ps. The mux was replaced by a three-level pass-gate tree switched directly
by the coarse bits, with an inverter after each of the first two levels. The
error is now -1.5 to -1.1 ps at ss_cold over the eight codes, and the divider
has 148 devices instead of 182. Because the tree is balanced against the
ring's own error, a change to the ring latch moves the ss_cold figure.

2.5 Three pass gates in series
------------------------------

A tree of three pass gates with no restoring stage gave +45 ps (tt) and
+148 ps (ss_cold) of high-time error, because each gate passes a high level
more slowly than a low one and the errors add. An inverter after the first and
second levels makes consecutive gates carry opposite polarities, so the errors
cancel.

2.6 Unequal select drive
------------------------

Each pass gate first had one gate on the coarse pin and the other on a
minimum inverter, which shifted the high time by about 3 ps per select bit
(mux spread 4.3 ps at tt, 7.0 ps at ss_cold). Both select polarities now come
from equal inverters, and the spread is 0.2 to 0.45 ps.

2.7 Smaller isolation inverters
-------------------------------

Isolation inverters of 0.42/0.9 um saved 3 to 10 uW but moved the ss_cold
high time by 18 to 30 ps. They are 0.42/1.2 um, rebalanced with a 0.95 um pfet
in the middle inverter of the tree.

2.8 Bench faults
----------------

The clock input power read 0.6 uW because a 40 ps ramp behind 50 ohm charges
a gate almost without loss; the bench now reports Vdd times the mean absolute
current over two, which is what a CMOS driver spends. At ss_cold, d0 + 547 ps
exceeds one clock period and the line delay was read from the previous
cycle's edge; the search now looks near the programmed delay. An unsaved
vector made a ``let`` fail and ``wrdata`` wrote nothing; the bench now stops
when a record or an edge is missing.

3. Combiner, switch quad and output filter
==========================================

3.1 Pulse 40 ps wide
--------------------

The first combiner skewed its output driver (pfet 24 um, nfet 9 um) to force
overlap of the switch drives, used a 6/2.6 um second stage and had a weak NAND
pull-up. The pulse came out 40 ps wide with a -35 ps end-edge skew at tt. The
stages were balanced (7.5/2.6 um and 24/11 um), the NAND resized (pfet
1.75 um, nfet 1.15 um) and the deliberate skew removed.

3.2 lo_n rising late at ss_cold
-------------------------------

Above vdd - Vtn the pass gate in the lo_n path rises through its pfet alone,
which is weak at -40 C and 1.62 V, so lo_n rose 24 ps late. The pass-gate pfet
was widened to 2.5 um with a minimum nfet, and cross-coupled keepers were
added at both chain levels. +6.7 ps is left at ss_cold.

3.3 Keepers on the drive outputs
--------------------------------

Keepers across lo_p and lo_n themselves raised the power and made the pulse
23 ps short at ss_cold. They were removed.

3.4 Pulse width at ss_cold
--------------------------

The pulse was 7.5 ps short at ss_cold against a 5 ps budget, +1.3 ps at tt
and +3.0 ps at ff_hot. Stage-by-stage widths showed that the NAND widens the
pulse at ss_cold (+5.7 ps) and the first chain inverter (1.5/0.65 um driving
about 10 um of gate) shortens it by 26.5 ps more at ss_cold than at tt. The
first inverter was enlarged to 1.9/0.95 um, the lo_n pass gate to 3.2/0.6 um
and the second-level keepers to 3/1.7 um. The distortion is now -0.2, +2.4
and +2.3 ps at tt, ss_cold and ff_hot. A stronger first inverter alone moved
lo_p 19 ps ahead of lo_n at ss_cold, and placing sa on top of both NAND stacks
widened the pulse by 8 to 14 ps, so neither was kept.

3.5 Coincident edges at w = 32
------------------------------

At w = 32 the falling path selects the same phase as the rising path, so both
NAND inputs switch together and the pulse is 52 ps short at tt (85 ps at
ss_cold). The gain cost at the peak of the sine law is negligible, but the
pulse centre moves about 23 ps early (0.3 LSB) for the two full-scale null
weights. The model must take this offset from block runs.

3.6 IIP3 stretch at ss_cold
---------------------------

The IIP3 of 11.6 dBm at ss_cold is set by the switches' gate drive. One
80 um switch reads 14.6, 19.4 and 32.8 ohm with its source at 0.25, 0.40 and
0.55 V at ss_cold against 13.2, 15.3 and 19.2 ohm at tt, and an ideal LO of
1.8 V instead of 1.62 V lifts the figure from 11.9 to 18.1 dBm (block decks
of the combiner or an ideal LO, the quad, the filter and the load, 11.62 dBm
against the bench's 11.58 dBm). Edge rate, pulse width and the filter's
nonlinearity each move it by 0.3 dB or less. Table 3.1 gives wider quads with
the drivers scaled to keep the edges (``signoff sim``, schematic, commit
acf0817).

.. table:: Table 3.1 Wider switch quads

   =====================================  ================  ===============  =================
   Quad and drivers                       iip3 ss_cold      power_mw tt      sine_error ss_cold
   =====================================  ================  ===============  =================
   80 um, as built                        11.58 dBm         1.735            0.0094 A
   160 um, last stage x2                  13.66 dBm         2.054            not run
   200 um, last stage x2.5, second x1.3   14.20 dBm         2.236            0.0086 A
   240 um, last stage x3, second x1.45    14.59 dBm         2.404            not run
   =====================================  ================  ===============  =================

The 200 um quad reaches the stretch of 14 dBm by 0.2 dB on the schematic
(20.2 dBm at tt and 22.4 dBm at ff_hot) for 0.50 mW more at tt, which is over
the 2.2 mW power target and within the 2.6 mW limit. The quad is not drawn, and its gate wiring would take
the margin, so the quad stays at 80 um. A body tied to each switch's own if
terminal gave 15.9 dBm at 80 um in the block deck at no power cost, without
the junction of the isolated p-well, which needs a deep n-well and a supply
for it; that is the route for a later stretch. With -16 and -20 dBm tones
the block deck gives 13.7 and 14.0 dBm, so terms above third order take about
2 dB from the -10 dBm figure at ss_cold.


4. Reference, span DAC and delay line
=====================================

4.1 Tap mux with a four-high stack
----------------------------------

A NAND4/NOR2 tap mux made the tap delay depend on the input's position in the
stack, by up to 90 ps between taps. A tristate mux onto one node loaded itself
with about 17 fF of drains and took about 200 ps with slow edges. The mux is a
symmetric NAND2/NOR2 tree with the half-stacks swapped.

4.2 Odd and even steps
----------------------

Steps alternated by +-60 ps from a rise and fall imbalance in the mux, fixed
with 1.6 um NAND pfets, and then by 21 ps from the stage itself, fixed by
cutting the footer from 3.0 to 2.4 um. After the switch nfets became low-Vt
devices the steps alternated 88/46 ps, because the tap gate trips off centre
on slow ramps. A 0.63 um tap-gate pfet balances them. The balance is
sensitive (0.5 um gives 88/46 ps, 1.0 um gives 43/108 ps) and must be
rechecked under mismatch.

4.3 Rail skew
-------------

The splitter's rails were skewed by +-8 ps by the output inverter's ratio. A
p/n ratio of 2.3 brings them within 4 ps at tt and ff_hot; ss_cold still shows
8.4 ps.

4.4 Stage delay that no current removes
---------------------------------------

With L = 0.35 to 0.5 um headers and footers and 0.6/1.2 um switches, the
stage took 94 ps at ss_cold at any current. With L = 0.15 um it took 62 to
66 ps of the 78 ps, so ss_cold needed 1.8 times the typical current and the
picked code left the range 1 to 6 at four of eight span-need points. The
switch nfets are now nfet_01v8_lvt. Low-Vt pfets need L >= 0.35 um and raised
the ss_cold need to 55 uA, so the pfets stay standard.

4.5 Supply dependence of the line
---------------------------------

With L = 0.15 um headers and footers, drain-induced barrier lowering raised the
line current at high supply, and at ff and 85 C the need rose 1.16 to 1.34
times from 1.98 to 1.62 V. Headers and footers at L = 0.3 um remove this.
L = 0.5 um ran out of headroom at ss_cold (span 742 ps at 55 uA).

4.6 Output leg of the reference
-------------------------------

The first reference fed the DAC with copies of the constant-gm core current,
which goes as 1/(mu R^2) and falls at cold, the wrong way for the need. A
V_GS/R leg with a pfet diode stacked on an nfet ran out of headroom at
ss_cold, where the pfet threshold is near 1 V. A resistor across the core
diode made the core oscillate on the supply ramp and end at zero current. A
pfet V_SG/R leg tracked too strongly at ff and left the line dependent on the
supply. The leg now holds the V_GS of a low-Vt nfet across one res_high_po
through a loop (nfet amplifier, pfet diode, pfet driving the resistor) biased
by a copy of the core current, with a MIM capacitor as its dominant pole. The
resistor appears once, no pfet diode is stacked on the nfet, and the leg is
off whenever the core is off. The picked code now lies in 2 to 6 at every
span-need point.

4.7 DAC cascode headroom
------------------------

The cascode bias resistor dropped 0.68 V at 29 uA and pushed the output pfet
into triode. It was shortened from L = 25 um to L = 8 um.

4.8 Dummy stage
---------------

The dummy stage after tap 7 first drove nothing, so the last step was 10 ps
long. It now drives a load stage and an idle copy of a tap gate, and the last
step matches the others within 2 ps at tt.

4.9 Start-up bench
------------------

A ``meas ... rise=last`` failed in the faulted run and would have voided the
figure, so the last time below 95% is taken from a vector expression. Without
the start-up leg, leakage starts the core near 1.7 V on the ramp at ff_hot,
before the ramp ends, so the delay row is met there and the planted fault is
caught at tt and ss_cold only. The bench also prints the supply at which the
reference first reaches half its current (start_vdd), which shows the leg
acting: 1.16, 1.32 and 1.01 V at tt, ss_cold and ff_hot with the leg (startup
bench, ``signoff sim``, schematic, after the loop change of section 4.10),
against the full supply (never) at tt and 1.72 V at ff_hot without it.

4.10 Phase margin of the V_GS loop
----------------------------------

The loop-break bench gave 46.9 to 51.3 degrees of margin at a 64 to 70 MHz
crossover with a 25 x 25 um compensation capacitor, because the poles at the
pfet diode node and at the amplifier's gate node lie near 100 to 150 MHz. The
capacitor was raised to two 28 x 28 um MIM plates (3.1 pF), which puts the
crossover at 28 to 31 MHz with 70 to 73 degrees of margin at the three corners
(stability bench, ``signoff sim``, schematic). The larger capacitor slows the
output leg on the supply ramp, and start_vdd rose by about 0.08 V.

4.11 Start-up capacitor after a supply loss
-------------------------------------------

The start-up capacitor had no path to ground, so after 1 us at 0 V it still
held 0.41 to 0.69 V, and with 0.8 V left on it the ss_cold start came 3.7 us
after the ramp ended (scratch run, schematic). A low-Vt pfet bleed (0.42/0.5
um, gate on vdd) now discharges it to 18 to 373 mV within 75 ns of the supply
reaching 0 V and draws at most 23 nA while the reference runs (ff_hot). The
start-up bench runs a power cycle (1 us at 0 V) and prints cycle_delay_us,
which is 0 at the three corners. No kit device gives both a full discharge
and a negligible running current, so the capacitor keeps up to 0.37 V at
ss_cold.


4.12 Odd and even coarse phases
-------------------------------

The 64 phases of the phase bench at tt (schematic, trim code 2, DNL
0.121 LSB) were split into a part that follows the tap codes and a part that
follows the coarse codes of both edges, by least squares. The tap part is
even within 0.01 LSB a step. The coarse part alternates between even and odd
coarse codes. Taking both lines as alike, the even-odd difference of one
edge is about 16 ps where its line sits on an odd tap and about 5 ps on an
even tap, and it carries the largest steps (0.12 LSB at p = 5 mod 8). The divider takes its
even phases from the rising edge of dclk_p and its odd phases from that of
dclk_n, so the odd phases move with the high time of the selected tap plus
the splitter's rail skew. The high time alternates from tap to tap because
each starved stage falls faster than it rises (design review C1), and the
parity swap reverses the sign of the rail skew on odd taps (C2), so the two
add on one parity and cancel on the other. The stage's fall and rise delays
and the rail skew must therefore be matched together at every corner. The
wrap from tap 7 to the next coarse phase adds three times the span error to
the steps at p = 1 and 5 mod 8 and is the smaller part at this trim code.


4.13 Stage symmetry by sizing
-----------------------------

The stage falls faster than it rises (-21.9 ps at tt, -46.5 ps at ss_cold and
+6.3 ps at ff_hot, worst of eight stages at code 3). About 30 sweeps of the
header, footer and switch sizes with ``sim/line_char.tcl`` found no set within
6 ps at ss_cold. The fall follows the threshold of the low-Vt switch nfet and
the rise that of the standard pfet, and the two move by about 0.22 V and
0.40 V from ff_hot to ss_cold. The best set (header 7/0.3, switch pfet 1.4/0.15,
switch nfet 0.42/0.17, footer 8/0.3 um) gave -7.2, -20.8 and +4.0 ps, but the
tap gate's own skew, which had cancelled the stage's, then made the steps
alternate 26/112 ps at tt, and the span at code 0 fell to 505 ps at tt,
below the target. Tap gates of four times the area (pfet 1.26/0.3, nfets
0.84/0.3) slowed the rise further (-47 ps at tt) and spanned 799 ps at code 3.
The sizes were not changed. Meeting the symmetry needs a buffer between each
stage and its tap gate or a switch pair whose thresholds track.


4.14 Width of the vbn diode units
---------------------------------

The unit-copy bias diodes of section 5.3 raised the footer current against
the header current, and the phase DNL of the phase bench rose from 0.121 to
0.294 LSB at tt (schematic, trim codes 2 and 1). ``sim/line_char.tcl`` now
prints, for every tap, how much later than half a clock period the rise of
dclk_n comes after that of dclk_p, which is where the divider's odd phases
fall, and splits it into a part that changes sign with the tap parity (duty
offset and rail skew, which moves every step) and a part that keeps it (duty
alternation, which moves only the wraps). Table 4.1 gives the first part at
code 3 for widths of the two vbn diode units (schematic, the line_char decks
with the DAC netlist changed for each width).

.. table:: Table 4.1 Parity-changing part of the odd-phase spacing, ps

   =============  ======  =======  ======
   vbn unit W     tt      ss_cold  ff_hot
   =============  ======  =======  ======
   1.0 um         -10.8   -14.2    -5.2
   1.1 um         -4.6    -8.2     -0.7
   1.15 um        -1.5    -5.0     +1.5
   1.2 um         +1.4    -1.6     +3.7
   1.3 um         +7.3    +6.6     +10.2
   =============  ======  =======  ======

The units are now 1.2 um wide. The phase bench gave 0.136, 0.322 and
0.378 LSB at tt, ss_cold and ff_hot (schematic, trim codes 3, 6 and 4)
against 0.294, 0.297 and 0.281 LSB at 1.0 um. At ss_cold the worst step is a
single code (p = 43). At ff_hot the duty alternation grew to about 16 ps and
the taps run 7.5% long in the sweep while the trim search, with the dividers
held in reset, measured the span 2.1% long, so the running line is slower
than the one the trim search measures there. The widths then come out long,
and the gain law at ff_hot rose from 0.0066 to 0.0227 A against the source,
over its limit of 0.02 A (gain bench, CI run of commit b7de43d). The cause
of the difference between the held and the running line is not found yet.
The gain bench at ff_hot alone gave 0.0149 A with 1.0 um units and 0.0071 A
with 1.1 um units (schematic, trim codes 3 and 4), where the parity-changing
part of the spacing is -4.6, -8.2 and -0.7 ps.

The units are now 1.1 um wide, in the schematic and the layout. Table 4.2
compares the CI run of commit b7de43d (1.2 um) with single-corner runs of
``signoff sim`` at 1.1 um, all on the schematic. The ss_cold phase and gain,
the tt gain and the three weighting runs are of commit acf0817. The tt and
ff_hot phase and the ff_hot gain are the trial runs above, whose DAC netlist
held the same widths.

.. table:: Table 4.2 vbn diode units of 1.2 and 1.1 um (schematic)

   ==================  ==================  ==================  ==================
   Row                 tt                  ss_cold             ff_hot
   ==================  ==================  ==================  ==================
   phase_dnl (LSB)     0.136 / 0.174       0.322 / 0.281       0.378 / 0.177
   trim code           3 / 2               6 / 5               4 / 4
   gain_sine (A)       0.0069 / 0.0078     0.0089 / 0.0094     0.0227 / 0.0071
   weighting (A)       0.016 / 0.017       0.029 / 0.030       0.028 / 0.012
   ==================  ==================  ==================  ==================

The phase DNL rises by 0.04 LSB at tt and falls by 0.04 LSB at ss_cold and
0.20 LSB at ff_hot, and the gain law at ff_hot is back under its target of
0.012 A. The CI run of commit cd495f3 gave the same figures at the three
corners. Its 20 mismatch samples picked codes 1 to 4, one code lower than at
1.2 um, and the worst sample came to 0.659 LSB (sample 19, code 1; the three
worst are all at code 1) against 0.614 LSB, within the limit of 0.75 LSB but
not the target of 0.55 LSB. The difference
between the held and the running line at ff_hot is not explained by this
change, which only moves the odd-phase spacing that adds to it.


5. Drawn core
=============

5.1 Delay line wiring doubles the step
--------------------------------------

The first drawn line (63.2 x 139.6 um, one guard ring per device with
full-height contact strips) carried 4.9 fF of extracted wiring on each tap
node, about as much as the device load. At tt its span was 946 ps at trim code
3 and 768 ps at code 7 against 547 ps, its d0 1.45 ns, and its steps
alternated 123/161 ps (line_char deck on the extracted netlist, tt only). It
was redrawn compact.

5.2 Compact line and what extraction still adds
-----------------------------------------------

The line is now 26.2 x 41.1 um. The stages stand in one row of twelve columns
at a 2.0 um pitch with shared wells and tap strips and no ring around any
device, each column holding footer, header and switch pair with its NAND2 tap
gate directly below the switch drain. The logic below is four rows of gates
with pfets and nfets on shared poly: the b gates under their tap pairs, c0,
c1 and mx centred under their inputs, the splitter, swap and output inverters
mirrored about mx, and the decoder at the bottom with its static select lines
in fourth metal. Table 5.1 gives the extracted wiring (C only, sum per net).

.. table:: Table 5.1 Extracted wiring of the line, fF

   ==========  ===========  =======
   Net         First line   Now
   ==========  ===========  =======
   t0 to t7    4.93-4.94    1.49-1.51
   a0 to a7    10.4-10.7    1.97-2.05
   mx          9.81         3.71
   sa, sb      4.80, 4.95   2.27, 2.45
   ra, rb      16.65, 15.93 5.91, 5.83
   sp, sn      7.14, 7.16   2.16, 2.17
   fn (each)   -            2.37
   ==========  ===========  =======

It is DRC clean in the kit's KLayout deck and Magic's full rules and matches
the schematic (204 devices, 10 ports). It is still too slow for the span DAC
as it stands. Table 5.2 compares ``sim/line_char.tcl`` on the schematic and on
the netlist of ``signoff extract``, both with the unit-copy DAC and vbn
diode units of W = 1.2 um (sections 4.14 and 5.3).

.. table:: Table 5.2 Schematic against extracted line, trim code 3

   ========  ===============  =================  ====================  =====================
   Corner    d0 (ps)          Span (ps)          Steps (ps)            Step spread (ps)
   ========  ===============  =================  ====================  =====================
   tt        698.7 / 871.7    543.0 / 750.6      75-80 / 91-116        4.4 / 24.7
   ss_cold   975.2 / 1230.2   638.5 / 883.1      86-98 / 109-143       12.1 / 33.5
   ff_hot    586.5 / 722.6    621.5 / 860.9      83-95 / 110-160       11.3 / 49.5
   ========  ===============  =================  ====================  =====================

The span grows by 35 to 39% with the tap and footer-node wiring, so the base
units of the DAC must be re-centred for the drawn line. The logic wiring adds
168 ps to d0 at tt and 252 ps at ss_cold, which leaves no reset capture window
at ss_cold (d0 plus the span and the capture hold must stay below the clock
period plus the retime flop's 492 ps), so the release must follow d0
(design review C7). At ff_hot and trim code 0 the pulse dies after stage 5;
it passes only with the tap wiring removed from the netlist. Removing the
footer-node wiring made every figure worse, because it speeds the falling
edge. The layout keys therefore stay out of ``signoff/gilt_null.toml`` until
the DAC is re-centred and the capture repaired, and the drawn cells are
signed off for DRC, LVS and one row each in ``signoff/gilt_null_core.toml``.

5.3 Span DAC unit diodes shift the bias
---------------------------------------

The span DAC is drawn (``layout/gilt_span_dac.tcl``, 174.9 x 10.4 um) with
every group of mirror units in one mirrored row whose centroids all fall on
the centre column, a dummy column at each end, and the vbn and vbp diodes as
unit copies (two 1.0/0.3 um nfets, four 2.0/0.3 um pfets). LVS merges parallel
devices, so it matched the single wide diodes of the first schematic as well,
while ngspice simulated those in other model bins. The schematic now holds the
unit copies. In the schematic runs of ``sim/line_char.tcl`` the pfet split
raised vbp by 13 to 17 mV and the nfet split raised vbn by 8 to 19 mV, with
iref unchanged, so the footers gained current against the headers. The span
at code 0 fell from 650.2 to 626.4 ps at tt and from 783.5 to 698.1 ps at
ss_cold, and rose from 778.7 to 844.1 ps at ff_hot. The picked codes of the
span-need run moved from 2, 6 and 3 to 1, 4 and 3 at tt, ss_cold and ff_hot,
and ff_hot_rhigh moved from 6 to 7, outside the codes 1 to 6. The odd and even
tap steps alternate more (spread 21.3 ps at tt, code 3, against 2.4 ps),
because the stage's rise and fall currents moved apart (section 4.12). The
unit copies lowered the sigma of vbn from 13.6 to 8.6 mV in an earlier run
(40 seeds, code 3, schematic).

5.4 Resistor model of the drawn 0.35 um poly
--------------------------------------------

A 0.35 um res_high_po drawn by the kit's generator extracts as the
res_high_po_0p35 device, while the first schematics named the generic
res_high_po at W = 0.35 um. LVS does not compare resistor bodies. The
schematics of the DAC (RCAS) and the reference (RS and RV) now name the
width-specific device. In the combined model library that every bench loads,
that device is the generic model at W = 0.35 um, so the change moved no
current (iref 12.80 uA at tt before and after). The separate per-width model
of the kit's ngspice library reads 9.45 kohm against 8.73 kohm for RCAS at
1 V and tt, so the schematics now simulate what is drawn in either library.

5.5 Layout faults in the span DAC
---------------------------------

Contact rows drawn by each device's own tap ring ended 0.19 um apart at shared
ring corners, so one continuous ground rail is drawn in the top cell. The
mirror's full-length gate contact left 0.05 um to its source strip, so it is
cut to half length. The MIM bottom-plate via sat under the plate and the top
plate's third-metal island was too close to the MIM, so both moved out. A via
that landed past the end of the first-metal rail opened CBN's bottom plate.
A script error left the previous GDS in place and make passed, so each script
and the make rule now delete the old GDS first. Widening the vbn diode units
to 1.2 um moved their gate pads 0.05 um from the vss drop to CBN's bottom
plate (second-metal spacing), so the vbn wire along them is raised 0.15 um.

5.6 Delay line layout faults met on the way
-------------------------------------------

The generator's second poly-contact pad left 204 first-metal areas under the
minimum area, so each device is drawn with its contact on the channel side
only. A first floor plan of four rows gave 13.3 fF per tap node. A splitter
mirrored over one row pair put 19 to 21 fF on its internal nodes. Splitting
the splitter left its P and N halves without a fourth-metal link, which LVS
reported as two unmatched nets. In the compact line, logic rows with routing
channels and long vertical links put 6.8 to 8.2 fF on each tap gate output and
13.6 fF on each rail, which made d0 1.18 ns at tt and the steps alternate
65/147 ps; the logic was redrawn as abutting gate rows.

5.7 Span need of the extracted line
-----------------------------------

With the drawn line and DAC extracted and vbn units of 1.2 um, every
span-need point picked code 7: the span at code 7 was 604.9 ps at tt,
726.8 ps at ss_cold and 840.5 ps at ff_hot_rhigh against 546.875 ps, and
four fast points gave no edge at code 0. With the 1.1 um units the spans at
code 7 are 573.6, 689.5 and 793.1 ps, and only ff_cold_hv (code 6) lies in
the range (``doc/span_need.rst``). Seven instead of ten input diode units (43% more
current in every unit, the DAC netlist edited for the trial) moved tt and
ff_hot to code 5, but ss_cold still spanned 612 ps at code 7 (extracted line,
span-need decks at the three corners). The need at ss_cold lies about five
codes above that at tt, more than the range allows with one code spare at
each end, so a larger current alone does not re-centre the drawn line. The
stage's current-independent delay, which the footer-node and tap wiring
raise, must come down, or the trim range widen, before the base units are
chosen.

5.8 Reset capture window of the extracted line
----------------------------------------------

``sim/capture_margin.tcl`` reads d0 and d7 of the line at the trim code each
point picks and the retime flop's tcq and the capture flop's setup and hold
from the divider's runs at the same point, and gives the early margin
d0 - tcq - setup and the late margin 1250 ps + tcq - d7 - hold. Table 5.3
gives the three corners and the worst crossings.

.. table:: Table 5.3 Capture margins, ps (schematic / extracted line)

   ============  ===========  ==========  =============  =============
   Point         Code         d0          Early margin   Late margin
   ============  ===========  ==========  =============  =============
   tt            1 / 7        713 / 828   268 / 382      359 / 209
   ss_cold       4 / 7        954 / 1185  224 / 454      365 / -46
   ff_hot        3 / 7        573 / 674   254 / 355      411 / 235
   ss_hot_lv     3 / 7        963 / 1181  281 / 499      331 / -26
   ff_hot_rhigh  7 / 7        569 / 720   250 / 401      431 / -24
   ============  ===========  ==========  =============  =============

The extracted line picks code 7 because it cannot reach the span target
(section 5.7), so its d7 runs long and the late side fails at three points.
The divider and retime flop are schematic in both runs.

5.9 Stage sizes for the span of the extracted line
--------------------------------------------------

The span of the extracted line fits span = a + b/I, with I the DAC current in
units of its mid-range value. At 1.1 um vbn units a is 232 ps at tt and
351 ps at ss_cold while b is 461 and 458 ps, so the whole spread of the need
between corners lies in the current-independent part a. It follows the switch
pair's gate drive, not the temperature or the resistor corner (85 ps at
ff_cold_hv, 360 ps at ss_hot_lv), and most of it is in the rise (45 ps of
fixed rise against 36 ps of fixed fall per stage at tt, 61 against 42 ps at
ss_cold). Table 5.4 gives the sizing trials, each drawn and extracted with its
schematic changed to match, and the DAC's input current scaled in the deck by
the factor given (decks of ``sim/span_need.tcl`` and ``sim/line_char.tcl``,
extracted line and DAC, reference schematic). The ratio is the largest need
over the smallest of tt, ss_cold and ff_cold_hv, and codes 1 to 6 cover 1.67.

.. table:: Table 5.4 Stage trials on the extracted line

   =========================  =====  ============  ============  =====  ===============================
   Stage                      Scale  a tt/ss (ps)  b tt/ss (ps)  Ratio  Result
   =========================  =====  ============  ============  =====  ===============================
   as drawn                   1.0    232 / 351     461 / 458     1.83   every point at code 7
   as drawn                   1.7    224 / 364     444 / 423     1.88   ss_cold at code 7
   sw_n 1.0 um                1.0    208 / 339     544 / 519     1.73   codes 0.8 to 6.0 at scale 1.9
   sw_n 1.2 um                2.0    198 / 333     564 / 537     1.68   step spread 46 ps at ss_cold
   sw_n 1.4 um, sw_p 3.6 um   2.0    203 / 326     881 / 837     1.59   twice the line current
   sw_p 2.7 um                1.0    204 / 354     651 / 594     -      no edge at code 0
   header 18, footer 7.2 um   1.0    232 / 358     234 / 234     1.66   b halved, a unchanged
   tap gate pfet 0.42 um      1.0    265 / 422     446 / 435     2.66   worse
   sw_n 1.2, header 16 um     1.9    203 / 322     525 / 523     1.67   codes 1 to 6 at every point
   =========================  =====  ============  ============  =====  ===============================

The last set puts every span-need point in codes 1 to 6 with edges at every
code, but tt picks code 2 and ff_cold_hv code 1, the DAC scale must lie
between about 1.86 and 1.95 (10/1.9 input units, which no whole number of
the present units gives), the steps at ss_cold spread 28.8 ps (67 to 96 ps)
against 7.9 ps for the present line, and the schematic then picks code 0 at
tt and ff_hot. A wider switch pfet adds load on the previous tap as fast as
it removes resistance, and header and footer sizes move only b. In DC runs
of the extracted DAC from tt to ss_cold the header current rises 3% and the
footer current 22% at code 0, so the rise, which holds most of a, gets the
least help from the reference's tracking. The stage sizes were therefore not
changed. Typical at code 3 or 4 needs a ss_cold to tt need ratio near 1.3
against 1.52 for the best set: a bias whose header current rises about 1.5
times from tt to ss_cold, more switch overdrive (a switch pfet with its well
tied to its source) or a wider trim range. The trial sizes are kept on the
branch line-fixed-delay.

Two topologies were then drawn on the last set and extracted. Each switch
pfet in its own n-well tied to its source (2.4 um pitch, 1414 um2 against
1140) left the ratio at 1.67 (a of 204, 318 and 160 ps at tt, ss_cold and
ff_cold_hv), because the node between header and switch sags only 0.11 to
0.17 V below vdd, so the switch carries little body effect. Swapping header
and switch pfet broke the line: the node between them discharges through the
header while the output is low, so the next rise waits for the switch to
recharge it, the stage rose in 426 ps at tt and the pulse died at every
corner. The fixed parts per stage (stages 2 to 7) are 26 ps of fall and 42 ps
of rise at tt and 39 and 61 ps at ss_cold, and a ratio of 1.4 needs about
45 ps less at ss_cold with ff_cold_hv unchanged.

The reference's output leg was then varied on the last stage set (schematic
reference, extracted line and DAC, operating-point decks at the eight points
and span-need decks with the DAC input scaled). Interpolating each point's
spans gives the current that meets the target there: the line needs 1.62
times typical's current at ss_cold and 1.64 at ss_cold_rlow, but 0.88 at
ff_cold_hv, and the resistor corner moves the need by 1% at most, while
RV moves by 1.14 and 0.85 times between the resistor corners and every V/R
leg carries that factor. Since ss_cold and ff_hot_rhigh both take the high
resistor and set the top of the range, typical at code 3 with ss_cold at
code 6 or below needs ss_cold's ratio of need to current within 1.444 times
typical's. The present leg gives 1.514. Biasing MA at a tenth of the core
current (MB 0.42/0.5 um) gives 1.453, the best of 21 legs tried (standard-Vt
MA, other MA sizes, a share of the core current, a resistor from vdd to the
loop node), with a loop margin of 79 degrees on one capacitor plate and
start-up at every corner and crossing. At a DAC scale of 1.85 it puts tt at
code 3 but ss_cold and ff_hot_rhigh at 7; at 1.95 every point lies in codes 1
to 6 with tt at 2. The leg is kept on the branch ref-tracking and not adopted.
Together with about 10 ps less fixed delay at ss_cold in the stage it would
meet the rule; a fourth trim bit or a leg that does not depend on the
resistor would meet it outright.


6. Benches and CI cost
======================

6.1 Where the time goes
-----------------------

A phase run at tt (schematic, ``signoff sim``, eight cores with other jobs)
took 943 s: a trim search of six 6 ns runs at 10 to 15 s each, of which the
operating point is about 4.5 s, and eight 60 ns sweep runs at 93 to 105 s
each, 1.55 to 1.75 s per simulated ns. ngspice's own account of a 20 ns run
gives 4855 equations, 64 time points per ns at the 20 ps step ceiling, 4.1
Newton iterations per point and 80% of the time in device evaluation. The 64
windows of 5 ns that the sweep must read are 320 ns, so a phase run cannot
fall below about 8.5 minutes at this rate, and the 23 phase runs of a sign-off
run alone come to about 196 CPU-minutes against a budget of 200 for the whole
run. The 200 CPU-minute budget is out of reach without a leaner circuit or a
cheaper device evaluation.

6.2 Speed-ups tried
-------------------

Each was compared with a reference run of the same bench at a 5 ps step
ceiling and reltol 1e-4 (``--reference``), which gave a DNL of 0.1195 LSB and
a span of 533.0 ps at tt and trim code 2, against 0.1207 LSB and 535.2 ps at
the normal setting. At mismatch sample 1 the reference gave 0.2264 LSB and
the CI run of commit 212add3 0.2418 LSB, both at trim code 2, and for the
gain law at tt 0.0069 A against 0.0077 A, so the normal setting holds the
figures within 0.02 LSB and 0.001 A.

Device bypass (``.options bypass=1``) cut the transient time by 19% and the
operating point from 4.5 to 0.4 s, but the operating point at trim code 1 with
the taps at (7, 0) then fell back on true gmin stepping and settled in a false
state (the reference's mirror node at 1.70 V, vbp at 0.08 V). It was rejected.

A coarse settle shorter than 1.25 ns changes the measured phases, by up to
6.9 degrees at 0.75 ns and 0.27 degrees at 1.0 ns (the same records read with
earlier windows), because a coarse change takes about 1 ns to reach the switch
gates. The settle stays at 1.25 ns.

The whole sweep was run as one transient, with rst_n asserted and released
inside it for each tap pair instead of a new operating point and lead-in. A
release must then fall on the same clk count modulo four as the first, or the
tap pair's phases turn by 90 degrees. With the first window 3.75 ns after the
release, the DNL came to 0.1298 LSB, but the first code of every tap pair was
0.23 to 0.27 degrees off the reference and one step moved by 0.078 LSB,
because the LO settles for several ns after the dividers start. With the
lead-in time that this needs (7.75 ns) and the alignment, a tap pair costs
65 ns of simulation against 60 ns and an operating point that costs about as
much as 2.7 ns, so nothing is saved and the change was not kept. Run as it
was, the mismatch sample 1 came to 0.2393 LSB against 0.2264 LSB in the
reference run of the kept bench.

The record reader copied each column on every row. It now appends in place:
0.18 s against 0.96 s for a 13,000-row record. This saves well under 1% of a
run, because the records of the normal setting are short.

6.3 Accounting
--------------

Every channel bench prints cpu_seconds, the simulator's own CPU time from the
kernel, beside run_seconds, because the wall time depends on what else the
machine runs. The session log records the wall time of every ngspice command
and, after each transient, ngspice's count of time points and iterations.

7. Model and its block runs
===========================

7.1 Divider read during its start-up
------------------------------------

The first cut of the timing-path run stepped the coarse codes from 2.5 ns,
one clock after the divider's release. Code 0 gave a rising edge and no
falling edge in its window, because the divider's first output edge came
4.3 ns after the release. The lead-in is now 7.5 ns, and every code then
shows both edges (model bench at tt, schematic).

7.2 Tap changes slip the divider
--------------------------------

Tap and coarse codes were first stepped together in one run. Each tap change
leaves a runt on dclk_p that can advance the divider by two clock edges, so
a code could not be referred to the edges that launched code 0. The tap
delays and the divider delays now come from two runs: taps step every 2.5 ns
with coarse code 0, and coarse codes step every 6.25 ns with tap 0, where
the divider never slips. Every coarse code is then read against the launch
edges of codes 0 and 1 modulo the LO period, so a code that follows the
wrong phase shows as an edge early or late (the planted phase swap reads
+625 and -625 ps at codes 3 and 4).

7.3 Clock-input energy from a ramp source
-----------------------------------------

The energy that the clk source delivers per clock came to 7 fJ at tt,
because a 40 ps ramp through 50 ohm charges the clock load nearly without
loss and takes the energy back on the falling ramp. A CMOS driver draws the
charge from its supply and returns it to ground, so the figure is now vdd
times the charge that flows into the clk pin: 72.8 fJ a clock at tt (weight
bench records, schematic).
