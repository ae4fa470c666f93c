// ----------------------------------------------------------------------
// route.cpp: route file, the layer of every SPEF resistor
// ----------------------------------------------------------------------
#include "parasitics/route.hpp"

#include <fstream>
#include <sstream>
#include <unordered_map>

#include <fmt/format.h>

#include "util/number.hpp"

namespace olct {

namespace {

constexpr std::size_t column_count = 7;

}  // namespace

RouteFile read_route(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw RouteError(fmt::format("{}: cannot open route file", path));

  RouteFile route;
  route.path = path;
  std::unordered_map<std::string, int> first_line;
  std::string text;
  int line_number = 0;

  while (std::getline(in, text)) {
    ++line_number;
    const std::size_t hash = text.find('#');
    if (hash != std::string::npos) text.erase(hash);

    std::istringstream stream(text);
    std::vector<std::string> columns;
    std::string column;
    while (stream >> column) columns.push_back(column);
    if (columns.empty()) continue;

    const auto error = [&](const std::string& what) {
      return RouteError(fmt::format("{}:{}: {}", path, line_number, what));
    };
    if (columns.size() != column_count)
      throw error(fmt::format("{} columns, want {} (net resistor node1 node2 layer width_um length_um)",
                              columns.size(), column_count));

    RouteRow row;
    row.net = columns[0];
    row.resistor = columns[1];
    row.node1 = columns[2];
    row.node2 = columns[3];
    row.layer = columns[4];
    row.line = line_number;
    if (!parse_number(columns[5], row.width_um)) throw error(fmt::format("bad width '{}'", columns[5]));
    if (!parse_number(columns[6], row.length_um)) throw error(fmt::format("bad length '{}'", columns[6]));
    if (row.width_um < 0) throw error(fmt::format("negative width {}", columns[5]));
    if (row.length_um < 0) throw error(fmt::format("negative length {}", columns[6]));

    // The key joins net and id with a space, which neither column can hold
    const auto [found, fresh] = first_line.emplace(row.net + " " + row.resistor, line_number);
    if (!fresh)
      throw error(fmt::format("resistor {} of net {} is already listed on line {}", row.resistor, row.net,
                              found->second));

    route.rows.push_back(std::move(row));
  }
  return route;
}

}  // namespace olct
