// ----------------------------------------------------------------------------
// model_test.cpp  Unit tests of the reader, pulses and loop
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "codes.hpp"
#include "loop.hpp"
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
       << "value timeout_ns * * 5\nvalue late_offset_ps * * 0.5\nvalue overlap_ps * * 0\n"
       << "grid 0 0.35 0.7\n"
       << "curve delay_ps * * 1200 850 500\n"
       << "curve delay_ps 2 5 1300 950 600\n"
       << "curve iup_ua * * 50 50 50\ncurve idn_ua * * 50 50 50\n"
       << "curve leak_na * * " << leak_na << " " << leak_na << " " << leak_na << "\n"
       << "curve pulse_limit_ps * * " << limit_ps << " " << limit_ps << " " << limit_ps << "\n"
       << "curve window_ps * * 15 15 15\n"
       << "start line_start_pct * * 0\nstart tap0_start_ps * * 0\n";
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
  test_canceller();
  test_line_start();
  test_leak_and_lag();
  test_codes();
  test_extremes();
  std::printf("checks = %d\nfailures = %d\n", checks, failures);
  return failures ? 1 : 0;
}
