// ----------------------------------------------------------------------
// propagate.hpp: sink arrivals, skew and insertion delay
// ----------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/reader.hpp"
#include "mna/stage_solve.hpp"
#include "netlist/case.hpp"
#include "netlist/tree.hpp"
#include "spef/spef.hpp"

namespace olct {

class TimingError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A sink after one root edge
struct SinkEdge {
  std::string pin_edge;   // rise or fall at the sink's clock pin
  double delay = 0;       // root port's middle crossing to the pin's, seconds
  double slew = 0;        // lower to upper threshold at the pin
};

struct SinkTiming {
  std::string instance;
  std::string cell;
  std::string pin;
  std::string capture_edge;   // pin edge on which the cell captures
  SinkEdge after_rise;        // root's rising edge
  SinkEdge after_fall;        // root's falling edge
  std::string root_edge;      // the root edge that gives the capture edge
  double delay = 0;           // of the capture edge from its root edge
  double slew = 0;
  double capture_time = 0;    // delay, plus period times duty after a falling root edge
  bool marked = false;        // captures from the root's falling edge
};

// Sinks that capture from one root edge
struct EdgeGroup {
  std::string root_edge;
  std::size_t sinks = 0;
  double skew = 0;              // latest delay less the earliest in the group
  std::size_t latest = 0;       // sink indices
  std::size_t earliest = 0;
};

struct SkewSummary {
  double skew = 0;              // latest capture time less the earliest
  double insertion_min = 0;     // least delay, no edge time in it
  double insertion_max = 0;
  std::size_t latest = 0;       // sink indices by capture time
  std::size_t earliest = 0;
  bool mixed = false;           // sinks capture on both root edges
  std::vector<EdgeGroup> groups;  // rise group first
};

// Every load pin's edge, delay from the root edge and slew, by SPEF node
// ("instance:pin"), from the stages of one root edge in level order
std::map<std::string, SinkEdge> load_arrivals(const ClockTree& tree, const std::vector<StageTiming>& stages);

// Pin edge on which a sequential cell captures, from its ff group's
// clocked_on in the first library that holds the cell. Throws TimingError
// when no library holds it or clocked_on is not the pin or its inverse.
std::string capture_edge(const std::vector<const LibertyLibrary*>& libraries, const std::string& cell,
                         const std::string& pin);

// Root edge, delay, slew and capture time of one sink from its two edges
void assign_capture(SinkTiming& sink, double period, double duty);

// Throws TimingError when there are no sinks. Ties go to the sink first in
// order.
SkewSummary summarise_skew(const std::vector<SinkTiming>& sinks);

struct KitTiming {
  std::string kit;
  std::shared_ptr<const ClockTree> tree;
  std::vector<StageTiming> after_rise;   // every stage, level order
  std::vector<StageTiming> after_fall;
  std::vector<SinkTiming> sinks;         // in the tree's order
  SkewSummary summary;
};

struct PropagationOptions {
  TransientOptions transient;
  std::function<void(const std::string&)> progress;  // one line a level, when set
};

// Both root edges through every stage in level order, from an ideal ramp of
// clock.root_slew at the root port. A stage that cannot be timed, or whose
// edge at a load pin (delay plus slew) does not end within the shorter half
// period, throws TimingError naming the kit, the root edge and the stage.
KitTiming propagate_tree(const std::string& kit, std::shared_ptr<const ClockTree> tree, const Spef& spef,
                         const ClockSettings& clock, const std::vector<const LibertyLibrary*>& written,
                         const PropagationOptions& options = {});

}  // namespace olct
