// ----------------------------------------------------------------------------
// loss.cpp  Reference stops and missing edges on the locked loop
// ----------------------------------------------------------------------------
#include "loss.hpp"

#include <stdexcept>

#include "analysis.hpp"
#include "output.hpp"
#include "system.hpp"

namespace halm {

namespace {

constexpr double return_phase   = 0.37;  // of a period, so the edges return off the old grid
constexpr double lock_limit_us  = 4.0;
constexpr long   settle_cycles  = 64;
constexpr long   before_edges   = 16;
constexpr long   after_edges    = 512;
constexpr long   final_edges    = 8;
constexpr double return_limit_us = 8.0;

}  // namespace

std::vector<LossCase> loss_cases() {
  std::vector<LossCase> cases;
  for (bool high : {true, false})
    for (double stop : {5.0, 20.0, 1000.0}) {
      LossCase loss;
      loss.stop_ns   = stop;
      loss.held_high = high;
      loss.name      = "stop_" + (stop < 1000 ? std::to_string(static_cast<int>(stop)) + "ns" : "1us") +
                       (high ? "_high" : "_low");
      cases.push_back(loss);
    }
  for (int missing = 1; missing <= 3; ++missing) {
    LossCase loss;
    loss.missing_edges = missing;
    loss.name          = "missing_" + std::to_string(missing);
    cases.push_back(loss);
  }
  return cases;
}

LossResult run_loss(const Params& params, const LossCase& loss, double period_ps, const LossTimeouts& timeouts) {
  LossResult result;
  System system(params, period_ps, 0);
  system.keep_trace   = false;
  system.track_output = true;
  system.loop().start(params.vmid(), params.vmid());
  system.hold_reset();
  system.release_reset(period_ps / 2);
  write_start_registers(system, Start{});

  // locked, output enabled
  long max_edges = static_cast<long>(lock_limit_us * 1e6 / period_ps);
  if (!system.run_until([&] { return system.state().out_en || system.state().cal_fail; }, max_edges) ||
      !system.state().out_en) {
    result.fault = "no lock before the case";
    return result;
  }
  system.run_logic_cycles(settle_cycles);
  system.run_edges(before_edges);
  if (!system.state().out_en) {
    result.fault = "out_en fell before the case";
    return result;
  }
  size_t first_crossing = system.output().crossings().size();

  // The missing edges leave the reference low, so the low time-out applies.
  double last_edge_ps = system.time_ps();
  bool held_high      = loss.missing_edges == 0 && loss.held_high;
  result.gap_ps       = loss.missing_edges ? (loss.missing_edges + 1) * period_ps
                                           : loss.stop_ns * 1e3 + return_phase * period_ps;
  double timeout_ps   = held_high ? timeouts.high_ps : period_ps / 2 + timeouts.low_ps;
  system.stop_reference(result.gap_ps, timeout_ps);
  result.ref_lost     = system.ref_lost();
  double lost_ps      = system.time_ps();
  double return_ps    = system.next_edge_ps();

  // run on until out_en is high again
  long returned = 0, since_rise = 0;
  bool was_high = system.state().out_en;
  result.out_en_fell = !was_high;
  double enable_ps   = was_high ? return_ps : -1;
  long limit = static_cast<long>(return_limit_us * 1e6 / period_ps);
  while (true) {
    system.step();
    ++returned;
    ++since_rise;
    bool high = system.state().out_en;
    if (!high) result.out_en_fell = true;
    if (high && !was_high) {
      since_rise = 0;
      result.relock_us = (system.time_ps() - return_ps) * 1e-6;
      if (enable_ps < 0) enable_ps = system.time_ps();
    }
    was_high = high;
    if (high && returned >= after_edges && since_rise >= final_edges) break;
    if (returned > limit) {
      result.fault = "out_en not high again within 8 us of the return";
      return result;
    }
  }
  system.output().advance(system.time_ps());

  // figures
  // The hold and the edges while ref_lost was high run to the first rise of out_en after the return,
  // so the search's trials, which run the line and the latch, show through a gate that does not close.
  std::vector<Crossing> crossings(system.output().crossings().begin() + first_crossing,
                                  system.output().crossings().end());
  result.crossings = static_cast<long>(crossings.size());
  try {
    StopFigures figures = stop_figures(crossings, last_edge_ps, result.ref_lost ? lost_ps : -1, enable_ps);
    result.min_pulse_pct = 100 * figures.narrowest_ps / (period_ps / 4);
    result.edges_lost    = figures.edges_lost;
    if (!loss.missing_edges) {
      result.has_hold     = true;
      result.hold_periods = figures.hold_ps / period_ps;
    }
  } catch (const std::invalid_argument& error) {
    result.fault = std::string("output crossings: ") + error.what();
    return result;
  }

  // with ref_lost, clk_out stays low from the stop until out_en has risen again
  if (result.edges_lost)
    result.fault = "clk_out moved " + std::to_string(result.edges_lost) + " times between ref_lost and the new out_en";
  return result;
}

}  // namespace halm
