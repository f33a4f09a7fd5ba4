// Self-checking testbench of the sequencer against a table of the line's cycle windows.

`timescale 1ns / 1ps

module sequencer_tb;

  localparam int LINE_CYCLES = 130;
  localparam int BLIND_COUNT = 64;
  localparam int LINES = 150;
  localparam realtime HALF_PERIOD = 1000.0;   // 500 kHz
  localparam int SETTLE_CYCLES = 5;           // row_en high, ctia_rst still high
  localparam int LONG_RESET_CYCLES = 400;
  localparam int REPORT_LIMIT = 20;

  // LINE TABLE
  // First and last cycle of each window, both inclusive.
  function automatic logic in_window(int cycle, int first, int last);
    return cycle >= first && cycle <= last;
  endfunction

  function automatic logic want_row_en(int cycle);
    return in_window(cycle, 0, 70);
  endfunction

  function automatic logic want_ctia_rst(int cycle);
    return in_window(cycle, 0, 4) || in_window(cycle, 71, 129);
  endfunction

  function automatic logic want_sample(int cycle, logic ref_line);
    return ref_line ? in_window(cycle, 2, 3) : in_window(cycle, 67, 69);
  endfunction

  function automatic logic want_line_done(int cycle);
    return cycle == 129;
  endfunction

  function automatic logic want_code_next(int cycle);
    return in_window(cycle, 72, 128);
  endfunction

  // DEVICES UNDER TEST
  logic clk = 1'b0;
  logic rst_n = 1'b1;         // no reset until the stimulus asserts it
  logic ref_read = 1'b0;
  logic frame_start = 1'b0;

  logic       row_en, ctia_rst, sample, line_done, code_next;
  logic [5:0] blind_sel;

  sequencer dut (
      .clk, .rst_n, .ref_read, .frame_start,
      .row_en, .ctia_rst, .sample, .blind_sel, .line_done, .code_next
  );

  // A second copy is held in reset from time zero, with no edge on its rst_n.
  logic       cold_rst_n = 1'b0;
  logic       cold_row_en, cold_ctia_rst, cold_sample, cold_line_done, cold_code_next;
  logic [5:0] cold_blind_sel;

  sequencer cold (
      .clk, .rst_n(cold_rst_n), .ref_read(1'b0), .frame_start(1'b0),
      .row_en(cold_row_en), .ctia_rst(cold_ctia_rst), .sample(cold_sample),
      .blind_sel(cold_blind_sel), .line_done(cold_line_done), .code_next(cold_code_next)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // REFERENCE MODEL
  // Reset stands for the last cycle of a line, so the first edge after its
  // release starts cycle 0.
  int       elapsed = 0;      // cycles since reset, counted from cycle 129
  int       blind_lines = 0;  // line starts since frame_start or reset
  logic     model_ref = 1'b0;
  logic     model_reset = 1'b0;
  logic     model_first = 1'b0;
  logic     was_reset = 1'b0;
  int       lines_started = 0;
  int       blind_wraps = 0;
  int       frame_restarts = 0;
  int       ref_lines = 0;
  realtime  line_start = 0;
  logic     line_clean = 1'b0;

  int cycle;
  assign cycle = elapsed % LINE_CYCLES;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_reset = 1'b1;
      model_first = 1'b1;
      was_reset = 1'b1;
      elapsed = LINE_CYCLES - 1;
      blind_lines = 0;
      model_ref = 1'b0;
      line_clean = 1'b0;
    end else if (was_reset) begin
      model_reset = 1'b0;
      elapsed = elapsed + 1;
      if (elapsed % LINE_CYCLES == 0) begin
        model_ref = ref_read;
        if (frame_start) begin
          blind_lines = 0;
          frame_restarts = frame_restarts + 1;
        end else if (!model_first) begin
          blind_lines = blind_lines + 1;
          if (blind_lines % BLIND_COUNT == 0) blind_wraps = blind_wraps + 1;
        end
        model_first = 1'b0;
        if (ref_read) ref_lines = ref_lines + 1;
        lines_started = lines_started + 1;
        line_start = $realtime;
        line_clean = 1'b1;
      end
    end
  end

  // COMPARISON
  int mismatches = 0;
  int unknown_outputs = 0;
  int checks = 0;
  int reset_checks = 0;
  int reports = 0;

  function automatic logic unknown(logic [5:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic compare(string name, logic [5:0] got, logic [5:0] want);
    if (got !== want) begin
      mismatches = mismatches + 1;
      if (reports < REPORT_LIMIT) begin
        reports = reports + 1;
        $display("mismatch at %0.0f ns: line %0d cycle %0d %s is %0d, expected %0d",
                 $realtime, lines_started, cycle, name, got, want);
      end
    end
  endtask

  task automatic count_unknown(string name, logic [5:0] value);
    if (unknown(value)) begin
      unknown_outputs = unknown_outputs + 1;
      if (reports < REPORT_LIMIT) begin
        reports = reports + 1;
        $display("unknown at %0.0f ns: %s is %b", $realtime, name, value);
      end
    end
  endtask

  task automatic check_dut();
    logic [5:0] blind;
    checks = checks + 1;
    blind = model_reset ? 6'd0 : 6'(blind_lines % BLIND_COUNT);
    if (model_reset) begin
      compare("row_en", 6'(row_en), 6'd0);
      compare("ctia_rst", 6'(ctia_rst), 6'd1);
      compare("sample", 6'(sample), 6'd0);
      compare("line_done", 6'(line_done), 6'd1);
      compare("code_next", 6'(code_next), 6'd0);
    end else begin
      compare("row_en", 6'(row_en), 6'(want_row_en(cycle)));
      compare("ctia_rst", 6'(ctia_rst), 6'(want_ctia_rst(cycle)));
      compare("sample", 6'(sample), 6'(want_sample(cycle, model_ref)));
      compare("line_done", 6'(line_done), 6'(want_line_done(cycle)));
      compare("code_next", 6'(code_next), 6'(want_code_next(cycle)));
    end
    compare("blind_sel", blind_sel, blind);
  endtask

  task automatic check_known(string prefix, logic [5:0] row, logic [5:0] reset, logic [5:0] hold,
                             logic [5:0] blind, logic [5:0] done, logic [5:0] code);
    count_unknown({prefix, "row_en"}, row);
    count_unknown({prefix, "ctia_rst"}, reset);
    count_unknown({prefix, "sample"}, hold);
    count_unknown({prefix, "blind_sel"}, blind);
    count_unknown({prefix, "line_done"}, done);
    count_unknown({prefix, "code_next"}, code);
  endtask

  // Every output is compared in the middle of every cycle, once the first
  // reset has been asserted.
  always @(negedge clk) begin
    if (was_reset) begin
      check_dut();
      check_known("", 6'(row_en), 6'(ctia_rst), 6'(sample), blind_sel, 6'(line_done), 6'(code_next));
    end
  end

  // The reset acts without a clock edge.
  always @(negedge rst_n) begin
    #1;
    reset_checks = reset_checks + 1;
    check_dut();
    check_known("", 6'(row_en), 6'(ctia_rst), 6'(sample), blind_sel, 6'(line_done), 6'(code_next));
  end

  // LONG RESET
  // While a long reset is held, the outputs are compared 1 ns after every
  // clock edge, and any output event after the first nanosecond is a
  // mismatch of its own, so a glitch between edges is counted too.
  logic long_reset = 1'b0;
  logic long_reset_settled = 1'b0;
  int long_reset_checks = 0;

  always @(negedge rst_n) begin
    if (long_reset) begin
      #1 long_reset_settled = 1'b1;
    end
  end

  always @(posedge rst_n) long_reset_settled = 1'b0;

  always @(clk) begin
    if (long_reset && !rst_n) begin
      #1;
      if (!rst_n) begin
        long_reset_checks = long_reset_checks + 1;
        compare("row_en", 6'(row_en), 6'd0);
        compare("ctia_rst", 6'(ctia_rst), 6'd1);
        compare("sample", 6'(sample), 6'd0);
        compare("line_done", 6'(line_done), 6'd1);
        compare("code_next", 6'(code_next), 6'd0);
        compare("blind_sel", blind_sel, 6'd0);
        check_known("", 6'(row_en), 6'(ctia_rst), 6'(sample), blind_sel, 6'(line_done), 6'(code_next));
      end
    end
  end

  always @(row_en or ctia_rst or sample or blind_sel or line_done or code_next) begin
    if (long_reset_settled && !rst_n) begin
      mismatches = mismatches + 1;
      if (reports < REPORT_LIMIT) begin
        reports = reports + 1;
        $display("mismatch at %0.0f ns: an output moved while reset was held", $realtime);
      end
    end
  end

  // COLD START
  // Icarus applies the reset of a copy held low from time zero at its first
  // clock edge, so the copy is judged from the middle of its first cycle.
  int cold_checks = 0;

  always @(negedge clk) begin
    cold_checks = cold_checks + 1;
    check_known("cold ", 6'(cold_row_en), 6'(cold_ctia_rst), 6'(cold_sample), cold_blind_sel,
                6'(cold_line_done), 6'(cold_code_next));
  end

  // EDGE ORDER
  // Each line's edges are judged in the cycle after the last of them, on their times.
  realtime sample_fall = -1, reset_rise = -1, reset_fall = -1, row_fall = -1, row_rise = -1;
  int order_errors = 0;
  int order_checks_ordinary = 0;
  int order_checks_ref = 0;

  always @(negedge sample) sample_fall = $realtime;
  always @(posedge ctia_rst) reset_rise = $realtime;
  always @(negedge ctia_rst) reset_fall = $realtime;
  always @(negedge row_en) row_fall = $realtime;
  always @(posedge row_en) row_rise = $realtime;

  function automatic logic in_line(realtime moment);
    return moment >= line_start;
  endfunction

  // row_en rises on the edge that starts the line, and the integrator's
  // reset opens exactly five cycles later, on the first line after reset too.
  function automatic logic settled_line();
    return row_rise == line_start && reset_fall == row_rise + SETTLE_CYCLES * 2 * HALF_PERIOD;
  endfunction

  always @(negedge clk) begin
    if (rst_n && line_clean && !model_reset) begin
      if (!model_ref && cycle == 72) begin
        order_checks_ordinary = order_checks_ordinary + 1;
        if (!(in_line(sample_fall) && in_line(reset_rise) && in_line(row_fall)
              && sample_fall < reset_rise && sample_fall < row_fall && settled_line())) begin
          order_errors = order_errors + 1;
          $display("edge order at %0.0f ns, line %0d: row_en rose %0.0f, ctia_rst fell %0.0f, sample fell %0.0f, ctia_rst rose %0.0f, row_en fell %0.0f",
                   $realtime, lines_started, row_rise, reset_fall, sample_fall, reset_rise, row_fall);
        end
      end
      if (model_ref && cycle == 6) begin
        order_checks_ref = order_checks_ref + 1;
        if (!(in_line(sample_fall) && in_line(reset_fall) && sample_fall < reset_fall && settled_line())) begin
          order_errors = order_errors + 1;
          $display("edge order at %0.0f ns, ref_read line %0d: row_en rose %0.0f, sample fell %0.0f, ctia_rst fell %0.0f",
                   $realtime, lines_started, row_rise, sample_fall, reset_fall);
        end
      end
    end
  end

  // STIMULUS
  // Between line starts and during reset ref_read and frame_start take values
  // from a fixed LFSR, which the sequencer must ignore. Each line's own values
  // are set up in cycle 129, or at the release of reset for the first line.
  logic [15:0] lfsr = 16'hace1;
  int resets_in_line = 0;

  function automatic logic plan_ref(int line);
    return (line % 4 == 1) || (line % 9 == 5);
  endfunction

  function automatic logic plan_frame(int line);
    return line == 3 || line == 120 || line == 133;
  endfunction

  always @(posedge rst_n) begin
    ref_read <= plan_ref(lines_started + 1);
    frame_start <= plan_frame(lines_started + 1);
  end

  always @(negedge clk) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    if (cycle == LINE_CYCLES - 1 && !model_reset) begin
      ref_read <= plan_ref(lines_started + 1);
      frame_start <= plan_frame(lines_started + 1);
    end else begin
      ref_read <= lfsr[0];
      frame_start <= lfsr[5];
    end
  end

  task automatic wait_for(int line, logic ref_line, int at_cycle);
    do @(negedge clk); while (!(lines_started >= line && model_ref == ref_line && cycle == at_cycle));
  endtask

  task automatic pulse_reset(realtime assert_delay, int edges, realtime release_delay);
    #(assert_delay) rst_n = 1'b0;
    repeat (edges) @(negedge clk);
    #(release_delay) rst_n = 1'b1;
  endtask

  task automatic hold_reset(realtime assert_delay, int edges, realtime release_delay);
    long_reset = 1'b1;
    pulse_reset(assert_delay, edges, release_delay);
    long_reset = 1'b0;
  endtask

  initial begin
    // power-up with the outputs unknown, then a long reset between edges
    repeat (2) @(negedge clk);
    hold_reset(300, LONG_RESET_CYCLES, 450);

    // the cold copy leaves reset in the middle of a cycle
    #(170) cold_rst_n = 1'b1;

    // 80 lines from frame_start at line 3, so blind_sel wraps at 64
    wait_for(80, 1'b0, 68);
    pulse_reset(310, 2, 620);     // sample high, ordinary line
    resets_in_line = resets_in_line + 1;

    wait_for(84, 1'b1, 2);
    pulse_reset(530, 3, 130);     // sample high, ref_read line
    resets_in_line = resets_in_line + 1;

    wait_for(90, 1'b0, 100);
    pulse_reset(870, 1, 90);      // code_next high
    resets_in_line = resets_in_line + 1;

    wait_for(95, 1'b0, 30);
    pulse_reset(250, 0, 400);     // shorter than a cycle
    resets_in_line = resets_in_line + 1;

    wait_for(119, 1'b0, 37);
    hold_reset(420, LONG_RESET_CYCLES, 380);   // integrating
    resets_in_line = resets_in_line + 1;

    wait_for(LINES, 1'b0, 10);

    $display("lines = %0d", lines_started);
    $display("cycles_checked = %0d", checks);
    $display("reset_checks = %0d", reset_checks);
    $display("cold_checks = %0d", cold_checks);
    $display("resets_in_line = %0d", resets_in_line);
    $display("long_reset_checks = %0d", long_reset_checks);
    $display("ref_lines = %0d", ref_lines);
    $display("frame_restarts = %0d", frame_restarts);
    $display("blind_wraps = %0d", blind_wraps);
    $display("order_checks_ordinary = %0d", order_checks_ordinary);
    $display("order_checks_ref = %0d", order_checks_ref);
    $display("mismatches = %0d", mismatches);
    $display("order_errors = %0d", order_errors);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of sequencer testbench");
    $finish;
  end

endmodule
