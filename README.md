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

RESULTS_TABLE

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
