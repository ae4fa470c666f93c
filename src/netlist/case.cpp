// ----------------------------------------------------------------------
// case.cpp: clock tree case folder and clock.toml
// ----------------------------------------------------------------------
#include "netlist/case.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <toml++/toml.hpp>
#include <vector>

namespace fs = std::filesystem;

namespace olct {

namespace {

// "clock.toml:12" for a key's own line
std::string where(const std::string& path, const toml::node* node) {
  if (!node || node->source().begin.line == 0) return path;
  return fmt::format("{}:{}", path, node->source().begin.line);
}

double need_number(const toml::table& table, const std::string& key, const std::string& path) {
  const toml::node* node = table.get(key);
  if (!node) throw CaseError(fmt::format("{}: missing key {}", path, key));
  double value = 0;
  if (auto real = node->value_exact<double>()) value = *real;
  else if (auto integer = node->value_exact<int64_t>()) value = static_cast<double>(*integer);
  else throw CaseError(fmt::format("{}: key {} is not a number", where(path, node), key));
  if (!std::isfinite(value))
    throw CaseError(fmt::format("{}: key {} is {}, not a finite number", where(path, node), key, value));
  return value;
}

}  // namespace

ClockSettings read_clock(const std::string& path) {
  toml::table table;
  try {
    table = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw CaseError(fmt::format("{}: {}", path, error.description()));
  }

  static const std::vector<std::string> keys = {"root_port",    "root_slew_ns", "period_ns",    "duty",
                                                "logic_max_ns", "logic_min_ns", "data_slew_ns", "q_load_ff"};
  for (const auto& [key, node] : table)
    if (std::find(keys.begin(), keys.end(), std::string(key.str())) == keys.end())
      throw CaseError(fmt::format("{}: unknown key {}", where(path, &node), key.str()));

  ClockSettings clock;
  const toml::node* port = table.get("root_port");
  if (!port) throw CaseError(fmt::format("{}: missing key root_port", path));
  if (!port->is_string() || port->value<std::string>()->empty())
    throw CaseError(fmt::format("{}: key root_port is not a port name", where(path, port)));
  clock.root_port = *port->value<std::string>();
  clock.root_port_source = where(path, port);
  clock.root_slew = need_number(table, "root_slew_ns", path) * 1e-9;
  clock.period = need_number(table, "period_ns", path) * 1e-9;
  clock.duty = need_number(table, "duty", path);
  clock.logic_max = need_number(table, "logic_max_ns", path) * 1e-9;
  clock.logic_min = need_number(table, "logic_min_ns", path) * 1e-9;
  clock.data_slew = need_number(table, "data_slew_ns", path) * 1e-9;
  clock.q_load = need_number(table, "q_load_ff", path) * 1e-15;

  // ranges
  auto refuse = [&](const std::string& key, const std::string& rule) {
    throw CaseError(fmt::format("{}: key {} {}", where(path, table.get(key)), key, rule));
  };
  if (!(clock.root_slew > 0)) refuse("root_slew_ns", "must be above 0");
  if (!(clock.period > 0)) refuse("period_ns", "must be above 0");
  if (!(clock.duty > 0 && clock.duty < 1)) refuse("duty", "must lie between 0 and 1");
  if (clock.logic_min < 0) refuse("logic_min_ns", "must not be negative");
  if (clock.logic_max < clock.logic_min) refuse("logic_max_ns", "must not be below logic_min_ns");
  if (!(clock.data_slew > 0)) refuse("data_slew_ns", "must be above 0");
  if (clock.q_load < 0) refuse("q_load_ff", "must not be negative");
  return clock;
}

std::string CaseFiles::netlist(const std::string& kit) const {
  if (!shared.empty()) return shared;
  return (fs::path(folder) / ("tree_" + kit + ".v")).string();
}

CaseFiles find_case(const std::string& folder) {
  if (!fs::is_directory(folder)) throw CaseError(fmt::format("{}: no such case folder", folder));
  std::vector<fs::path> spefs, netlists;
  for (const auto& entry : fs::directory_iterator(folder)) {
    if (entry.path().extension() == ".spef") spefs.push_back(entry.path());
    if (entry.path().extension() == ".v" && entry.is_regular_file()) netlists.push_back(entry.path());
  }
  if (spefs.size() != 1)
    throw CaseError(fmt::format("{}: holds {} SPEF files, not one", folder, spefs.size()));

  CaseFiles files;
  files.folder = folder;
  files.spef = spefs.front().string();
  fs::path route = fs::path(files.spef).replace_extension(".route");
  if (fs::exists(route)) files.route = route.string();
  files.clock = (fs::path(folder) / "clock.toml").string();
  if (!fs::exists(files.clock)) throw CaseError(fmt::format("{}: no clock.toml", folder));

  // Netlists
  const bool hdll = fs::exists(fs::path(folder) / "tree_hdll.v"), hd = fs::exists(fs::path(folder) / "tree_hd.v");
  if (hdll != hd)
    throw CaseError(fmt::format("{}: holds {} but no {}", folder, hdll ? "tree_hdll.v" : "tree_hd.v",
                                hdll ? "tree_hd.v" : "tree_hdll.v"));
  if (!hdll) {
    if (netlists.size() != 1)
      throw CaseError(fmt::format("{}: holds {} Verilog files; a case needs tree_hdll.v and tree_hd.v, or one "
                                  "netlist for both kits",
                                  folder, netlists.size()));
    files.shared = netlists.front().string();
  }
  return files;
}

}  // namespace olct
