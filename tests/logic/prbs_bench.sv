// ==============================================================================
// prbs_bench.sv
// Serial order, Gray mapping and PRBS checker of the logic
// ==============================================================================
`timescale 1ps/1fs

module prbs_bench;

  // Clocks, 750 MHz and 1.5 GHz with aligned rises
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
  logic        cal_enable, cal_done, cal_error;

  lufrel_logic dut (
    .clk_word, .clk_half, .rst_n,
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .tx_word, .rx_word, .line,
    .code_mpu, .code_mpd, .code_lpu, .code_lpd, .code_rpu, .code_rpd, .msel, .lsel,
    .cmp_trim, .sense_sel, .sense_swap, .cmp_strobe, .cmp_q(1'b0), .cmp_qb(1'b0),
    .cal_enable, .cal_done, .cal_error
  );

  // Mission data, kept for the Gray check
  logic [31:0] sent_words[$];

  always @(posedge clk_word) begin
    tx_word <= $urandom;
    sent_words.push_back(tx_word);
  end

  // Line decoder
  // Latch mux j sends symbol j from d0 and symbol j+4 from d1, and each
  // level gives its bit pair from the Gray table.
  logic [1:0] gray_bits [4] = '{2'b00, 2'b01, 2'b11, 2'b10};
  bit         serial[$];
  logic [31:0] packed_word;
  int          packed_count = 0;
  logic [31:0] loop_word = '0;
  logic        loop_valid = 1'b0;

  logic [1:0] level;
  logic [1:0] pair;

  always @(negedge clk_half) begin
    for (int m = 0; m < 8; m++) begin
      level = {line[2 * (m % 4) + m / 4], line[8 + 2 * (m % 4) + m / 4]};
      pair  = gray_bits[level];
      serial.push_back(pair[1]);
      serial.push_back(pair[0]);
      // A word starts in the clk_half cycle while clk_word is low
      if (!clk_word && m == 0) packed_count = 0;
      packed_word[2 * packed_count + 1] = pair[1];
      packed_word[2 * packed_count]     = pair[0];
      packed_count++;
    end
    if (packed_count == 16) begin
      loop_word  = packed_word;
      loop_valid = 1'b1;
    end
  end

  // Loopback with error injection and an all-zero stream
  int  flip_bits  = 0;
  bit  zero_rx    = 1'b0;

  logic [31:0] word;

  // The first zero word replaces the one the locked checker expects, so it
  // costs that word's ones.
  int  zero_lost  = -1;

  always @(posedge clk_word) begin
    word = loop_word;
    for (int i = 0; i < flip_bits; i++) word[(7 * i + 3) % 32] = ~word[(7 * i + 3) % 32];
    flip_bits = 0;
    if (zero_rx && zero_lost < 0) zero_lost = $countones(word);
    rx_word <= zero_rx ? 32'h0 : word;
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

  // Checks
  int failures = 0;
  int checks   = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Independent serial generator, one bit a step in a shift register
  function automatic int recurrence_errors(input int order, input int start, input int count, input bit swap_pairs);
    logic [14:0] shift;
    int          errors;
    bit          value;
    bit          next;
    shift = '0;
    for (int i = 0; i < order; i++) begin
      value = swap_pairs ? serial[start + (i ^ 1)] : serial[start + i];
      shift = {shift[13:0], value};
    end
    errors = 0;
    for (int i = order; i < count + order; i++) begin
      value = swap_pairs ? serial[start + (i ^ 1)] : serial[start + i];
      next  = (order == 7) ? (shift[6] ^ shift[5]) : (shift[14] ^ shift[13]);
      if (value != next) errors++;
      shift = {shift[13:0], value};
    end
    return errors;
  endfunction

  // Position of the sequence that starts from the all-ones seed
  function automatic int seed_position(input int order, input int from, input int span);
    logic [14:0] shift;
    bit          next;
    bit          match;
    for (int p = from; p < from + span; p++) begin
      shift = '1;
      match = 1'b1;
      for (int i = 0; i < 64; i++) begin
        next = (order == 7) ? (shift[6] ^ shift[5]) : (shift[14] ^ shift[13]);
        if (serial[p + i] != next) match = 1'b0;
        shift = {shift[13:0], next};
      end
      if (match) return p;
    end
    return -1;
  endfunction

  task automatic check_pattern(input string name, input logic [1:0] pattern, input int order);
    int    from;
    int    position;
    int    errors;
    int    swapped;
    int    ones;
    string detail;
    from = serial.size();
    write_reg(6'h00, {13'b0, pattern, 1'b0});
    repeat (200) @(posedge clk_word);
    position = seed_position(order, from, 400);
    $sformat(detail, "seed sequence not found within 400 bits of the pattern write (from %0d)", from);
    check({name, "_reseed"}, position >= 0, detail);
    if (position < 0) position = from + 256;
    errors  = recurrence_errors(order, position, 4000, 1'b0);
    swapped = recurrence_errors(order, position, 4000, 1'b1);
    ones = 0;
    for (int i = 0; i < 4000; i++) ones += serial[position + i];
    $display("%s: seed at bit %0d after the write, %0d of 4000 bits break the recurrence, %0d with pairs swapped, %0d ones",
             name, position - from, errors, swapped, ones);
    check({name, "_order"}, errors == 0, "line order breaks the recurrence");
    check({name, "_control"}, swapped > 0, "swapped pairs also pass, so the check has no teeth");
    check({name, "_nonzero"}, ones > 1500 && ones < 2500, "stream not balanced");
  endtask

  task automatic check_checker(input string name, input int expect_locked, input int expect_zero,
                               input int expect_errors);
    logic [15:0] status;
    logic [15:0] errors;
    string       detail;
    read_reg(6'h0a, status);
    read_reg(6'h09, errors);
    $sformat(detail, "locked %0d all_zero %0d errors %0d, expected %0d %0d %0d", status[0], status[1], errors,
             expect_locked, expect_zero, expect_errors);
    $display("%s: %s", name, detail);
    check(name, status[0] == expect_locked[0] && status[1] == expect_zero[0] && errors == expect_errors, detail);
  endtask

  // Watchdog, a hung bench gives no figure
  initial begin
    #(20_000_000);
    $display("FAIL watchdog: bench still running after 20 us");
    $finish;
  end

  initial begin
    int          offset;
    int          mismatches;
    logic [15:0] value;

    repeat (4) @(posedge clk_word);
    rst_n <= 1'b1;
    repeat (20) @(posedge clk_word);

    // Tap selects: reset setting, and a pair (1, 1) stored as main
    read_reg(6'h05, value);
    check("fir_m reset", value == 16'h0099, $sformatf("read %h", value));
    write_reg(6'h06, 16'h3ff9);
    read_reg(6'h06, value);
    check("fir_l pair 11", value == 16'h0009, $sformatf("read %h", value));
    write_reg(6'h06, 16'h0099);

    // Gray mapping and symbol order of mission data
    begin
      int first_bit;
      first_bit = serial.size();
      repeat (120) @(posedge clk_word);
      offset = -1;
      for (int w = 0; w < sent_words.size() && offset < 0; w++) begin
        for (int b = 0; b < 32 && offset < 0; b += 16) begin
          bit          match;
          logic [31:0] sent;
          match = 1'b1;
          sent  = sent_words[w];
          for (int k = 0; k < 16; k++) begin
            if (serial[first_bit + b + 2 * k]     != sent[2 * k + 1]) match = 1'b0;
            if (serial[first_bit + b + 2 * k + 1] != sent[2 * k])     match = 1'b0;
          end
          if (match) begin
            offset    = w;
            first_bit = first_bit + b;
          end
        end
      end
      check("data_alignment", offset >= 0 && offset + 64 < sent_words.size(), "mission words not found on the lines");
      mismatches = 0;
      if (offset >= 0) begin
        for (int w = 0; w < 64; w++) begin
          logic [31:0] sent;
          sent = sent_words[offset + w];
          for (int k = 0; k < 16; k++) begin
            if (serial[first_bit + 32 * w + 2 * k]     != sent[2 * k + 1]) mismatches++;
            if (serial[first_bit + 32 * w + 2 * k + 1] != sent[2 * k])     mismatches++;
          end
        end
      end
      $display("data: %0d bit mismatches over 64 words", mismatches);
      check("data_gray", mismatches == 0, "mission data not sent in order through the Gray map");
    end

    // Mission tap selects, which the offset trim leaves in place
    write_reg(6'h05, 16'h1218);
    write_reg(6'h06, 16'h0a61);
    repeat (4) @(posedge clk_word);
    check("fir_selects", msel == 14'h1218 && lsel == 14'h0a61, "mission selects do not follow FIR_M and FIR_L");
    read_reg(6'h05, value);
    check("fir_read", value == 16'h1218, "FIR_M read back wrong");

    // Generators against the independent serial generator
    check_pattern("prbs7", 2'd1, 7);
    check_checker("prbs7_locked", 1, 0, 0);

    // Counted bit errors, one a word and then three in one word
    for (int i = 0; i < 5; i++) begin
      @(negedge clk_word) flip_bits = 1;
      repeat (3) @(posedge clk_word);
    end
    @(negedge clk_word) flip_bits = 3;
    repeat (10) @(posedge clk_word);
    check_checker("prbs7_errors", 1, 0, 8);

    // All-zero stream
    zero_rx = 1'b1;
    repeat (10) @(posedge clk_word);
    // The word that breaks lock counts the bits it lost
    read_reg(6'h0a, value);
    check("prbs7_all_zero", value[1:0] == 2'b10, "all-zero stream not flagged, or still locked");
    read_reg(6'h09, value);
    $display("prbs7_all_zero: errors %0d after the zero words, %0d expected", value, 8 + zero_lost);
    check("prbs7_all_zero_errors", zero_lost > 0 && value == 16'(8 + zero_lost),
          "zero words not counted as the ones of the word that broke lock");
    zero_rx = 1'b0;
    repeat (10) @(posedge clk_word);
    read_reg(6'h0a, value);
    check("prbs7_relock", value[1:0] == 2'b01, "no lock after the all-zero stream");

    // Pattern change clears the count and reseeds
    check_pattern("prbs15", 2'd2, 15);
    check_checker("prbs15_locked", 1, 0, 0);
    @(negedge clk_word) flip_bits = 2;
    repeat (10) @(posedge clk_word);
    check_checker("prbs15_errors", 1, 0, 2);
    check_pattern("prbs7_again", 2'd1, 7);
    check_checker("prbs7_again_locked", 1, 0, 0);

    // All-zero stream from a pattern change, never locked
    zero_rx = 1'b1;
    write_reg(6'h00, 16'h0004);
    repeat (40) @(posedge clk_word);
    check_checker("prbs15_zero_from_start", 0, 1, 0);
    zero_rx = 1'b0;

    // Data pattern leaves the checker idle
    write_reg(6'h00, 16'h0000);
    repeat (40) @(posedge clk_word);
    check_checker("data_idle", 0, 0, 0);

    $display("prbs_checks = %0d", checks);
    $display("prbs_failures = %0d", failures);
    $finish;
  end

endmodule
