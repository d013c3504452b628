// ----------------------------------------------------------------------------
// codes.cpp  Band codes, lock points and loop gain from the curves
// ----------------------------------------------------------------------------
#include "codes.hpp"

#include <cmath>

namespace halm {

bool window_passes(const Params& params, Code code, double period_ps) {
  return params.delay_ps(code.coarse, code.band, params.vhigh()) < period_ps &&
         params.delay_ps(code.coarse, code.band, params.vlow()) > period_ps;
}

std::optional<Code> expected_code(const Params& params, double period_ps) {
  for (int coarse = coarse_steps - 1; coarse >= 0; --coarse) {
    if (params.delay_ps(coarse, bands - 2, params.vlow()) <= period_ps) continue;
    std::optional<Code> best;
    double nearest = 0;
    for (int band = 0; band < bands; ++band) {
      Code code{coarse, band};
      double distance = std::fabs(params.delay_ps(coarse, band, params.vmid()) - period_ps);
      if (window_passes(params, code, period_ps) && (!best || distance < nearest)) {
        best    = code;
        nearest = distance;
      }
    }
    return best;
  }
  return std::nullopt;
}

std::optional<double> lock_point(const Params& params, Code code, double period_ps) {
  double low = params.vlow(), high = params.vhigh();
  auto error = [&](double volts) { return params.delay_ps(code.coarse, code.band, volts) - period_ps; };
  if (error(low) < 0 || error(high) > 0) return std::nullopt;
  for (int iteration = 0; iteration < 60; ++iteration) {
    double middle = 0.5 * (low + high);
    (error(middle) > 0 ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

// Unit check: ps/V times uA over fF is 1e-3 a comparison.
double loop_gain(const Params& params, Code code, double vctrl_v) {
  double step = 0.005;
  double slope = (params.delay_ps(code.coarse, code.band, vctrl_v + step) -
                  params.delay_ps(code.coarse, code.band, vctrl_v - step)) / (2 * step);
  double current = 0.5 * (params.curve("iup_ua", code.coarse, any_code, vctrl_v) +
                          params.curve("idn_ua", code.coarse, any_code, vctrl_v));
  return -slope * current / params.value("c_loop_ff", any_code, code.band) * 1e-3;
}

bool is_false_lock(const Params& params, double delay_ps, double period_ps, double vctrl_v) {
  const double margin = 1e-3;
  return std::fabs(delay_ps - period_ps) > period_ps / 8 || vctrl_v <= params.vlow() + margin ||
         vctrl_v >= params.vhigh() - margin;
}

double band_margin_pct(double vctrl_v, double vlow_v, double vhigh_v) {
  return 100 * std::min(vctrl_v - vlow_v, vhigh_v - vctrl_v) / (vhigh_v - vlow_v);
}

}  // namespace halm
