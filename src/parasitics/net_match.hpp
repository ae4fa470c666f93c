// ----------------------------------------------------------------------
// net_match.hpp: clock nets of the netlist bound to SPEF nets
// ----------------------------------------------------------------------
#pragma once

#include <stdexcept>

#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "spef/spef.hpp"

namespace olct {

// Every error names a file and line: "path:line: what"
class NetMatchError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Finds the SPEF net of every stage and sets stage.net to its SPEF name.
// A stage's net is looked up by its own name and, when the netlist merged
// it with others by assign, by each of its aliases, and exactly one SPEF
// net must match. The netlist pins of the stage (the driver output, or the
// root port, and every load) and the *CONN entries of the SPEF net must be
// the same set. A *D cell on an instance pin must equal the instance's
// cell in the netlist as written, not the tree's cell, because a tree of
// the twin kit carries the other kit's cell names. Throws NetMatchError
// naming the SPEF line of an extra or mismatched *CONN entry, or the
// Verilog line of a pin or net that the SPEF lacks.
void bind_clock_nets(ClockTree& tree, const VerilogModule& module, const Spef& spef);

// A copy of the SPEF that holds only the nets of the bound tree's stages,
// in file order. Their coupling capacitors to other nets stay in. Throws
// NetMatchError when a stage's net is not in the SPEF.
Spef clock_nets_only(const Spef& spef, const ClockTree& tree);

}  // namespace olct
