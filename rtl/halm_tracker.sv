// ----------------------------------------------------------------------------
// halm_tracker.sv  Drift tracking of the fine code in lock
// ----------------------------------------------------------------------------
module halm_tracker (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       code_rst_n,
  input  logic       drift_low,
  input  logic       drift_high,
  input  logic       enable,
  input  logic       lock,
  input  logic       pump_en,
  input  logic       tracking,
  output logic [5:0] fine,
  output logic       limit
);

  // --------------------------------------------------------------------------
  // constants
  // --------------------------------------------------------------------------
  localparam logic [5:0] FINE_MIDDLE = 6'd32;
  localparam logic [5:0] FINE_TOP    = 6'd63;
  localparam logic [5:0] FINE_BOTTOM = 6'd0;
  localparam logic [2:0] RUN_LAST    = 3'd7;
  localparam logic [5:0] HOLD_CYCLES = 6'd32;

  logic [2:0] run_high, run_low;
  logic [5:0] hold;

  // --------------------------------------------------------------------------
  // step requests
  // --------------------------------------------------------------------------
  // A sample with both flags high counts for neither direction.
  logic active, looking, high_seen, low_seen, step_up, step_down;

  assign active    = lock && tracking;
  assign looking   = active && hold == 6'd0;
  assign high_seen = drift_high && !drift_low;
  assign low_seen  = drift_low && !drift_high;
  assign step_up   = looking && high_seen && run_high == RUN_LAST;
  assign step_down = looking && low_seen && run_low == RUN_LAST;
  assign limit     = (step_up && fine == FINE_TOP) || (step_down && fine == FINE_BOTTOM);

  // --------------------------------------------------------------------------
  // counters
  // --------------------------------------------------------------------------
  // A refused step at either end waits like a taken one, so track_limit is set
  // again at most once a hold.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_high <= 3'd0;
      run_low  <= 3'd0;
      hold     <= 6'd0;
    end else if (!active || step_up || step_down) begin
      run_high <= 3'd0;
      run_low  <= 3'd0;
      hold     <= active ? HOLD_CYCLES : 6'd0;
    end else if (hold != 6'd0) begin
      hold     <= hold - 6'd1;
    end else begin
      run_high <= high_seen ? run_high + 3'd1 : 3'd0;
      run_low  <= low_seen  ? run_low  + 3'd1 : 3'd0;
    end

  // --------------------------------------------------------------------------
  // fine code
  // --------------------------------------------------------------------------
  // The tracked code is kept through a loss of lock and a lost reference, so
  // the search that follows runs on a settled line rather than on a bias
  // still ramping back from a far code (128 to 479 ns). The register reset
  // returns it to the middle, and so does a cleared enable bit once the loop
  // has opened, so a new enable starts from 32.
  always_ff @(posedge clk or negedge code_rst_n)
    if (!code_rst_n)                           fine <= FINE_MIDDLE;
    else if (!enable && !pump_en)              fine <= FINE_MIDDLE;
    else if (step_up && fine != FINE_TOP)      fine <= fine + 6'd1;
    else if (step_down && fine != FINE_BOTTOM) fine <= fine - 6'd1;

endmodule
