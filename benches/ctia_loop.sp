CTIA alone: loop gain while integrating, both gain modes, column and S/H loads
.param range_mode=0

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS AND VCM FROM THE BENCH
* bias_gen sinks 0.5 uA through a cascode and drives vcm from a 16 Mohm
* rhigh filter into 60 pF.
iref ib_ctia vss 0.5u
rref ib_ctia vss 500meg
cref ib_ctia vss 0.1p
vvcm vcm_source vss 1.05
rvcm vcm_source vcm 16meg
cvcm vcm vss 60p

* CTIA
xctia vdd vss ib_ctia vcm x x_amp vc test test_en test_en_b rst rst_b
+ gain0 gain1 gain2 gain0_b gain1_b gain2_b range range_b ctia

* LOADS
* x carries the injection core's enable and steering switches with the
* common-gate drains behind them (0.49 pF by .ac on the extracted
* injection_core at typical, rounded up) and the wiring between the cells.
* vc carries the S/H input, its switch and 2 pF hold capacitor taken as one
* capacitor, and its wiring.
cinjection x vss 0.5p
cwire_x x vss 60f
chold vc vss 2.02p
cwire_vc vc vss 0.1p
ctest test vss 30f
rtest test vss 100k

* CONTROLS, INTEGRATING, GAIN CODE 3
vrst rst vss 0
vrst_b rst_b vss {vdd}
vtest test_en vss 0
vtest_b test_en_b vss {vdd}
vgain0 gain0 vss {vdd}
vgain0_b gain0_b vss 0
vgain1 gain1 vss {vdd}
vgain1_b gain1_b vss 0
vgain2 gain2 vss 0
vgain2_b gain2_b vss {vdd}
vrange range vss {vdd*range_mode}
vrange_b range_b vss {vdd*(1-range_mode)}

* LOOP PROBE
* x_amp is a bare gate, so a series voltage source breaks the loop without
* loading it. ldc (bench only) closes the loop at DC and gives the operating
* point. It resonates with Cint at 1.8 to 3.6 kHz, far below the crossing,
* so the 0 dB search takes the last crossing.
vprobe x_amp x dc 0 ac 1
ldc vc x 1e3

.control
set num_threads=1
* optran with zero time switches off ngspice's pseudo-transient fallback, so a
* failed operating point stops the run. reset restores the default.
optran 1 1 1 0 0 0
let margins = vector(2)
let crossings = vector(2)
let mode = 0
while mode < 2
  if mode = 1
    alterparam range_mode=1
    reset
    optran 1 1 1 0 0 0
  end
  op
  * start check
  let offset = v(x) - v(vcm)
  if v(vcm) < 0.5 | v(vcm) > 1.6 | abs(offset) > 0.02
    echo "operating point refused: vcm $&v(vcm) V, x $&v(x) V"
    quit 1
  end
  ac dec 40 1m 1g
  let loop = -v(x)/v(x_amp)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let unity = -1
  meas ac unity when loop_db=0 fall=last
  if unity < 100
    echo "loop gain never falls through 0 dB above 100 Hz"
    quit 1
  end
  meas ac phase_at_unity find loop_deg at=unity
  let margin = 180 + phase_at_unity
  while margin > 180
    let margin = margin - 360
  end
  while margin <= -180
    let margin = margin + 360
  end
  let margins[mode] = margin
  let crossings[mode] = unity
  let mode = mode + 1
end

* RESULTS
let margin_high = margins[0]
let margin_low = margins[1]
let unity_high = crossings[0]
let unity_low = crossings[1]
let worst = vecmin(margins)
echo "phase_margin_high_deg = $&margin_high"
echo "phase_margin_low_deg = $&margin_low"
echo "unity_gain_high_hz = $&unity_high"
echo "unity_gain_low_hz = $&unity_low"
echo "phase_margin_deg = $&worst"
.endc
.end
