gain: two known test charges at the test input
.include $ROOT/benches/lib/bolometer.spice
.include $ROOT/benches/lib/sequencer_drive.spice
.include $ROOT/spice/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/lib/tester.spice
.options method=gear reltol=1e-4

* Bolometers are off (row_on=0) so only the test charge reaches x. The gain
* code is the one nearest the design value at the typical corner. The test
* step raises the test node, so the charge drawn from x is -test_cap*step.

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

* 0.5 pC drawn from x against -0.5 pC
let conversion = ($out_high - $out_low) / 1.0
let high_mv = 1e3 * $out_high
let low_mv = 1e3 * $out_low
echo "out_high_mv = $&high_mv"
echo "out_low_mv = $&low_mv"
echo "conversion_v_per_pc = $&conversion"
.endc
.end
