// ----------------------------------------------------------------------------
// model_test.cpp  Unit tests of the reader, pulses, loop and conditions
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "codes.hpp"
#include "condition.hpp"
#include "loop.hpp"
#include "output.hpp"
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

void check_near(double got, double want, double tolerance, const std::string& what) {
  std::ostringstream text;
  text << what << ": got " << got << ", want " << want;
  check(std::fabs(got - want) <= tolerance, text.str());
}

// true when parsing fails with a message that contains the given words
bool rejects(const std::string& text, const std::string& words) {
  try {
    Params::parse(text, "case");
  } catch (const ParamError& error) {
    if (std::string(error.what()).find(words) != std::string::npos) return true;
    std::printf("     message was: %s\n", error.what());
    return false;
  }
  return false;
}

// ----------------------------------------------------------------------------
// a small good file: linear line, constant pump
// ----------------------------------------------------------------------------
// D = 1200 - 1000 v ps, so 1000 ps/V, and 50 uA into 500 fF gives a = 0.1.
std::string good_file(double tau_b_ps = 1e-3, double limit_ps = 1e6, double leak_na = 0) {
  std::ostringstream text;
  text << "# generated for the unit tests\n"
       << "corner tt\n"
       << "value vdd * * 0.7\nvalue vlow * * 0.25\nvalue vmid * * 0.35\nvalue vhigh * * 0.45\n"
       << "value c_loop_ff * * 500\n"
       << "value tau_b_ps * * " << tau_b_ps << "\n"
       << "value timeout_ns * * 5\nvalue late_offset_ps * * 0.5\nvalue overlap_ps * * 0\nvalue tap0_dropped * * 1\n"
       << "value vqlow * * 0.3\nvalue vqhigh * * 0.4\nvalue fine_step_pct * * 0.35\nvalue fine_tau_ns * * 200\n"
       << "value drift_low_on_v * * 0.2975\nvalue drift_low_off_v * * 0.3025\n"
       << "value drift_high_on_v * * 0.4025\nvalue drift_high_off_v * * 0.3975\n"
       << "grid 0 0.35 0.7\n"
       << "curve delay_ps * * 1200 850 500\n"
       << "curve delay_ps 2 5 1300 950 600\n"
       << "curve iup_ua * * 50 50 50\ncurve idn_ua * * 50 50 50\n"
       << "curve leak_na * * " << leak_na << " " << leak_na << " " << leak_na << "\n"
       << "curve pulse_limit_ps * * " << limit_ps << " " << limit_ps << " " << limit_ps << "\n"
       << "curve window_ps * * 15 15 15\n"
       << "start line_start_pct * * 0\nstart tap0_start_ps * * 0\n"
       << "charge_errors -40 0 40\ncharge * 0.35 -2 0 2\n";
  return text.str();
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("test text lacks " + from);
  return text.replace(at, from.size(), to);
}

// ----------------------------------------------------------------------------
// tests
// ----------------------------------------------------------------------------
void test_reader() {
  Params params = Params::parse(good_file());
  check(params.corner() == "tt", "corner read");
  check_near(params.vmid(), 0.35, 1e-12, "vmid read");
  check_near(params.value("c_loop_ff", any_code, 7), 500, 1e-12, "a '*' record serves every band");
  check_near(params.delay_ps(2, 5, 0.35), 950, 1e-9, "a specific record overrides '*'");
  check_near(params.delay_ps(1, 5, 0.35), 850, 1e-9, "other codes keep the '*' record");

  std::string good = good_file();
  check(rejects(replace(good, "value vhigh * * 0.45\n", ""), "no value vhigh"), "missing value");
  check(rejects(replace(good, "curve window_ps * * 15 15 15\n", ""), "no curve window_ps"), "missing curve");
  check(rejects(replace(good, "curve delay_ps * * 1200 850 500\n", ""), "no curve delay_ps for coarse 0"),
        "a specific record alone leaves other codes missing");
  check(rejects(replace(good, "value vmid * * 0.35", "value vmid * * 0.3x"), "not a number"), "garbled number");
  check(rejects(replace(good, "value vmid * * 0.35", "value vmid * * nan"), "not a number"), "nan number");
  check(rejects(replace(good, "curve iup_ua * * 50 50 50", "curve iup_ua * * 50 5O 50"), "not a number"),
        "garbled curve point");
  check(rejects(replace(good, "grid 0 0.35 0.7", "grid 0 0.7 0.35"), "does not increase"), "decreasing grid");
  check(rejects(replace(good, "grid 0 0.35 0.7", "grid 0 0.35 0.35"), "does not increase"), "flat grid");
  check(rejects(replace(good, "curve idn_ua * * 50 50 50", "curve idn_ua * * 50 50"), "has 2 points"),
        "short curve");
  check(rejects(replace(good, "curve idn_ua * * 50 50 50", "curve idn_ua * * 50 50 50 50"), "has 4 points"),
        "long curve");
  check(rejects(replace(good, "corner tt\n", ""), "no corner"), "missing corner");
  check(rejects(replace(good, "grid 0 0.35 0.7\n", ""), "no grid"), "missing grid");
  check(rejects(replace(good, "value tau_b_ps", "valeu tau_b_ps"), "unknown record"), "unknown record");
  check(rejects(replace(good, "value vdd * * 0.7", "value vdd * * 0.7\nvalue vdd * * 0.7"), "given twice"),
        "duplicate record");
  check(rejects(replace(good, "curve delay_ps 2 5", "curve delay_ps 4 5"), "beyond 3"), "coarse code out of range");
  check(rejects(replace(good, "value c_loop_ff * *", "value c_loop_ff * 16"), "beyond 15"), "band out of range");
  check(rejects(replace(good, "value vdd * * 0.7", "value vdd * 0.7"), "NAME C B NUMBER"), "short value line");
  check(rejects(replace(good, "value c_loop_ff", "value c_loop_pf"), "unknown value"), "unknown name");
  check(rejects(replace(good, "start line_start_pct * * 0\n", ""), "no start line_start_pct"), "missing start");
  check(rejects(replace(good, "start line_start_pct * * 0", "start line_start_pct * *"), "one number an edge"),
        "start with no numbers");
  check(rejects(replace(good, "start line_start_pct * * 0", "start line_start_pct * * 0 O.5"), "not a number"),
        "garbled start number");
  check(rejects(replace(good, "start line_start_pct * * 0", "start line_start_pct * * -100"), "above -100%"),
        "a start that stops the line");
  check(rejects(replace(good, "start line_start_pct", "start line_start_ps"), "unknown start"), "unknown start");
  check(rejects(replace(good, "start tap0_start_ps * * 0\n", ""), "no start tap0_start_ps"), "missing tap 0 start");
  check(rejects(replace(good, "value tap0_dropped * * 1\n", ""), "no value tap0_dropped"), "missing edge count");
  check(rejects(replace(good, "value tap0_dropped * * 1", "value tap0_dropped * * 0.5"), "whole count"),
        "a fraction of an edge");
  check(rejects(replace(good, "value tap0_dropped * * 1", "value tap0_dropped * * -1"), "whole count"),
        "a negative edge count");

  bool thrown = false;
  try {
    Params::read_file("/nonexistent/params.txt");
  } catch (const ParamError&) {
    thrown = true;
  }
  check(thrown, "a missing file is an error");
}

void test_interpolation() {
  std::vector<double> volts = {0.0, 0.2, 0.7};
  std::vector<double> delay = {1000, 800, 300};
  check_near(interpolate(volts, delay, 0.1), 900, 1e-9, "first segment");
  check_near(interpolate(volts, delay, 0.45), 550, 1e-9, "second segment");
  check_near(interpolate(volts, delay, 0.2), 800, 1e-9, "on a grid point");
  check_near(interpolate(volts, delay, -0.1), 1000, 1e-9, "held below the grid");
  check_near(interpolate(volts, delay, 0.9), 300, 1e-9, "held above the grid");
  Params params = Params::parse(good_file());
  check_near(params.curve_slope("delay_ps", 0, 0, 0.5), -1000, 1e-9, "slope of a straight curve");

  // a bent curve, 1/v: the cubic follows it closer than the chord, keeps each segment inside its end
  // values, and its slope is the derivative of what it returns
  std::vector<double> grid = {0.2, 0.3, 0.4, 0.5, 0.6};
  std::vector<double> bent;
  for (double v : grid) bent.push_back(100 / v);
  double exact = 100 / 0.33, chord = 100 / 0.3 + 0.3 * (100 / 0.4 - 100 / 0.3);
  double cubic = interpolate(grid, bent, 0.33);
  check(std::fabs(cubic - exact) < 0.25 * std::fabs(chord - exact), "cubic nearer the bent curve than the chord");
  check(cubic < 100 / 0.3 && cubic > 100 / 0.4, "cubic inside the segment's end values");
  double step = 1e-6;
  double numeric = (interpolate(grid, bent, 0.33 + step) - interpolate(grid, bent, 0.33 - step)) / (2 * step);
  check_near(interpolate_slope(grid, bent, 0.33), numeric, 1e-3 * std::fabs(numeric), "slope of the cubic");
  check(interpolate_slope(grid, bent, 0.33) < 0, "slope of a falling curve is negative");
  check_near(interpolate(grid, bent, 0.4), 250, 1e-9, "cubic passes the grid points");

  // a step in the data gives no overshoot on either side
  std::vector<double> stepped = {0, 0, 1, 1, 1};
  for (double v = 0.2; v <= 0.6; v += 0.01) {
    double value = interpolate(grid, stepped, v);
    check(value >= -1e-12 && value <= 1 + 1e-12, "no overshoot at " + std::to_string(v));
  }
}

void test_pulses() {
  const double overlap = 34, limit = 100;
  Pulses small = detector_pulses(20, overlap, limit);
  check_near(small.up_ps, 54, 1e-12, "late tap 8: up is |e| + o");
  check_near(small.down_ps, 34, 1e-12, "late tap 8: dn is o");

  Pulses large = detector_pulses(200, overlap, limit);
  check_near(large.up_ps, 100, 1e-12, "large error: up cut at L");
  check_near(large.up_ps - large.down_ps, limit - overlap, 1e-12, "net width saturates at L - o, not L");

  Pulses early = detector_pulses(-200, overlap, limit);
  check_near(early.down_ps, 100, 1e-12, "early tap 8: dn cut at L");
  check_near(early.up_ps, 34, 1e-12, "early tap 8: up is o");
  check_near(early.up_ps - early.down_ps, -(limit - overlap), 1e-12, "early tap 8 gives a negative net width");

  Pulses tight = detector_pulses(5, 120, 100);
  check_near(tight.up_ps - tight.down_ps, 0, 1e-12, "an overlap beyond L leaves both pulses at L");
}

// The loop gain of the good file is 1000 ps/V * 50 uA / 500 fF = 0.1 a comparison.
void test_constant_gain() {
  Params params = Params::parse(good_file());
  Loop loop(params);
  Controls controls;
  controls.arm = controls.pump_en = true;
  double period = 830;
  double start  = 0.35;
  loop.start(start, start);
  const double gain = 0.1;
  double first = 0;
  int made = 0;
  for (int edge = 0; made < 40; ++edge) {
    Comparison comparison = loop.edge(edge * period, controls, false);
    if (!comparison.made) continue;
    if (made == 0) first = comparison.error_ps;
    double want = first * std::pow(1 - gain, made);
    check(std::fabs(comparison.error_ps - want) <= 0.01 * std::fabs(want),
          "error " + std::to_string(made) + " decays as (1-a)^k: got " + std::to_string(comparison.error_ps) +
              ", want " + std::to_string(want));
    ++made;
  }
  check_near(first, 20, 1e-9, "first error D(vmid) - T");
}

// ----------------------------------------------------------------------------
// charge per comparison
// ----------------------------------------------------------------------------
// The per-comparison decay of a step from vmid, from the errors' ratio over comparisons 5 to 15.
double fitted_gain(const Params& params) {
  Loop loop(params);
  Controls controls;
  controls.arm = controls.pump_en = true;
  loop.start(0.35, 0.35);
  std::vector<double> errors;
  for (int edge = 0; errors.size() < 16; ++edge) {
    Comparison comparison = loop.edge(edge * 830.0, controls, false);
    if (comparison.made) errors.push_back(comparison.error_ps);
  }
  return 1 - std::pow(errors[15] / errors[5], 0.1);
}

void test_charge_reader() {
  std::string good = good_file();
  std::string rows = "charge_errors -40 0 40\ncharge * 0.35 -2 0 2\n";
  check(rejects(replace(good, rows, ""), "no charge_errors"), "a file without charge records");
  check(rejects(replace(good, rows, "charge_errors -40 0 40\n"), "no charge row for coarse 0"), "no charge row");
  check(rejects(replace(good, rows, "charge_errors -40 0 40\ncharge 3 0.35 -2 0 2\n"), "no charge row for coarse 0"),
        "a row of one coarse step leaves the others without");
  check(rejects(replace(good, rows, "charge * 0.35 -2 0 2\ncharge_errors -40 0 40\n"), "before the charge_errors"),
        "a row before its error axis");
  check(rejects(replace(good, rows, "charge_errors -40 0 40\ncharge * 0.35 -2 0\n"), "3 charges"), "a short row");
  check(rejects(replace(good, rows, "charge_errors -40 0 40\ncharge * 0.35 -2 0 2 4\n"), "3 charges"), "a long row");
  check(rejects(replace(good, rows, "charge_errors -40 0 40\ncharge * 0.35 -2 O 2\n"), "not a number"),
        "a garbled charge");
  check(rejects(replace(good, rows, "charge_errors -40 40 0\ncharge * 0.35 -2 2 0\n"), "do not increase"),
        "errors out of order");
  check(rejects(replace(good, rows, "charge_errors 0\ncharge * 0.35 0\n"), "two errors or more"), "one error");
  check(rejects(replace(good, rows, rows + "charge * 0.35 -2 0 2\n"), "a second charge row"), "a row given twice");
  check(rejects(replace(good, rows, rows + "charge_errors -40 0 40\n"), "a second charge_errors"), "two error axes");
  check(rejects(replace(good, rows, "charge_errors -40 0 40\ncharge 4 0.35 -2 0 2\n"), "beyond 3"), "coarse 4");
  Params params = Params::parse(replace(good, rows, rows + "charge 2 0.40 -1 0 1\ncharge 2 0.30 -3 0 3\n"));
  auto own = params.charge_rows(2);
  check(own.size() == 2 && own[0]->volts < own[1]->volts, "a coarse step's own rows, rising in vctrl");
  check(params.charge_rows(1).size() == 1 && params.charge_rows(1)[0]->coarse == any_code, "others take '*'");
}

void test_charge() {
  const double vmid = 0.35, overlap = 0, limit = 1e6, capacitance = 500;

  // The good file's charge equals its DC estimate, 50 uA times the net width.
  Params plain = Params::parse(good_file());
  Loop loop(plain);
  for (double error : {-60.0, -40.0, -12.0, 0.0, 7.0, 40.0, 90.0})
    check_near(loop.charge_fc(0, error, vmid, overlap, limit), 0.05 * error, 1e-12,
               "charge at " + std::to_string(error) + " ps, inside and beyond the errors");

  // The loop takes the measured charge, not the DC estimate: twice the charge on the up side, half on the
  // dn side, linear between the errors.
  std::string rows = "charge_errors -40 0 40\ncharge * 0.35 -2 0 2\n";
  Params skewed = Params::parse(replace(good_file(), rows, "charge_errors -40 0 40\ncharge * 0.35 -1 0 4\n"));
  Loop uneven(skewed);
  check_near(uneven.charge_fc(1, 10, vmid, overlap, limit), 1.0, 1e-12, "up side, a quarter of the way");
  check_near(uneven.charge_fc(1, -20, vmid, overlap, limit), -0.5, 1e-12, "dn side, half of the way");
  check_near(uneven.charge_fc(1, 60, vmid, overlap, limit), 5.0, 1e-12, "beyond 40 ps, on by the DC slope");
  check_near(uneven.dc_charge_fc(1, 10, vmid, overlap, limit), 0.5, 1e-12, "the DC estimate beside it");
  Controls controls;
  controls.arm = controls.pump_en = true;
  uneven.start(vmid, vmid);
  uneven.edge(0, controls, false);
  Comparison first = uneven.edge(830, controls, false);
  check(first.made && std::fabs(first.error_ps - 20) < 1e-9, "the first error is D(vmid) - T");
  check_near(uneven.vctrl() - vmid, 2.0 / capacitance, 1e-12, "vctrl moves by the measured charge over C");
  check_near(uneven.last_dc_charge_fc(), 1.0, 1e-12, "the DC estimate is kept beside it");

  // Rows at two voltages are blended in vctrl, and a row is carried to another vctrl by the pump current.
  std::string two = "charge_errors -40 0 40\ncharge * 0.30 -2 0 2\ncharge * 0.40 -4 0 4\n";
  Params two_rows = Params::parse(replace(good_file(), rows, two));
  Loop blended(two_rows);
  check_near(blended.charge_fc(0, 40, 0.375, overlap, limit), 3.5, 1e-12, "three quarters of the way to 0.4 V");
  check_near(blended.charge_fc(0, 40, 0.45, overlap, limit), 4.0, 1e-12, "held beyond the last row");
  std::string sloped = replace(replace(good_file(), "curve iup_ua * * 50 50 50", "curve iup_ua * * 50 50 60"),
                               "curve idn_ua * * 50 50 50", "curve idn_ua * * 50 50 60");
  Params sloped_pump = Params::parse(sloped);
  Loop carried(sloped_pump);
  double current = interpolate({0, 0.35, 0.7}, {50, 50, 60}, 0.525);
  check(current > 51, "the pump current rises above vmid");
  check_near(carried.charge_fc(0, 40, 0.525, overlap, limit), 2.0 * current / 50, 1e-9,
             "carried from the row's vctrl by the current");

  // A charge 1.5 times the measured one gives 1.5 times the per-comparison decay, a gain error of 50%
  // against the 20% of the gain row; scaling only the DC currents moves nothing.
  double gain = fitted_gain(plain);
  Params larger = Params::parse(good_file());
  larger.scale_charge(1.5);
  check_near(gain, 0.1, 0.002, "the good file decays by a = 0.1");
  check_near(fitted_gain(larger) / gain, 1.5, 0.02, "1.5 times the charge, 1.5 times the decay");
  check(std::fabs(fitted_gain(larger) / gain - 1) > 0.2, "1.5 times the loop gain fails a 20% gain error");
  Params currents = Params::parse(replace(replace(good_file(), "curve iup_ua * * 50 50 50", "curve iup_ua * * 75 75 75"),
                                          "curve idn_ua * * 50 50 50", "curve idn_ua * * 75 75 75"));
  check_near(fitted_gain(currents), gain, 1e-9, "the DC currents alone leave the decay");
}

void test_canceller() {
  Params params = Params::parse(good_file());
  Loop loop(params);
  Controls controls;
  loop.start(0.35, 0.35);
  check(!loop.edge(0, controls, false).made, "nothing is compared with arm low");
  controls.arm = true;
  check(!loop.edge(1000, controls, false).made, "the first armed edge only enters the line");
  Comparison second = loop.edge(2000, controls, false);
  check(second.made && std::fabs(second.error_ps - (850 - 1000)) < 1e-9, "tap 8 of edge k against tap 0 of k+1");
  check(!loop.edge(3000, controls, true).made && !loop.late(), "ref_lost clears the detector");
}

// ----------------------------------------------------------------------------
// asymmetric window
// ----------------------------------------------------------------------------
std::string window_file(double early_ps, double late_ps) {
  std::ostringstream edges;
  edges << "curve window_early_ps * * " << early_ps << " " << early_ps << " " << early_ps << "\n"
        << "curve window_late_ps * * " << late_ps << " " << late_ps << " " << late_ps << "\n";
  return replace(good_file(), "curve window_ps * * 15 15 15\n", edges.str());
}

// window after the first comparison, whose error is D(vmid) - T = 850 ps - T
bool window_at(const std::string& text, double error_ps) {
  Params params = Params::parse(text);
  Loop loop(params);
  Controls controls;
  controls.arm = true;
  loop.start(0.35, 0.35);
  loop.edge(0, controls, false);
  Comparison comparison = loop.edge(850 - error_ps, controls, false);
  check_near(comparison.error_ps, error_ps, 1e-9, "window case error");
  return comparison.made && loop.window();
}

void test_window() {
  std::string narrow_early = window_file(6, 12);
  check(window_at(narrow_early, 9), "tap 8 late by 9 ps lies inside a 12 ps late edge");
  check(!window_at(narrow_early, -9), "tap 8 early by 9 ps lies outside a 6 ps early edge");
  check(window_at(narrow_early, -5), "tap 8 early by 5 ps lies inside a 6 ps early edge");
  check(!window_at(narrow_early, 13), "tap 8 late by 13 ps lies outside a 12 ps late edge");

  std::string narrow_late = window_file(12, 6);
  check(!window_at(narrow_late, 9), "swapped edges: late by 9 ps lies outside");
  check(window_at(narrow_late, -9), "swapped edges: early by 9 ps lies inside");

  std::string symmetric = good_file();
  check(window_at(symmetric, 14) && window_at(symmetric, -14) && !window_at(symmetric, 16) &&
            !window_at(symmetric, -16), "window_ps alone serves both edges");

  check(rejects(replace(narrow_early, "curve window_late_ps * * 12 12 12\n", ""), "must come together"),
        "one window edge alone");
  check(rejects(replace(narrow_early, "curve window_early_ps * * 6 6 6", "curve window_early_ps * * 6 -1 6"),
                "positive offset"), "a negative window edge");
  check(rejects(replace(narrow_early, "curve window_late_ps * * 12 12 12", "curve window_late_ps * * 12 1x 12"),
                "not a number"), "a garbled window edge");
}

// With no tap-0 edge dropped, the detector is set by tap 0 of the first edge and waits for tap 8 of
// the same edge. A tap 8 before the next tap 0 keeps that pairing; a later one swallows the next tap 0.
void test_canceller_count() {
  auto errors = [](const std::string& text, double period, int count) {
    Params params = Params::parse(text);
    Loop loop(params);
    Controls controls;
    controls.arm = true;
    loop.start(0.35, 0.35);
    std::vector<double> found;
    for (int edge = 0; static_cast<int>(found.size()) < count; ++edge) {
      Comparison comparison = loop.edge(edge * period, controls, false);
      if (comparison.made) found.push_back(comparison.error_ps);
    }
    return found;
  };
  std::string none = replace(good_file(), "value tap0_dropped * * 1", "value tap0_dropped * * 0");

  std::vector<double> same = errors(none, 1000, 3);
  for (size_t index = 0; index < same.size(); ++index)
    check_near(same[index], 850, 1e-9, "D < T: tap 8 against tap 0 of its own edge, comparison " +
                                           std::to_string(index + 1));

  std::vector<double> swallowed = errors(none, 800, 3);
  check_near(swallowed[0], 850, 1e-9, "D > T: the first comparison spans its own edge");
  check_near(swallowed[1], 850 - 800, 1e-9, "after the swallowed tap 0, tap 8 of edge 1 against tap 0 of 2");
  check_near(swallowed[2], 850 - 800, 1e-9, "then tap 8 of edge k against tap 0 of k+1");

  std::vector<double> one = errors(good_file(), 1000, 1);
  check_near(one[0], 850 - 1000, 1e-9, "one dropped: tap 8 of edge 0 against tap 0 of edge 1");

  std::string two = replace(good_file(), "value tap0_dropped * * 1", "value tap0_dropped * * 2");
  Params params = Params::parse(two);
  Loop loop(params);
  Controls controls;
  controls.arm = true;
  loop.start(0.35, 0.35);
  int first = -1;
  for (int edge = 0; edge < 5 && first < 0; ++edge)
    if (loop.edge(edge * 1000, controls, false).made) first = edge;
  check(first == 2, "two dropped: the first comparison comes at edge 2, got " + std::to_string(first));
}

// The first edges after arm take the start excess of their place, later edges none; a new arm
// starts the count again.
void test_line_start() {
  std::string text = replace(good_file(), "start line_start_pct * * 0", "start line_start_pct * * 2 -1");
  Params params = Params::parse(text);
  Loop loop(params);
  Controls controls;
  controls.arm = true;
  loop.start(0.35, 0.35);
  const double period = 1000, line = 850;
  std::vector<double> errors;
  for (int edge = 0; errors.size() < 3; ++edge) {
    Comparison comparison = loop.edge(edge * period, controls, false);
    if (comparison.made) errors.push_back(comparison.error_ps);
  }
  check_near(errors[0], line * 1.02 - period, 1e-9, "first edge 2% slow");
  check_near(errors[1], line * 0.99 - period, 1e-9, "second edge 1% fast");
  check_near(errors[2], line - period, 1e-9, "third edge at the running delay");

  controls.arm = false;
  loop.edge(3 * period + 10000, controls, false);
  controls.arm = true;
  loop.edge(4 * period + 10000, controls, false);
  Comparison again = loop.edge(5 * period + 10000, controls, false);
  check(again.made && std::fabs(again.error_ps - (line * 1.02 - period)) < 1e-9, "a new arm starts again");

  // tap 0 of the first edge 3 ps late, of the second 1 ps: the first comparison reads 2 ps late
  Params entry = Params::parse(replace(good_file(), "start tap0_start_ps * * 0", "start tap0_start_ps * * 3 1"));
  Loop entering(entry);
  entering.start(0.35, 0.35);
  entering.edge(0, controls, false);
  check_near(entering.edge(period, controls, false).error_ps, line + 3 - 1 - period, 1e-9,
             "first comparison: tap 8 of edge 0 against tap 0 of edge 1, both late");
  check_near(entering.edge(2 * period, controls, false).error_ps, line + 1 - period, 1e-9,
             "second comparison: only edge 1 late");

  Params plain = Params::parse(good_file());
  Loop steady(plain);
  steady.start(0.35, 0.35);
  steady.edge(0, controls, false);
  check_near(steady.edge(period, controls, false).error_ps, line - period, 1e-9, "no start excess");
}

void test_leak_and_lag() {
  Params params = Params::parse(good_file(1000, 1e6, 10));
  Loop loop(params);
  Controls controls;
  loop.start(0.3, 0.3);
  loop.edge(0, controls, false);
  loop.edge(1000, controls, false);
  check_near(loop.vctrl(), 0.3 + 10e-9 * 1000e-12 / 500e-15, 1e-12, "10 nA for 1 ns on 500 fF raises vctrl 20 uV");

  Loop lagging(params);
  lagging.start(0.4, 0.3);
  lagging.edge(0, controls, false);
  lagging.edge(1000, controls, false);
  check_near(lagging.line_v(), 0.3 + (lagging.vctrl() - 0.3) * (1 - std::exp(-1.0)), 1e-9,
             "bias lag after one time constant");
}

// D = 1200 - 1000 v crosses T = 830 ps at 0.37 V, inside vlow 0.25 V to vhigh 0.45 V.
void test_codes() {
  Params params = Params::parse(good_file());
  check_near(loop_gain(params, {0, 0}, 0.35), 0.1, 1e-9, "loop gain 1000 ps/V * 50 uA / 500 fF");
  check_near(loop_gain(params, {2, 5}, 0.35), 0.1, 1e-9, "loop gain of the overridden code");
  check_near(lock_point(params, {0, 0}, 830).value_or(-1), 0.37, 1e-6, "lock point");
  check_near(lock_point(params, {2, 5}, 930).value_or(-1), 0.37, 1e-6, "lock point of the overridden code");
  check(!lock_point(params, {0, 0}, 700), "no lock point below D(vhigh)");
  check(!lock_point(params, {0, 0}, 1000), "no lock point above D(vlow)");
  check(window_passes(params, {0, 0}, 830), "window passes inside the range");
  check(!window_passes(params, {0, 0}, 740), "window fails below D(vhigh) = 750 ps");
  check(!window_passes(params, {0, 0}, 960), "window fails above D(vlow) = 950 ps");

  check(!is_false_lock(params, 830, 830, 0.37), "a lock at T inside the range is true");
  check(!is_false_lock(params, 890, 830, 0.37), "60 ps off at T = 830 ps is within T/8");
  check(is_false_lock(params, 940, 830, 0.37), "110 ps off at T = 830 ps is beyond T/8");
  check(is_false_lock(params, 720, 830, 0.37), "110 ps early is beyond T/8");
  check(is_false_lock(params, 1660, 830, 0.37), "a harmonic lock at 2T");
  check(is_false_lock(params, 830, 830, 0.2505), "vctrl within 1 mV of vlow");
  check(is_false_lock(params, 830, 830, 0.4495), "vctrl within 1 mV of vhigh");
  check(!is_false_lock(params, 830, 830, 0.252), "vctrl 2 mV above vlow");

  std::optional<Code> code = expected_code(params, 830);
  check(code && code->coarse == 3 && window_passes(params, *code, 830), "expected code at 830 ps");
  check(!expected_code(params, 2000), "no expected code beyond every delay");
}

// ----------------------------------------------------------------------------
// fine code, drift monitor and conditions
// ----------------------------------------------------------------------------
// Two extremes after the good file. The cold one runs 10% fast on a grid of its own, with every level
// 20 mV up and twice the fine step; the hot one has no line curve of coarse 2.
std::string condition_text(const std::string& name, double vdd, double temp, double shift, double step,
                           const std::string& grid, const std::string& curves) {
  std::ostringstream text;
  auto level = [&](const char* what, double volts) { text << "value " << what << " * * " << volts + shift << "\n"; };
  text << "condition " << name << " " << vdd << " " << temp << "\n" << grid << "\n";
  level("vlow", 0.25);
  level("vmid", 0.35);
  level("vhigh", 0.45);
  level("vqlow", 0.3);
  level("vqhigh", 0.4);
  level("drift_low_on_v", 0.2975);
  level("drift_low_off_v", 0.3025);
  level("drift_high_on_v", 0.4025);
  level("drift_high_off_v", 0.3975);
  text << "value fine_step_pct * * " << step << "\n" << curves;
  return text.str();
}

std::string cold_text() {
  return condition_text("cold", 0.735, -40, 0.02, 0.7, "grid 0 0.2 0.735",
                        "curve delay_ps * * 1080 900 450\ncurve iup_ua * * 60 60 60\ncurve idn_ua * * 60 60 60\n");
}

std::string hot_text() {
  return condition_text("hot", 0.665, 105, 0, 0.35, "grid 0.1 0.35 0.6",
                        "curve delay_ps 3 * 1300 950 600\ncurve delay_ps 0 * 1300 950 600\n"
                        "curve delay_ps 1 * 1300 950 600\ncurve iup_ua * * 40 40 40\ncurve idn_ua * * 40 40 40\n");
}

std::string with_conditions() { return good_file() + cold_text() + hot_text(); }

void test_condition_reader() {
  std::string good = good_file();
  check(rejects(replace(good, "value vqlow * * 0.3\n", ""), "no value vqlow"), "missing vqlow");
  check(rejects(replace(good, "value fine_step_pct * * 0.35\n", ""), "no value fine_step_pct"), "missing fine step");
  check(rejects(replace(good, "value fine_tau_ns * * 200\n", ""), "no value fine_tau_ns"), "missing fine lag");
  check(rejects(replace(good, "value drift_high_off_v * * 0.3975\n", ""), "no value drift_high_off_v"),
        "missing monitor level");
  check(rejects(replace(good, "value vqlow * * 0.3", "value vqlow * * 0.2"), "vlow < vqlow"), "vqlow below vlow");
  check(rejects(replace(good, "value vqhigh * * 0.4", "value vqhigh * * 0.46"), "vqhigh < vhigh"),
        "vqhigh above vhigh");
  check(rejects(replace(good, "value drift_low_on_v * * 0.2975", "value drift_low_on_v * * 0.31"), "drift_low"),
        "drift_low released below its rise");
  check(rejects(replace(good, "value drift_high_on_v * * 0.4025", "value drift_high_on_v * * 0.39"), "drift_high"),
        "drift_high released above its rise");
  check(rejects(replace(good, "value fine_step_pct * * 0.35", "value fine_step_pct * * 0"), "fine_step_pct"),
        "a fine step of zero");
  check(rejects(replace(good, "value fine_step_pct * * 0.35", "value fine_step_pct * * -0.35"), "fine_step_pct"),
        "a fine step of the wrong sign");
  check(rejects(replace(good, "value fine_tau_ns * * 200", "value fine_tau_ns * * 0"), "fine_tau_ns"),
        "a fine lag of zero");

  Params params = Params::parse(with_conditions());
  std::vector<std::string> names = params.condition_names();
  check(names.size() == 2 && names[0] == "cold" && names[1] == "hot", "conditions in file order");
  Condition cold = params.condition("cold");
  check_near(cold.level[level_vdd], 0.735, 1e-12, "supply from the condition line");
  check_near(params.condition_temp_c("cold"), -40, 1e-12, "temperature from the condition line");
  check_near(cold.level[level_vmid], 0.37, 1e-12, "vmid of a condition");
  check_near(cold.fine_step_pct[1], 0.7, 1e-12, "fine step of a condition");
  check(cold.grid->size() == 3 && (*cold.grid)[2] == 0.735, "a condition keeps its own grid");
  Condition hot = params.condition("hot");
  check(hot.delay[3][7] && !hot.delay[2][7], "a condition holds only the codes measured there");
  Condition own = params.own_condition();
  check(own.delay[2][7] && own.delay[2][5] != own.delay[2][7], "the corner's own condition holds every code");
  check_near(own.level[level_vqhigh], 0.4, 1e-12, "vqhigh at the corner");
  bool missing = false;
  try {
    params.condition("warm");
  } catch (const ParamError&) {
    missing = true;
  }
  check(missing, "an unknown condition is an error");

  std::string both = with_conditions();
  check(rejects(replace(both, "condition cold 0.735 -40", "condition cold 0.735"), "NAME VDD TEMP"),
        "short condition line");
  check(rejects(replace(both, "condition hot 0.665 105", "condition cold 0.665 105"), "a second condition"),
        "duplicate condition");
  check(rejects(replace(both, "condition hot 0.665 105", "condition hot 0.66x 105"), "not a number"),
        "garbled supply");
  check(rejects(replace(both, "grid 0 0.2 0.735\n", ""), "cold has no grid"), "condition without a grid");
  check(rejects(replace(both, "curve delay_ps * * 1080 900 450", "curve delay_ps * * 1080 900"), "grid of cold"),
        "curve against the condition's own grid");
  check(rejects(replace(both, "value vqhigh * * 0.42\n", ""), "no value vqhigh"), "missing level in a condition");
  check(rejects(replace(both, "value fine_step_pct * * 0.7", "value fine_step_pct * * 0"), "fine_step_pct"),
        "a zero fine step in a condition");
  check(rejects(replace(both, "value vqlow * * 0.32", "value vqlow * * 0.26"), "vlow < vqlow"),
        "levels out of order in a condition");
  check(rejects(replace(both, "curve iup_ua * * 60 60 60\n", ""), "pump curves"), "line curves without pump curves");
  check(rejects(replace(both, "value vlow * * 0.27", "value c_loop_ff * * 500\nvalue vlow * * 0.27"),
                "in a condition"), "a corner value in a condition");
  check(rejects(both + "start line_start_pct 1 1 0\n", "before the first condition"), "a start record in a condition");
  check(rejects(both + "corner ss\n", "a second corner"), "a corner line in a condition");
  check(rejects(good + condition_text("bare", 0.7, 25, 0, 0.35, "grid 0 0.7", ""), "no line curve"),
        "a condition without line curves");

  // a fine step of one coarse step, at the corner and in a condition
  Params stepped = Params::parse(replace(good, "value fine_step_pct * * 0.35", "value fine_step_pct * * 0.35\n"
                                                                               "value fine_step_pct 3 * 0.5"));
  check_near(stepped.own_condition().fine_step_pct[3], 0.5, 1e-12, "a coarse step's own fine step");
  check_near(stepped.own_condition().fine_step_pct[2], 0.35, 1e-12, "other coarse steps keep the '*' step");
  check(rejects(replace(good, "value fine_step_pct * * 0.35", "value fine_step_pct 3 * 0.35"),
                "no value fine_step_pct for coarse 0"), "the corner needs a fine step for every coarse step");
  std::string partial = condition_text("partial", 0.7, 25, 0, 0.35, "grid 0 0.35 0.7",
                                       "curve delay_ps 3 * 1200 850 500\ncurve iup_ua 3 * 50 50 50\n"
                                       "curve idn_ua 3 * 50 50 50\ncurve delay_ps 2 * 1200 850 500\n"
                                       "curve iup_ua 2 * 50 50 50\ncurve idn_ua 2 * 50 50 50\n");
  check(rejects(good + replace(partial, "value fine_step_pct * * 0.35", "value fine_step_pct 3 * 0.35"),
                "coarse 2 but no fine_step_pct"), "a coarse step with line curves but no fine step");
}

// The cold condition's curves on its own grid: D = 1080 - 900 v up to 0.2 V, then 900 - 840 v.
void test_blend() {
  Params params = Params::parse(with_conditions());
  Condition own = params.own_condition(), cold = params.condition("cold"), hot = params.condition("hot");

  Blend at_own(own);
  check_near(at_own.delay_ps(1, 1, 0.35), 850, 1e-9, "blend of one condition reads its curve");
  check_near(at_own.level(level_vqlow), 0.3, 1e-12, "blend of one condition reads its levels");

  Blend quarter(own, cold, 0.25);
  check_near(quarter.level(level_vmid), 0.35 + 0.25 * 0.02, 1e-12, "levels a quarter of the way");
  check_near(quarter.level(level_vdd), 0.7 + 0.25 * 0.035, 1e-12, "supply a quarter of the way");
  check_near(quarter.fine_step_pct(2), 0.35 + 0.25 * 0.35, 1e-12, "fine step a quarter of the way");
  double cold_delay = interpolate(*cold.grid, *cold.delay[1][1], 0.3);
  check_near(quarter.delay_ps(1, 1, 0.3), 0.75 * 900 + 0.25 * cold_delay, 1e-9,
             "each condition's curve read on its own grid");
  check_near(quarter.pump_up_ua(2, 0.3), 0.75 * 50 + 0.25 * 60, 1e-9, "pump current a quarter of the way");
  check(std::fabs(Blend(own, cold, 0.5).delay_ps(0, 0, 0.3) - 0.5 * (900 + cold_delay)) < 1e-9,
        "midway is the mean of both ends");
  check_near(Blend(own, cold, 1).delay_ps(0, 0, 0.3), cold_delay, 1e-9, "the far end reads the far condition");

  auto refused = [](const std::function<void()>& action, const std::string& words) {
    try {
      action();
    } catch (const ParamError& error) {
      return std::string(error.what()).find(words) != std::string::npos;
    }
    return false;
  };
  check(refused([&] { Blend(own, hot, 0.5).delay_ps(2, 4, 0.35); }, "coarse 2 band 4 was not measured at hot"),
        "a code not measured at a condition is an error");
  check(refused([&] { Blend(hot, own, 0.0).delay_ps(2, 4, 0.35); }, "not measured at hot"),
        "an unmeasured code is an error at weight 0 too");
  check(refused([&] { Blend(hot).delay_ps(3, 4, 0.05); }, "outside the grid measured at hot"),
        "a control voltage outside a condition's grid is an error");
  check(refused([&] { Blend(own, cold, 1.5); }, "weight"), "a weight beyond 1 is an error");
  std::string text = good_file() + replace(condition_text("partial", 0.7, 25, 0, 0.35, "grid 0 0.35 0.7",
                                                          "curve delay_ps 3 * 1200 850 500\ncurve iup_ua 3 * 50 50 50\n"
                                                          "curve idn_ua 3 * 50 50 50\n"),
                                           "value fine_step_pct * * 0.35", "value fine_step_pct 3 * 0.45");
  Params three = Params::parse(text);
  Condition only = three.condition("partial");
  check_near(Blend(own, only, 0.5).fine_step_pct(3), 0.5 * (0.35 + 0.45), 1e-12, "fine step of coarse 3 midway");
  check(refused([&] { Blend(own, only, 0.5).fine_step_pct(2); }, "fine step of coarse 2 was not measured at partial"),
        "a fine step not measured at a condition is an error");

  Ramp ramp{&own, &cold, 1000, 4000};
  check_near(ramp.at(0).weight(), 0, 1e-12, "ramp held before its start");
  check_near(ramp.at(2000).weight(), 0.25, 1e-12, "ramp a quarter of the way");
  check_near(ramp.at(9000).weight(), 1, 1e-12, "ramp held after its end");
}

// With T = 1000 ps and D(0.35 V) = 850 ps, fine code 40 settled makes D 850 / (1 + 0.0035 * 8).
void test_fine_code() {
  Params params = Params::parse(good_file());
  const double period = 1000, tau = 200e3;
  auto first_error = [&](int fine, long settle_edges) {
    Loop loop(params);
    Controls controls;
    controls.fine = fine;
    loop.start(0.35, 0.35);
    for (long edge = 0; edge < settle_edges; ++edge) loop.edge(edge * period, controls, false);
    double seen = loop.fine_seen();
    controls.arm = true;
    for (long edge = settle_edges;; ++edge) {
      Comparison comparison = loop.edge(edge * period, controls, false);
      if (comparison.made) return std::make_pair(comparison.error_ps, seen);
    }
  };
  check_near(first_error(32, 2).first, 850 - period, 1e-9, "fine 32 leaves the line alone");
  auto settled = first_error(40, 3000);
  check_near(settled.first, 850 / (1 + 0.0035 * 8) - period, 0.01, "fine 40 settled: the line 8 steps faster");
  check_near(first_error(24, 3000).first, 850 / (1 - 0.0035 * 8) - period, 0.01, "fine 24: 8 steps slower");
  // the first edge has no interval before it
  check_near(first_error(40, 201).second, 32 + 8 * (1 - std::exp(-200 * period / tau)), 1e-6,
             "the line sees the code after one time constant");
  check_near(first_error(40, 0).second, 32, 1e-12, "a new code has not reached the line at once");

  Loop loop(params);
  Controls controls;
  controls.fine = 40;
  loop.start(0.35, 0.35);
  for (long edge = 0; edge < 3000; ++edge) loop.edge(edge * period, controls, false);
  check_near(loop.line_delay_ps(controls), 850 / (1 + 0.0035 * 8), 0.01, "line delay with the fine code");

  // the code's own coarse step sets the step: coarse 0 at 0.7%, coarse 2 at the '*' 0.35%
  Params stepped = Params::parse(replace(good_file(), "value fine_step_pct * * 0.35",
                                         "value fine_step_pct * * 0.35\nvalue fine_step_pct 0 * 0.7"));
  Loop own_step(stepped);
  own_step.start(0.35, 0.35);
  for (long edge = 0; edge < 3000; ++edge) own_step.edge(edge * period, controls, false);
  check_near(own_step.line_delay_ps(controls), 850 / (1 + 0.007 * 8), 0.01, "coarse 0 takes its own fine step");
  Controls other = controls;
  other.coarse = 2;
  check_near(own_step.line_delay_ps(other), 850 / (1 + 0.0035 * 8), 0.01, "coarse 2 takes the '*' fine step");
}

// vqlow 0.3 V: drift_low rises below 0.2975 V and falls above 0.3025 V; vqhigh 0.4 V likewise.
void test_monitor() {
  Params params = Params::parse(good_file());
  Loop loop(params);
  Controls controls;
  auto at = [&](double volts) {
    loop.start(volts, volts);
    loop.edge(0, controls, false);
    return std::make_pair(loop.drift_low(), loop.drift_high());
  };
  check(at(0.35) == std::make_pair(false, false), "both low in the middle");
  check(at(0.299) == std::make_pair(false, false), "drift_low waits for its rise level");
  check(at(0.297) == std::make_pair(true, false), "drift_low below vqlow");
  check(at(0.301) == std::make_pair(true, false), "drift_low held inside its hysteresis");
  check(at(0.303) == std::make_pair(false, false), "drift_low released above its fall level");
  check(at(0.401) == std::make_pair(false, false), "drift_high waits for its rise level");
  check(at(0.403) == std::make_pair(false, true), "drift_high above vqhigh");
  check(at(0.399) == std::make_pair(false, true), "drift_high held inside its hysteresis");
  check(at(0.397) == std::make_pair(false, false), "drift_high released below its fall level");
  check(at(0.1) == std::make_pair(true, false), "far below: drift_low only");

  // the cold condition moves every level 20 mV up, so 0.31 V is below its vqlow
  Params both = Params::parse(with_conditions());
  Condition cold = both.condition("cold");
  Loop drifting(both);
  drifting.set_blend(Blend(cold));
  drifting.start(0.31, 0.31);
  drifting.edge(0, controls, false);
  check(drifting.drift_low() && !drifting.drift_high(), "the monitor follows the condition's levels");
  controls.preset_mid = true;
  drifting.edge(1000, controls, false);
  check_near(drifting.vctrl(), 0.37, 1e-12, "a preset goes to the condition's vmid");
}

void test_margin() {
  check_near(band_margin_pct(0.30, 0.25, 0.45), 25, 1e-9, "margin from vlow");
  check_near(band_margin_pct(0.42, 0.25, 0.45), 15, 1e-9, "margin from vhigh");
  check_near(band_margin_pct(0.35, 0.25, 0.45), 50, 1e-9, "margin in the middle");
  check_near(band_margin_pct(0.24, 0.25, 0.45), -5, 1e-9, "below vlow the margin is negative");
}

// ----------------------------------------------------------------------------
// output and its figures
// ----------------------------------------------------------------------------
std::vector<Crossing> crossing_list(const std::vector<double>& times, bool first_rising = true) {
  std::vector<Crossing> list;
  bool rising = first_rising;
  for (double time : times) {
    list.push_back(Crossing{time, rising});
    rising = !rising;
  }
  return list;
}

bool throws(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::invalid_argument&) {
    return true;
  }
  return false;
}

void test_pulse_widths() {
  check_near(narrowest_phase_ps(crossing_list({0, 50, 100, 150, 200})), 50, 1e-12, "even phases of 50 ps");
  check_near(narrowest_phase_ps(crossing_list({0, 20, 100, 150, 200})), 20, 1e-12, "narrow high phase first");
  check_near(narrowest_phase_ps(crossing_list({0, 50, 100, 150, 170})), 20, 1e-12, "narrow low phase last");
  check_near(narrowest_phase_ps(crossing_list({0, 50, 62, 112}, false)), 12, 1e-12, "narrow phase from a fall");
  check_near(narrowest_phase_ps(crossing_list({0, 50, 1100, 1150})), 50, 1e-12, "a gap is not a narrow phase");

  check(throws([] { narrowest_phase_ps({}); }), "no crossings is an error");
  check(throws([] { narrowest_phase_ps(crossing_list({10})); }), "one crossing is an error");
  check(throws([] { narrowest_phase_ps({{0, true}, {50, true}}); }), "two rises in a row are an error");
  check(throws([] { narrowest_phase_ps(crossing_list({0, 50, 40})); }), "time going back is an error");

  // last reference edge at 1000 ps, out_en high again at 9000 ps
  std::vector<Crossing> stop = crossing_list({900, 950, 1900, 1950});
  check_near(hold_ps(stop, 1000, 9000), 950, 1e-12, "hold to the last fall");
  check_near(hold_ps(crossing_list({900, 950, 1900, 1950, 9100, 9150}), 1000, 9000), 950, 1e-12,
             "crossings after out_en rose are left out");
  check_near(hold_ps(crossing_list({900, 950, 1900, 1950, 5000, 5030}), 1000, 9000), 4030, 1e-12,
             "a pulse before out_en rose extends the hold");
  check_near(hold_ps(crossing_list({900, 950, 1900}), 1000, 9000), 8000, 1e-12, "high at the end holds all");
  check(throws([&] { hold_ps(crossing_list({9100, 9150}), 1000, 9000); }), "no crossing before the end");
  check(throws([&] { hold_ps(stop, 9000, 1000); }), "an end before the last edge is an error");

  std::vector<Crossing> late = crossing_list({900, 950, 6000, 6040, 7000, 7040});
  check(crossings_between(late, 5000, 9000) == 4, "four edges while ref_lost was high");
  check(crossings_between(late, 6000, 7000) == 1, "edges on either time are left out");
  check(crossings_between(late, 7100, 9000) == 0, "no edge after the last");
}

// The line runs at D = 800 ps and T = 1000 ps, stops after its edge at 2000 ps, and ref_lost rises at
// 7000 ps. The reference returns at 20000 ps, a search trial runs the line from 21000 to 24000 ps with
// arm low at 25000 ps, and the loop runs from 30000 ps with out_en high again at 32000 ps.
std::vector<Crossing> stop_run(bool enable_stuck) {
  Output output;
  output.set_arm(0, true);
  output.set_out_en(0, true);
  for (int edge = 0; edge <= 2; ++edge) output.line_edge(1000 * edge, 800);
  if (!enable_stuck) output.set_out_en(7000, false);
  output.set_arm(7000, false);
  output.set_ref_lost(7000, true);
  output.set_ref_lost(20000, false);
  output.set_arm(21000, true);
  for (int edge = 21; edge <= 24; ++edge) output.line_edge(1000 * edge, 800);
  output.set_arm(25000, false);
  output.set_arm(30000, true);
  for (int edge = 30; edge <= 40; ++edge) output.line_edge(1000 * edge, 800);
  output.set_out_en(32000, true);
  output.advance(42000);
  return output.crossings();
}

void test_stop_figures() {
  StopFigures gated = stop_figures(stop_run(false), 2000, 7000, 32000);
  check_near(gated.hold_ps, 800, 1e-9, "a working gate holds from tap 8 of the last edge");
  check(gated.edges_lost == 0, "a working gate is quiet while the search runs");
  check_near(gated.narrowest_ps, 100, 1e-9, "every phase is D/8 or wider");

  StopFigures stuck = stop_figures(stop_run(true), 2000, 7000, 32000);
  check(stuck.edges_lost > 0, "an enable stuck high passes the search trial: " + std::to_string(stuck.edges_lost));
  check(stuck.hold_ps > 20000, "an enable stuck high holds past the trial: " + std::to_string(stuck.hold_ps));

  StopFigures kept = stop_figures(stop_run(true), 2000, -1, 32000);
  check(kept.edges_lost == 0, "no ref_lost, no edge count");
}

// One edge with D = 800 ps gives taps every 100 ps: the latch is high from tap 1 to 2, 3 to 4 and so on.
void test_output() {
  Output output;
  output.set_arm(0, true);
  output.set_out_en(0, true);
  output.line_edge(1000, 800);
  output.line_edge(2000, 800);
  output.advance(1450);
  check(output.crossings().empty(), "the gate stays shut until two falling edges of q");
  output.advance(3000);
  const std::vector<Crossing>& list = output.crossings();
  check(list.size() == 12, "six pulses after the gate opened, got " + std::to_string(list.size()));
  if (list.size() == 12) {
    check_near(list[0].time_ps, 1500, 1e-9, "first pulse at tap 5: the gate opened while q was low");
    check_near(list[1].time_ps - list[0].time_ps, 100, 1e-9, "pulse width D/8");
    check_near(list[4].time_ps - list[3].time_ps, 300, 1e-9, "tap 8 to tap 1 of the next edge is T - 7D/8");
  }

  Output lost;
  lost.set_arm(0, true);
  lost.set_out_en(0, true);
  for (int edge = 0; edge < 3; ++edge) lost.line_edge(1000 * edge, 800);
  lost.set_ref_lost(2150, true);
  check(!lost.clk_out() && !lost.crossings().back().rising, "ref_lost forces clk_out low at once");
  double cut = lost.crossings().back().time_ps;
  check_near(cut, 2150, 1e-9, "the cut comes at ref_lost");
  lost.advance(2900);
  check(lost.crossings().back().time_ps == cut, "no pulse while ref_lost is high");
  lost.set_ref_lost(3000, false);
  lost.line_edge(3000, 800);
  lost.line_edge(4000, 800);
  lost.advance(3450);
  check(lost.crossings().back().time_ps == cut, "after ref_lost the gate waits for two falling edges of q");
  lost.advance(5000);
  check(lost.crossings().back().time_ps > cut && lost.crossings()[lost.crossings().size() - 2].time_ps > cut,
        "pulses again after the return");

  Output cleared;
  cleared.set_arm(0, true);
  cleared.set_out_en(0, true);
  for (int edge = 0; edge < 3; ++edge) cleared.line_edge(1000 * edge, 800);
  cleared.set_arm(2050, false);
  cleared.advance(3000);
  check(!cleared.q() && !cleared.clk_out(), "arm low clears the latch");
}

void test_extremes() {
  for (const std::vector<double>& order : {std::vector<double>{3, -1, 2}, std::vector<double>{-1, 2, 3}}) {
    Extremes extremes;
    for (double value : order) extremes.add(value);
    check(extremes.low == -1 && extremes.high == 3, "extremes in either order");
  }
  Extremes single;
  single.add(5);
  check(single.low == 5 && single.high == 5, "one value is both extremes");
}

}  // namespace

int main() {
  test_reader();
  test_interpolation();
  test_pulses();
  test_constant_gain();
  test_charge_reader();
  test_charge();
  test_canceller();
  test_window();
  test_canceller_count();
  test_line_start();
  test_leak_and_lag();
  test_codes();
  test_condition_reader();
  test_blend();
  test_fine_code();
  test_monitor();
  test_margin();
  test_pulse_widths();
  test_stop_figures();
  test_output();
  test_extremes();
  std::printf("checks = %d\nfailures = %d\n", checks, failures);
  return failures ? 1 : 0;
}
