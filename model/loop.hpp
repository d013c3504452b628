// ----------------------------------------------------------------------------
// loop.hpp  Event-driven analog loop, one event a reference edge
// ----------------------------------------------------------------------------
#pragma once

#include <random>

#include "condition.hpp"
#include "params.hpp"

namespace halm {

struct Controls {
  int  coarse      = 0;
  int  band        = 0;
  int  fine        = 32;
  bool preset_mid  = false;
  bool preset_fast = false;
  bool preset_slow = false;
  bool pump_en     = false;
  bool arm         = false;
};

struct Pulses {
  double up_ps;
  double down_ps;
};

// Each detector output is cut L after its own rise, so the net width saturates at L - o.
Pulses detector_pulses(double error_ps, double overlap_ps, double limit_ps);

struct Comparison {
  bool   made     = false;
  double error_ps = 0;  // tap 8 of the previous edge against tap 0 of this one, positive when late
  double vctrl_v  = 0;  // capacitor voltage when the compared edge entered the line
  double line_v   = 0;  // control voltage the line saw then
};

// The loop reads its parameters once, so a changed copy must be made before the loop is built. It starts
// at the corner's own condition; a blend set later must refer to conditions that outlive it.
class Loop {
 public:
  explicit Loop(const Params& params);
  Loop(const Loop&) = delete;
  Loop& operator=(const Loop&) = delete;

  void start(double vctrl_v, double line_v);
  Comparison edge(double time_ps, const Controls& controls, bool ref_lost);
  void clear();

  // the edge that entered the line at the last call, if any
  bool entered() const          { return entered_; }
  double entry_tap0_ps() const  { return entry_tap0_ps_; }
  double entry_delay_ps() const { return entry_delay_ps_; }

  double vctrl() const  { return vctrl_; }
  double line_v() const { return line_; }
  bool late() const     { return late_; }
  bool window() const   { return window_; }
  double last_error_ps() const { return last_error_; }

  // supply and temperature condition
  void set_blend(const Blend& blend) { blend_ = blend; }
  const Blend& blend() const { return blend_; }

  // line delay of a code at the control voltage the line sees, with the fine code as the line sees it
  double line_delay_ps(const Controls& controls) const;
  double fine_seen() const { return fine_seen_; }

  // Charge of one comparison on the loop capacitor (fC): the measured curve of the coarse step, scaled in
  // vctrl and condition by the pump current, and the DC estimate I_up·w_up − I_dn·w_dn, kept as a check.
  double charge_fc(int coarse, double error_ps, double volts, double overlap_ps, double limit_ps) const;
  double dc_charge_fc(int coarse, double error_ps, double volts, double overlap_ps, double limit_ps) const;
  double last_charge_fc() const    { return last_charge_; }
  double last_dc_charge_fc() const { return last_dc_charge_; }

  // drift monitor after the last edge
  bool drift_low() const  { return drift_low_; }
  bool drift_high() const { return drift_high_; }

  // sampler faults for the logic bench
  bool   window_stuck_low = false;
  double late_spread_ps   = 0;  // late reads at random within this distance of its threshold
  std::mt19937 random{1};

 private:
  double at(const std::vector<double>* points, double volts) const { return interpolate(*grid_, *points, volts); }

  void monitor();

  struct CodeCurves {
    const std::vector<double>* limit;
    const std::vector<double>* window_early;  // edges as positive offsets, tap 8 early and late
    const std::vector<double>* window_late;
    double overlap;
    const std::vector<double>* start;  // excess line delay of the k-th edge after arm, percent
    const std::vector<double>* entry;  // excess arrival at tap 0 of the k-th edge after arm, ps
  };

  const std::vector<double>* grid_;
  CodeCurves codes_[coarse_steps][bands];
  double row_charge_fc(const ChargeRow& row, int coarse, double error_ps, double volts, double overlap_ps,
                       double limit_ps) const;
  double own_current_ua(int coarse, double volts) const;

  const std::vector<double>* leak_;
  const std::vector<double>* charge_errors_;
  std::vector<const ChargeRow*> charge_rows_[coarse_steps];
  double capacitance_ff_[bands];
  double tau_b_ps_, fine_tau_ps_, late_offset_ps_;
  long   tap0_dropped_;
  Condition own_;
  Blend     blend_;

  double vctrl_      = 0;
  double line_       = 0;
  double fine_seen_  = fine_middle;
  bool   drift_low_  = false;
  bool   drift_high_ = false;
  double last_time_  = 0;
  bool   have_time_  = false;
  bool   pending_    = false;  // a detector input is set and waits for its pair
  bool   same_edge_  = false;  // ref_pd of an edge waits for tap 8 of the same edge
  long   running_    = 0;      // edges that entered the line since arm
  double tap0_ps_    = 0;
  double tap8_ps_    = 0;
  Comparison entry_;
  bool   entered_        = false;
  double entry_tap0_ps_  = 0;
  double entry_delay_ps_ = 0;
  bool   late_       = false;
  bool   window_     = false;
  double last_error_ = 0;
  double last_charge_    = 0;
  double last_dc_charge_ = 0;
};

}  // namespace halm
