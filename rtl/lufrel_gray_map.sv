// ==============================================================================
// lufrel_gray_map.sv
// Gray mapping of a word into symbol levels
// ==============================================================================

module lufrel_gray_map (
  input  logic [31:0] word,
  output logic [15:0] level_msb,
  output logic [15:0] level_lsb
);

  // Pairs 00, 01, 11, 10 to levels 0, 1, 2, 3, first bit 2k+1
  always_comb begin
    for (int unsigned k = 0; k < 16; k++) begin
      level_msb[k] = word[2*k+1];
      level_lsb[k] = word[2*k+1] ^ word[2*k];
    end
  end

endmodule
