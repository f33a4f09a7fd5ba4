CTIA loop gain while integrating, both gain modes, Cint feedback, S/H tracking
.include $ROOT/benches/lib/array_loads.spice
* The operating point of this deck fails under KLU, so it solves with Sparse.
.options sparse
.param range_mode=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CHANNEL
Xbias vdd vss vcm ib_ctia ib_sh ib_inj bias_gen
Xinjection_bias vdd vss ib_inj vcm vgar vga na vgbr vgb nb dump injection_bias
Xinjection_core vdd vss x col blind dump vgar vga na vgbr vgb nb row_en row_en_b
+ trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b injection_core
Xctia vdd vss ib_ctia vcm x x_amp vc test test_en test_en_b rst rst_b gain0 gain1 gain2 gain0_b gain1_b gain2_b range range_b ctia
Xsh vdd vss ib_sh vc out sample sample_b sample_hold

* BOLOMETERS AND LOADS
Ractive col vss 8meg
Rblind vdd blind 8meg
Xcolumn_load col vss column_bus driven=0
Xbank_load vdd blind vss blind_bank driven=0
Cwire_x x vss 0.15p
Cwire_vc vc vss 0.1p
Cmux out vss 2p
Rtest test vss 100k

* CONTROL, INTEGRATING, GAIN CODE 3, TRIM 16
Vrow row_en vss {vdd}
Vrow_b row_en_b vss 0
Vrst rst vss 0
Vrst_b rst_b vss {vdd}
Vsample sample vss {vdd}
Vsample_b sample_b vss 0
Vtest test_en vss 0
Vtest_b test_en_b vss {vdd}
Vgain0 gain0 vss {vdd}
Vgain0_b gain0_b vss 0
Vgain1 gain1 vss {vdd}
Vgain1_b gain1_b vss 0
Vgain2 gain2 vss 0
Vgain2_b gain2_b vss {vdd}
Vrange range vss {vdd*range_mode}
Vrange_b range_b vss {vdd*(1-range_mode)}
Vtrim0 trim0 vss 0
Vtrim0_b trim0_b vss {vdd}
Vtrim1 trim1 vss 0
Vtrim1_b trim1_b vss {vdd}
Vtrim2 trim2 vss 0
Vtrim2_b trim2_b vss {vdd}
Vtrim3 trim3 vss 0
Vtrim3_b trim3_b vss {vdd}
Vtrim4 trim4 vss {vdd}
Vtrim4_b trim4_b vss 0

* LOOP PROBE
* x_amp is a bare gate, so a series voltage source breaks the loop without
* loading it. Ldc (bench only) closes the loop at DC, which gives the
* operating point, and carries the bolometers' difference current. It
* resonates with Cint at 1.8 to 3.6 kHz, far below the crossing, so the 0 dB
* search takes the last crossing.
Vprobe x_amp x dc 0 ac 1
Ldc vc x 1e3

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
