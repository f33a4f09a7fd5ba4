# dawnreadout

dawnreadout is the column readout channel of an uncooled microbolometer
array, a hard macro on IHP SG13G2 for a wearable breast-thermography patch.
An active bolometer and a blind bolometer are pulsed together for one line,
and their currents meet with opposite signs at the inverting input of a
capacitive transimpedance amplifier (CTIA). Only their difference is
integrated, so ambient drift and the self-heating of the bias pulse cancel.
A 5-bit trim of the blind branch removes the residual, a 3-bit trim of the
integration capacitor removes the MIM spread from the gain, and a
sample-and-hold with a PMOS source follower drives the column output.

The analog runs on sg13_hv MOS from vdd = 2.7 to 3.6 V over 0 to 50 C. The
sequencer and the low side of the level shifters run on vlogic = 1.2 V.

```
 vdd ── blind bank ── blind ──[MB pmos CG]──[enable]──┐        Cint: base + 3-bit trim
                       gate VGB: replica + 5-bit trim  │      ┌─────||─────┐
 test ──[test sw]───────────────────────────────────── x ─────┤─[reset sw]─┤
                       gate VGA: replica               │ vcm ─(+) CTIA ────┴─ vc ─[sample]─ Ch ─[PMOS SF]─ out
 col ── A ─────────────────────────────[MA nmos CG]────┘
  │ 2 pF bus
 [row sw]── active bolometer ── vss      bias_gen: beta multiplier, start-up, bias sinks, vcm
                                         level_shifter x12: row_en ctia_rst sample test_en trim[4:0] gain[2:0]
```

## Results

The figures below come from one run of `.ci/run` at commit aa11646
(`signoff run` whole on `signoff/dawnreadout.toml`), on the schematic
(xschem netlists with the kit's junction areas and estimated wire loads),
with no layout extracted. Its verdict was SIGNOFF OPEN: everything
that failed stands in `signoff/pending`.

| Row | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| gain, after the 25 C gain trim (V/pC) | 0.45 to 0.55 | 0.4925 (code 4) | 0.5080 (code 0) | 0.5023 (code 7) | met |
| inl at 2.7 V, 0 C (% FS) | at most 0.5 | 0.0091 | 0.0083 | 0.0053 | met |
| output_span at 2.7 V, 0 C (V) | at least 1.0 | 1.1001 | 1.1000 | 1.1000 | met |
| netd, estimated from .noise (mK) | at most 100 | 43.0 | 95.1 | no figure | open |
| phase_margin (deg) | at least 60 | 74.8 | 75.5 | 74.2 | met |
| power at 3.3 V (uW) | at most 60 | 32.6 | | | met |
| scene_span, 30 to 40 C (mV) | at least 130 | 165.4 | | | met |
| scene_headroom (mV) | at least 0 | 284.3 | | | met |
| pedestal after trim, six samples (mV) | +-250 | no figure | | | open |
| trim_corners, contrast, startup, model, logic rows | | no bench | | | open |

- The scene bench gives +50.3, +132.5 and +215.7 mV from mid-scale for the
  30, 35 and 40 C scenes at typical.
- At fast_hot a 35 C scene lies 685 mV below mid-scale, outside the output
  window, so the netd bench gives no NETD there (35.9 mK at the shuttered
  point). A low-gain mode for 50 C ambient is not built.
- The pedestal bench trims every sample at 25 C (codes 5 to 7 and 24 to 26
  for the bolometers mismatched by +3 % and -3 %), but its lines at 0 and
  50 C lose their operating point in every sample of this run. The design
  notes keep the figures that were measured.
- The planted fault (the CTIA's Miller capacitor left out) drops the phase
  margin to 0.4 to 16.5 degrees and is caught.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 2.7 to 3.6 V analog supply and ground |
| vlogic | supply | 1.2 V logic supply |
| col | analog | column bus to the active bolometers |
| blind | analog | selected blind bolometer; the bank's other end is vdd |
| test | analog in | production test-charge input, joined to the summing node while test_en is high |
| out | analog out | held output, 1 V window centred on mid-scale |
| row_en | in, 1.2 V | bias pulse for both bolometers |
| ctia_rst | in, 1.2 V | integrator reset |
| sample | in, 1.2 V | S/H tracks while high |
| test_en | in, 1.2 V | joins the test input to the summing node |
| trim[4:0] | in, 1.2 V | blind-branch trim code, 16 is the centre, a higher code drives more blind current |
| gain[2:0] | in, 1.2 V | integration capacitor code, Cint = 2.0 pF (0.895 + 0.03 code) |

The sequencer (`rtl/sequencer.sv`) makes row_en, ctia_rst, sample and
blind_sel from a 500 kHz clock. A line is 130 cycles. The CTIA is reset in
cycles 0 to 4 and integrates from the start of cycle 5 to the fall of sample
at the start of cycle 70 (130 us). Reset closes and row_en falls one cycle
later, at cycle 71, so the held value is taken before anything else moves.
On a ref_read line the S/H samples in cycles 2 and 3, during reset, which
gives mid-scale. frame_start restarts blind_sel, so a pixel row meets the
same blind element in every frame.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the five leaf cells as xschem schematics |
| `spice/channel.spice` | the channel subcircuit above them |
| `rtl/sequencer.sv` | the integrate-reset-sample sequencer |
| `benches/` | ngspice benches, one per row, and the bench models in `benches/lib/` |
| `dawnreadout/` | the production trim routine, the NETD and INL evaluation, and a libngspice session |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and the planted faults |
| `doc/` | design review and design notes |

## Use

The project needs the tools of this machine kind on PATH (ngspice 45 with
libngspice and the XSPICE code models, xschem, Icarus Verilog, make), the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Run the channel on the 30, 35 and 40 C scenes at the typical corner and print
the outputs from mid-scale:

    make scenes

Build everything from source, run the unit tests and `signoff run` whole,
then print the pending list (this is what CI runs):

    make test
