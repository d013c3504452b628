// ----------------------------------------------------------------------------
// logic_bench.cpp  Self-checking logic cases closed around the model
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "params.hpp"
#include "system.hpp"

using namespace halm;

namespace {

constexpr double lock_limit_us = 1.5;
constexpr double case_limit_us = 10.0;

std::string format(const char* pattern, double first, double second = 0, double third = 0) {
  char text[200];
  std::snprintf(text, sizeof text, pattern, first, second, third);
  return text;
}

// ----------------------------------------------------------------------------
// one closed-loop run
// ----------------------------------------------------------------------------
struct Run {
  Params params;
  System system;

  Run(const Params& base, double period_ps, int divider_phase = 0)
      : params(base), system(params, period_ps, divider_phase) {}

  void start(const Start& start) {
    system.loop().start(params.vmid(), params.vmid());
    system.hold_reset();
    system.release_reset(system.period_ps() / 2);
    write_start_registers(system, start);
  }

  // the start's control bits again with tracking enabled, and both drift flags forced clear
  void start_tracking(const Start& start) {
    system.force_drift(false, false);
    this->start(start);
    int control = control_enable | control_tracking;
    if (start.override_code) control |= control_override;
    if (start.bypass) control |= control_bypass;
    system.write_register(reg_control, control);
  }

  bool run_until(const std::function<bool(const LogicState&)>& done, double max_us = case_limit_us) {
    long max_edges = static_cast<long>(max_us * 1e6 / system.period_ps());
    return system.run_until([&] { return done(system.state()); }, max_edges);
  }

  bool wait_out_en(double max_us = case_limit_us) {
    return run_until([](const LogicState& state) { return state.out_en || state.cal_fail; }, max_us) &&
           system.state().out_en;
  }

  // empty when the loop holds a true lock now
  std::string lock_fault() {
    LogicState state = system.state();
    double period = system.period_ps();
    double delay  = system.line_delay_ps();
    double error  = system.loop().last_error_ps();
    int coarse = state.controls.coarse, band = state.controls.band;
    double line_v = system.loop().line_v();
    // the window's two edges, as the loop reads them: tap 8 early by less than early, late by less than late
    double early = interpolate(params.grid(), params.window_points(false, coarse, band), line_v);
    double late  = interpolate(params.grid(), params.window_points(true, coarse, band), line_v);
    if (!state.out_en) return "out_en low";
    if (!state.lock) return "lock low with out_en high";
    if (state.cal_fail) return "cal_fail high with out_en high";
    if (is_false_lock(params, delay, period, system.loop().vctrl()))
      return format("false lock: D - T %.1f ps, vctrl %.4f V", delay - period, system.loop().vctrl());
    if (error <= -early || error >= late)
      return format("error %.2f ps outside the window (-%.2f, %.2f) ps at lock", error, early, late);
    if (!window_passes(params, {state.controls.coarse, state.controls.band}, period))
      return "locked in a code whose window excludes T";
    int chosen = system.read_register(reg_chosen);
    if (chosen != (state.controls.coarse << 4 | state.controls.band))
      return format("chosen register reads 0x%02x", chosen);
    if (!(system.read_register(reg_status) & 1)) return "status lock bit low";
    return "";
  }

  bool out_en_seen() const {
    return std::any_of(system.trace().begin(), system.trace().end(),
                       [](const Cycle& cycle) { return cycle.state.out_en; });
  }

  double since_release_us() const { return (system.time_ps() - system.release_ps()) * 1e-6; }
};

// ----------------------------------------------------------------------------
// trace checks
// ----------------------------------------------------------------------------
// On a synchronous stop out_en falls first, and arm, band and coarse hold for the cycle of the
// fall and the next one, so the output driver closes on a running line.
std::string stop_fault(const std::vector<Cycle>& trace) {
  for (size_t index = 1; index + 2 < trace.size(); ++index) {
    const Cycle& before = trace[index - 1];
    const Cycle& fall   = trace[index];
    if (!before.state.out_en || fall.state.out_en || !fall.clocked) continue;
    if (!trace[index + 1].clocked) continue;
    for (size_t after = index; after <= index + 1; ++after) {
      const Controls& now  = trace[after].state.controls;
      const Controls& held = before.state.controls;
      if (!now.arm || now.band != held.band || now.coarse != held.coarse)
        return "stop at logic cycle " + std::to_string(fall.number) + ": arm, band or coarse changed " +
               std::to_string(after - index) + " cycles after out_en fell";
    }
  }
  return "";
}

struct Trial {
  int  coarse;
  int  band;
  char preset;  // m, f or s
  bool late;
  long cycle;
  long length;
};

// Open-loop trials are the spans of four cycles or more with arm high and pump_en low, read by the
// late sampler at their last cycle. The closed-loop entry arms one cycle before pump_en and is left out.
std::vector<Trial> trials(const std::vector<Cycle>& trace) {
  std::vector<Trial> found;
  bool open = false;
  Trial current{};
  for (const Cycle& cycle : trace) {
    const Controls& controls = cycle.state.controls;
    bool armed = controls.arm && !controls.pump_en;
    if (armed && !open) {
      char preset = controls.preset_fast ? 'f' : controls.preset_slow ? 's' : 'm';
      current = Trial{controls.coarse, controls.band, preset, false, cycle.number, 0};
    }
    if (armed) {
      current.late = cycle.late;
      ++current.length;
    }
    if (!armed && open && current.length >= 4) found.push_back(current);
    open = armed;
  }
  return found;
}

std::string trial_text(const std::vector<Trial>& list) {
  std::string text;
  for (const Trial& trial : list)
    text += std::to_string(trial.coarse) + "," + std::to_string(trial.band) + trial.preset +
            (trial.late ? "L " : "E ");
  return text;
}

int rising_edges(const std::vector<Cycle>& trace, bool Controls::*signal) {
  int count = 0;
  bool last = false;
  for (const Cycle& cycle : trace) {
    bool now = cycle.state.controls.*signal;
    if (now && !last) ++count;
    last = now;
  }
  return count;
}

// ----------------------------------------------------------------------------
// fine code steps
// ----------------------------------------------------------------------------
struct FineStep {
  long cycle;
  int  from;
  int  to;
  bool closed;  // taken with pump_en high, so a tracking step and not a return to 32
};

std::vector<FineStep> fine_steps(const std::vector<Cycle>& trace, size_t from = 1) {
  std::vector<FineStep> found;
  for (size_t index = std::max<size_t>(from, 1); index < trace.size(); ++index) {
    const Controls& before = trace[index - 1].state.controls;
    const Controls& after  = trace[index].state.controls;
    if (after.fine != before.fine)
      found.push_back(FineStep{trace[index].number, before.fine, after.fine, before.pump_en});
  }
  return found;
}

// A tracking step moves the code by one and leaves lock, out_en and every other output as they were.
// A return to 32 happens only with the loop open, when the enable bit is cleared.
std::string step_fault(const std::vector<Cycle>& trace, size_t from = 1) {
  for (size_t index = std::max<size_t>(from, 1); index < trace.size(); ++index) {
    const Cycle& before = trace[index - 1];
    const Cycle& after  = trace[index];
    const Controls& was = before.state.controls;
    const Controls& now = after.state.controls;
    if (now.fine == was.fine) continue;
    std::string where = "fine " + std::to_string(was.fine) + " to " + std::to_string(now.fine) +
                        " at logic cycle " + std::to_string(after.number) + ": ";
    if (!was.pump_en) {
      if (now.fine != 32) return where + "moved with the loop open";
      continue;
    }
    if (std::abs(now.fine - was.fine) != 1) return where + "step larger than one";
    if (!before.state.lock || !before.state.out_en) return where + "step taken out of lock";
    if (!after.state.lock || !after.state.out_en) return where + "lock or out_en fell with the step";
    if (after.state.cal_fail) return where + "cal_fail rose with the step";
    if (now.coarse != was.coarse || now.band != was.band || now.arm != was.arm || now.pump_en != was.pump_en ||
        now.preset_mid != was.preset_mid || now.preset_fast != was.preset_fast || now.preset_slow != was.preset_slow)
      return where + "another output changed with the step";
  }
  return "";
}

// empty when the steps since from are exactly at the expected cycles, each by direction
std::string step_schedule(const std::vector<FineStep>& steps, const std::vector<long>& cycles, int direction) {
  std::string text;
  for (const FineStep& step : steps) text += " " + std::to_string(step.cycle);
  if (steps.size() != cycles.size())
    return std::to_string(steps.size()) + " steps, expected " + std::to_string(cycles.size()) + ", at" + text;
  for (size_t index = 0; index < steps.size(); ++index) {
    if (steps[index].cycle != cycles[index])
      return "step " + std::to_string(index + 1) + " at logic cycle " + std::to_string(steps[index].cycle) +
             ", expected " + std::to_string(cycles[index]);
    if (steps[index].to - steps[index].from != direction)
      return "step " + std::to_string(index + 1) + " went the wrong way";
  }
  return "";
}

// cycles first + spacing * k for k below count
std::vector<long> every(long first, long spacing, int count) {
  std::vector<long> cycles;
  for (int index = 0; index < count; ++index) cycles.push_back(first + spacing * index);
  return cycles;
}

bool out_en_held(const std::vector<Cycle>& trace, size_t from) {
  return std::all_of(trace.begin() + from, trace.end(), [](const Cycle& cycle) { return cycle.state.out_en; });
}

// ----------------------------------------------------------------------------
// codes and periods from the curves
// ----------------------------------------------------------------------------
double slowest_delay(const Params& params) {
  double slowest = 0;
  for (int coarse = 0; coarse < coarse_steps; ++coarse)
    for (int band = 0; band < bands; ++band)
      for (double volts : params.grid()) slowest = std::max(slowest, params.delay_ps(coarse, band, volts));
  return slowest;
}

// the coarse step the coarse trials keep: the first from 3 down with band 14 late at vlow
int kept_coarse(const Params& params, double period) {
  for (int coarse = coarse_steps - 1; coarse >= 0; --coarse)
    if (params.delay_ps(coarse, bands - 2, params.vlow()) > period) return coarse;
  return -1;
}

// relative delay step from a band to the next one at vmid
double band_step(const Params& params, int coarse, int band) {
  return params.delay_ps(coarse, band + 1, params.vmid()) / params.delay_ps(coarse, band, params.vmid()) - 1;
}

// Narrows every band about vmid until vlow to vhigh spans half a band step, so neighbouring
// windows no longer overlap and the search result can miss T.
Params narrowed(const Params& base, int coarse) {
  Params params = base;
  double step  = band_step(base, coarse, 8);
  double range = (base.delay_ps(coarse, 8, base.vlow()) - base.delay_ps(coarse, 8, base.vhigh())) /
                 base.delay_ps(coarse, 8, base.vmid());
  double share = 0.5 * step / range;
  params.map_curve("delay_ps", [&](int code, int band, double, double delay) {
    double middle = base.delay_ps(code, band, base.vmid());
    return middle + share * (delay - middle);
  });
  return params;
}

// ----------------------------------------------------------------------------
// cases
// ----------------------------------------------------------------------------
struct Result {
  bool pass;
  std::string reason;
};

Result finish(Run& run, const std::string& fault, const std::string& detail) {
  std::string stops = stop_fault(run.system.trace());
  if (!fault.empty()) return {false, fault};
  if (!stops.empty()) return {false, stops};
  return {true, detail};
}

Result lock_at(const Params& base, double ghz) {
  Run run(base, 1e3 / ghz);
  run.start(Start{});
  if (!run.wait_out_en())
    return finish(run, run.system.state().cal_fail ? "cal_fail, no out_en" : "no out_en within 10 us", "");
  double lock_us = run.since_release_us();
  std::string fault = run.lock_fault();
  if (fault.empty() && lock_us > lock_limit_us) fault = format("lock after %.3f us", lock_us);
  run.system.run_logic_cycles(64);
  if (fault.empty() && !run.system.state().out_en) fault = "out_en fell within 64 cycles of lock";
  if (fault.empty()) fault = run.lock_fault();
  LogicState state = run.system.state();
  return finish(run, fault,
                format("lock %.3f us, coarse %.0f band %.0f", lock_us, state.controls.coarse, state.controls.band));
}

Result unreachable(const Params& base) {
  double period = 1.5 * slowest_delay(base);
  Run run(base, period);
  run.start(Start{});
  run.run_until([](const LogicState& state) { return state.cal_fail; });
  if (!run.system.state().cal_fail) return finish(run, "no cal_fail within 10 us", "");
  run.system.run_logic_cycles(32);
  std::string fault;
  if (run.out_en_seen()) fault = "out_en rose";
  else if (!run.system.state().cal_fail) fault = "cal_fail fell";
  else if (!(run.system.read_register(reg_status) & 2)) fault = "status cal_fail bit low";
  return finish(run, fault, format("T %.0f ps, cal_fail after %.3f us", period, run.since_release_us()));
}

// R7: the search retries once after a closed-loop time-out, then sets cal_fail.
Result window_never(const Params& base) {
  Run run(base, 1e3);
  run.system.loop().window_stuck_low = true;
  run.start(Start{});
  run.run_until([](const LogicState& state) { return state.cal_fail; }, 20.0);
  const auto& trace = run.system.trace();
  int attempts = rising_edges(trace, &Controls::pump_en);
  std::string fault;
  if (!run.system.state().cal_fail) fault = "no cal_fail within 20 us";
  else if (run.out_en_seen()) fault = "out_en rose";
  else if (attempts != 2) fault = "closed-loop attempts " + std::to_string(attempts) + ", expected 2";
  long closed = std::count_if(trace.begin(), trace.end(),
                              [](const Cycle& cycle) { return cycle.state.controls.pump_en; });
  if (fault.empty() && closed < 2 * 256)
    fault = "only " + std::to_string(closed) + " closed-loop cycles before cal_fail";
  return finish(run, fault, format("%.0f closed-loop cycles, cal_fail after %.3f us", closed, run.since_release_us()));
}

// R12: T between bands 5 and 6 at vmid makes the binary search read late, early, late, early.
Result opposite_trials(const Params& base) {
  int coarse = kept_coarse(base, 1e3);
  double period = 1e3;
  for (int pass = 0; pass < 3 && coarse >= 0; ++pass) {
    period = 0.5 * (base.delay_ps(coarse, 5, base.vmid()) + base.delay_ps(coarse, 6, base.vmid()));
    coarse = kept_coarse(base, period);
  }
  if (coarse < 0) return {false, "no coarse step keeps a T between bands 5 and 6"};
  Run run(base, period);
  run.start(Start{});
  bool locked = run.wait_out_en();
  std::vector<Trial> list = trials(run.system.trace());

  int opposite = 0;
  std::string fault;
  const Trial* last = nullptr;
  for (const Trial& trial : list) {
    if (trial.preset != 'm') continue;
    if (last) {
      if (last->late != trial.late) ++opposite;
      bool down = trial.band < last->band;
      if (trial.band == last->band || down != last->late)
        fault = "band " + std::to_string(trial.band) + " follows band " + std::to_string(last->band) +
                " read " + (last->late ? "late" : "early");
    }
    last = &trial;
  }
  if (fault.empty() && opposite < 3)
    fault = "only " + std::to_string(opposite) + " opposite answers in a row: " + trial_text(list);
  if (fault.empty() && !locked) fault = "no lock";
  if (fault.empty()) fault = run.lock_fault();
  return finish(run, fault, format("T %.1f ps, %.0f opposite answers, band %.0f", period, opposite,
                                   run.system.state().controls.band));
}

// R2: a 20 ns stop, then the reference returns at a new phase.
Result reference_loss(const Params& base) {
  Run run(base, 1e3, 1);
  Start start;
  start.lock_count = 8;
  run.start(start);
  if (!run.wait_out_en()) return finish(run, "no first lock", "");
  run.system.run_logic_cycles(8);
  size_t before = run.system.trace().size();
  run.system.stop_reference(20e3 + 0.37e3);

  std::string fault;
  const Cycle& lost = run.system.trace().back();
  if (run.system.trace().size() == before || lost.clocked || !lost.ref_lost)
    fault = "ref_lost did not rise in the stop";
  else if (lost.state.out_en || lost.state.controls.arm || lost.state.controls.pump_en)
    fault = "out_en, arm or pump_en high with ref_lost and no clock";
  double return_ps = run.system.next_edge_ps();
  if (fault.empty() && !run.wait_out_en()) fault = "no lock after the return";
  double relock_us = (run.system.time_ps() - return_ps) * 1e-6;
  if (fault.empty()) fault = run.lock_fault();
  if (fault.empty() && relock_us > lock_limit_us) fault = format("relock after %.3f us", relock_us);
  if (fault.empty() && !(run.system.read_register(reg_status) & 8)) fault = "ref_lost seen bit low";
  if (fault.empty() && run.system.read_register(reg_lock) != 8) fault = "lock count lost through the stop";
  if (fault.empty()) {
    auto& trace = run.system.trace();
    auto early = std::find_if(trace.begin() + before, trace.end(), [&](const Cycle& cycle) {
      return cycle.time_ps > return_ps && cycle.state.controls.arm &&
             cycle.number < trace[before].number + 2;
    });
    if (early != trace.end()) fault = "arm rose before the reset release passed the synchroniser";
  }
  return finish(run, fault, format("relock %.3f us after the return", relock_us));
}

Result override_window(const Params& base) {
  double period = 1e3;
  std::optional<Code> right = expected_code(base, period);
  if (!right) return {false, "no code reaches T = 1000 ps"};
  Code wrong{right->coarse, right->band};
  for (int shift = 8; shift < 8 + bands; ++shift) {
    wrong.band = (right->band + shift) % bands;
    if (!window_passes(base, wrong, period)) break;
  }
  if (window_passes(base, wrong, period)) return {false, "every band of the coarse step passes"};
  Run run(base, period);
  Start start;
  start.override_code = true;
  start.code = wrong;
  run.start(start);
  run.run_until([](const LogicState& state) { return state.cal_fail || state.out_en; });
  std::string fault;
  if (run.out_en_seen()) fault = "out_en rose on an overridden band that fails the window";
  else if (!run.system.state().cal_fail) fault = "no cal_fail";
  else if (rising_edges(run.system.trace(), &Controls::pump_en)) fault = "closed loop tried before cal_fail";
  return finish(run, fault, format("override coarse %.0f band %.0f refused", wrong.coarse, wrong.band));
}

// The window check moves the search result one band, and bypass skips the check.
Result window_move(const Params& base) {
  int coarse = kept_coarse(base, 1e3);
  if (coarse < 0) return {false, "no coarse step near T = 1000 ps"};
  Params params = narrowed(base, coarse);
  int band = 8;
  double period = params.delay_ps(coarse, band, params.vmid()) * (1 - 0.1 * band_step(params, coarse, band));
  if (!window_passes(params, {coarse, band}, period) || window_passes(params, {coarse, band - 1}, period) ||
      kept_coarse(params, period) != coarse)
    return {false, "the narrowed bands give no T for this case"};
  Run run(params, period);
  run.start(Start{});
  bool locked = run.wait_out_en();
  std::vector<Trial> list = trials(run.system.trace());
  bool moved = std::any_of(list.begin(), list.end(), [&](const Trial& trial) {
    return trial.preset == 's' && trial.band == band - 1 && trial.coarse == coarse && !trial.late;
  });
  std::string fault;
  if (!locked) fault = "no lock: " + trial_text(list);
  else if (!moved) fault = "no failed window check on band " + std::to_string(band - 1) + ": " + trial_text(list);
  else if (run.system.state().controls.band != band)
    fault = "locked on band " + std::to_string(run.system.state().controls.band);
  if (fault.empty()) fault = run.lock_fault();
  return finish(run, fault, format("T %.1f ps, band %.0f to %.0f", period, band - 1, band));
}

Result band_gap(const Params& base) {
  int coarse = kept_coarse(base, 1e3);
  if (coarse < 0) return {false, "no coarse step near T = 1000 ps"};
  Params params = narrowed(base, coarse);
  double period = std::sqrt(params.delay_ps(coarse, 8, params.vlow()) * params.delay_ps(coarse, 9, params.vhigh()));
  for (int band = 0; band < bands; ++band)
    if (window_passes(params, {coarse, band}, period)) return {false, "the narrowed bands leave no gap"};
  Run run(params, period);
  run.start(Start{});
  run.run_until([](const LogicState& state) { return state.cal_fail || state.out_en; });
  std::string fault;
  if (run.out_en_seen()) fault = "out_en rose";
  else if (!run.system.state().cal_fail) fault = "no cal_fail";
  else if (rising_edges(run.system.trace(), &Controls::pump_en)) fault = "closed loop tried in a gap";
  return finish(run, fault, format("T %.1f ps between bands 8 and 9, cal_fail after %.3f us", period,
                                   run.since_release_us()));
}

Result bypass(const Params& base) {
  double period = 1e3;
  std::optional<Code> right = expected_code(base, period);
  if (!right) return {false, "no code reaches T = 1000 ps"};
  Run run(base, period);
  Start start;
  start.override_code = true;
  start.bypass        = true;
  start.code          = *right;
  start.lock_count    = 4;
  run.start(start);
  bool locked = run.wait_out_en();
  std::vector<Trial> list = trials(run.system.trace());
  std::string fault;
  if (!locked) fault = "no lock";
  else if (!list.empty()) fault = "open-loop trials ran: " + trial_text(list);
  if (fault.empty()) fault = run.lock_fault();
  return finish(run, fault, format("lock %.3f us", run.since_release_us()));
}

Result lock_loss(const Params& base) {
  Run run(base, 1e3);
  run.start(Start{});
  if (!run.wait_out_en()) return finish(run, "no first lock", "");
  run.system.run_logic_cycles(16);
  int first_band = run.system.state().controls.band;
  run.system.set_period(1250);
  long step_cycle = run.system.logic_cycles();
  run.run_until([](const LogicState& state) { return !state.out_en; }, 1.0);
  long cycles = run.system.logic_cycles() - step_cycle;
  std::string fault;
  if (run.system.state().out_en) fault = "out_en still high 1 us after the period step";
  else if (cycles > 8) fault = "loss declared after " + std::to_string(cycles) + " logic cycles";
  if (fault.empty() && !run.wait_out_en()) fault = "no relock";
  if (fault.empty()) fault = run.lock_fault();
  return finish(run, fault, format("loss after %.0f cycles, band %.0f to %.0f", cycles, first_band,
                                   run.system.state().controls.band));
}

// Every synchronous stop: enable cleared, then loss of lock.
Result stop_sequencing(const Params& base) {
  Run run(base, 1e3, 2);
  run.start(Start{});
  if (!run.wait_out_en()) return finish(run, "no first lock", "");
  run.system.run_logic_cycles(8);
  run.system.write_register(reg_control, 0);
  run.system.run_logic_cycles(8);
  std::string fault;
  LogicState idle = run.system.state();
  if (idle.out_en || idle.controls.arm || idle.controls.pump_en) fault = "outputs active after enable cleared";
  run.system.write_register(reg_control, control_enable);
  if (fault.empty() && !run.wait_out_en()) fault = "no lock after enable";
  run.system.run_logic_cycles(8);
  run.system.set_period(830);
  run.run_until([](const LogicState& state) { return !state.out_en; }, 1.0);
  run.system.run_logic_cycles(8);
  int stops = 0;
  const auto& trace = run.system.trace();
  for (size_t index = 1; index < trace.size(); ++index)
    if (trace[index - 1].state.out_en && !trace[index].state.out_en) ++stops;
  if (fault.empty() && stops != 2) fault = "saw " + std::to_string(stops) + " stops, expected 2";
  return finish(run, fault, std::to_string(stops) + " stops checked");
}

// A ref_lost pulse shorter than a logic cycle still restarts the search from reset.
Result ref_lost_latch(const Params& base) {
  Run run(base, 1e3, 3);
  run.start(Start{});
  if (!run.wait_out_en()) return finish(run, "no first lock", "");
  run.system.run_logic_cycles(8);
  double timeout_ps = base.value("timeout_ns") * 1e3;
  size_t before = run.system.trace().size();
  run.system.stop_reference(timeout_ps + 300);
  std::string fault;
  const Cycle& lost = run.system.trace().back();
  if (run.system.trace().size() == before || lost.clocked) fault = "ref_lost did not rise";
  else if (lost.state.out_en || lost.state.controls.arm) fault = "out_en or arm high with ref_lost";

  run.system.run_logic_cycles(2);
  LogicState held = run.system.state();
  if (fault.empty() && (held.out_en || held.controls.arm)) fault = "out_en or arm high within two cycles of the return";
  if (fault.empty() && !run.wait_out_en()) fault = "no relock";
  if (fault.empty()) {
    std::vector<Trial> list = trials(std::vector<Cycle>(run.system.trace().begin() + before, run.system.trace().end()));
    if (list.empty() || list.front().preset != 's' || list.front().band != bands - 2)
      fault = "the search did not restart with a coarse trial: " + trial_text(list);
  }
  if (fault.empty()) fault = run.lock_fault();
  if (fault.empty() && !(run.system.read_register(reg_status) & 8)) fault = "ref_lost seen bit low";
  run.system.write_register(reg_status, 8);
  run.system.run_logic_cycles(2);
  if (fault.empty() && (run.system.read_register(reg_status) & 8)) fault = "writing 1 to bit 3 left it set";
  return finish(run, fault, "a 0.3 ns ref_lost pulse restarted the search");
}

// R19: T within 2 ps of a coarse trial's threshold, with a late sampler that reads each way there.
Result margin_band(const Params& base) {
  int runs = 0;
  for (int coarse = coarse_steps - 1; coarse >= 2; --coarse)
    for (int band : {bands - 1, bands - 2})
      for (double offset : {-1.5, 0.0, 1.5})
        for (unsigned seed : {1u, 2u, 3u}) {
          double period = base.delay_ps(coarse, band, base.vlow()) + offset;
          Run run(base, period);
          run.system.loop().late_spread_ps = 2;
          run.system.loop().random.seed(seed);
          run.start(Start{});
          ++runs;
          std::string where = format("coarse %.0f band %.0f offset %.1f ps", coarse, band, offset) +
                              " seed " + std::to_string(seed) + ": ";
          if (!run.wait_out_en()) {
            std::string why = run.system.state().cal_fail ? "cal_fail" : "no lock";
            return finish(run, where + why + " after " + trial_text(trials(run.system.trace())), "");
          }
          std::string fault = run.lock_fault();
          std::string stops = stop_fault(run.system.trace());
          if (!fault.empty() || !stops.empty()) return {false, where + fault + stops};
        }
  return {true, std::to_string(runs) + " runs locked"};
}

// ----------------------------------------------------------------------------
// drift tracking cases
// ----------------------------------------------------------------------------
// The cases force the flags throughout, clear ones included, so the model's own monitor never
// reaches the logic. A flag forced before logic cycle F passes the synchroniser in two cycles and is
// counted on eight, so the first step is taken at F + 10. Each later step waits 32 cycles and counts
// eight again.
constexpr long first_step_cycles = 10;
constexpr long step_spacing      = 40;

Result tracking_up_down(const Params& base) {
  Run run(base, 1e3);
  run.start_tracking(Start{});
  if (!run.wait_out_en()) return finish(run, "no first lock", "");
  run.system.run_logic_cycles(16);
  size_t from = run.system.trace().size();
  long forced = run.system.logic_cycles();

  run.system.force_drift(false, true);
  run.system.run_logic_cycles(150);
  std::vector<FineStep> up = fine_steps(run.system.trace(), from);
  size_t turn = run.system.trace().size();
  run.system.force_drift(true, false);
  run.system.run_logic_cycles(310);
  std::vector<FineStep> down = fine_steps(run.system.trace(), turn);
  run.system.force_drift(false, false);
  run.system.run_logic_cycles(80);

  std::string fault = step_fault(run.system.trace(), from);
  std::string schedule = step_schedule(up, every(forced + first_step_cycles, step_spacing, 4), 1);
  if (fault.empty() && !schedule.empty()) fault = "drift_high: " + schedule;
  schedule = step_schedule(down, every(forced + first_step_cycles + 4 * step_spacing, step_spacing, 8), -1);
  if (fault.empty() && !schedule.empty()) fault = "drift_low: " + schedule;
  if (fault.empty() && fine_steps(run.system.trace(), from).size() != 12) fault = "a step after the release";
  int fine = run.system.state().controls.fine;
  if (fault.empty() && fine != 28) fault = "fine " + std::to_string(fine) + " at the end, expected 28";
  if (fault.empty() && run.system.read_register(reg_fine) != fine) fault = "fine register differs from the code";
  if (fault.empty() && (run.system.read_register(reg_status) & status_track_limit)) fault = "track_limit set";
  if (fault.empty() && !out_en_held(run.system.trace(), from)) fault = "out_en fell";
  if (fault.empty()) fault = run.lock_fault();
  return finish(run, fault, "4 steps up and 8 down, 40 cycles apart, fine 32 to 36 to 28");
}

// The reference follows the line after every cycle, as a slow drift would, so that the lock point
// stays inside the band whatever the fine step does to the line.
void follow_line(Run& run, long cycles) {
  for (long index = 0; index < cycles; ++index) {
    run.system.run_logic_cycles(1);
    run.system.set_period(run.system.line_delay_ps());
  }
}

bool limit_read(Run& run) { return run.system.read_register(reg_status) & status_track_limit; }

// Both ends of the code: the step asked for there is refused, the code holds and track_limit is set;
// a write of 1 to bit 4 clears it, and a limit met in the cycle of that write wins.
Result tracking_limits(const Params& base) {
  Run run(base, 1e3);
  run.start_tracking(Start{});
  if (!run.wait_out_en()) return finish(run, "no first lock", "");
  run.system.run_logic_cycles(16);
  size_t from = run.system.trace().size();
  long forced = run.system.logic_cycles();
  auto until = [&](long cycle) { follow_line(run, forced + cycle - run.system.logic_cycles()); };
  std::string fault;
  auto expect = [&](bool ok, const std::string& text) {
    if (fault.empty() && !ok) fault = text + format(" (logic cycle %.0f, fine %.0f)",
                                                    run.system.logic_cycles() - forced,
                                                    run.system.state().controls.fine);
  };

  // top: 31 steps to 63, then a refused one at forced + 1250
  run.system.force_drift(false, true);
  until(first_step_cycles + 30 * step_spacing + 5);
  expect(run.system.state().controls.fine == 63, "fine short of 63");
  expect(!limit_read(run), "track_limit set before a step was refused");
  until(first_step_cycles + 31 * step_spacing + 2);
  expect(run.system.state().controls.fine == 63, "fine moved past 63");
  expect(limit_read(run), "track_limit not set at 63");
  run.system.write_register(reg_status, status_track_limit);
  until(first_step_cycles + 31 * step_spacing + 5);
  expect(!limit_read(run), "writing 1 to bit 4 left track_limit set");
  until(first_step_cycles + 32 * step_spacing + 2);
  expect(limit_read(run), "track_limit not set again by the next refused step");

  // bottom: the hold after the refused step at forced + 1290 ends before the first step down
  run.system.force_drift(true, false);
  until(first_step_cycles + 33 * step_spacing + 2);
  expect(run.system.state().controls.fine == 62, "no step down from 63");
  run.system.write_register(reg_status, status_track_limit);
  until(first_step_cycles + 33 * step_spacing + 5);
  expect(!limit_read(run), "writing 1 to bit 4 left track_limit set");
  until(first_step_cycles + 95 * step_spacing + 5);
  expect(run.system.state().controls.fine == 0, "fine short of 0");
  expect(!limit_read(run), "track_limit set on the way down");

  // a clear written in the cycle of the refused step at forced + 1330 + 63 * 40 loses to the set
  until(first_step_cycles + 96 * step_spacing - 1);
  run.system.write_register(reg_status, status_track_limit);
  until(first_step_cycles + 96 * step_spacing + 2);
  expect(run.system.state().controls.fine == 0, "fine moved below 0");
  expect(limit_read(run), "track_limit lost to a clear in the cycle of its set");
  run.system.force_drift(false, false);
  run.system.write_register(reg_status, status_track_limit);
  until(first_step_cycles + 96 * step_spacing + 10);
  expect(!limit_read(run), "writing 1 to bit 4 left track_limit set");

  if (fault.empty()) fault = step_fault(run.system.trace(), from);
  if (fault.empty() && fine_steps(run.system.trace(), from).size() != 31 + 63) fault = "steps other than 31 up and 63 down";
  if (fault.empty() && !out_en_held(run.system.trace(), from)) fault = "out_en fell";
  if (fault.empty()) fault = run.lock_fault();
  return finish(run, fault, "held at 63 and 0 with track_limit set, cleared by its write");
}

// Flags that change faster than the count never step the code, and a run of exactly eight does.
Result drift_alternating(const Params& base) {
  Run run(base, 1e3);
  run.start_tracking(Start{});
  if (!run.wait_out_en()) return finish(run, "no first lock", "");
  run.system.run_logic_cycles(16);
  size_t from = run.system.trace().size();

  // each pattern as low and high flags, played from its start
  const bool L = true, H = true, o = false;  // low set, high set, clear
  const std::vector<std::pair<std::string, std::vector<std::pair<bool, bool>>>> patterns = {
      {"each cycle",                {{L, o}, {o, H}}},
      {"every four cycles",         {{L, o}, {L, o}, {L, o}, {L, o}, {o, H}, {o, H}, {o, H}, {o, H}}},
      {"seven high, one clear",     {{o, H}, {o, H}, {o, H}, {o, H}, {o, H}, {o, H}, {o, H}, {o, o}}},
      {"seven low, one high",       {{L, o}, {L, o}, {L, o}, {L, o}, {L, o}, {L, o}, {L, o}, {o, H}}},
  };
  auto play = [&](const std::vector<std::pair<bool, bool>>& pattern, long cycles) {
    for (long index = 0; index < cycles; ++index) {
      const auto& [low, high] = pattern[index % pattern.size()];
      run.system.force_drift(low, high);
      run.system.run_logic_cycles(1);
    }
    run.system.force_drift(false, false);
    run.system.run_logic_cycles(4);
  };

  std::string fault;
  for (const auto& [name, pattern] : patterns) {
    size_t start = run.system.trace().size();
    play(pattern, 400);
    if (fault.empty() && !fine_steps(run.system.trace(), start).empty()) fault = "a step on flags " + name;
  }

  // eight high and one clear leave one whole run of eight in every nine cycles
  size_t start = run.system.trace().size();
  play({{o, H}, {o, H}, {o, H}, {o, H}, {o, H}, {o, H}, {o, H}, {o, H}, {o, o}}, 400);
  size_t steps = fine_steps(run.system.trace(), start).size();
  if (fault.empty() && steps < 8) fault = "only " + std::to_string(steps) + " steps on runs of eight high";
  if (fault.empty()) fault = step_fault(run.system.trace(), from);
  if (fault.empty() && !out_en_held(run.system.trace(), from)) fault = "out_en fell";
  if (fault.empty()) fault = run.lock_fault();
  return finish(run, fault, "no step on four patterns shorter than eight, " + std::to_string(steps) +
                                " steps on runs of eight");
}

// Flags forced from reset release on: the code stays at 32 through the search and the acquisition,
// and the first step comes eight cycles after lock.
Result no_step_before_lock(const Params& base) {
  std::string fault;
  for (bool high : {true, false}) {
    for (bool bypassed : {false, true}) {
      Run run(base, 1e3);
      Start start;
      if (bypassed) {
        std::optional<Code> right = expected_code(base, 1e3);
        if (!right) return {false, "no code reaches T = 1000 ps"};
        start.override_code = true;
        start.bypass        = true;
        start.code          = *right;
      }
      run.start_tracking(start);
      run.system.force_drift(!high, high);
      std::string where = std::string(high ? "drift_high" : "drift_low") + (bypassed ? ", bypass: " : ", search: ");
      if (!run.wait_out_en()) return finish(run, where + "no lock", "");
      long locked = run.system.logic_cycles();
      run.system.run_logic_cycles(20);

      const auto& trace = run.system.trace();
      bool trials_seen = false;
      for (const Cycle& cycle : trace) {
        if (cycle.number >= locked) break;
        if (cycle.state.controls.arm && !cycle.state.controls.pump_en) trials_seen = true;
        if (cycle.state.controls.fine != 32 && fault.empty())
          fault = where + "fine " + std::to_string(cycle.state.controls.fine) + " at logic cycle " +
                  std::to_string(cycle.number) + " before lock";
      }
      if (fault.empty() && trials_seen == bypassed) fault = where + (bypassed ? "trials ran" : "no trials seen");
      std::string schedule = step_schedule(fine_steps(trace), {locked + 8}, high ? 1 : -1);
      if (fault.empty() && !schedule.empty()) fault = where + schedule;
      if (fault.empty()) fault = step_fault(trace);
      if (!fault.empty()) return finish(run, fault, "");
    }
  }
  return {true, "first step 8 cycles after lock in 4 runs"};
}

// The tracking bit stops steps and holds the code, and setting it starts them again.
Result tracking_disabled(const Params& base) {
  Run run(base, 1e3);
  run.system.force_drift(false, false);
  run.start(Start{});
  std::string fault;
  int control = run.system.read_register(reg_control);
  int fine    = run.system.read_register(reg_fine);
  if (control != 0x08) fault = format("control reads 0x%02x out of reset, expected 0x08", control);
  else if (fine != 0x20) fault = format("fine register reads 0x%02x out of reset, expected 0x20", fine);
  run.system.write_register(reg_control, control_enable);
  run.system.force_drift(false, true);
  if (fault.empty() && !run.wait_out_en()) fault = "no lock";
  size_t from = run.system.trace().size();
  run.system.run_logic_cycles(300);
  if (fault.empty() && run.system.read_register(reg_control) != control_enable) fault = "tracking bit reads set";
  if (fault.empty() && !fine_steps(run.system.trace(), 0).empty()) fault = "a step with tracking disabled";

  long written = run.system.logic_cycles();
  run.system.write_register(reg_control, control_enable | control_tracking);
  run.system.run_logic_cycles(60);
  run.system.write_register(reg_control, control_enable);
  run.system.run_logic_cycles(300);
  // the write lands at the next cycle and the tracker counts from the one after
  std::string schedule = step_schedule(fine_steps(run.system.trace(), from), every(written + 9, step_spacing, 2), 1);
  if (fault.empty() && !schedule.empty()) fault = "tracking enabled, then disabled: " + schedule;
  if (fault.empty() && run.system.state().controls.fine != 34) fault = "code not held at 34 after disable";
  if (fault.empty()) fault = step_fault(run.system.trace(), from);
  if (fault.empty() && !out_en_held(run.system.trace(), from)) fault = "out_en fell";
  if (fault.empty()) fault = run.lock_fault();
  return finish(run, fault, "no step in 300 cycles disabled, 2 steps enabled, code held at 34");
}

// forced drift_high until the tracker has stepped the code to the given value
std::string track_to(Run& run, int code) {
  run.system.force_drift(false, true);
  run.run_until([&](const LogicState& state) { return state.controls.fine == code; }, 2.0);
  run.system.force_drift(false, false);
  run.system.run_logic_cycles(4);
  if (run.system.state().controls.fine != code) return "no steps to " + std::to_string(code);
  return "";
}

// empty when every trial from the trace index on ran at the code and the loop relocked on it
std::string relock_on(Run& run, size_t from, int code, const std::string& after) {
  if (!run.wait_out_en()) return "no relock after " + after;
  const auto& trace = run.system.trace();
  bool trials_seen = false;
  for (size_t index = from; index < trace.size(); ++index) {
    const Controls& controls = trace[index].state.controls;
    if (controls.arm && !controls.pump_en) trials_seen = true;
    if (controls.fine != code)
      return "fine " + std::to_string(controls.fine) + " at logic cycle " + std::to_string(trace[index].number) +
             " after " + after;
  }
  if (!trials_seen) return "no search after " + after;
  if (run.system.read_register(reg_fine) != code) return "fine register off " + std::to_string(code) + " after " + after;
  return run.lock_fault();
}

// The tracked code is kept through a loss of lock and a lost reference, so the search and the relock
// run on it.
Result fine_kept(const Params& base) {
  Run run(base, 1e3);
  run.start_tracking(Start{});
  if (!run.wait_out_en()) return finish(run, "no first lock", "");
  std::string fault = track_to(run, 37);

  size_t loss = run.system.trace().size();
  run.system.set_period(1250);
  run.run_until([](const LogicState& state) { return !state.out_en; }, 1.0);
  if (fault.empty() && run.system.state().out_en) fault = "no loss after the period step";
  if (fault.empty()) fault = relock_on(run, loss, 37, "the loss of lock");

  run.system.run_logic_cycles(8);
  if (fault.empty()) fault = track_to(run, 39);
  size_t lost = run.system.trace().size();
  run.system.stop_reference(20e3 + 0.37e3);
  if (fault.empty() && !run.system.ref_lost()) fault = "ref_lost did not rise in the stop";
  if (fault.empty()) fault = relock_on(run, lost, 39, "the lost reference");
  if (fault.empty()) fault = step_fault(run.system.trace());
  return finish(run, fault, "fine 37 kept through a loss of lock, 39 through a lost reference");
}

// A cleared enable bit returns the code to 32, and the search after the new enable runs there.
Result fine_new_enable(const Params& base) {
  Run run(base, 1e3);
  run.start_tracking(Start{});
  if (!run.wait_out_en()) return finish(run, "no first lock", "");
  std::string fault = track_to(run, 38);

  size_t cleared = run.system.trace().size();
  run.system.write_register(reg_control, control_tracking);
  run.system.run_logic_cycles(16);
  LogicState idle = run.system.state();
  if (fault.empty() && (idle.out_en || idle.controls.arm || idle.controls.pump_en)) fault = "loop running with enable clear";
  if (fault.empty() && idle.controls.fine != 32) fault = "fine " + std::to_string(idle.controls.fine) + " with enable clear";
  if (fault.empty()) {
    const auto& trace = run.system.trace();
    for (size_t index = cleared; index < trace.size(); ++index)
      if (trace[index].state.out_en && trace[index].state.controls.fine != 38) {
        fault = "fine moved before out_en fell";
        break;
      }
  }

  size_t enabled = run.system.trace().size();
  run.system.write_register(reg_control, control_enable | control_tracking);
  if (fault.empty()) fault = relock_on(run, enabled, 32, "the new enable");
  if (fault.empty()) fault = step_fault(run.system.trace());
  return finish(run, fault, "fine 38 back to 32 with enable clear, search and relock at 32");
}

// Steps up and down at three frequencies with out_en high in every cycle from lock on.
Result steps_keep_output(const Params& base) {
  for (double ghz : {0.8, 1.0, 1.2}) {
    Run run(base, 1e3 / ghz);
    run.start_tracking(Start{});
    std::string where = format("%.1f GHz: ", ghz);
    if (!run.wait_out_en()) return finish(run, where + "no lock", "");
    size_t from = run.system.trace().size() - 1;
    run.system.run_logic_cycles(16);
    // A later phase finds the hold of the last step running, so its steps are 40 cycles apart from it.
    long extra = first_step_cycles - step_spacing + 5;
    for (auto [low, high, steps] : {std::tuple{false, true, 6}, {true, false, 12}, {false, true, 6}}) {
      run.system.force_drift(low, high);
      run.system.run_logic_cycles(step_spacing * steps + extra);
      extra = 0;
    }
    run.system.force_drift(false, false);
    run.system.run_logic_cycles(64);
    std::string fault = step_fault(run.system.trace(), from);
    size_t steps = fine_steps(run.system.trace(), from).size();
    if (fault.empty() && steps != 24) fault = std::to_string(steps) + " steps, expected 24";
    if (fault.empty() && run.system.state().controls.fine != 32) fault = "fine not back at 32";
    if (fault.empty() && !out_en_held(run.system.trace(), from)) fault = "out_en fell";
    if (fault.empty()) fault = run.lock_fault();
    if (!fault.empty()) return finish(run, where + fault, "");
  }
  return {true, "24 steps at 0.8, 1.0 and 1.2 GHz with out_en high throughout"};
}

// A step inside a run of low window samples neither clears nor advances the loss count: three low
// samples around a step keep lock, and four declare the loss on the fourth.
Result steps_keep_loss_count(const Params& base) {
  Run run(base, 1e3);
  run.start_tracking(Start{});
  if (!run.wait_out_en()) return finish(run, "no first lock", "");
  run.system.run_logic_cycles(16);
  size_t from = run.system.trace().size();
  long forced = run.system.logic_cycles();
  run.system.force_drift(false, true);

  // window low into the logic for count cycles from start + 1, so the sequencer reads it low at
  // start + 3 to start + count + 2, with a step at start + 4
  auto window_low = [&](long start, long count) {
    run.system.run_logic_cycles(start - run.system.logic_cycles());
    run.system.loop().window_stuck_low = true;
    run.system.run_logic_cycles(count);
    run.system.loop().window_stuck_low = false;
  };
  window_low(forced + first_step_cycles - 4, 3);
  long second = forced + first_step_cycles + step_spacing;
  window_low(second - 4, 4);
  run.run_until([](const LogicState& state) { return !state.out_en; }, 0.2);
  long fell = run.system.logic_cycles();

  std::string fault = step_schedule(fine_steps(run.system.trace(), from),
                                    {forced + first_step_cycles, second}, 1);
  if (fault.empty() && run.system.state().out_en) fault = "no loss on four low window samples";
  if (fault.empty() && fell != second + 2)
    fault = "loss at logic cycle " + std::to_string(fell) + ", expected " + std::to_string(second + 2);
  if (fault.empty()) fault = step_fault(run.system.trace(), from);
  return finish(run, fault, "lock kept over 3 low samples and a step, lost on the 4th of 4 with a step");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::cerr << "usage: halm_logic_bench PARAMS\n";
    return 2;
  }
  Params params;
  try {
    params = Params::read_file(argv[1]);
  } catch (const ParamError& error) {
    std::cerr << "halm_logic_bench: " << error.what() << "\n";
    return 2;
  }

  const std::vector<std::pair<std::string, std::function<Result(const Params&)>>> cases = {
      {"lock_0g8",             [](const Params& p) { return lock_at(p, 0.8); }},
      {"lock_1g0",             [](const Params& p) { return lock_at(p, 1.0); }},
      {"lock_1g2",             [](const Params& p) { return lock_at(p, 1.2); }},
      {"unreachable",          unreachable},
      {"window_never",         window_never},
      {"opposite_trials",      opposite_trials},
      {"reference_loss",       reference_loss},
      {"override_window",      override_window},
      {"window_move",          window_move},
      {"band_gap",             band_gap},
      {"bypass",               bypass},
      {"lock_loss",            lock_loss},
      {"stop_sequencing",      stop_sequencing},
      {"ref_lost_latch",       ref_lost_latch},
      {"margin_band",          margin_band},
      {"tracking_up_down",     tracking_up_down},
      {"tracking_limits",      tracking_limits},
      {"drift_alternating",    drift_alternating},
      {"no_step_before_lock",  no_step_before_lock},
      {"tracking_disabled",    tracking_disabled},
      {"fine_kept",            fine_kept},
      {"fine_new_enable",      fine_new_enable},
      {"steps_keep_output",    steps_keep_output},
      {"steps_keep_loss_count", steps_keep_loss_count},
  };

  int failures = 0;
  for (const auto& [name, run_case] : cases) {
    Result result;
    try {
      result = run_case(params);
    } catch (const std::exception& error) {
      result = {false, std::string("error: ") + error.what()};
    }
    if (!result.pass) ++failures;
    std::printf("case %-21s %s %s\n", name.c_str(), result.pass ? "pass" : "fail", result.reason.c_str());
    std::fflush(stdout);
  }
  std::printf("cases = %zu\n", cases.size());
  std::printf("failures = %d\n", failures);
  return 0;
}
