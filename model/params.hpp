// ----------------------------------------------------------------------------
// params.hpp  Block measurements read from the model parameter file
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

namespace halm {

class ParamError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

constexpr int coarse_steps = 4;
constexpr int bands        = 16;
constexpr int any_code     = -1;
constexpr int fine_middle  = 32;

// levels measured at every supply and temperature condition
enum Level {
  level_vdd,
  level_vlow,
  level_vmid,
  level_vhigh,
  level_vqlow,
  level_vqhigh,
  level_low_on,         // drift_low rises as vctrl falls through this level
  level_low_off,        // and falls as vctrl rises through this one
  level_high_on,
  level_high_off,
  level_count
};

// The measurements at one condition, pointing into the Params they came from. A code whose line
// curve was not measured there has no curve, and a coarse step without line curves no fine step.
struct Condition {
  std::string name;
  const std::vector<double>* grid = nullptr;
  double level[level_count]       = {};
  double fine_step_pct[coarse_steps] = {};  // line speed change a fine code, positive when a higher code is faster
  const std::vector<double>* delay[coarse_steps][bands] = {};
  const std::vector<double>* pump_up[coarse_steps]      = {};
  const std::vector<double>* pump_down[coarse_steps]    = {};
};

// detector and pump charge per comparison of one coarse step at one control voltage, fC at each charge error
struct ChargeRow {
  int    coarse = any_code;
  double volts  = 0;
  std::vector<double> fc;
};

class Params {
 public:
  static Params read_file(const std::string& path);
  static Params parse(const std::string& text, const std::string& source = "parameters");

  double value(const std::string& name, int coarse = any_code, int band = any_code) const;
  double curve(const std::string& name, int coarse, int band, double volts) const;
  double curve_slope(const std::string& name, int coarse, int band, double volts) const;

  const std::vector<double>& curve_points(const std::string& name, int coarse, int band) const;
  const std::vector<double>& start_points(const std::string& name, int coarse, int band) const;

  // window edge of a code as a positive offset, tap 8 early or late, or window_ps where no edges are given
  const std::vector<double>& window_points(bool late_edge, int coarse, int band) const;
  const std::vector<double>& grid() const { return grid_; }
  const std::string& corner() const { return corner_; }

  // supply and temperature conditions: the corner's own, and the extremes named in the file
  Condition own_condition() const;
  Condition condition(const std::string& name) const;
  std::vector<std::string> condition_names() const;
  double condition_temp_c(const std::string& name) const;

  // named levels
  double vdd() const   { return value("vdd"); }
  double vlow() const  { return value("vlow"); }
  double vmid() const  { return value("vmid"); }
  double vhigh() const { return value("vhigh"); }

  // line delay, tap 0 to tap 8
  double delay_ps(int coarse, int band, double volts) const {
    return curve("delay_ps", coarse, band, volts);
  }

  // charge per comparison: the error axis in ps and the rows of a coarse step, rising in vctrl
  const std::vector<double>& charge_errors() const { return charge_errors_; }
  std::vector<const ChargeRow*> charge_rows(int coarse) const;

  // altered copies for the logic bench
  void scale_charge(double factor);
  void set_constant_curve(const std::string& name, double level);
  void set_value(const std::string& name, double number);
  void map_curve(const std::string& name, const std::function<double(int, int, double, double)>& change);

 private:
  using Key = std::tuple<std::string, int, int>;

  // the records of one extreme condition
  struct Section {
    std::string name;
    double vdd_v  = 0;
    double temp_c = 0;
    int    line   = 0;
    std::vector<double> grid;
    std::map<Key, double> values;
    std::map<Key, std::vector<double>> curves;
  };

  void check_complete(const std::string& source) const;
  void check_section(const Section& section, const std::string& source) const;
  const Section& section(const std::string& name) const;

  std::string corner_;
  std::vector<double> grid_;
  std::map<Key, double> values_;
  std::map<Key, std::vector<double>> curves_;
  std::map<Key, std::vector<double>> starts_;
  std::vector<Section> sections_;
  std::vector<double> charge_errors_;
  std::vector<ChargeRow> charge_rows_;
};

// the levels that hold at every condition: vlow < vqlow < vmid < vqhigh < vhigh within the supply,
// and each monitor flag on the outer side of its own release
void check_levels(const double (&level)[level_count], const std::string& where);

// monotone piecewise-cubic interpolation, held flat beyond the ends, and its slope
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);
double interpolate_slope(const std::vector<double>& x, const std::vector<double>& y, double at);

}  // namespace halm
