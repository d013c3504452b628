// ----------------------------------------------------------------------------
// system.cpp  Reference, divider and logic around the loop
// ----------------------------------------------------------------------------
#include "system.hpp"

#include <stdexcept>

#include "Vhalm_logic.h"
#include "verilated.h"

namespace halm {

System::System(const Params& params, double period_ps, int divider_phase)
    : params_(params),
      loop_(params),
      context_(std::make_unique<VerilatedContext>()),
      period_ps_(period_ps),
      divider_phase_(divider_phase) {
  // A context starts a thread pool of one thread a core unless told otherwise.
  context_->threads(1);
  logic_ = std::make_unique<Vhalm_logic>(context_.get());
  logic_->clk_logic = 0;
  logic_->rst_n     = 0;
  logic_->ref_lost  = 0;
  logic_->late      = 0;
  logic_->window    = 0;
  logic_->drift_low  = 0;
  logic_->drift_high = 0;
  logic_->reg_addr  = 0;
  logic_->reg_wdata = 0;
  logic_->reg_we    = 0;
  logic_->eval();
}

System::~System() { logic_->final(); }

// ----------------------------------------------------------------------------
// reset and registers
// ----------------------------------------------------------------------------
void System::hold_reset() {
  in_reset_ = true;
  logic_->rst_n = 0;
  logic_->eval();
}

// rst_n also resets the divider, so the logic clock starts with the first edge after release
void System::release_reset(double first_edge_ps) {
  release_ps_   = time_ps_;
  next_edge_ps_ = time_ps_ + first_edge_ps;
  in_reset_     = false;
  divider_      = 0;
  logic_cycles_ = 0;
  logic_->rst_n = 1;
  logic_->eval();
}

void System::write_register(int address, int data) { writes_.emplace_back(address, data); }

int System::read_register(int address) {
  logic_->reg_addr = address;
  logic_->eval();
  return logic_->reg_rdata;
}

// ----------------------------------------------------------------------------
// reference
// ----------------------------------------------------------------------------
// The activity detector raises ref_lost t_out after the last edge, with the logic clock stopped.
void System::stop_reference(double gap_ps) { stop_reference(gap_ps, params_.value("timeout_ns") * 1e3); }

void System::stop_reference(double gap_ps, double timeout_ps) {
  double last_edge_ps = next_edge_ps_ - period_ps_;
  next_edge_ps_       = last_edge_ps + gap_ps;
  if (gap_ps > timeout_ps) {
    time_ps_  = last_edge_ps + timeout_ps;
    ref_lost_ = true;
    loop_.clear();
    logic_->ref_lost = 1;
    logic_->eval();
    record(false);
    if (track_output) {
      output_.set_ref_lost(time_ps_, true);
      follow_output();
    }
  }
}

void System::force_drift(bool low, bool high) {
  drift_forced_ = true;
  drift_low_    = low;
  drift_high_   = high;
}

void System::release_drift() {
  drift_forced_ = false;
  drift_low_    = false;
  drift_high_   = false;
}

// An incomplete ramp is refused here rather than at the next edge.
void System::set_ramp(const Ramp& ramp) {
  ramp.at(ramp.start_ps);
  ramp_    = ramp;
  ramping_ = true;
}

// ----------------------------------------------------------------------------
// running
// ----------------------------------------------------------------------------
LogicState System::state() const {
  LogicState state;
  state.controls.coarse      = logic_->coarse;
  state.controls.band        = logic_->band;
  state.controls.fine        = logic_->fine;
  state.controls.preset_mid  = logic_->preset_mid;
  state.controls.preset_fast = logic_->preset_fast;
  state.controls.preset_slow = logic_->preset_slow;
  state.controls.pump_en     = logic_->pump_en;
  state.controls.arm         = logic_->arm;
  state.out_en               = logic_->out_en;
  state.lock                 = logic_->lock;
  state.cal_fail             = logic_->cal_fail;
  return state;
}

double System::line_delay_ps() const { return loop_.line_delay_ps(state().controls); }

void System::clock_logic() {
  bool writing = !writes_.empty();
  if (writing) {
    logic_->reg_addr  = writes_.front().first;
    logic_->reg_wdata = writes_.front().second;
    writes_.pop_front();
  }
  logic_->reg_we    = writing;
  logic_->late      = loop_.late();
  logic_->window    = loop_.window();
  logic_->drift_low  = drift_forced_ ? drift_low_ : loop_.drift_low();
  logic_->drift_high = drift_forced_ ? drift_high_ : loop_.drift_high();
  logic_->clk_logic = 0;
  logic_->eval();
  logic_->clk_logic = 1;
  logic_->eval();
  logic_->reg_we    = 0;
  logic_->clk_logic = 0;
  logic_->eval();
  ++logic_cycles_;
  record(true);
}

void System::record(bool clocked) {
  if (!keep_trace) return;
  trace_.push_back(Cycle{logic_cycles_, time_ps_, clocked, ref_lost_, state(), loop_.vctrl(),
                         loop_.last_error_ps(), loop_.late(), loop_.window()});
}

// The analog edge sees the outputs from before this edge's logic clock, because the logic's
// outputs change a clock-to-output delay after the divided edge.
void System::step() {
  if (in_reset_) throw std::logic_error("the reference runs only after reset release");
  time_ps_ = next_edge_ps_;
  next_edge_ps_ += period_ps_;

  if (ref_lost_) {
    ref_lost_ = false;
    logic_->ref_lost = 0;
    logic_->eval();
    if (track_output) output_.set_ref_lost(time_ps_, false);
  }

  Controls controls = state().controls;
  if (ramping_) loop_.set_blend(ramp_.at(time_ps_));
  if (divider_++ % 4 == divider_phase_ % 4) clock_logic();
  loop_.edge(time_ps_, controls, ref_lost_);
  ++edges_;
  if (track_output) {
    if (loop_.entered()) output_.line_edge(loop_.entry_tap0_ps(), loop_.entry_delay_ps());
    follow_output();
  }
}

// The logic's outputs reach the combiner and the driver at the edge that clocked them.
void System::follow_output() {
  LogicState now = state();
  output_.set_arm(time_ps_, now.controls.arm);
  output_.set_out_en(time_ps_, now.out_en);
}

void System::run_edges(long count) {
  for (long index = 0; index < count; ++index) step();
}

bool System::run_until(const std::function<bool()>& done, long max_edges) {
  for (long index = 0; index < max_edges; ++index) {
    step();
    if (done()) return true;
  }
  return false;
}

void System::run_logic_cycles(long count) {
  long target = logic_cycles_ + count;
  while (logic_cycles_ < target) step();
}

}  // namespace halm
