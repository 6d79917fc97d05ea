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

RESULTS_TABLE

## 2 Set-up

Two commands do all the work on a machine with the tools of section 3:

| Command | What it does |
|---|---|
| `make sim` | the main job: netlists the schematics, runs the weight, gain and phase benches at typical and draws `doc/gain_law.png` and `doc/phase_sweep.png` |
| `make check` | the tests: netlists the schematics, runs the Tcl tests of the measurement code, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`make span` writes the span-need table of the bare line (`doc/span_need.rst`),
and `signoff sim sim/crossings.toml BENCH --corner POINT` runs a bench at a
crossing of the specified ranges. Both lie outside CI.

## 3 Tools

The project needs ngspice (45), xschem with the sky130A PDK under `PDK_ROOT`,
Tcl 8.6 with tcltest, GNU make, patch, gnuplot (Debian package gnuplot-nox,
for the plots only) and `signoff`, the sign-off tool of this design flow.
`signoff run` judges every row of the specification at every corner and
prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, which
holds every unmet row and every part of the specification not built yet.

`.ci/run` installs the Debian packages it uses, checks that the kit and the
tools are present, and calls `make check`. CI_TIME

## 4 Layout of the repository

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
