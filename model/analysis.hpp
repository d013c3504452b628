// ----------------------------------------------------------------------------
// analysis.hpp  Start-up runs of the closed loop
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>

#include "codes.hpp"
#include "params.hpp"
#include "system.hpp"

namespace halm {

struct Start {
  double period_ps     = 1000;
  int    divider_phase = 0;
  double vctrl_v       = 0;
  double line_v        = 0;
  bool   override_code = false;
  bool   bypass        = false;
  bool   tracking      = false;
  Code   code          = {0, 0};
  int    lock_count    = -1;  // register left at reset when negative
};

enum class Outcome { locked, false_lock, refused, no_lock };
const char* outcome_name(Outcome outcome);

struct StartResult {
  Outcome outcome      = Outcome::no_lock;
  double  lock_time_us = 0;
  Code    code         = {0, 0};
  double  vctrl_v      = 0;
  double  error_ps     = 0;
  long    edges        = 0;
  std::string note;
};

// Runs from reset release with the registers written once the logic has left reset, until
// out_en has held for hold_cycles logic cycles, cal_fail rises or max_us passes.
StartResult run_start(const Params& params, const Start& start, double max_us = 4.0, long hold_cycles = 64);

// writes the start's registers after the reset synchroniser has released the logic
void write_start_registers(System& system, const Start& start);

}  // namespace halm
