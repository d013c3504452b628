// ----------------------------------------------------------------------------
// reset_test.sv  Unknown-output and asynchronous reset test
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_test;

  localparam int  HALF_PERIOD = 2;
  localparam int  SEED        = 20261220;

  // control register values
  localparam logic [7:0] CONTROL_OFF       = 8'b0000_0000;
  localparam logic [7:0] CONTROL_SEARCH    = 8'b0000_1001;
  localparam logic [7:0] CONTROL_UNTRACKED = 8'b0000_0001;
  localparam logic [7:0] CONTROL_OVERRIDE  = 8'b0000_1011;
  localparam logic [7:0] CONTROL_BYPASS    = 8'b0000_1101;

  logic       clk_logic  = 1'b0;
  logic       rst_n      = 1'b1;
  logic       ref_lost   = 1'b0;
  logic       late       = 1'b0;
  logic       window     = 1'b0;
  logic       drift_low  = 1'b0;
  logic       drift_high = 1'b0;
  logic [2:0] reg_addr   = 3'd0;
  logic [7:0] reg_wdata  = 8'd0;
  logic       reg_we     = 1'b0;

  logic [7:0] reg_rdata;
  logic [1:0] coarse;
  logic [3:0] band;
  logic [5:0] fine;
  logic       preset_mid, preset_fast, preset_slow;
  logic       pump_en, arm, out_en, lock, cal_fail;

  halm_logic dut (
    .clk_logic, .rst_n, .ref_lost, .late, .window, .drift_low, .drift_high,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .coarse, .band, .fine, .preset_mid, .preset_fast, .preset_slow,
    .pump_en, .arm, .out_en, .lock, .cal_fail
  );

  // --------------------------------------------------------------------------
  // clock
  // --------------------------------------------------------------------------
  // The clock stops at whatever level it has, as clk_logic does when the
  // reference stops, and the loop ends so that the run ends with no events.
  logic clock_on = 1'b0;
  logic done     = 1'b0;

  initial
    while (!done) begin
      #HALF_PERIOD;
      if (clock_on) clk_logic = !clk_logic;
    end

  // --------------------------------------------------------------------------
  // unknown count
  // --------------------------------------------------------------------------
  int   unknown_outputs = 0;
  logic checking        = 1'b0;

  function automatic int count_unknown();
    logic [27:0] outputs;
    int          count = 0;
    outputs = {reg_rdata, coarse, band, fine, preset_mid, preset_fast, preset_slow,
               pump_en, arm, out_en, lock, cal_fail};
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  always @(posedge clk_logic or negedge clk_logic)
    if (checking) unknown_outputs += count_unknown();

  // An output that misses its reset value after an asynchronous reset is
  // counted with the unknowns, because this count is the only figure reported.
  task automatic check_reset(input logic full);
    logic [7:0] cleared;
    cleared = {preset_mid, preset_fast, preset_slow, pump_en, arm, out_en, lock, cal_fail};
    unknown_outputs += count_unknown();
    foreach (cleared[i])
      if (cleared[i] !== 1'b0) unknown_outputs++;
    if (full && (coarse !== 2'd3 || band !== 4'd8 || fine !== 6'd32)) unknown_outputs++;
  endtask

  // Reset values of the register block, read after rst_n has been released
  task automatic check_registers();
    logic [7:0] expected [6] = '{8'h08, 8'h00, 8'h10, 8'h00, 8'h38, 8'h20};
    for (int address = 0; address < 6; address++) begin
      @(negedge clk_logic);
      reg_addr = 3'(address);
      #0.1 if (reg_rdata !== expected[address]) unknown_outputs++;
    end
  endtask

  // --------------------------------------------------------------------------
  // pseudo-random detector
  // --------------------------------------------------------------------------
  // In the cooperative mode late follows the preset most of the time, so the
  // window check passes now and then and the closed loop is reached.
  int   seed        = SEED;
  int   window_pct  = 50;
  int   low_pct     = 50;
  int   high_pct    = 50;
  logic cooperative = 1'b0;

  function automatic logic draw(input int percent);
    int value;
    value = $unsigned($random(seed)) % 100;
    return value < percent;
  endfunction

  always @(negedge clk_logic) begin
    if (cooperative && preset_slow)      late <= draw(90);
    else if (cooperative && preset_fast) late <= draw(10);
    else                                 late <= draw(50);
    window <= draw(window_pct);
    drift_low  <= draw(low_pct);
    drift_high <= draw(high_pct);
  end

  // --------------------------------------------------------------------------
  // register port
  // --------------------------------------------------------------------------
  logic [7:0] control = CONTROL_OFF;

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk_logic);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_logic);
    reg_we    = 1'b0;
  endtask

  task automatic set_control(input logic [7:0] data);
    control = data;
    write_register(3'd0, data);
  endtask

  // After a failed calibration enable is written low and high again, so the
  // search keeps running. Reads walk every address in between.
  task automatic run_cycles(input int cycles);
    repeat (cycles) begin
      @(negedge clk_logic);
      reg_addr = 3'($unsigned($random(seed)));
      if (cal_fail && control[0]) begin
        write_register(3'd0, CONTROL_OFF);
        write_register(3'd0, control);
      end
    end
  endtask

  task automatic wait_for_lock(input int cycles);
    for (int i = 0; i < cycles && !lock; i++) run_cycles(1);
  endtask

  // --------------------------------------------------------------------------
  // coverage, printed with +verbose
  // --------------------------------------------------------------------------
  logic [15:0] states_seen = 16'd0;
  int          locks = 0, failures = 0, stops_locked = 0, stops_acquiring = 0;
  logic [3:0]  state_before = 4'd0;
  int          fine_lowest = 32, fine_highest = 32, limits = 0;

  always @(posedge clk_logic) begin
    if (fine < fine_lowest)  fine_lowest  <= fine;
    if (fine > fine_highest) fine_highest <= fine;
    if (dut.limit)           limits++;
  end

  always @(posedge lock)     locks++;
  always @(posedge cal_fail) failures++;

  always @(posedge clk_logic) begin
    states_seen[dut.sequencer.state] <= 1'b1;
    state_before                     <= dut.sequencer.state;
    if (dut.sequencer.state == dut.sequencer.STOP && state_before != dut.sequencer.STOP) begin
      if (state_before == dut.sequencer.LOCKED)  stops_locked++;
      if (state_before == dut.sequencer.ACQUIRE) stops_acquiring++;
    end
  end

  task automatic note(input string event_name);
    if ($test$plusargs("verbose")) $display("%0t ps %s with lock %b", $time, event_name, lock);
  endtask

  // --------------------------------------------------------------------------
  // sequence
  // --------------------------------------------------------------------------
  initial begin
    // power-up reset with the clock stopped
    #1 rst_n = 1'b0;
    #1 checking = 1'b1;
    check_reset(1'b1);
    #10 rst_n = 1'b1;
    clock_on = 1'b1;
    run_cycles(5);
    check_registers();

    // cooperative search to lock, then loss
    write_register(3'd2, 8'd4);
    cooperative = 1'b1;
    window_pct  = 95;
    set_control(CONTROL_SEARCH);
    wait_for_lock(3000);
    run_cycles(20);
    window_pct = 0;
    run_cycles(40);
    window_pct = 95;
    wait_for_lock(3000);
    run_cycles(10);

    // tracking to both ends of the fine code, then an untracked lock
    window_pct = 100;
    low_pct    = 0;
    high_pct   = 100;
    run_cycles(1400);
    write_register(3'd3, 8'h10);
    low_pct    = 100;
    high_pct   = 0;
    run_cycles(2700);
    low_pct    = 50;
    high_pct   = 50;
    write_register(3'd3, 8'h10);
    set_control(CONTROL_UNTRACKED);
    window_pct = 95;
    run_cycles(200);
    set_control(CONTROL_SEARCH);

    // random detector, failed checks
    cooperative = 1'b0;
    window_pct  = 50;
    run_cycles(1500);

    // rare window, time-outs
    cooperative = 1'b1;
    window_pct  = 5;
    run_cycles(1500);

    // bypass with lock count 0, then override
    cooperative = 1'b0;
    write_register(3'd2, 8'd0);
    write_register(3'd1, 8'h2b);
    window_pct = 95;
    set_control(CONTROL_BYPASS);
    wait_for_lock(500);
    run_cycles(10);
    write_register(3'd2, 8'd16);
    cooperative = 1'b1;
    set_control(CONTROL_OVERRIDE);
    run_cycles(600);
    cooperative = 1'b0;
    run_cycles(600);

    // enable cleared while locked
    cooperative = 1'b1;
    window_pct  = 95;
    set_control(CONTROL_SEARCH);
    wait_for_lock(3000);
    run_cycles(5);
    set_control(CONTROL_OFF);
    run_cycles(10);
    set_control(CONTROL_SEARCH);
    wait_for_lock(3000);

    // ref_lost with the clock running, between edges
    note("ref_lost, clock running");
    @(posedge clk_logic);
    #1 ref_lost = 1'b1;
    #0.5 check_reset(1'b0);
    run_cycles(3);
    ref_lost = 1'b0;
    wait_for_lock(3000);

    // ref_lost while the clock is stopped high, then low
    for (int level = 1; level >= 0; level--) begin
      note("ref_lost, clock stopped");
      wait (clk_logic == level[0]);
      #0.5 clock_on = 1'b0;
      #5 ref_lost = 1'b1;
      #0.5 check_reset(1'b0);
      #3 ref_lost = 1'b0;
      #3 check_reset(1'b0);
      clock_on = 1'b1;
      wait_for_lock(3000);
    end

    // status clear of ref_lost seen
    write_register(3'd3, 8'h08);
    run_cycles(5);

    // reset in the middle of a locked run, clock stopped by the divider
    note("rst_n");
    @(posedge clk_logic);
    #1 rst_n = 1'b0;
    #0.5 check_reset(1'b1);
    clock_on = 1'b0;
    #10 rst_n = 1'b1;
    clock_on = 1'b1;
    run_cycles(5);
    check_registers();
    set_control(CONTROL_SEARCH);
    wait_for_lock(3000);
    run_cycles(10);

    if ($test$plusargs("verbose"))
      $display("states_seen = %b locks = %0d cal_fails = %0d stops_locked = %0d stops_acquiring = %0d",
               states_seen, locks, failures, stops_locked, stops_acquiring,
               " fine %0d to %0d, %0d refused steps", fine_lowest, fine_highest, limits);
    $display("unknown_outputs = %0d", unknown_outputs);
    done = 1'b1;
    $finish(0);
  end

endmodule
