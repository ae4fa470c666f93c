// ----------------------------------------------------------------------
// transient.cpp: MNA transient of one RC net driven by a ramp
// ----------------------------------------------------------------------
#include "mna/transient.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <unordered_map>

#include <Eigen/Sparse>
#include <Eigen/SparseCholesky>
#include <fmt/format.h>

#include "parasitics/pi.hpp"

namespace olct {
namespace {

using SparseMatrix = Eigen::SparseMatrix<double>;
using Factor = Eigen::SimplicialLDLT<SparseMatrix>;

constexpr std::size_t none = static_cast<std::size_t>(-1);
constexpr double picoseconds = 1e12;

[[noreturn]] void fail(const RcNetwork& network, const std::string& what) {
  throw SolverError(fmt::format("net {}: {}", network.name, what));
}

std::string percent(double fraction) { return fmt::format("{:g} %", 100 * fraction); }

// ----------------------------------------------------------------------
// Network checks
// ----------------------------------------------------------------------

void check_network(const RcNetwork& network) {
  if (network.nodes.empty()) fail(network, "the network holds no node");
  if (network.farads.size() != network.nodes.size())
    fail(network, fmt::format("{} node names but {} capacitances", network.nodes.size(), network.farads.size()));
  if (network.source >= network.nodes.size())
    fail(network, fmt::format("source index {} is past the last of {} nodes", network.source, network.nodes.size()));

  for (std::size_t node = 0; node < network.nodes.size(); ++node) {
    const double farads = network.farads[node];
    if (!std::isfinite(farads) || farads < 0)
      fail(network, fmt::format("node {} has {} F, below zero or not finite", network.nodes[node], farads));
  }

  for (const RcNetwork::Resistor& resistor : network.resistors) {
    if (resistor.a >= network.nodes.size() || resistor.b >= network.nodes.size())
      fail(network, fmt::format("resistor {} joins nodes {} and {}, past the last of {} nodes", resistor.id,
                                resistor.a, resistor.b, network.nodes.size()));
    if (resistor.a == resistor.b)
      fail(network, fmt::format("resistor {} joins node {} to itself", resistor.id, network.nodes[resistor.a]));
    if (!std::isfinite(resistor.ohms) || resistor.ohms <= 0)
      fail(network, fmt::format("resistor {} ({} {}) has {} ohm, at or below zero or not finite", resistor.id,
                                network.nodes[resistor.a], network.nodes[resistor.b], resistor.ohms));
  }

  // Reach from the source
  // An unreached node would leave the matrix singular, so it is named here
  // rather than left to the factorisation.
  std::vector<std::vector<std::size_t>> adjacent(network.nodes.size());
  for (const RcNetwork::Resistor& resistor : network.resistors) {
    adjacent[resistor.a].push_back(resistor.b);
    adjacent[resistor.b].push_back(resistor.a);
  }
  std::vector<bool> reached(network.nodes.size(), false);
  std::vector<std::size_t> stack = {network.source};
  reached[network.source] = true;
  while (!stack.empty()) {
    const std::size_t node = stack.back();
    stack.pop_back();
    for (std::size_t other : adjacent[node]) {
      if (reached[other]) continue;
      reached[other] = true;
      stack.push_back(other);
    }
  }
  for (std::size_t node = 0; node < network.nodes.size(); ++node)
    if (!reached[node])
      fail(network, fmt::format("node {} is not reached from source {} through resistors", network.nodes[node],
                                network.nodes[network.source]));
}

void check_source_resistance(const RcNetwork& network, double resistance) {
  if (!std::isfinite(resistance) || resistance < 0)
    fail(network, fmt::format("source resistance {} ohm is below zero or not finite", resistance));
}

// ----------------------------------------------------------------------
// Nodal system
// ----------------------------------------------------------------------

// G, C and the source's input vector b over the unknowns. An ideal source
// holds its node, which leaves the unknowns and feeds its neighbours
// through b. Above zero ohm every node is unknown and b is 1 / R at the
// source.
struct NodalSystem {
  std::vector<std::size_t> unknown;  // per node, none for a held source
  std::vector<std::size_t> node;     // per unknown
  SparseMatrix conductance;
  Eigen::VectorXd farads;
  Eigen::VectorXd input;
};

NodalSystem nodal_system(const RcNetwork& network, double source_resistance) {
  NodalSystem system;
  const bool held = source_resistance == 0;
  system.unknown.assign(network.nodes.size(), none);
  for (std::size_t node = 0; node < network.nodes.size(); ++node) {
    if (held && node == network.source) continue;
    system.unknown[node] = system.node.size();
    system.node.push_back(node);
  }

  const auto size = static_cast<Eigen::Index>(system.node.size());
  system.farads.resize(size);
  system.input = Eigen::VectorXd::Zero(size);
  for (Eigen::Index k = 0; k < size; ++k) system.farads(k) = network.farads[system.node[k]];

  // Parallel resistors sum, because the triplets add on assembly
  std::vector<Eigen::Triplet<double>> entries;
  entries.reserve(4 * network.resistors.size() + 1);
  for (const RcNetwork::Resistor& resistor : network.resistors) {
    const double g = 1 / resistor.ohms;
    const std::size_t a = system.unknown[resistor.a];
    const std::size_t b = system.unknown[resistor.b];
    if (a != none) entries.emplace_back(a, a, g);
    if (b != none) entries.emplace_back(b, b, g);
    if (a != none && b != none) {
      entries.emplace_back(a, b, -g);
      entries.emplace_back(b, a, -g);
    } else if (a != none) {
      system.input(a) += g;
    } else {
      system.input(b) += g;
    }
  }
  if (!held) {
    const std::size_t source = system.unknown[network.source];
    entries.emplace_back(source, source, 1 / source_resistance);
    system.input(source) += 1 / source_resistance;
  }

  system.conductance.resize(size, size);
  system.conductance.setFromTriplets(entries.begin(), entries.end());
  return system;
}

void factor(Factor& solver, const SparseMatrix& matrix, const RcNetwork& network, const char* what) {
  solver.compute(matrix);
  if (solver.info() != Eigen::Success) fail(network, fmt::format("{} did not factor", what));
}

std::vector<double> delays_of(const RcNetwork& network, const NodalSystem& system) {
  std::vector<double> delays(network.nodes.size(), 0);
  if (system.node.empty()) return delays;

  Factor solver;
  factor(solver, system.conductance, network, "the conductance matrix");
  const Eigen::VectorXd first = solver.solve(system.farads);
  if (solver.info() != Eigen::Success) fail(network, "the Elmore solve failed");
  for (std::size_t k = 0; k < system.node.size(); ++k) delays[system.node[k]] = first(static_cast<Eigen::Index>(k));
  return delays;
}

// ----------------------------------------------------------------------
// Crossings
// ----------------------------------------------------------------------

// First crossing of the lower, middle and upper fraction at one node
struct Watch {
  std::size_t unknown = 0;
  std::array<double, 3> levels{};
  std::array<double, 3> times{};
  int found = 0;

  // Levels rise in order and the voltage starts at zero, so the next one
  // not yet found is the only one that can be crossed first
  void update(double before, double after, double time_before, double time_after) {
    while (found < 3 && after >= levels[found]) {
      const double level = levels[found];
      times[found] = time_before + (time_after - time_before) * (level - before) / (after - before);
      ++found;
    }
  }
};

PinCrossing crossing_of(const std::string& node, const std::array<double, 3>& times, double elmore) {
  PinCrossing crossing;
  crossing.node = node;
  crossing.delay = times[1];
  crossing.slew = times[2] - times[0];
  crossing.elmore = elmore;
  return crossing;
}

}  // namespace

// ----------------------------------------------------------------------
// RcNetwork
// ----------------------------------------------------------------------

std::size_t RcNetwork::node(const std::string& wanted) const {
  const auto found = std::find(nodes.begin(), nodes.end(), wanted);
  if (found == nodes.end()) {
    const auto alias = aliases.find(wanted);
    if (alias != aliases.end()) return alias->second;
    throw SolverError(fmt::format("net {}: no node {}", name, wanted));
  }
  return static_cast<std::size_t>(found - nodes.begin());
}

// ----------------------------------------------------------------------
// Elmore delays
// ----------------------------------------------------------------------

std::vector<double> elmore_delays(const RcNetwork& network, double source_resistance) {
  check_network(network);
  check_source_resistance(network, source_resistance);
  return delays_of(network, nodal_system(network, source_resistance));
}

// ----------------------------------------------------------------------
// Transient
// ----------------------------------------------------------------------

TransientResult solve_transient(const RcNetwork& network, const RampSource& source,
                                const std::vector<std::string>& pins, const Thresholds& thresholds,
                                const TransientOptions& options) {
  // Arguments
  check_network(network);
  check_source_resistance(network, source.resistance);
  if (!std::isfinite(source.start)) fail(network, fmt::format("ramp start {} s is not finite", source.start));
  if (!std::isfinite(source.ramp) || source.ramp < 0)
    fail(network, fmt::format("ramp {} s is below zero or not finite", source.ramp));
  if (options.steps < 1) fail(network, fmt::format("step count {} is below 1", options.steps));
  if (!(thresholds.lower > 0 && thresholds.lower < thresholds.middle && thresholds.middle < thresholds.upper &&
        thresholds.upper < 1))
    fail(network, fmt::format("thresholds {} {} {} are not 0 < lower < middle < upper < 1", thresholds.lower,
                              thresholds.middle, thresholds.upper));

  std::vector<std::size_t> pin_nodes;
  pin_nodes.reserve(pins.size());
  for (const std::string& pin : pins) {
    const auto found = std::find(network.nodes.begin(), network.nodes.end(), pin);
    const auto alias = network.aliases.find(pin);
    if (found != network.nodes.end())
      pin_nodes.push_back(static_cast<std::size_t>(found - network.nodes.begin()));
    else if (alias != network.aliases.end() && alias->second < network.nodes.size())
      pin_nodes.push_back(alias->second);
    else
      fail(network, fmt::format("pin {} is not a node of the net", pin));
  }

  // Window
  const NodalSystem system = nodal_system(network, source.resistance);
  const std::vector<double> elmore = delays_of(network, system);

  TransientResult result;
  result.largest_elmore = *std::max_element(elmore.begin(), elmore.end());
  result.steps = options.steps;
  result.window_end = options.window_end;
  if (options.window_end == 0) {
    result.window_end = source.start + source.ramp + 10 * result.largest_elmore;
    if (!(result.window_end > source.start))
      fail(network, "the default window is empty, because the ramp is 0 and no node has an Elmore delay");
  }
  if (!std::isfinite(result.window_end) || !(result.window_end > source.start))
    fail(network, fmt::format("window end {:.6g} ps is not after the ramp's start {:.6g} ps",
                              result.window_end * picoseconds, source.start * picoseconds));
  const double step = (result.window_end - source.start) / options.steps;
  result.step = step;

  const std::array<double, 3> levels = {thresholds.lower, thresholds.middle, thresholds.upper};
  const auto ramp_value = [&](double time) {
    if (source.ramp == 0) return time > source.start ? 1.0 : 0.0;
    return std::clamp((time - source.start) / source.ramp, 0.0, 1.0);
  };

  // Nodes to watch
  // One watch per node, shared by pins that repeat, so the order in which
  // pins are asked cannot change a value.
  std::unordered_map<std::size_t, std::size_t> watch_of;
  std::vector<Watch> watches;
  const auto watch = [&](std::size_t node) {
    if (system.unknown[node] == none || watch_of.count(node)) return;
    watch_of.emplace(node, watches.size());
    Watch fresh;
    fresh.unknown = system.unknown[node];
    fresh.levels = levels;
    watches.push_back(fresh);
  };
  watch(network.source);
  for (std::size_t node : pin_nodes) watch(node);

  // Matrices
  const Eigen::Index size = static_cast<Eigen::Index>(system.node.size());
  const Eigen::VectorXd companion = 2 * system.farads / step;
  Eigen::VectorXd voltage = Eigen::VectorXd::Zero(size);
  if (size > 0) {
    SparseMatrix system_matrix = system.conductance;
    for (Eigen::Index k = 0; k < size; ++k) system_matrix.coeffRef(k, k) += companion(k);
    system_matrix.makeCompressed();
    Factor solver;
    factor(solver, system_matrix, network, "the matrix 2C/h + G");
    SparseMatrix history = -system.conductance;
    for (Eigen::Index k = 0; k < size; ++k) history.coeffRef(k, k) += companion(k);

    const auto advance = [&](const Eigen::VectorXd& next, double time_before, double time_after) {
      for (Watch& node : watches) node.update(voltage(node.unknown), next(node.unknown), time_before, time_after);
      voltage = next;
    };
    const auto finished = [&] {
      return std::all_of(watches.begin(), watches.end(), [](const Watch& node) { return node.found == 3; });
    };

    int first = 0;
    if (source.ramp == 0) {
      // Step start
      // A step leaves nodes without capacitance out of balance at the start,
      // which the trapezoidal rule would carry as an undamped alternation.
      // The first step is therefore two backward-Euler half steps, which
      // need no other matrix than 2C/h + G.
      const double middle = source.start + 0.5 * step;
      advance(solver.solve(companion.cwiseProduct(voltage) + system.input), source.start, middle);
      advance(solver.solve(companion.cwiseProduct(voltage) + system.input), middle, source.start + step);
      first = 1;
    }

    // Trapezoidal steps
    for (int n = first; n < options.steps && !finished(); ++n) {
      const double time_before = source.start + n * step;
      const double time_after = source.start + (n + 1) * step;
      const double drive = ramp_value(time_before) + ramp_value(time_after);
      advance(solver.solve(history * voltage + drive * system.input), time_before, time_after);
    }
    if (solver.info() != Eigen::Success) fail(network, "a transient solve failed");
  }

  // Results
  const auto times_of = [&](std::size_t node, const char* role) {
    if (system.unknown[node] == none) {
      std::array<double, 3> times{};
      for (int k = 0; k < 3; ++k) times[k] = source.start + levels[k] * source.ramp;
      return times;
    }
    const Watch& seen = watches[watch_of.at(node)];
    if (seen.found < 3)
      fail(network, fmt::format("{} {} has not crossed {} at the window's end, {:.6g} ps (it reached {:.4g} %)",
                                role, network.nodes[node], percent(levels[2]), result.window_end * picoseconds,
                                100 * voltage(seen.unknown)));
    return seen.times;
  };

  result.source = crossing_of(network.nodes[network.source], times_of(network.source, "source node"),
                              elmore[network.source]);
  result.pins.reserve(pin_nodes.size());
  for (std::size_t k = 0; k < pin_nodes.size(); ++k) {
    const std::size_t node = pin_nodes[k];
    result.pins.push_back(crossing_of(pins[k], times_of(node, "pin"), elmore[node]));
  }
  return result;
}

// ----------------------------------------------------------------------
// Network of a SPEF net
// ----------------------------------------------------------------------

RcNetwork network_from_spef(const SpefNet& net, const std::string& root,
                            const std::map<std::string, double>& pin_farads) {
  RcNetwork network;
  network.name = net.name;

  std::vector<std::string> grounded;
  try {
    grounded = capacitor_nodes(net);
  } catch (const PiError& error) {
    throw SolverError(error.what());
  }

  for (const SpefCapacitor& capacitor : net.capacitors)
    if (!std::isfinite(capacitor.farads) || capacitor.farads < 0)
      fail(network, fmt::format("capacitor {} on line {} has {} F, below zero or not finite", capacitor.id,
                                capacitor.line, capacitor.farads));
  for (const auto& [pin, farads] : pin_farads)
    if (!std::isfinite(farads) || farads < 0)
      fail(network, fmt::format("load pin {} has {} F, below zero or not finite", pin, farads));

  // Net without resistors
  // Every node of such a net is at one potential, so it becomes the root
  // alone with all of the capacitance, and each load pin an alias of the
  // root. A load pin must still be a node or a connection of the net.
  if (net.resistors.empty()) {
    double farads = 0;
    for (const SpefCapacitor& capacitor : net.capacitors) farads += capacitor.farads;
    for (const auto& [pin, load] : pin_farads) {
      const bool on_net =
          pin == root || std::find(grounded.begin(), grounded.end(), pin) != grounded.end() ||
          std::any_of(net.connections.begin(), net.connections.end(),
                      [&](const SpefConnection& connection) { return connection.name == pin; });
      if (!on_net) fail(network, fmt::format("load pin {} is not a node of the net", pin));
      farads += load;
      if (pin != root) network.aliases[pin] = 0;
    }
    network.nodes.push_back(root);
    network.farads.push_back(farads);
    return network;
  }

  // Nodes in order of first appearance
  std::unordered_map<std::string, std::size_t> index;
  const auto add = [&](const std::string& name) {
    const auto [found, fresh] = index.emplace(name, network.nodes.size());
    if (fresh) {
      network.nodes.push_back(name);
      network.farads.push_back(0);
    }
    return found->second;
  };
  add(root);
  for (const SpefResistor& resistor : net.resistors) {
    network.resistors.push_back({add(resistor.node1), add(resistor.node2), resistor.ohms, resistor.id});
  }
  for (std::size_t k = 0; k < net.capacitors.size(); ++k) network.farads[add(grounded[k])] += net.capacitors[k].farads;

  // Root and loads
  // The root is added first to fix its index, so it is checked against
  // the nodes that resistors and capacitors name.
  const auto named = [&](const std::string& name) {
    return std::any_of(net.resistors.begin(), net.resistors.end(),
                       [&](const SpefResistor& resistor) {
                         return resistor.node1 == name || resistor.node2 == name;
                       }) ||
           std::find(grounded.begin(), grounded.end(), name) != grounded.end();
  };
  if (!named(root)) fail(network, fmt::format("root {} is not a node of the net", root));
  for (const auto& [pin, farads] : pin_farads) {
    const auto found = index.find(pin);
    if (found == index.end())
      fail(network, fmt::format("load pin {} is not a node of the net", pin));
    network.farads[found->second] += farads;
  }

  network.source = 0;
  return network;
}

}  // namespace olct
