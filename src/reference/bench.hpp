// ----------------------------------------------------------------------
// bench.hpp: shared parts of the transistor-level net decks
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <functional>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "char/driver.hpp"
#include "dcalc/stage.hpp"
#include "liberty/corner.hpp"
#include "netlist/case.hpp"
#include "netlist/tree.hpp"
#include "spef/spef.hpp"
#include "spice/pool.hpp"

namespace olct {

// One stage of a tree case in one kit, driven from an input ramp
struct BenchSetup {
  std::string case_folder;      // tests/cases/tree_h16
  std::string kit;              // hd or hdll
  std::string net;              // the stage's net, e.g. n_root, or the root port's
  std::string input_edge;       // rise or fall at the driver's input
  double input_slew = 0;        // seconds, 20-80 %
  std::string cells = "decks/cells.toml";
  std::string decks = "decks";
  std::string extracted = "build/extracted";
  std::string libraries = "build/lib";  // the written libraries of both kits
};

// Inputs that every setup of a batch with the same paths shares
struct BenchInputs {
  std::map<std::string, KitSpec> kits;
  Corner corner;
  std::string model_cards;
  TimingLibraries timing;
};
std::unique_ptr<BenchInputs> load_bench_inputs(const BenchSetup& setup);

// A cell of cells.toml as a deck places it: a driver, or a flip-flop whose
// clock is the input, Q the output and D tied low
const DriverSpec* find_driver(const BenchInputs& inputs, const std::string& cell);
bool find_sink(const BenchInputs& inputs, const std::string& cell, DriverSpec& placed);

// The case, its tree in the setup's kit and the stage of the setup's net
// (the root port's net when opened by open_case)
struct BenchStage {
  CaseFiles files;
  ClockSettings clock;
  ClockTree tree;
  Spef spef;
  std::size_t index = 0;
  const TreeStage& stage() const { return tree.stages.at(index); }
  const SpefNet& net() const;
};
BenchStage open_case(const BenchSetup& setup, const BenchInputs& inputs);
BenchStage open_stage(const BenchSetup& setup, const BenchInputs& inputs);

// Legal SPICE names for SPEF nodes, which contain the delimiter
class NodeNames {
 public:
  const std::string& operator()(const std::string& node);
  const std::string& legend() const { return legend_; }
  std::size_t size() const { return names_.size(); }

 private:
  std::map<std::string, std::string> names_;
  std::string legend_;
};

// The extracted subcircuit's ports with input and output on the given nodes
std::string ports_on(const std::string& netlist, const DriverSpec& cell, const std::string& input,
                     const std::string& output);

// One resistor card for each SPEF resistor and one grounded capacitor card
// for each SPEF capacitor (coupling at factor 1), named r<tag>1.. and
// c<tag>1.., so that a deck of several nets gives each its own tag
std::string net_cards(const SpefNet& net, const std::string& spef_path, NodeNames& names,
                      const std::string& tag = "net");

// Every load of the stage at transistor level: a cell with its output on
// its own net's total capacitance, a sink with D low and Q on the case's
// Q load. netlists collects the files to include.
std::string load_cards(const BenchStage& bench, const BenchInputs& inputs, const std::string& extracted,
                       NodeNames& names, std::set<std::string>& netlists);

// The net's cards behind a comment and the node legend, then the loads
std::string network_text(const SpefNet& net, const NodeNames& names, const std::string& cards,
                         const std::string& loads);

// Template values that every net deck takes: CASE, KIT, NET, CORNER,
// MODELS, NETLISTS, TEMP, VDD, V0 and V1
std::map<std::string, std::string> deck_values(const BenchSetup& setup, const BenchInputs& inputs,
                                               const EdgeLevels& levels, const std::set<std::string>& netlists);

// .include cards of the netlists, in order
std::string include_cards(const std::set<std::string>& netlists);

// Start of every bench's input ramp, seconds
constexpr double bench_ramp_start = 20e-12;

// The driver's table slew at load, the slew and load both clamped into the
// table, since the value only sets the time step
double expected_slew(const ArcTables& arc, const std::string& output_edge, double input_slew, double load);
double expected_delay(const ArcTables& arc, const std::string& output_edge, double input_slew, double load);

// A ngspice job name from a prefix, an index and the setup
std::string bench_job_name(const std::string& prefix, std::size_t index, const BenchSetup& setup);

std::string setup_text(const BenchSetup& setup);

// Throws when the setup's input edge is neither rise nor fall or its input
// slew is not above 0
void check_edge_and_slew(const BenchSetup& setup);

// Jobs of a batch: each setup passes check, the shared inputs and the deck
// template (deck_file in the setup's decks folder) are read once for each
// set of paths, and make(setup, inputs, template, index) writes each
// setup's deck. A failure is thrown again with its setup named.
std::vector<SpiceJob> bench_jobs(
    const std::vector<BenchSetup>& setups, const std::string& deck_file,
    const std::function<SpiceJob(const BenchSetup&, const BenchInputs&, const std::string&, std::size_t)>& make,
    const std::function<void(const BenchSetup&)>& check = check_edge_and_slew);

// measure(index, run) for every run; each failure is named with its setup,
// and one MeasureError lists them all
void measure_runs(const std::vector<BenchSetup>& setups, const std::vector<SpiceResult>& runs,
                  const std::function<void(std::size_t, const SpiceResult&)>& measure);

// Runs body and throws its error again, of the same kind, with where in front
void naming(const std::string& where, const std::function<void()>& body);

}  // namespace olct
