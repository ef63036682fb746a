// ==============================================================================
// lufrel_prbs_check.sv
// Self-synchronising PRBS7 and PRBS15 checker
// ==============================================================================

module lufrel_prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  pattern,
  input  logic [31:0] rx_word,
  output logic        locked,
  output logic        all_zero,
  output logic [15:0] errors
);

  localparam logic [1:0] PatternPrbs7  = 2'd1;
  localparam logic [1:0] PatternPrbs15 = 2'd2;
  localparam int unsigned LossErrors   = 8;

  logic        active;
  logic        prbs15;
  logic [1:0]  pattern_q;
  logic        changed;

  assign active  = (pattern == PatternPrbs7) || (pattern == PatternPrbs15);
  assign prbs15  = (pattern == PatternPrbs15);
  assign changed = (pattern != pattern_q);

  // Serial order of the received word
  logic [31:0] serial;

  always_comb begin
    for (int unsigned k = 0; k < 16; k++) begin
      serial[2*k]   = rx_word[2*k+1];
      serial[2*k+1] = rx_word[2*k];
    end
  end

  // Prediction from the received bits, used to acquire lock
  logic [14:0] received_q;
  logic        received_valid_q;
  logic [46:0] received_line;
  logic [31:0] predicted;

  always_comb begin
    received_line = {serial, received_q};
    for (int unsigned j = 0; j < 32; j++) begin
      if (prbs15) begin
        predicted[j] = received_line[j] ^ received_line[j+1];
      end else begin
        predicted[j] = received_line[j+8] ^ received_line[j+9];
      end
    end
  end

  // Local generator, free-running once locked
  logic [14:0] local_q;
  logic [46:0] local_line;

  always_comb begin
    local_line        = '0;
    local_line[14:0]  = local_q;
    for (int unsigned j = 0; j < 32; j++) begin
      if (prbs15) begin
        local_line[15+j] = local_line[j] ^ local_line[j+1];
      end else begin
        local_line[15+j] = local_line[j+8] ^ local_line[j+9];
      end
    end
  end

  // Error counts of this word
  logic [31:0] acquire_diff;
  logic [31:0] track_diff;
  logic [5:0]  acquire_count;
  logic [5:0]  track_count;
  logic        word_zero;

  assign acquire_diff = serial ^ predicted;
  assign track_diff   = serial ^ local_line[46:15];
  assign word_zero    = (rx_word == '0);

  always_comb begin
    acquire_count = '0;
    track_count   = '0;
    for (int unsigned j = 0; j < 32; j++) begin
      acquire_count = acquire_count + 6'(acquire_diff[j]);
      track_count   = track_count + 6'(track_diff[j]);
    end
  end

  // An all-zero word satisfies the recurrence, so it never acquires lock
  logic        acquire;
  logic        lose;
  logic [16:0] errors_sum;

  assign acquire    = active && !locked && received_valid_q && !word_zero && (acquire_count == '0);
  assign lose       = locked && (word_zero || (track_count > 6'(LossErrors)));
  assign errors_sum = {1'b0, errors} + {11'b0, track_count};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pattern_q        <= '0;
      received_q       <= '0;
      received_valid_q <= 1'b0;
      local_q          <= '0;
      locked           <= 1'b0;
      all_zero         <= 1'b0;
      errors           <= '0;
    end else begin
      pattern_q <= pattern;

      if (changed || !active) begin
        received_q       <= '0;
        received_valid_q <= 1'b0;
        local_q          <= '0;
        locked           <= 1'b0;
        all_zero         <= 1'b0;
        errors           <= '0;
      end else begin
        received_q       <= serial[31:17];
        received_valid_q <= 1'b1;
        all_zero         <= word_zero;

        if (acquire) begin
          locked  <= 1'b1;
          local_q <= serial[31:17];
        end else if (locked) begin
          locked  <= !lose;
          local_q <= local_line[46:32];
          errors  <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
        end
      end
    end
  end

endmodule
