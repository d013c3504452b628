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

}  // namespace halm
