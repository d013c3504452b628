// ----------------------------------------------------------------------------
// condition.cpp  Measurements blended between two supply and temperature conditions
// ----------------------------------------------------------------------------
#include "condition.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace halm {

namespace {

// slack on the grid ends for rounding in the parameter file
constexpr double grid_slack_v = 1e-6;

}  // namespace

Blend::Blend(const Condition& from, const Condition& to, double weight) : from_(&from), to_(&to), weight_(weight) {
  if (!(weight >= 0 && weight <= 1)) throw ParamError("a blend weight must lie between 0 and 1");
  for (int which = 0; which < level_count; ++which)
    level_[which] = (1 - weight) * from.level[which] + weight * to.level[which];
}

double Blend::read(const Condition& condition, Curve curve, double volts, const char* what, int coarse,
                   int band) const {
  auto code = [&] {
    return std::string(what) + " of coarse " + std::to_string(coarse) + (band >= 0 ? " band " + std::to_string(band) : "");
  };
  if (!curve) throw ParamError(code() + " was not measured at " + condition.name);
  const std::vector<double>& grid = *condition.grid;
  if (volts < grid.front() - grid_slack_v || volts > grid.back() + grid_slack_v)
    throw ParamError(code() + " at " + std::to_string(volts) + " V lies outside the grid measured at " + condition.name);
  return interpolate(grid, *curve, volts);
}

double Blend::mix(Curve from, Curve to, double volts, const char* what, int coarse, int band) const {
  if (weight_ == 0 || from_ == to_) return read(*from_, from, volts, what, coarse, band);
  if (weight_ == 1) return read(*to_, to, volts, what, coarse, band);
  return (1 - weight_) * read(*from_, from, volts, what, coarse, band) +
         weight_ * read(*to_, to, volts, what, coarse, band);
}

double Blend::fine_step_pct(int coarse) const {
  for (const Condition* condition : {from_, to_})
    if (std::isnan(condition->fine_step_pct[coarse]))
      throw ParamError("the fine step of coarse " + std::to_string(coarse) + " was not measured at " + condition->name);
  return (1 - weight_) * from_->fine_step_pct[coarse] + weight_ * to_->fine_step_pct[coarse];
}

double Blend::delay_ps(int coarse, int band, double volts) const {
  return mix(from_->delay[coarse][band], to_->delay[coarse][band], volts, "the line curve", coarse, band);
}

double Blend::pump_up_ua(int coarse, double volts) const {
  return mix(from_->pump_up[coarse], to_->pump_up[coarse], volts, "the up current", coarse, -1);
}

double Blend::pump_down_ua(int coarse, double volts) const {
  return mix(from_->pump_down[coarse], to_->pump_down[coarse], volts, "the down current", coarse, -1);
}

Blend Ramp::at(double time_ps) const {
  if (!from || !to || !(span_ps > 0)) throw ParamError("a ramp needs two conditions and a positive span");
  return Blend(*from, *to, std::clamp((time_ps - start_ps) / span_ps, 0.0, 1.0));
}

}  // namespace halm
