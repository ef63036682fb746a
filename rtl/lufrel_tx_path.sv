// ==============================================================================
// lufrel_tx_path.sv
// Word source, mapping, precoder, driver states and tap selects
// ==============================================================================

module lufrel_tx_path (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [1:0]  pattern,
  input  logic        binary,
  input  logic        precode,
  input  logic        nrz,
  input  logic [31:0] tx_word,
  input  logic [31:0] prbs7_word,
  input  logic [31:0] prbs15_word,
  input  logic [1:0]  drive,
  input  logic [13:0] fir_m,
  input  logic [13:0] fir_l,

  output logic [15:0] level_msb,
  output logic [15:0] level_lsb,
  output logic [13:0] msel,
  output logic [13:0] lsel
);

  localparam logic [1:0] PatternPrbs7  = 2'd1;
  localparam logic [1:0] PatternPrbs15 = 2'd2;

  localparam logic [1:0] DriveLevel3   = 2'd1;
  localparam logic [1:0] DriveLevel0   = 2'd2;
  localparam logic [1:0] DriveTrim     = 2'd3;

  // Every segment on main, and MSB segments 0 and 4 (5/20) on pre for the trim
  localparam logic [13:0] SelectMain   = 14'h0000;
  localparam logic [13:0] SelectTrim   = 14'h0101;
  localparam logic [13:0] FirReset     = 14'h0099;

  // Word source
  logic [31:0] word;

  always_comb begin
    case (pattern)
      PatternPrbs7:  word = prbs7_word;
      PatternPrbs15: word = prbs15_word;
      default:       word = tx_word;
    endcase
  end

  // Mapping and precoding
  logic [15:0] mapped_msb;
  logic [15:0] mapped_lsb;
  logic [15:0] coded_msb;
  logic [15:0] coded_lsb;
  logic [15:0] data_msb;
  logic [15:0] data_lsb;

  lufrel_gray_map u_gray_map (
    .binary    (binary),
    .word      (word),
    .level_msb (mapped_msb),
    .level_lsb (mapped_lsb)
  );

  lufrel_precoder u_precoder (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (precode && !nrz),
    .in_msb  (mapped_msb),
    .in_lsb  (mapped_lsb),
    .out_msb (coded_msb),
    .out_lsb (coded_lsb)
  );

  // NRZ sets both level bits from the first bit of each pair, levels 0 and 3 only
  always_comb begin
    for (int unsigned k = 0; k < 16; k++) begin
      data_msb[k] = nrz ? word[2*k+1] : coded_msb[k];
      data_lsb[k] = nrz ? word[2*k+1] : coded_lsb[k];
    end
  end

  // Driver state
  logic [15:0] level_msb_d;
  logic [15:0] level_lsb_d;
  logic [13:0] msel_d;
  logic [13:0] lsel_d;

  always_comb begin
    case (drive)
      DriveLevel3: begin
        level_msb_d = '1;
        level_lsb_d = '1;
        msel_d      = SelectMain;
        lsel_d      = SelectMain;
      end
      DriveLevel0: begin
        level_msb_d = '0;
        level_lsb_d = '0;
        msel_d      = SelectMain;
        lsel_d      = SelectMain;
      end
      DriveTrim: begin
        level_msb_d = '0;
        level_lsb_d = '1;
        msel_d      = SelectTrim;
        lsel_d      = SelectMain;
      end
      default: begin
        level_msb_d = data_msb;
        level_lsb_d = data_lsb;
        msel_d      = fir_m;
        lsel_d      = fir_l;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level_msb <= '0;
      level_lsb <= '0;
      msel      <= FirReset;
      lsel      <= FirReset;
    end else begin
      level_msb <= level_msb_d;
      level_lsb <= level_lsb_d;
      msel      <= msel_d;
      lsel      <= lsel_d;
    end
  end

endmodule
