// ----------------------------------------------------------------------------
// loss.hpp  Reference stops and missing edges on the locked loop
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "params.hpp"

namespace halm {

struct LossCase {
  std::string name;
  double stop_ns       = 0;     // reference stop, or zero for missing edges
  bool   held_high     = false;
  int    missing_edges = 0;
};

// the six stops, held high and held low, then one to three missing edges
std::vector<LossCase> loss_cases();

struct LossTimeouts {
  double high_ps;  // from the last rising edge, reference held high
  double low_ps;   // from the last falling edge, reference held low
};

struct LossResult {
  std::string fault;          // empty when the case ran to its end
  double gap_ps         = 0;  // last edge before the event to the first edge after it
  bool   ref_lost       = false;
  bool   out_en_fell    = false;
  double relock_us      = 0;  // return to out_en high again, when it fell
  bool   has_hold       = false;
  double hold_periods   = 0;
  double min_pulse_pct  = 0;
  long   crossings      = 0;
  long   edges_lost     = 0;  // clk_out edges between ref_lost and the first rise of out_en after the return
};

// Locks from a normal start-up, runs the case, and goes on until out_en is high again and 512 edges
// have passed since the return, plus 8 periods after out_en last rose.
LossResult run_loss(const Params& params, const LossCase& loss, double period_ps, const LossTimeouts& timeouts);

}  // namespace halm
