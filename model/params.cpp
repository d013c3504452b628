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
    {"vdd", Scope::global},             {"vlow", Scope::global},
    {"vmid", Scope::global},            {"vhigh", Scope::global},
    {"vqlow", Scope::global},           {"vqhigh", Scope::global},
    {"c_loop_ff", Scope::per_band},     {"tau_b_ps", Scope::global},
    {"timeout_ns", Scope::global},      {"late_offset_ps", Scope::global},
    {"overlap_ps", Scope::per_code},    {"tap0_dropped", Scope::global},
    {"fine_step_pct", Scope::per_coarse}, {"fine_tau_ns", Scope::global},
    {"drift_low_on_v", Scope::global},  {"drift_low_off_v", Scope::global},
    {"drift_high_on_v", Scope::global}, {"drift_high_off_v", Scope::global},
};

const std::map<std::string, Scope> curve_names = {
    {"delay_ps", Scope::per_code},       {"iup_ua", Scope::per_coarse},
    {"idn_ua", Scope::per_coarse},       {"leak_na", Scope::global},
    {"pulse_limit_ps", Scope::per_code},
};

// Every code needs both window edges, or one symmetric edge as in files written before both were measured.
const std::set<std::string> window_names = {"window_early_ps", "window_late_ps", "window_ps"};

// per-edge sequences after arm: one number an edge, first edge first, zero beyond the last
const std::map<std::string, Scope> start_names = {
    {"line_start_pct", Scope::per_code}, {"tap0_start_ps", Scope::per_code},
};

// the value behind each level, at the corner and in every condition section
const char* const level_names[level_count] = {
    "vdd",            "vlow",            "vmid",            "vhigh",            "vqlow", "vqhigh",
    "drift_low_on_v", "drift_low_off_v", "drift_high_on_v", "drift_high_off_v",
};

// A section holds what drifts with supply and temperature. Its line curves cover the codes measured
// there, and every coarse step with a line curve needs its pump curves and its fine step.
const std::set<std::string> section_values = {
    "vlow",           "vmid",            "vhigh",           "vqlow",           "vqhigh",
    "fine_step_pct",  "drift_low_on_v",  "drift_low_off_v", "drift_high_on_v", "drift_high_off_v",
};
const std::set<std::string> section_curves = {"delay_ps", "iup_ua", "idn_ua"};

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
  std::vector<std::tuple<size_t, Key, int>> section_lines;  // section, curve and line number

  while (std::getline(lines, line)) {
    ++number;
    std::string where = source + ":" + std::to_string(number);
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream words_in(line);
    std::vector<std::string> words;
    for (std::string word; words_in >> word;) words.push_back(word);
    if (words.empty()) continue;

    // records after a condition line belong to that condition
    Section* section = params.sections_.empty() ? nullptr : &params.sections_.back();
    const std::string& kind = words[0];
    if (kind == "corner") {
      if (words.size() != 2) throw ParamError(where + ": corner takes one name");
      if (!params.corner_.empty()) throw ParamError(where + ": a second corner line");
      if (section) throw ParamError(where + ": the corner line belongs before the first condition");
      params.corner_ = words[1];

    } else if (kind == "condition") {
      if (words.size() != 4) throw ParamError(where + ": condition takes NAME VDD TEMP");
      for (const Section& other : params.sections_)
        if (other.name == words[1]) throw ParamError(where + ": a second condition " + words[1]);
      Section added;
      added.name   = words[1];
      added.vdd_v  = parse_number(words[2], where);
      added.temp_c = parse_number(words[3], where);
      added.line   = number;
      if (!(added.vdd_v > 0)) throw ParamError(where + ": the supply of condition " + added.name + " must be positive");
      params.sections_.push_back(added);

    } else if (kind == "grid") {
      std::vector<double>& grid = section ? section->grid : params.grid_;
      if (section ? !grid.empty() : have_grid) throw ParamError(where + ": a second grid line");
      if (words.size() < 3) throw ParamError(where + ": the grid needs two points or more");
      for (size_t index = 1; index < words.size(); ++index) grid.push_back(parse_number(words[index], where));
      for (size_t index = 1; index < grid.size(); ++index)
        if (grid[index] <= grid[index - 1])
          throw ParamError(where + ": the grid does not increase at point " + std::to_string(index));
      if (!section) have_grid = true;

    } else if (kind == "value") {
      if (words.size() != 5) throw ParamError(where + ": value takes NAME C B NUMBER");
      bool known = section ? section_values.count(words[1]) > 0 : value_names.count(words[1]) > 0;
      if (!known)
        throw ParamError(where + ": unknown value '" + words[1] + "'" + (section ? " in a condition" : ""));
      Key key{words[1], parse_code(words[2], coarse_steps, where), parse_code(words[3], bands, where)};
      auto& values = section ? section->values : params.values_;
      if (values.count(key)) throw ParamError(where + ": " + words[1] + " given twice for one code");
      values[key] = parse_number(words[4], where);

    } else if (kind == "curve" || kind == "start") {
      bool curve = kind == "curve";
      if (!curve && section) throw ParamError(where + ": start records belong before the first condition");
      const auto& names = curve ? curve_names : start_names;
      auto& records = curve ? (section ? section->curves : params.curves_) : params.starts_;
      if (words.size() < 5)
        throw ParamError(where + ": " + kind + " takes NAME C B and " +
                         (curve ? "its points" : "one number an edge or more"));
      bool known = section ? section_curves.count(words[1]) > 0
                           : names.count(words[1]) > 0 || (curve && window_names.count(words[1]) > 0);
      if (!known)
        throw ParamError(where + ": unknown " + kind + " '" + words[1] + "'" + (section ? " in a condition" : ""));
      Key key{words[1], parse_code(words[2], coarse_steps, where), parse_code(words[3], bands, where)};
      if (records.count(key)) throw ParamError(where + ": " + words[1] + " given twice for one code");
      std::vector<double> points;
      for (size_t index = 4; index < words.size(); ++index) points.push_back(parse_number(words[index], where));
      records[key] = points;
      if (curve && section) section_lines.emplace_back(params.sections_.size() - 1, key, number);
      else if (curve) curve_lines.emplace_back(key, number);

    } else if (kind == "charge_errors") {
      if (section) throw ParamError(where + ": charge records belong before the first condition");
      if (!params.charge_errors_.empty()) throw ParamError(where + ": a second charge_errors line");
      if (words.size() < 3) throw ParamError(where + ": charge_errors needs two errors or more");
      for (size_t index = 1; index < words.size(); ++index)
        params.charge_errors_.push_back(parse_number(words[index], where));
      for (size_t index = 1; index < params.charge_errors_.size(); ++index)
        if (params.charge_errors_[index] <= params.charge_errors_[index - 1])
          throw ParamError(where + ": charge_errors do not increase at point " + std::to_string(index));

    } else if (kind == "charge") {
      if (section) throw ParamError(where + ": charge records belong before the first condition");
      if (params.charge_errors_.empty()) throw ParamError(where + ": a charge row before the charge_errors line");
      if (words.size() != 3 + params.charge_errors_.size())
        throw ParamError(where + ": charge takes C VOLTS and " + std::to_string(params.charge_errors_.size()) +
                         " charges, one an error, not " + std::to_string(words.size() < 3 ? 0 : words.size() - 3));
      ChargeRow row;
      row.coarse = parse_code(words[1], coarse_steps, where);
      row.volts  = parse_number(words[2], where);
      for (size_t index = 3; index < words.size(); ++index) row.fc.push_back(parse_number(words[index], where));
      for (const ChargeRow& other : params.charge_rows_)
        if (other.coarse == row.coarse && other.volts == row.volts)
          throw ParamError(where + ": a second charge row of coarse " + words[1] + " at " + words[2] + " V");
      params.charge_rows_.push_back(row);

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
  for (const Section& section : params.sections_)
    if (section.grid.empty()) throw ParamError(source + ": condition " + section.name + " has no grid line");
  for (const auto& [index, key, line_number] : section_lines) {
    const Section& owner = params.sections_[index];
    size_t length = owner.curves.at(key).size();
    if (length != owner.grid.size())
      throw ParamError(source + ":" + std::to_string(line_number) + ": curve " + std::get<0>(key) + " has " +
                       std::to_string(length) + " points, the grid of " + owner.name + " " +
                       std::to_string(owner.grid.size()));
  }
  params.check_complete(source);
  return params;
}

void check_levels(const double (&level)[level_count], const std::string& where) {
  double vdd = level[level_vdd];
  if (!(vdd > 0 && level[level_vlow] > 0 && level[level_vlow] < level[level_vqlow] &&
        level[level_vqlow] < level[level_vmid] && level[level_vmid] < level[level_vqhigh] &&
        level[level_vqhigh] < level[level_vhigh] && level[level_vhigh] < vdd))
    throw ParamError(where + ": the levels must satisfy 0 < vlow < vqlow < vmid < vqhigh < vhigh < vdd");
  if (!(level[level_low_on] < level[level_low_off] && level[level_low_off] < level[level_vmid]))
    throw ParamError(where + ": drift_low must rise below the level at which it falls, both below vmid");
  if (!(level[level_high_off] < level[level_high_on] && level[level_high_off] > level[level_vmid]))
    throw ParamError(where + ": drift_high must rise above the level at which it falls, both above vmid");
}

namespace {

void check_fine_step(double step_pct, int coarse, const std::string& where) {
  if (!(step_pct > 0 && step_pct < 3))
    throw ParamError(where + ": fine_step_pct of coarse " + std::to_string(coarse) + " must lie between 0 and 3% a code");
}

}  // namespace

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
  for (auto [coarse, band] : codes_of(Scope::per_code)) {
    std::string code = " for coarse " + code_text(coarse) + " band " + code_text(band);
    bool early = find_record(curves_, "window_early_ps", coarse, band) != curves_.end();
    bool late  = find_record(curves_, "window_late_ps", coarse, band) != curves_.end();
    if (early != late) throw ParamError(source + ": window_early_ps and window_late_ps must come together" + code);
    if (!early && find_record(curves_, "window_ps", coarse, band) == curves_.end())
      throw ParamError(source + ": no curve window_ps, nor window_early_ps and window_late_ps," + code);
    for (bool late_edge : {false, true})
      for (double point : window_points(late_edge, coarse, band))
        if (!(point > 0)) throw ParamError(source + ": a window edge must be a positive offset" + code);
  }
  for (const auto& [key, points] : starts_)
    for (double point : points)
      if (std::get<0>(key) == "line_start_pct" && !(point > -100))
        throw ParamError(source + ": " + std::get<0>(key) + " must stay above -100%");

  if (charge_errors_.empty()) throw ParamError(source + ": no charge_errors line");
  for (int coarse = 0; coarse < coarse_steps; ++coarse)
    if (charge_rows(coarse).empty()) throw ParamError(source + ": no charge row for coarse " + std::to_string(coarse));

  Condition own = own_condition();
  check_levels(own.level, source);
  for (int coarse = 0; coarse < coarse_steps; ++coarse) check_fine_step(own.fine_step_pct[coarse], coarse, source);
  for (int band = 0; band < bands; ++band)
    if (!(value("c_loop_ff", any_code, band) > 0)) throw ParamError(source + ": c_loop_ff must be positive");
  if (!(value("tau_b_ps") > 0)) throw ParamError(source + ": tau_b_ps must be positive");
  if (!(value("fine_tau_ns") > 0)) throw ParamError(source + ": fine_tau_ns must be positive");
  double dropped = value("tap0_dropped");
  if (!(dropped >= 0 && dropped <= 8 && dropped == std::floor(dropped)))
    throw ParamError(source + ": tap0_dropped must be a whole count of edges from 0 to 8");
  for (const Section& section : sections_) check_section(section, source);
}

void Params::check_section(const Section& section, const std::string& source) const {
  std::string where = source + ":" + std::to_string(section.line) + ": condition " + section.name;
  for (const std::string& name : section_values)
    if (name != "fine_step_pct" && find_record(section.values, name, any_code, any_code) == section.values.end())
      throw ParamError(where + " has no value " + name);
  Condition measured = condition(section.name);
  check_levels(measured.level, where);

  bool any = false;
  for (int coarse = 0; coarse < coarse_steps; ++coarse) {
    bool line = false;
    for (int band = 0; band < bands; ++band) line = line || measured.delay[coarse][band];
    if (line && !(measured.pump_up[coarse] && measured.pump_down[coarse]))
      throw ParamError(where + " has line curves of coarse " + std::to_string(coarse) + " but not its pump curves");
    if (line && std::isnan(measured.fine_step_pct[coarse]))
      throw ParamError(where + " has line curves of coarse " + std::to_string(coarse) + " but no fine_step_pct");
    if (line) check_fine_step(measured.fine_step_pct[coarse], coarse, where);
    any = any || line;
  }
  if (!any) throw ParamError(where + " has no line curve");
}

// ----------------------------------------------------------------------------
// conditions
// ----------------------------------------------------------------------------
Condition Params::own_condition() const {
  Condition own;
  own.name = corner_;
  own.grid = &grid_;
  for (int which = 0; which < level_count; ++which) {
    auto found = find_record(values_, level_names[which], any_code, any_code);
    own.level[which] = found == values_.end() ? std::nan("") : found->second;
  }
  for (int coarse = 0; coarse < coarse_steps; ++coarse) {
    auto step = find_record(values_, "fine_step_pct", coarse, any_code);
    own.fine_step_pct[coarse] = step == values_.end() ? std::nan("") : step->second;
    auto up   = find_record(curves_, "iup_ua", coarse, any_code);
    auto down = find_record(curves_, "idn_ua", coarse, any_code);
    own.pump_up[coarse]   = up == curves_.end() ? nullptr : &up->second;
    own.pump_down[coarse] = down == curves_.end() ? nullptr : &down->second;
    for (int band = 0; band < bands; ++band) {
      auto delay = find_record(curves_, "delay_ps", coarse, band);
      own.delay[coarse][band] = delay == curves_.end() ? nullptr : &delay->second;
    }
  }
  return own;
}

const Params::Section& Params::section(const std::string& name) const {
  for (const Section& section : sections_)
    if (section.name == name) return section;
  throw ParamError("no condition " + name + " in the parameters of " + corner_);
}

Condition Params::condition(const std::string& name) const {
  const Section& section = this->section(name);
  Condition measured;
  measured.name = section.name;
  measured.grid = &section.grid;
  measured.level[level_vdd] = section.vdd_v;
  for (int which = level_vdd + 1; which < level_count; ++which) {
    auto found = find_record(section.values, level_names[which], any_code, any_code);
    measured.level[which] = found == section.values.end() ? std::nan("") : found->second;
  }
  for (int coarse = 0; coarse < coarse_steps; ++coarse) {
    auto step = find_record(section.values, "fine_step_pct", coarse, any_code);
    measured.fine_step_pct[coarse] = step == section.values.end() ? std::nan("") : step->second;
    auto up   = find_record(section.curves, "iup_ua", coarse, any_code);
    auto down = find_record(section.curves, "idn_ua", coarse, any_code);
    measured.pump_up[coarse]   = up == section.curves.end() ? nullptr : &up->second;
    measured.pump_down[coarse] = down == section.curves.end() ? nullptr : &down->second;
    for (int band = 0; band < bands; ++band) {
      auto delay = find_record(section.curves, "delay_ps", coarse, band);
      measured.delay[coarse][band] = delay == section.curves.end() ? nullptr : &delay->second;
    }
  }
  return measured;
}

std::vector<std::string> Params::condition_names() const {
  std::vector<std::string> names;
  for (const Section& section : sections_) names.push_back(section.name);
  return names;
}

double Params::condition_temp_c(const std::string& name) const { return section(name).temp_c; }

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

const std::vector<double>& Params::window_points(bool late_edge, int coarse, int band) const {
  auto found = find_record(curves_, late_edge ? "window_late_ps" : "window_early_ps", coarse, band);
  return found == curves_.end() ? curve_points("window_ps", coarse, band) : found->second;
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

// A coarse step's own rows, or the '*' rows where it has none.
std::vector<const ChargeRow*> Params::charge_rows(int coarse) const {
  std::vector<const ChargeRow*> rows;
  for (int wanted : {coarse, any_code}) {
    for (const ChargeRow& row : charge_rows_)
      if (row.coarse == wanted) rows.push_back(&row);
    if (!rows.empty()) break;
  }
  std::sort(rows.begin(), rows.end(), [](const ChargeRow* a, const ChargeRow* b) { return a->volts < b->volts; });
  return rows;
}

void Params::scale_charge(double factor) {
  for (ChargeRow& row : charge_rows_)
    for (double& charge : row.fc) charge *= factor;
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
