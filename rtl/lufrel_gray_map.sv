// ==============================================================================
// lufrel_gray_map.sv
// Gray or binary mapping of a word into symbol levels
// ==============================================================================

module lufrel_gray_map (
  input  logic        binary,
  input  logic [31:0] word,
  output logic [15:0] level_msb,
  output logic [15:0] level_lsb
);

  // Gray pairs 00, 01, 11, 10 or binary pairs 00, 01, 10, 11 to levels 0 to 3, first bit 2k+1
  always_comb begin
    for (int unsigned k = 0; k < 16; k++) begin
      level_msb[k] = word[2*k+1];
      level_lsb[k] = binary ? word[2*k] : (word[2*k+1] ^ word[2*k]);
    end
  end

endmodule
