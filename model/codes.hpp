// ----------------------------------------------------------------------------
// codes.hpp  Band codes, lock points and loop gain from the curves
// ----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <optional>

#include "params.hpp"

namespace halm {

struct Code {
  int coarse;
  int band;
};

// the window check: tap 8 early at vhigh and late at vlow
bool window_passes(const Params& params, Code code, double period_ps);

// the code the search is expected to keep, or none when no code reaches the period
std::optional<Code> expected_code(const Params& params, double period_ps);

// control voltage between vlow and vhigh at which the line delay equals the period
std::optional<double> lock_point(const Params& params, Code code, double period_ps);

// per-comparison loop gain at a control voltage
double loop_gain(const Params& params, Code code, double vctrl_v);

// a declared lock away from the period or with the control voltage at a compliance limit
bool is_false_lock(const Params& params, double delay_ps, double period_ps, double vctrl_v);

// distance of the control voltage from the nearer of vlow and vhigh, percent of vhigh - vlow
double band_margin_pct(double vctrl_v, double vlow_v, double vhigh_v);

// smallest and largest of the values added
struct Extremes {
  bool   any  = false;
  double low  = 0;
  double high = 0;

  void add(double value) {
    low  = any ? std::min(low, value) : value;
    high = any ? std::max(high, value) : value;
    any  = true;
  }
};

}  // namespace halm
