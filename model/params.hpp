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

class Params {
 public:
  static Params read_file(const std::string& path);
  static Params parse(const std::string& text, const std::string& source = "parameters");

  double value(const std::string& name, int coarse = any_code, int band = any_code) const;
  double curve(const std::string& name, int coarse, int band, double volts) const;
  double curve_slope(const std::string& name, int coarse, int band, double volts) const;

  const std::vector<double>& curve_points(const std::string& name, int coarse, int band) const;
  const std::vector<double>& start_points(const std::string& name, int coarse, int band) const;
  const std::vector<double>& grid() const { return grid_; }
  const std::string& corner() const { return corner_; }

  // named levels
  double vdd() const   { return value("vdd"); }
  double vlow() const  { return value("vlow"); }
  double vmid() const  { return value("vmid"); }
  double vhigh() const { return value("vhigh"); }

  // line delay, tap 0 to tap 8
  double delay_ps(int coarse, int band, double volts) const {
    return curve("delay_ps", coarse, band, volts);
  }

  // altered copies for the logic bench
  void set_constant_curve(const std::string& name, double level);
  void set_value(const std::string& name, double number);
  void map_curve(const std::string& name, const std::function<double(int, int, double, double)>& change);

 private:
  using Key = std::tuple<std::string, int, int>;

  void check_complete(const std::string& source) const;

  std::string corner_;
  std::vector<double> grid_;
  std::map<Key, double> values_;
  std::map<Key, std::vector<double>> curves_;
  std::map<Key, std::vector<double>> starts_;
};

// monotone piecewise-cubic interpolation, held flat beyond the ends, and its slope
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);
double interpolate_slope(const std::vector<double>& x, const std::vector<double>& y, double at);

}  // namespace halm
