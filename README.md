# gilt-null

gilt-null is a per-antenna weighting downconverter for the receive array of a
Wi-Fi access-point chip, in SKY130. A passive quad of nfet_01v8 switches mixes
a 200 MHz IF down to baseband. Its LO is a pulse train of period 5 ns whose
width w (in codes of 78.125 ps) sets the gain as sin(pi w/64) and whose
position p sets the phase in 64 steps of 5.625 degrees, so timing alone
weights each antenna. The LO is made from an 800 MHz clock by two
current-starved delay lines (one per pulse edge), divide-by-four phase
generators on both clock edges, a NAND combiner and tapered drivers. A
constant-gm reference and a 3-bit span DAC bias the lines. A synthesisable
decoder turns (p, w) into the edge codes, and a real-number model of the
channel, whose parameters come from block runs at each corner, places the
nulls of a three-element array.

```
 clk 800 MHz --+---------------> reset_retime <-- rst_n (synchronous, one net for the array)
               |                      | rst
               +--> delay_line A --> divider A -- sa --+
               |    (rise_tap)       (rise_coarse)     +--> combiner --> lo_p/lo_n --> switch_quad --> output_filter --> out_p/n
               +--> delay_line B --> divider B -- sbn -+                                  ^ if_p/n (100 ohm diff, at vcm)
                    (fall_tap)       (fall_coarse)
 reference --> span_dac (trim) --> vbn, vbp to both delay lines
```

## 1 Results

Table 1 gives the figures of the specification's rows at the three corners,
from the CI run of commit ecaaed9 (`.ci/run` on a clean clone with an empty
HOME), which ended SIGNOFF PASS for the channel; the CI run of commit 0a24b56
gave the same figure for every row (`signoff run
signoff/gilt_null.toml`), by the bench in the last column. The transistor
figures are from the schematic netlists. The specification judges the two
phase rows on the extracted core, but the drawn delay line and span DAC are
signed off on their own and not yet given to the channel's configuration
(section 5), so these two figures are the schematic's. The drawn core as it
stands fails phase_dnl at ss_cold, and the example array's weaker null falls
below 20 dB at ss_cold, because trim code 7 still spans too long, so both
rows are unmet on the drawn core (gilt-null channel datasheet, section 4.2,
and the layout row of `signoff/pending`). The model rows use the model's
parameters from block runs on the same schematics. Figures in parentheses
are measured at corners where the row does not apply.

| Row | Limit | tt | ss_cold | ff_hot | View | Bench |
|---|---|---|---|---|---|---|
| conversion_gain (dB), from the if pins | at least -7, tt | -4.00 | (-4.13) | (-3.91) | schematic | weight |
| weighting (A), from the source voltage | at most 0.1 | 0.017 | 0.030 | 0.012 | schematic | weight |
| power (mW) | at most 2.6, tt | 1.73 | (1.34) | (2.38) | schematic | weight |
| phase_dnl (LSB) | at most 0.5 | 0.174 | 0.281 | 0.177 | schematic | phase |
| phase_dnl_mismatch (LSB) | at most 0.75, 20 samples | worst 0.659 (sample 19) | | | schematic | phase |
| phase_dnl_untrimmed (LSB) | reported, trim code 3 | 0.168 | 0.401 | 0.494 | schematic | phase_untrimmed |
| gain_sine (A), from the source voltage | at most 0.02 | 0.0078 | 0.0094 | 0.0071 | schematic | gain |
| iip3 (dBm) | at least 8 (stretch 14) | 18.5 | 11.6 | 20.7 | schematic | iip3 |
| reference_startup (us) | at most 2 | 0 | 0 | 0 | schematic | startup |
| loop_phase_margin (deg) | at least 45 | 71.6 | 72.5 | 70.2 | schematic | stability |
| model_nulls (dB) | at least 20 (stretch 26) | 28.7 | 30.7 | 28.2 | model | model |
| model_agreement (dB) | at most 0.2 | 0.055 | 0.187 | 0.105 | model against schematic | gain |
| decoder_bench (failed checks) | 0 | 0 | | | RTL with the model | decoder |
| decoder_reset (unknown output bits) | 0 | 0 | | | RTL | decoder |
| flow_violations | 0 | 0 | | | routed decoder | flow |
| setup_slack (ns), slow corner, 5% derate | at least 0 | 0.99 | | | routed decoder | flow |
| hold_slack (ns), fast corner, 5% derate | at least 0 | 0.11 | | | routed decoder | flow |
| trim code picked | 1 to 6 | 2 | 5 | 4 | schematic | phase |
| IF feedthrough at w = 8 (dB), from the source voltage | reported | -11.2 | -12.8 | -9.8 | schematic | weight |
| clock-input energy (pJ a clock) | reported | 0.073 | 0.058 | 0.090 | schematic | weight |

After a 1 us loss of supply the reference is back within the ramp at every
corner (cycle_delay_us 0). The 20 mismatch samples picked trim codes 1 (four
samples), 2 (eight), 3 (six) and 4 (two), and the three worst (0.659, 0.655
and 0.614 LSB) are at code 1, so the mismatch row is within its limit but not
within the design target of 0.55 LSB. The if-pin figures printed beside the
source-referred ones are 0.0189, 0.0233 and 0.0161 A for the gain law at tt,
ss_cold and ff_hot, and 0.025, 0.039 and 0.020 A for the weights. The vbn
diode units of the span DAC are 1.1 um wide, which keeps the gain law at
ff_hot within its target (design failure log, section 4.14). The IIP3 stretch
of 14 dBm is missed at ss_cold; a wider switch quad that reaches it costs
0.50 mW at tt and is not adopted (section 3.6). The three planted faults of
the channel were caught: the open start-up leg failed reference_startup, the
swapped divider phase wires brought model_nulls to 0.65 to 0.68 dB, and the
decoder without its complement offset failed 12224 checks. The clock-input
energy is vdd times the charge that flows into the clk pin in one clock, as
a CMOS clock driver spends it; it is drawn from the driver, not from vdd,
so the power row leaves it out.

![Gain against width code](doc/gain_law.png)
![Phase DNL at width code 20](doc/phase_sweep.png)
![Array pattern](doc/array_pattern.png)

The plots are drawn by `sim/plots.tcl` from the tt runs of the gain, phase
and model benches of the CI run of commit ecaaed9 (`make sim` draws them
again from its own runs). The datasheet is `doc/datasheet.rst`.

## 2 Ports and use

The channel (spice/gilt_channel.spice) has the ports below. Digital inputs are
static CMOS levels.

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| clk | in | 800 MHz, 50% duty, shared by the array |
| rst_n | in | active low, synchronous to the rising edge of clk, one net for every channel |
| if_p, if_n | in | IF from a 100 ohm differential source at vcm (0.4 V) |
| out_p, out_n | out | baseband into the next stage, 1 kohm of res_high_po per side to vcm |
| rise_coarse[2:0], rise_tap[2:0] | in | rising-edge code r |
| fall_coarse[2:0], fall_tap[2:0] | in | falling-edge code f |
| trim[2:0] | in | span word |

A weight (p, w) maps to r = (p - floor(w/2)) mod 64 and f = (r + w) mod 64,
with rise_coarse = r[5:3], rise_tap = r[2:0], fall_coarse = (f[5:3] + 4) mod 8
and fall_tap = f[2:0]. rst_n must stay low until the bias has settled, 3 us
after vdd is final, or the two dividers can start a clock apart. Tap codes and
the trim word may change only while rst_n is low. Coarse codes may change at
any time and spoil at most one LO period.

The decoder (rtl/gilt_decoder.sv) has the ports below and runs on its own
clock, at most 100 MHz. Its coarse outputs follow the word on every clock.
Its tap outputs load only while rst_n, seen through a two-flop synchroniser,
is low, so the word must be held from a clock before the release of rst_n
until three clocks after it.

| Port | Dir | Description |
|---|---|---|
| clk | in | decoder clock |
| reset_n | in | the decoder's own reset, asynchronous, active low, never driven by rst_n |
| channel_rst_n | in | the array's rst_n |
| phase[5:0], width[5:0] | in | weight word (p, w) |
| rise_coarse, rise_tap, fall_coarse, fall_tap [2:0] | out | registered edge codes of the channel |

## 3 Set-up

Two commands do all the work on a machine with the tools of section 4:

| Command | What it does |
|---|---|
| `make sim` | the main job: installs gnuplot if it is missing, netlists the schematics, runs the weight, gain, phase and model benches at typical side by side, draws `doc/gain_law.png`, `doc/phase_sweep.png` and `doc/array_pattern.png` from whatever runs finished, and then names any run that missed a row or did not finish, in which case it exits 1 |
| `make check` | the tests: netlists the schematics, builds the layouts, runs the Tcl tests of the measurement code, the model and the flow readers, runs `signoff run` on every configuration in `signoff/` (the channel with its model, decoder and flow, and the drawn core) and prints `signoff/pending` |

`make sim` on a fresh clone of commit ecaaed9 with an empty HOME exited 0
after 34 minutes, with every row of its four runs met, 20 CPU-minutes in all
(it ran at the lowest priority beside the CI run of that commit).

Other targets lie outside CI. `make flow` takes the decoder through the
stock flow in `build/flow/` as its bench does. `make span` writes the
span-need table of the extracted line and DAC (`doc/span_need.rst`). `make
powerup` ramps the supply with the clock running at tt and ss_cold (section
7). `make layout` builds the drawn
cells in `build/layout/`, and `make layout-png` draws `doc/gilt_delay_line.png`
and `doc/gilt_span_dac.png` from them with `layout/plot_layout.py`. `signoff
sim sim/crossings.toml BENCH --corner POINT` runs a bench at a crossing of the
specified ranges.

## 4 Tools

The project needs ngspice (45), xschem and Magic with the sky130A PDK under
`PDK_ROOT`, KLayout's Python module (`PYTHON_EXE`, for the layout pictures),
Icarus Verilog 13 (iverilog and vvp), Yosys with read_slang, OpenROAD and the
OpenROAD flow scripts under `FLOW_HOME`, Tcl 8.6 with tcltest, GNU make,
patch, gnuplot (Debian package gnuplot-nox, for the plots only) and
`signoff`, the sign-off tool of this design flow.
`signoff run` judges every row of the specification at every corner and
prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, which
holds every unmet row, every part of the specification not built yet and the
open findings of the design review.

`.ci/run` installs the Debian packages it uses, checks that the kit and the
tools are present, and calls `make check`.

Table 2 gives the CPU time of each bench in three CI runs, each on an
8-core machine (the cpu_seconds figure of each run, summed: the simulator's
own CPU for the channel and block runs, Icarus for the decoder, the whole
stock flow for the flow bench). The run of commit ecaaed9 took 31.4 minutes
(1883 s) with 213 CPU-minutes of user time in all, while a `make sim` run at
the lowest priority shared the machine for its last minutes. The run of
commit 0a24b56, which adds refactors of the benches and their library (one
transient helper, one CPU reader) and documents, took 39.1 minutes (2343 s)
with 262 CPU-minutes on an otherwise idle machine. The run of commit
d3e8f8f, which changes documents only, took 77.9 minutes (4675 s) with 551
CPU-minutes on an otherwise idle machine in a later session. Every row's figure was the
same in the three runs.

| Bench | Runs | CPU (min), ecaaed9 | CPU (min), 0a24b56 | CPU (min), d3e8f8f | CPU a run (min), 0a24b56 | CPU a run (min), d3e8f8f |
|---|---|---|---|---|---|---|
| phase | 23 | 132.5 | 143.4 | 355.2 | 6.23 | 15.44 |
| phase_untrimmed | 3 | 16.4 | 22.5 | 42.4 | 7.48 | 14.14 |
| gain, channel sweep and the model's block runs | 3 | 30.9 | 47.0 | 73.2 | 15.7 (0.97 of it block runs) | 24.4 (1.40 of it block runs) |
| weight | 3 | 11.3 | 16.6 | 26.4 | 5.54 | 8.79 |
| iip3 | 3 | 12.0 | 18.7 | 31.0 | 6.22 | 10.35 |
| model | 3 | 3.8 | 5.4 | 10.5 | 1.79 | 3.48 |
| flow | 1 | 1.7 | 2.1 | 3.4 | 2.07 | 3.40 |
| decoder | 1 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| planted faults of the channel (model and start-up at three corners, decoder) | 7 | about 3.6 | about 4.9 | about 7.1 | | |
| startup, stability, drawn core (DRC, LVS, extraction, rows and fault), tests | | about 1 | about 1 | about 2 | | |
| total, user time of the whole run | | 213 | 262 | 551 | | |

The model, decoder, flow and their faults take 9.0, 12.3 and 20.9
CPU-minutes together in the three runs, and 11.2, 15.2 and 25.1 with the gain
bench's block runs. The same benches took up to 2.5 times as much CPU in one
run as in another (phase, 15.44 against 6.23 CPU-minutes a run), and 522 and
563 CPU-minutes in all in the CI runs of commits cd495f3 and b4154b0, so the
figure depends on the machine and its load. The runs of ecaaed9 and 0a24b56
are within the budget of 400 CPU-minutes and the run of d3e8f8f is not, and
the extracted core is not yet in the channel's benches. On a machine with 2
cores the run of 0a24b56 would take about 135 minutes and that of d3e8f8f
at least 276 minutes, against CI's limit of 120. `signoff/pending` keeps the
CPU budget open (cpu_budget) until the extracted core is in, the run fits a
2-core machine and the specification's aim of 30 minutes on 8 cores is
reached.

## 5 Drawn core

The delay line and the span DAC are drawn by Magic scripts that place the
kit's device generators (`layout/gilt_delay_line.tcl`, 26.2 x 41.1 um, and
`layout/gilt_span_dac.tcl`, 174.9 x 10.4 um). `signoff/gilt_null_core.toml`
signs them off on their own: DRC in the kit's KLayout deck and Magic's full
rules, LVS, extraction with C only, and one row on each block at the three
corners, with the DAC fed by the reference's output current at that corner.
A planted fault (`tests/faults/line_contact_missing.patch`, one missing
contact on a tap wire) must fail LVS. Table 3 gives the rows of the
extracted blocks from `signoff run signoff/gilt_null_core.toml` in the CI
run of commit ecaaed9, which gave the same figures as that of commit
cd495f3.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| trim_reach_slow: span at trim code 1 (ps) | at least 546.875 | 846.0 | 961.2 | 2262.0, one period long | extracted |
| trim_reach_fast: span at trim code 6 (ps) | at most 546.875 | 600.2, unmet | 717.2, unmet | 634.9, unmet | extracted |
| dac_dnl: footer-current step error (LSB) | at most 0.5 | 0.031 | 0.047 | 0.017 | extracted |

That run ended SIGNOFF OPEN for the core, with DRC, LVS, extraction and the
planted fault passed and only trim_reach_fast open, as `signoff/pending`
lists it. At ff_hot and code 1 the figure of 2262 ps is one clock period long. The
line's pulse narrows from 575 ps at tap 0 to 169 ps at tap 7 on the first
clock (a probe of the tap nodes in a copy of the bench's deck), so the first
pulse does not reach the output, and the bench, which places each tap in the
period of its first output edge, counts one period too many. The tap nodes
give about 1.0 ns, which still meets the row. The extracted line is 35 to
39% slower than its schematic, so the DAC cannot reach the span target with
its present base units. Its logic wiring adds 168 ps (tt) and 252 ps (ss_cold) to the tap-0 insertion
delay, which closes the reset capture window at ss_cold. The channel benches
of `signoff/gilt_null.toml` therefore still simulate the schematics of both
cells, until the DAC is re-centred and the release repaired. Stage sizings
and topologies that were drawn for the re-centring are in the design failure
log, section 5.9, the other figures and reasons in section 5, and the
span-need table of the extracted line is `doc/span_need.rst`.

![Delay line](doc/gilt_delay_line.png)
![Span DAC](doc/gilt_span_dac.png)

The pictures are drawn from the built layouts by `make layout-png`.

## 6 Model, decoder and flow

The channel model (rtl/gilt_channel_model.sv) is real-number SystemVerilog.
It times each edge path from its coarse code and tap (coarse step, the
line's tap delay for that clock edge's parity, the divider's delay for that
code), forms the LO pulse from the rising path's output and the falling
path's falling edge through the combiner's offsets (with separate offsets at
w = 32, where both NAND inputs switch together), and gives the weight
A0 sin(pi W/T) exp(j (2 pi t_c/T + phi0)) through a single filter pole. It
refuses a tap or trim change while rst_n is high, and a trim word other than
the one its parameters were measured at. Its parameters come from a file
that the model bench writes at each corner from block runs
(benches/lib/blocks.tcl) on the netlists that the channel's configuration
simulates:

| Run | Circuit | Figures |
|---|---|---|
| trim search | reference, span DAC and line driving a running divider and a combiner input, a second line on the same clock and bias; taps stepped every three clocks | span of each measured trim code, the code nearest to 546.875 ps |
| taps | the same at the picked code | delay of each tap on both clock edges |
| divider | the same, tap 0, coarse codes stepped every 6.25 ns | delay of each coarse code's rising and falling edges from the edge that launches it |
| mixer | combiner, quad, filter and load; sa and sbn with 60 ps ramps through 100 ohm at w = 8, 20 and 32; tones at IF + 20 and IF + 40 MHz from the 100 ohm source | combiner offsets, A0 and phi0, filter pole |

The array bench (tb/gilt_array_tb.sv) quantizes the three weights to codes,
loads each through its own decoder under reset into its own model, and reads
the array factor from -90 to 90 degrees. The gain bench runs the same block
runs at the trim code that its own search picked and compares the model with
its transistor sweep (model_agreement). Table 4 gives the model's figures at
the three corners from the CI run of commit ecaaed9.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| null at -60 degrees below the 50-degree response (dB) | 28.7 | 30.7 | 28.2 |
| null at 15 degrees below the 50-degree response (dB) | 33.8 | 31.7 | 33.1 |
| trim code picked by the block search | 2 | 5 | 4 |
| span of the picked code (ps) | 564.1 | 546.7 | 563.6 |
| pulse width offset at w = 32 (ps) | -55.6 | -69.5 | -45.7 |
| filter pole (MHz) | 107.5 | 87.1 | 132.4 |
| model_agreement, worst width (dB) | 0.055 | 0.187 | 0.105 |
| CPU of the model bench (min) | 1.24 | 1.23 | 1.36 |

The decoder bench (tb/gilt_decoder_tb.sv) drives every (p, w) pair through
the decoder and an ideal-timing model and checks the edge codes against its
own mapping and the model's width and centre against 78.125 w and
78.125 (p + (w mod 2)/2) ps, 24,512 checks in all. The reset test holds the
decoder's own reset with unknown and toggling inputs and checks every output
bit after the reset and after the first clocks. The stock flow
(flow/gilt_decoder.tcl) takes the decoder to a routed layout on sky130hd at a
10 ns clock, with the slow corner at ss, -40 C and 1.60 V (slower than ss at
100 C at that supply) and the fast corner at ff, -40 C and 1.95 V, and a 5%
derate.

Two planted faults come with these parts. Swapping the divider's phase wires
3 and 4 (tests/faults/divider_phase_swap.patch) must fail model_nulls, and a
decoder without the complement offset of 4
(tests/faults/decoder_offset_dropped.patch) must fail decoder_bench. In the
CI run the first brought the weaker null to 0.65 to 0.68 dB at the three
corners and the second failed 12224 of the decoder bench's checks.

At ss_cold the model reads the gain above the transistor sweep by 0.06 to
0.16 dB at widths 8 to 15, 0.15 to 0.19 dB at 16 to 23 and 0.02 to 0.04 dB
at 24 to 32. The sweep steps these widths in the first, second and later
windows of each run after its reset, so the difference follows the window
more than the width; its cause in the channel's sweep was not examined.

## 7 Power-up

`make powerup` ramps vdd from 0 V to its final value in 1 us with the clock
and the code words running, releases rst_n 3 us after the ramp and compares
the LO at (p, w) = (21, 20) with a run that starts from an operating point at
full supply and releases rst_n on the same clock count modulo four. A divider
that started a clock late would move the width by 16 codes and the phase by
16 LSB. Table 5 gives the run of the schematics of commit acf0817, with
the span DAC's unit-copy diodes and 1.1 um vbn units (`signoff sim` with
`sim/powerup.toml`, 50 ps step ceiling).

| Corner | Width after power-up (codes) | Width from an operating point (codes) | Phase shift (LSB) | CPU (min) |
|---|---|---|---|---|
| tt | 20.08 | 20.16 | -0.13 | 63 |
| ss_cold | 20.51 | 20.46 | 0.00 | 60 |

Neither corner slipped. The run lies outside CI because it simulates 4 us of
the whole channel.

## 8 Layout of the repository

The table lists where each part lives.

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written levels above the leaves: `gilt_edge_path`, `gilt_channel` |
| `layout/` | Magic scripts of the drawn cells and the script of their pictures |
| `rtl/` | the decoder (synthesisable SystemVerilog) and the real-number channel model |
| `tb/` | Icarus benches of the array, the model's gain sweep, the decoder and its reset |
| `flow/` | the decoder's stock-flow configuration, constraints and bench script |
| `benches/` | sign-off benches (ngspice decks and Tcl commands, the drawn blocks' decks in `benches/core/`), the measurement library and the model's block runs in `benches/lib/` |
| `sim/` | block characterisation scripts, the span-need table, the reset capture margin, the output filter comparison, the crossing and power-up configurations, outside CI |
| `tests/` | tcltest tests of the measurement code and the runner, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the channel and the drawn core, the copy of the locked limits, the pending list |
| `doc/` | design review table, design failure log, span-need table, plots |
