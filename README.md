# dawnreadout

dawnreadout is the column readout channel of an uncooled microbolometer
array, a hard macro on IHP SG13G2 for a wearable breast-thermography patch.
An active bolometer and a blind bolometer are pulsed together for one line,
and their currents meet with opposite signs at the inverting input of a
capacitive transimpedance amplifier (CTIA). Only their difference is
integrated, so ambient drift and the self-heating of the bias pulse cancel.
A 5-bit ratio trim of the blind current removes the residual, a 3-bit trim
of the integration capacitor removes the MIM spread from the gain, a range
input switches a low-gain mode for warm ambients, and a sample-and-hold with
a PMOS source follower drives the column output.

The analog runs on sg13_hv MOS from vdd = 2.7 to 3.6 V over 0 to 50 C. The
sequencer and the low side of the level shifters run on vlogic = 1.2 V.

```
 vdd ─ blind bank ─ blind ─[MB, PMOS CG, 5-bit ratio trim]─┐
                                                           ├─ x ─┬─ CTIA ─ vc ─ S/H ─ PMOS follower ─ out
 vss ─ active pixel ─ col ─[MA, NMOS CG, fixed slice]──────┘     │
 test ─[test_en]─ x                                              └─ Cint (gain[2:0]) ∥ Crange (range), reset
 slices not steered to x ─> dump, held at vcm

 injection_core     MA, MB, replicas MAR and MBR, slices, enables, precharges
 injection_bias     replica current pair, RA = RB, gate filters, dump follower
 ctia               two-stage Miller amplifier, Cint, Crange, reset and test switches
 bias_gen           beta multiplier with start-up, bias sinks, vcm with fast settle
 sample_hold        sample switch with half-size dummies, 2 pF hold capacitor, PMOS follower
 level_shifter x13  row_en ctia_rst sample test_en trim[4:0] gain[2:0] range
```

The trim is a ratio of the blind current, so it tracks temperature. MB is
320 equal fingers, a main device of 289 and binary slices of 1 to 16 units
of 0.3125 % each; a slice that is not selected goes to the dump node, which
a follower holds at vcm. MA has a fixed 15-unit slice to the same node, so
code 16 balances equal bolometers and the codes span -5 % to +4.7 %. The
code may change only while row_en is low, when MB is switched off; the gate
of MB never moves with it. While row_en is low the column and the blind node
are precharged from their replicas, and the blind element conducts only
with row_en, like the pixel's row switch.

## Results

The figures below come from one run of `.ci/run` on a fresh clone with an
empty HOME at commit f5ff4bb (`signoff run` whole on every configuration,
25 min 30 s on 8 cores). Its verdict was SIGNOFF OPEN: the only row that failed,
current_noise_ratio, stands in `signoff/pending` and is held out of reach
after three recorded attempts. Each of the six drawn cells passed DRC, LVS
and its own row (SIGNOFF PASS in `signoff/CELL.toml`, table under Layout).
The datasheet, `doc/datasheet.rst`, gives the same run's figures as a table
of limit, typical and worst.

Every channel bench simulates the extracted netlists of all six cells
(Magic's extraction with its capacitors, fingers merged), and the kit's
logic cells that drive the channel in the benches (sg13g2_buf_1,
sg13g2_and2_1 and sg13g2_or2_1) from the kit's own layout, so every row
below is judged extracted and signoff marks it "met", gain and NETD at
every corner included. The wiring between the cells is still estimated
(Layout). Every bench hangs the array's loads on col and blind
(`benches/lib/array_loads.spice`: 2.79 pF on the column and 0.94 pF on the
blind port at typical, switches as the kit's devices and the wire from the
kit's extraction rules). Corners are typical (tt, 3.3 V, 25 C), slow_cold
(ss, 2.7 V, 0 C) and fast_hot (ff, 3.6 V, 50 C). A corner whose ambient is
above 35 C runs in the low-gain mode (range high), so fast_hot reads in low
gain wherever the mode matters.

| Row | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| gain, after the 25 C gain trim (V/pC) | 0.45 to 0.55 | 0.49843 | 0.50334 | 0.50637 | met, extracted |
| gain_low, range high (V/pC) | 0.1125 to 0.1375 | 0.12584 | 0.12618 | 0.12791 | met, extracted |
| inl at 2.7 V, 0 C (% FS) | at most 0.5 | 0.0066 | 0.0080 | 0.0087 | met, extracted |
| output_span at 2.7 V, 0 C (V) | at least 1.0 | 1.0999 | 1.0999 | 1.0999 | met, extracted |
| netd, estimated from .noise (mK) | at most 100 | 29.17 | 52.37 | 29.47 (low gain) | met, extracted |
| phase_margin, worse of the two modes (deg) | at least 60 | 81.39 | 82.34 | 80.04 | met, extracted |
| trim_corners (mV) | +-250 | +9.49 | +5.94 | -17.85 (low gain) | met, extracted |
| pedestal after trim, six mismatch samples (mV) | +-250 | -19.54 to +17.32 | | | met, extracted |
| pairs, consecutive lines (mV) | +-250 | +9.48 | +5.05 | -24.54 (low gain) | met, extracted |
| contrast_step (mV) | at least 3 | 25.93 | 5.52 | 23.13 (low gain) | met, extracted |
| contrast_headroom (mV) | at least 0 | 426.3 | 488.7 | 413.5 | met, extracted |
| startup, bias within 1 % (us) | at most 100 | 64.0 | 82.8 | 51.3 | met, extracted |
| power at 3.3 V (uW) | at most 60 | 35.91 | | | met, extracted |
| scene_span, 30 to 40 C (mV) | at least 130 | 150.6 | | | met, extracted |
| scene_headroom (mV) | at least 0 | 327.4 | | | met, extracted |
| model_agreement, model against the whole channel (% FS) | at most 2 | 0.093 | 0.084 | 0.368 (low gain) | met, model against extracted |
| trim_population, 1000 pairs trimmed by the model (mV) | at most 250 | 30.89 | 32.81 | 29.79 | met, model |
| trim_error, the model's search against the best code (codes) | at most 1 | 0.123 | 0.000 | 0.123 | met, model |
| trim_monotonic, smallest step between codes (units) | at least 0.5 | 1.0002 | 1.0000 | 1.0032 | met, extracted block runs |
| sequencer_bench, failures | 0 | 0 | | | met, RTL |
| sequencer_reset, unknown outputs after reset | 0 | 0 | | | met, RTL |
| setup_slack, routed sequencer, slow and fast corners (ns) | at least 0 | 1597.84 | | | met, routed layout |
| hold_slack (ns) | at least 0 | 0.10 | | | met, routed layout |
| route_violations | 0 | 0 | | | met, routed layout |
| current_noise_ratio, worst from 100 Hz to 8 kHz | at most 1.5 | 2.086 | 1.653 | 2.739 | out of reach, three recorded attempts |

- Every tester line (gain, inl, trim, pedestal, pairs) starts from the
  checked operating point of the read phase, row_en low, and goes through
  the rise of row_en as in use, so the kick that the rise puts on MB's gate
  is in every figure. The pedestal bench prints it at each condition: 47.2
  to 48.7 fC into x at 3.3 V and 25 C, 5.4 to 5.6 fC at 2.7 V and 0 C,
  73.9 to 77.7 fC at 2.7 V and 50 C, 11.2 to 11.3 fC at 3.6 V and 0 C and
  189.5 to 195.1 fC at 3.6 V and 50 C over the six samples. The 25 C trim
  absorbs its 25 C part.
- The pedestal samples trimmed to codes 3 to 7 (+3 %) and 21 to 25 (-3 %)
  from a pedestal before trim of -329 to +235 mV; the worst after trim is
  sample 6 at -19.54 mV. No line falls back on a pseudo-transient, and no
  line of any bench needed the rerun at trtol 1 (lines_rerun is 0
  everywhere).
- The pairs bench reads two pairs on consecutive lines of one transient and
  compares pair B with its own tester line: -7.53, -0.89 and -6.41 mV at
  typical, slow_cold and fast_hot (line_start_error_mv), where it was
  -35.8 mV at fast_hot while tester lines started with row_en high.
- The sequencer holds the read phase while rst_n is low (row_en low), so a
  held reset biases no bolometer; its testbench holds two resets of 400
  cycles.
- The current noise at x misses its goal of 1.5 times the two bolometers'
  Johnson noise at 100 Hz. The flicker of MA's fixed slice and the
  partition noise of the ratio trim set the floor; the three attempts on
  injection_bias are recorded in `doc/attempts/` and the design notes.
- The model (`dawnreadout/model.py`) takes every parameter from block runs
  at its corner, on the six extracted cells, and is compared
  with four lines of the whole channel with the sequencer in the loop: a
  ref_read line (mid-scale), no scene at code 16 (both sides' fractions and
  sources, and the line-start charge moved to another current and code),
  +10 K at code 10 (scene power and the lower slices) and +20 K at code 20
  (the larger signal through the CTIA and follower). Its line-start charge
  is taken at code 24 and R0 +20 %, a condition that no compared line uses
  (44.5, 3.3 and 173.0 fC at typical, slow_cold and fast_hot), and scales
  with the blind current, as a kick through MB's transconductance does.
  Held at a constant it read 3.3 to 4.7 mV high at typical (CI run at
  8f39a94); scaled, the compared lines agree within 0.9 mV at typical and
  slow_cold, and the model reads up to 3.7 mV low at fast_hot, where the
  charge grows more slowly than the current. The model's NETD (29.20, 52.46
  and 29.48 mK) is
  derived from the netd deck's noise terms with the model's gain and
  responsivity, so it is no check of the model.
- The population trims 1000 pairs (+-3 % mismatch, R0 at -20 %, device
  spreads from six mismatch runs) one search step a frame: the pedestal
  before trim has a sigma of 127 to 141 mV, and after trim 9.6 to 10.1 mV
  over 2.7 and 3.6 V, 0 and 50 C. Over the six mismatch seeds the smallest
  trim step is 0.42, 0.37 and 0.47 units at typical, slow_cold and
  fast_hot, all from code 15 to 16 in seed 3 (slices bench), and the
  search's final comparison keeps a backward step within one code
  (trim_error, 0.12 code at most).
- The four planted faults are caught: the CTIA's Miller capacitor left out
  of the schematic and the layout script (phase_margin fails at -23.6 to
  -18.0 degrees), a swapped
  cross-connection in the common-centroid pair of the layout script (LVS
  fails), MB's 16-unit slice drawn at half weight in both (trim_monotonic
  fails at -7.18 to -7.20 units; the trimmed population stays at 31 to
  54 mV, so trim_population cannot see it, design notes), and the
  sequencer's integration counter ending one cycle early (the sequencer
  bench fails with 386 mismatches).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 2.7 to 3.6 V analog supply and ground |
| vlogic | supply | 1.2 V logic supply |
| col | analog | column bus to the active bolometers |
| blind | analog | selected blind bolometer; the bank's other end is vdd |
| test | analog in | production test-charge input, joined to the summing node while test_en is high |
| out | analog out | held output, 1 V window centred on mid-scale |
| row_en | in, 1.2 V | bias pulse for both bolometers; the blind bank's select follows it |
| ctia_rst | in, 1.2 V | integrator reset |
| sample | in, 1.2 V | S/H tracks while high |
| test_en | in, 1.2 V | joins the test input to the summing node |
| trim[4:0] | in, 1.2 V | blind-current ratio trim, 0.3125 % a code, 16 balances equal bolometers, a higher code drives more blind current; change it only while row_en is low |
| gain[2:0] | in, 1.2 V | integration capacitor code, Cint = 2.0 pF (0.895 + 0.03 code) |
| range | in, 1.2 V | low-gain mode: Crange, three copies of the Cint array on the same code, is added, for 0.125 V/pC; used above 35 C ambient |

The sequencer (`rtl/sequencer.sv`) makes row_en, ctia_rst, sample,
blind_sel and code_next from a 500 kHz clock. A line is 130 cycles. The
CTIA is reset in cycles 0 to 4 and integrates from the start of cycle 5 to
the fall of sample at the start of cycle 70 (130 us). Reset closes and row_en falls one cycle
later, at cycle 71, so the held value is taken before anything else moves.
On a ref_read line the S/H samples in cycles 2 and 3, during reset, which
gives mid-scale. frame_start restarts blind_sel, so a pixel row meets the
same blind element in every frame. The next pair's trim code is presented
during the read phase of the line before, while row_en is low. code_next is
high from the start of cycle 72 to the end of cycle 128 of every line,
ordinary or ref_read, and low in reset. The array may change trim[4:0] only
while code_next is high, and the code that stands when code_next falls is
the one used on the next line.

While rst_n is low the sequencer holds the read phase of cycle 129: row_en
and sample low, ctia_rst and line_done high, code_next low. No bolometer is
biased however long the reset lasts. The first clock edge after the release
starts cycle 0 of a whole line, takes ref_read and frame_start, and that
line meets blind element 0.

## Layout

Every leaf cell is drawn by a short KLayout script of its own
(`layout/CELL.py`, `make layout`), which places the kit's PCells one at a
time and draws every wire by coordinates; `layout/core.py` holds the rows,
ties, arrays and plot that they share. MA and MB with their replicas and
slices are equal unit fingers interleaved about a common centroid, the
CTIA's input pair is cross-coupled over two rows and its mirror load
interdigitated, bias_gen's sink mirror (MNA, MNB at 1:8, the start-up copy
and the output sinks) and its PMOS mirror each share one centroid, the
replica current pair sits in wells of its own about one centroid and RA and
RB are interleaved leg by leg, and the level shifter is a 10 um tile with its
rails from edge to edge. Each cell passes DRC and LVS in its own
configuration (`signoff/CELL.toml`), where its own row is measured on the
extracted cell with the load of its next stage. `make extract` takes the
Magic extraction of each cell and merges its parallel fingers into one
device per set, keeping every capacitor and resistor of the extraction
(`dawnreadout/extraction.py`); the channel's benches simulate these
netlists. The GDS is never committed.

Capacitors that only filter or decouple a bias (vcm's filter, the gate
filters, the replica pair's gate line, the timer, the dump node and the
CTIA's pbias) are hv MOS capacitors. The channel holds 9,857.5 um2 of MIM in
18 devices (Cint, Crange, Cc and Ch; the sum of w x l of every cap_cmim in
the netlists), none larger than 51.59 um square, so 17 channels fit the
174,800 um2 that the kit's deck recommends for a layout (MIM.gR).

The own rows below come from each cell's configuration in the CI run at
commit f5ff4bb.

| Cell | Size (um) | Area (um2) | Own row, extracted: typical / slow_cold / fast_hot |
|---|---|---|---|
| injection_core | 139.0 x 199.6 | 27,745 | source tracking 0.0080 / 0.0055 / 0.0097 % (at most 0.14) |
| ctia | 139.0 x 220.7 | 30,679 | phase margin 82.29 / 85.57 / 79.04 deg (at least 60) |
| bias_gen | 139.0 x 653.2 | 90,791 | start-up within 1 % 64.1 / 82.5 / 51.3 us (at most 100) |
| injection_bias | 139.0 x 513.6 | 71,386 | dump offset 10.81 / 11.78 / 9.76 mV (at most 20) |
| sample_hold | 95.8 x 37.7 | 3,608 | droop over one line 0.055 / 0.046 / 0.352 mV (at most 1) |
| level_shifter | 10.0 x 20.1 | 201, thirteen in a channel | delay 2.62 / 3.87 / 2.12 ns (at most 100) |

The cells add up to 226,800 um2. They are not yet assembled into one macro,
so the wire loads between them (x, vc, vcm, out and test in
`spice/channel.spice`) are still estimates.

![injection_core](doc/layout_injection_core.png) ![ctia](doc/layout_ctia.png) ![sample_hold](doc/layout_sample_hold.png)

![bias_gen](doc/layout_bias_gen.png) ![injection_bias](doc/layout_injection_bias.png) ![level_shifter](doc/layout_level_shifter.png)

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the six leaf cells as xschem schematics, and the style fix that lets ImageMagick render their SVG plots |
| `spice/channel.spice` | the channel subcircuit above them |
| `rtl/sequencer.sv` | the integrate-reset-sample sequencer; `rtl/sequencer_tb.sv` its self-checking testbench |
| `flow/` | the sequencer through the kit's OpenROAD flow (configuration, SDC, post-CTS repair, tracks) |
| `layout/` | one KLayout script a drawn cell, and `core.py` with the rows, ties, arrays and plot that they share |
| `benches/` | ngspice benches and the bench models in `benches/lib/`; `crossings.toml` for the crossing corners |
| `dawnreadout/` | the tester session and its start check, the production trim, the pedestal, pairs, gain, INL and NETD benches, the model with its block runs, bench and population, the sequencer and flow benches, the datasheet's plots, and the merge of the extracted fingers |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, `tests/faults/` the planted faults |
| `doc/` | datasheet, design review, design notes, attempt records, and the plots of the datasheet, the layout and the schematics |

## Use

The project needs the tools of this machine kind on PATH (ngspice 45 with
libngspice and the XSPICE code models, xschem, Icarus Verilog, Magic,
KLayout with its Python module under `$PYTHON_EXE`, make), the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

| Command | Does |
|---|---|
| `make build` | netlists, the sequencer, the layout and the merged extraction |
| `make scenes` | the channel on the 30, 35 and 40 C scenes at typical |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make loads` | the capacitance of the column bus and the blind bank that every bench hangs on col and blind, at each corner |
| `make layout-plots` | the PNGs of the drawn cells |
| `make schematic-plots` | the PNGs of the six schematics |
| `make model CORNER=slow_cold` | the model bench at one corner: block runs, the whole channel against the model, and the trim of 1000 pairs |
| `make datasheet-plots` | the model bench at typical and the netd bench from 0 to 50 C, then the datasheet's curves |
| `make sequencer-bench`, `make flow` | the sequencer's testbench and reset test, and its OpenROAD flow |
| `signoff sim signoff/dawnreadout.toml BENCH --corner slow_cold` | one bench at one corner, for design work |
| `make test` | build, unit tests, `signoff run` on every configuration, then the pending list |

`make test` is what CI runs (`.ci/run`).
