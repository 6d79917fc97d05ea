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
the schematic netlists (no layout is drawn yet), from the last whole run of
`signoff run signoff/gilt_null.toml` in CI on this design, with the bench
named in the last column. Figures in parentheses are measured at corners where
the row does not apply.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| conversion_gain (dB) | at least -7, tt | -4.00 | (-4.13) | (-3.91) | weight |
| weighting (A) | at most 0.1 | 0.021 | 0.037 | 0.020 | weight |
| power (mW) | at most 2.6, tt | 1.73 | (1.34) | (2.37) | weight |
| phase_dnl (LSB) | at most 0.5 | 0.121 | 0.365 | 0.150 | phase |
| phase_dnl_mismatch (LSB) | at most 0.75, 20 samples | worst 0.644 (sample 7) | | | phase |
| phase_dnl_untrimmed (LSB) | reported, trim code 3 | 0.255 | 0.553 | 0.150 | phase_untrimmed |
| gain_sine (A) | at most 0.02 | 0.0187 | 0.0207 (missed) | 0.0165 | gain |
| iip3 (dBm) | at least 8 (stretch 14) | 18.6 | 11.7 | 20.6 | iip3 |
| reference_startup (us) | at most 2 | 0 | 0 | 0 | startup (`signoff sim`, see below) |
| trim code picked | 1 to 6 | 2 | 5 | 3 | phase |
| model_nulls, model_agreement | | not built | | | |

In that CI run the startup deck stopped at every corner with "gilt_reference
has no schematic", because the configuration named the leaves by a netlist
key; the key was changed to schematic, and the startup figures above come
from `signoff sim signoff/gilt_null.toml startup --corner CORNER` runs on the
same cells. The 20 mismatch samples picked trim codes 0 to 4.

The gain row is read against the voltage at the if pins, like the conversion
gain. Against the source it is 0.0076 A at tt (figure sine_error_source). The
span-need table (doc/span_need.rst) gives the picked code
at the corners and at crossings of the ranges, and doc/crossings.rst the
start-up, reset-capture and IIP3 runs at those crossings.

![Gain against width code](doc/gain_law.png)
![Phase DNL at width code 20](doc/phase_sweep.png)

The plots are from the tt runs of the gain and phase benches above.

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
| `make sim` | the main job: netlists the schematics, runs the weight, gain and phase benches at typical and draws `doc/gain_law.png` and `doc/phase_sweep.png` |
| `make check` | the tests: netlists the schematics, runs the Tcl tests of the measurement code, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`make span` writes the span-need table of the bare line (`doc/span_need.rst`),
and `signoff sim sim/crossings.toml BENCH --corner POINT` runs a bench at a
crossing of the specified ranges. Both lie outside CI.

## 4 Tools

The project needs ngspice (45), xschem with the sky130A PDK under `PDK_ROOT`,
Tcl 8.6 with tcltest, GNU make, patch, gnuplot (Debian package gnuplot-nox,
for the plots only) and `signoff`, the sign-off tool of this design flow.
`signoff run` judges every row of the specification at every corner and
prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, which
holds every unmet row and every part of the specification not built yet.

`.ci/run` installs the Debian packages it uses, checks that the kit and the
tools are present, and calls `make check`. The last whole CI run took 72
minutes on 8 cores, most of it the 23 runs of the phase bench (about 14
minutes each) and the three gain runs (about 26 minutes each).

## 5 Layout of the repository

The table lists where each part lives.

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written levels above the leaves: `gilt_edge_path`, `gilt_channel` |
| `benches/` | sign-off benches (ngspice deck and Tcl commands) and the measurement library `benches/lib/` |
| `sim/` | block characterisation scripts, the span-need table and the crossing configuration, outside CI |
| `tests/` | tcltest tests of the measurement code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | design review table, design failure log, span-need table, plots |
