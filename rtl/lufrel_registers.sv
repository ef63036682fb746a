// ==============================================================================
// lufrel_registers.sv
// Register block of the logic
// ==============================================================================

module lufrel_registers (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  input  logic        cal_done,
  input  logic        cal_error,
  input  logic [3:0]  cause,
  input  logic [3:0]  step,
  input  logic [5:0]  code_mpu,
  input  logic [5:0]  code_mpd,
  input  logic [5:0]  code_lpu,
  input  logic [5:0]  code_lpd,
  input  logic [5:0]  code_rpu,
  input  logic [5:0]  code_rpd,
  input  logic [6:0]  cmp_trim,
  input  logic [15:0] check_errors,
  input  logic        check_locked,
  input  logic        check_all_zero,
  input  logic [7:0]  track_passes,
  input  logic        track_good,
  input  logic [3:0]  track_cause,
  input  logic        tracking,

  output logic        cal_start,
  output logic [1:0]  pattern,
  output logic        binary,
  output logic        precode,
  output logic        nrz,
  output logic [13:0] fir_m,
  output logic [13:0] fir_l,
  output logic [15:0] settle,
  output logic [15:0] timeout,
  output logic        track_enable,
  output logic [14:0] track_interval
);

  // Addresses
  localparam logic [5:0] AddrControl     = 6'h00;
  localparam logic [5:0] AddrStatus      = 6'h01;
  localparam logic [5:0] AddrCodesM      = 6'h02;
  localparam logic [5:0] AddrCodesL      = 6'h03;
  localparam logic [5:0] AddrTrim        = 6'h04;
  localparam logic [5:0] AddrFirM        = 6'h05;
  localparam logic [5:0] AddrFirL        = 6'h06;
  localparam logic [5:0] AddrSettle      = 6'h07;
  localparam logic [5:0] AddrTimeout     = 6'h08;
  localparam logic [5:0] AddrCheckErrors = 6'h09;
  localparam logic [5:0] AddrCheckStatus = 6'h0a;
  localparam logic [5:0] AddrTrack       = 6'h0b;
  localparam logic [5:0] AddrTrackStatus = 6'h0c;
  localparam logic [5:0] AddrReplica     = 6'h0d;

  // Reset values
  localparam logic [13:0] FirReset     = 14'h0099;
  localparam logic [15:0] SettleReset  = 16'd150;
  localparam logic [15:0] TimeoutReset = 16'd16;

  // Tracking interval floor, in units of 1024 clk_word cycles
  // A pass at the reset SETTLE and TIMEOUT lasts at most 6952 cycles (31
  // decisions, each after up to 15 missed strobes), and 9.8 mW for 6952 of
  // every 278 x 1024 cycles averages 0.00997 pJ/bit at 24 Gb/s.
  localparam logic [14:0] IntervalFloor = 15'd278;

  // A segment never takes pre and post at once, so (1, 1) is stored as main.
  function automatic logic [13:0] legal_selects(logic [13:0] value);
    logic [13:0] selects;
    selects = value;
    for (int segment = 0; segment < 7; segment++) begin
      if (value[2*segment +: 2] == 2'b11) selects[2*segment +: 2] = 2'b00;
    end
    return selects;
  endfunction

  // Writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_start      <= 1'b0;
      pattern        <= 2'd0;
      binary         <= 1'b0;
      precode        <= 1'b0;
      nrz            <= 1'b0;
      fir_m          <= FirReset;
      fir_l          <= FirReset;
      settle         <= SettleReset;
      timeout        <= TimeoutReset;
      track_enable   <= 1'b0;
      track_interval <= IntervalFloor;
    end else begin
      cal_start      <= reg_write && (reg_addr == AddrControl) && reg_wdata[0];
      if (reg_write) begin
        case (reg_addr)
          AddrControl: begin
            pattern <= reg_wdata[2:1];
            binary  <= reg_wdata[3];
            precode <= reg_wdata[4];
            nrz     <= reg_wdata[5];
          end
          AddrFirM:    fir_m   <= legal_selects(reg_wdata[13:0]);
          AddrFirL:    fir_l   <= legal_selects(reg_wdata[13:0]);
          AddrSettle:  settle  <= reg_wdata;
          AddrTimeout: timeout <= reg_wdata;
          AddrTrack: begin
            track_enable   <= reg_wdata[0];
            track_interval <= (reg_wdata[15:1] < IntervalFloor) ? IntervalFloor : reg_wdata[15:1];
          end
          default: ;
        endcase
      end
    end
  end

  // Reads
  // STATUS reads as cleared while a start is on its way to the sequencer, so
  // that a read just after the write never shows the last sequence's result.
  logic       status_done;
  logic       status_error;
  logic [3:0] status_cause;
  logic [3:0] status_step;

  assign status_done  = cal_done && !cal_start;
  assign status_error = cal_error && !cal_start;
  assign status_cause = cal_start ? 4'd0 : cause;
  assign status_step  = cal_start ? 4'd0 : step;

  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      AddrControl:     reg_rdata = {10'b0, nrz, precode, binary, pattern, 1'b0};
      AddrStatus:      reg_rdata = {6'b0, status_step, status_cause, status_error, status_done};
      AddrCodesM:      reg_rdata = {2'b0, code_mpd, 2'b0, code_mpu};
      AddrCodesL:      reg_rdata = {2'b0, code_lpd, 2'b0, code_lpu};
      AddrTrim:        reg_rdata = {9'b0, cmp_trim};
      AddrFirM:        reg_rdata = {2'b0, fir_m};
      AddrFirL:        reg_rdata = {2'b0, fir_l};
      AddrSettle:      reg_rdata = settle;
      AddrTimeout:     reg_rdata = timeout;
      AddrCheckErrors: reg_rdata = check_errors;
      AddrCheckStatus: reg_rdata = {14'b0, check_all_zero, check_locked};
      AddrTrack:       reg_rdata = {track_interval, track_enable};
      AddrTrackStatus: reg_rdata = {2'b0, tracking, track_cause, track_good, track_passes};
      AddrReplica:     reg_rdata = {2'b0, code_rpd, 2'b0, code_rpu};
      default:         reg_rdata = '0;
    endcase
  end

endmodule
