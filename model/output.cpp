// ----------------------------------------------------------------------------
// output.cpp  Edge combiner, output gate and their figures
// ----------------------------------------------------------------------------
#include "output.hpp"

#include <algorithm>
#include <stdexcept>

namespace halm {

// ----------------------------------------------------------------------------
// latch and gate
// ----------------------------------------------------------------------------
void Output::line_edge(double tap0_ps, double delay_ps) {
  for (int tap = 1; tap <= 8; ++tap) taps_.push(Tap{tap0_ps + tap * delay_ps / 8, tap % 2 == 1});
}

void Output::advance(double time_ps) {
  while (!taps_.empty() && taps_.top().time_ps <= time_ps) {
    Tap tap = taps_.top();
    taps_.pop();
    latch(tap.time_ps, arm_ && tap.set);
  }
}

void Output::set_arm(double time_ps, bool level) {
  advance(time_ps);
  arm_ = level;
  if (!level) latch(time_ps, false);
}

void Output::set_out_en(double time_ps, bool level) {
  advance(time_ps);
  out_en_ = level;
}

void Output::set_ref_lost(double time_ps, bool level) {
  advance(time_ps);
  ref_lost_ = level;
  if (level) first_ = synced_ = false;
  update(time_ps);
}

// enable flip-flops on the falling edge of q
void Output::latch(double time_ps, bool level) {
  bool falling = q_ && !level;
  q_ = level;
  if (falling && !ref_lost_) {
    synced_ = first_;
    first_  = out_en_;
  }
  update(time_ps);
}

void Output::update(double time_ps) {
  bool level = q_ && synced_ && !ref_lost_;
  if (level == clk_) return;
  clk_ = level;
  crossings_.push_back(Crossing{time_ps, level});
}

// ----------------------------------------------------------------------------
// figures
// ----------------------------------------------------------------------------
namespace {

void check_order(const std::vector<Crossing>& crossings) {
  for (size_t index = 1; index < crossings.size(); ++index) {
    if (!(crossings[index].time_ps >= crossings[index - 1].time_ps))
      throw std::invalid_argument("crossing " + std::to_string(index) + " goes back in time");
    if (crossings[index].rising == crossings[index - 1].rising)
      throw std::invalid_argument("crossings " + std::to_string(index - 1) + " and " + std::to_string(index) +
                                  " run the same way");
  }
}

}  // namespace

double narrowest_phase_ps(const std::vector<Crossing>& crossings) {
  if (crossings.size() < 2) throw std::invalid_argument("a phase needs two crossings");
  check_order(crossings);
  double narrowest = crossings[1].time_ps - crossings[0].time_ps;
  for (size_t index = 2; index < crossings.size(); ++index)
    narrowest = std::min(narrowest, crossings[index].time_ps - crossings[index - 1].time_ps);
  return narrowest;
}

double hold_ps(const std::vector<Crossing>& crossings, double last_edge_ps, double end_ps) {
  if (!(end_ps > last_edge_ps)) throw std::invalid_argument("the end of the hold must follow the last edge");
  check_order(crossings);
  auto after = std::find_if(crossings.begin(), crossings.end(),
                            [&](const Crossing& crossing) { return crossing.time_ps >= end_ps; });
  if (after == crossings.begin()) throw std::invalid_argument("no crossing before the end of the hold");
  const Crossing& last = *(after - 1);
  if (last.rising) return end_ps - last_edge_ps;
  return std::max(last.time_ps - last_edge_ps, 0.0);
}

long crossings_between(const std::vector<Crossing>& crossings, double from_ps, double to_ps) {
  return std::count_if(crossings.begin(), crossings.end(), [&](const Crossing& crossing) {
    return crossing.time_ps > from_ps && crossing.time_ps < to_ps;
  });
}

StopFigures stop_figures(const std::vector<Crossing>& crossings, double last_edge_ps, double lost_ps,
                         double enable_ps) {
  StopFigures figures;
  figures.hold_ps      = hold_ps(crossings, last_edge_ps, enable_ps);
  figures.edges_lost   = lost_ps >= 0 ? crossings_between(crossings, lost_ps, enable_ps) : 0;
  figures.narrowest_ps = narrowest_phase_ps(crossings);
  return figures;
}

}  // namespace halm
