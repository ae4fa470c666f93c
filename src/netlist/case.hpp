// ----------------------------------------------------------------------
// case.hpp: clock tree case folder and clock.toml
// ----------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace olct {

class CaseError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct ClockSettings {
  std::string root_port;
  std::string root_port_source;  // "clock.toml:LINE", for errors about the port
  double root_slew = 0;     // seconds, 20-80 % of the ideal root ramp
  double period = 0;        // seconds
  double duty = 0.5;
  double logic_max = 0;     // seconds
  double logic_min = 0;
  double data_slew = 0;
  double q_load = 0;        // farads
};

// Reads clock.toml. Every key is required; a missing, mistyped or
// unknown key throws CaseError naming the file and the key.
ClockSettings read_clock(const std::string& path);

// A case folder: one SPEF, its route file when there is one, clock.toml, and
// either tree_hdll.v and tree_hd.v or one netlist that serves both kits
struct CaseFiles {
  std::string folder;
  std::string spef;
  std::string route;        // empty when the folder holds none
  std::string clock;
  std::string shared;       // the one netlist, empty when each kit has its own
  std::string netlist(const std::string& kit) const;  // folder/tree_KIT.v, or the shared one
};

// Throws CaseError when the folder is missing or holds no SPEF, more than
// one, no clock.toml, one of tree_hdll.v and tree_hd.v without the other,
// or, without both, not exactly one .v file
CaseFiles find_case(const std::string& folder);

}  // namespace olct
