// ----------------------------------------------------------------------
// stage.hpp: reduction of every stage of a clock tree
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "dcalc/ceff.hpp"
#include "dcalc/thevenin.hpp"
#include "liberty/corner.hpp"
#include "liberty/reader.hpp"
#include "netlist/tree.hpp"
#include "parasitics/pi.hpp"
#include "spef/spef.hpp"

namespace olct {

// The written libraries of both kits, which give every number and every
// cell that a tree may hold. The views point into libraries, so the record
// moves but is never copied.
struct TimingLibraries {
  std::vector<LibertyLibrary> libraries;
  std::vector<const LibertyLibrary*> written;

  TimingLibraries() = default;
  TimingLibraries(TimingLibraries&&) = default;
  TimingLibraries& operator=(TimingLibraries&&) = default;
  TimingLibraries(const TimingLibraries&) = delete;
  TimingLibraries& operator=(const TimingLibraries&) = delete;
};

// Reads folder/olclocktree_KIT__CORNER.lib for hd and hdll; the kits'
// own Liberty files are not read
TimingLibraries read_timing_libraries(const std::string& folder, const Corner& corner);

// The SPEF node of the stage's driver: the root port's name, or
// "instance:pin" of the driver cell's output
std::string driver_node(const TreeStage& stage);

// Capacitance of every load pin of the stage at its SPEF node
// ("instance:pin"), rise_capacitance for a rising net and
// fall_capacitance for a falling one, from the first library that holds
// the cell. Throws LibertyError naming the instance when no library holds
// the cell or the pin.
std::map<std::string, double> load_pin_farads(const TreeStage& stage,
                                              const std::vector<const LibertyLibrary*>& libraries,
                                              const std::string& net_edge);

// The driver cell's arc from the first library that holds the cell
ArcTables stage_arc(const TreeStage& stage, const std::vector<const LibertyLibrary*>& libraries);

struct StageReduction {
  std::string net;
  std::string driver_instance;  // empty for the root port
  std::string driver_cell;
  std::string edge;             // of the net
  double input_slew = 0;        // at the driver's input, seconds
  PiModel pi;
  bool driven = false;          // a cell drives the net; the rest is unset for the root port
  CeffResult ceff;
  Thevenin thevenin;
};

// Pi model of one stage's net for one net edge; and, for a cell driver,
// Ceff and the Thevenin driver at input_slew. Throws on a net that the
// SPEF lacks and passes on every PiError, LookupError and
// ConvergenceError with the net named.
StageReduction reduce_stage(const TreeStage& stage, const Spef& spef,
                            const std::vector<const LibertyLibrary*>& libraries, const std::string& net_edge,
                            double input_slew);

}  // namespace olct
