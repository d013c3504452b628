// ----------------------------------------------------------------------------
// halm_registers.sv  Control and status register block
// ----------------------------------------------------------------------------
module halm_registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       lost_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic       lock,
  input  logic       cal_fail,
  input  logic       searching,
  input  logic [1:0] coarse,
  input  logic [3:0] band,
  input  logic [5:0] fine,
  input  logic       limit,
  output logic       enable,
  output logic       override,
  output logic       bypass,
  output logic       tracking,
  output logic [1:0] override_coarse,
  output logic [3:0] override_band,
  output logic [4:0] lock_count
);

  // --------------------------------------------------------------------------
  // register map
  // --------------------------------------------------------------------------
  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_CODE    = 3'd1;
  localparam logic [2:0] ADDR_LOCK    = 3'd2;
  localparam logic [2:0] ADDR_STATUS  = 3'd3;
  localparam logic [2:0] ADDR_CHOSEN  = 3'd4;
  localparam logic [2:0] ADDR_FINE    = 3'd5;

  localparam logic [4:0] LOCK_COUNT_RESET = 5'd16;

  logic lost_seen, track_limit;

  // --------------------------------------------------------------------------
  // writes
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable          <= 1'b0;
      override        <= 1'b0;
      bypass          <= 1'b0;
      tracking        <= 1'b1;
      override_coarse <= 2'd0;
      override_band   <= 4'd0;
      lock_count      <= LOCK_COUNT_RESET;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CONTROL: {tracking, bypass, override, enable} <= reg_wdata[3:0];
        ADDR_CODE:    {override_coarse, override_band}   <= reg_wdata[5:0];
        ADDR_LOCK:    lock_count                         <= reg_wdata[4:0];
        default:      ;
      endcase
    end

  // The set wins over a clear written in the same cycle, so a loss that is still
  // being released, or a limit met in that cycle, is never missed.
  logic clear_lost, clear_limit;

  assign clear_lost  = reg_we && reg_addr == ADDR_STATUS && reg_wdata[3];
  assign clear_limit = reg_we && reg_addr == ADDR_STATUS && reg_wdata[4];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)          lost_seen <= 1'b0;
    else if (!lost_n)    lost_seen <= 1'b1;
    else if (clear_lost) lost_seen <= 1'b0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)           track_limit <= 1'b0;
    else if (limit)       track_limit <= 1'b1;
    else if (clear_limit) track_limit <= 1'b0;

  // no register behind these bits
  logic unused_wdata;
  assign unused_wdata = &{1'b0, reg_wdata[7:6]};

  // --------------------------------------------------------------------------
  // reads
  // --------------------------------------------------------------------------
  always_comb
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {4'd0, tracking, bypass, override, enable};
      ADDR_CODE:    reg_rdata = {2'd0, override_coarse, override_band};
      ADDR_LOCK:    reg_rdata = {3'd0, lock_count};
      ADDR_STATUS:  reg_rdata = {3'd0, track_limit, lost_seen, searching, cal_fail, lock};
      ADDR_CHOSEN:  reg_rdata = {2'd0, coarse, band};
      ADDR_FINE:    reg_rdata = {2'd0, fine};
      default:      reg_rdata = 8'd0;
    endcase

endmodule
