// ==============================================================================
// lufrel_sequencer.sv
// Calibration and trim sequencer with time-outs
// ==============================================================================

module lufrel_sequencer (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start,
  input  logic        track_request,
  input  logic [15:0] settle,
  input  logic [15:0] timeout,
  input  logic        cmp_q,
  input  logic        cmp_qb,

  output logic [5:0]  code_mpu,
  output logic [5:0]  code_mpd,
  output logic [5:0]  code_lpu,
  output logic [5:0]  code_lpd,
  output logic [5:0]  code_rpu,
  output logic [5:0]  code_rpd,
  output logic [6:0]  cmp_trim,
  output logic [1:0]  sense_sel,
  output logic        sense_swap,
  output logic        cmp_strobe,
  output logic [1:0]  drive,
  output logic        cal_enable,
  output logic        cal_done,
  output logic        cal_error,
  output logic [3:0]  cause,
  output logic [3:0]  step,

  output logic        tracking,
  output logic        pass_end,
  output logic        pass_good,
  output logic [3:0]  pass_cause
);

  // Steps
  localparam logic [3:0] StepOffset    = 4'd0;
  localparam logic [3:0] StepSelfTest  = 4'd1;
  localparam logic [3:0] StepPullUp    = 4'd2;
  localparam logic [3:0] StepPullDown  = 4'd3;
  localparam logic [3:0] StepRatio     = 4'd4;
  localparam logic [3:0] StepMission   = 4'd5;

  // Error causes
  localparam logic [3:0] CauseNone     = 4'd0;
  localparam logic [3:0] CauseOffset   = 4'd1;
  localparam logic [3:0] CauseSelfTest = 4'd2;
  localparam logic [3:0] CausePullUp   = 4'd3;
  localparam logic [3:0] CausePullDown = 4'd4;
  localparam logic [3:0] CauseRatio    = 4'd5;
  localparam logic [3:0] CauseTimeout  = 4'd6;

  // Sensed pairs
  localparam logic [1:0] SenseHalf     = 2'd0;
  localparam logic [1:0] SenseNodeA    = 2'd1;
  localparam logic [1:0] SenseNodeB    = 2'd2;
  localparam logic [1:0] SensePads     = 2'd3;

  // Driver states
  localparam logic [1:0] DriveMission  = 2'd0;
  localparam logic [1:0] DriveLevel3   = 2'd1;
  localparam logic [1:0] DriveLevel0   = 2'd2;
  localparam logic [1:0] DriveTrim     = 2'd3;

  // Mid-codes and fixed waits
  // The lines reach the pins two cycles after the driver state, so the
  // settling time counts from there. A swap moves no node and waits one
  // strobe period.
  localparam logic [6:0]  TrimMid      = 7'd64;
  localparam logic [5:0]  CodeMid      = 6'd32;
  localparam logic [16:0] LineLatency  = 17'd2;
  localparam logic [16:0] SwapSettle   = 17'd8;

  typedef enum logic [2:0] {
    PhaseStart,
    PhaseSettle,
    PhaseDecide,
    PhaseError,
    PhaseMission
  } phase_e;

  // State
  phase_e      phase_q, phase_d;
  logic [3:0]  step_d;
  logic [2:0]  bit_q, bit_d;
  logic [1:0]  pair_q, pair_d;
  logic        first_q, first_d;
  logic [6:0]  trial_q, trial_d;
  logic [16:0] wait_q, wait_d;
  logic        short_q, short_d;
  logic        armed_q, armed_d;
  logic [15:0] miss_q, miss_d;
  logic [2:0]  strobe_count_q;
  logic [3:0]  step_q;
  logic        tracking_d;

  logic [5:0]  code_mpu_d, code_mpd_d, code_lpu_d, code_lpd_d;
  logic [5:0]  code_rpu_d, code_rpd_d;
  logic [6:0]  cmp_trim_d;
  logic [1:0]  sense_sel_d;
  logic        sense_swap_d;
  logic [1:0]  drive_d;
  logic        cal_enable_d, cal_done_d, cal_error_d;
  logic [3:0]  cause_d;
  logic        pass_end_d, pass_good_d;
  logic [3:0]  pass_cause_d;

  // The end of a pass reaches the tracking status on the edge that ends it
  assign pass_end   = pass_end_d;
  assign pass_good  = pass_good_d;
  assign pass_cause = pass_cause_d;

  // STATUS shows mission while a tracking pass runs
  assign step = tracking ? StepMission : step_q;

  // Strobe timing
  // The strobe is high while the count is 1 to 4. The first flop of the
  // synchroniser takes the outputs at the fall, so the decision of that
  // strobe is seen while the count is 6. The sequence starts when the count
  // wraps, so the strobe keeps whole pulses through a restart.
  logic strobe_rise;
  logic sample;

  assign strobe_rise = (strobe_count_q == 3'd0);
  assign sample      = (strobe_count_q == 3'd6);

  // Decision of the first node above the second
  logic valid;
  logic above;

  assign valid = cmp_q ^ cmp_qb;
  assign above = cmp_q ^ sense_swap;

  // Decision of a search bit
  logic       resolved;
  logic       lower;
  logic [6:0] bit_mask;
  logic [6:0] trial_taken;
  logic [6:0] search_top;

  always_comb begin
    resolved = 1'b0;
    lower    = 1'b0;
    case (step_q)
      StepOffset: begin
        resolved = 1'b1;
        lower    = above;
      end
      StepPullUp, StepPullDown, StepRatio: begin
        resolved = sense_swap;
        // A disagreeing pair keeps the bit
        if (first_q == above) begin
          lower = (step_q == StepPullDown) ? !above : above;
        end
      end
      default: ;
    endcase
  end

  assign bit_mask    = 7'd1 << bit_q;
  assign trial_taken = lower ? (trial_q & ~bit_mask) : trial_q;
  assign search_top  = (step_q == StepOffset) ? 7'd127 : 7'd63;

  // Strong side of the code step
  // The search ends on the last code whose network is still weaker than its
  // target. The pull-up and pull-down searches take the code above it, so
  // that a side sits up to one step below the reference and one step of
  // tracking lag as the part warms lands inside the range on the high side.
  logic       search_rail;
  logic [5:0] strong_code;

  assign search_rail = (trial_taken == '0) || (trial_taken == search_top);
  assign strong_code = search_rail ? trial_taken[5:0] : trial_taken[5:0] + 6'd1;

  // Ratio trim offset t - 32 on both LSB codes
  function automatic logic signed [7:0] lsb_code(logic [5:0] msb_code, logic [5:0] t);
    return $signed({2'b0, msb_code}) + $signed({2'b0, t}) - 8'sd32;
  endfunction

  function automatic logic [5:0] clamp_code(logic signed [7:0] code);
    if (code < 0) begin
      return 6'd0;
    end else if (code > 63) begin
      return 6'd63;
    end
    return code[5:0];
  endfunction

  logic signed [7:0] final_pu;
  logic signed [7:0] final_pd;
  logic              final_out_of_range;

  assign final_pu           = lsb_code(code_mpu, trial_taken[5:0]);
  assign final_pd           = lsb_code(code_mpd, trial_taken[5:0]);
  assign final_out_of_range = (final_pu < 0) || (final_pu > 63) ||
                              (final_pd < 0) || (final_pd > 63);

  // Entry of a tracking pass and end of a search
  logic pass_start;
  logic search_end;

  assign pass_start = (phase_q == PhaseMission) && track_request && (strobe_count_q == 3'd7);
  assign search_end = (phase_q == PhaseDecide) && sample && armed_q && valid && resolved && (bit_q == 3'd0);

  // Next state
  always_comb begin
    phase_d      = phase_q;
    step_d       = step_q;
    bit_d        = bit_q;
    pair_d       = pair_q;
    first_d      = first_q;
    trial_d      = trial_q;
    wait_d       = wait_q;
    short_d      = short_q;
    armed_d      = armed_q;
    miss_d       = miss_q;
    sense_sel_d  = sense_sel;
    sense_swap_d = sense_swap;
    drive_d      = drive;
    cal_enable_d = cal_enable;
    cal_done_d   = cal_done;
    cal_error_d  = cal_error;
    cause_d      = cause;
    tracking_d   = tracking;
    pass_end_d   = 1'b0;
    pass_good_d  = 1'b0;
    pass_cause_d = CauseNone;

    case (phase_q)
      PhaseStart: begin
        if (strobe_count_q == 3'd7) begin
          phase_d      = PhaseSettle;
          step_d       = StepOffset;
          bit_d        = 3'd6;
          pair_d       = 2'd0;
          trial_d      = TrimMid;
          wait_d       = '0;
          short_d      = 1'b0;
          sense_sel_d  = SenseHalf;
          sense_swap_d = 1'b0;
          drive_d      = DriveMission;
          cal_enable_d = 1'b1;
          cal_done_d   = 1'b0;
          cal_error_d  = 1'b0;
          cause_d      = CauseNone;
        end
      end

      // Steps 0, 2 and 3 on the replicas, with the data running
      PhaseMission: begin
        if (pass_start) begin
          phase_d      = PhaseSettle;
          step_d       = StepOffset;
          bit_d        = 3'd6;
          trial_d      = TrimMid;
          wait_d       = '0;
          short_d      = 1'b0;
          sense_sel_d  = SenseHalf;
          sense_swap_d = 1'b0;
          cal_enable_d = 1'b1;
          tracking_d   = 1'b1;
        end
      end

      PhaseSettle: begin
        wait_d = wait_q + 17'd1;
        if (wait_d >= (short_q ? SwapSettle : {1'b0, settle} + LineLatency)) begin
          phase_d = PhaseDecide;
          armed_d = 1'b0;
          miss_d  = '0;
        end
      end

      PhaseDecide: begin
        if (strobe_rise) begin
          armed_d = 1'b1;
        end

        if (sample && armed_q && !valid) begin
          miss_d = miss_q + 16'd1;
          if (miss_d >= timeout) begin
            phase_d = PhaseError;
            cause_d = CauseTimeout;
          end
        end

        if (sample && armed_q && valid) begin
          wait_d  = '0;
          short_d = 1'b0;
          phase_d = PhaseSettle;

          case (step_q)
            StepOffset: ;

            StepSelfTest: begin
              if (above != !pair_q[1]) begin
                phase_d = PhaseError;
                cause_d = CauseSelfTest;
              end else begin
                pair_d = pair_q + 2'd1;
                case (pair_q)
                  2'd0: begin
                    sense_swap_d = 1'b1;
                    short_d      = 1'b1;
                  end
                  2'd1: begin
                    drive_d = DriveLevel0;
                  end
                  2'd2: begin
                    sense_swap_d = 1'b0;
                    short_d      = 1'b1;
                  end
                  default: begin
                    step_d      = StepPullUp;
                    bit_d       = 3'd5;
                    trial_d     = {1'b0, CodeMid};
                    sense_sel_d = SenseNodeA;
                    drive_d     = DriveMission;
                  end
                endcase
              end
            end

            default: begin
              if (!sense_swap) begin
                first_d      = above;
                sense_swap_d = 1'b1;
                short_d      = 1'b1;
              end else begin
                sense_swap_d = 1'b0;
              end
            end
          endcase

          // Binary search
          if (resolved) begin
            trial_d = trial_taken;

            if (bit_q != 3'd0) begin
              bit_d   = bit_q - 3'd1;
              trial_d = trial_taken | (bit_mask >> 1);
            end else if (search_rail) begin
              phase_d = PhaseError;
              case (step_q)
                StepOffset:   cause_d = CauseOffset;
                StepPullUp:   cause_d = CausePullUp;
                StepPullDown: cause_d = CausePullDown;
                default:      cause_d = CauseRatio;
              endcase
            end else begin
              case (step_q)
                StepOffset: begin
                  if (tracking) begin
                    step_d      = StepPullUp;
                    bit_d       = 3'd5;
                    trial_d     = {1'b0, CodeMid};
                    sense_sel_d = SenseNodeA;
                  end else begin
                    step_d      = StepSelfTest;
                    pair_d      = 2'd0;
                    sense_sel_d = SensePads;
                    drive_d     = DriveLevel3;
                  end
                end
                StepPullUp: begin
                  step_d      = StepPullDown;
                  bit_d       = 3'd5;
                  trial_d     = {1'b0, CodeMid};
                  sense_sel_d = SenseNodeB;
                end
                StepPullDown: begin
                  if (tracking) begin
                    step_d      = StepMission;
                    phase_d     = PhaseMission;
                    pass_end_d  = 1'b1;
                    pass_good_d = 1'b1;
                  end else begin
                    step_d      = StepRatio;
                    bit_d       = 3'd5;
                    trial_d     = {1'b0, CodeMid};
                    sense_sel_d = SensePads;
                    drive_d     = DriveTrim;
                  end
                end
                default: begin
                  if (final_out_of_range) begin
                    phase_d = PhaseError;
                    cause_d = CauseRatio;
                  end else begin
                    step_d = StepMission;
                    phase_d = PhaseMission;
                  end
                end
              endcase
            end
          end
        end
      end

      default: ;
    endcase

    // A failed pass leaves the start-up status and the driver codes as they were
    if (tracking && phase_d == PhaseError) begin
      phase_d      = PhaseMission;
      step_d       = StepMission;
      pass_end_d   = 1'b1;
      pass_good_d  = 1'b0;
      pass_cause_d = cause_d;
      cause_d      = cause;
    end

    // Leaving the sequence
    if (phase_d == PhaseError) begin
      cal_error_d  = 1'b1;
      cal_enable_d = 1'b0;
      sense_sel_d  = SenseHalf;
      sense_swap_d = 1'b0;
      drive_d      = DriveMission;
    end else if (phase_d == PhaseMission) begin
      tracking_d   = 1'b0;
      cal_done_d   = 1'b1;
      cal_enable_d = 1'b0;
      sense_sel_d  = SenseHalf;
      sense_swap_d = 1'b0;
      drive_d      = DriveMission;
    end

    // A start clears the status on the edge that takes it
    if (start) begin
      phase_d     = PhaseStart;
      step_d      = StepOffset;
      tracking_d  = 1'b0;
      pass_end_d  = 1'b0;
      cal_done_d  = 1'b0;
      cal_error_d = 1'b0;
      cause_d     = CauseNone;
    end
  end

  // Codes of the search
  // The last decision of a step writes its code while the next step loads
  // its own mid-code. Steps 2 and 3 search on the replica lines alone. At
  // start-up the driver takes each search's result on its last decision, and
  // a tracking pass moves the driver only on its last decision, by one step.
  logic [6:0] search_code;
  logic [5:0] found_code;

  assign search_code = (step_d == step_q) ? trial_d : trial_taken;
  assign found_code  = (step_d == step_q) ? trial_d[5:0] : strong_code;

  // One step toward the code found
  function automatic logic signed [7:0] toward(logic [5:0] code, logic [5:0] target);
    if (target > code) begin
      return 8'sd1;
    end else if (target < code) begin
      return -8'sd1;
    end
    return 8'sd0;
  endfunction

  function automatic logic [5:0] moved(logic [5:0] code, logic signed [7:0] delta);
    return clamp_code($signed({2'b0, code}) + delta);
  endfunction

  logic              pass_update;
  logic signed [7:0] step_pu;
  logic signed [7:0] step_pd;

  assign pass_update = tracking && pass_end_d && pass_good_d;
  assign step_pu     = toward(code_mpu, code_rpu);
  assign step_pd     = toward(code_mpd, strong_code);

  always_comb begin
    code_mpu_d = code_mpu;
    code_mpd_d = code_mpd;
    code_lpu_d = code_lpu;
    code_lpd_d = code_lpd;
    code_rpu_d = code_rpu;
    code_rpd_d = code_rpd;
    cmp_trim_d = cmp_trim;

    if (phase_q == PhaseStart) begin
      code_mpu_d = CodeMid;
      code_mpd_d = CodeMid;
      code_lpu_d = CodeMid;
      code_lpd_d = CodeMid;
      code_rpu_d = CodeMid;
      code_rpd_d = CodeMid;
      cmp_trim_d = TrimMid;
    end else if (pass_start) begin
      code_rpu_d = CodeMid;
      code_rpd_d = CodeMid;
      cmp_trim_d = TrimMid;
    end else if (phase_q == PhaseDecide) begin
      case (step_q)
        StepOffset: begin
          cmp_trim_d = search_code;
        end
        StepPullUp: begin
          code_rpu_d = found_code;
          if (search_end && !tracking) begin
            code_mpu_d = found_code;
            code_lpu_d = found_code;
          end
        end
        StepPullDown: begin
          code_rpd_d = found_code;
          if (search_end && !tracking) begin
            code_mpd_d = found_code;
            code_lpd_d = found_code;
          end
        end
        StepRatio: begin
          code_lpu_d = clamp_code(lsb_code(code_mpu, search_code[5:0]));
          code_lpd_d = clamp_code(lsb_code(code_mpd, search_code[5:0]));
        end
        default: ;
      endcase

      // Tracking step of the driver, on one clk_word edge
      if (pass_update) begin
        code_mpu_d = moved(code_mpu, step_pu);
        code_lpu_d = moved(code_lpu, step_pu);
        code_mpd_d = moved(code_mpd, step_pd);
        code_lpd_d = moved(code_lpd, step_pd);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_q        <= PhaseStart;
      step_q         <= StepOffset;
      bit_q          <= 3'd6;
      pair_q         <= 2'd0;
      first_q        <= 1'b0;
      trial_q        <= TrimMid;
      wait_q         <= '0;
      short_q        <= 1'b0;
      armed_q        <= 1'b0;
      miss_q         <= '0;
      strobe_count_q <= '0;
      code_mpu       <= CodeMid;
      code_mpd       <= CodeMid;
      code_lpu       <= CodeMid;
      code_lpd       <= CodeMid;
      code_rpu       <= CodeMid;
      code_rpd       <= CodeMid;
      cmp_trim       <= TrimMid;
      sense_sel      <= SenseHalf;
      sense_swap     <= 1'b0;
      cmp_strobe     <= 1'b0;
      drive          <= DriveMission;
      cal_enable     <= 1'b0;
      cal_done       <= 1'b0;
      cal_error      <= 1'b0;
      cause          <= CauseNone;
      tracking       <= 1'b0;
    end else begin
      phase_q        <= phase_d;
      step_q         <= step_d;
      bit_q          <= bit_d;
      pair_q         <= pair_d;
      first_q        <= first_d;
      trial_q        <= trial_d;
      wait_q         <= wait_d;
      short_q        <= short_d;
      armed_q        <= armed_d;
      miss_q         <= miss_d;
      strobe_count_q <= strobe_count_q + 3'd1;
      code_mpu       <= code_mpu_d;
      code_mpd       <= code_mpd_d;
      code_lpu       <= code_lpu_d;
      code_lpd       <= code_lpd_d;
      code_rpu       <= code_rpu_d;
      code_rpd       <= code_rpd_d;
      cmp_trim       <= cmp_trim_d;
      sense_sel      <= sense_sel_d;
      sense_swap     <= sense_swap_d;
      cmp_strobe     <= cal_enable && !strobe_count_q[2];
      drive          <= drive_d;
      cal_enable     <= cal_enable_d;
      cal_done       <= cal_done_d;
      cal_error      <= cal_error_d;
      cause          <= cause_d;
      tracking       <= tracking_d;
    end
  end

endmodule
