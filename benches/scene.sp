scene: 30, 35 and 40 C skin scenes at the typical corner, sequencer in the loop
.include $ROOT/benches/lib/bolometer.spice
.include $ROOT/benches/lib/array_loads.spice
.include $ROOT/benches/lib/sequencer_drive.spice
.include $ROOT/spice/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* Four lines after reset. The sequencer's reset state is the read phase,
* so the operating point is that of a read phase and the first line sees
* the rise of row_en like every other.
*   line 0: ref_read, mid-scale
*   line 1: pixel 1, 30 C scene
*   line 2: pixel 2, 35 C scene
*   line 3: pixel 3, 40 C scene
* Line k starts at 3 us + k * 260 us, on the first clock edge after reset.
* Each pixel and blind element is addressed from cycle 100 of the line
* before, while row_en is low.

* SUPPLIES
* The channel's own supplies are metered; the array's row drivers have theirs.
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
* test_en low, trim code 16, gain code 3, high gain
vlow low_src 0 0
vhigh high_src 0 {vlogic}
xdrive_test_en vlogic 0 low_src test_en control_drive
xdrive_trim0 vlogic 0 low_src trim0 control_drive
xdrive_trim1 vlogic 0 low_src trim1 control_drive
xdrive_trim2 vlogic 0 low_src trim2 control_drive
xdrive_trim3 vlogic 0 low_src trim3 control_drive
xdrive_trim4 vlogic 0 high_src trim4 control_drive
xdrive_gain0 vlogic 0 high_src gain0 control_drive
xdrive_gain1 vlogic 0 high_src gain1 control_drive
xdrive_gain2 vlogic 0 low_src gain2 control_drive
xdrive_range vlogic 0 low_src range control_drive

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

* ROW DRIVERS
* A pixel's row switch and a blind element's select both follow row_en on
* their own line, so a blind element conducts only while row_en is high.
xgate0 row0 row_en address0 vlogic_bench 0 sg13g2_and2_1
xgate1 row1 row_en address1 vlogic_bench 0 sg13g2_and2_1
xgate2 row2 row_en address2 vlogic_bench 0 sg13g2_and2_1
xgate3 row3 row_en address3 vlogic_bench 0 sg13g2_and2_1
xrow0 vdd_bench 0 vlogic_bench row0 row_select0 row_select0_b level_shifter
xrow1 vdd_bench 0 vlogic_bench row1 row_select1 row_select1_b level_shifter
xrow2 vdd_bench 0 vlogic_bench row2 row_select2 row_select2_b level_shifter
xrow3 vdd_bench 0 vlogic_bench row3 row_select3 row_select3_b level_shifter
xbank0 vdd_bench 0 vlogic_bench row0 bank_select0 bank_select0_b level_shifter
xbank1 vdd_bench 0 vlogic_bench row1 bank_select1 bank_select1_b level_shifter
xbank2 vdd_bench 0 vlogic_bench row2 bank_select2 bank_select2_b level_shifter
xbank3 vdd_bench 0 vlogic_bench row3 bank_select3 bank_select3_b level_shifter

* COLUMN
xpixel0 col 0 row_select0 pixel tscene=25
xpixel1 col 0 row_select1 pixel tscene=30
xpixel2 col 0 row_select2 pixel tscene=35
xpixel3 col 0 row_select3 pixel tscene=40
xcolumn_load col 0 column_bus driven=4

* BLIND BANK
xblind0 vdd blind bank_select0_b blind_element
xblind1 vdd blind bank_select1_b blind_element
xblind2 vdd blind bank_select2_b blind_element
xblind3 vdd blind bank_select3_b blind_element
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
save v(out) v(row_en) v(ctia_rst) v(sample) v(vdd) v(vlogic) i(vdd) i(vlogic) v(xchannel.vc)
+ v(xchannel.xbias.ns) v(xchannel.xsample_hold.hold) v(xpixel0.xbolo.y) v(xblind0.xbolo.y)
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

* read each held output at cycle 100 of its line
meas tran mid find v(out) at=203u
meas tran out30 find v(out) at=463u
meas tran out35 find v(out) at=723u
meas tran out40 find v(out) at=983u

* power over line 2, both supplies
meas tran charge_vdd integ i(vdd) from=523u to=783u
meas tran charge_vlogic integ i(vlogic) from=523u to=783u
meas tran supply find v(vdd) at=650u
meas tran logic_supply find v(vlogic) at=650u
let power = -(supply * charge_vdd + logic_supply * charge_vlogic) / 260e-6

let scene30 = 1e3 * (out30 - mid)
let scene35 = 1e3 * (out35 - mid)
let scene40 = 1e3 * (out40 - mid)
let span = scene40 - scene30
let largest = abs(scene30)
if abs(scene35) gt largest
  let largest = abs(scene35)
end
if abs(scene40) gt largest
  let largest = abs(scene40)
end
let headroom = 500 - largest
let midscale = mid
let power_uw = 1e6 * power
if start_ok
  echo "midscale_v = $&midscale"
  echo "scene30_mv = $&scene30"
  echo "scene35_mv = $&scene35"
  echo "scene40_mv = $&scene40"
  echo "span_mv = $&span"
  echo "headroom_mv = $&headroom"
  echo "power_uw = $&power_uw"
else
  echo "start refused: supplies, bias core, thermal nodes or hold node not as set"
end
.endc
.end
