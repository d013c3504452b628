// ----------------------------------------------------------------------------
// condition.hpp  Measurements blended between two supply and temperature conditions
// ----------------------------------------------------------------------------
#pragma once

#include "params.hpp"

namespace halm {

// Every level and curve is taken linearly between the two conditions, each curve read on its own
// condition's grid. A code or a control voltage that a condition did not measure is an error, never
// an extrapolation. The conditions must outlive the blend.
class Blend {
 public:
  explicit Blend(const Condition& at) : Blend(at, at, 0) {}
  Blend(const Condition& from, const Condition& to, double weight);

  double level(Level which) const { return level_[which]; }
  double fine_step_pct(int coarse) const;
  double delay_ps(int coarse, int band, double volts) const;
  double pump_up_ua(int coarse, double volts) const;
  double pump_down_ua(int coarse, double volts) const;

  const Condition& from() const { return *from_; }
  const Condition& to() const   { return *to_; }
  double weight() const         { return weight_; }

 private:
  using Curve = const std::vector<double>*;
  double read(const Condition& condition, Curve curve, double volts, const char* what, int coarse, int band) const;
  double mix(Curve from, Curve to, double volts, const char* what, int coarse, int band) const;

  const Condition* from_;
  const Condition* to_;
  double weight_;
  double level_[level_count];
};

// a linear ramp from one condition to another, held at each end
struct Ramp {
  const Condition* from = nullptr;
  const Condition* to   = nullptr;
  double start_ps = 0;
  double span_ps  = 1;

  Blend at(double time_ps) const;
};

}  // namespace halm
