// ----------------------------------------------------------------------
// rc_check.hpp: RC checks of every SPEF net before reduction
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "parasitics/route.hpp"
#include "parasitics/techlef.hpp"
#include "spef/spef.hpp"

namespace olct {

// A smaller resistor swamps the MNA matrix with its conductance
constexpr double resistor_floor_ohms = 1e-6;

// One failed rule, naming the net and the element (resistor id, capacitor
// id or node) with the measured value and the limit it broke
struct RcFinding {
  std::string check;     // values, floating, loops, total, layer, route
  std::string net;
  std::string element;
  std::string message;
  std::string file;      // the SPEF, or the route file for a route row
  int line = 0;          // line in file, 0 when none applies
};

struct RcNetSummary {
  std::string net;
  std::size_t nodes = 0;
  std::size_t resistors = 0;
  std::size_t capacitors = 0;
  std::size_t coupling = 0;
  double declared_farads = 0;
  double summed_farads = 0;
  double band_low_farads = 0;   // layer capacitance band, 0 when not run
  double band_high_farads = 0;
  bool passed = true;
};

struct RcReport {
  std::string spef_path;
  std::string route_path;            // empty when the layer rule was not run
  bool layer_rule_run = false;
  double total_tolerance = 0.001;    // *D_NET total against the sum of its capacitors
  std::size_t coupling_grounded = 0; // coupling capacitors grounded with a factor of 1
  std::vector<RcNetSummary> nets;
  std::vector<RcFinding> findings;

  bool passed() const { return findings.empty(); }
};

// Runs values, floating, loops and total on every net; with a route file
// and bands, also the layer rule and the route file's match with the SPEF
// (a row for every resistor, no row for a resistor the SPEF lacks, nodes
// equal). route and bands are both given or both null.
RcReport check_rc(const Spef& spef, const RouteFile* route, const TechBands* bands);

// The printed report: a line per net, then every finding led by its file
// and line ("FILE:LINE:", or "FILE:" when no line applies), then the
// verdict line "RC check PASS" or "RC check FAIL (N findings)". Names the
// coupling grounding and, when it was not run, that the layer rule was not
// run.
std::string format_rc_report(const RcReport& report);

}  // namespace olct
