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
  int next_stage = -1;      // stage that this cell drives, -1 for a sink
};

// A driver and its net: the root port (driver_instance empty) or a
// combinational cell's output
struct TreeStage {
  std::string net;
  std::string driver_instance;
  std::string driver_cell;
  std::string driver_input;   // the pin on the previous stage's net
  std::string driver_output;
  int level = 0;              // 0 for the root port's net
  int parent = -1;            // stage whose net holds driver_input
  std::vector<TreeLoad> loads;
};

struct ClockTree {
  std::string root_port;
  std::vector<TreeStage> stages;   // level order
  std::size_t sink_count = 0;
};

// Follows the root port through every combinational cell to the clock pins
// of sequential cells. Throws NetlistError naming the file and line when a
// cell is in none of the libraries, a net on the tree has two drivers or
// none, a cell or sink is reached twice, or a clock net reaches a pin that
// is neither a combinational input nor a clock pin.
ClockTree build_clock_tree(const VerilogModule& module, const std::vector<const LibertyLibrary*>& libraries,
                           const std::string& root_port);

// The two kits' trees of one case must reach the same sinks. Throws
// NetlistError naming the file whose tree holds a sink that the other's
// lacks, and the sink.
void compare_tree_sinks(const ClockTree& first, const std::string& first_path, const ClockTree& second,
                        const std::string& second_path);

}  // namespace olct
