// ----------------------------------------------------------------------
// stage_solve.hpp: stage delays and slews from the wire solver
// ----------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "dcalc/stage.hpp"
#include "mna/transient.hpp"
#include "netlist/tree.hpp"
#include "spef/spef.hpp"

namespace olct {

struct LoadTiming {
  std::string node;          // SPEF node, "instance:pin"
  const TreeLoad* load = nullptr;
  double interconnect = 0;   // the pin's middle crossing less the driver pin's
  double delay = 0;          // from the driver input's crossing
  double slew = 0;           // lower to upper threshold, seconds
};

struct StageTiming {
  const TreeStage* stage = nullptr;
  std::string input_edge;
  std::string net_edge;
  double input_slew = 0;
  StageReduction reduction;
  RampSource source;
  Thresholds thresholds;
  TransientResult transient;
  double cell_delay = 0;     // the driver pin's middle crossing; 0 on the root port
  double driver_slew = 0;
  std::vector<LoadTiming> loads;  // in the order of the stage's loads
};

// One stage for one net edge: pi, Ceff and the Thevenin driver at
// input_slew, then the transient of the whole net from that driver (an
// ideal ramp of input_slew on the root port's net). Load pin capacitance
// is the written Liberty's for the net edge. Throws the reduction's
// errors and SolverError with the stage named.
StageTiming time_stage(const TreeStage& stage, const Spef& spef, const std::vector<const LibertyLibrary*>& written,
                       const std::string& net_edge, double input_slew, const TransientOptions& options = {});

// Every stage of the tree in level order from one root edge, each driven
// at the slew that its parent's transient gives at the driver's input.
// timed(index) is called after each stage when set.
std::vector<StageTiming> time_tree_stages(const ClockTree& tree, const Spef& spef,
                                          const std::vector<const LibertyLibrary*>& written, double root_slew,
                                          const std::string& root_edge, const TransientOptions& options = {},
                                          const std::function<void(std::size_t)>& timed = {});

}  // namespace olct
