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
    double window = params.curve("window_ps", state.controls.coarse, state.controls.band, system.loop().line_v());
    if (!state.out_en) return "out_en low";
    if (!state.lock) return "lock low with out_en high";
    if (state.cal_fail) return "cal_fail high with out_en high";
    if (is_false_lock(params, delay, period, system.loop().vctrl()))
      return format("false lock: D - T %.1f ps, vctrl %.4f V", delay - period, system.loop().vctrl());
    if (std::fabs(error) >= window) return format("error %.2f ps outside the window at lock", error);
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
      {"lock_0g8",        [](const Params& p) { return lock_at(p, 0.8); }},
      {"lock_1g0",        [](const Params& p) { return lock_at(p, 1.0); }},
      {"lock_1g2",        [](const Params& p) { return lock_at(p, 1.2); }},
      {"unreachable",     unreachable},
      {"window_never",    window_never},
      {"opposite_trials", opposite_trials},
      {"reference_loss",  reference_loss},
      {"override_window", override_window},
      {"window_move",     window_move},
      {"band_gap",        band_gap},
      {"bypass",          bypass},
      {"lock_loss",       lock_loss},
      {"stop_sequencing", stop_sequencing},
      {"ref_lost_latch",  ref_lost_latch},
      {"margin_band",     margin_band},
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
    std::printf("case %-16s %s %s\n", name.c_str(), result.pass ? "pass" : "fail", result.reason.c_str());
    std::fflush(stdout);
  }
  std::printf("cases = %zu\n", cases.size());
  std::printf("failures = %d\n", failures);
  return 0;
}
