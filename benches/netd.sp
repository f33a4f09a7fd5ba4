netd: noise of the channel at the shuttered point, estimated from .noise
.include $ROOT/benches/lib/bolometer.spice
.include $ROOT/benches/lib/array_loads.spice
* KLU breaks .noise, so this deck solves with Sparse.
.options method=gear reltol=1e-4 sparse

* Static controls at vdd levels, integrating: row_en high, reset open,
* sample high, gain code 3, trim code 16, and the gain mode of the ambient
* (low gain above 35 C). Thermal nodes are pinned at their
* start so the operating point is that of a pulsed bolometer, not one biased
* for ever. A .noise run sees no clock, so the sampled terms are added from
* kT/C and the integration is applied as a sinc^2 weight afterwards.

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
.param gpin=1 dtstep=0 kscene=0 tscene=35 r0=8e6
brange range_h 0 v = temper > 35 ? v(vdd) : 0
brange_b range_hb 0 v = temper > 35 ? 0 : v(vdd)

* CURRENT NOISE AT X
* Bolometers, common-gate devices, replicas and bias, with x held at the
* amplifier's operating point and the dump node held by its own follower,
* as in the channel. The CTIA and the reset switch are left out.
xbias_a vdd 0 vcm_a ib_ctia_a ib_sh_a ib_inj_a bias_gen
vload_ctia_a vdd ib_ctia_a 0.8
vload_sh_a vdd ib_sh_a 0.8
xinjection_bias_a vdd 0 ib_inj_a vcm_a vgar_a vga_a na_a vgbr_a vgb_a nb_a dump_a injection_bias
xinjection_core_a vdd 0 x_a col_a blind_a dump_a vgar_a vga_a na_a vgbr_a vgb_a nb_a high low
+ low low low low high high high high high low
+ injection_core
vx_a x_a 0 1.05 ac 1
hx_a ix_a 0 vx_a 1
xpixel_a col_a 0 high pixel r0={r0} gpin={gpin} dtstep={dtstep} kscene={kscene} tscene={tscene}
xcolumn_load_a col_a 0 column_bus driven=1
xblind_a vdd blind_a low blind_element r0={r0} gpin={gpin}
xbank_load_a vdd blind_a 0 blind_bank driven=1

* CTIA, S/H AND VCM NOISE AT THE OUTPUT
* x carries the injection core's drains (0.49 pF by .ac on the extracted
* injection_core at typical, rounded up). A 1 GH inductor
* (noiseless, bench only) across Cint sets the DC point; it resonates with
* Cint near 4 Hz, below the band that reaches the output.
xbias_b vdd 0 vcm_b ib_ctia_b ib_sh_b ib_inj_b bias_gen
vload_inj_b vdd ib_inj_b 0.8
xctia_b vdd 0 ib_ctia_b vcm_b x_b x_b vc_b test_b low high low high
+ high high low low low high range_h range_hb
+ ctia
cx_b x_b 0 0.5p
ldc_b x_b vc_b 1e9
ctest_b test_b 0 30f
rtest_b test_b 0 100k noisy=0
xsample_hold_b vdd 0 ib_sh_b vc_b out_b high low sample_hold
cload_b out_b 0 2p
iprobe_b 0 x_b dc 0 ac 1

* Every operating point is ngspice's own (gmin and source stepping). optran
* with zero time switches its pseudo-transient fallback off, so a failed
* operating point stops the run; reset restores the default, so it follows
* every reset. Values move between plots as shell variables, because each op
* makes a new plot.
.control
set num_threads=1
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* START
* The run counts only if the supply and both bias cores start as set, a
* core read as its current's drop across RS.
op
let vcm_op = v(vcm_b)
set vcm_value = "$&vcm_op"
echo "vcm_v = $vcm_value"
let supply = v(vdd)
let bias_a = v(xbias_a.ns)
let bias_b = v(xbias_b.ns)
let start_ok = supply gt 2.69 and supply lt 3.61 and bias_a gt 0.01 and bias_a lt 0.5 and bias_b gt 0.01 and bias_b lt 0.5
let range_mode = v(range_h) gt 0.5 * supply
echo "bias_a_v = $&bias_a"
echo "bias_b_v = $&bias_b"
echo "start_ok = $&start_ok"
echo "range_mode = $&range_mode"

* shuttered current with x held at the amplifier's own vcm
alter vx_a dc = $vcm_value
op
let current = i(vx_a)
set current_shut = "$&current"

* responsivity: a 1 K step of a 35 C scene is 4.54 nW absorbed, 45.4 mK on the bolometer
alterparam dtstep=0.0454
reset
optran 1 1 1 0 0 0
alter vx_a dc = $vcm_value
op
let current = i(vx_a)
set current_step = "$&current"
alterparam dtstep=0
alterparam kscene=6.84e-10
reset
optran 1 1 1 0 0 0
alter vx_a dc = $vcm_value
op
let current = i(vx_a)
set current_scene = "$&current"
alterparam kscene=0
reset
optran 1 1 1 0 0 0
alter vx_a dc = $vcm_value
let di_step = $current_shut - $current_step
let di_scene = $current_shut - $current_scene
echo "current_step_a_per_k = $&di_step"
echo "current_scene35_a = $&di_scene"

* charge gain and follower gain at 1 kHz
ac lin 1 1k 1k
let charge_gain = mag(v(out_b)) * 2 * pi * 1e3
let follower_gain = mag(v(out_b) / v(vc_b))
echo "charge_gain_v_per_c = $&charge_gain"
echo "follower_gain = $&follower_gain"

* current noise at x
noise v(ix_a) vx_a dec 20 1 100meg
setplot previous
wrdata netd_current.txt onoise_spectrum

* amplifier, vcm and follower noise at out
noise v(out_b) iprobe_b dec 20 1 100meg
setplot previous
wrdata netd_output.txt onoise_spectrum

* vcm alone
noise v(vcm_b) iprobe_b dec 20 1 100meg
setplot previous
wrdata netd_vcm.txt onoise_spectrum

* SCENE LANDINGS
* 30 and 40 C scenes with R0 at -20 % and +20 %, each against its own
* shuttered current.
alterparam r0=6.4e6
reset
optran 1 1 1 0 0 0
alter vx_a dc = $vcm_value
op
let current = i(vx_a)
set shut_r0low = "$&current"
alterparam kscene=6.84e-10
alterparam tscene=30
reset
optran 1 1 1 0 0 0
alter vx_a dc = $vcm_value
op
let current = $shut_r0low - i(vx_a)
echo "current_scene30_r0low_a = $&current"
alterparam tscene=40
reset
optran 1 1 1 0 0 0
alter vx_a dc = $vcm_value
op
let current = $shut_r0low - i(vx_a)
echo "current_scene40_r0low_a = $&current"
alterparam kscene=0
alterparam r0=9.6e6
reset
optran 1 1 1 0 0 0
alter vx_a dc = $vcm_value
op
let current = i(vx_a)
set shut_r0high = "$&current"
alterparam kscene=6.84e-10
alterparam tscene=30
reset
optran 1 1 1 0 0 0
alter vx_a dc = $vcm_value
op
let current = $shut_r0high - i(vx_a)
echo "current_scene30_r0high_a = $&current"
alterparam tscene=40
reset
optran 1 1 1 0 0 0
alter vx_a dc = $vcm_value
op
let current = $shut_r0high - i(vx_a)
echo "current_scene40_r0high_a = $&current"
.endc
.end
