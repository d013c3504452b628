// ----------------------------------------------------------------------------
// halm_model.cpp  Start grid, bandwidth, step, loss and drift runs
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "drift.hpp"
#include "loop.hpp"
#include "loss.hpp"
#include "params.hpp"

using namespace halm;

namespace {

const std::vector<double> reference_ghz = {0.8, 1.0, 1.2};

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

int usage() {
  std::cerr << "usage: halm_model grid PARAMS\n"
               "       halm_model bandwidth PARAMS\n"
               "       halm_model step PARAMS --coarse C --band B --ref-ghz F --vctrl V --comparisons N\n"
               "                  [--period-changes K:PS[,K:PS...]] [--pump-scale S]\n"
               "       halm_model loss PARAMS --ref-ghz F --timeout-high-ns H --timeout-low-ns L\n"
               "       halm_model drift PARAMS [--trace FILE]\n"
               "       halm_model restart PARAMS\n"
               "       halm_model ramp PARAMS --from NAME --to NAME --ref-ghz F --coarse C --band B\n"
               "                  --ramp-start-us S --ramp-us U --end-us E [--trace FILE]\n";
  return 2;
}

// ----------------------------------------------------------------------------
// start grid
// ----------------------------------------------------------------------------
// The 64 points of each frequency are every combination of:
//   initial vctrl      0, vdd/3, 2vdd/3 and vdd
//   divider phase      the first logic clock on reference edge 0, 1, 2 or 3 after reset release
//   start mode         searched with the bias lag settled at the initial vctrl
//                      searched with the bias lag at vdd minus the initial vctrl
//                      override of the expected code, window-checked (bypass off)
//                      override of a code whose window excludes T, which must end in cal_fail
Code wrong_code(const Params& params, Code right, double period_ps) {
  for (int shift = 8; shift < 8 + bands; ++shift) {
    Code code{right.coarse, (right.band + shift) % bands};
    if (!window_passes(params, code, period_ps)) return code;
  }
  return {(right.coarse + 2) % coarse_steps, right.band};
}

int run_grid(const Params& params) {
  double cpu_start = cpu_seconds();
  long edges = 0;
  long false_locks = 0, unexpected = 0;
  Extremes points, lock_us;
  double vdd = params.vdd();

  for (double ghz : reference_ghz) {
    double period = 1e3 / ghz;
    std::optional<Code> right = expected_code(params, period);
    Code searched = right.value_or(Code{coarse_steps - 1, bands / 2});
    Code wrong    = wrong_code(params, searched, period);
    long good = 0;

    for (int level = 0; level < 4; ++level) {
      for (int phase = 0; phase < 4; ++phase) {
        for (int mode = 0; mode < 4; ++mode) {
          Start start;
          start.period_ps     = period;
          start.divider_phase = phase;
          start.vctrl_v       = vdd * level / 3;
          start.line_v        = mode == 1 ? vdd - start.vctrl_v : start.vctrl_v;
          start.override_code = mode >= 2;
          start.code          = mode == 3 ? wrong : searched;
          bool expect_refusal = mode == 3;

          StartResult result = run_start(params, start);
          edges += result.edges;
          bool expected = expect_refusal ? result.outcome == Outcome::refused : result.outcome == Outcome::locked;
          if (result.outcome == Outcome::false_lock) ++false_locks;
          if (expected) ++good;
          else if (result.outcome != Outcome::false_lock) ++unexpected;
          if (result.outcome == Outcome::locked) lock_us.add(result.lock_time_us);

          std::string start_name = mode < 2 ? "search" : "override";
          std::printf("point ref_ghz %.1f vctrl0_v %.3f lag0_v %.3f phase %d start %s code %d,%d "
                      "outcome %s expected %s lock_us %.3f coarse %d band %d vctrl_v %.4f error_ps %.2f%s%s\n",
                      ghz, start.vctrl_v, start.line_v, phase, start_name.c_str(),
                      start.override_code ? start.code.coarse : -1, start.override_code ? start.code.band : -1,
                      outcome_name(result.outcome), expected ? "yes" : "no", result.lock_time_us,
                      result.code.coarse, result.code.band, result.vctrl_v, result.error_ps,
                      result.note.empty() ? "" : " note ", result.note.c_str());
        }
      }
    }
    points.add(good);
  }

  double cpu = cpu_seconds() - cpu_start;
  std::printf("false_locks = %ld\n", false_locks);
  std::printf("unexpected_points = %ld\n", unexpected);
  std::printf("grid_points = %.0f\n", points.low);
  // A point that should have locked and did not leaves the worst lock time unknown, so no figure.
  if (lock_us.any && !unexpected)
    std::printf("lock_time_us = %.4f\n", lock_us.high);
  else
    std::printf("lock_time_us unmeasured: %ld points ended otherwise than expected\n", unexpected);
  std::printf("model_cycles_per_cpu_s = %.0f\n", cpu > 0 ? edges / cpu : 0.0);
  return 0;
}

// ----------------------------------------------------------------------------
// bandwidth
// ----------------------------------------------------------------------------
int run_bandwidth(const Params& params) {
  Extremes gain, mhz;
  std::printf("%-8s %-6s %-5s %-9s %-8s %-8s\n", "ref_ghz", "coarse", "band", "vctrl_v", "gain", "mhz");
  long rows = 0;
  for (double ghz : reference_ghz) {
    double period = 1e3 / ghz;
    for (int coarse = 0; coarse < coarse_steps; ++coarse) {
      for (int band = 0; band < bands; ++band) {
        std::optional<double> volts = lock_point(params, {coarse, band}, period);
        if (!volts) continue;
        double a = loop_gain(params, {coarse, band}, *volts);
        double f = a * ghz * 1e3 / (2 * M_PI);
        std::printf("%-8.1f %-6d %-5d %-9.4f %-8.4f %-8.2f\n", ghz, coarse, band, *volts, a, f);
        gain.add(a);
        mhz.add(f);
        ++rows;
      }
    }
  }
  if (!rows) {
    std::cerr << "halm_model: no code reaches the period at any frequency\n";
    return 1;
  }
  std::printf("lock_points = %ld\n", rows);
  std::printf("bandwidth_mhz = %.3f\n", mhz.high);
  std::printf("loop_gain_max = %.4f\n", gain.high);
  std::printf("loop_gain_min = %.4f\n", gain.low);
  return 0;
}

// ----------------------------------------------------------------------------
// step
// ----------------------------------------------------------------------------
double option_number(const std::map<std::string, std::string>& options, const std::string& name) {
  auto found = options.find(name);
  if (found == options.end()) throw ParamError("missing option " + name);
  char* end = nullptr;
  double number = std::strtod(found->second.c_str(), &end);
  if (found->second.empty() || *end || !std::isfinite(number))
    throw ParamError("option " + name + " takes a number, not '" + found->second + "'");
  return number;
}

// Period changes as K:PS, the period lengthened by PS picoseconds from the tap-0 edge of comparison K on.
std::vector<std::pair<long, double>> period_changes(const std::string& text) {
  std::vector<std::pair<long, double>> changes;
  size_t begin = 0;
  while (begin <= text.size()) {
    size_t comma = text.find(',', begin);
    std::string item = text.substr(begin, comma == std::string::npos ? std::string::npos : comma - begin);
    size_t colon = item.find(':');
    char* end_k  = nullptr;
    char* end_ps = nullptr;
    long k    = colon == std::string::npos ? 0 : std::strtol(item.c_str(), &end_k, 10);
    double ps = colon == std::string::npos ? 0 : std::strtod(item.c_str() + colon + 1, &end_ps);
    if (colon == std::string::npos || end_k != item.c_str() + colon || *end_ps || colon + 1 == item.size() ||
        k < 2 || !std::isfinite(ps) || (!changes.empty() && k <= changes.back().first))
      throw ParamError("step: --period-changes takes K:PS,... with K from 2 up, in order, not '" + text + "'");
    changes.emplace_back(k, ps);
    if (comma == std::string::npos) break;
    begin = comma + 1;
  }
  return changes;
}

// The parameter text with every pump current curve and charge row scaled, at each condition, for the gain
// check of the fit.
std::string pump_scaled(const std::string& path, const std::string& scale_text) {
  char* end    = nullptr;
  double scale = std::strtod(scale_text.c_str(), &end);
  if (scale_text.empty() || *end || !std::isfinite(scale) || !(scale > 0))
    throw ParamError("step: --pump-scale takes a positive number, not '" + scale_text + "'");
  std::ifstream file(path);
  if (!file) throw ParamError(path + ": cannot read");
  std::string text, line;
  long scaled = 0;
  while (std::getline(file, line)) {
    std::istringstream words(line);
    std::string kind, name, coarse, band;
    words >> kind >> name >> coarse >> band;
    if (kind == "curve" && (name == "iup_ua" || name == "idn_ua")) {
      std::ostringstream out;
      out << kind << " " << name << " " << coarse << " " << band;
      out.precision(9);
      for (double current; words >> current;) out << " " << current * scale;
      if (!words.eof()) throw ParamError(path + ": pump curve not understood: " + line.substr(0, 60));
      line = out.str();
      ++scaled;
    } else if (kind == "charge") {
      std::ostringstream out;
      out << kind << " " << name << " " << coarse;  // coarse step and control voltage
      out.precision(9);
      double charge = std::strtod(band.c_str(), &end);
      if (band.empty() || *end) throw ParamError(path + ": charge row not understood: " + line.substr(0, 60));
      out << " " << charge * scale;
      for (double more; words >> more;) out << " " << more * scale;
      if (!words.eof()) throw ParamError(path + ": charge row not understood: " + line.substr(0, 60));
      line = out.str();
      ++scaled;
    }
    text += line + "\n";
  }
  if (!scaled) throw ParamError(path + ": no pump current curve to scale");
  return text;
}

// The logic is held in the closed loop: armed, pump on, no preset.
int run_step(const Params& params, const std::map<std::string, std::string>& options) {
  for (const auto& [name, text] : options)
    if (name != "--coarse" && name != "--band" && name != "--ref-ghz" && name != "--vctrl" &&
        name != "--comparisons" && name != "--period-changes" && name != "--pump-scale")
      throw ParamError("step: unknown option " + name);
  Controls controls;
  controls.coarse  = static_cast<int>(option_number(options, "--coarse"));
  controls.band    = static_cast<int>(option_number(options, "--band"));
  double ghz       = option_number(options, "--ref-ghz");
  double vctrl     = option_number(options, "--vctrl");
  long comparisons = static_cast<long>(option_number(options, "--comparisons"));
  if (controls.coarse < 0 || controls.coarse >= coarse_steps || controls.band < 0 || controls.band >= bands ||
      !(ghz > 0) || comparisons < 1)
    throw ParamError("step: coarse 0 to 3, band 0 to 15, a positive frequency and comparison count");
  std::vector<std::pair<long, double>> changes;
  if (options.count("--period-changes")) changes = period_changes(options.at("--period-changes"));
  controls.arm     = true;
  controls.pump_en = true;

  Loop loop(params);
  loop.start(vctrl, vctrl);
  double period = 1e3 / ghz;
  double time   = 0;
  size_t next   = 0;
  long made     = 0;
  for (long edge = 0; made < comparisons; ++edge) {
    if (edge > 0) {
      while (next < changes.size() && changes[next].first == made + 1) period += changes[next++].second;
      time += period;
    }
    Comparison comparison = loop.edge(time, controls, false);
    if (!comparison.made) continue;
    ++made;
    std::printf("comparison %ld error_ps %.4f vctrl_v %.6f\n", made, comparison.error_ps, comparison.vctrl_v);
    std::printf("charge %ld measured_fc %.5f dc_estimate_fc %.5f\n", made, loop.last_charge_fc(),
                loop.last_dc_charge_fc());
  }
  if (next != changes.size()) throw ParamError("step: a period change lies beyond the last comparison");
  return 0;
}

// ----------------------------------------------------------------------------
// reference loss
// ----------------------------------------------------------------------------
int run_loss_cases(const Params& params, const std::map<std::string, std::string>& options) {
  for (const auto& [name, text] : options)
    if (name != "--ref-ghz" && name != "--timeout-high-ns" && name != "--timeout-low-ns")
      throw ParamError("loss: unknown option " + name);
  double ghz = option_number(options, "--ref-ghz");
  LossTimeouts timeouts{option_number(options, "--timeout-high-ns") * 1e3,
                        option_number(options, "--timeout-low-ns") * 1e3};
  if (!(ghz > 0) || !(timeouts.high_ps > 0) || !(timeouts.low_ps > 0))
    throw ParamError("loss: the frequency and both time-outs must be positive");
  double period = 1e3 / ghz;

  double cpu_start = cpu_seconds();
  Extremes hold, pulse;
  long faults = 0;
  for (const LossCase& loss : loss_cases()) {
    LossResult result = run_loss(params, loss, period, timeouts);
    if (!result.fault.empty()) {
      ++faults;
      char held[48] = "";
      if (result.has_hold) std::snprintf(held, sizeof held, " (hold_periods %.3f)", result.hold_periods);
      std::printf("loss case %-13s ref_ghz %.2f gap_ns %.3f failed: %s%s\n", loss.name.c_str(), ghz,
                  result.gap_ps * 1e-3, result.fault.c_str(), held);
      continue;
    }
    char held[32] = "-";
    if (result.has_hold) std::snprintf(held, sizeof held, "%.3f", result.hold_periods);
    std::printf("loss case %-13s ref_ghz %.2f gap_ns %.3f ref_lost %s out_en_fell %s relock_us %.3f "
                "hold_periods %s min_pulse_pct %.2f crossings %ld\n",
                loss.name.c_str(), ghz, result.gap_ps * 1e-3, result.ref_lost ? "yes" : "no",
                result.out_en_fell ? "yes" : "no", result.out_en_fell ? result.relock_us : 0.0, held,
                result.min_pulse_pct, result.crossings);
    if (result.has_hold) hold.add(result.hold_periods);
    pulse.add(result.min_pulse_pct);
  }

  // A case that did not run leaves both worst figures unknown.
  if (faults || !hold.any || !pulse.any) {
    std::printf("loss_hold_periods unmeasured: %ld cases failed\n", faults);
    std::printf("loss_min_pulse_pct unmeasured: %ld cases failed\n", faults);
  } else {
    std::printf("loss_hold_periods = %.3f\n", hold.high);
    std::printf("loss_min_pulse_pct = %.2f\n", pulse.low);
  }
  std::printf("loss_cpu_s = %.2f\n", cpu_seconds() - cpu_start);
  return 0;
}

// ----------------------------------------------------------------------------
// drift
// ----------------------------------------------------------------------------
constexpr size_t drift_conditions = 4;  // the supply and temperature extremes

void write_trace(const std::string& path, const DriftRun& run, const std::vector<DriftSample>& trace,
                 const std::string& mode = "drift") {
  std::ofstream file(path);
  if (!file) throw ParamError(path + ": cannot write the " + mode + " trace");
  file << "# " << mode << " run " << run.name() << " of halm_model, written by halm_model " << mode << " --trace\n"
       << "time_us vctrl_v vlow_v vqlow_v vqhigh_v vhigh_v weight fine out_en\n";
  char line[160];
  for (const DriftSample& sample : trace) {
    std::snprintf(line, sizeof line, "%.5f %.6f %.6f %.6f %.6f %.6f %.5f %d %d\n", sample.time_us, sample.vctrl_v,
                  sample.vlow_v, sample.vqlow_v, sample.vqhigh_v, sample.vhigh_v, sample.weight, sample.fine,
                  sample.out_en ? 1 : 0);
    file << line;
  }
  if (!file) throw ParamError(path + ": writing the " + mode + " trace failed");
}

// The worst run is the first that restarted, or else the one nearest vlow or vhigh.
int run_drift_mode(const Params& params, const std::map<std::string, std::string>& options) {
  for (const auto& [name, text] : options)
    if (name != "--trace") throw ParamError("drift: unknown option " + name);
  std::vector<std::string> names = params.condition_names();
  if (names.size() != drift_conditions)
    throw ParamError("drift: the parameters hold " + std::to_string(names.size()) + " conditions, not the " +
                     std::to_string(drift_conditions) + " supply and temperature extremes");
  for (const std::string& name : names)
    std::printf("drift condition %s vdd_v %.4f temp_c %.0f\n", name.c_str(),
                params.condition(name).level[level_vdd], params.condition_temp_c(name));

  double cpu_start = cpu_seconds();
  std::vector<DriftRun> runs = drift_runs(params, reference_ghz);
  long restarts = 0, stopped = 0, unlocked = 0;
  Extremes margin;
  long most_steps = -1;
  std::string most_steps_run;
  double worst_margin = 0;
  bool worst_restarted = false;
  const DriftRun* worst = nullptr;
  for (const DriftRun& run : runs) {
    DriftResult result = run_drift(params, run);
    if (!result.error.empty()) {
      ++stopped;
      std::printf("drift run %s stopped: %s\n", run.name().c_str(), result.error.c_str());
      continue;
    }
    if (!result.locked) {
      ++unlocked;
      std::printf("drift run %s ref_ghz %.1f no lock at %s within %.1f us\n", run.name().c_str(), run.ref_ghz,
                  run.from.c_str(), drift_lock_limit_us);
      continue;
    }
    if (result.restarted) ++restarts;
    margin.add(result.margin_pct);
    if (result.fine_steps > most_steps) {
      most_steps     = result.fine_steps;
      most_steps_run = run.name();
    }
    bool worse = !worst || (result.restarted && !worst_restarted) ||
                 (result.restarted == worst_restarted && result.margin_pct < worst_margin);
    if (worse) {
      worst           = &run;
      worst_margin    = result.margin_pct;
      worst_restarted = result.restarted;
    }
    std::printf("drift run %s ref_ghz %.1f lock_us %.3f code %d,%d outcome %s margin_pct %.2f at_us %.3f "
                "fine_steps %ld fine %d to %d end %d track_limit %s%s%s\n",
                run.name().c_str(), run.ref_ghz, result.lock_us, result.code.coarse, result.code.band,
                result.restarted ? "restarted" : "held", result.margin_pct, result.margin_us, result.fine_steps,
                result.fine_low, result.fine_high, result.fine_end, result.track_limit ? "yes" : "no",
                result.restarted ? " note " : "", result.restart.c_str());
  }

  // A run that stopped or never locked leaves both figures unknown.
  std::printf("drift_runs = %zu\n", runs.size());
  if (stopped || unlocked || !margin.any) {
    std::printf("drift_restarts unmeasured: %ld runs stopped and %ld did not lock\n", stopped, unlocked);
    std::printf("drift_margin_pct unmeasured: %ld runs stopped and %ld did not lock\n", stopped, unlocked);
  } else {
    std::printf("drift_restarts = %ld\n", restarts);
    std::printf("drift_margin_pct = %.2f\n", margin.low);
    std::printf("drift_fine_steps_max = %ld\n", most_steps);
    std::printf("drift fine steps: most %ld in run %s\n", most_steps, most_steps_run.c_str());
    std::printf("drift worst run: %s, %s, margin %.2f%%\n", worst->name().c_str(),
                worst_restarted ? "restarted" : "held", worst_margin);
    auto trace = options.find("--trace");
    if (trace != options.end()) {
      std::vector<DriftSample> samples;
      run_drift(params, *worst, &samples);
      write_trace(trace->second, *worst, samples);
      std::printf("drift trace: run %s, %zu samples in %s\n", worst->name().c_str(), samples.size(),
                  trace->second.c_str());
    }
  }
  std::printf("drift_cpu_s = %.2f\n", cpu_seconds() - cpu_start);
  return 0;
}

// ----------------------------------------------------------------------------
// restart after a long drift
// ----------------------------------------------------------------------------
// A case that never reached its event leaves every figure unknown, and one that never relocked the
// relock time and the falls after it.
int run_restart_mode(const Params& params) {
  double cpu_start = cpu_seconds();
  long stopped = 0, unlocked = 0, failed = 0;
  Extremes relock, falls;
  for (const RestartCase& restart : restart_cases(reference_ghz)) {
    RestartResult result = run_restart(params, restart);
    if (!result.error.empty()) {
      ++stopped;
      std::printf("restart case %-10s stopped: %s\n", restart.name().c_str(), result.error.c_str());
      continue;
    }
    if (result.cal_fail) ++failed;
    if (!result.relocked) {
      ++unlocked;
      std::printf("restart case %-10s ref_ghz %.1f lock_us %.3f code %d,%d fine %d no relock within %.1f us, "
                  "cal_fail %s\n", restart.name().c_str(), restart.ref_ghz, result.lock_us, result.code.coarse,
                  result.code.band, result.fine_event, restart_relock_limit_us, result.cal_fail ? "yes" : "no");
      continue;
    }
    relock.add(result.relock_us);
    falls.add(static_cast<double>(result.out_en_falls));
    std::printf("restart case %-10s ref_ghz %.1f lock_us %.3f code %d,%d fine %d relock_us %.3f code %d,%d "
                "fine %d out_en_falls %ld cal_fail %s\n", restart.name().c_str(), restart.ref_ghz, result.lock_us,
                result.code.coarse, result.code.band, result.fine_event, result.relock_us, result.code_relock.coarse,
                result.code_relock.band, result.fine_relock, result.out_en_falls, result.cal_fail ? "yes" : "no");
  }

  if (stopped) {
    std::printf("restart_out_en_falls unmeasured: %ld cases stopped before their event\n", stopped);
    std::printf("restart_relock_us unmeasured: %ld cases stopped before their event\n", stopped);
    std::printf("restart_cal_fail unmeasured: %ld cases stopped before their event\n", stopped);
  } else {
    if (unlocked || !relock.any) {
      std::printf("restart_out_en_falls unmeasured: %ld cases did not relock\n", unlocked);
      std::printf("restart_relock_us unmeasured: %ld cases did not relock\n", unlocked);
    } else {
      std::printf("restart_out_en_falls = %.0f\n", falls.high);
      std::printf("restart_relock_us = %.4f\n", relock.high);
    }
    std::printf("restart_cal_fail = %ld\n", failed);
  }
  std::printf("restart_cpu_s = %.2f\n", cpu_seconds() - cpu_start);
  return 0;
}

// ----------------------------------------------------------------------------
// one supply ramp on a bypassed code
// ----------------------------------------------------------------------------
double number_option(const std::map<std::string, std::string>& options, const std::string& name) {
  auto found = options.find(name);
  if (found == options.end()) throw ParamError("ramp: option " + name + " is missing");
  try {
    size_t used = 0;
    double value = std::stod(found->second, &used);
    if (used != found->second.size()) throw std::invalid_argument(found->second);
    return value;
  } catch (const std::exception&) {
    throw ParamError("ramp: option " + name + " is not a number: " + found->second);
  }
}

int run_ramp_mode(const Params& params, const std::map<std::string, std::string>& options) {
  const std::vector<std::string> known = {"--from", "--to", "--ref-ghz", "--coarse", "--band", "--ramp-start-us",
                                          "--ramp-us", "--end-us", "--trace"};
  for (const auto& [name, text] : options)
    if (std::find(known.begin(), known.end(), name) == known.end()) throw ParamError("ramp: unknown option " + name);
  if (!options.count("--from") || !options.count("--to")) throw ParamError("ramp: --from and --to are needed");

  RampSettings settings;
  settings.from          = options.at("--from");
  settings.to            = options.at("--to");
  settings.ref_ghz       = number_option(options, "--ref-ghz");
  settings.code          = {static_cast<int>(number_option(options, "--coarse")),
                            static_cast<int>(number_option(options, "--band"))};
  settings.ramp_start_us = number_option(options, "--ramp-start-us");
  settings.ramp_us       = number_option(options, "--ramp-us");
  settings.end_us        = number_option(options, "--end-us");

  double cpu_start = cpu_seconds();
  std::vector<DriftSample> samples;
  RampResult result = run_ramp(params, settings, options.count("--trace") ? &samples : nullptr);
  std::printf("ramp from %s to %s at %.3g GHz on coarse %d band %d by bypass, tracking on; ramp %.4g us from "
              "%.4g us after reset release, end at %.4g us\n", settings.from.c_str(), settings.to.c_str(),
              settings.ref_ghz, settings.code.coarse, settings.code.band, settings.ramp_us, settings.ramp_start_us,
              settings.end_us);
  if (!result.error.empty()) {
    std::printf("ramp stopped: %s\n", result.error.c_str());
    return 1;
  }
  for (const FineStep& step : result.steps)
    std::printf("ramp fine step at %.4f us: %d to %d\n", step.time_us, step.before, step.after);
  std::printf("ramp_locked = %d\n", result.locked ? 1 : 0);
  std::printf("ramp_lock_us = %.4f\n", result.lock_us);
  std::printf("ramp_out_en_held = %d\n", result.out_en_held ? 1 : 0);
  std::printf("ramp_fine_steps = %zu\n", result.steps.size());
  std::printf("ramp_fine_end = %d\n", result.fine_end);
  std::printf("ramp_quarter_margin_pct = %.2f\n", result.quarter_margin_pct);
  std::printf("ramp_band_margin_pct = %.2f\n", result.band_margin_pct);
  std::printf("ramp_vctrl_end_v = %.5f\n", result.vctrl_end_v);
  if (options.count("--trace")) {
    DriftRun run{settings.from, settings.to, settings.ref_ghz};
    write_trace(options.at("--trace"), run, samples, "ramp");
  }
  std::printf("ramp_cpu_s = %.2f\n", cpu_seconds() - cpu_start);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 3) return usage();
  std::string command = argv[1];
  std::map<std::string, std::string> options;
  for (int index = 3; index < argc; index += 2) {
    if (index + 1 >= argc || std::string(argv[index]).rfind("--", 0) != 0) return usage();
    options[argv[index]] = argv[index + 1];
  }

  try {
    Params params = command == "step" && options.count("--pump-scale")
                        ? Params::parse(pump_scaled(argv[2], options.at("--pump-scale")), argv[2])
                        : Params::read_file(argv[2]);
    if (command == "grid" && options.empty()) return run_grid(params);
    if (command == "bandwidth" && options.empty()) return run_bandwidth(params);
    if (command == "step") return run_step(params, options);
    if (command == "loss") return run_loss_cases(params, options);
    if (command == "drift") return run_drift_mode(params, options);
    if (command == "restart" && options.empty()) return run_restart_mode(params);
    if (command == "ramp") return run_ramp_mode(params, options);
  } catch (const ParamError& error) {
    std::cerr << "halm_model: " << error.what() << "\n";
    return 2;
  }
  return usage();
}
