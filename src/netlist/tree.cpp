// ----------------------------------------------------------------------
// tree.cpp: clock tree graph from a root port to the sinks
// ----------------------------------------------------------------------
#include "netlist/tree.hpp"

#include <map>
#include <set>

#include <fmt/format.h>

namespace olct {
namespace {

struct PinOnNet {
  std::size_t instance = 0;
  std::string pin;
};

class TreeBuilder {
 public:
  TreeBuilder(const VerilogModule& module, const std::vector<const LibertyLibrary*>& libraries)
      : module_(module), libraries_(libraries), cells_(module.instances.size(), nullptr) {
    for (std::size_t k = 0; k < module.instances.size(); ++k) {
      instance_index_.emplace(module.instances[k].name, k);
      for (const auto& [pin, net] : module.instances[k].connections)
        if (!net.empty()) pins_on_net_[net].push_back({k, pin});
    }
    for (const auto& port : module.ports) ports_.emplace(port.name, &port);
  }

  ClockTree build(const std::string& root_port) {
    auto found = ports_.find(root_port);
    if (found == ports_.end())
      throw NetlistError(fmt::format("{}: module {} has no port {}", module_.path, module_.name, root_port));
    const VerilogPort& port = *found->second;
    if (port.direction != "input")
      fail(port.line, fmt::format("root port {} is declared {}, not input", root_port, port.direction));

    check_open_clock_pins();

    ClockTree tree;
    tree.root_port = root_port;
    TreeStage root;
    root.net = root_port;
    root.driver_output = root_port;
    tree.stages.push_back(root);

    // Stages are appended while the loop runs, so it walks them breadth first
    for (std::size_t index = 0; index < tree.stages.size(); ++index) {
      const int line = index == 0 ? port.line : driver_line(tree.stages[index]);
      check_drivers(tree.stages[index], line);
      std::vector<TreeLoad> loads = loads_of(tree.stages[index], line);

      for (auto& load : loads) {
        if (load.sink) {
          ++tree.sink_count;
          continue;
        }
        TreeStage next = stage_through(load, tree.stages[index], static_cast<int>(index));
        if (next.net.empty()) {
          load.dummy = true;
          load.output = next.driver_output;
          continue;
        }
        load.next_stage = static_cast<int>(tree.stages.size());
        tree.stages.push_back(std::move(next));
      }
      tree.stages[index].loads = std::move(loads);
    }
    if (tree.sink_count == 0) fail(port.line, fmt::format("the clock tree from port {} reaches no sink", root_port));
    return tree;
  }

 private:
  [[noreturn]] void fail(int line, const std::string& message) const {
    throw NetlistError(fmt::format("{}:{}: {}", module_.path, line, message));
  }

  const LibertyCell* find_cell(std::size_t index) {
    if (cells_[index]) return cells_[index];
    for (const LibertyLibrary* library : libraries_)
      if (const LibertyCell* cell = library->find_cell(module_.instances[index].cell)) return cells_[index] = cell;
    return nullptr;
  }

  static const std::string* net_at(const VerilogInstance& instance, const std::string& pin) {
    for (const auto& [name, net] : instance.connections)
      if (name == pin) return net.empty() ? nullptr : &net;
    return nullptr;
  }

  // Open clock pins
  // A sink with an open clock pin, or a clock cell with an open input,
  // would drop out of the tree with everything below it, so both stop the
  // run. A clock cell is a combinational cell whose output reaches a clock
  // pin, found by walking back from every clock pin.
  void check_open_clock_pins() {
    // Where each clock net was met, for the message
    struct Origin {
      int line = 0;
      std::string what;
    };
    std::vector<std::string> pending;
    std::map<std::string, Origin> clock_nets;
    for (std::size_t index = 0; index < module_.instances.size(); ++index) {
      const LibertyCell* cell = find_cell(index);
      if (!cell || !cell->sequential) continue;
      const VerilogInstance& instance = module_.instances[index];
      for (const LibertyPin& pin : cell->pins) {
        if (!pin.clock) continue;
        const std::string* net = net_at(instance, pin.name);
        if (!net)
          fail(instance.line,
               fmt::format("clock pin {} of {} ({}) is left open", pin.name, instance.name, cell->name));
        if (module_.constants.count(*net))
          fail(instance.line, fmt::format("clock pin {} of {} ({}) is tied to constant {}", pin.name, instance.name,
                                          cell->name, *net));
        Origin origin{instance.line, fmt::format("clock pin {} of {} ({})", pin.name, instance.name, cell->name)};
        if (clock_nets.emplace(*net, origin).second) pending.push_back(*net);
      }
    }

    // Drivers: combinational cells, and anything else that may drive a net
    std::map<std::string, std::vector<std::size_t>> drivers;
    std::set<std::string> driven;
    for (const auto& port : module_.ports)
      if (port.direction != "output") driven.insert(port.name);
    for (std::size_t index = 0; index < module_.instances.size(); ++index) {
      const LibertyCell* cell = find_cell(index);
      const VerilogInstance& instance = module_.instances[index];
      if (!cell) {
        for (const auto& [pin, net] : instance.connections)
          if (!net.empty()) driven.insert(net);
        continue;
      }
      for (const LibertyPin& pin : cell->pins) {
        if (pin.direction != "output" && pin.direction != "inout") continue;
        const std::string* net = net_at(instance, pin.name);
        if (!net) continue;
        driven.insert(*net);
        if (!cell->sequential && pin.direction == "output") drivers[*net].push_back(index);
      }
    }

    std::set<std::size_t> checked;
    while (!pending.empty()) {
      std::string net = pending.back();
      pending.pop_back();
      if (!driven.count(net)) {
        const Origin& origin = clock_nets.at(net);
        fail(origin.line, fmt::format("{} is on net {}, which nothing drives", origin.what, net));
      }
      auto found = drivers.find(net);
      if (found == drivers.end()) continue;
      for (std::size_t index : found->second) {
        if (!checked.insert(index).second) continue;
        const VerilogInstance& instance = module_.instances[index];
        for (const LibertyPin& pin : cells_[index]->pins) {
          if (pin.direction != "input") continue;
          const std::string* input = net_at(instance, pin.name);
          if (!input)
            fail(instance.line, fmt::format("input {} of {} ({}) is left open, and its output {} reaches clock pins",
                                            pin.name, instance.name, cells_[index]->name, net));
          Origin origin{instance.line, fmt::format("input {} of {} ({})", pin.name, instance.name,
                                                   cells_[index]->name)};
          if (clock_nets.emplace(*input, origin).second) pending.push_back(*input);
        }
      }
    }
  }

  int driver_line(const TreeStage& stage) const {
    return module_.instances[instance_index_.at(stage.driver_instance)].line;
  }

  // A black box is allowed anywhere but on the tree
  const LibertyCell& cell_of(std::size_t index, const std::string& pin) {
    if (const LibertyCell* cell = find_cell(index)) return *cell;
    const VerilogInstance& instance = module_.instances[index];
    fail(instance.line, fmt::format("instance {} (cell {}) is on the clock tree at pin {}, but no loaded library "
                                    "holds cell {}",
                                    instance.name, instance.cell, pin, instance.cell));
  }

  const LibertyPin& pin_of(std::size_t index, const std::string& pin) {
    const LibertyCell& cell = cell_of(index, pin);
    const LibertyPin* found = cell.find_pin(pin);
    if (!found)
      fail(module_.instances[index].line,
           fmt::format("pin {} of instance {} is not a pin of cell {}", pin, module_.instances[index].name, cell.name));
    return *found;
  }

  // Any output pin other than the stage's own driver is a second driver
  void check_drivers(const TreeStage& stage, int line) {
    const bool root = stage.driver_instance.empty();

    // A port joined to the net by assign
    if (auto joined = module_.aliases.find(stage.net); joined != module_.aliases.end())
      for (const std::string& name : joined->second) {
        auto port = ports_.find(name);
        if (name == stage.net || port == ports_.end()) continue;
        if (port->second->direction != "input")
          fail(line, fmt::format("clock net {} leaves the module through {} port {}", stage.net,
                                 port->second->direction, name));
      }

    if (!root && ports_.count(stage.net)) {
      const VerilogPort& port = *ports_.at(stage.net);
      if (port.direction == "output")
        fail(line, fmt::format("clock net {} leaves the module through output port {}", stage.net, port.name));
      fail(line, fmt::format("net {} has two drivers: port {} ({}) and {}.{}", stage.net, port.name,
                             port.direction, stage.driver_instance, stage.driver_output));
    }
    auto found = pins_on_net_.find(stage.net);
    if (found == pins_on_net_.end()) fail(line, fmt::format("net {} on the clock tree has no loads", stage.net));

    for (const auto& [index, pin] : found->second) {
      const VerilogInstance& instance = module_.instances[index];
      if (!root && instance.name == stage.driver_instance && pin == stage.driver_output) continue;
      const LibertyPin& library_pin = pin_of(index, pin);
      if (library_pin.direction == "output")
        fail(instance.line,
             fmt::format("net {} has two drivers: {} and {}.{}", stage.net,
                         root ? fmt::format("port {}", stage.net)
                              : fmt::format("{}.{}", stage.driver_instance, stage.driver_output),
                         instance.name, pin));
    }
  }

  std::vector<TreeLoad> loads_of(const TreeStage& stage, int line) {
    std::vector<TreeLoad> loads;
    for (const auto& [index, pin] : pins_on_net_.at(stage.net)) {
      const VerilogInstance& instance = module_.instances[index];
      if (!stage.driver_instance.empty() && instance.name == stage.driver_instance && pin == stage.driver_output)
        continue;
      const LibertyCell& cell = cell_of(index, pin);
      const LibertyPin& library_pin = pin_of(index, pin);

      if (!reached_.insert(index).second)
        fail(instance.line, fmt::format("instance {} ({}) is reached twice by the clock, at pin {} on net {}",
                                        instance.name, cell.name, pin, stage.net));

      TreeLoad load;
      load.instance = instance.name;
      load.cell = cell.name;
      load.pin = pin;
      load.line = instance.line;
      if (cell.sequential) {
        if (!library_pin.clock)
          fail(instance.line, fmt::format("clock net {} reaches pin {} of {} ({}), which is not a clock pin",
                                          stage.net, pin, instance.name, cell.name));
        load.sink = true;
      } else if (library_pin.direction != "input") {
        fail(instance.line, fmt::format("clock net {} reaches pin {} of {} ({}), which is {}, not an input",
                                        stage.net, pin, instance.name, cell.name,
                                        library_pin.direction.empty() ? "without direction" : library_pin.direction));
      }
      loads.push_back(std::move(load));
    }
    if (loads.empty()) fail(line, fmt::format("net {} on the clock tree has no loads", stage.net));
    return loads;
  }

  // The stage behind the one output with a combinational arc from the
  // reached pin; a stage with no net is a dummy load
  TreeStage stage_through(const TreeLoad& load, const TreeStage& parent, int parent_index) {
    const std::size_t index = instance_index_.at(load.instance);
    const VerilogInstance& instance = module_.instances[index];
    const LibertyCell& cell = cell_of(index, load.pin);

    std::vector<const LibertyPin*> outputs;
    for (const auto& pin : cell.pins)
      if (pin.direction == "output" && pin.combinational_from(load.pin)) outputs.push_back(&pin);
    if (outputs.size() != 1)
      fail(instance.line, fmt::format("pin {} of {} ({}) on clock net {} has {} combinational arcs to an output; "
                                      "the clock tree needs exactly one",
                                      load.pin, instance.name, cell.name, parent.net, outputs.size()));
    const std::string& output = outputs.front()->name;

    TreeStage stage;
    const std::string* net = net_at(instance, output);
    if (!net || drives_nothing(*net, index, output)) {
      stage.driver_output = output;
      return stage;
    }

    stage.net = *net;
    stage.driver_instance = instance.name;
    stage.driver_cell = cell.name;
    stage.driver_input = load.pin;
    stage.driver_output = output;
    stage.level = parent.level + 1;
    stage.parent = parent_index;
    return stage;
  }

  // No other pin and no port on the net
  bool drives_nothing(const std::string& net, std::size_t driver, const std::string& output) const {
    if (ports_.count(net)) return false;
    auto found = pins_on_net_.find(net);
    if (found == pins_on_net_.end()) return true;
    for (const auto& [index, pin] : found->second)
      if (index != driver || pin != output) return false;
    return true;
  }

  const VerilogModule& module_;
  const std::vector<const LibertyLibrary*>& libraries_;
  std::vector<const LibertyCell*> cells_;
  std::map<std::string, std::vector<PinOnNet>> pins_on_net_;
  std::map<std::string, const VerilogPort*> ports_;
  std::map<std::string, std::size_t> instance_index_;
  std::set<std::size_t> reached_;
};

}  // namespace

ClockTree build_clock_tree(const VerilogModule& module, const std::vector<const LibertyLibrary*>& libraries,
                           const std::string& root_port) {
  return TreeBuilder(module, libraries).build(root_port);
}

namespace {

std::set<std::string> sinks_of(const ClockTree& tree) {
  std::set<std::string> sinks;
  for (const TreeStage& stage : tree.stages)
    for (const TreeLoad& load : stage.loads)
      if (load.sink) sinks.insert(load.instance + ":" + load.pin);
  return sinks;
}

}  // namespace

void compare_tree_sinks(const ClockTree& first, const std::string& first_path, const ClockTree& second,
                        const std::string& second_path) {
  const std::set<std::string> first_sinks = sinks_of(first), second_sinks = sinks_of(second);
  auto lacking = [](const std::set<std::string>& sinks, const std::string& path, const std::set<std::string>& other,
                    const std::string& other_path) {
    for (const std::string& sink : sinks)
      if (!other.count(sink))
        throw NetlistError(fmt::format("{}: sink {} is on the clock tree, but not on the tree of {} ({} and {} sinks)",
                                       path, sink, other_path, sinks.size(), other.size()));
  };
  lacking(first_sinks, first_path, second_sinks, second_path);
  lacking(second_sinks, second_path, first_sinks, first_path);
}

// ----------------------------------------------------------------------
// Kits and twins
// ----------------------------------------------------------------------

namespace {

const std::string kit_family = "sky130_fd_sc_";

// "hd" of sky130_fd_sc_hd__clkbuf_8, empty for another name
std::string kit_of_cell(const std::string& cell) {
  if (cell.rfind(kit_family, 0) != 0) return "";
  const std::size_t end = cell.find("__", kit_family.size());
  if (end == std::string::npos || end == kit_family.size()) return "";
  return cell.substr(kit_family.size(), end - kit_family.size());
}

const LibertyCell* cell_in(const std::vector<const LibertyLibrary*>& libraries, const std::string& name) {
  for (const LibertyLibrary* library : libraries)
    if (const LibertyCell* cell = library->find_cell(name)) return cell;
  return nullptr;
}

}  // namespace

std::string tree_kit(const ClockTree& tree, const std::string& path) {
  std::string kit, first;
  for (const TreeStage& stage : tree.stages) {
    for (const TreeLoad& load : stage.loads) {
      if (load.sink) continue;
      const std::string own = kit_of_cell(load.cell);
      if (own.empty())
        throw NetlistError(fmt::format("{}:{}: clock cell {} of {} is of no {}KIT__ library", path, load.line,
                                       load.cell, load.instance, kit_family));
      if (kit.empty()) {
        kit = own;
        first = load.instance;
      } else if (own != kit) {
        throw NetlistError(fmt::format("{}:{}: clock cell {} of {} is of kit {}, but {} is of kit {}", path,
                                       load.line, load.cell, load.instance, own, first, kit));
      }
    }
  }
  return kit;
}

ClockTree twin_tree(const ClockTree& tree, const std::string& path, const std::string& kit,
                    const std::vector<const LibertyLibrary*>& libraries) {
  ClockTree twin = tree;
  std::map<std::string, std::string> renamed;
  for (TreeStage& stage : twin.stages) {
    for (TreeLoad& load : stage.loads) {
      if (load.sink) continue;
      const std::string own = kit_of_cell(load.cell);
      const std::string name = kit_family + kit + load.cell.substr(kit_family.size() + own.size());
      const LibertyCell* from = cell_in(libraries, load.cell);
      const LibertyCell* to = cell_in(libraries, name);
      if (!to)
        throw NetlistError(fmt::format("{}:{}: clock cell {} of {} has no twin {} in the {} library", path,
                                       load.line, load.cell, load.instance, name, kit));
      if (!from)
        throw NetlistError(fmt::format("{}:{}: clock cell {} of {} is in no loaded library", path, load.line,
                                       load.cell, load.instance));

      // Same pins, same output functions
      bool same = from->pins.size() == to->pins.size();
      for (const LibertyPin& pin : from->pins) {
        const LibertyPin* other = to->find_pin(pin.name);
        same = same && other && other->direction == pin.direction && other->function == pin.function;
      }
      if (!same)
        throw NetlistError(fmt::format("{}:{}: clock cell {} of {} and its twin {} differ in pins or function",
                                       path, load.line, load.cell, load.instance, name));
      renamed[load.instance] = name;
      load.cell = name;
    }
  }
  for (TreeStage& stage : twin.stages)
    if (!stage.driver_instance.empty()) stage.driver_cell = renamed.at(stage.driver_instance);
  return twin;
}

}  // namespace olct
