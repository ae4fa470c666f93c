// ----------------------------------------------------------------------
// case_tree.cpp: a case's clock tree in one kit
// ----------------------------------------------------------------------
#include "netlist/case_tree.hpp"

#include <algorithm>

#include <fmt/format.h>

#include "netlist/verilog.hpp"
#include "parasitics/net_match.hpp"

namespace olct {

ClockTree load_case_tree(const CaseFiles& files, const ClockSettings& clock, const std::string& kit,
                         const std::vector<const LibertyLibrary*>& libraries, const Spef* spef,
                         VerilogModule* module_read) {
  const std::string path = files.netlist(kit);
  VerilogModule module = read_verilog(path);
  bool found = std::any_of(module.ports.begin(), module.ports.end(),
                           [&](const VerilogPort& port) { return port.name == clock.root_port; });
  if (!found)
    throw CaseError(fmt::format("{}: root_port {} is not a port of module {} in {}", clock.root_port_source,
                                clock.root_port, module.name, module.path));
  ClockTree tree = build_clock_tree(module, libraries, clock.root_port);

  // Kit of the clock cells
  const std::string own = tree_kit(tree, path);
  if (!own.empty() && own != kit) {
    if (files.shared.empty())
      throw NetlistError(fmt::format("{}: the clock cells are of kit {}, but the file is the {} netlist", path, own,
                                     kit));
    tree = twin_tree(tree, path, kit, libraries);
  }

  if (spef) bind_clock_nets(tree, module, *spef);
  if (module_read) *module_read = std::move(module);
  return tree;
}

}  // namespace olct
