// ----------------------------------------------------------------------
// case.cpp: clock tree case folder and clock.toml
// ----------------------------------------------------------------------
#include "netlist/case.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <filesystem>
#include <map>
#include <toml++/toml.hpp>
#include <vector>

namespace fs = std::filesystem;

namespace olct {

namespace {

double need_number(const toml::table& table, const std::string& key, const std::string& path) {
  const toml::node* node = table.get(key);
  if (!node) throw CaseError(fmt::format("{}: missing key {}", path, key));
  if (auto value = node->value_exact<double>()) return *value;
  if (auto value = node->value_exact<int64_t>()) return static_cast<double>(*value);
  throw CaseError(fmt::format("{}: key {} is not a number", path, key));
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
      throw CaseError(fmt::format("{}: unknown key {}", path, key.str()));

  ClockSettings clock;
  const toml::node* port = table.get("root_port");
  if (!port) throw CaseError(fmt::format("{}: missing key root_port", path));
  if (!port->is_string() || port->value<std::string>()->empty())
    throw CaseError(fmt::format("{}: key root_port is not a port name", path));
  clock.root_port = *port->value<std::string>();
  clock.root_slew = need_number(table, "root_slew_ns", path) * 1e-9;
  clock.period = need_number(table, "period_ns", path) * 1e-9;
  clock.duty = need_number(table, "duty", path);
  clock.logic_max = need_number(table, "logic_max_ns", path) * 1e-9;
  clock.logic_min = need_number(table, "logic_min_ns", path) * 1e-9;
  clock.data_slew = need_number(table, "data_slew_ns", path) * 1e-9;
  clock.q_load = need_number(table, "q_load_ff", path) * 1e-15;

  // ranges
  if (!(clock.root_slew > 0)) throw CaseError(fmt::format("{}: root_slew_ns must be above 0", path));
  if (!(clock.period > 0)) throw CaseError(fmt::format("{}: period_ns must be above 0", path));
  if (!(clock.duty > 0 && clock.duty < 1)) throw CaseError(fmt::format("{}: duty must lie between 0 and 1", path));
  if (clock.logic_min < 0 || clock.logic_max < clock.logic_min)
    throw CaseError(fmt::format("{}: logic delays must satisfy 0 <= logic_min_ns <= logic_max_ns", path));
  if (!(clock.data_slew > 0)) throw CaseError(fmt::format("{}: data_slew_ns must be above 0", path));
  if (clock.q_load < 0) throw CaseError(fmt::format("{}: q_load_ff must not be negative", path));
  return clock;
}

std::string CaseFiles::netlist(const std::string& kit) const {
  return (fs::path(folder) / ("tree_" + kit + ".v")).string();
}

CaseFiles find_case(const std::string& folder) {
  if (!fs::is_directory(folder)) throw CaseError(fmt::format("{}: no such case folder", folder));
  std::vector<fs::path> spefs;
  for (const auto& entry : fs::directory_iterator(folder))
    if (entry.path().extension() == ".spef") spefs.push_back(entry.path());
  if (spefs.size() != 1)
    throw CaseError(fmt::format("{}: holds {} SPEF files, not one", folder, spefs.size()));

  CaseFiles files;
  files.folder = folder;
  files.spef = spefs.front().string();
  fs::path route = fs::path(files.spef).replace_extension(".route");
  if (fs::exists(route)) files.route = route.string();
  files.clock = (fs::path(folder) / "clock.toml").string();
  if (!fs::exists(files.clock)) throw CaseError(fmt::format("{}: no clock.toml", folder));
  return files;
}

}  // namespace olct
