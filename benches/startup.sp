Start-up of bias_gen from a 10 us supply ramp, loaded as in the channel

* SUPPLY
* The operating point takes the dc value and gives the final state. The
* transient starts every node at zero (uic below), because this bench is about
* the start from rest.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0

* BIAS AND ITS LOADS
* CTIA in reset at gain code 3, S/H tracking, 2 pF column load.
xbias vdd vss vcm ib_ctia ib_sh ib_inj bias_gen
xctia vdd vss ib_ctia vcm x x vc test vss vdd vdd vss vdd vdd vss vss vss vdd vss vdd ctia
xsh vdd vss ib_sh vc out vdd vss sample_hold
cmux out vss 2p
rtest test vss 100k
cwire_vcm vcm vss 50f

* INJECTION INPUT
* Kit PMOS diode of the size of the injection block's input device. The
* current into the pin is the bias current that the bench times.
xinj_in inj inj vdd vdd sg13_hv_pmos w=100u l=2u ng=5 m=1
vsense inj ib_inj 0

.control
set num_threads=1

* FINAL STATE
* The final state is ngspice's own operating point, with its pseudo-transient
* fallback off.
optran 1 1 1 0 0 0
op
let bias = i(vsense)
let vcm_op = v(vcm)
set bias_final = "$&bias"
set vcm_final = "$&vcm_op"
let bias_ua = bias * 1e6
set bias_ua = "$&bias_ua"

* START FROM REST
tran 0.1u 2m 0 0.5u uic

* Both bands are left at the start, so the last instant outside a band is
* its settling time. settle falls once, when the fast-settle path is released.
let bias_out = abs(i(vsense) - $bias_final) gt (0.01 * abs($bias_final))
let vcm_out = abs(v(vcm) - $vcm_final) gt 1e-3
let settle = vecmax(time * bias_out) * 1e6
let vcm_settle = vecmax(time * vcm_out) * 1e6
let release = vecmax(time * (v(xbias.settle) gt (v(vdd) / 2))) * 1e6

* A lost operating point would leave the final state at zero current.
if $bias_final > 1e-8
  echo "bias_ua = $bias_ua"
  echo "vcm_v = $vcm_final"
  echo "release_us = $&release"
  echo "settle_us = $&settle"
  echo "vcm_settle_us = $&vcm_settle"
else
  echo "startup bench: the operating point has no bias current"
end
.endc
.end
