// ----------------------------------------------------------------------------
// halm_sequencer.sv  Start-up, band search and lock sequencer
// ----------------------------------------------------------------------------
module halm_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       code_rst_n,
  input  logic       late,
  input  logic       window,
  input  logic       enable,
  input  logic       override,
  input  logic       bypass,
  input  logic [1:0] override_coarse,
  input  logic [3:0] override_band,
  input  logic [4:0] lock_count,
  output logic [1:0] coarse,
  output logic [3:0] band,
  output logic       preset_mid,
  output logic       preset_fast,
  output logic       preset_slow,
  output logic       pump_en,
  output logic       arm,
  output logic       out_en,
  output logic       lock,
  output logic       cal_fail,
  output logic       searching
);

  // --------------------------------------------------------------------------
  // states and constants
  // --------------------------------------------------------------------------
  typedef enum logic [3:0] {
    IDLE,
    COARSE,
    BAND,
    CHECK_FAST,
    CHECK_SLOW,
    ENTRY,
    ACQUIRE,
    LOCKED,
    STOP,
    FAIL
  } state_t;

  typedef enum logic [1:0] {
    TO_IDLE,
    TO_SEARCH,
    TO_FAIL
  } target_t;

  typedef enum logic [1:0] {
    MOVE_NONE,
    MOVE_UP,
    MOVE_DOWN
  } move_t;

  // trial steps
  localparam logic [3:0] STEP_APPLY      = 4'd3;
  localparam logic [3:0] STEP_ARM        = 4'd4;
  localparam logic [3:0] STEP_FIRST_VOTE = 4'd7;
  localparam logic [3:0] STEP_LAST       = 4'd10;
  localparam logic [3:0] STEP_ENTRY_LAST = 4'd4;
  localparam logic [3:0] STEP_STOP_LAST  = 4'd1;

  // codes and counts
  localparam logic [1:0] COARSE_FASTEST  = 2'd3;
  localparam logic [3:0] BAND_COARSE     = 4'd14;
  localparam logic [3:0] BAND_FIRST      = 4'b1000;
  localparam logic [4:0] LOCK_COUNT_MIN  = 5'd4;
  localparam logic [1:0] LOSS_COUNT      = 2'd3;
  localparam logic [7:0] TIMEOUT_LAST    = 8'd255;

  // --------------------------------------------------------------------------
  // registers
  // --------------------------------------------------------------------------
  state_t     state,       state_next;
  target_t    target,      target_next;
  move_t      last_move,   last_move_next;
  logic [3:0] step,        step_next;
  logic [1:0] votes,       votes_next;
  logic [1:0] coarse_work, coarse_work_next;
  logic [3:0] band_work,   band_work_next;
  logic [3:0] band_mask,   band_mask_next;
  logic       use_override, use_override_next;
  logic       retry_used,  retry_used_next;
  logic [7:0] timer,       timer_next;
  logic [4:0] run_high,    run_high_next;
  logic [1:0] run_low,     run_low_next;

  logic [1:0] coarse_next;
  logic [3:0] band_next;
  logic       preset_mid_next, preset_fast_next, preset_slow_next;
  logic       pump_en_next, arm_next, out_en_next, lock_next, cal_fail_next;

  // --------------------------------------------------------------------------
  // trial votes
  // --------------------------------------------------------------------------
  // The synchroniser still shows samples from before the re-arm in steps 4 and
  // 5, and step 6 carries the first comparisons, made while the preset is still
  // settling. Only steps 7 to 10 vote. A two-two tie is neither late nor early,
  // so a window check on it fails, a coarse step on it is not kept and the band
  // search keeps its bit.
  logic [2:0] late_total;
  logic       late_majority, early_majority;
  logic       trial_last, in_trial;

  assign late_total     = {1'b0, votes} + {2'b00, late};
  assign late_majority  = late_total >= 3'd3;
  assign early_majority = late_total <= 3'd1;
  assign trial_last     = step == STEP_LAST;
  assign in_trial       = state == COARSE || state == BAND || state == CHECK_FAST || state == CHECK_SLOW;
  assign searching      = in_trial;

  // lock count floor
  logic [4:0] lock_target;

  assign lock_target = lock_count < LOCK_COUNT_MIN ? LOCK_COUNT_MIN : lock_count;

  // --------------------------------------------------------------------------
  // search start
  // --------------------------------------------------------------------------
  state_t     start_state;
  logic [1:0] start_coarse;
  logic [3:0] start_band;
  logic       start_override;

  always_comb begin
    start_state    = COARSE;
    start_coarse   = COARSE_FASTEST;
    start_band     = BAND_COARSE;
    start_override = 1'b0;
    if (bypass || override) begin
      start_state    = CHECK_FAST;
      if (bypass) start_state = ENTRY;
      start_coarse   = override_coarse;
      start_band     = override_band;
      start_override = !bypass;
    end
  end

  // --------------------------------------------------------------------------
  // next state
  // --------------------------------------------------------------------------
  always_comb begin
    state_next        = state;
    target_next       = target;
    last_move_next    = last_move;
    step_next         = step + 4'd1;
    coarse_work_next  = coarse_work;
    band_work_next    = band_work;
    band_mask_next    = band_mask;
    use_override_next = use_override;
    retry_used_next   = retry_used;
    timer_next        = timer;
    run_high_next     = run_high;
    run_low_next      = run_low;

    if (in_trial && step >= STEP_FIRST_VOTE && !trial_last)
      votes_next = votes + {1'b0, late};
    else
      votes_next = 2'd0;

    case (state)
      // arm is low throughout idle, so idle cycles count toward the drain. A
      // start after two idle cycles applies its code at once.
      IDLE: begin
        if (enable) begin
          state_next        = start_state;
          coarse_work_next  = start_coarse;
          band_work_next    = start_band;
          use_override_next = start_override;
          last_move_next    = MOVE_NONE;
          retry_used_next   = 1'b0;
        end else if (step == STEP_APPLY - 4'd1) begin
          step_next = step;
        end
      end

      COARSE, BAND, CHECK_FAST, CHECK_SLOW, ENTRY: begin
        if (!enable) begin
          state_next  = STOP;
          target_next = TO_IDLE;
          step_next   = 4'd0;
        end else if (state == ENTRY && step == STEP_ENTRY_LAST) begin
          state_next    = ACQUIRE;
          timer_next    = 8'd0;
          run_high_next = 5'd0;
        end else if (trial_last) begin
          step_next = 4'd0;
          case (state)
            COARSE:
              if (late_majority) begin
                state_next     = BAND;
                band_work_next = BAND_FIRST;
                band_mask_next = BAND_FIRST;
              end else if (coarse_work == 2'd0) begin
                state_next  = STOP;
                target_next = TO_FAIL;
              end else begin
                coarse_work_next = coarse_work - 2'd1;
              end

            BAND: begin
              band_work_next = late_majority ? band_work & ~band_mask : band_work;
              if (band_mask == 4'b0001) begin
                state_next = CHECK_FAST;
              end else begin
                band_mask_next = band_mask >> 1;
                band_work_next = band_work_next | band_mask_next;
              end
            end

            CHECK_FAST:
              if (early_majority) begin
                state_next = CHECK_SLOW;
              end else if (use_override || band_work == 4'd0 || last_move == MOVE_UP) begin
                state_next  = STOP;
                target_next = TO_FAIL;
              end else begin
                state_next     = CHECK_FAST;
                band_work_next = band_work - 4'd1;
                last_move_next = MOVE_DOWN;
              end

            CHECK_SLOW:
              if (late_majority) begin
                state_next = ENTRY;
              end else if (use_override || band_work == 4'd15 || last_move == MOVE_DOWN) begin
                state_next  = STOP;
                target_next = TO_FAIL;
              end else begin
                state_next     = CHECK_FAST;
                band_work_next = band_work + 4'd1;
                last_move_next = MOVE_UP;
              end

            default: ;
          endcase
        end
      end

      ACQUIRE: begin
        timer_next    = timer + 8'd1;
        run_high_next = window ? run_high + 5'd1 : 5'd0;
        step_next     = 4'd0;
        if (!enable) begin
          state_next  = STOP;
          target_next = TO_IDLE;
        end else if (window && run_high_next >= lock_target) begin
          state_next      = LOCKED;
          run_low_next    = 2'd0;
          retry_used_next = 1'b0;
        end else if (timer == TIMEOUT_LAST) begin
          state_next      = STOP;
          target_next     = TO_SEARCH;
          retry_used_next = 1'b1;
          if (retry_used) target_next = TO_FAIL;
        end
      end

      LOCKED: begin
        run_low_next = window ? 2'd0 : run_low + 2'd1;
        step_next    = 4'd0;
        if (!enable) begin
          state_next  = STOP;
          target_next = TO_IDLE;
        end else if (!window && run_low == LOSS_COUNT) begin
          state_next  = STOP;
          target_next = TO_SEARCH;
        end
      end

      STOP:
        if (step == STEP_STOP_LAST) begin
          step_next = 4'd0;
          if (!enable || target == TO_IDLE) begin
            state_next = IDLE;
          end else if (target == TO_FAIL) begin
            state_next = FAIL;
          end else begin
            state_next        = start_state;
            coarse_work_next  = start_coarse;
            band_work_next    = start_band;
            use_override_next = start_override;
            last_move_next    = MOVE_NONE;
          end
        end

      FAIL: begin
        step_next = 4'd0;
        if (!enable) state_next = IDLE;
      end

      default: begin
        state_next = IDLE;
        step_next  = 4'd0;
      end
    endcase
  end

  // --------------------------------------------------------------------------
  // outputs of the next state
  // --------------------------------------------------------------------------
  // Every output is a flip-flop loaded from the state it enters, so the analog
  // side sees no decoding glitch. A trial changes its preset and code only at
  // the apply step, after the line has drained. The loop entry keeps arm low
  // through its two preset_mid cycles and raises it with pump_en, so the first
  // comparison after the re-arm is already pumped.
  always_comb begin
    coarse_next      = coarse;
    band_next        = band;
    preset_mid_next  = preset_mid;
    preset_fast_next = preset_fast;
    preset_slow_next = preset_slow;
    pump_en_next     = 1'b0;
    arm_next         = 1'b0;
    out_en_next      = 1'b0;
    lock_next        = 1'b0;
    cal_fail_next    = 1'b0;

    case (state_next)
      IDLE: begin
        {preset_mid_next, preset_fast_next, preset_slow_next} = 3'b100;
        cal_fail_next = cal_fail;
      end

      COARSE, BAND, CHECK_FAST, CHECK_SLOW, ENTRY: begin
        arm_next = step_next >= STEP_ARM && state_next != ENTRY;
        if (step_next == STEP_APPLY) begin
          coarse_next = coarse_work_next;
          band_next   = band_work_next;
          case (state_next)
            COARSE, CHECK_SLOW: {preset_mid_next, preset_fast_next, preset_slow_next} = 3'b001;
            CHECK_FAST:         {preset_mid_next, preset_fast_next, preset_slow_next} = 3'b010;
            default:            {preset_mid_next, preset_fast_next, preset_slow_next} = 3'b100;
          endcase
        end
      end

      ACQUIRE, LOCKED: begin
        {preset_mid_next, preset_fast_next, preset_slow_next} = 3'b000;
        pump_en_next = 1'b1;
        arm_next     = 1'b1;
        out_en_next  = state_next == LOCKED;
        lock_next    = state_next == LOCKED;
      end

      // out_en and lock fall first, the loop runs on until the driver has closed
      STOP: begin
        pump_en_next = pump_en;
        arm_next     = arm;
      end

      FAIL: begin
        {preset_mid_next, preset_fast_next, preset_slow_next} = 3'b100;
        cal_fail_next = 1'b1;
      end

      default: ;
    endcase
  end

  // --------------------------------------------------------------------------
  // flip-flops
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      target       <= TO_IDLE;
      last_move    <= MOVE_NONE;
      step         <= 4'd0;
      votes        <= 2'd0;
      coarse_work  <= COARSE_FASTEST;
      band_work    <= BAND_COARSE;
      band_mask    <= BAND_FIRST;
      use_override <= 1'b0;
      retry_used   <= 1'b0;
      timer        <= 8'd0;
      run_high     <= 5'd0;
      run_low      <= 2'd0;
      preset_mid   <= 1'b0;
      preset_fast  <= 1'b0;
      preset_slow  <= 1'b0;
      pump_en      <= 1'b0;
      arm          <= 1'b0;
      out_en       <= 1'b0;
      lock         <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      state        <= state_next;
      target       <= target_next;
      last_move    <= last_move_next;
      step         <= step_next;
      votes        <= votes_next;
      coarse_work  <= coarse_work_next;
      band_work    <= band_work_next;
      band_mask    <= band_mask_next;
      use_override <= use_override_next;
      retry_used   <= retry_used_next;
      timer        <= timer_next;
      run_high     <= run_high_next;
      run_low      <= run_low_next;
      preset_mid   <= preset_mid_next;
      preset_fast  <= preset_fast_next;
      preset_slow  <= preset_slow_next;
      pump_en      <= pump_en_next;
      arm          <= arm_next;
      out_en       <= out_en_next;
      lock         <= lock_next;
      cal_fail     <= cal_fail_next;
    end

  // The code is held through a lost reference, so it is cleared by the register
  // reset only and changes only at a trial's apply step.
  always_ff @(posedge clk or negedge code_rst_n)
    if (!code_rst_n) begin
      coarse <= COARSE_FASTEST;
      band   <= BAND_FIRST;
    end else begin
      coarse <= coarse_next;
      band   <= band_next;
    end

endmodule
