// ==============================================================================
// lufrel_prbs_check.sv
// Self-synchronising PRBS7 and PRBS15 checker
// ==============================================================================

module lufrel_prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  pattern,
  input  logic        binary,
  input  logic        precode,
  input  logic        nrz,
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
  logic [2:0]  mode_q;
  logic        changed;

  assign active  = (pattern == PatternPrbs7) || (pattern == PatternPrbs15);
  assign prbs15  = (pattern == PatternPrbs15);
  assign changed = (pattern != pattern_q) || ({nrz, precode, binary} != mode_q);

  // Received levels, each packed as its Gray pair
  logic [1:0]  level      [16];
  logic [1:0]  decoded    [16];
  logic [1:0]  last_level_q;
  logic [31:0] serial_pam4;
  logic [15:0] serial_nrz;
  logic [31:0] serial;
  logic [31:0] valid;

  // Precoding undone by x(k) = y(k) + y(k-1) mod 4, then the map undone
  always_comb begin
    for (int unsigned k = 0; k < 16; k++) begin
      level[k] = {rx_word[2*k+1], rx_word[2*k+1] ^ rx_word[2*k]};
    end

    for (int unsigned k = 0; k < 16; k++) begin
      if (precode) begin
        decoded[k] = level[k] + ((k == 0) ? last_level_q : level[k-1]);
      end else begin
        decoded[k] = level[k];
      end
      serial_pam4[2*k]   = decoded[k][1];
      serial_pam4[2*k+1] = binary ? decoded[k][0] : (decoded[k][1] ^ decoded[k][0]);
      serial_nrz[k]      = level[k][1];
    end

    serial = nrz ? {16'b0, serial_nrz} : serial_pam4;
    valid  = nrz ? 32'h0000ffff : 32'hffffffff;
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

  assign acquire_diff = (serial ^ predicted) & valid;
  assign track_diff   = (serial ^ local_line[46:15]) & valid;
  assign word_zero    = (serial == '0);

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
  logic [14:0] received_next;
  logic [14:0] local_next;

  // NRZ brings 16 bits a word
  assign received_next = nrz ? received_line[30:16] : received_line[46:32];
  assign local_next    = nrz ? local_line[30:16] : local_line[46:32];

  assign acquire    = active && !locked && received_valid_q && !word_zero && (acquire_count == '0);
  assign lose       = locked && (word_zero || (track_count > 6'(LossErrors)));
  assign errors_sum = {1'b0, errors} + {11'b0, track_count};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pattern_q        <= '0;
      mode_q           <= '0;
      last_level_q     <= '0;
      received_q       <= '0;
      received_valid_q <= 1'b0;
      local_q          <= '0;
      locked           <= 1'b0;
      all_zero         <= 1'b0;
      errors           <= '0;
    end else begin
      pattern_q    <= pattern;
      mode_q       <= {nrz, precode, binary};
      last_level_q <= level[15];

      if (changed || !active) begin
        received_q       <= '0;
        received_valid_q <= 1'b0;
        local_q          <= '0;
        locked           <= 1'b0;
        all_zero         <= 1'b0;
        errors           <= '0;
      end else begin
        received_q       <= received_next;
        received_valid_q <= 1'b1;
        all_zero         <= word_zero;

        if (acquire) begin
          locked  <= 1'b1;
          local_q <= received_next;
        end else if (locked) begin
          locked  <= !lose;
          local_q <= local_next;
          errors  <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
        end
      end
    end
  end

endmodule
