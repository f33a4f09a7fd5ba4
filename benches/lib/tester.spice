* TESTER LINE
* One shortened line driven from bench sources through kit buffers, with no
* free-running clock. It starts from the operating point of the read phase
* before it (row_en low, reset closed, sample low), and row_en rises at 20 ns
* as at cycle 0, late enough that the first steps of the transient are not
* taken on the edge, which at one fast_hot sample stopped on a step too small
* in the kit buffer. Mid-scale is sampled during the first reset (4 to 8 us), the
* reset opens at 10 us, the S/H samples the integrated level from 134 to
* 140 us, and the reset closes again at 142 us. The edges follow the
* sequencer's cycle boundaries. row_en_start=1 holds row_en high from the
* operating point instead, which leaves out the kick of the line's start.
.param trim_code=16 gain_code=3 range_code=0 r0_active=8e6 r0_blind=8e6 rfactor_active=1 rfactor_blind=1
+ tscene=25 kscene=0 test_step=0 test_cap=0 test_on=0 row_en_start=0

* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}
vdd_bench vdd_bench 0 {vdd}

* LINE CONTROLS
vrow_en row_en_src 0 pwl(0 {vlogic*row_en_start} 20n {vlogic*row_en_start} 25n {vlogic} 142u {vlogic} 142.005u 0)
vctia_rst ctia_rst_src 0 pwl(0 {vlogic} 10u {vlogic} 10.005u 0 142u 0 142.005u {vlogic})
vsample sample_src 0 pwl(0 0 4u 0 4.005u {vlogic} 8u {vlogic} 8.005u 0 134u 0 134.005u {vlogic}
+ 140u {vlogic} 140.005u 0)
vtest_en test_en_src 0 {vlogic*test_on}

* STATIC CODES
vtrim0 trim0_src 0 {vlogic*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 trim1_src 0 {vlogic*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2_src 0 {vlogic*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim3_src 0 {vlogic*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 trim4_src 0 {vlogic*(floor(trim_code/16)-2*floor(trim_code/32))}
vgain0 gain0_src 0 {vlogic*(floor(gain_code/1)-2*floor(gain_code/2))}
vgain1 gain1_src 0 {vlogic*(floor(gain_code/2)-2*floor(gain_code/4))}
vgain2 gain2_src 0 {vlogic*(floor(gain_code/4)-2*floor(gain_code/8))}
vrange0 range0_src 0 {vlogic*range_code}

* KIT BUFFERS
xdrive_row_en vlogic 0 row_en_src row_en control_drive
xdrive_ctia_rst vlogic 0 ctia_rst_src ctia_rst control_drive
xdrive_sample vlogic 0 sample_src sample control_drive
xdrive_test_en vlogic 0 test_en_src test_en control_drive
xdrive_trim0 vlogic 0 trim0_src trim0 control_drive
xdrive_trim1 vlogic 0 trim1_src trim1 control_drive
xdrive_trim2 vlogic 0 trim2_src trim2 control_drive
xdrive_trim3 vlogic 0 trim3_src trim3 control_drive
xdrive_trim4 vlogic 0 trim4_src trim4 control_drive
xdrive_gain0 vlogic 0 gain0_src gain0 control_drive
xdrive_gain1 vlogic 0 gain1_src gain1 control_drive
xdrive_gain2 vlogic 0 gain2_src gain2 control_drive
xdrive_range vlogic 0 range0_src range control_drive

* CHANNEL
xchannel vdd 0 vlogic col blind test out row_en ctia_rst sample test_en
+ trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 range channel

* ARRAY
* The row driver is one more level shifter, so the pixel switch sees the
* same edges as the channel's own controls. The bank's select is gated by
* row_en in the same way.
xrow_driver vdd_bench 0 vlogic row_en row_select row_select_b level_shifter
xpixel col 0 row_select pixel r0={r0_active} rfactor={rfactor_active} kscene={kscene} tscene={tscene}
.include $ROOT/benches/lib/array_loads.spice
xcolumn_load col 0 column_bus driven=1
xblind vdd blind row_select_b blind_element r0={r0_blind} rfactor={rfactor_blind}
xbank_load vdd blind 0 blind_bank driven=1

* TEST CHARGE
* A bench capacitor ramped over 2 us during integration puts exactly
* test_cap*test_step on x; the ramp keeps x within the loop's reach.
vtest test_drive 0 pwl(0 0 70u 0 72u {test_step})
ctest test_drive test {max(test_cap,1e-18)}

* COLUMN OUTPUT LOAD
cload out 0 2p

* The hold node floats while sample is low, so it gets a starting value too.
.ic v(xpixel.xbolo.y)=0 v(xblind.xbolo.y)=0 v(xchannel.xsample_hold.hold)=1.05

* READ-PHASE GUESS
* With row_en low the drains of MA and MB and of their slices have no path
* but the device's own channel. Without a guess near the column and the blind
* node, the operating point failed at slow_cold, or settled on a point that
* left 2 mV across MA's gate filter and drifted away in the transient.
.nodeset v(xchannel.xinjection_core.ad)=0.9 v(xchannel.xinjection_core.as)=0.9
+ v(xchannel.xinjection_core.bx)=1.8 v(xchannel.xinjection_core.s0)=1.8 v(xchannel.xinjection_core.s1)=1.8
+ v(xchannel.xinjection_core.s2)=1.8 v(xchannel.xinjection_core.s3)=1.8 v(xchannel.xinjection_core.s4)=1.8
