// ==============================================================================
// lufrel_tracking.sv
// Interval timer and status of impedance tracking
// ==============================================================================

module lufrel_tracking (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic [14:0] interval,
  input  logic        cal_done,
  input  logic        cal_error,

  input  logic        tracking,
  input  logic        pass_end,
  input  logic        pass_good,
  input  logic [3:0]  pass_cause,

  output logic        request,
  output logic [7:0]  passes,
  output logic        last_good,
  output logic [3:0]  last_cause
);

  // Interval timer
  // The interval runs from the start of one pass to the start of the next,
  // and the first pass waits one whole interval after tracking is armed.
  logic        armed;
  logic        due;
  logic        tracking_q;
  logic [24:0] elapsed;

  assign armed   = enable && cal_done && !cal_error;
  assign due     = elapsed >= {interval, 10'b0};
  assign request = armed && due && !tracking;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      elapsed    <= '0;
      tracking_q <= 1'b0;
    end else begin
      tracking_q <= tracking;
      if (!armed || (tracking && !tracking_q)) begin
        elapsed <= '0;
      end else if (!due) begin
        elapsed <= elapsed + 25'd1;
      end
    end
  end

  // Status of the passes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      passes     <= '0;
      last_good  <= 1'b0;
      last_cause <= '0;
    end else if (pass_end) begin
      passes    <= passes + 8'd1;
      last_good <= pass_good;
      if (!pass_good) begin
        last_cause <= pass_cause;
      end
    end
  end

endmodule
