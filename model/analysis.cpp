// ----------------------------------------------------------------------------
// analysis.cpp  Start-up runs of the closed loop
// ----------------------------------------------------------------------------
#include "analysis.hpp"

namespace halm {

const char* outcome_name(Outcome outcome) {
  switch (outcome) {
    case Outcome::locked:     return "locked";
    case Outcome::false_lock: return "false_lock";
    case Outcome::refused:    return "refused";
    case Outcome::no_lock:    return "no_lock";
  }
  return "unknown";
}

// ----------------------------------------------------------------------------
// start-up run
// ----------------------------------------------------------------------------
void write_start_registers(System& system, const Start& start) {
  // The register block leaves reset through the two-flop synchroniser.
  system.run_logic_cycles(3);
  if (start.lock_count >= 0) system.write_register(reg_lock, start.lock_count);
  int control = control_enable;
  if (start.override_code) {
    system.write_register(reg_code, start.code.coarse << 4 | start.code.band);
    control |= control_override;
  }
  if (start.bypass) control |= control_bypass;
  if (start.tracking) control |= control_tracking;
  system.write_register(reg_control, control);
}

StartResult run_start(const Params& params, const Start& start, double max_us, long hold_cycles) {
  System system(params, start.period_ps, start.divider_phase);
  system.keep_trace = false;
  system.loop().start(start.vctrl_v, start.line_v);
  system.hold_reset();
  system.release_reset(start.period_ps / 2);
  write_start_registers(system, start);

  StartResult result;
  long max_edges = static_cast<long>(max_us * 1e6 / start.period_ps);
  bool opened = false;
  long opened_cycle = 0;
  bool wrong = false;
  while (system.edges() < max_edges) {
    system.step();
    LogicState state = system.state();
    if (state.out_en) {
      double delay = system.line_delay_ps();
      if (!opened) {
        opened              = true;
        opened_cycle        = system.logic_cycles();
        result.lock_time_us = (system.time_ps() - system.release_ps()) * 1e-6;
        result.code         = {state.controls.coarse, state.controls.band};
        result.vctrl_v      = system.loop().vctrl();
        result.error_ps     = system.loop().last_error_ps();
      }
      if (is_false_lock(params, delay, start.period_ps, system.loop().vctrl())) wrong = true;
      if (system.logic_cycles() - opened_cycle >= hold_cycles) break;
    } else if (opened) {
      result.note = "out_en fell after lock";
      break;
    }
    if (state.cal_fail) break;
  }
  result.edges = system.edges();

  LogicState state = system.state();
  if (wrong)
    result.outcome = Outcome::false_lock;
  else if (opened && state.out_en)
    result.outcome = Outcome::locked;
  else if (!opened && state.cal_fail)
    result.outcome = Outcome::refused;
  else
    result.outcome = Outcome::no_lock;
  if (!opened) {
    result.code    = {state.controls.coarse, state.controls.band};
    result.vctrl_v = system.loop().vctrl();
  }
  return result;
}

}  // namespace halm
