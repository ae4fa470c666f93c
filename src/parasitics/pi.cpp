// ----------------------------------------------------------------------
// pi.cpp: admittance moments and the pi model of a tree net
// ----------------------------------------------------------------------
#include "parasitics/pi.hpp"

#include <algorithm>
#include <cmath>
#include <unordered_map>
#include <utility>
#include <vector>

#include <fmt/format.h>

namespace olct {
namespace {

constexpr std::size_t none = static_cast<std::size_t>(-1);

// A net's nodes, each with its capacitance and the SPEF line it first appears on
class NodeTable {
 public:
  std::size_t add(const std::string& name, int line) {
    const auto [found, fresh] = index_.emplace(name, names_.size());
    if (fresh) {
      names_.push_back(name);
      lines_.push_back(line);
      farads_.push_back(0);
    }
    return found->second;
  }

  std::size_t find(const std::string& name) const {
    const auto found = index_.find(name);
    return found == index_.end() ? none : found->second;
  }

  std::size_t size() const { return names_.size(); }
  const std::string& name(std::size_t node) const { return names_[node]; }
  int line(std::size_t node) const { return lines_[node]; }
  double& farads(std::size_t node) { return farads_[node]; }
  const std::vector<double>& farads() const { return farads_; }

 private:
  std::unordered_map<std::string, std::size_t> index_;
  std::vector<std::string> names_;
  std::vector<int> lines_;
  std::vector<double> farads_;
};

struct Edge {
  std::size_t resistor;
  std::size_t other;
};

std::string resistor_text(const SpefResistor& resistor) {
  return fmt::format("resistor {} ({} {}) on line {}", resistor.id, resistor.node1, resistor.node2, resistor.line);
}

std::string capacitor_text(const SpefCapacitor& capacitor) {
  if (capacitor.coupling())
    return fmt::format("capacitor {} ({} {}) on line {}", capacitor.id, capacitor.node1, capacitor.node2,
                       capacitor.line);
  return fmt::format("capacitor {} ({}) on line {}", capacitor.id, capacitor.node1, capacitor.line);
}

[[noreturn]] void fail(const SpefNet& net, const std::string& what) {
  throw PiError(fmt::format("net {}: {}", net.name, what));
}

[[noreturn]] void refuse(const Moments& moments, const std::string& why) {
  throw PiError(fmt::format("moments y1 {:.6g} F, y2 {:.6g} F^2 ohm, y3 {:.6g} F^3 ohm^2 come from no RC tree: {}",
                            moments.y1, moments.y2, moments.y3, why));
}

}  // namespace

// ----------------------------------------------------------------------
// Moments
// ----------------------------------------------------------------------

namespace {

// Every node of the net: connections, coordinates, resistor ends and
// ground capacitors, each with the SPEF line it first appears on
NodeTable collect_nodes(const SpefNet& net) {
  NodeTable nodes;
  for (const SpefConnection& connection : net.connections) nodes.add(connection.name, connection.line);
  for (const SpefNodeCoordinate& coordinate : net.coordinates) nodes.add(coordinate.node, coordinate.line);
  for (const SpefResistor& resistor : net.resistors) {
    nodes.add(resistor.node1, resistor.line);
    nodes.add(resistor.node2, resistor.line);
  }
  for (const SpefCapacitor& capacitor : net.capacitors)
    if (!capacitor.coupling()) nodes.add(capacitor.node1, capacitor.line);
  return nodes;
}

// The node a capacitor counts at: its own, or for a coupling capacitor the
// end that lies on this net
std::size_t grounded_node(const NodeTable& nodes, const SpefNet& net, const SpefCapacitor& capacitor) {
  std::size_t node = nodes.find(capacitor.node1);
  if (node == none && capacitor.coupling()) node = nodes.find(capacitor.node2);
  if (node == none) fail(net, fmt::format("coupling {} has neither node on the net", capacitor_text(capacitor)));
  return node;
}

}  // namespace

std::vector<std::string> capacitor_nodes(const SpefNet& net) {
  const NodeTable nodes = collect_nodes(net);
  std::vector<std::string> grounded;
  grounded.reserve(net.capacitors.size());
  for (const SpefCapacitor& capacitor : net.capacitors) grounded.push_back(nodes.name(grounded_node(nodes, net, capacitor)));
  return grounded;
}

Moments net_moments(const SpefNet& net, const std::string& root, const std::map<std::string, double>& pin_farads) {
  NodeTable nodes = collect_nodes(net);

  std::vector<std::pair<std::size_t, std::size_t>> ends;
  ends.reserve(net.resistors.size());
  for (const SpefResistor& resistor : net.resistors) {
    if (!std::isfinite(resistor.ohms) || resistor.ohms < 0)
      fail(net, fmt::format("{} has {} ohm, below zero or not finite", resistor_text(resistor), resistor.ohms));
    ends.emplace_back(nodes.find(resistor.node1), nodes.find(resistor.node2));
  }

  // Capacitance at each node
  for (const SpefCapacitor& capacitor : net.capacitors) {
    if (!std::isfinite(capacitor.farads) || capacitor.farads < 0)
      fail(net, fmt::format("{} has {} F, below zero or not finite", capacitor_text(capacitor), capacitor.farads));
    nodes.farads(grounded_node(nodes, net, capacitor)) += capacitor.farads;
  }

  for (const auto& [name, farads] : pin_farads) {
    const std::size_t node = nodes.find(name);
    if (node == none) fail(net, fmt::format("load pin {} is not a node of the net", name));
    if (!std::isfinite(farads) || farads < 0)
      fail(net, fmt::format("load pin {} has {} F, below zero or not finite", name, farads));
    nodes.farads(node) += farads;
  }

  const std::size_t root_node = nodes.find(root);
  if (root_node == none) fail(net, fmt::format("root {} is not a node of the net", root));

  // Tree from the root
  std::vector<std::vector<Edge>> adjacent(nodes.size());
  for (std::size_t k = 0; k < ends.size(); ++k) {
    adjacent[ends[k].first].push_back({k, ends[k].second});
    adjacent[ends[k].second].push_back({k, ends[k].first});
  }

  // Depth first with an explicit stack, so a long ladder cannot overflow the call stack
  std::vector<std::size_t> order;
  std::vector<std::size_t> parent(nodes.size(), none);
  std::vector<std::size_t> parent_resistor(nodes.size(), none);
  std::vector<bool> reached(nodes.size(), false);
  order.reserve(nodes.size());
  std::vector<std::size_t> stack = {root_node};
  reached[root_node] = true;
  while (!stack.empty()) {
    const std::size_t node = stack.back();
    stack.pop_back();
    order.push_back(node);
    for (const Edge& edge : adjacent[node]) {
      if (edge.resistor == parent_resistor[node]) continue;
      if (reached[edge.other])
        fail(net, fmt::format("{} closes a resistor loop", resistor_text(net.resistors[edge.resistor])));
      reached[edge.other] = true;
      parent[edge.other] = node;
      parent_resistor[edge.other] = edge.resistor;
      stack.push_back(edge.other);
    }
  }

  for (std::size_t node = 0; node < nodes.size(); ++node) {
    if (!reached[node])
      fail(net, fmt::format("node {} (line {}) is not reached from root {} through resistors", nodes.name(node),
                            nodes.line(node), root));
  }

  // Downstream capacitance
  const std::vector<double>& farads = nodes.farads();
  std::vector<double> downstream(farads);
  for (auto node = order.rbegin(); node != order.rend(); ++node)
    if (parent[*node] != none) downstream[parent[*node]] += downstream[*node];

  // First voltage moments
  std::vector<double> first(nodes.size(), 0);
  for (std::size_t node : order)
    if (parent[node] != none)
      first[node] = first[parent[node]] - net.resistors[parent_resistor[node]].ohms * downstream[node];

  // Because R_kj is symmetric, y3 = sum C_k m2_k equals sum C_k m1_k^2.
  // The second form adds terms of one sign and needs no second moments.
  Moments moments;
  for (std::size_t node = 0; node < nodes.size(); ++node) {
    moments.y1 += farads[node];
    moments.y2 += farads[node] * first[node];
    moments.y3 += farads[node] * first[node] * first[node];
  }
  return moments;
}

// ----------------------------------------------------------------------
// Pi model
// ----------------------------------------------------------------------

PiModel pi_from_moments(const Moments& moments) {
  const double y1 = moments.y1;
  const double y2 = moments.y2;
  const double y3 = moments.y3;

  // Moment signs
  if (!std::isfinite(y1) || !std::isfinite(y2) || !std::isfinite(y3)) refuse(moments, "a moment is not finite");
  if (y1 < 0) refuse(moments, "y1 is below zero");
  if (y2 > 0) refuse(moments, "y2 is above zero");
  if (y3 < 0) refuse(moments, "y3 is below zero");

  PiModel pi;
  if (y2 == 0) {
    if (y3 != 0) refuse(moments, "y3 is not zero while y2 is");
    pi.c_near = y1;
    pi.lumped = true;
    pi.note = "no resistance carries capacitance (y2 = 0), so the load is lumped at the root";
    return pi;
  }
  if (y3 == 0) refuse(moments, "y3 is zero while y2 is not");

  // Written as products of ratios to keep the powers of femtofarads in range
  const double ratio = y2 / y3;
  pi.c_far = y2 * ratio;
  pi.resistance = -1 / (y2 * ratio * ratio);

  // A tree has y2^2 <= y1 y3 (Cauchy-Schwarz), so c_far never exceeds y1.
  // A net with all of its capacitance behind one resistor meets the bound
  // exactly, and rounding then leaves c_near a few ulps below zero.
  const double c_near = y1 - pi.c_far;
  if (c_near < -1e-12 * y1) refuse(moments, fmt::format("y2^2 / y3 = {:.6g} F exceeds y1", pi.c_far));
  pi.c_near = std::max(c_near, 0.0);
  return pi;
}

}  // namespace olct
