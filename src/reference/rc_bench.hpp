// ----------------------------------------------------------------------
// rc_bench.hpp: a linear RC net and its ramp source in ngspice
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "mna/transient.hpp"
#include "spice/cache.hpp"
#include "spice/pool.hpp"

namespace olct {

struct RcBenchSetup {
  RcNetwork network;
  RampSource source;
  Thresholds thresholds;
  std::vector<std::string> pins;
  double window_end = 0;    // seconds after the input's crossing that the run must reach
  std::string decks = "decks";
};

// Crossings as the solver reports them, from one ngspice run
struct RcBenchResult {
  std::string deck_path;
  PinCrossing source;
  std::vector<PinCrossing> pins;  // in the order of setup.pins
};

// Writes decks/rc_net.sp for each setup: the ramp as a voltage source
// behind the source resistance (or on the source node when it is 0), every
// resistor, and each node's grounded capacitance. The time step is held
// to a 20,000th of the window. Throws MeasureError naming every setup
// whose run or measure failed.
std::vector<RcBenchResult> run_rc_benches(const std::vector<RcBenchSetup>& setups, SpicePool& pool,
                                          ResultCache& cache);

}  // namespace olct
