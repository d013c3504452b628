// ----------------------------------------------------------------------------
// loop_logic.sv  Loop bench wrapper of halm_logic for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

// d_cosim sees one input and one output vector, most significant bit first
module loop_logic #(
  parameter int COARSE      = 3,
  parameter int BAND        = 8,
  parameter int LOCK_COUNT  = 4,
  parameter int PRESET_HOLD = 0
) (
  input  logic [6:0]  from_analog,
  output logic [19:0] to_analog
);

  logic       clk_logic, rst_n, ref_lost, late, window, drift_low, drift_high;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic       reg_we;
  logic [1:0] coarse;
  logic [3:0] band;
  logic [5:0] fine;
  logic       preset_mid, preset_fast, preset_slow;
  logic       pump_en, arm, out_en, lock, cal_fail;
  logic [3:0] rises;

  assign {clk_logic, rst_n, ref_lost, late, window, drift_low, drift_high} = from_analog;

  halm_logic logic_core (
    .clk_logic, .rst_n, .ref_lost, .late, .window, .drift_low, .drift_high,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .coarse, .band, .fine, .preset_mid, .preset_fast, .preset_slow,
    .pump_en, .arm, .out_en, .lock, .cal_fail
  );

  // With PRESET_HOLD set the bench presets vctrl by .ic and the logic's vmid preset is kept off
  assign to_analog = {coarse, band, fine, preset_mid & (PRESET_HOLD == 0), preset_fast, preset_slow,
                      pump_en, arm, out_en, lock, cal_fail};

  // ----------------------------------------------------------------------------
  // register writes while the sequencer idles
  // ----------------------------------------------------------------------------
  // The port changes on the falling edge so that each write lands on the next rising edge.
  // The first write lands on the third rising edge, once the register block's reset synchroniser has released.
  // Search bypass goes in the same write as enable, and the lock count in the write after it, which lands
  // during the entry, before the count is read in acquisition, so the entry starts two logic cycles sooner.
  always_ff @(posedge clk_logic or negedge rst_n)
    if (!rst_n)              rises <= 0;
    else if (rises != 4'd15) rises <= rises + 1;

  always_ff @(negedge clk_logic or negedge rst_n)
    if (!rst_n) begin
      reg_we    <= 0;
      reg_addr  <= 0;
      reg_wdata <= 0;
    end else begin
      reg_we <= rises >= 4'd2 && rises <= 4'd4;
      case (rises)
        4'd2:    begin reg_addr <= 3'd1; reg_wdata <= 8'((COARSE & 3) << 4 | (BAND & 15)); end
        4'd3:    begin reg_addr <= 3'd0; reg_wdata <= 8'b0000_1111; end
        4'd4:    begin reg_addr <= 3'd2; reg_wdata <= 8'(LOCK_COUNT); end
        default: begin reg_addr <= 3'd4; reg_wdata <= 0; end
      endcase
    end

  // ----------------------------------------------------------------------------
  // log
  // ----------------------------------------------------------------------------
  initial $display("loop_logic: coarse %0d band %0d lock count %0d preset hold %0d",
                   COARSE, BAND, LOCK_COUNT, PRESET_HOLD);

  always @(posedge clk_logic)
    if (reg_we) $display("loop_logic: %0t ps write %0d = 0x%02h", $time, reg_addr, reg_wdata);

  always @(pump_en or arm or out_en or preset_mid or lock or cal_fail or ref_lost)
    $display("loop_logic: %0t ps arm %b pump_en %b preset_mid %b out_en %b lock %b cal_fail %b ref_lost %b chosen 0x%02h",
             $time, arm, pump_en, preset_mid, out_en, lock, cal_fail, ref_lost, reg_rdata);

  always @(coarse or band)
    $display("loop_logic: %0t ps code coarse %0d band %0d", $time, coarse, band);
  always @(fine or drift_low or drift_high)
    $display("loop_logic: %0t ps fine %0d drift_low %b drift_high %b track_limit %b",
             $time, fine, drift_low, drift_high, logic_core.registers.track_limit);

endmodule
