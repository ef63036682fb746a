// ==============================================================================
// sequencer_bench.sv
// Calibration sequence against a behavioural comparator
// ==============================================================================
`timescale 1ps/1fs

module sequencer_bench;

  // Clocks, 750 MHz and 1.5 GHz with aligned rises
  localparam real WordPs = 1333.332;

  logic clk_word = 1'b0;
  logic clk_half = 1'b1;
  logic rst_n    = 1'b0;

  always #(333.333) clk_half = ~clk_half;
  always #(666.666) clk_word = ~clk_word;

  // Device
  logic [5:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic [31:0] tx_word   = '0;
  logic [31:0] rx_word   = '0;
  logic [15:0] line;
  logic [5:0]  code_mpu, code_mpd, code_lpu, code_lpd;
  logic [5:0]  code_rpu, code_rpd;
  logic [13:0] msel, lsel;
  logic [6:0]  cmp_trim;
  logic [1:0]  sense_sel;
  logic        sense_swap;
  logic        cmp_strobe;
  logic        cmp_q     = 1'b0;
  logic        cmp_qb    = 1'b0;
  logic        cal_enable, cal_done, cal_error;

  lufrel_logic dut (
    .clk_word, .clk_half, .rst_n,
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .tx_word, .rx_word, .line,
    .code_mpu, .code_mpd, .code_lpu, .code_lpd, .code_rpu, .code_rpd, .msel, .lsel,
    .cmp_trim, .sense_sel, .sense_swap, .cmp_strobe, .cmp_q, .cmp_qb,
    .cal_enable, .cal_done, .cal_error
  );

  always @(posedge clk_word) tx_word <= $urandom;

  // Comparator model
  // Each sensed node is an ideal function of its code, whose flip lies
  // between threshold - 1 and threshold. A strobe taken before the inputs
  // have settled gives the wrong decision. The strobe runs on through the
  // settling time, so only the strobes whose decision the sequencer takes,
  // those armed in its decide phase (2), count as taken or unsettled.
  typedef enum int {
    FaultNone,
    FaultSilent,
    FaultStuck0,
    FaultStuck1,
    FaultSwapped,
    FaultPadsOpen,
    FaultSilentNodeA
  } fault_e;

  real    offset_mv;
  real    trim_step_mv = 1.5;
  int     threshold_a;
  int     threshold_b;
  int     threshold_t;
  fault_e fault;
  int     settle_cycles;
  int     settle_margin = 0;
  int     unsettled_strobes;
  int     strobe_count;

  int      disagreements;
  logic    plain_above;
  logic [11:0] plain_codes;

  realtime last_change = 0;
  realtime last_swap   = 0;

  always @(code_rpu, code_rpd, cmp_trim, sense_sel) last_change = $realtime;
  always @(code_mpu, code_mpd, code_lpu, code_lpd) if (sense_sel == 2'd3) last_change = $realtime;
  always @(line, msel, lsel) if (sense_sel == 2'd3) last_change = $realtime;
  always @(sense_swap) last_swap = $realtime;

  function automatic real node_mv();
    case (sense_sel)
      2'd1: return (real'(code_rpu) - threshold_a + 0.5) * 2.2;
      2'd2: return (threshold_b - real'(code_rpd) - 0.5) * 2.2;
      2'd3: begin
        if (fault == FaultPadsOpen) return 0.0;
        if (line == 16'hffff && msel == 0 && lsel == 0) return 250.0;
        if (line == 16'h0000 && msel == 0 && lsel == 0) return -250.0;
        if (line == 16'hff00 && msel == 14'h0101 && lsel == 0) begin
          return (real'(code_lpu) - real'(code_mpu) + real'(code_lpd) - real'(code_mpd)) * 0.75
                 + (32 - threshold_t + 0.5) * 1.5;
        end
        return ($urandom % 2) ? 100.0 : -100.0;
      end
      default: return 0.0;
    endcase
  endfunction

  always @(posedge cmp_strobe) begin
    realtime rise;
    real     input_mv;
    logic    decision;
    logic    taken;
    rise = $realtime;
    #10;
    input_mv = sense_swap ? -node_mv() : node_mv();
    decision = (input_mv + (real'(cmp_trim) - 64.0) * trim_step_mv - offset_mv) > 0.0;
    taken = (dut.u_sequencer.phase_q == 3'd2) && dut.u_sequencer.armed_q;
    if (taken) strobe_count++;
    if ((rise - last_change < settle_cycles * WordPs - 1.0) || (rise - last_swap < 8 * WordPs - 1.0)) begin
      decision = !decision;
      if (taken) unsettled_strobes++;
    end else if (sense_sel != 2'd0 && sense_sel != 2'd3) begin
      // Pairs of settled decisions on the same code that disagree
      if (!sense_swap) begin
        plain_above = decision;
        plain_codes = {code_rpu, code_rpd};
      end else if (plain_codes == {code_rpu, code_rpd} && plain_above == decision) begin
        disagreements++;
      end
    end
    case (fault)
      FaultSilent:      begin cmp_q = 1'b0;      cmp_qb = 1'b0;     end
      FaultStuck0:      begin cmp_q = 1'b0;      cmp_qb = 1'b1;     end
      FaultStuck1:      begin cmp_q = 1'b1;      cmp_qb = 1'b0;     end
      FaultSwapped:     begin cmp_q = !decision; cmp_qb = decision; end
      FaultSilentNodeA: begin
        if (sense_sel == 2'd1) begin
          cmp_q  = 1'b1;
          cmp_qb = 1'b1;
        end else begin
          cmp_q  = decision;
          cmp_qb = !decision;
        end
      end
      default:          begin cmp_q = decision;  cmp_qb = !decision; end
    endcase
  end

  // Strobe shape over whole pulses while the blocks are on
  int   word_cycle;
  int   last_rise = -1;
  logic strobe_seen = 1'b0;
  int   strobe_shape_errors;

  always @(posedge clk_word) begin
    word_cycle++;
    if (!rst_n || !cal_enable) begin
      last_rise = -1;
    end else if (cmp_strobe && !strobe_seen) begin
      if (last_rise >= 0 && word_cycle - last_rise != 8) begin
        strobe_shape_errors++;
        $display("strobe period %0d cycles at cycle %0d", word_cycle - last_rise, word_cycle);
      end
      last_rise = word_cycle;
    end else if (!cmp_strobe && strobe_seen && last_rise >= 0) begin
      if (word_cycle - last_rise != 4) begin
        strobe_shape_errors++;
        $display("strobe high %0d cycles at cycle %0d", word_cycle - last_rise, word_cycle);
      end
    end
    strobe_seen = cmp_strobe;
  end

  // Driver code moves, each timed against the clk_word rise and the pass end
  realtime word_rise  = 0;
  realtime pass_end   = -1;
  realtime code_move  = -1;
  int      move_times;
  int      moves_off_edge;
  int      replica_moves;

  always @(posedge clk_word) word_rise = $realtime;
  always @(negedge dut.tracking) pass_end = $realtime;
  always @(code_rpu, code_rpd) if (dut.tracking) replica_moves++;

  always @(code_mpu, code_mpd, code_lpu, code_lpd) begin
    if ($realtime != word_rise) moves_off_edge++;
    if ($realtime != code_move) begin
      move_times++;
      code_move = $realtime;
    end
  end

  // Register port
  task automatic write_reg(input logic [5:0] addr, input logic [15:0] data);
    @(negedge clk_word);
    reg_addr  = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [5:0] addr, output logic [15:0] data);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  // Sequence run
  int cycles;

  task automatic reset_device();
    rst_n = 1'b0;
    repeat (4) @(posedge clk_word);
    rst_n <= 1'b1;
  endtask

  task automatic wait_sequence(input int limit);
    cycles = 0;
    while (!cal_done && !cal_error && cycles < limit) begin
      @(posedge clk_word);
      cycles++;
    end
  endtask

  // Checks
  int failures = 0;
  int cases    = 0;
  int ideal_cycles;

  task automatic check(input string name, input bit ok, input string detail);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic bit near(input real code, input real target);
    return (code - target <= 1.0) && (target - code <= 1.0);
  endfunction

  task automatic run_case(input string name, input real offset, input int a, input int b, input int t,
                          input fault_e f, input int expect_cause, input int expect_step);
    logic [15:0] status;
    logic [15:0] codes_m;
    logic [15:0] codes_l;
    logic [15:0] trim;
    real         trim_target;
    string       detail;
    cases++;
    offset_mv         = offset;
    threshold_a       = a;
    threshold_b       = b;
    threshold_t       = t;
    fault             = f;
    settle_cycles     = 150 + settle_margin;
    unsettled_strobes = 0;
    strobe_count      = 0;
    disagreements     = 0;
    reset_device();
    wait_sequence(40000);
    @(negedge clk_word);
    read_reg(6'h01, status);
    read_reg(6'h02, codes_m);
    read_reg(6'h03, codes_l);
    read_reg(6'h04, trim);
    trim_target = 64.0 + offset / trim_step_mv;
    $sformat(detail, "cycles %0d done %0d error %0d cause %0d step %0d trim %0d (%.1f) mpu %0d mpd %0d lpu %0d lpd %0d",
             cycles, cal_done, cal_error, status[5:2], status[9:6], cmp_trim, trim_target,
             code_mpu, code_mpd, code_lpu, code_lpd);
    $display("case %-22s %s unsettled %0d of %0d", name, detail, unsettled_strobes, strobe_count);
    if (settle_margin == 0) begin
      check(name, unsettled_strobes == 0, "strobe taken before the inputs settled");
    end
    if (expect_cause == 0) begin
      check(name, cal_done && !cal_error && status[1:0] == 2'b01, "sequence did not finish");
      check(name, status[9:6] == 4'd5 && status[5:2] == 4'd0, "status not mission");
      check(name, !cal_enable, "calibration blocks left on");
      check(name, near(real'(cmp_trim), trim_target), "offset trim not within one code");
      // The searches take the first code past the flip, the threshold, and a
      // residual offset that splits the pair at it leaves one code more.
      check(name, near(real'(code_mpu), a + 0.5), "pull-up code not within one code");
      check(name, near(real'(code_mpd), b + 0.5), "pull-down code not within one code");
      check(name, near(real'(code_lpu) - code_mpu + 32, t - 0.5), "ratio offset not within one code");
      check(name, code_lpd - code_mpd == code_lpu - code_mpu, "LSB codes moved apart");
      check(name, codes_m == {2'b0, code_mpd, 2'b0, code_mpu}, "CODES_M wrong");
      check(name, codes_l == {2'b0, code_lpd, 2'b0, code_lpu}, "CODES_L wrong");
      check(name, trim == {9'b0, cmp_trim}, "TRIM wrong");
      check(name, msel == 14'h0099 && lsel == 14'h0099, "mission selects not FIR reset value");
    end else begin
      check(name, cal_error && !cal_done && status[1:0] == 2'b10, "sequence did not stop in error");
      check(name, status[5:2] == expect_cause, "wrong cause");
      check(name, status[9:6] == expect_step, "wrong step");
      check(name, !cal_enable, "calibration blocks left on");
    end
  endtask

  // Watchdog, a hung bench gives no figure
  initial begin
    #(2_000_000_000);
    $display("FAIL watchdog: bench still running after 2 ms");
    $finish;
  end

  initial begin
    int          timeout_cycles;
    int          track_start;
    logic [15:0] value;
    logic [23:0] driver_before;

    // The tracking pass waits a whole interval at the floor, about three
    // quarters of the bench's time, so +tracking runs it alone beside the
    // other cases.
    if (!$test$plusargs("tracking")) begin
      // Ideal comparator, nominal and offset parts
      run_case("ideal",            0.0, 32, 30, 33, FaultNone, 0, 0);
      ideal_cycles = cycles;
      check("ideal", code_mpu == 6'd32 && code_mpd == 6'd30 && code_rpu == 6'd32 && code_rpd == 6'd30,
            "pull-up and pull-down codes not the first past the flip");
      run_case("offset_plus_21",  21.0, 17, 20, 30, FaultNone, 0, 0);
      run_case("offset_minus_21", -21.0, 52, 48, 35, FaultNone, 0, 0);
      run_case("offset_plus_42",  42.0, 40, 25, 28, FaultNone, 0, 0);
      run_case("offset_minus_42", -42.0, 25, 40, 38, FaultNone, 0, 0);
      run_case("offset_plus_64",  64.0, 55, 52, 31, FaultNone, 0, 0);
      run_case("offset_minus_64", -64.0, 14, 17, 34, FaultNone, 0, 0);
      run_case("edge_codes",      88.0,  2, 62, 33, FaultNone, 0, 0);

      // A coarse trim leaves 1.9 mV, so pairs near the flip disagree
      trim_step_mv = 4.0;
      run_case("coarse_trim",      1.9, 32, 30, 33, FaultNone, 0, 0);
      check("coarse_trim", disagreements > 0, "no disagreeing pair");
      $display("case %-22s %0d disagreeing pairs", "coarse_trim", disagreements);
      trim_step_mv = 1.5;

      // Comparator faults
      run_case("silent",           0.0, 32, 30, 33, FaultSilent,      6, 0);
      run_case("stuck_0",          0.0, 32, 30, 33, FaultStuck0,      1, 0);
      run_case("stuck_1",          0.0, 32, 30, 33, FaultStuck1,      1, 0);
      run_case("swapped_outputs",  0.0, 32, 30, 33, FaultSwapped,     1, 0);
      run_case("pads_open",        0.0, 32, 30, 33, FaultPadsOpen,    2, 1);
      run_case("silent_node_a",    0.0, 32, 30, 33, FaultSilentNodeA, 6, 2);

      // Searches at a rail
      run_case("pull_up_high",     0.0, 70, 30, 33, FaultNone, 3, 2);
      run_case("pull_up_low",      0.0, -5, 30, 33, FaultNone, 3, 2);
      run_case("pull_down_high",   0.0, 32, 70, 33, FaultNone, 4, 3);
      run_case("pull_down_low",    0.0, 32, -5, 33, FaultNone, 4, 3);
      run_case("ratio_high",       0.0, 32, 30, 80, FaultNone, 5, 4);
      run_case("ratio_lsb_range",  0.0, 55, 30, 45, FaultNone, 5, 4);

      // Time-out count of a silent comparator, TIMEOUT = 4
      cases++;
      offset_mv = 0.0;
      fault     = FaultSilent;
      reset_device();
      write_reg(6'h08, 16'd4);
      read_reg(6'h08, value);
      check("timeout_register", value == 16'd4, "TIMEOUT not written");
      write_reg(6'h00, 16'h0001);
      strobe_count = 0;
      wait_sequence(40000);
      timeout_cycles = cycles;
      read_reg(6'h01, value);
      $display("case %-22s cycles %0d cause %0d", "timeout_4", cycles, value[5:2]);
      check("timeout_4", cal_error && value[5:2] == 4'd6, "no time-out");
      check("timeout_4", timeout_cycles >= 152 + 3 * 8 && timeout_cycles <= 152 + 6 * 8,
            "time-out not after four strobes");

      // A start after an error clears the error and its cause at once
      cases++;
      write_reg(6'h00, 16'h0001);
      read_reg(6'h01, value);
      check("start_after_error", value[9:0] == '0, "STATUS not cleared on the write of the start");
      @(posedge clk_word);
      #1;
      read_reg(6'h01, value);
      check("start_after_error", !cal_error && !cal_done && value[9:0] == '0,
            "cal_error or the cause still set on the edge after the start");
      $display("case %-22s status 0x%04h", "start_after_error", value);

      // Restart by cal_start after a finished sequence, with a longer SETTLE
      cases++;
      fault         = FaultNone;
      offset_mv     = 10.0;
      threshold_a   = 29;
      threshold_b   = 36;
      threshold_t   = 31;
      reset_device();
      wait_sequence(40000);
      write_reg(6'h07, 16'd300);
      settle_cycles = 300;
      write_reg(6'h00, 16'h0001);
      read_reg(6'h01, value);
      check("restart", value[9:0] == '0, "STATUS not cleared on the write of the start");
      @(posedge clk_word);
      #1;
      read_reg(6'h01, value);
      check("restart", !cal_done && !cal_error && value[9:0] == '0, "cal_done still set on the edge after the start");
      repeat (10) @(posedge clk_word);
      check("restart", !cal_done && cal_enable, "cal_start did not restart the sequence");
      wait_sequence(40000);
      $display("case %-22s cycles %0d trim %0d mpu %0d mpd %0d lpu %0d", "restart_settle_300", cycles,
               cmp_trim, code_mpu, code_mpd, code_lpu);
      check("restart", cal_done && near(real'(code_mpu), 29.5) && near(real'(code_mpd), 36.5)
            && near(real'(code_lpu) - code_mpu + 32, 30.5), "restart did not converge");

      // Control case, a model that needs one cycle more than the sequencer gives
      // The sequencer takes a strobe 154 cycles after a code moves at SETTLE =
      // 150, so each offset decision after the first, whose trim has sat at
      // mid-code since reset, must count as unsettled.
      settle_margin = 5;
      run_case("settle_too_short",  0.0, 32, 30, 33, FaultNone, 1, 0);
      check("settle_too_short", strobe_count == 7 && unsettled_strobes == 6,
            "model did not see the offset decisions after the first as unsettled");

      $display("sequence_cycles = %0d", ideal_cycles);
      $display("sequence_time_us = %.3f", ideal_cycles / 750.0);
    end else begin
      // Tracking pass at the interval floor, with the targets moved by 3 and -2 codes
      cases++;
      fault         = FaultNone;
      offset_mv     = 0.0;
      threshold_a   = 32;
      threshold_b   = 30;
      threshold_t   = 33;
      settle_cycles = 150;
      reset_device();
      wait_sequence(40000);
      write_reg(6'h0b, 16'h0003);
      read_reg(6'h0b, value);
      check("track_floor", value == {15'd278, 1'b1}, "interval below the floor not read back as 278");
      driver_before  = {code_mpu, code_mpd, code_lpu, code_lpd};
      threshold_a    = 35;
      threshold_b    = 28;
      move_times     = 0;
      moves_off_edge = 0;
      replica_moves  = 0;
      cycles         = 0;
      while (!dut.tracking && cycles < 290000) begin
        @(posedge clk_word);
        cycles++;
      end
      track_start = cycles;
      while (dut.tracking && cycles < 310000) begin
        @(posedge clk_word);
        cycles++;
      end
      repeat (2) @(posedge clk_word);
      read_reg(6'h0c, value);
      $display("case %-22s start %0d end %0d status 0x%04h codes %0d %0d %0d %0d from %0d %0d %0d %0d replica %0d %0d",
               "track_pass", track_start, cycles, value, code_mpu, code_mpd, code_lpu, code_lpd,
               driver_before[23:18], driver_before[17:12], driver_before[11:6], driver_before[5:0], code_rpu, code_rpd);
      check("track_pass", track_start >= 278 * 1024 && cycles < 310000 && value[13:8] == 6'b000001 &&
            value[7:0] == 8'd1, "no good pass after one interval");
      check("track_pass", code_rpu == 35 && code_rpd == 28, "replica codes not at the moved targets");
      check("track_pass", {code_mpu, code_mpd, code_lpu, code_lpd} ==
            {driver_before[23:18] + 6'd1, driver_before[17:12] - 6'd1, driver_before[11:6] + 6'd1, driver_before[5:0] - 6'd1},
            "driver codes not one step toward the targets");
      check("track_pass", move_times == 1 && moves_off_edge == 0 && code_move == pass_end,
            "driver codes not moved together on the clk_word rise that ends the pass");
      check("track_pass", replica_moves >= 10, "replica lines did not search");
    end

    check("strobe_shape", strobe_shape_errors == 0, "strobe not four cycles high and four low");

    $display("sequencer_cases = %0d", cases);
    $display("sequencer_failures = %0d", failures);
    $finish;
  end

endmodule
