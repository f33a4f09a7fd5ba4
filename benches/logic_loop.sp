sequencer in the loop with twelve level shifters, one line

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/build/netlist/level_shifter.spice
.include $ROOT/benches/lib/sequencer_drive.spice

.param vd=3.3 vl=1.2
.temp 25
.option reltol=1e-4 method=gear

* SUPPLIES
vvdd vdd 0 {vd}
vvlogic vlogic 0 {vl}

* CLOCK AND RESET
* d_cosim starts its outputs at zero and the sequencer resets on the rising
* clock edge at 1 us, so rst_n is held low across that edge. The first edge
* after reset is at 3 us, so cycle n starts at 1 us + n * 2 us.
vclk clk_src 0 pulse(0 {vl} 1u 5n 5n 995n 2u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 1.5u 0 1.505u {vl})
rrst rst_src rst_n 1k
vref ref_src 0 0
rref ref_src ref_read 1k
vframe frame_src 0 0
rframe frame_src frame_start 1k

xseq vlogic 0 clk rst_n ref_read frame_start row_en ctia_rst sample line_done sequencer_drive vhigh={vl}

* STATIC CONTROLS
* test_en low, trim code 16, gain code 3
vlow low_src 0 0
vhigh high_src 0 {vl}
rtest low_src test_en_in 1k
rtrim4 high_src trim4_in 1k
rtrim3 low_src trim3_in 1k
rtrim2 low_src trim2_in 1k
rtrim1 low_src trim1_in 1k
rtrim0 low_src trim0_in 1k
rgain2 low_src gain2_in 1k
rgain1 high_src gain1_in 1k
rgain0 high_src gain0_in 1k
xdtest vlogic 0 test_en_in test_en control_drive
xdtrim4 vlogic 0 trim4_in trim4 control_drive
xdtrim3 vlogic 0 trim3_in trim3 control_drive
xdtrim2 vlogic 0 trim2_in trim2 control_drive
xdtrim1 vlogic 0 trim1_in trim1 control_drive
xdtrim0 vlogic 0 trim0_in trim0 control_drive
xdgain2 vlogic 0 gain2_in gain2 control_drive
xdgain1 vlogic 0 gain1_in gain1 control_drive
xdgain0 vlogic 0 gain0_in gain0 control_drive

* LEVEL SHIFTERS
xls_row vdd 0 vlogic row_en row_en_hv row_en_hv_b level_shifter
xls_ctia vdd 0 vlogic ctia_rst ctia_rst_hv ctia_rst_hv_b level_shifter
xls_sample vdd 0 vlogic sample sample_hv sample_hv_b level_shifter
xls_test vdd 0 vlogic test_en test_en_hv test_en_hv_b level_shifter
xls_trim4 vdd 0 vlogic trim4 trim4_hv trim4_hv_b level_shifter
xls_trim3 vdd 0 vlogic trim3 trim3_hv trim3_hv_b level_shifter
xls_trim2 vdd 0 vlogic trim2 trim2_hv trim2_hv_b level_shifter
xls_trim1 vdd 0 vlogic trim1 trim1_hv trim1_hv_b level_shifter
xls_trim0 vdd 0 vlogic trim0 trim0_hv trim0_hv_b level_shifter
xls_gain2 vdd 0 vlogic gain2 gain2_hv gain2_hv_b level_shifter
xls_gain1 vdd 0 vlogic gain1 gain1_hv gain1_hv_b level_shifter
xls_gain0 vdd 0 vlogic gain0 gain0_hv gain0_hv_b level_shifter

* LOADS
crow row_en_hv 0 50f
crow_b row_en_hv_b 0 50f
cctia ctia_rst_hv 0 50f
cctia_b ctia_rst_hv_b 0 50f
csample sample_hv 0 50f
csample_b sample_hv_b 0 50f
ctest test_en_hv 0 50f
ctest_b test_en_hv_b 0 50f
ctrim4 trim4_hv 0 50f
ctrim4_b trim4_hv_b 0 50f
ctrim3 trim3_hv 0 50f
ctrim3_b trim3_hv_b 0 50f
ctrim2 trim2_hv 0 50f
ctrim2_b trim2_hv_b 0 50f
ctrim1 trim1_hv 0 50f
ctrim1_b trim1_hv_b 0 50f
ctrim0 trim0_hv 0 50f
ctrim0_b trim0_hv_b 0 50f
cgain2 gain2_hv 0 50f
cgain2_b gain2_hv_b 0 50f
cgain1 gain1_hv 0 50f
cgain1_b gain1_hv_b 0 50f
cgain0 gain0_hv 0 50f
cgain0_b gain0_hv_b 0 50f

.control
set num_threads=1
save row_en_hv ctia_rst_hv sample_hv line_done trim4_hv gain0_hv test_en_hv

* The fourth argument sets the 0.5 us maximum step. Without it ngspice caps
* every step at the print step, and the clock edges would then cost a point
* every nanosecond of the line.
tran 0.5u 262u 0 0.5u

* EDGES AS CYCLE NUMBERS
let row_fall = -1
let ctia_fall = -1
let ctia_rise = -1
let sample_rise = -1
let sample_fall = -1
let done_rise = -1
meas tran row_fall when v(row_en_hv)=1.65 fall=1 td=10u
meas tran ctia_fall when v(ctia_rst_hv)=1.65 fall=1 td=2u
meas tran ctia_rise when v(ctia_rst_hv)=1.65 rise=1 td=10u
meas tran sample_rise when v(sample_hv)=1.65 rise=1
meas tran sample_fall when v(sample_hv)=1.65 fall=1
meas tran done_rise when v(line_done)=0.6 rise=1
let cycle_row_fall = (row_fall - 1u) / 2u
let cycle_ctia_fall = (ctia_fall - 1u) / 2u
let cycle_ctia_rise = (ctia_rise - 1u) / 2u
let cycle_sample_rise = (sample_rise - 1u) / 2u
let cycle_sample_fall = (sample_fall - 1u) / 2u
let cycle_done_rise = (done_rise - 1u) / 2u
print cycle_ctia_fall cycle_sample_rise cycle_sample_fall cycle_row_fall cycle_ctia_rise cycle_done_rise
print v(trim4_hv)[length(time)-1] v(gain0_hv)[length(time)-1] v(test_en_hv)[length(time)-1]

* CPU COST
rusage time tranpoints traniter
.endc
.end
