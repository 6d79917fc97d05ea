# gilt-null

gilt-null is a per-antenna weighting downconverter for the receive array of a
Wi-Fi access-point chip, in SKY130. A passive quad of nfet_01v8 switches mixes
a 200 MHz IF down to baseband. Its LO is a pulse train of period 5 ns whose
width w (in codes of 78.125 ps) sets the gain as sin(pi w/64) and whose
position p sets the phase in 64 steps of 5.625 degrees, so timing alone
weights each antenna. The LO is made from an 800 MHz clock by two
current-starved delay lines (one per pulse edge), divide-by-four phase
generators on both clock edges, a NAND combiner and tapered drivers. A
constant-gm reference and a 3-bit span DAC bias the lines.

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

Table 1 gives the figures of the specification's rows. Every figure is from
the schematic netlists, because the drawn delay line and span DAC are signed
off on their own but not yet given to the channel's configuration (section
5), and comes from the CI run of `signoff run signoff/gilt_null.toml` named
under the table, by the bench in the last column. Figures in parentheses are
measured at corners where the row does not apply.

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
| trim code picked | 1 to 6 | 2 | 5 | 4 | schematic | phase |
| model_nulls, model_agreement, decoder and flow rows | | not built | | | | |

The run is `.ci/run` on a clean clone of commit cd495f3 with an empty HOME,
which ended SIGNOFF OPEN for the channel, with only the model, decoder and
flow rows open. The run of commit b4154b0, which differs from it only in
documents and the pending list, gave the same figures and exited 0. After a 1 us loss of supply the reference is back within the
ramp at every corner (cycle_delay_us 0). The 20 mismatch samples picked trim
codes 1 (four samples), 2 (eight), 3 (six) and 4 (two), and the three worst
(0.659, 0.655 and 0.614 LSB) are at code 1, so the mismatch row is within its
limit but not within the design target of 0.55 LSB. The if-pin figures
printed beside the source-referred ones are 0.0189, 0.0233 and 0.0206 A
for the gain law at tt, ss_cold and ff_hot, and 0.025, 0.039 and 0.020 A
for the weights. The vbn diode units of the span DAC are 1.1 um wide, which
keeps the gain law at ff_hot within its target (design failure log, section
4.14). The IIP3 stretch of 14 dBm is missed at ss_cold; a wider switch quad
that reaches it costs 0.50 mW at tt and is not adopted (section 3.6).

![Gain against width code](doc/gain_law.png)
![Phase DNL at width code 20](doc/phase_sweep.png)

The plots are drawn by `sim/plots.tcl` from the tt runs of the gain and
phase benches of the final CI run (`make sim` draws them again from its own
runs).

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

## 3 Set-up

Two commands do all the work on a machine with the tools of section 4:

| Command | What it does |
|---|---|
| `make sim` | the main job: installs gnuplot if it is missing, netlists the schematics, runs the weight, gain and phase benches at typical side by side and draws `doc/gain_law.png` and `doc/phase_sweep.png` |
| `make check` | the tests: netlists the schematics, builds the layouts, runs the Tcl tests of the measurement code, runs `signoff run` on every configuration in `signoff/` (the channel and the drawn core) and prints `signoff/pending` |

Other targets lie outside CI. `make span` writes the span-need table of the
extracted line and DAC (`doc/span_need.rst`). `make powerup` ramps the supply with the
clock running at tt and ss_cold (section 6). `make layout` builds the drawn
cells in `build/layout/`, and `make layout-png` draws `doc/gilt_delay_line.png`
and `doc/gilt_span_dac.png` from them with `layout/plot_layout.py`. `signoff
sim sim/crossings.toml BENCH --corner POINT` runs a bench at a crossing of the
specified ranges.

## 4 Tools

The project needs ngspice (45), xschem and Magic with the sky130A PDK under
`PDK_ROOT`, KLayout's Python module (`PYTHON_EXE`, for the layout pictures),
Tcl 8.6 with tcltest, GNU make, patch, gnuplot (Debian package gnuplot-nox,
for the plots only) and `signoff`, the sign-off tool of this design flow.
`signoff run` judges every row of the specification at every corner and
prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, which
holds every unmet row, every part of the specification not built yet and the
open findings of the design review.

`.ci/run` installs the Debian packages it uses, checks that the kit and the
tools are present, and calls `make check`.

Table 2 gives the simulator CPU time of each bench in the CI run of commit
cd495f3 (the cpu_seconds figure of each run, summed). The run took 86 minutes
on 8 cores shared with two other simulation jobs, with 522 CPU-minutes of
user time in all.

| Bench | Runs | CPU (min) | CPU a run (min) |
|---|---|---|---|
| phase | 23 | 329.9 | 14.3 |
| phase_untrimmed | 3 | 43.4 | 14.5 |
| gain | 3 | 80.5 | 26.8 |
| weight | 3 | 29.8 | 9.9 |
| iip3 | 3 | 35.7 | 11.9 |
| startup, stability, planted faults, drawn core (DRC, LVS, rows) | 14 | about 2 | |
| total, user time of the whole run | 49 | 522 | |

The total is over the budget of 200 CPU-minutes, and on a machine with 2
cores the run would take over four hours against CI's limit of 120 minutes.
It is listed in `signoff/pending` (cpu_budget) with the speed-ups that were
tried, which the design failure log records in section 6.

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
run of commit cd495f3.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| trim_reach_slow: span at trim code 1 (ps) | at least 546.875 | 846.0 | 961.2 | 2262.0, one period long | extracted |
| trim_reach_fast: span at trim code 6 (ps) | at most 546.875 | 600.2, unmet | 717.2, unmet | 634.9, unmet | extracted |
| dac_dnl: footer-current step error (LSB) | at most 0.5 | 0.031 | 0.047 | 0.017 | extracted |

That run ended SIGNOFF FAIL for the core only because trim_reach_slow, met
at every corner since the vbn units became 1.1 um wide, was still listed in
`signoff/pending`; the row has left the list, and trim_reach_fast stays in it.
At ff_hot and code 1 the figure of 2262 ps is one clock period long. The
line's pulse narrows from 575 ps at tap 0 to 169 ps at tap 7 on the first
clock (a probe of the tap nodes in a copy of the bench's deck), so the first
pulse does not reach the output, and the bench, which places each tap in the
period of its first output edge, counts one period too many. The tap nodes
give about 1.0 ns, which still meets the row. The extracted line is 35 to
39% slower than its schematic, so the DAC cannot reach the span target with
its present base units. Its
logic wiring adds 168 ps (tt) and 252 ps (ss_cold) to the tap-0 insertion
delay, which closes the reset capture window at ss_cold. The channel benches
of `signoff/gilt_null.toml` therefore still simulate the schematics of both
cells, until the DAC is re-centred and the release repaired. Stage sizings
and topologies that were drawn for the re-centring are in the design failure
log, section 5.9, the other figures and reasons in section 5, and the
span-need table of the extracted line is `doc/span_need.rst`.

![Delay line](doc/gilt_delay_line.png)
![Span DAC](doc/gilt_span_dac.png)

The pictures are drawn from the built layouts by `make layout-png`.

## 6 Power-up

`make powerup` ramps vdd from 0 V to its final value in 1 us with the clock
and the code words running, releases rst_n 3 us after the ramp and compares
the LO at (p, w) = (21, 20) with a run that starts from an operating point at
full supply and releases rst_n on the same clock count modulo four. A divider
that started a clock late would move the width by 16 codes and the phase by
16 LSB. Table 4 gives the run of the schematics of commit acf0817, with
the span DAC's unit-copy diodes and 1.1 um vbn units (`signoff sim` with
`sim/powerup.toml`, 50 ps step ceiling).

| Corner | Width after power-up (codes) | Width from an operating point (codes) | Phase shift (LSB) | CPU (min) |
|---|---|---|---|---|
| tt | 20.08 | 20.16 | -0.13 | 63 |
| ss_cold | 20.51 | 20.46 | 0.00 | 60 |

Neither corner slipped. The run lies outside CI because it simulates 4 us of
the whole channel.

## 7 Layout of the repository

The table lists where each part lives.

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written levels above the leaves: `gilt_edge_path`, `gilt_channel` |
| `layout/` | Magic scripts of the drawn cells and the script of their pictures |
| `benches/` | sign-off benches (ngspice decks and Tcl commands, the drawn blocks' decks in `benches/core/`) and the measurement library `benches/lib/` |
| `sim/` | block characterisation scripts, the span-need table, the reset capture margin, the output filter comparison, the crossing and power-up configurations, outside CI |
| `tests/` | tcltest tests of the measurement code and the runner, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the channel and the drawn core, the copy of the locked limits, the pending list |
| `doc/` | design review table, design failure log, span-need table, plots |
