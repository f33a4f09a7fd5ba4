contrast: scenes 2 K below, at and 2 K above ambient, sequencer in the loop
.include $ROOT/benches/lib/bolometer.spice
.include $ROOT/benches/lib/array_loads.spice
.include $ROOT/benches/lib/sequencer_drive.spice
.include $ROOT/spice/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* Four lines after reset, in the gain mode of the corner's ambient (low gain
* above 35 C). Scenes are given relative to the ambient. The sequencer's
* reset state is the read phase, so the first line sees the rise of row_en
* like every other.
*   line 0: ref_read, mid-scale
*   line 1: pixel 1, ambient - 2 K
*   line 2: pixel 2, ambient
*   line 3: pixel 3, ambient + 2 K
* Line k starts at 3 us + k * 260 us, on the first clock edge after reset.
* Each pixel and blind element is addressed from cycle 100 of the line
* before, while row_en is low.

* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}
vdd_bench vdd_bench 0 {vdd}
vlogic_bench vlogic_bench 0 {vlogic}

* CLOCK, RESET AND LINE INPUTS
vclk clk_src 0 pulse(0 {vlogic} 1u 5n 5n 995n 2u)
rclk clk_src clk 1k
cclk clk 0 10f
vrst rst_src 0 pwl(0 0 1.5u 0 1.505u {vlogic})
rrst rst_src rst_n 1k
vref ref_src 0 pwl(0 {vlogic} 250u {vlogic} 250.005u 0)
rref ref_src ref_read 1k
vframe frame_src 0 0
rframe frame_src frame_start 1k

* SEQUENCER
xsequencer vlogic 0 clk rst_n ref_read frame_start row_en ctia_rst_sequencer sample line_done
+ code_next
+ sequencer_drive vhigh={vlogic}

* POWER-ON RESET
* d_cosim starts its outputs at zero, which would leave the integrator's
* reset open at the operating point. A bench pulse closes it until the
* sequencer's own reset state takes over at its first event.
vpor por_src 0 pwl(0 {vlogic} 0.5u {vlogic} 0.505u 0)
rpor por_src por 1k
xpor ctia_rst ctia_rst_sequencer por vlogic 0 sg13g2_or2_1

* STATIC CODES
* test_en low, trim code 16, gain code 3, gain mode of the ambient
vlow low_src 0 0
vhigh high_src 0 {vlogic}
brange range_src 0 v = temper > 35 ? v(vlogic) : 0
xdrive_test_en vlogic 0 low_src test_en control_drive
xdrive_trim0 vlogic 0 low_src trim0 control_drive
xdrive_trim1 vlogic 0 low_src trim1 control_drive
xdrive_trim2 vlogic 0 low_src trim2 control_drive
xdrive_trim3 vlogic 0 low_src trim3 control_drive
xdrive_trim4 vlogic 0 high_src trim4 control_drive
xdrive_gain0 vlogic 0 high_src gain0 control_drive
xdrive_gain1 vlogic 0 high_src gain1 control_drive
xdrive_gain2 vlogic 0 low_src gain2 control_drive
xdrive_range vlogic 0 range_src range control_drive

* CHANNEL
xchannel vdd 0 vlogic col blind test out row_en ctia_rst sample test_en
+ trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 range channel
ctest test 0 30f
cload out 0 2p

* ROW ADDRESSES
vaddress0 address0_src 0 pwl(0 {vlogic} 203u {vlogic} 203.005u 0)
vaddress1 address1_src 0 pwl(0 0 203u 0 203.005u {vlogic} 463u {vlogic} 463.005u 0)
vaddress2 address2_src 0 pwl(0 0 463u 0 463.005u {vlogic} 723u {vlogic} 723.005u 0)
vaddress3 address3_src 0 pwl(0 0 723u 0 723.005u {vlogic})
xaddress0 address0 address0_src vlogic_bench 0 sg13g2_buf_1
xaddress1 address1 address1_src vlogic_bench 0 sg13g2_buf_1
xaddress2 address2 address2_src vlogic_bench 0 sg13g2_buf_1
xaddress3 address3 address3_src vlogic_bench 0 sg13g2_buf_1

* ROW AND BANK DRIVERS
* The array gates both the pixel's row switch and the blind bank's select
* with row_en, so neither element conducts during the read.
xgate0 row0 row_en address0 vlogic_bench 0 sg13g2_and2_1
xgate1 row1 row_en address1 vlogic_bench 0 sg13g2_and2_1
xgate2 row2 row_en address2 vlogic_bench 0 sg13g2_and2_1
xgate3 row3 row_en address3 vlogic_bench 0 sg13g2_and2_1
xrow0 vdd_bench 0 vlogic_bench row0 row_select0 row_select0_b level_shifter
xrow1 vdd_bench 0 vlogic_bench row1 row_select1 row_select1_b level_shifter
xrow2 vdd_bench 0 vlogic_bench row2 row_select2 row_select2_b level_shifter
xrow3 vdd_bench 0 vlogic_bench row3 row_select3 row_select3_b level_shifter

* COLUMN
xpixel0 col 0 row_select0 pixel relative=1 tscene=0
xpixel1 col 0 row_select1 pixel relative=1 tscene=-2
xpixel2 col 0 row_select2 pixel relative=1 tscene=0
xpixel3 col 0 row_select3 pixel relative=1 tscene=2
xcolumn_load col 0 column_bus driven=4

* BLIND BANK
xblind0 vdd blind row_select0_b blind_element
xblind1 vdd blind row_select1_b blind_element
xblind2 vdd blind row_select2_b blind_element
xblind3 vdd blind row_select3_b blind_element
xbank_load vdd blind 0 blind_bank driven=4

* STARTING VALUES
* Thermal nodes start at their mean heating. At the operating point row_en
* and sample are low, so the hold node has no DC path until the first
* sample and gets a starting value; the power-on reset holds the summing node
* and the CTIA output, and the replicas precharge the column and the blind
* node.
.ic v(xpixel0.xbolo.y)=0 v(xpixel1.xbolo.y)=0 v(xpixel2.xbolo.y)=0 v(xpixel3.xbolo.y)=0
+ v(xblind0.xbolo.y)=0 v(xblind1.xbolo.y)=0 v(xblind2.xbolo.y)=0 v(xblind3.xbolo.y)=0
+ v(xchannel.xsample_hold.hold)=1.05

.control
set num_threads=1
* optran with zero time switches off ngspice's pseudo-transient fallback, so a
* failed operating point stops the run.
optran 1 1 1 0 0 0
save v(out) v(range) v(vdd) v(vlogic) v(xchannel.xbias.ns)
+ v(xchannel.xsample_hold.hold) v(xpixel0.xbolo.y) v(xblind0.xbolo.y)
tran 0.5u 985u 0 0.5u

* START
* The run counts only if supplies, bias core, thermal nodes and the hold
* node start as set; otherwise no figure is printed and the bench fails.
meas tran supply_start find v(vdd) at=0
meas tran logic_start find v(vlogic) at=0
meas tran bias_start find v(xchannel.xbias.ns) at=0
meas tran hold_start find v(xchannel.xsample_hold.hold) at=0
meas tran pixel_start find v(xpixel0.xbolo.y) at=0
meas tran blind_start find v(xblind0.xbolo.y) at=0
let start_ok = supply_start gt 2.69 and supply_start lt 3.61 and logic_start gt 1.07 and logic_start lt 1.33
let start_ok = start_ok and bias_start gt 0.01 and bias_start lt 0.5
let start_ok = start_ok and abs(hold_start - 1.05) lt 1m and abs(pixel_start) lt 1u and abs(blind_start) lt 1u
echo "bias_start_v = $&bias_start"
meas tran range_level find v(range) at=100u
let range_mode = range_level gt 0.5 * logic_start
echo "range_mode = $&range_mode"

* read each held output at cycle 100 of its line
meas tran mid find v(out) at=203u
meas tran below find v(out) at=463u
meas tran at_ambient find v(out) at=723u
meas tran above find v(out) at=983u

let scene_below = 1e3 * (below - mid)
let scene_ambient = 1e3 * (at_ambient - mid)
let scene_above = 1e3 * (above - mid)
let step_low = scene_ambient - scene_below
let step_high = scene_above - scene_ambient
let step = step_low
if step_high lt step
  let step = step_high
end
let largest = abs(scene_below)
if abs(scene_ambient) gt largest
  let largest = abs(scene_ambient)
end
if abs(scene_above) gt largest
  let largest = abs(scene_above)
end
let headroom = 500 - largest
echo "scene_below_mv = $&scene_below"
echo "scene_ambient_mv = $&scene_ambient"
echo "scene_above_mv = $&scene_above"
if start_ok
  echo "step_mv = $&step"
  echo "headroom_mv = $&headroom"
else
  echo "start refused: supplies, bias core, thermal nodes or hold node not as set"
end
.endc
.end
