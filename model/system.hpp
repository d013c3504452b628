// ----------------------------------------------------------------------------
// system.hpp  Loop model closed around the Verilated control logic
// ----------------------------------------------------------------------------
#pragma once

#include <deque>
#include <functional>
#include <memory>
#include <vector>

#include "condition.hpp"
#include "loop.hpp"
#include "output.hpp"
#include "params.hpp"

class Vhalm_logic;
class VerilatedContext;

namespace halm {

// register addresses
constexpr int reg_control = 0;
constexpr int reg_code    = 1;
constexpr int reg_lock    = 2;
constexpr int reg_status  = 3;
constexpr int reg_chosen  = 4;
constexpr int reg_fine    = 5;

// control bits
constexpr int control_enable   = 1;
constexpr int control_override = 2;
constexpr int control_bypass   = 4;
constexpr int control_tracking = 8;

// status bits
constexpr int status_track_limit = 16;

struct LogicState {
  Controls controls;
  bool out_en   = false;
  bool lock     = false;
  bool cal_fail = false;
};

// one logic clock, or an asynchronous change with the clock stopped
struct Cycle {
  long       number;      // logic cycles since reset release
  double     time_ps;
  bool       clocked;     // false for an asynchronous ref_lost event
  bool       ref_lost;
  LogicState state;       // outputs after the event
  double     vctrl_v;
  double     error_ps;    // latest comparison
  bool       late;
  bool       window;
};

class System {
 public:
  System(const Params& params, double period_ps, int divider_phase);
  ~System();
  System(const System&) = delete;
  System& operator=(const System&) = delete;

  Loop& loop() { return loop_; }
  const Params& params() const { return params_; }

  // reset and registers
  void hold_reset();
  void release_reset(double first_edge_ps);
  void write_register(int address, int data);
  int read_register(int address);
  bool writes_pending() const { return !writes_.empty(); }

  // reference
  void set_period(double period_ps) { period_ps_ = period_ps; }
  double period_ps() const { return period_ps_; }
  double next_edge_ps() const { return next_edge_ps_; }
  void stop_reference(double gap_ps);
  void stop_reference(double gap_ps, double timeout_ps);

  // drift monitor flags into the logic, held at the forced values until released
  void force_drift(bool low, bool high);
  void release_drift();

  // supply and temperature ramp, applied from the next edge on; its conditions must outlive the system
  void set_ramp(const Ramp& ramp);

  // running
  void step();
  void run_edges(long count);
  bool run_until(const std::function<bool()>& done, long max_edges);
  void run_logic_cycles(long count);

  // observations
  LogicState state() const;
  double time_ps() const { return time_ps_; }
  double release_ps() const { return release_ps_; }
  long edges() const { return edges_; }
  long logic_cycles() const { return logic_cycles_; }
  bool ref_lost() const { return ref_lost_; }
  const std::vector<Cycle>& trace() const { return trace_; }
  double line_delay_ps() const;
  bool keep_trace = true;

  // taps, latch and output gate, followed when track_output is set before reset release
  Output& output() { return output_; }
  bool track_output = false;

 private:
  void clock_logic();
  void record(bool clocked);
  void follow_output();

  const Params& params_;
  Loop loop_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vhalm_logic> logic_;
  double period_ps_;
  int    divider_phase_;
  double time_ps_      = 0;
  double next_edge_ps_ = 0;
  double release_ps_   = 0;
  bool   in_reset_     = true;
  bool   ref_lost_     = false;
  bool   drift_forced_ = false;
  bool   drift_low_    = false;
  bool   drift_high_   = false;
  bool   ramping_      = false;
  Ramp   ramp_;
  long   edges_        = 0;
  long   divider_      = 0;
  long   logic_cycles_ = 0;
  std::deque<std::pair<int, int>> writes_;
  std::vector<Cycle> trace_;
  Output output_;
};

}  // namespace halm
