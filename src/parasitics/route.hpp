// ----------------------------------------------------------------------
// route.hpp: route file, the layer of every SPEF resistor
// ----------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace olct {

class RouteError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// One row: net, the resistor's *RES id, its two nodes as the SPEF names
// them after *NAME_MAP, layer, drawn width and length in um. A cut row
// (a via) has length 0 and the cut's width.
struct RouteRow {
  std::string net;
  std::string resistor;
  std::string node1;
  std::string node2;
  std::string layer;
  double width_um = 0;
  double length_um = 0;
  int line = 0;
};

struct RouteFile {
  std::string path;
  std::vector<RouteRow> rows;
};

// Reads a route file ('#' comments, whitespace columns). Throws RouteError
// naming the file and line on a short or long row, a bad number, a negative
// width or length, or a resistor listed twice.
RouteFile read_route(const std::string& path);

}  // namespace olct
