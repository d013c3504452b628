// ----------------------------------------------------------------------------
// drift.hpp  Supply and temperature drift on the locked loop
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "codes.hpp"
#include "params.hpp"

namespace halm {

constexpr double drift_lock_limit_us = 4.0;   // search and lock at the first condition
constexpr double drift_ramp_us       = 20.0;  // linear ramp to the second condition
constexpr double drift_hold_us       = 2.0;   // held at the second condition after the ramp

struct DriftRun {
  std::string from;  // condition names in the parameter file
  std::string to;
  double ref_ghz = 1.0;

  std::string name() const;
};

// every ordered pair of the file's conditions at each reference frequency
std::vector<DriftRun> drift_runs(const Params& params, const std::vector<double>& ref_ghz);

struct DriftSample {
  double time_us;
  double vctrl_v;
  double vlow_v;
  double vqlow_v;
  double vqhigh_v;
  double vhigh_v;
  double weight;  // of the second condition
  int    fine;
  bool   out_en;
};

struct DriftResult {
  std::string error;            // the run stopped, for instance on a code not measured at a condition
  bool   locked     = false;    // out_en rose at the first condition
  double lock_us    = 0;
  Code   code       = {0, 0};
  bool   restarted  = false;    // out_en fell or the search began again after the first lock
  std::string restart;
  double margin_pct = 0;        // least distance of vctrl from vlow or vhigh after the first lock
  double margin_us  = 0;
  long   fine_steps = 0;
  int    fine_low   = fine_middle;
  int    fine_high  = fine_middle;
  int    fine_end   = fine_middle;
  bool   track_limit = false;
  long   edges      = 0;
};

// Locks from reset with the logic's own search at the first condition, then ramps to the second.
// A trace, when given, gets a sample every few edges from reset release to the end.
DriftResult run_drift(const Params& params, const DriftRun& run, std::vector<DriftSample>* trace = nullptr);

// One supply ramp on a code applied by bypass, as the transistor drift-ramp bench runs it. Times are from reset
// release.
struct RampSettings {
  std::string from;
  std::string to;
  double ref_ghz       = 1.2;
  Code   code          = {0, 0};
  double ramp_start_us = 0.1;
  double ramp_us       = 0.3;
  double end_us        = 0.44;
};

struct FineStep {
  double time_us;
  int    before;
  int    after;
};

struct RampResult {
  std::string error;
  bool   locked      = false;
  double lock_us     = 0;
  bool   out_en_held = false;       // out_en rose before the ramp and never fell
  std::vector<FineStep> steps;
  int    fine_end    = fine_middle;
  double quarter_margin_pct = 0;    // least distance of vctrl inside vqlow and vqhigh from the ramp on
  double band_margin_pct    = 0;    // least distance of vctrl from vlow or vhigh from the ramp on
  double vctrl_end_v        = 0;
};

RampResult run_ramp(const Params& params, const RampSettings& settings, std::vector<DriftSample>* trace = nullptr);

// A restart after the tracker has carried the fine code far from 32: the line slows at a fixed control
// voltage, as by a drift of R*C, until the code reaches restart_fine_min, then the lock is lost.
constexpr int    restart_fine_min  = 60;
constexpr double restart_slowdown  = 1.8;   // line delay at the end of the ramp, share of its own
constexpr double restart_ramp_us   = 80.0;  // 1% of the delay a microsecond
constexpr double restart_settle_us = 2.0;   // held where the code reached its minimum, before the event
constexpr double restart_stop_ns   = 20.0;
constexpr double restart_relock_limit_us = 8.0;
constexpr double restart_watch_us  = 4.0;   // after the relock

struct RestartCase {
  bool   window_loss = false;  // lock lost through a window held low, or else a 20 ns reference stop
  double ref_ghz     = 1.0;

  std::string name() const;
};

// both events at each reference frequency
std::vector<RestartCase> restart_cases(const std::vector<double>& ref_ghz);

struct RestartResult {
  std::string error;           // the case never reached its event
  double lock_us      = 0;
  Code   code         = {0, 0};
  int    fine_event   = fine_middle;
  bool   relocked     = false;
  double relock_us    = 0;     // from the return, or from out_en's fall on a window loss
  Code   code_relock  = {0, 0};
  int    fine_relock  = fine_middle;
  long   out_en_falls = 0;     // within restart_watch_us of the relock
  bool   cal_fail     = false; // at any time from the event on
  long   edges        = 0;
};

RestartResult run_restart(const Params& params, const RestartCase& restart);

}  // namespace halm
