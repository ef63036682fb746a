// ==============================================================================
// lufrel_half_rate.sv
// RTL 2:1 stage from clk_word to clk_half
// ==============================================================================

module lufrel_half_rate (
  input  logic        clk_word,
  input  logic        clk_half,
  input  logic        rst_n,
  input  logic [15:0] level_msb,
  input  logic [15:0] level_lsb,
  output logic [15:0] line
);

  // Word phase
  logic word_phase_q;
  logic half_phase_q;
  logic first_half;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      word_phase_q <= 1'b0;
    end else begin
      word_phase_q <= ~word_phase_q;
    end
  end

  // The clk_half rise between two clk_word rises sees the phase just toggled
  // and sends symbols 0 to 7. The rise aligned with clk_word still sees the
  // old phase and the old word, and sends symbols 8 to 15 of it.
  always_ff @(posedge clk_half or negedge rst_n) begin
    if (!rst_n) begin
      half_phase_q <= 1'b0;
    end else begin
      half_phase_q <= word_phase_q;
    end
  end

  assign first_half = word_phase_q ^ half_phase_q;

  // Latch mux j takes symbol j on d0 and symbol j+4 on d1
  logic [15:0] line_d;

  always_comb begin
    for (int unsigned j = 0; j < 4; j++) begin
      if (first_half) begin
        line_d[2*j]     = level_msb[j];
        line_d[2*j+1]   = level_msb[j+4];
        line_d[8+2*j]   = level_lsb[j];
        line_d[8+2*j+1] = level_lsb[j+4];
      end else begin
        line_d[2*j]     = level_msb[8+j];
        line_d[2*j+1]   = level_msb[12+j];
        line_d[8+2*j]   = level_lsb[8+j];
        line_d[8+2*j+1] = level_lsb[12+j];
      end
    end
  end

  always_ff @(posedge clk_half or negedge rst_n) begin
    if (!rst_n) begin
      line <= '0;
    end else begin
      line <= line_d;
    end
  end

endmodule
