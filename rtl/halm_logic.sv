// ----------------------------------------------------------------------------
// halm_logic.sv  Halm control logic top level
// ----------------------------------------------------------------------------
module halm_logic (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       ref_lost,
  input  logic       late,
  input  logic       window,
  input  logic       drift_low,
  input  logic       drift_high,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [1:0] coarse,
  output logic [3:0] band,
  output logic [5:0] fine,
  output logic       preset_mid,
  output logic       preset_fast,
  output logic       preset_slow,
  output logic       pump_en,
  output logic       arm,
  output logic       out_en,
  output logic       lock,
  output logic       cal_fail
);

  logic       register_rst_n, sequencer_rst_n, lost_n;
  logic       late_sync, window_sync, drift_low_sync, drift_high_sync;
  logic       enable, override, bypass, tracking, searching, limit;
  logic [1:0] override_coarse;
  logic [3:0] override_band;
  logic [4:0] lock_count;

  // --------------------------------------------------------------------------
  // resets
  // --------------------------------------------------------------------------
  // ref_lost clears the sequencer with no clock edge, because clk_logic stops
  // with the reference. Its arm and out_en are cleared by the same reset, so
  // they are low before the release can pass the synchroniser.
  logic sequencer_arst_n;

  assign sequencer_arst_n = rst_n && !ref_lost;

  halm_reset_sync register_reset  (.clk(clk_logic), .arst_n(rst_n),            .rst_n(register_rst_n));
  halm_reset_sync sequencer_reset (.clk(clk_logic), .arst_n(sequencer_arst_n), .rst_n(sequencer_rst_n));

  // A second pair feeds the sticky status bit, so no reset net is sampled as
  // data. Under rst_n it releases with the register block and sets nothing.
  halm_reset_sync lost_reset      (.clk(clk_logic), .arst_n(sequencer_arst_n), .rst_n(lost_n));

  // --------------------------------------------------------------------------
  // detector samplers
  // --------------------------------------------------------------------------
  halm_sync late_sync_stage   (.clk(clk_logic), .rst_n(sequencer_rst_n), .d(late),   .q(late_sync));
  halm_sync window_sync_stage (.clk(clk_logic), .rst_n(sequencer_rst_n), .d(window), .q(window_sync));

  // --------------------------------------------------------------------------
  // drift monitor
  // --------------------------------------------------------------------------
  halm_sync drift_low_sync_stage  (.clk(clk_logic), .rst_n(sequencer_rst_n), .d(drift_low),  .q(drift_low_sync));
  halm_sync drift_high_sync_stage (.clk(clk_logic), .rst_n(sequencer_rst_n), .d(drift_high), .q(drift_high_sync));

  // --------------------------------------------------------------------------
  // registers, sequencer and tracker
  // --------------------------------------------------------------------------
  halm_registers registers (
    .clk(clk_logic), .rst_n(register_rst_n), .lost_n,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .lock, .cal_fail, .searching, .coarse, .band, .fine, .limit,
    .enable, .override, .bypass, .tracking, .override_coarse, .override_band, .lock_count
  );

  halm_sequencer sequencer (
    .clk(clk_logic), .rst_n(sequencer_rst_n), .code_rst_n(register_rst_n),
    .late(late_sync), .window(window_sync),
    .enable, .override, .bypass, .override_coarse, .override_band, .lock_count,
    .coarse, .band, .preset_mid, .preset_fast, .preset_slow,
    .pump_en, .arm, .out_en, .lock, .cal_fail, .searching
  );

  halm_tracker tracker (
    .clk(clk_logic), .rst_n(sequencer_rst_n), .code_rst_n(register_rst_n),
    .drift_low(drift_low_sync), .drift_high(drift_high_sync),
    .enable, .lock, .pump_en, .tracking, .fine, .limit
  );

endmodule
