// ----------------------------------------------------------------------------
// drift_test.cpp  Unit tests of the drift runs
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>

#include "codes.hpp"
#include "drift.hpp"
#include "params.hpp"

using namespace halm;

namespace {

int failures = 0;
int checks   = 0;

void check(bool passed, const std::string& what) {
  ++checks;
  if (!passed) {
    ++failures;
    std::printf("FAIL %s\n", what.c_str());
  }
}

// ----------------------------------------------------------------------------
// synthetic parameters
// ----------------------------------------------------------------------------
// D(c, b, v) = base(c, b) * (1 + 0.7 (0.35 - v)) with base 1000 ps at coarse 3, band 10, so a band spans
// 1.07 to 0.93 of its base from vlow to vhigh; 0.7 ns/V at 50 uA into 500 fF gives a = 0.07.
constexpr double vlow = 0.25, vqlow = 0.30, vmid = 0.35, vqhigh = 0.40, vhigh = 0.45;
constexpr double period_ps = 980;  // between coarse 3, bands 9 and 10 at vmid

double base_ps(int coarse, int band) { return 1000 * (0.7 + 0.03 * band) * (1 + 0.4 * (3 - coarse)); }

std::string grid_line(double vdd) {
  std::ostringstream text;
  text << "grid";
  for (int point = 0; point <= 4; ++point) text << " " << vdd * point / 4;
  return text.str() + "\n";
}

std::string curves(double vdd, double scale, int first_coarse = 0, int last_coarse = coarse_steps - 1) {
  std::ostringstream text;
  for (int coarse = first_coarse; coarse <= last_coarse; ++coarse) {
    for (int band = 0; band < bands; ++band) {
      text << "curve delay_ps " << coarse << " " << band;
      for (int point = 0; point <= 4; ++point)
        text << " " << scale * base_ps(coarse, band) * (1 + 0.7 * (vmid - vdd * point / 4));
      text << "\n";
    }
    text << "curve iup_ua " << coarse << " * 50 50 50 50 50\ncurve idn_ua " << coarse << " * 50 50 50 50 50\n";
  }
  return text.str();
}

std::string levels() {
  std::ostringstream text;
  text << "value vlow * * " << vlow << "\nvalue vmid * * " << vmid << "\nvalue vhigh * * " << vhigh << "\n"
       << "value vqlow * * " << vqlow << "\nvalue vqhigh * * " << vqhigh << "\nvalue fine_step_pct * * 0.35\n"
       << "value drift_low_on_v * * 0.2975\nvalue drift_low_off_v * * 0.3025\n"
       << "value drift_high_on_v * * 0.4025\nvalue drift_high_off_v * * 0.3975\n";
  return text.str();
}

// the corner, then a cold condition like it and a hot one 5% slower, with the coarse steps given
std::string parameters(double hot_scale = 1.05, int hot_last_coarse = coarse_steps - 1) {
  std::ostringstream text;
  text << "corner tt\nvalue vdd * * 0.7\n" << levels()
       << "value c_loop_ff * * 500\nvalue tau_b_ps * * 600\nvalue fine_tau_ns * * 200\nvalue timeout_ns * * 5\n"
       << "value late_offset_ps * * 0\nvalue overlap_ps * * 30\nvalue tap0_dropped * * 1\n"
       << grid_line(0.7) << curves(0.7, 1)
       << "curve leak_na * * 0 0 0 0 0\ncurve pulse_limit_ps * * 120 120 120 120 120\n"
       << "curve window_ps * * 15 15 15 15 15\nstart line_start_pct * * 0\nstart tap0_start_ps * * 0\n"
       << "charge_errors -40 0 40\ncharge * 0.35 -2 0 2\n"
       << "condition cold 0.7 -40\n" << grid_line(0.7) << levels() << curves(0.7, 1)
       << "condition hot 0.7 105\n" << grid_line(0.7) << levels() << curves(0.7, hot_scale, 0, hot_last_coarse);
  return text.str();
}

// ----------------------------------------------------------------------------
// tests
// ----------------------------------------------------------------------------
// the control voltage at which a kept code's line delay equals the period
double lock_v(const Code& code, double scale = 1) { return vmid + (1 - period_ps / (scale * base_ps(code.coarse, code.band))) / 0.7; }

// Locked at cold, the loop sits where D = T, 42.6% of the span from vlow on band 9 or 35.7% from vhigh on
// band 10, inside vqlow to vqhigh either way, so no fine step is taken while the condition stays.
void test_still() {
  Params params = Params::parse(parameters());
  DriftResult still = run_drift(params, DriftRun{"cold", "cold", 1e3 / period_ps});
  check(still.error.empty() && still.locked && !still.restarted, "a run at one condition holds: " + still.error);
  check(still.code.coarse == 3 && (still.code.band == 9 || still.code.band == 10),
        "the search keeps coarse 3, band 9 or 10: got band " + std::to_string(still.code.band));
  check(std::fabs(still.margin_pct - band_margin_pct(lock_v(still.code), vlow, vhigh)) < 1.0,
        "margin of the lock point: got " + std::to_string(still.margin_pct));
  check(still.fine_steps == 0 && still.fine_end == fine_middle, "no fine step inside the quarter levels");
}

// To the hot condition the line slows by 8%: vctrl rises past vqhigh and the fine code steps up until the
// line at drift_high's levels, 23.75% of the span from vhigh, is fast enough again.
void test_slower() {
  Params params = Params::parse(parameters(1.08));
  DriftResult hot = run_drift(params, DriftRun{"cold", "hot", 1e3 / period_ps});
  check(hot.error.empty() && hot.locked && !hot.restarted, "cold to hot holds: " + hot.error + hot.restart);
  double needed = (1.08 * base_ps(hot.code.coarse, hot.code.band) * (1 + 0.7 * (vmid - 0.4)) / period_ps - 1) / 0.0035;
  check(std::fabs(hot.fine_end - fine_middle - needed) <= 2.5,
        "the fine code rises " + std::to_string(needed) + " codes: ends at " + std::to_string(hot.fine_end));
  check(hot.fine_low == fine_middle, "the fine code never falls on a slowing line");
  check(hot.margin_pct > 18 && hot.margin_pct < 24, "margin near drift_high's levels: " + std::to_string(hot.margin_pct));

  DriftResult cold = run_drift(params, DriftRun{"hot", "cold", 1e3 / period_ps});
  check(cold.error.empty() && cold.locked && !cold.restarted, "hot to cold holds: " + cold.error + cold.restart);
  check(cold.fine_high == fine_middle && cold.fine_end < fine_middle, "a quickening line steps the code down");
}

// A hot line 30% slower needs more than 32 fine codes and the rest of the band: the run ends near vhigh or
// restarts, with the tracker at its top code.
void test_beyond() {
  Params far = Params::parse(parameters(1.30));
  DriftResult lost = run_drift(far, DriftRun{"cold", "hot", 1e3 / period_ps});
  check(lost.error.empty() && lost.locked, "a run beyond the fine range still runs: " + lost.error);
  check(lost.restarted || lost.margin_pct < 5, "a drift beyond the fine range shows: margin " +
                                                   std::to_string(lost.margin_pct));
  check(lost.track_limit || lost.fine_high == 63, "the tracker reaches its top code");
}

// The search keeps coarse 3 at cold; hot has no line curve of coarse 3, so the ramp must stop the run.
void test_unmeasured() {
  Params params  = Params::parse(parameters());
  Params missing = Params::parse(parameters(1.05, 2));
  DriftResult stopped = run_drift(missing, DriftRun{"cold", "hot", 1e3 / period_ps});
  check(stopped.error.find("of coarse 3") != std::string::npos &&
            stopped.error.find("was not measured at hot") != std::string::npos,
        "a code not measured at the far condition stops the run: " + stopped.error);
  DriftResult searched = run_drift(missing, DriftRun{"hot", "cold", 1e3 / period_ps});
  check(searched.error.find("was not measured at hot") != std::string::npos,
        "a search that tries an unmeasured code stops the run: " + searched.error);
  check(run_drift(params, DriftRun{"cold", "hot", 1e3 / period_ps}).error.empty(), "the complete file runs");
}

void test_runs() {
  Params params = Params::parse(parameters());
  std::vector<DriftRun> runs = drift_runs(params, {0.8, 1.0, 1.2});
  check(runs.size() == 6, "two conditions give two ordered pairs at each of three frequencies");
  check(runs.front().name() == "cold_to_hot_0g8" && runs.back().name() == "hot_to_cold_1g2", "run names");
}

// A bypassed code ramped from cold to a line 8% slower steps the fine code up only after the ramp starts, holds
// out_en, and steps no more than the hold between steps allows; cut short before the ramp it steps nothing.
void test_ramp() {
  Params params = Params::parse(parameters(1.08));
  RampSettings settings{"cold", "hot", 1e3 / period_ps, {3, 9}, 1.0, 2.0, 6.0};
  RampResult ramp = run_ramp(params, settings);
  check(ramp.error.empty() && ramp.locked && ramp.out_en_held, "a ramp on a bypassed code holds: " + ramp.error);
  check(ramp.lock_us < 1.0, "lock before the ramp: " + std::to_string(ramp.lock_us));
  check(!ramp.steps.empty() && ramp.steps.front().time_us > 1.0 && ramp.steps.front().after == fine_middle + 1,
        "the first step is up and after the ramp starts");
  bool up = true;
  for (const FineStep& step : ramp.steps) up = up && step.after == step.before + 1;
  check(up && ramp.fine_end == fine_middle + static_cast<int>(ramp.steps.size()), "every step is one code up");
  double fastest_us = 40 * 4 * period_ps * 1e-6;
  check(static_cast<double>(ramp.steps.size()) <= (6.0 - 1.0) / fastest_us + 1, "no faster than one step a hold");
  check(ramp.quarter_margin_pct < 0 && ramp.band_margin_pct > 10, "vctrl passes vqhigh and stays in the band");

  RampSettings early = settings;
  early.end_us = 0.9;
  RampResult before = run_ramp(params, early);
  check(before.error.empty() && before.steps.empty(), "no step before the ramp");

  RampSettings unknown = settings;
  unknown.to = "warm";
  bool refused = false;
  try {
    run_ramp(params, unknown);
  } catch (const ParamError&) {
    refused = true;
  }
  check(refused, "a condition the file does not hold is refused");
}

// A line slowed until the code passes 60 relocks on that code after a stop and after a window loss, with
// out_en held after the relock; a period that no code reaches stops the case before its event.
void test_restart() {
  Params params = Params::parse(parameters());
  std::vector<RestartCase> cases = restart_cases({0.8, 1e3 / period_ps});
  check(cases.size() == 4 && cases.front().name() == "stop_0g8" && !cases.front().window_loss &&
        cases.back().window_loss, "a stop and a window loss at each frequency");
  for (bool window_loss : {false, true}) {
    RestartResult result = run_restart(params, RestartCase{window_loss, 1e3 / period_ps});
    std::string what = window_loss ? "window loss: " : "stop: ";
    check(result.error.empty(), what + "reaches its event: " + result.error);
    check(result.fine_event >= restart_fine_min && result.fine_event <= 63, what + "fine " +
          std::to_string(result.fine_event) + " at the event");
    check(result.relocked && result.relock_us > 0.1 && result.relock_us < 1.5, what + "relock " +
          std::to_string(result.relock_us) + " us");
    check(result.fine_relock == result.fine_event, what + "relock on the kept code");
    check(result.out_en_falls == 0 && !result.cal_fail, what + "out_en held and no cal_fail after the relock");
  }

  RestartResult slow = run_restart(params, RestartCase{false, 0.3});
  check(slow.error == "no lock at the start", "a period no code reaches stops the case before its event");
}

}  // namespace

int main() {
  test_still();
  test_slower();
  test_beyond();
  test_unmeasured();
  test_runs();
  test_ramp();
  test_restart();
  std::printf("checks = %d\nfailures = %d\n", checks, failures);
  return failures ? 1 : 0;
}
