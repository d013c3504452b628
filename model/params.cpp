// ----------------------------------------------------------------------------
// params.cpp  Strict reader of the model parameter file
// ----------------------------------------------------------------------------
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace halm {

namespace {

// ----------------------------------------------------------------------------
// names the model needs, and the codes each must cover
// ----------------------------------------------------------------------------
enum class Scope { global, per_band, per_coarse, per_code };

const std::map<std::string, Scope> value_names = {
    {"vdd", Scope::global},          {"vlow", Scope::global},
    {"vmid", Scope::global},         {"vhigh", Scope::global},
    {"c_loop_ff", Scope::per_band},  {"tau_b_ps", Scope::global},
    {"timeout_ns", Scope::global},   {"late_offset_ps", Scope::global},
    {"overlap_ps", Scope::per_code}, {"tap0_dropped", Scope::global},
};

const std::map<std::string, Scope> curve_names = {
    {"delay_ps", Scope::per_code},       {"iup_ua", Scope::per_coarse},
    {"idn_ua", Scope::per_coarse},       {"leak_na", Scope::global},
    {"pulse_limit_ps", Scope::per_code}, {"window_ps", Scope::per_code},
};

// per-edge sequences after arm: one number an edge, first edge first, zero beyond the last
const std::map<std::string, Scope> start_names = {
    {"line_start_pct", Scope::per_code}, {"tap0_start_ps", Scope::per_code},
};

double parse_number(const std::string& word, const std::string& where) {
  const char* begin = word.c_str();
  char* end = nullptr;
  double number = std::strtod(begin, &end);
  if (word.empty() || end != begin + word.size() || !std::isfinite(number))
    throw ParamError(where + ": '" + word + "' is not a number");
  return number;
}

int parse_code(const std::string& word, int limit, const std::string& where) {
  if (word == "*") return any_code;
  if (word.empty() || word.size() > 2 ||
      !std::all_of(word.begin(), word.end(), [](char c) { return c >= '0' && c <= '9'; }))
    throw ParamError(where + ": code '" + word + "' is neither a number nor '*'");
  int code = std::stoi(word);
  if (code >= limit)
    throw ParamError(where + ": code " + word + " is beyond " + std::to_string(limit - 1));
  return code;
}

// the record a lookup falls back to, most specific first
template <typename Map>
auto find_record(const Map& records, const std::string& name, int coarse, int band) {
  for (auto key : {std::make_tuple(name, coarse, band), std::make_tuple(name, coarse, any_code),
                   std::make_tuple(name, any_code, band),
                   std::make_tuple(name, any_code, any_code)}) {
    auto found = records.find(key);
    if (found != records.end()) return found;
  }
  return records.end();
}

std::vector<std::pair<int, int>> codes_of(Scope scope) {
  std::vector<std::pair<int, int>> codes;
  int coarse_count = (scope == Scope::per_coarse || scope == Scope::per_code) ? coarse_steps : 1;
  int band_count   = (scope == Scope::per_band || scope == Scope::per_code) ? bands : 1;
  for (int coarse = 0; coarse < coarse_count; ++coarse)
    for (int band = 0; band < band_count; ++band)
      codes.emplace_back(coarse_count > 1 ? coarse : any_code, band_count > 1 ? band : any_code);
  return codes;
}

std::string code_text(int code) { return code == any_code ? "*" : std::to_string(code); }

}  // namespace

// ----------------------------------------------------------------------------
// interpolation
// ----------------------------------------------------------------------------
// Monotone piecewise-cubic (Fritsch-Carlson, with the weighted harmonic mean of Fritsch and Butland):
// the curves are smooth and bent, and a straight chord between grid points some 50 mV apart reads the
// line's gain up to a fifth low near vmid. The cubic keeps every segment between its end values.
namespace {

double chord(const std::vector<double>& x, const std::vector<double>& y, size_t k) {
  return (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
}

// slope of the cubic at grid point k
double knot_slope(const std::vector<double>& x, const std::vector<double>& y, size_t k) {
  size_t last = x.size() - 1;
  if (last == 1) return chord(x, y, 0);
  if (k == 0 || k == last) {
    size_t a = k == 0 ? 0 : last - 1, b = k == 0 ? 1 : last - 2;  // the end chord and the one beside it
    double ha = x[a + 1] - x[a], hb = x[b + 1] - x[b];
    double da = chord(x, y, a), db = chord(x, y, b);
    double slope = ((2 * ha + hb) * da - ha * db) / (ha + hb);
    if (slope * da <= 0) return 0;
    if (da * db < 0 && std::fabs(slope) > 3 * std::fabs(da)) return 3 * da;
    return slope;
  }
  double before = chord(x, y, k - 1), after = chord(x, y, k);
  if (before * after <= 0) return 0;
  double h0 = x[k] - x[k - 1], h1 = x[k + 1] - x[k];
  double w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
  return (w0 + w1) / (w0 / before + w1 / after);
}

size_t segment(const std::vector<double>& x, double at) {
  size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
  return std::clamp<size_t>(upper, 1, x.size() - 1) - 1;
}

}  // namespace

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
  if (at <= x.front()) return y.front();
  if (at >= x.back()) return y.back();
  size_t k = segment(x, at);
  double h = x[k + 1] - x[k], t = (at - x[k]) / h;
  double h00 = (1 + 2 * t) * (1 - t) * (1 - t), h10 = t * (1 - t) * (1 - t);
  double h01 = t * t * (3 - 2 * t), h11 = t * t * (t - 1);
  return h00 * y[k] + h10 * h * knot_slope(x, y, k) + h01 * y[k + 1] + h11 * h * knot_slope(x, y, k + 1);
}

double interpolate_slope(const std::vector<double>& x, const std::vector<double>& y, double at) {
  if (at < x.front() || at > x.back()) return 0;
  size_t k = segment(x, at);
  double h = x[k + 1] - x[k], t = (at - x[k]) / h;
  double d00 = 6 * t * t - 6 * t, d10 = 3 * t * t - 4 * t + 1, d01 = -d00, d11 = 3 * t * t - 2 * t;
  return (d00 * y[k] + d01 * y[k + 1]) / h + d10 * knot_slope(x, y, k) + d11 * knot_slope(x, y, k + 1);
}

// ----------------------------------------------------------------------------
// reading
// ----------------------------------------------------------------------------
Params Params::read_file(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw ParamError(path + ": cannot open the parameter file");
  std::stringstream text;
  text << file.rdbuf();
  return parse(text.str(), path);
}

Params Params::parse(const std::string& text, const std::string& source) {
  Params params;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  bool have_grid = false;
  std::vector<std::pair<Key, int>> curve_lines;

  while (std::getline(lines, line)) {
    ++number;
    std::string where = source + ":" + std::to_string(number);
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream words_in(line);
    std::vector<std::string> words;
    for (std::string word; words_in >> word;) words.push_back(word);
    if (words.empty()) continue;

    const std::string& kind = words[0];
    if (kind == "corner") {
      if (words.size() != 2) throw ParamError(where + ": corner takes one name");
      if (!params.corner_.empty()) throw ParamError(where + ": a second corner line");
      params.corner_ = words[1];

    } else if (kind == "grid") {
      if (have_grid) throw ParamError(where + ": a second grid line");
      if (words.size() < 3) throw ParamError(where + ": the grid needs two points or more");
      for (size_t index = 1; index < words.size(); ++index)
        params.grid_.push_back(parse_number(words[index], where));
      for (size_t index = 1; index < params.grid_.size(); ++index)
        if (params.grid_[index] <= params.grid_[index - 1])
          throw ParamError(where + ": the grid does not increase at point " + std::to_string(index));
      have_grid = true;

    } else if (kind == "value") {
      if (words.size() != 5) throw ParamError(where + ": value takes NAME C B NUMBER");
      if (!value_names.count(words[1])) throw ParamError(where + ": unknown value '" + words[1] + "'");
      Key key{words[1], parse_code(words[2], coarse_steps, where), parse_code(words[3], bands, where)};
      if (params.values_.count(key)) throw ParamError(where + ": " + words[1] + " given twice for one code");
      params.values_[key] = parse_number(words[4], where);

    } else if (kind == "curve" || kind == "start") {
      bool curve = kind == "curve";
      const auto& names = curve ? curve_names : start_names;
      auto& records = curve ? params.curves_ : params.starts_;
      if (words.size() < 5)
        throw ParamError(where + ": " + kind + " takes NAME C B and " +
                         (curve ? "its points" : "one number an edge or more"));
      if (!names.count(words[1])) throw ParamError(where + ": unknown " + kind + " '" + words[1] + "'");
      Key key{words[1], parse_code(words[2], coarse_steps, where), parse_code(words[3], bands, where)};
      if (records.count(key)) throw ParamError(where + ": " + words[1] + " given twice for one code");
      std::vector<double> points;
      for (size_t index = 4; index < words.size(); ++index) points.push_back(parse_number(words[index], where));
      records[key] = points;
      if (curve) curve_lines.emplace_back(key, number);

    } else {
      throw ParamError(where + ": unknown record '" + kind + "'");
    }
  }

  if (params.corner_.empty()) throw ParamError(source + ": no corner line");
  if (!have_grid) throw ParamError(source + ": no grid line");
  for (const auto& [key, line_number] : curve_lines) {
    size_t length = params.curves_[key].size();
    if (length != params.grid_.size())
      throw ParamError(source + ":" + std::to_string(line_number) + ": curve " + std::get<0>(key) + " has " +
                       std::to_string(length) + " points, the grid " + std::to_string(params.grid_.size()));
  }
  params.check_complete(source);
  return params;
}

void Params::check_complete(const std::string& source) const {
  auto require = [&](const auto& names, const auto& records, const std::string& kind) {
    for (const auto& [name, scope] : names)
      for (auto [coarse, band] : codes_of(scope))
        if (find_record(records, name, coarse, band) == records.end())
          throw ParamError(source + ": no " + kind + " " + name + " for coarse " + code_text(coarse) + " band " +
                           code_text(band));
  };
  require(value_names, values_, "value");
  require(curve_names, curves_, "curve");
  require(start_names, starts_, "start");
  for (const auto& [key, points] : starts_)
    for (double point : points)
      if (std::get<0>(key) == "line_start_pct" && !(point > -100))
        throw ParamError(source + ": " + std::get<0>(key) + " must stay above -100%");

  double vdd = value("vdd");
  if (!(vdd > 0 && value("vlow") > 0 && value("vlow") < value("vmid") && value("vmid") < value("vhigh") &&
        value("vhigh") < vdd))
    throw ParamError(source + ": the levels must satisfy 0 < vlow < vmid < vhigh < vdd");
  for (int band = 0; band < bands; ++band)
    if (!(value("c_loop_ff", any_code, band) > 0)) throw ParamError(source + ": c_loop_ff must be positive");
  if (!(value("tau_b_ps") > 0)) throw ParamError(source + ": tau_b_ps must be positive");
  double dropped = value("tap0_dropped");
  if (!(dropped >= 0 && dropped <= 8 && dropped == std::floor(dropped)))
    throw ParamError(source + ": tap0_dropped must be a whole count of edges from 0 to 8");
}

// ----------------------------------------------------------------------------
// lookups
// ----------------------------------------------------------------------------
double Params::value(const std::string& name, int coarse, int band) const {
  auto found = find_record(values_, name, coarse, band);
  if (found == values_.end())
    throw ParamError("no value " + name + " for coarse " + code_text(coarse) + " band " + code_text(band));
  return found->second;
}

const std::vector<double>& Params::curve_points(const std::string& name, int coarse, int band) const {
  auto found = find_record(curves_, name, coarse, band);
  if (found == curves_.end())
    throw ParamError("no curve " + name + " for coarse " + code_text(coarse) + " band " + code_text(band));
  return found->second;
}

const std::vector<double>& Params::start_points(const std::string& name, int coarse, int band) const {
  auto found = find_record(starts_, name, coarse, band);
  if (found == starts_.end())
    throw ParamError("no start " + name + " for coarse " + code_text(coarse) + " band " + code_text(band));
  return found->second;
}

double Params::curve(const std::string& name, int coarse, int band, double volts) const {
  return interpolate(grid_, curve_points(name, coarse, band), volts);
}

double Params::curve_slope(const std::string& name, int coarse, int band, double volts) const {
  return interpolate_slope(grid_, curve_points(name, coarse, band), volts);
}

void Params::set_constant_curve(const std::string& name, double level) {
  for (auto record = curves_.begin(); record != curves_.end();)
    record = std::get<0>(record->first) == name ? curves_.erase(record) : std::next(record);
  curves_[{name, any_code, any_code}] = std::vector<double>(grid_.size(), level);
}

void Params::set_value(const std::string& name, double number) {
  for (auto record = values_.begin(); record != values_.end();)
    record = std::get<0>(record->first) == name ? values_.erase(record) : std::next(record);
  values_[{name, any_code, any_code}] = number;
}

// Every code gets its own record, so a change can depend on the code.
void Params::map_curve(const std::string& name, const std::function<double(int, int, double, double)>& change) {
  std::map<Key, std::vector<double>> changed;
  for (int coarse = 0; coarse < coarse_steps; ++coarse)
    for (int band = 0; band < bands; ++band) {
      std::vector<double> points = curve_points(name, coarse, band);
      for (size_t index = 0; index < points.size(); ++index)
        points[index] = change(coarse, band, grid_[index], points[index]);
      changed[{name, coarse, band}] = points;
    }
  for (auto record = curves_.begin(); record != curves_.end();)
    record = std::get<0>(record->first) == name ? curves_.erase(record) : std::next(record);
  curves_.insert(changed.begin(), changed.end());
}

}  // namespace halm
