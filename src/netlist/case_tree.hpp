// ----------------------------------------------------------------------
// case_tree.hpp: a case's clock tree in one kit
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "liberty/reader.hpp"
#include "netlist/case.hpp"
#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "spef/spef.hpp"

namespace olct {

// Reads the kit's netlist (or the case's one netlist), checks that the root
// port of clock.toml is a port of it, and traces the tree. A netlist of the
// other kit is turned into this kit's tree by twin_tree. With a SPEF, every
// stage is bound to its SPEF net and the pins of both files are compared
// (bind_clock_nets). module_read, when given, receives the netlist. Throws CaseError for a root port that the netlist
// lacks, naming clock.toml's line, and NetlistError for a netlist whose
// clock cells are of another kit than its name says.
ClockTree load_case_tree(const CaseFiles& files, const ClockSettings& clock, const std::string& kit,
                         const std::vector<const LibertyLibrary*>& libraries, const Spef* spef = nullptr,
                         VerilogModule* module_read = nullptr);

}  // namespace olct
