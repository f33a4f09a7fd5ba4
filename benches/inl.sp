inl: seven test charges over more than 1 V at the output
.include $ROOT/benches/lib/bolometer.spice
.include $ROOT/benches/lib/sequencer_drive.spice
.include $ROOT/spice/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/lib/tester.spice
.options method=gear reltol=1e-4

* Bolometers are off (row_on=0) so only the test charge reaches x. A first
* pair of charges measures the gain, and the seven charges are then spread
* so that the outer two land 0.55 V either side of mid-scale. Each point is
* printed as 'inl_point index charge_pc output_v' for the fit.

.control
set num_threads=1
alterparam row_on=0
alterparam test_on=1
alterparam gain_code=3
alterparam test_cap=1e-12

* Measures move between plots as shell variables, because each run makes a new plot.
alterparam test_step=-0.5
reset
tran 0.1u 150u 0 0.5u
meas tran mid find v(out) at=9.9u
meas tran level find v(out) at=150u
let output = level - mid
set out_high = "$&output"
alterparam test_step=0.5
reset
tran 0.1u 150u 0 0.5u
meas tran mid find v(out) at=9.9u
meas tran level find v(out) at=150u
let output = level - mid
set out_low = "$&output"

* charges in pC; with a 1 pF test capacitor the step in volts is minus the charge
let gain = $out_high - $out_low
let charge_top = 0.55 / gain
set charge_top = "$&charge_top"

foreach index 0 1 2 3 4 5 6
  let charge = ($index - 3) / 3 * $charge_top
  set charge_value = "$&charge"
  alterparam test_step = -$charge_value
  reset
  tran 0.1u 150u 0 0.5u
  meas tran mid find v(out) at=9.9u
  meas tran level find v(out) at=150u
  let output = level - mid
  echo "inl_point $index $charge_value $&output"
end
.endc
.end
