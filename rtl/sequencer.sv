// Integrate-reset-sample sequencer for one line of the column readout channel.

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ref_read,
    input  logic       frame_start,
    output logic       row_en,
    output logic       ctia_rst,
    output logic       sample,
    output logic [5:0] blind_sel,
    output logic       line_done,
    output logic       code_next   // the array may change trim[4:0] while high
);

  // LINE TIMING
  localparam int LAST_CYCLE = 129;
  localparam int RESET_END = 5;        // first cycle with ctia_rst low
  localparam int HOLD_CYCLE = 70;      // sample has fallen, row_en still high
  localparam int SAMPLE_FIRST = 67;
  localparam int REF_SAMPLE_FIRST = 2;
  localparam int REF_SAMPLE_LAST = 3;
  localparam int CODE_FIRST = 72;      // one cycle after row_en falls
  localparam int CODE_LAST = 128;      // the code stands through cycle 129

  logic [7:0] cycle;
  logic       ref_line;
  logic       from_reset;      // the coming line start is the first since reset

  logic [7:0] next_cycle;
  logic       line_start;
  logic       next_ref;

  assign line_start = (cycle == 8'(LAST_CYCLE));
  assign next_cycle = line_start ? 8'd0 : cycle + 8'd1;

  // ref_read and frame_start are taken on the edge that starts cycle 0, so a
  // tester can set them up while line_done is high.
  assign next_ref = line_start ? ref_read : ref_line;

  // COUNTER AND LINE STATE
  // Reset holds the last read cycle, so both bolometers are off however long
  // it lasts, and the first edge after release starts a whole line at cycle 0.
  // That first line meets blind element 0 with or without frame_start.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= 8'(LAST_CYCLE);
      ref_line   <= 1'b0;
      blind_sel  <= 6'd0;
      from_reset <= 1'b1;
    end else begin
      cycle      <= next_cycle;
      ref_line   <= next_ref;
      from_reset <= 1'b0;
      if (line_start) blind_sel <= (frame_start || from_reset) ? 6'd0 : blind_sel + 6'd1;
    end
  end

  // REGISTERED OUTPUTS
  // Each output is decoded from the next cycle number and registered, so it
  // changes on the clock edge that starts its cycle and never glitches. The
  // reset values are those of the last read cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_en    <= 1'b0;
      ctia_rst  <= 1'b1;
      sample    <= 1'b0;
      line_done <= 1'b1;
      code_next <= 1'b0;
    end else begin
      row_en    <= (next_cycle <= 8'(HOLD_CYCLE));
      ctia_rst  <= (next_cycle < 8'(RESET_END)) || (next_cycle > 8'(HOLD_CYCLE));
      sample    <= next_ref ? (next_cycle >= 8'(REF_SAMPLE_FIRST) && next_cycle <= 8'(REF_SAMPLE_LAST))
                            : (next_cycle >= 8'(SAMPLE_FIRST) && next_cycle < 8'(HOLD_CYCLE));
      line_done <= (next_cycle == 8'(LAST_CYCLE));
      code_next <= (next_cycle >= 8'(CODE_FIRST)) && (next_cycle <= 8'(CODE_LAST));
    end
  end

endmodule
