// ----------------------------------------------------------------------
// stage_bench.hpp: one stage at transistor level into its whole net
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "reference/bench.hpp"
#include "spice/cache.hpp"
#include "spice/pool.hpp"

namespace olct {

using StageBenchSetup = BenchSetup;

struct BenchPin {
  std::string node;   // SPEF node, "instance:pin"
  double delay = 0;   // input threshold to the pin's threshold, seconds
  double slew = 0;    // 20-80 %, seconds
};

// The figures that the wire solver reports for the same stage, measured in
// one ngspice run. For the root port's net the port is the driver pin and
// its delay is zero by definition.
struct StageBenchResult {
  std::string deck_path;
  std::string output_edge;  // of the net
  bool driven = false;      // a cell drives the net
  BenchPin driver;
  std::vector<BenchPin> loads;  // in the order of the stage's loads
};

// Writes decks/stage_bench.sp for each setup: the driver's extracted netlist
// from a ramp of the input slew (or the ramp itself on the root port), every
// R and C of the net (coupling grounded at factor 1), and every load at
// transistor level (cells into their own net's total, dfxtp_1 with D low
// and Q on clock.toml's Q load). Runs go through cache, and each log is
// measured afresh. Throws MeasureError naming every setup that failed.
std::vector<StageBenchResult> run_stage_benches(const std::vector<StageBenchSetup>& setups, SpicePool& pool,
                                                ResultCache& cache);

}  // namespace olct
