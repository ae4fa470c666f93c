// ----------------------------------------------------------------------
// tree_bench.hpp: whole clock tree at transistor level
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "reference/bench.hpp"
#include "reference/stage_bench.hpp"
#include "spice/cache.hpp"
#include "spice/pool.hpp"

namespace olct {

// Figures of one root edge. Every delay runs from the root port's middle
// crossing to the pin's; every slew is 20-80 % at the pin.
struct TreeBenchEdge {
  std::string root_edge;                // rise or fall at the root port
  std::vector<std::string> sink_edges;  // edge at each sink's pin
  std::vector<BenchPin> sinks;
  std::vector<std::string> driver_edges;  // edge at each driver cell's input pin
  std::vector<BenchPin> drivers;          // input pins of the driver cells, stages in level order
  double window = 0;                      // settle time after the root ramp, seconds
};

struct TreeBenchResult {
  std::string deck_path;
  std::vector<std::string> sinks;    // "instance:pin", stages in level order, loads in order, sink loads only
  std::vector<std::string> drivers;  // "instance:pin" of each driver cell's input, stages in level order
  TreeBenchEdge rise, fall;          // root edges
  double root_slew = 0;              // 20-80 % of both root ramps, seconds
  double supply = 0;                 // volts
  double time_step = 0;              // ngspice's largest step, seconds
  std::size_t deck_nodes = 0;        // nodes named in the deck, cell internals not counted
  long equations = 0;                // ngspice's circuit equations, cell internals counted
  double seconds = 0;                // wall time of the ngspice run, from its log
};

// Writes decks/tree_bench.sp for each setup: the root port's rising and
// then falling ramp, every driver cell and every sink at transistor level
// (dfxtp_1 with D low and Q on clock.toml's Q load), and every R and C of
// every tree net (coupling grounded at factor 1). The setup's net must be
// empty or the root port's net and its input edge empty; an input slew of
// 0 takes clock.toml's root slew. Runs go through cache, and each log is
// measured afresh. Throws MeasureError naming every setup that failed,
// among them a pin left unsettled when the next ramp starts.
std::vector<TreeBenchResult> run_tree_benches(const std::vector<BenchSetup>& setups, SpicePool& pool,
                                              ResultCache& cache);

// The decks alone, one job a setup, with results holding every field that
// the deck fixes (pins, edges, windows, step, node count)
std::vector<SpiceJob> tree_bench_jobs(const std::vector<BenchSetup>& setups, std::vector<TreeBenchResult>& results);

// Fills the measured figures of one run into a result of tree_bench_jobs.
// Throws MeasureError for a failed run, a missing, garbled or non-positive
// measure, a pin off its rail at a settle check, or a log without
// ngspice's time and equation lines.
void read_tree_run(const SpiceResult& run, TreeBenchResult& result);

}  // namespace olct
