// ----------------------------------------------------------------------
// thevenin.hpp: Thevenin driver fitted to the delay and slew tables
// ----------------------------------------------------------------------
#pragma once

#include <string>

#include "dcalc/ceff.hpp"
#include "liberty/arc.hpp"

namespace olct {

// A ramp of the full swing from start to start + ramp behind resistance.
// Times are from the input pin's threshold crossing.
struct Thevenin {
  double resistance = 0;    // ohms, after the cap
  double slope_resistance = 0; // delay slope between the grid loads around Ceff
  bool capped = false;      // resistance was held at 0.9 x slew / (1.386 x Ceff)
  double start = 0;         // seconds
  double ramp = 0;          // seconds, 0-100 %
  double ceff = 0;          // the load it was fitted into
  double target_delay = 0;  // table delay and slew at ceff
  double target_slew = 0;
  int steps = 0;            // Newton steps taken
};

struct TheveninOptions {
  double tolerance = 1e-6;  // relative residual of delay and slew
  int max_steps = 30;
};

// Time at which the source behind its resistance, driving capacitance
// load alone, crosses fraction of the swing (0 < fraction < 1)
double thevenin_crossing(const Thevenin& driver, double load, double fraction);

// R_d from the delay table's slope at input_slew between the two load
// grid points around ceff, capped as above. Start time and ramp are then
// fitted by a 2 by 2 Newton iteration so that the source into ceff gives
// the table's delay and slew at ceff. start_resistance only sets Newton's
// starting point (the ramp and start that such a driver would need), so
// the result must not depend on it. Throws ConvergenceError after
// max_steps and LookupError outside a table.
Thevenin fit_thevenin(const ArcTables& arc, const std::string& output_edge, double input_slew, double ceff,
                      double start_resistance = 1e3, const TheveninOptions& options = {});

}  // namespace olct
