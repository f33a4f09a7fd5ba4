* Benches include the kit's sg13g2_stdcell.spice and an LV corner of
* cornerMOSlv.lib, and substitute $ROOT with the project root.

.subckt sequencer_drive vlogic vss clk rst_n ref_read frame_start row_en ctia_rst sample line_done code_next
+ vhigh=1.2

* INPUT BUFFERS
* The clock enters its bridge straight from the bench's source resistance
* and pin load: through a kit buffer its edges cost about 90 timepoints per
* cycle of the whole channel, against about 40 without.
xbuf_rst rst_n_buf rst_n vlogic vss sg13g2_buf_1
xbuf_ref ref_read_buf ref_read vlogic vss sg13g2_buf_1
xbuf_frame frame_start_buf frame_start vlogic vss sg13g2_buf_1

* BRIDGES IN
* A single threshold keeps the slow clock edge from passing through an
* unknown state, which Icarus would count as an extra posedge.
aadc [clk rst_n_buf ref_read_buf frame_start_buf] [clk_d rst_n_d ref_read_d frame_start_d] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6

* SEQUENCER
acosim [clk_d rst_n_d ref_read_d frame_start_d]
+ [row_en_d ctia_rst_d sample_d blind_sel5 blind_sel4 blind_sel3 blind_sel2 blind_sel1 blind_sel0 line_done_d
+ code_next_d]
+ sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* BRIDGES OUT
adac [row_en_d ctia_rst_d sample_d line_done_d code_next_d]
+ [row_en_a ctia_rst_a sample_a line_done_a code_next_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vhigh} t_rise=1n t_fall=1n

* OUTPUT BUFFERS
xbuf_row row_en row_en_a vlogic vss sg13g2_buf_1
xbuf_ctia ctia_rst ctia_rst_a vlogic vss sg13g2_buf_1
xbuf_sample sample sample_a vlogic vss sg13g2_buf_1
xbuf_done line_done line_done_a vlogic vss sg13g2_buf_1
xbuf_code code_next code_next_a vlogic vss sg13g2_buf_1

.ends sequencer_drive

.subckt control_drive vlogic vss in out
xbuf out in vlogic vss sg13g2_buf_1
.ends control_drive
