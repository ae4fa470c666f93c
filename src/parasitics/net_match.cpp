// ----------------------------------------------------------------------
// net_match.cpp: clock nets of the netlist bound to SPEF nets
// ----------------------------------------------------------------------
#include "parasitics/net_match.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <unordered_map>
#include <utility>

#include <fmt/format.h>

namespace olct {
namespace {

// Instance and pin; the instance is empty for a port
using PinKey = std::pair<std::string, std::string>;

struct NetlistPin {
  std::string text;
  int line = 0;
};

class Binder {
 public:
  Binder(const VerilogModule& module, const Spef& spef) : module_(module), spef_(spef) {
    for (const SpefNet& net : spef.nets) {
      spef_nets_.emplace(net.name, &net);
      for (const SpefConnection& connection : net.connections)
        if (connection.kind == SpefConnection::Kind::pin)
          spef_pins_.emplace(PinKey{connection.instance, connection.pin}, std::make_pair(&net, &connection));
    }
    for (const VerilogInstance& instance : module.instances) instances_.emplace(instance.name, &instance);
    for (const VerilogPort& port : module.ports) ports_.emplace(port.name, &port);
    for (const auto& [representative, names] : module.aliases)
      for (const std::string& name : names) representatives_.emplace(name, representative);
  }

  void bind(TreeStage& stage) {
    const int line = stage_line(stage);
    const SpefNet& net = find_spef_net(stage.net, line);

    // Netlist pins
    std::map<PinKey, NetlistPin> pins;
    if (stage.driver_instance.empty()) {
      const std::string& port = stage.driver_output.empty() ? stage.net : stage.driver_output;
      pins.emplace(PinKey{"", port}, NetlistPin{"port " + port, line});
    } else {
      add_instance_pin(pins, stage.driver_instance, stage.driver_output);
    }
    for (const TreeLoad& load : stage.loads) {
      add_instance_pin(pins, load.instance, load.pin);
      if (load.dummy) check_dummy_output(load);
    }

    // SPEF pins against the netlist
    std::set<PinKey> spef_pins;
    for (const SpefConnection& connection : net.connections) {
      const bool port = connection.kind == SpefConnection::Kind::port;
      const PinKey key = port ? PinKey{"", connection.pin} : PinKey{connection.instance, connection.pin};
      const std::string text = port ? "port " + connection.pin : "pin " + pin_text(key);
      spef_pins.insert(key);
      if (!pins.count(key))
        fail_spef(connection.line, fmt::format("{} on SPEF net {} is not on clock net {} in {}", text, net.name,
                                               stage.net, module_.path));

      // A port's *D names the cell that drives it from outside the block
      if (port || connection.driving_cell.empty()) continue;
      const VerilogInstance& instance = *instances_.at(connection.instance);
      if (connection.driving_cell != instance.cell)
        fail_spef(connection.line, fmt::format("{} has *D cell {}, but the netlist's cell is {} ({}:{})", text,
                                               connection.driving_cell, instance.cell, module_.path, instance.line));
    }

    // Netlist pins against the SPEF
    for (const auto& [key, pin] : pins)
      if (!spef_pins.count(key))
        throw NetMatchError(fmt::format("{}:{}: {} of clock net {} is not on SPEF net {} in {}", module_.path,
                                        pin.line, pin.text, stage.net, net.name, spef_.path));

    stage.net = net.name;
  }

 private:
  [[noreturn]] void fail_spef(int line, const std::string& message) const {
    throw NetMatchError(fmt::format("{}:{}: {}", spef_.path, line, message));
  }

  std::string pin_text(const PinKey& key) const { return key.first + ":" + key.second; }

  // A dummy load's output must drive nothing in the SPEF either, or the
  // sinks of that net would drop out of the tree unseen
  void check_dummy_output(const TreeLoad& load) const {
    const auto found = spef_pins_.find(PinKey{load.instance, load.output});
    if (found == spef_pins_.end()) return;
    const SpefNet& net = *found->second.first;
    if (net.connections.size() < 2) return;
    fail_spef(found->second.second->line,
              fmt::format("pin {} on SPEF net {} drives {} other pins, but in {} the output of {} ({}) is open or "
                          "drives nothing, so the cell would be taken as a dummy load",
                          pin_text(PinKey{load.instance, load.output}), net.name, net.connections.size() - 1,
                          module_.path, load.instance, load.cell));
  }

  const VerilogInstance& instance(const std::string& name) const {
    const auto found = instances_.find(name);
    if (found == instances_.end())
      throw NetMatchError(
          fmt::format("{}:0: clock tree instance {} is not in module {}", module_.path, name, module_.name));
    return *found->second;
  }

  void add_instance_pin(std::map<PinKey, NetlistPin>& pins, const std::string& name, const std::string& pin) {
    const PinKey key{name, pin};
    pins.emplace(key, NetlistPin{"pin " + pin_text(key), instance(name).line});
  }

  // The root port's line, or the driver's
  int stage_line(const TreeStage& stage) const {
    if (!stage.driver_instance.empty()) return instance(stage.driver_instance).line;
    const auto found = ports_.find(stage.net);
    return found == ports_.end() ? 0 : found->second->line;
  }

  // The net's own name, then every name merged with it
  std::vector<std::string> names_of(const std::string& net) const {
    std::vector<std::string> names = {net};
    const auto representative = representatives_.find(net);
    const std::string& key = representative == representatives_.end() ? net : representative->second;
    const auto group = module_.aliases.find(key);
    if (group == module_.aliases.end()) return names;
    if (std::find(names.begin(), names.end(), key) == names.end()) names.push_back(key);
    for (const std::string& name : group->second)
      if (std::find(names.begin(), names.end(), name) == names.end()) names.push_back(name);
    return names;
  }

  const SpefNet& find_spef_net(const std::string& net, int line) const {
    const std::vector<std::string> names = names_of(net);
    std::vector<const SpefNet*> found;
    for (const std::string& name : names) {
      const auto match = spef_nets_.find(name);
      if (match != spef_nets_.end()) found.push_back(match->second);
    }

    if (found.empty()) {
      std::string tried;
      for (std::size_t k = 1; k < names.size(); ++k) tried += (k == 1 ? " (aliases " : ", ") + names[k];
      if (!tried.empty()) tried += ")";
      throw NetMatchError(
          fmt::format("{}:{}: clock net {} is not in SPEF {}{}", module_.path, line, net, spef_.path, tried));
    }
    if (found.size() > 1) {
      std::sort(found.begin(), found.end(),
                [](const SpefNet* first, const SpefNet* second) { return first->line < second->line; });
      fail_spef(found[1]->line, fmt::format("clock net {} matches two SPEF nets, {} (line {}) and {}", net,
                                            found[0]->name, found[0]->line, found[1]->name));
    }
    return *found.front();
  }

  const VerilogModule& module_;
  const Spef& spef_;
  std::unordered_map<std::string, const SpefNet*> spef_nets_;
  std::unordered_map<std::string, const VerilogInstance*> instances_;
  std::unordered_map<std::string, const VerilogPort*> ports_;
  std::unordered_map<std::string, std::string> representatives_;
  std::map<PinKey, std::pair<const SpefNet*, const SpefConnection*>> spef_pins_;
};

}  // namespace

// ----------------------------------------------------------------------
// Entry points
// ----------------------------------------------------------------------

void bind_clock_nets(ClockTree& tree, const VerilogModule& module, const Spef& spef) {
  Binder binder(module, spef);
  for (TreeStage& stage : tree.stages) binder.bind(stage);
}

Spef clock_nets_only(const Spef& spef, const ClockTree& tree) {
  std::set<std::string> wanted;
  for (const TreeStage& stage : tree.stages) wanted.insert(stage.net);

  Spef copy;
  copy.path = spef.path;
  copy.design = spef.design;
  copy.divider = spef.divider;
  copy.delimiter = spef.delimiter;
  copy.time_scale = spef.time_scale;
  copy.capacitance_scale = spef.capacitance_scale;
  copy.resistance_scale = spef.resistance_scale;
  copy.ports = spef.ports;

  for (const SpefNet& net : spef.nets) {
    if (!wanted.erase(net.name)) continue;
    copy.nets.push_back(net);
    for (const SpefCapacitor& capacitor : net.capacitors)
      if (capacitor.coupling()) ++copy.coupling_capacitors;
  }

  if (!wanted.empty())
    throw NetMatchError(fmt::format("{}:0: clock net {} of the tree is not a net of this SPEF", spef.path,
                                    *wanted.begin()));
  return copy;
}

}  // namespace olct
