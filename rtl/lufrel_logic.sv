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
  output logic [5:0]  code_rpu,
  output logic [5:0]  code_rpd,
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

  localparam logic [1:0] PatternPrbs7  = 2'd1;
  localparam logic [1:0] PatternPrbs15 = 2'd2;

  // Registers
  logic        cal_start;
  logic [1:0]  pattern;
  logic        binary;
  logic        precode;
  logic        nrz;
  logic [13:0] fir_m;
  logic [13:0] fir_l;
  logic [15:0] settle;
  logic [15:0] timeout;
  logic [3:0]  cause;
  logic [3:0]  step;
  logic [15:0] check_errors;
  logic        check_locked;
  logic        check_all_zero;
  logic        track_enable;
  logic [14:0] track_interval;
  logic [7:0]  track_passes;
  logic        track_good;
  logic [3:0]  track_cause;
  logic        tracking;

  lufrel_registers u_registers (
    .clk            (clk_word),
    .rst_n          (rst_n),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_write      (reg_write),
    .reg_rdata      (reg_rdata),
    .cal_done       (cal_done),
    .cal_error      (cal_error),
    .cause          (cause),
    .step           (step),
    .code_mpu       (code_mpu),
    .code_mpd       (code_mpd),
    .code_lpu       (code_lpu),
    .code_lpd       (code_lpd),
    .code_rpu       (code_rpu),
    .code_rpd       (code_rpd),
    .cmp_trim       (cmp_trim),
    .check_errors   (check_errors),
    .check_locked   (check_locked),
    .check_all_zero (check_all_zero),
    .track_passes   (track_passes),
    .track_good     (track_good),
    .track_cause    (track_cause),
    .tracking       (tracking),
    .cal_start      (cal_start),
    .pattern        (pattern),
    .binary         (binary),
    .precode        (precode),
    .nrz            (nrz),
    .fir_m          (fir_m),
    .fir_l          (fir_l),
    .settle         (settle),
    .timeout        (timeout),
    .track_enable   (track_enable),
    .track_interval (track_interval)
  );

  // PRBS generators and checker
  logic [31:0] prbs7_word;
  logic [31:0] prbs15_word;

  lufrel_prbs_gen #(
    .Order (7)
  ) u_prbs7 (
    .clk    (clk_word),
    .rst_n  (rst_n),
    .enable (pattern == PatternPrbs7),
    .nrz    (nrz),
    .word   (prbs7_word)
  );

  lufrel_prbs_gen #(
    .Order (15)
  ) u_prbs15 (
    .clk    (clk_word),
    .rst_n  (rst_n),
    .enable (pattern == PatternPrbs15),
    .nrz    (nrz),
    .word   (prbs15_word)
  );

  lufrel_prbs_check u_prbs_check (
    .clk      (clk_word),
    .rst_n    (rst_n),
    .pattern  (pattern),
    .binary   (binary),
    .precode  (precode),
    .nrz      (nrz),
    .rx_word  (rx_word),
    .locked   (check_locked),
    .all_zero (check_all_zero),
    .errors   (check_errors)
  );

  // Comparator synchronisers
  logic [1:0] cmp_sync;

  lufrel_sync #(
    .Width (2)
  ) u_cmp_sync (
    .clk   (clk_word),
    .rst_n (rst_n),
    .d     ({cmp_qb, cmp_q}),
    .q     (cmp_sync)
  );

  // Sequencer and tracking
  logic [1:0] drive;
  logic       track_request;
  logic       pass_end;
  logic       pass_good;
  logic [3:0] pass_cause;

  lufrel_sequencer u_sequencer (
    .clk           (clk_word),
    .rst_n         (rst_n),
    .start         (cal_start),
    .track_request (track_request),
    .settle        (settle),
    .timeout       (timeout),
    .cmp_q         (cmp_sync[0]),
    .cmp_qb        (cmp_sync[1]),
    .code_mpu      (code_mpu),
    .code_mpd      (code_mpd),
    .code_lpu      (code_lpu),
    .code_lpd      (code_lpd),
    .code_rpu      (code_rpu),
    .code_rpd      (code_rpd),
    .cmp_trim      (cmp_trim),
    .sense_sel     (sense_sel),
    .sense_swap    (sense_swap),
    .cmp_strobe    (cmp_strobe),
    .drive         (drive),
    .cal_enable    (cal_enable),
    .cal_done      (cal_done),
    .cal_error     (cal_error),
    .cause         (cause),
    .step          (step),
    .tracking      (tracking),
    .pass_end      (pass_end),
    .pass_good     (pass_good),
    .pass_cause    (pass_cause)
  );

  lufrel_tracking u_tracking (
    .clk        (clk_word),
    .rst_n      (rst_n),
    .enable     (track_enable),
    .interval   (track_interval),
    .cal_done   (cal_done),
    .cal_error  (cal_error),
    .tracking   (tracking),
    .pass_end   (pass_end),
    .pass_good  (pass_good),
    .pass_cause (pass_cause),
    .request    (track_request),
    .passes     (track_passes),
    .last_good  (track_good),
    .last_cause (track_cause)
  );

  // Data path
  logic [15:0] level_msb;
  logic [15:0] level_lsb;

  lufrel_tx_path u_tx_path (
    .clk         (clk_word),
    .rst_n       (rst_n),
    .pattern     (pattern),
    .binary      (binary),
    .precode     (precode),
    .nrz         (nrz),
    .tx_word     (tx_word),
    .prbs7_word  (prbs7_word),
    .prbs15_word (prbs15_word),
    .drive       (drive),
    .fir_m       (fir_m),
    .fir_l       (fir_l),
    .level_msb   (level_msb),
    .level_lsb   (level_lsb),
    .msel        (msel),
    .lsel        (lsel)
  );

  lufrel_half_rate u_half_rate (
    .clk_word  (clk_word),
    .clk_half  (clk_half),
    .rst_n     (rst_n),
    .level_msb (level_msb),
    .level_lsb (level_lsb),
    .line      (line)
  );

endmodule
