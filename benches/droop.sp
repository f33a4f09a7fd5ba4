Sample and hold alone: droop of the held output over one line, column load
.param ib=0.24u rvc=20k vtrack=0.39 vreset=1.05 tfall=6u edge=1n skew=1n

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
* bias_gen sinks 0.20, 0.24 and 0.29 uA from ib_sh at slow_cold, typical
* and fast_hot.
iib ib_sh vss {ib}

* CTIA OUTPUT
* The CTIA's closed-loop output impedance peaks near 18 kohm at 1 to 2 MHz
* while it integrates (.ac on the extracted ctia at typical), so vc is
* driven through 20 kohm with the channel's wire on vc. vc tracks at the
* bottom of the lowest output window (vcm of 0.89 V at fast_hot less
* 0.5 V), where the PMOS switch's gate-induced drain leakage into hold is
* largest, and moves to the reset level (vcm at typical) at the start of
* cycle 71, 2 us after the fall of sample.
vdrive drive vss pwl(0 {vtrack} {tfall+2u} {vtrack} {tfall+2.1u} {vreset})
rdrive drive vc {rvc}
cwire_vc vc vss 100f

* SAMPLE AND HOLD
xdut vdd vss ib_sh vc out sample sample_b sample_hold

* COLUMN OUTPUT LOAD
cload out vss 2p
cwire_out out vss 80f

* SAMPLE PHASES
* The level shifter's edges are 0.1 to 0.3 ns and sample_b rises 0.7 to
* 1.1 ns ahead of the fall of sample, so both phases get 1 ns edges here with
* sample_b 1 ns ahead.
vsample sample vss pwl(0 {vdd} {tfall} {vdd} {tfall+edge} 0)
vsample_b sample_b vss pwl(0 0 {tfall-skew} 0 {tfall-skew+edge} {vdd})

.control
set num_threads=1
* optran with zero time switches off the pseudo-transient fallback, so a
* failed operating point stops the run.
optran 1 1 1 0 0 0
* A failed operating point leaves no vectors and every let below keeps its
* old value, so each starts at a value that the check refuses.
let supply = 0
let bias = 0
let diode = 0
let ratio = 0
let shift = 0
let headroom = 0
op

* START CHECK
* Supplies, the bias at the channel's value with the mirror's diode on, the
* follower's share of the supply current, and the output of a tracking
* follower inside its range.
let supply = v(vdd) - v(vss)
let bias = @iib[current]
let diode = v(vdd) - v(ib_sh)
let ratio = -i(vdd) / bias
let shift = v(out) - v(vc)
let headroom = v(vdd) - v(out)
if supply < 2.65 | supply > 3.65
  echo "start refused: supply $&supply V"
  quit 1
end
if bias < 0.15u | bias > 0.35u | diode < 0.4 | diode > 1.5
  echo "start refused: bias $&bias A, mirror diode $&diode V"
  quit 1
end
if ratio < 6 | ratio > 8 | shift < 0.3 | shift > 1.0 | headroom < 0.2
  echo "start refused: supply current $&ratio times the bias, out $&v(out) V with vc $&v(vc) V"
  quit 1
end

tran 1n 267u 0 50n

* RESULTS
* The hold step is taken from before sample_b moves to 1 us after the fall
* of sample, the droop from there to 260 us after the fall. meas keeps only
* seven digits, so out is read as its change in mV from the value before the
* fall.
let half = v(vdd)[0] / 2
let fall = -1
let before = -1
meas tran fall when v(sample)=half fall=1
let t_before = fall - 10n
let t_settled = fall + 1u
let t_end = fall + 260u
meas tran before find v(out) at=t_before
if fall < 0 | before < 0
  echo "output not measured"
  quit 1
end
let change = 1000 * (v(out) - before)
let settled = 1e9
let line_end = 1e9
meas tran settled find change at=t_settled
meas tran line_end find change at=t_end
if abs(settled) > 1e6 | abs(line_end) > 1e6
  echo "output not measured"
  quit 1
end
let hold_step_mv = settled
let droop_signed_mv = line_end - settled
let droop_mv = abs(droop_signed_mv)
print hold_step_mv droop_signed_mv droop_mv
.endc
.end
