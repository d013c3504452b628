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

// time from the last reference edge to the last crossing before end_ps, with clk_out low from there to
// end_ps; clk_out still high at end_ps holds for the whole span
double hold_ps(const std::vector<Crossing>& crossings, double last_edge_ps, double end_ps);

// crossings strictly between two times
long crossings_between(const std::vector<Crossing>& crossings, double from_ps, double to_ps);

// Figures of one reference stop. The hold runs to the first rise of out_en after the return (or to the
// return when out_en stayed high), so a gate that passes the restarting line shows. Every phase of the
// list counts, whatever out_en did. lost_ps is negative when ref_lost did not rise.
struct StopFigures {
  double hold_ps       = 0;
  long   edges_lost    = 0;  // clk_out edges after ref_lost rose and before out_en rose again
  double narrowest_ps  = 0;
};

StopFigures stop_figures(const std::vector<Crossing>& crossings, double last_edge_ps, double lost_ps,
                         double enable_ps);

}  // namespace halm
