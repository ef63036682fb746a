// ==============================================================================
// lufrel_logic.sv
// Logic top of the Lufrel transmitter slice
// ==============================================================================

module lufrel_logic (
  input  logic        clk_word,
  input  logic        clk_half,
  input  logic        rst_n,

  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  input  logic [31:0] tx_word,
  input  logic [31:0] rx_word,
  output logic [15:0] line,

  output logic [5:0]  code_mpu,
  output logic [5:0]  code_mpd,
  output logic [5:0]  code_lpu,
  output logic [5:0]  code_lpd,
  output logic [13:0] msel,
  output logic [13:0] lsel,

  output logic [6:0]  cmp_trim,
  output logic [1:0]  sense_sel,
  output logic        sense_swap,
  output logic        cmp_strobe,
  input  logic        cmp_q,
  input  logic        cmp_qb,

  output logic        cal_enable,
  output logic        cal_done,
  output logic        cal_error
);

  // Placeholder body
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      code_mpu   <= 6'd32;
      code_mpd   <= 6'd32;
      code_lpu   <= 6'd32;
      code_lpd   <= 6'd32;
      msel       <= 14'h0099;
      lsel       <= 14'h0099;
      cmp_trim   <= 7'd64;
      sense_sel  <= 2'd0;
      sense_swap <= 1'b0;
      cmp_strobe <= 1'b0;
      cal_enable <= 1'b0;
      cal_done   <= 1'b0;
      cal_error  <= 1'b0;
    end else begin
      cmp_strobe <= cmp_q ^ cmp_qb ^ reg_write;
    end
  end

  always_ff @(posedge clk_half or negedge rst_n) begin
    if (!rst_n) begin
      line <= '0;
    end else begin
      line <= tx_word[15:0] ^ rx_word[15:0];
    end
  end

  assign reg_rdata = {reg_wdata[15:6], reg_addr};

endmodule
