// ----------------------------------------------------------------------------
// drift.cpp  Supply and temperature drift on the locked loop
// ----------------------------------------------------------------------------
#include "drift.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "analysis.hpp"
#include "condition.hpp"
#include "system.hpp"

namespace halm {

namespace {

constexpr long trace_every = 4;  // edges between trace samples
constexpr double return_phase = 0.37;  // of a period, so the edges return off the old grid

std::string ghz_text(double ghz) {
  char text[16];
  std::snprintf(text, sizeof text, "%.1f", ghz);
  std::string name = text;
  std::replace(name.begin(), name.end(), '.', 'g');
  return name;
}

void sample(std::vector<DriftSample>* trace, System& system) {
  if (!trace || system.edges() % trace_every) return;
  const Loop& loop = system.loop();
  const Blend& blend = loop.blend();
  LogicState state = system.state();
  trace->push_back(DriftSample{(system.time_ps() - system.release_ps()) * 1e-6, loop.vctrl(),
                               blend.level(level_vlow), blend.level(level_vqlow), blend.level(level_vqhigh),
                               blend.level(level_vhigh), &blend.from() == &blend.to() ? 0 : blend.weight(),
                               state.controls.fine, state.out_en});
}

// Reset at the first condition with vctrl at its vmid, released, and the start's registers written.
void start_at(System& system, const Condition& from, const Start& start) {
  system.keep_trace = false;
  system.set_ramp(Ramp{&from, &from, 0, 1});
  system.loop().set_blend(Blend(from));
  double vmid = from.level[level_vmid];
  system.loop().start(vmid, vmid);
  system.hold_reset();
  system.release_reset(start.period_ps / 2);
  write_start_registers(system, start);
}

}  // namespace

std::string DriftRun::name() const { return from + "_to_" + to + "_" + ghz_text(ref_ghz); }

std::vector<DriftRun> drift_runs(const Params& params, const std::vector<double>& ref_ghz) {
  std::vector<std::string> names = params.condition_names();
  std::vector<DriftRun> runs;
  for (const std::string& from : names)
    for (const std::string& to : names)
      if (from != to)
        for (double ghz : ref_ghz) runs.push_back(DriftRun{from, to, ghz});
  return runs;
}

DriftResult run_drift(const Params& params, const DriftRun& run, std::vector<DriftSample>* trace) {
  DriftResult result;
  Condition from = params.condition(run.from);
  Condition to   = params.condition(run.to);
  double period  = 1e3 / run.ref_ghz;

  System system(params, period, 0);
  try {
    // search and lock at the first condition
    Start start;
    start.period_ps = period;
    start.tracking  = true;
    start_at(system, from, start);

    long lock_edges = static_cast<long>(drift_lock_limit_us * 1e6 / period);
    bool opened = system.run_until([&] {
      sample(trace, system);
      LogicState state = system.state();
      return state.out_en || state.cal_fail;
    }, lock_edges) && system.state().out_en;
    result.edges = system.edges();
    if (!opened) return result;
    LogicState locked = system.state();
    result.locked  = true;
    result.lock_us = (system.time_ps() - system.release_ps()) * 1e-6;
    result.code    = {locked.controls.coarse, locked.controls.band};

    // ramp, then hold
    system.set_ramp(Ramp{&from, &to, system.next_edge_ps(), drift_ramp_us * 1e6});
    long drift_edges = static_cast<long>((drift_ramp_us + drift_hold_us) * 1e6 / period);
    double opened_ps = system.time_ps();
    int fine = locked.controls.fine;
    result.margin_pct = band_margin_pct(system.loop().vctrl(), system.loop().blend().level(level_vlow),
                                        system.loop().blend().level(level_vhigh));
    result.fine_low = result.fine_high = fine;
    for (long edge = 0; edge < drift_edges; ++edge) {
      system.step();
      sample(trace, system);
      LogicState state = system.state();
      const Blend& blend = system.loop().blend();
      double margin = band_margin_pct(system.loop().vctrl(), blend.level(level_vlow), blend.level(level_vhigh));
      if (margin < result.margin_pct) {
        result.margin_pct = margin;
        result.margin_us  = (system.time_ps() - opened_ps) * 1e-6;
      }
      if (state.controls.fine != fine) {
        ++result.fine_steps;
        fine = state.controls.fine;
        result.fine_low  = std::min(result.fine_low, fine);
        result.fine_high = std::max(result.fine_high, fine);
      }

      const char* what = nullptr;
      if (!state.out_en) what = "out_en fell";
      else if (!state.controls.arm || state.controls.preset_mid || state.controls.preset_fast ||
               state.controls.preset_slow || !state.controls.pump_en)
        what = "the search began again";
      if (what) {
        char text[96];
        std::snprintf(text, sizeof text, "%s %.3f us after lock", what, (system.time_ps() - opened_ps) * 1e-6);
        result.restarted = true;
        result.restart   = text;
        break;
      }
    }
    result.fine_end    = fine;
    result.track_limit = system.read_register(reg_status) & status_track_limit;
  } catch (const ParamError& error) {
    result.error = error.what();
  }
  result.edges = system.edges();
  return result;
}

RampResult run_ramp(const Params& params, const RampSettings& settings, std::vector<DriftSample>* trace) {
  RampResult result;
  Condition from = params.condition(settings.from);
  Condition to   = params.condition(settings.to);
  double period  = 1e3 / settings.ref_ghz;

  System system(params, period, 0);
  try {
    Start start;
    start.period_ps     = period;
    start.override_code = true;
    start.bypass        = true;
    start.code          = settings.code;
    start.lock_count    = 4;
    start.tracking      = true;
    start_at(system, from, start);

    double ramp_ps = system.release_ps() + settings.ramp_start_us * 1e6;
    double end_ps  = system.release_ps() + settings.end_us * 1e6;
    system.set_ramp(Ramp{&from, &to, ramp_ps, settings.ramp_us * 1e6});

    int  fine = system.state().controls.fine;
    bool fell = false;
    result.quarter_margin_pct = result.band_margin_pct = 1e9;
    while (system.time_ps() < end_ps) {
      system.step();
      sample(trace, system);
      LogicState state = system.state();
      double now_us = (system.time_ps() - system.release_ps()) * 1e-6;
      if (state.out_en && !result.locked) {
        result.locked  = true;
        result.lock_us = now_us;
      } else if (result.locked && !state.out_en) {
        fell = true;
      }
      if (state.controls.fine != fine) {
        result.steps.push_back(FineStep{now_us, fine, state.controls.fine});
        fine = state.controls.fine;
      }
      if (system.time_ps() < ramp_ps) continue;

      const Blend& blend = system.loop().blend();
      double vctrl = system.loop().vctrl();
      double span  = blend.level(level_vhigh) - blend.level(level_vlow);
      double inside = std::min(vctrl - blend.level(level_vqlow), blend.level(level_vqhigh) - vctrl) / span;
      result.quarter_margin_pct = std::min(result.quarter_margin_pct, 100 * inside);
      result.band_margin_pct = std::min(result.band_margin_pct,
                                        band_margin_pct(vctrl, blend.level(level_vlow), blend.level(level_vhigh)));
    }
    result.out_en_held = result.locked && result.lock_us < settings.ramp_start_us && !fell;
    result.fine_end    = fine;
    result.vctrl_end_v = system.loop().vctrl();
  } catch (const ParamError& error) {
    result.error = error.what();
  }
  return result;
}

// ----------------------------------------------------------------------------
// restart far from the middle fine code
// ----------------------------------------------------------------------------
std::string RestartCase::name() const { return (window_loss ? "window_" : "stop_") + ghz_text(ref_ghz); }

std::vector<RestartCase> restart_cases(const std::vector<double>& ref_ghz) {
  std::vector<RestartCase> cases;
  for (bool window_loss : {false, true})
    for (double ghz : ref_ghz) cases.push_back(RestartCase{window_loss, ghz});
  return cases;
}

RestartResult run_restart(const Params& params, const RestartCase& restart) {
  RestartResult result;
  double period = 1e3 / restart.ref_ghz;
  auto scaled = [&params](double scale) {
    Params copy = params;
    copy.map_curve("delay_ps", [scale](int, int, double, double delay) { return delay * scale; });
    return copy;
  };

  System system(params, period, 0);
  try {
    Condition own = params.own_condition();
    Params slow = scaled(restart_slowdown);
    Condition slow_at = slow.own_condition();

    // search and lock at the corner's own condition
    Start start;
    start.period_ps = period;
    start.tracking  = true;
    start_at(system, own, start);
    long lock_edges = static_cast<long>(drift_lock_limit_us * 1e6 / period);
    if (!system.run_until([&] { return system.state().out_en || system.state().cal_fail; }, lock_edges) ||
        !system.state().out_en) {
      result.error = "no lock at the start";
      result.edges = system.edges();
      return result;
    }
    result.lock_us = (system.time_ps() - system.release_ps()) * 1e-6;
    result.code    = {system.state().controls.coarse, system.state().controls.band};

    // slowing line until the code reaches its minimum, then held there
    double ramp_start = system.next_edge_ps();
    double ramp_span  = restart_ramp_us * 1e6;
    system.set_ramp(Ramp{&own, &slow_at, ramp_start, ramp_span});
    long ramp_edges = static_cast<long>(restart_ramp_us * 1e6 / period);
    bool reached = system.run_until([&] {
      return !system.state().out_en || system.state().controls.fine >= restart_fine_min;
    }, ramp_edges);
    if (!system.state().out_en) {
      result.error = "out_en fell during the drift";
    } else if (!reached) {
      result.error = "the fine code stayed below " + std::to_string(restart_fine_min);
    }
    if (!result.error.empty()) {
      result.edges = system.edges();
      return result;
    }

    // A blend of two conditions on one grid is the own curves scaled by the blend, so the line is
    // held by a copy at that scale.
    double weight = std::clamp((system.time_ps() - ramp_start) / ramp_span, 0.0, 1.0);
    Params held = scaled(1 + weight * (restart_slowdown - 1));
    Condition held_at = held.own_condition();
    system.set_ramp(Ramp{&held_at, &held_at, 0, 1});
    long settle_edges = static_cast<long>(restart_settle_us * 1e6 / period);
    for (long edge = 0; edge < settle_edges && system.state().out_en; ++edge) system.step();
    if (!system.state().out_en) {
      result.error = "out_en fell while the line was held";
      result.edges = system.edges();
      return result;
    }
    result.fine_event = system.state().controls.fine;

    // the event
    double from_ps = 0;
    if (restart.window_loss) {
      system.loop().window_stuck_low = true;
      long loss_edges = static_cast<long>(0.5e6 / period);
      bool lost = system.run_until([&] { return !system.state().out_en; }, loss_edges);
      system.loop().window_stuck_low = false;
      if (!lost) {
        result.error = "no loss of lock with the window held low";
        result.edges = system.edges();
        return result;
      }
      from_ps = system.time_ps();
    } else {
      system.stop_reference(restart_stop_ns * 1e3 + return_phase * period);
      if (!system.ref_lost()) {
        result.error = "ref_lost did not rise in the stop";
        result.edges = system.edges();
        return result;
      }
      from_ps = system.next_edge_ps();
    }

    // relock, then watch out_en
    long relock_edges = static_cast<long>(restart_relock_limit_us * 1e6 / period);
    result.relocked = system.run_until([&] {
      if (system.state().cal_fail) result.cal_fail = true;
      return system.state().out_en;
    }, relock_edges);
    if (result.relocked) {
      result.relock_us   = (system.time_ps() - from_ps) * 1e-6;
      result.code_relock = {system.state().controls.coarse, system.state().controls.band};
      result.fine_relock = system.state().controls.fine;
      long watch_edges = static_cast<long>(restart_watch_us * 1e6 / period);
      bool was_high = true;
      for (long edge = 0; edge < watch_edges; ++edge) {
        system.step();
        LogicState state = system.state();
        if (was_high && !state.out_en) ++result.out_en_falls;
        if (state.cal_fail) result.cal_fail = true;
        was_high = state.out_en;
      }
    }
  } catch (const ParamError& error) {
    result.error = error.what();
  }
  result.edges = system.edges();
  return result;
}

}  // namespace halm
