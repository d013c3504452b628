// ----------------------------------------------------------------------------
// gate_logic.sv  Gate bench wrapper of halm_logic for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

// d_cosim sees one input and one output vector, most significant bit first
module gate_logic #(
  parameter int COARSE     = 3,
  parameter int BAND       = 8,
  parameter int LOCK_COUNT = 4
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
  logic       first_entry = 1'b1;
  logic       search_set;

  assign {clk_logic, rst_n, ref_lost, late, window, drift_low, drift_high} = from_analog;

  halm_logic logic_core (
    .clk_logic, .rst_n, .ref_lost, .late, .window, .drift_low, .drift_high,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .coarse, .band, .fine, .preset_mid, .preset_fast, .preset_slow,
    .pump_en, .arm, .out_en, .lock, .cal_fail
  );

  // The bench starts vctrl by .ic near lock, so the vmid preset is kept off
  // until the first pump_en. Every later entry presets vmid as the chip does.
  always @(posedge pump_en) first_entry <= 0;

  assign to_analog = {coarse, band, fine, preset_mid & !first_entry, preset_fast, preset_slow,
                      pump_en, arm, out_en, lock, cal_fail};

  // ----------------------------------------------------------------------------
  // register writes
  // ----------------------------------------------------------------------------
  // The port changes on the falling edge so that each write lands on the next
  // rising edge. The first write lands on the third rising edge, once the
  // register block's reset synchroniser has released. Enable goes in the
  // second write and the lock count in the third, which lands during the
  // entry, well before the count is read.
  //
  // The power-up bypasses the search. Once the first entry has raised pump_en,
  // search bypass is written off with the band override kept, so every restart
  // runs the window check of the overridden band before it relocks. The
  // register block keeps this through a loss. The write waits for no out_en,
  // because a case starts three periods after out_en and a stopped reference
  // stops clk_logic with the write still pending.
  always_ff @(posedge clk_logic or negedge rst_n)
    if (!rst_n)              rises <= 0;
    else if (rises != 4'd15) rises <= rises + 1;

  always_ff @(negedge clk_logic or negedge rst_n)
    if (!rst_n) begin
      reg_we     <= 0;
      reg_addr   <= 0;
      reg_wdata  <= 0;
      search_set <= 0;
    end else if (!first_entry && !search_set) begin
      reg_we     <= 1;
      reg_addr   <= 3'd0;
      reg_wdata  <= 8'b0000_1011;
      search_set <= 1;
    end else begin
      reg_we <= rises >= 4'd2 && rises <= 4'd4;
      case (rises)
        4'd2:    begin reg_addr <= 3'd1; reg_wdata <= 8'((COARSE & 3) << 4 | (BAND & 15)); end
        4'd3:    begin reg_addr <= 3'd0; reg_wdata <= 8'b0000_1101; end
        4'd4:    begin reg_addr <= 3'd2; reg_wdata <= 8'(LOCK_COUNT); end
        default: begin reg_addr <= 3'd4; reg_wdata <= 0; end
      endcase
    end

  // ----------------------------------------------------------------------------
  // log
  // ----------------------------------------------------------------------------
  initial $display("gate_logic: coarse %0d band %0d lock count %0d", COARSE, BAND, LOCK_COUNT);

  always @(posedge clk_logic)
    if (reg_we) $display("gate_logic: %0t ps write %0d = 0x%02h", $time, reg_addr, reg_wdata);

  always @(pump_en or arm or out_en or preset_mid or preset_fast or preset_slow or lock or cal_fail or ref_lost)
    $display("gate_logic: %0t ps arm %b pump_en %b preset_mid %b preset_fast %b preset_slow %b out_en %b lock %b cal_fail %b ref_lost %b searching %b",
             $time, arm, pump_en, preset_mid & !first_entry, preset_fast, preset_slow, out_en, lock, cal_fail, ref_lost,
             logic_core.searching);

  always @(fine or drift_low or drift_high)
    $display("gate_logic: %0t ps fine %0d drift_low %b drift_high %b track_limit %b",
             $time, fine, drift_low, drift_high, logic_core.registers.track_limit);

endmodule
