// ==============================================================================
// lufrel_precoder.sv
// 1/(1+D) mod 4 precoder over the symbol stream
// ==============================================================================

module lufrel_precoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] in_msb,
  input  logic [15:0] in_lsb,
  output logic [15:0] out_msb,
  output logic [15:0] out_lsb
);

  // y(k) = x(k) - y(k-1) mod 4 is taken as y(k) = (-1)^k (S(k) - y(-1)), where
  // S(k) is the sum of (-1)^j x(j) over j <= k. The sums are a log-depth prefix
  // tree of 2-bit adders, because a 16-deep ripple does not close at clk_word.
  logic [1:0] last_q;
  logic [1:0] term   [16];
  logic [1:0] prefix [5][16];
  logic [1:0] offset [16];
  logic [1:0] coded  [16];

  always_comb begin
    for (int unsigned k = 0; k < 16; k++) begin
      term[k]      = (k % 2 == 1) ? 2'(-{in_msb[k], in_lsb[k]}) : {in_msb[k], in_lsb[k]};
      prefix[0][k] = term[k];
    end

    for (int unsigned level = 0; level < 4; level++) begin
      for (int unsigned k = 0; k < 16; k++) begin
        if (k >= (1 << level)) begin
          prefix[level+1][k] = prefix[level][k] + prefix[level][k - (1 << level)];
        end else begin
          prefix[level+1][k] = prefix[level][k];
        end
      end
    end

    for (int unsigned k = 0; k < 16; k++) begin
      offset[k] = prefix[4][k] - last_q;
      coded[k]  = (k % 2 == 1) ? 2'(-offset[k]) : offset[k];
      out_msb[k] = enable ? coded[k][1] : in_msb[k];
      out_lsb[k] = enable ? coded[k][0] : in_lsb[k];
    end
  end

  // Last symbol sent, precoded or not, so that a mode change carries on from it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_q <= '0;
    end else begin
      last_q <= {out_msb[15], out_lsb[15]};
    end
  end

endmodule
