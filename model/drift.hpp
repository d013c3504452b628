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

}  // namespace halm
