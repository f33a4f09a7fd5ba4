* MODEL COMPARISON RUN
* Four lines of the whole channel after reset, sequencer in the loop, in the
* gain mode of the ambient. The model bench puts the parameters, the trim
* sources (trim0_src to trim4_src) and the control block in front of this.
* The sequencer's reset state is the read phase, so the first line sees the
* rise of row_en like every other.
*   line 0: ref_read, mid-scale
*   line 1: pixel 1 at ambient + scene1 K, code code1
*   line 2: pixel 2 at ambient + scene2 K, code code2
*   line 3: pixel 3 at ambient + scene3 K, code code3
* Line k starts at 3 us + k * 260 us, on the first clock edge after reset.
* Each pixel and blind element is addressed from cycle 100 of the line
* before, and each line's code is presented from cycle 100 of the line
* before, inside the sequencer's code_next window.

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
+ code_next sequencer_drive vhigh={vlogic}

* POWER-ON RESET
* d_cosim starts its outputs at zero, so a bench pulse holds the integrator's
* reset until the sequencer's own reset state takes over at its first event.
vpor por_src 0 pwl(0 {vlogic} 0.5u {vlogic} 0.505u 0)
rpor por_src por 1k
xpor ctia_rst ctia_rst_sequencer por vlogic 0 sg13g2_or2_1

* CODES
vlow low_src 0 0
vhigh high_src 0 {vlogic}
vrange range_src 0 {vlogic*range_code}
xdrive_test_en vlogic 0 low_src test_en control_drive
xdrive_trim0 vlogic 0 trim0_src trim0 control_drive
xdrive_trim1 vlogic 0 trim1_src trim1 control_drive
xdrive_trim2 vlogic 0 trim2_src trim2 control_drive
xdrive_trim3 vlogic 0 trim3_src trim3 control_drive
xdrive_trim4 vlogic 0 trim4_src trim4 control_drive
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

* ROW DRIVERS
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
xpixel0 col 0 row_select0 pixel relative=1 tscene=0
xpixel1 col 0 row_select1 pixel relative=1 tscene={scene1}
xpixel2 col 0 row_select2 pixel relative=1 tscene={scene2}
xpixel3 col 0 row_select3 pixel relative=1 tscene={scene3}
xcolumn_load col 0 column_bus driven=4

* BLIND BANK
xblind0 vdd blind bank_select0_b blind_element
xblind1 vdd blind bank_select1_b blind_element
xblind2 vdd blind bank_select2_b blind_element
xblind3 vdd blind bank_select3_b blind_element
xbank_load vdd blind 0 blind_bank driven=4

* STARTING VALUES
.ic v(xpixel0.xbolo.y)=0 v(xpixel1.xbolo.y)=0 v(xpixel2.xbolo.y)=0 v(xpixel3.xbolo.y)=0
+ v(xblind0.xbolo.y)=0 v(xblind1.xbolo.y)=0 v(xblind2.xbolo.y)=0 v(xblind3.xbolo.y)=0
+ v(xchannel.xsample_hold.hold)=1.05

.control
set num_threads=1
* optran with zero time switches off the pseudo-transient fallback, so a
* failed operating point stops the run.
optran 1 1 1 0 0 0
save v(out) v(vdd) v(vlogic) v(xchannel.vc) v(xchannel.x) v(col) v(blind) v(row_en) v(sample) v(ctia_rst) v(code_next)
+ v(xchannel.xbias.ns) v(xchannel.xsample_hold.hold) v(xpixel0.xbolo.y) v(xblind0.xbolo.y)
tran 0.5u 985u 0 0.5u

* START
meas tran supply_start find v(vdd) at=0
meas tran logic_start find v(vlogic) at=0
meas tran bias_start find v(xchannel.xbias.ns) at=0
meas tran hold_start find v(xchannel.xsample_hold.hold) at=0
meas tran pixel_start find v(xpixel0.xbolo.y) at=0
meas tran blind_start find v(xblind0.xbolo.y) at=0
echo "start_vdd = $&supply_start"
echo "start_vlogic = $&logic_start"
echo "start_bias_v = $&bias_start"
echo "start_hold_v = $&hold_start"
echo "start_pixel_k = $&pixel_start"
echo "start_blind_k = $&blind_start"

* the code changes must fall in the code_next window
meas tran window2 find v(code_next) at=463u
meas tran window3 find v(code_next) at=723u
echo "code_window2_v = $&window2"
echo "code_window3_v = $&window3"

* held output at cycle 100 of lines 0 to 3
meas tran out0 find v(out) at=203u
meas tran out1 find v(out) at=463u
meas tran out2 find v(out) at=723u
meas tran out3 find v(out) at=983u
echo "out0_v = $&out0"
echo "out1_v = $&out1"
echo "out2_v = $&out2"
echo "out3_v = $&out3"
.endc
