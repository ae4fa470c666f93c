// ----------------------------------------------------------------------
// techlef.hpp: layer RC bands from the kit's min and max technology LEF
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace olct {

class TechLefError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// One layer as read from both files. Routing layers carry sheet resistance
// and capacitance per area and per edge; cut layers carry one cut's resistance.
struct LayerBand {
  std::string name;
  bool cut = false;
  double min_width_um = 0;              // WIDTH
  double sheet_ohms_min = 0;            // RESISTANCE RPERSQ, min file
  double sheet_ohms_max = 0;            // max file
  double cut_ohms_min = 0;              // RESISTANCE of a cut, min file
  double cut_ohms_max = 0;
  double area_farads_per_um2_min = 0;   // CAPACITANCE CPERSQDIST
  double area_farads_per_um2_max = 0;
  double edge_farads_per_um_min = 0;    // EDGECAPACITANCE
  double edge_farads_per_um_max = 0;
};

struct TechBands {
  std::string min_path;
  std::string max_path;
  double margin = 0.25;                 // widens every band on both sides
  std::map<std::string, LayerBand> layers;

  const LayerBand* find(const std::string& layer) const;
};

// Reads the routing and cut layers of both files (UNITS CAPACITANCE
// PICOFARADS and RESISTANCE OHMS are honoured). Throws TechLefError naming
// the file and line when a layer is in one file only, or a routing layer
// lacks RPERSQ, CPERSQDIST or EDGECAPACITANCE, or a cut layer its RESISTANCE.
TechBands read_tech_bands(const std::string& min_path, const std::string& max_path);

}  // namespace olct
