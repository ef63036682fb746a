// ==============================================================================
// lufrel_prbs_gen.sv
// PRBS generator, 32 bits a word cycle
// ==============================================================================

module lufrel_prbs_gen #(
  parameter int unsigned Order = 7
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        nrz,
  output logic [31:0] word
);

  // Recurrence of x^Order + x^(Order-1) + 1, oldest bit first
  localparam logic [Order-1:0] Seed = '1;

  logic [Order-1:0]    state_q;
  logic [Order+31:0]   history;
  logic [31:0]         serial;

  always_comb begin
    history          = '0;
    history[Order-1:0] = state_q;
    for (int unsigned n = Order; n < Order + 32; n++) begin
      history[n] = history[n-Order] ^ history[n-Order+1];
    end
    serial = history[Order+31:Order];
  end

  // Serial bit 2k on word bit 2k+1, so each symbol sends the PRBS in order.
  // NRZ takes 16 bits a word, serial bit k on both bits of symbol k.
  always_comb begin
    for (int unsigned k = 0; k < 16; k++) begin
      word[2*k+1] = nrz ? serial[k] : serial[2*k];
      word[2*k]   = nrz ? serial[k] : serial[2*k+1];
    end
  end

  // Held at the seed while not selected, so every pattern change reseeds
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= Seed;
    end else if (enable && nrz) begin
      state_q <= history[Order+15:16];
    end else if (enable) begin
      state_q <= history[Order+31:32];
    end else begin
      state_q <= Seed;
    end
  end

endmodule
