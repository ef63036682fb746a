// ==============================================================================
// reset_bench.sv
// Unknown outputs of the logic during and after reset
// ==============================================================================
`timescale 1ps/1fs

module reset_bench;

  // Clocks, 750 MHz and 1.5 GHz with aligned rises
  logic clk_word = 1'b0;
  logic clk_half = 1'b1;
  logic rst_n    = 1'b1;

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
  logic        cmp_qb    = 1'b1;
  logic        cal_enable, cal_done, cal_error;

  lufrel_logic dut (
    .clk_word, .clk_half, .rst_n,
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .tx_word, .rx_word, .line,
    .code_mpu, .code_mpd, .code_lpu, .code_lpd, .code_rpu, .code_rpd, .msel, .lsel,
    .cmp_trim, .sense_sel, .sense_swap, .cmp_strobe, .cmp_q, .cmp_qb,
    .cal_enable, .cal_done, .cal_error
  );

  // Stimulus
  // Random data and comparator decisions, and every register address read
  // in turn, so that each output and each read path is exercised.
  bit writing = 1'b0;

  always @(posedge clk_word) begin
    tx_word <= $urandom;
    rx_word <= $urandom;
    if (!writing) reg_addr <= reg_addr + 6'd1;
  end

  always @(posedge cmp_strobe) begin
    #100;
    cmp_q  = $urandom % 2;
    cmp_qb = !cmp_q;
  end

  // Unknown output bits, counted at every clk_half fall while counting
  localparam int Outputs = 16 + 16 + 6 * 6 + 2 * 14 + 7 + 2 + 1 + 1 + 3;

  logic [Outputs-1:0] outputs;
  bit                 counting = 1'b0;
  int                 unknowns = 0;
  int                 samples  = 0;

  assign outputs = {reg_rdata, line, code_mpu, code_mpd, code_lpu, code_lpd, code_rpu, code_rpd,
                    msel, lsel, cmp_trim, sense_sel, sense_swap, cmp_strobe, cal_enable, cal_done, cal_error};

  always @(negedge clk_half) begin
    if (counting) begin
      samples++;
      for (int i = 0; i < Outputs; i++) begin
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
      end
    end
  end

  // Sequence end after each release of reset
  // With a decision at every strobe the start-up sequence takes 4648
  // clk_word cycles from the release (47 decisions), so done or error must
  // show within the bound. A reset before the bound starts the count again.
  localparam int EndBound = 5000;

  bit waiting        = 1'b0;
  int since_release  = 0;
  int ends           = 0;
  int stalls         = 0;
  int end_cycles_max = 0;

  always @(posedge clk_word) begin
    if (rst_n !== 1'b1) begin
      waiting       = 1'b1;
      since_release = 0;
    end else if (waiting) begin
      since_release++;
      if (cal_done === 1'b1 || cal_error === 1'b1) begin
        ends++;
        if (since_release > end_cycles_max) end_cycles_max = since_release;
        waiting = 1'b0;
      end else if (since_release >= EndBound) begin
        stalls++;
        waiting = 1'b0;
        $display("sequence not ended %0d cycles after reset", since_release);
      end
    end
  end

  task automatic write_reg(input logic [5:0] addr, input logic [15:0] data);
    @(negedge clk_word);
    writing   = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
    writing   = 1'b0;
  endtask

  initial begin
    // Power-up reset, asserted between clock edges and released on clk_word
    #(1000);
    rst_n = 1'b0;
    #(100);
    counting = 1'b1;
    repeat (8) @(posedge clk_word);
    rst_n <= 1'b1;

    // A sequence with both patterns written, then a second reset mid-sequence
    repeat (300) @(posedge clk_word);
    write_reg(6'h00, 16'h0002);
    repeat (300) @(posedge clk_word);
    write_reg(6'h00, 16'h0004);
    repeat (1000) @(posedge clk_word);
    #(211);
    rst_n = 1'b0;
    repeat (4) @(posedge clk_word);
    rst_n <= 1'b1;
    repeat (6000) @(posedge clk_word);

    $display("reset_outputs = %0d", Outputs);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_bound_cycles = %0d", EndBound);
    $display("reset_end_cycles = %0d", end_cycles_max);
    $display("reset_ends = %0d", ends);
    $display("reset_stalls = %0d", stalls);
    $finish;
  end

endmodule
