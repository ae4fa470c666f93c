// ----------------------------------------------------------------------
// stage_solve.cpp: stage delays and slews from the wire solver
// ----------------------------------------------------------------------
#include "mna/stage_solve.hpp"

#include <fmt/format.h>

#include <algorithm>

#include "liberty/arc.hpp"

namespace olct {

namespace {

Thresholds thresholds_of(const LibraryThresholds& header) {
  Thresholds thresholds;
  thresholds.lower = header.slew_lower;
  thresholds.middle = header.output_threshold;
  thresholds.upper = header.slew_upper;
  return thresholds;
}

// The root port's net has no cell, so its thresholds are those of the
// library that holds its first load
Thresholds port_thresholds(const TreeStage& stage, const std::vector<const LibertyLibrary*>& written) {
  for (const TreeLoad& load : stage.loads)
    for (const LibertyLibrary* library : written)
      if (library->find_cell(load.cell)) return thresholds_of(library_thresholds(*library));
  throw LibertyError(fmt::format("net {}: no written library holds a load of the root port", stage.net));
}

std::string stage_text(const TreeStage& stage, const std::string& net_edge) {
  if (stage.driver_instance.empty()) return fmt::format("net {} from the root port, {} edge", stage.net, net_edge);
  return fmt::format("net {} driven by {} ({}), {} edge", stage.net, stage.driver_instance, stage.driver_cell,
                     net_edge);
}

}  // namespace

// ----------------------------------------------------------------------
// One stage
// ----------------------------------------------------------------------

StageTiming time_stage(const TreeStage& stage, const Spef& spef, const std::vector<const LibertyLibrary*>& written,
                       const std::string& net_edge, double input_slew, const TransientOptions& options) {
  StageTiming timing;
  timing.stage = &stage;
  timing.net_edge = net_edge;
  timing.input_slew = input_slew;
  timing.reduction = reduce_stage(stage, spef, written, net_edge, input_slew);

  const SpefNet* net = spef.find_net(stage.net);
  if (!net) throw SolverError(fmt::format("{}: the SPEF holds no net {}", spef.path, stage.net));

  // source: the Thevenin driver, or an ideal ramp on the root port
  if (timing.reduction.driven) {
    ArcTables arc = stage_arc(stage, written);
    timing.input_edge = arc.input_edge(net_edge);
    timing.thresholds.lower = arc.slew_lower;
    timing.thresholds.middle = arc.output_threshold;
    timing.thresholds.upper = arc.slew_upper;
    timing.source.start = timing.reduction.thevenin.start;
    timing.source.ramp = timing.reduction.thevenin.ramp;
    timing.source.resistance = timing.reduction.thevenin.resistance;
  } else {
    timing.input_edge = net_edge;
    timing.thresholds = port_thresholds(stage, written);
    timing.source.ramp = input_slew / (timing.thresholds.upper - timing.thresholds.lower);
    timing.source.start = -timing.thresholds.middle * timing.source.ramp;
    timing.source.resistance = 0;
  }

  // transient of the whole net
  std::vector<std::string> pins;
  for (const TreeLoad& load : stage.loads) pins.push_back(load.instance + ":" + load.pin);
  try {
    RcNetwork network = network_from_spef(*net, driver_node(stage), load_pin_farads(stage, written, net_edge));
    timing.transient = solve_transient(network, timing.source, pins, timing.thresholds, options);
  } catch (const SolverError& error) {
    throw SolverError(fmt::format("{}: {}", stage_text(stage, net_edge), error.what()));
  }

  timing.cell_delay = timing.transient.source.delay;
  timing.driver_slew = timing.transient.source.slew;
  for (std::size_t k = 0; k < stage.loads.size(); ++k) {
    const PinCrossing& crossing = timing.transient.pins.at(k);
    LoadTiming load;
    load.node = pins[k];
    load.load = &stage.loads[k];
    load.interconnect = crossing.delay - timing.cell_delay;
    load.delay = timing.cell_delay + load.interconnect;
    load.slew = crossing.slew;
    timing.loads.push_back(load);
  }
  return timing;
}

// ----------------------------------------------------------------------
// Every stage of a tree
// ----------------------------------------------------------------------

std::vector<StageTiming> time_tree_stages(const ClockTree& tree, const Spef& spef,
                                          const std::vector<const LibertyLibrary*>& written, double root_slew,
                                          const std::string& root_edge, const TransientOptions& options,
                                          const std::function<void(std::size_t)>& timed) {
  if (root_edge != "rise" && root_edge != "fall")
    throw SolverError(fmt::format("root edge {} is neither rise nor fall", root_edge));

  std::vector<StageTiming> timings;
  timings.reserve(tree.stages.size());
  for (std::size_t index = 0; index < tree.stages.size(); ++index) {
    const TreeStage& stage = tree.stages[index];
    std::string net_edge = root_edge;
    double input_slew = root_slew;
    if (stage.parent >= 0) {
      if (std::size_t(stage.parent) >= index)
        throw SolverError(fmt::format("net {}: its parent stage comes after it in level order", stage.net));
      const StageTiming& parent = timings.at(std::size_t(stage.parent));
      auto feeding = std::find_if(parent.loads.begin(), parent.loads.end(), [&](const LoadTiming& load) {
        return load.load->instance == stage.driver_instance && load.load->pin == stage.driver_input;
      });
      if (feeding == parent.loads.end())
        throw SolverError(fmt::format("net {}: driver {} is not a load of net {}", stage.net, stage.driver_instance,
                                      parent.stage->net));
      input_slew = feeding->slew;
      ArcTables arc = stage_arc(stage, written);
      net_edge = parent.net_edge;
      if (arc.inverting()) net_edge = net_edge == "rise" ? "fall" : "rise";
    }
    timings.push_back(time_stage(stage, spef, written, net_edge, input_slew, options));
    if (timed) timed(index);
  }
  return timings;
}

}  // namespace olct
