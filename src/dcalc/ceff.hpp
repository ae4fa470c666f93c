// ----------------------------------------------------------------------
// ceff.hpp: effective capacitance of a pi load
// ----------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

#include "liberty/arc.hpp"
#include "parasitics/pi.hpp"

namespace olct {

// An iteration that does not settle within its step limit
class ConvergenceError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct CeffOptions {
  double tolerance = 1e-4;  // relative change of Ceff between steps
  int max_steps = 30;
};

struct CeffResult {
  double ceff_delay = 0;    // charge matched up to the output threshold
  double ceff_slew = 0;     // charge matched up to the upper slew threshold
  double delay = 0;         // delay table at ceff_delay
  double slew = 0;          // slew table at ceff_slew, measured
  int delay_steps = 0;
  int slew_steps = 0;
};

// Qian, Pullela and Pillage: the driver's output is a saturated ramp whose
// 20-80 % time is the slew table's at the trial Ceff, and Ceff carries the
// same charge as the pi model up to the ramp's threshold crossing. Starts
// at C_near + C_far. A lumped pi returns its total. Throws
// ConvergenceError after max_steps and LookupError outside a table.
CeffResult effective_capacitance(const ArcTables& arc, const std::string& output_edge, double input_slew,
                                 const PiModel& pi, const CeffOptions& options = {});

}  // namespace olct
