// ----------------------------------------------------------------------------
// loop.cpp  Canceller, line, detector, pump and capacitor per edge
// ----------------------------------------------------------------------------
#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace halm {

Pulses detector_pulses(double error_ps, double overlap_ps, double limit_ps) {
  double early = std::min(std::fabs(error_ps) + overlap_ps, limit_ps);
  double later = std::min(overlap_ps, limit_ps);
  // tap 8 late means tap 0 leads, so up is the early output
  if (error_ps > 0) return {early, later};
  return {later, early};
}

Loop::Loop(const Params& params)
    : grid_(&params.grid()),
      leak_(&params.curve_points("leak_na", any_code, any_code)),
      charge_errors_(&params.charge_errors()),
      tau_b_ps_(params.value("tau_b_ps")),
      fine_tau_ps_(params.value("fine_tau_ns") * 1e3),
      late_offset_ps_(params.value("late_offset_ps")),
      tap0_dropped_(std::lround(params.value("tap0_dropped"))),
      own_(params.own_condition()),
      blend_(own_) {
  for (int coarse = 0; coarse < coarse_steps; ++coarse) {
    for (int band = 0; band < bands; ++band)
      codes_[coarse][band] = CodeCurves{&params.curve_points("pulse_limit_ps", coarse, band),
                                        &params.window_points(false, coarse, band),
                                        &params.window_points(true, coarse, band),
                                        params.value("overlap_ps", coarse, band),
                                        &params.start_points("line_start_pct", coarse, band),
                                        &params.start_points("tap0_start_ps", coarse, band)};
  }
  for (int band = 0; band < bands; ++band) capacitance_ff_[band] = params.value("c_loop_ff", any_code, band);
  for (int coarse = 0; coarse < coarse_steps; ++coarse) charge_rows_[coarse] = params.charge_rows(coarse);
}

// ----------------------------------------------------------------------------
// charge per comparison
// ----------------------------------------------------------------------------
double Loop::dc_charge_fc(int coarse, double error_ps, double volts, double overlap_ps, double limit_ps) const {
  Pulses pulses = detector_pulses(error_ps, overlap_ps, limit_ps);
  return (blend_.pump_up_ua(coarse, volts) * pulses.up_ps - blend_.pump_down_ua(coarse, volts) * pulses.down_ps) * 1e-3;
}

double Loop::own_current_ua(int coarse, double volts) const {
  return interpolate(*own_.grid, *own_.pump_up[coarse], volts) + interpolate(*own_.grid, *own_.pump_down[coarse], volts);
}

// A row is linear between its errors. Beyond them it goes on from its end value with the DC estimate's
// change, so the pulse limit still caps large errors. It is then carried to vctrl and the condition by the
// ratio of the summed up and dn currents there to those at the row's own voltage.
double Loop::row_charge_fc(const ChargeRow& row, int coarse, double error_ps, double volts, double overlap_ps,
                           double limit_ps) const {
  const std::vector<double>& errors = *charge_errors_;
  double charge;
  if (error_ps < errors.front() || error_ps > errors.back()) {
    bool below = error_ps < errors.front();
    double end = below ? errors.front() : errors.back();
    auto own_dc = [&](double error) {
      Pulses pulses = detector_pulses(error, overlap_ps, limit_ps);
      return (interpolate(*own_.grid, *own_.pump_up[coarse], row.volts) * pulses.up_ps -
              interpolate(*own_.grid, *own_.pump_down[coarse], row.volts) * pulses.down_ps) * 1e-3;
    };
    charge = (below ? row.fc.front() : row.fc.back()) + own_dc(error_ps) - own_dc(end);
  } else {
    size_t upper = std::upper_bound(errors.begin(), errors.end(), error_ps) - errors.begin();
    size_t k = std::clamp<size_t>(upper, 1, errors.size() - 1) - 1;
    double t = (error_ps - errors[k]) / (errors[k + 1] - errors[k]);
    charge = row.fc[k] + t * (row.fc[k + 1] - row.fc[k]);
  }
  double current = blend_.pump_up_ua(coarse, volts) + blend_.pump_down_ua(coarse, volts);
  return charge * current / own_current_ua(coarse, row.volts);
}

double Loop::charge_fc(int coarse, double error_ps, double volts, double overlap_ps, double limit_ps) const {
  const std::vector<const ChargeRow*>& rows = charge_rows_[coarse];
  auto upper = std::upper_bound(rows.begin(), rows.end(), volts,
                                [](double at, const ChargeRow* row) { return at < row->volts; });
  if (upper == rows.begin()) return row_charge_fc(*rows.front(), coarse, error_ps, volts, overlap_ps, limit_ps);
  if (upper == rows.end()) return row_charge_fc(*rows.back(), coarse, error_ps, volts, overlap_ps, limit_ps);
  const ChargeRow& low  = **(upper - 1);
  const ChargeRow& high = **upper;
  double t = (volts - low.volts) / (high.volts - low.volts);
  return (1 - t) * row_charge_fc(low, coarse, error_ps, volts, overlap_ps, limit_ps) +
         t * row_charge_fc(high, coarse, error_ps, volts, overlap_ps, limit_ps);
}

void Loop::start(double vctrl_v, double line_v) {
  vctrl_ = vctrl_v;
  line_  = line_v;
}

// The starver current, and so the line's speed, follows the fine code in equal steps.
double Loop::line_delay_ps(const Controls& controls) const {
  double speed = 1 + blend_.fine_step_pct(controls.coarse) / 100 * (fine_seen_ - fine_middle);
  return blend_.delay_ps(controls.coarse, controls.band, line_) / speed;
}

// Each comparator holds its flag until vctrl passes back through its own release level.
void Loop::monitor() {
  if (vctrl_ < blend_.level(level_low_on)) drift_low_ = true;
  else if (vctrl_ > blend_.level(level_low_off)) drift_low_ = false;
  if (vctrl_ > blend_.level(level_high_on)) drift_high_ = true;
  else if (vctrl_ < blend_.level(level_high_off)) drift_high_ = false;
}

void Loop::clear() {
  pending_   = false;
  same_edge_ = false;
  running_   = 0;
  late_      = false;
  window_    = false;
}

Comparison Loop::edge(double time_ps, const Controls& controls, bool ref_lost) {
  const int band         = controls.band;
  const CodeCurves& code = codes_[controls.coarse][band];
  double interval = have_time_ ? time_ps - last_time_ : 0;
  last_time_ = time_ps;
  have_time_ = true;
  bool open = controls.arm && !ref_lost;

  // The first edges after arm find the line and its bias at rest: each takes the measured excess of its
  // place, k edges after arm, on its arrival at tap 0 and on its delay from tap 0 to tap 8.
  auto start = [this](const std::vector<double>* excess) {
    return running_ < static_cast<long>(excess->size()) ? (*excess)[running_] : 0.0;
  };
  double tap0_ps = time_ps + (open ? start(code.entry) : 0);

  // comparison at tap 0 of this edge
  // When the canceller lets tap 0 of the first edge through, the detector is set by that tap 0 and
  // waits for tap 8 of the same edge. If that tap 8 comes before the next tap 0, the pairing stays on
  // one edge. If it comes later, the set flip-flop swallows the next tap 0 and the pairing returns to
  // tap 8 of edge k against tap 0 of edge k+1.
  Comparison result;
  double charge_fc_now = 0;
  bool swallowed   = false;
  if (open && pending_) {
    result = entry_;
    result.made     = true;
    result.error_ps = tap8_ps_ - (same_edge_ ? tap0_ps_ : tap0_ps);
    last_error_     = result.error_ps;
    if (same_edge_ && tap8_ps_ > tap0_ps) {
      swallowed  = true;
      same_edge_ = false;
    }

    double error    = result.error_ps;
    double distance = error - late_offset_ps_;
    if (late_spread_ps > 0 && std::fabs(distance) < late_spread_ps)
      late_ = std::bernoulli_distribution(0.5)(random);
    else
      late_ = distance > 0;
    window_ = !window_stuck_low && error > -at(code.window_early, result.line_v) &&
              error < at(code.window_late, result.line_v);

    if (controls.pump_en) {
      double limit    = at(code.limit, result.line_v);
      last_charge_    = charge_fc(controls.coarse, error, vctrl_, code.overlap, limit);
      last_dc_charge_ = dc_charge_fc(controls.coarse, error, vctrl_, code.overlap, limit);
      charge_fc_now   = last_charge_;
    }
  }

  // capacitor, presets and leakage
  // Presets act at once. A preset settles to 2 mV in 8 ns, and the logic holds one for two logic
  // cycles or more (6.7 ns at 1.2 GHz) before a vote or the pump uses it, so little is lost.
  double capacitance_ff = capacitance_ff_[band];
  if (controls.preset_mid)
    vctrl_ = blend_.level(level_vmid);
  else if (controls.preset_fast)
    vctrl_ = blend_.level(level_vhigh);
  else if (controls.preset_slow)
    vctrl_ = blend_.level(level_vlow);
  else
    vctrl_ += charge_fc_now / capacitance_ff + at(leak_, vctrl_) * interval * 1e-6 / capacitance_ff;
  vctrl_ = std::clamp(vctrl_, 0.0, blend_.level(level_vdd));
  monitor();

  // bias lag and fine ramp
  line_ += (vctrl_ - line_) * (1 - std::exp(-interval / tau_b_ps_));
  fine_seen_ += (controls.fine - fine_seen_) * (1 - std::exp(-interval / fine_tau_ps_));

  // canceller and line
  // Every armed edge enters the line. The first tap0_dropped tap-0 edges after arm do not reach the
  // detector, while tap 8 reaches it from the last dropped edge on.
  entered_ = false;
  if (!open) {
    clear();
  } else {
    double delay = line_delay_ps(controls) * (1 + start(code.start) / 100);
    if (running_ == 0) same_edge_ = tap0_dropped_ == 0;
    pending_ = same_edge_ || swallowed || running_ + 1 >= tap0_dropped_;
    tap0_ps_   = tap0_ps;
    tap8_ps_   = tap0_ps + delay;
    ++running_;
    entry_     = Comparison{false, 0, vctrl_, line_};

    entered_        = true;
    entry_tap0_ps_  = tap0_ps;
    entry_delay_ps_ = delay;
  }
  return result;
}

}  // namespace halm
