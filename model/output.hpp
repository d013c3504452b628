// ----------------------------------------------------------------------------
// output.hpp  Edge combiner, output gate and their figures
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <queue>
#include <vector>

namespace halm {

struct Crossing {
  double time_ps;
  bool   rising;
};

// The odd taps set the latch and the even taps reset it. The driver's two flip-flops pass out_en
// on falling edges of q, and ref_lost clears them and holds clk_out low.
class Output {
 public:
  void line_edge(double tap0_ps, double delay_ps);
  void set_arm(double time_ps, bool level);
  void set_out_en(double time_ps, bool level);
  void set_ref_lost(double time_ps, bool level);
  void advance(double time_ps);

  bool q() const       { return q_; }
  bool clk_out() const { return clk_; }
  const std::vector<Crossing>& crossings() const { return crossings_; }

 private:
  struct Tap {
    double time_ps;
    bool   set;
    bool operator>(const Tap& other) const { return time_ps > other.time_ps; }
  };

  void latch(double time_ps, bool level);
  void update(double time_ps);

  std::priority_queue<Tap, std::vector<Tap>, std::greater<Tap>> taps_;
  bool arm_      = false;
  bool out_en_   = false;
  bool ref_lost_ = false;
  bool q_        = false;
  bool first_    = false;
  bool synced_   = false;
  bool clk_      = false;
  std::vector<Crossing> crossings_;
};

// ----------------------------------------------------------------------------
// figures of a crossing list
// ----------------------------------------------------------------------------
// Both throw std::invalid_argument on a list that does not alternate or go forward in time.

// narrowest high or low phase between two consecutive crossings; needs two crossings or more
double narrowest_phase_ps(const std::vector<Crossing>& crossings);

// time from the last reference edge to the last falling crossing before the return, with clk_out low
// from there to the return; clk_out still high at the return holds for the whole stop
double hold_ps(const std::vector<Crossing>& crossings, double last_edge_ps, double return_ps);

}  // namespace halm
