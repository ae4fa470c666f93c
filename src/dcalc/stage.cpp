// ----------------------------------------------------------------------
// stage.cpp: reduction of every stage of a clock tree
// ----------------------------------------------------------------------
#include "dcalc/stage.hpp"

#include <fmt/format.h>

namespace olct {

TimingLibraries read_timing_libraries(const std::string& folder, const Corner& corner) {
  TimingLibraries timing;
  for (const char* kit : {"hd", "hdll"})
    timing.libraries.push_back(read_liberty(fmt::format("{}/olclocktree_{}__{}.lib", folder, kit, corner.name)));
  for (const LibertyLibrary& library : timing.libraries) timing.written.push_back(&library);
  return timing;
}

std::string driver_node(const TreeStage& stage) {
  if (stage.driver_instance.empty()) return stage.driver_output.empty() ? stage.net : stage.driver_output;
  return stage.driver_instance + ":" + stage.driver_output;
}

namespace {

const LibertyCell* find_cell(const std::vector<const LibertyLibrary*>& libraries, const std::string& name,
                             const LibertyLibrary** owner = nullptr) {
  for (const LibertyLibrary* library : libraries) {
    if (const LibertyCell* cell = library->find_cell(name)) {
      if (owner) *owner = library;
      return cell;
    }
  }
  return nullptr;
}

}  // namespace

std::map<std::string, double> load_pin_farads(const TreeStage& stage,
                                              const std::vector<const LibertyLibrary*>& libraries,
                                              const std::string& net_edge) {
  if (net_edge != "rise" && net_edge != "fall")
    throw LibertyError(fmt::format("net {}: edge {} is neither rise nor fall", stage.net, net_edge));

  std::map<std::string, double> farads;
  for (const TreeLoad& load : stage.loads) {
    const LibertyCell* cell = find_cell(libraries, load.cell);
    if (!cell)
      throw LibertyError(fmt::format("net {}: load {} ({}) is in none of the libraries read", stage.net,
                                     load.instance, load.cell));
    const LibertyPin* pin = cell->find_pin(load.pin);
    if (!pin)
      throw LibertyError(
          fmt::format("net {}: load {} ({}) has no pin {} in its library", stage.net, load.instance, load.cell, load.pin));
    farads[load.instance + ":" + load.pin] = net_edge == "rise" ? pin->rise_capacitance : pin->fall_capacitance;
  }
  return farads;
}

ArcTables stage_arc(const TreeStage& stage, const std::vector<const LibertyLibrary*>& libraries) {
  const LibertyLibrary* owner = nullptr;
  if (!find_cell(libraries, stage.driver_cell, &owner))
    throw LibertyError(fmt::format("net {}: driver {} ({}) is in none of the libraries read", stage.net,
                                   stage.driver_instance, stage.driver_cell));
  return read_arc(*owner, stage.driver_cell, stage.driver_input, stage.driver_output);
}

StageReduction reduce_stage(const TreeStage& stage, const Spef& spef,
                            const std::vector<const LibertyLibrary*>& libraries, const std::string& net_edge,
                            double input_slew) {
  const SpefNet* net = spef.find_net(stage.net);
  if (!net) throw PiError(fmt::format("{}: the SPEF holds no net {}", spef.path, stage.net));

  StageReduction reduction;
  reduction.net = stage.net;
  reduction.driver_instance = stage.driver_instance;
  reduction.driver_cell = stage.driver_cell;
  reduction.edge = net_edge;
  reduction.input_slew = input_slew;
  reduction.pi = pi_from_moments(net_moments(*net, driver_node(stage), load_pin_farads(stage, libraries, net_edge)));
  if (stage.driver_instance.empty()) return reduction;

  // errors from here name the stage, since the tables do not know the net
  try {
    ArcTables arc = stage_arc(stage, libraries);
    reduction.driven = true;
    reduction.ceff = effective_capacitance(arc, net_edge, input_slew, reduction.pi);
    reduction.thevenin = fit_thevenin(arc, net_edge, input_slew, reduction.ceff.ceff_delay);
  } catch (const LookupError& error) {
    throw LookupError(fmt::format("net {} driven by {} ({}), {} edge: {}", stage.net, stage.driver_instance,
                                  stage.driver_cell, net_edge, error.what()));
  } catch (const ConvergenceError& error) {
    throw ConvergenceError(fmt::format("net {} driven by {} ({}), {} edge: {}", stage.net, stage.driver_instance,
                                       stage.driver_cell, net_edge, error.what()));
  }
  return reduction;
}

}  // namespace olct
