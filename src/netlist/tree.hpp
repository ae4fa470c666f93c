// ----------------------------------------------------------------------
// tree.hpp: clock tree graph from a root port to the sinks
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "liberty/reader.hpp"
#include "netlist/verilog.hpp"

namespace olct {

struct TreeLoad {
  std::string instance;
  std::string cell;
  std::string pin;
  bool sink = false;        // a clock pin of a sequential cell
  bool dummy = false;       // a clock cell whose output drives nothing
  std::string output;       // a dummy load's output pin
  int next_stage = -1;      // stage that this cell drives, -1 for a sink or dummy
  int line = 0;             // of the instance in the netlist
};

// A driver and its net: the root port (driver_instance empty) or a
// combinational cell's output
struct TreeStage {
  std::string net;
  std::string driver_instance;
  std::string driver_cell;
  std::string driver_input;   // the pin on the previous stage's net
  std::string driver_output;  // the root port's name at the root
  int level = 0;              // 0 for the root port's net
  int parent = -1;            // stage whose net holds driver_input
  std::vector<TreeLoad> loads;
};

struct ClockTree {
  std::string root_port;
  std::vector<TreeStage> stages;   // level order
  std::size_t sink_count = 0;
};

// Follows the root port through every cell whose library arc from the
// reached pin is combinational, to the clock pins of sequential cells and to
// dummy loads (a clock cell whose output is open or drives nothing). Cells
// that no library holds are black boxes and may sit anywhere off the tree.
// Throws NetlistError naming the file and line when a cell on the tree is in
// none of the libraries, a net on the tree has two drivers, a cell or sink
// is reached twice, or a clock net reaches a pin that is neither a clock pin
// nor the input of exactly one combinational arc.
ClockTree build_clock_tree(const VerilogModule& module, const std::vector<const LibertyLibrary*>& libraries,
                           const std::string& root_port);

// Kit of a tree's clock cells ("hd" for sky130_fd_sc_hd__*), empty when the
// root drives only sinks. Throws NetlistError naming the instance when two
// clock cells are of different kits or of no sky130_fd_sc_ kit.
std::string tree_kit(const ClockTree& tree, const std::string& path);

// The tree in another kit: every clock cell, dummy loads too, replaced by its
// twin of the same name after the kit prefix, which must be in the libraries
// with the same pins and the same output function. Sinks are kept. Throws
// NetlistError naming the instance and cell of a driver without a twin.
ClockTree twin_tree(const ClockTree& tree, const std::string& path, const std::string& kit,
                    const std::vector<const LibertyLibrary*>& libraries);

// The two kits' trees of one case must reach the same sinks. Throws
// NetlistError naming the file whose tree holds a sink that the other's
// lacks, and the sink.
void compare_tree_sinks(const ClockTree& first, const std::string& first_path, const ClockTree& second,
                        const std::string& second_path);

}  // namespace olct
