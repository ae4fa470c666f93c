// ----------------------------------------------------------------------
// tree_bench.cpp: whole clock tree at transistor level
// ----------------------------------------------------------------------
#include "reference/tree_bench.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>

#include "liberty/arc.hpp"
#include "mna/transient.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"

namespace olct {

namespace fs = std::filesystem;

namespace {

// Terms of the settle window, as the stage bench takes them for its run length
constexpr double window_elmores = 10;
constexpr double window_slews = 5;

// A pin counts as settled within this share of the supply of its rail
constexpr double settled_share = 0.01;

// ----------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------

std::string flipped(const std::string& edge) { return edge == "rise" ? "fall" : "rise"; }

// The cells.toml arc of the stage's driver whose input is the pin on the
// parent net, since a cell of several inputs is listed once an input
const DriverSpec& stage_driver(const BenchInputs& inputs, const TreeStage& stage, const std::string& cells) {
  for (const auto& [key, kit] : inputs.kits)
    for (const DriverSpec& driver : kit.drivers)
      if (driver.name == stage.driver_cell && driver.input == stage.driver_input) return driver;
  throw std::runtime_error(fmt::format("{}: driver {} ({}) with input {} is not in the cell list, so it has no "
                                       "extracted netlist",
                                       cells, stage.driver_instance, stage.driver_cell, stage.driver_input));
}

std::string extracted_netlist(const std::string& folder, const std::string& cell) {
  fs::path netlist = fs::absolute(folder) / (cell + ".spice");
  if (!fs::is_regular_file(netlist))
    throw std::runtime_error(fmt::format("{}: the extracted netlist of {} is missing", netlist.string(), cell));
  return netlist.string();
}

// Every load pin must hang on the driver through the net's resistors,
// because the deck joins nodes by resistor cards alone
void check_connected(const TreeStage& stage, const SpefNet& net, const std::string& spef_path) {
  std::set<std::string> reached = {driver_node(stage)};
  for (bool grown = true; grown;) {
    grown = false;
    for (const SpefResistor& resistor : net.resistors) {
      bool first = reached.count(resistor.node1) > 0, second = reached.count(resistor.node2) > 0;
      if (first == second) continue;
      reached.insert(first ? resistor.node2 : resistor.node1);
      grown = true;
    }
  }
  for (const TreeLoad& load : stage.loads)
    if (!reached.count(load.instance + ":" + load.pin))
      throw SpefError(fmt::format("{}: pin {}:{} of net {} is not joined to the driver {} by the net's resistors",
                                  spef_path, load.instance, load.pin, net.name, driver_node(stage)));
}

// ----------------------------------------------------------------------
// Settle window
// ----------------------------------------------------------------------

// One stage on one root edge as the written tables expect it
struct StageEstimate {
  std::string edge;     // of the net
  double slew = 0;      // at the driver pin: the table's, or the root slew
  double arrival = 0;   // far end of the net after the root's middle crossing
  double settled = 0;   // arrival plus window_slews slews
};

// Every stage in level order: the table delay and slew at the net's total
// capacitance from the parent's table slew, and window_elmores times the
// net's largest Elmore delay, summed along the path
std::vector<StageEstimate> estimate_stages(const BenchStage& bench, const BenchInputs& inputs,
                                           const std::vector<const DriverSpec*>& drivers,
                                           const std::string& root_edge, double root_slew) {
  std::vector<StageEstimate> estimates;
  for (std::size_t index = 0; index < bench.tree.stages.size(); ++index) {
    const TreeStage& stage = bench.tree.stages[index];
    const SpefNet& net = *bench.spef.find_net(stage.net);
    StageEstimate estimate;
    estimate.edge = root_edge;
    estimate.slew = root_slew;
    const StageEstimate* parent = stage.parent >= 0 ? &estimates.at(std::size_t(stage.parent)) : nullptr;
    if (parent) estimate.edge = drivers[index]->inverting() ? flipped(parent->edge) : parent->edge;

    std::map<std::string, double> pins = load_pin_farads(stage, inputs.timing.written, estimate.edge);
    double load = 0;
    for (const SpefCapacitor& capacitor : net.capacitors) load += capacitor.farads;
    for (const auto& [node, farads] : pins) load += farads;
    std::vector<double> elmore = elmore_delays(network_from_spef(net, driver_node(stage), pins), 0);
    double wire = elmore.empty() ? 0 : *std::max_element(elmore.begin(), elmore.end());

    double delay = 0;
    if (parent) {
      ArcTables arc = stage_arc(stage, inputs.timing.written);
      if (arc.inverting() != drivers[index]->inverting())
        throw std::runtime_error(fmt::format("{} ({}): the cell list and the written library disagree on whether "
                                             "the cell inverts",
                                             stage.driver_instance, stage.driver_cell));
      delay = expected_delay(arc, estimate.edge, parent->slew, load);
      estimate.slew = expected_slew(arc, estimate.edge, parent->slew, load);
    }
    estimate.arrival = (parent ? parent->arrival : 0) + delay + window_elmores * wire;
    estimate.settled = estimate.arrival + window_slews * estimate.slew;
    estimates.push_back(estimate);
  }
  return estimates;
}

// ----------------------------------------------------------------------
// Measures
// ----------------------------------------------------------------------

// The measured pins of one root edge
struct EdgePlan {
  std::string root_edge;
  std::string prefix;  // r or f
  std::string delay;   // td= of every measure, empty on the first edge
  std::string settle;  // time at which every pin must have settled
};

std::string pin_measures(const EdgePlan& plan, const std::string& name, const std::string& root_node,
                         const std::string& node, const EdgeLevels& levels, const std::string& pin_edge) {
  std::string after = plan.delay.empty() ? "" : " td=" + plan.delay;
  return fmt::format(
      "meas tran d{0} trig v({1}) val={2}{3} {4}=1 targ v({5}) val={6}{3} {7}=1\n"
      "meas tran s{0} trig v({5}) val={8}{3} {7}=1 targ v({5}) val={9}{3} {7}=1\n"
      "meas tran v{0} find v({5}) at={10}\n",
      name, root_node, spice_number(levels.vin), after, plan.root_edge, node, spice_number(levels.vout), pin_edge,
      spice_number(levels.vfirst), spice_number(levels.vsecond), plan.settle);
}

std::string window_text(const BenchStage& bench, const std::vector<StageEstimate>& estimates,
                        const std::string& root_edge, const std::string& check) {
  auto last = std::max_element(estimates.begin(), estimates.end(), [](const StageEstimate& a, const StageEstimate& b) {
    return a.settled < b.settled;
  });
  return fmt::format("* {} edge: {:.3f} ns to the check at {}, until net {} has settled ({:.3f} ns to its far end, "
                     "then {} slews of {:.3f} ns)",
                     root_edge, last->settled * 1e9, check,
                     bench.tree.stages.at(std::size_t(last - estimates.begin())).net, last->arrival * 1e9,
                     window_slews, last->slew * 1e9);
}

// ----------------------------------------------------------------------
// One deck
// ----------------------------------------------------------------------

// Each stage in level order: its driver cell, every R and C of its net and
// its sinks, behind the legend of SPEF nodes. Fills the result's driver
// input pins and sinks, with the stage of each.
std::string tree_network(const BenchSetup& setup, const BenchInputs& inputs, const BenchStage& bench,
                         const std::vector<const DriverSpec*>& drivers, NodeNames& names,
                         std::set<std::string>& netlists, TreeBenchResult& result,
                         std::vector<std::size_t>& driver_stages, std::vector<std::size_t>& sink_stages) {
  const ClockTree& tree = bench.tree;
  std::string network;
  for (std::size_t s = 0; s < tree.stages.size(); ++s) {
    const TreeStage& stage = tree.stages[s];
    const SpefNet& net = *bench.spef.find_net(stage.net);
    std::string cards;

    // driver
    if (drivers[s]) {
      const DriverSpec& driver = *drivers[s];
      std::string netlist = extracted_netlist(setup.extracted, driver.name);
      netlists.insert(netlist);
      result.drivers.push_back(stage.driver_instance + ":" + stage.driver_input);
      driver_stages.push_back(s);
      cards += fmt::format("* driver {} ({})\n", stage.driver_instance, driver.name);
      cards += fmt::format("xdrv{}  {}  {}\n", s + 1,
                           ports_on(netlist, driver, names(result.drivers.back()), names(driver_node(stage))),
                           driver.name);
    } else {
      cards += fmt::format("* driver: root port {}\n", bench.clock.root_port);
    }

    // net
    cards += fmt::format("* SPEF net {}, {} resistors, {} capacitors, coupling grounded at factor 1\n", net.name,
                         net.resistors.size(), net.capacitors.size());
    cards += net_cards(net, bench.spef.path, names, fmt::format("net{}_", s + 1));

    // sinks; every other load drives a later stage
    for (const TreeLoad& load : stage.loads) {
      std::string pin = load.instance + ":" + load.pin;
      if (load.dummy) {
        const DriverSpec* dummy = find_driver(inputs, load.cell);
        if (!dummy)
          throw std::runtime_error(fmt::format("{}: dummy load {} ({}) on net {} is not a driver of the cell list, so "
                                               "it has no extracted netlist",
                                               setup.cells, load.instance, load.cell, stage.net));
        std::string netlist = extracted_netlist(setup.extracted, dummy->name);
        netlists.insert(netlist);
        cards += fmt::format("* dummy load {} ({}), output open\n", load.instance, dummy->name);
        cards += fmt::format("xdummy_{}_{}  {}  {}\n", s + 1, &load - stage.loads.data() + 1,
                             ports_on(netlist, *dummy, names(pin), fmt::format("dummy_{}_{}_out", s + 1,
                                                                               &load - stage.loads.data() + 1)),
                             dummy->name);
        continue;
      }
      if (!load.sink) {
        bool drives = load.next_stage > int(s) && std::size_t(load.next_stage) < tree.stages.size() &&
                      tree.stages[std::size_t(load.next_stage)].driver_instance == load.instance &&
                      tree.stages[std::size_t(load.next_stage)].driver_input == load.pin;
        if (!drives)
          throw NetlistError(fmt::format("load {} ({}) on net {} is neither a sink nor the driver of a later tree net",
                                         load.instance, load.cell, stage.net));
        continue;
      }
      DriverSpec placed;
      if (!find_sink(inputs, load.cell, placed))
        throw std::runtime_error(fmt::format("{}: sink {} ({}) on net {} is not a flip-flop of the cell list, so it "
                                             "has no extracted netlist",
                                             setup.cells, load.instance, load.cell, stage.net));
      if (load.pin != placed.input)
        throw std::runtime_error(fmt::format("sink {} ({}) is on pin {}, not on its clock {}", load.instance,
                                             load.cell, load.pin, placed.input));
      std::string netlist = extracted_netlist(setup.extracted, placed.name);
      netlists.insert(netlist);
      result.sinks.push_back(pin);
      sink_stages.push_back(s);
      std::size_t number = result.sinks.size();
      std::string q_node = fmt::format("sink{}_q", number);
      cards += fmt::format("* sink {} ({}), Q load of clock.toml\n", load.instance, placed.name);
      cards += fmt::format("xsink{}  {}  {}\n", number, ports_on(netlist, placed, names(pin), q_node), placed.name);
      cards += fmt::format("csink{}  {}  0  {}\n", number, q_node, spice_number(bench.clock.q_load));
    }
    network += fmt::format("\n* stage {}: net {}, level {}\n{}", s + 1, stage.net, stage.level, cards);
  }
  if (result.sinks.empty())
    throw NetlistError(fmt::format("{}: the clock tree from {} reaches no sink", bench.files.netlist(setup.kit),
                                   bench.clock.root_port));

  // Q nodes, vpwr and vgnd besides the SPEF nodes
  result.deck_nodes = names.size() + result.sinks.size() + 2;
  network = "* SPEF nodes\n" + names.legend() + network;
  network.pop_back();
  return network;
}


void check_tree_setup(const BenchSetup& setup) {
  if (!setup.input_edge.empty())
    throw std::runtime_error(
        fmt::format("input edge {} is given, but a tree bench drives the root port with both edges", setup.input_edge));
  if (!(setup.input_slew >= 0) || !std::isfinite(setup.input_slew))
    throw std::runtime_error(fmt::format("input slew {} s is neither 0 nor above it", setup.input_slew));
}

SpiceJob prepare(const BenchSetup& setup, const BenchInputs& inputs, const std::string& deck_template,
                 std::size_t index, TreeBenchResult& result) {
  const KitHeader& header = kit_header(inputs.corner, setup.kit);
  BenchStage bench = open_case(setup, inputs);
  const ClockTree& tree = bench.tree;
  if (tree.stages.empty())
    throw NetlistError(fmt::format("{}: the clock tree from {} is empty", bench.files.netlist(setup.kit),
                                   bench.clock.root_port));
  const std::string& root_net = tree.stages.front().net;
  if (driver_node(tree.stages.front()) != bench.clock.root_port)
    throw NetlistError(fmt::format("net {} is not driven by the root port {}", root_net, bench.clock.root_port));
  if (!setup.net.empty() && setup.net != root_net)
    throw NetlistError(fmt::format("net {} is not the root port's net {}", setup.net, root_net));
  for (const TreeStage& stage : tree.stages) {
    const SpefNet* net = bench.spef.find_net(stage.net);
    if (!net) throw SpefError(fmt::format("{}: holds no net {}, which is on the clock tree", bench.spef.path, stage.net));
    check_connected(stage, *net, bench.spef.path);
  }

  result.root_slew = setup.input_slew > 0 ? setup.input_slew : bench.clock.root_slew;
  result.supply = inputs.corner.voltage;
  double vdd = result.supply;

  // driver cells, and the edge of every net on both root edges
  std::vector<const DriverSpec*> drivers(tree.stages.size(), nullptr);
  for (std::size_t s = 0; s < tree.stages.size(); ++s)
    if (!tree.stages[s].driver_instance.empty()) drivers[s] = &stage_driver(inputs, tree.stages[s], setup.cells);
  std::vector<StageEstimate> rising = estimate_stages(bench, inputs, drivers, "rise", result.root_slew);
  std::vector<StageEstimate> falling = estimate_stages(bench, inputs, drivers, "fall", result.root_slew);

  // the root port's two ramps and their windows
  auto latest = [](const std::vector<StageEstimate>& estimates) {
    double settled = 0;
    for (const StageEstimate& estimate : estimates) settled = std::max(settled, estimate.settled);
    return settled;
  };
  EdgeLevels rise_levels = edge_levels(header, vdd, "rise", "rise");
  EdgeLevels fall_levels = edge_levels(header, vdd, "fall", "fall");
  result.rise.window = latest(rising);
  result.fall.window = latest(falling);
  double t0 = bench_ramp_start;
  double t1 = t0 + result.root_slew * rise_levels.ramp_per_slew;
  double t2 = t1 + result.rise.window;
  double t3 = t2 + result.root_slew * fall_levels.ramp_per_slew;
  double t4 = t3 + result.fall.window;

  // 40 steps over the fastest expected slew, as the characteriser takes.
  // The run goes on 10 steps past the last settle check, because ngspice
  // fails a find at= on the final time point.
  double fastest = result.root_slew;
  for (const auto* estimates : {&rising, &falling})
    for (const StageEstimate& estimate : *estimates) fastest = std::min(fastest, estimate.slew);
  result.time_step = fastest / 40;
  double tstop = t4 + 10 * result.time_step;

  NodeNames names;
  const std::string root_node = names(bench.clock.root_port);
  std::set<std::string> netlists;
  std::vector<std::size_t> driver_stages, sink_stages;
  std::string network =
      tree_network(setup, inputs, bench, drivers, names, netlists, result, driver_stages, sink_stages);

  // measures of both root edges
  std::string measures;
  EdgePlan plans[] = {{"rise", "r", "", spice_number(t2)}, {"fall", "f", spice_number(t2), spice_number(t4)}};
  for (const EdgePlan& plan : plans) {
    const std::vector<StageEstimate>& estimates = plan.root_edge == "rise" ? rising : falling;
    TreeBenchEdge& edge = plan.root_edge == "rise" ? result.rise : result.fall;
    edge.root_edge = plan.root_edge;
    for (std::size_t k = 0; k < driver_stages.size(); ++k) {
      const TreeStage& stage = tree.stages[driver_stages[k]];
      std::string pin_edge = estimates.at(std::size_t(stage.parent)).edge;
      edge.driver_edges.push_back(pin_edge);
      edge.drivers.push_back({result.drivers[k], 0, 0});
      measures += pin_measures(plan, fmt::format("_{}_drv{}", plan.prefix, k + 1), root_node,
                               names(result.drivers[k]), edge_levels(header, vdd, plan.root_edge, pin_edge),
                               pin_edge);
    }
    for (std::size_t k = 0; k < sink_stages.size(); ++k) {
      std::string pin_edge = estimates.at(sink_stages[k]).edge;
      edge.sink_edges.push_back(pin_edge);
      edge.sinks.push_back({result.sinks[k], 0, 0});
      measures += pin_measures(plan, fmt::format("_{}_{}", plan.prefix, k + 1), root_node, names(result.sinks[k]),
                               edge_levels(header, vdd, plan.root_edge, pin_edge), pin_edge);
    }
  }
  measures.pop_back();

  BenchSetup named = setup;
  named.net = root_net;
  named.input_edge = "rise_fall";
  std::map<std::string, std::string> values = deck_values(named, inputs, rise_levels, netlists);
  values.insert({
      {"PORT", bench.clock.root_port},
      {"ROOT_NODE", root_node},
      {"T0", spice_number(t0)},
      {"T1", spice_number(t1)},
      {"T2", spice_number(t2)},
      {"T3", spice_number(t3)},
      {"WINDOWS", window_text(bench, rising, "rise", "T2") + "\n" + window_text(bench, falling, "fall", "T4")},
      {"T4", spice_number(t4)},
      {"SETTLED", fmt::format("{:g}", 100 * settled_share)},
      {"NETWORK", network},
      {"TSTEP", spice_number(result.time_step)},
      {"TSTOP", spice_number(tstop)},
      {"TMAX", spice_number(result.time_step)},
      {"MEASURES", measures},
  });
  return {bench_job_name("tree", index, named), fill_template(deck_template, values, "tree_bench.sp")};
}

// ----------------------------------------------------------------------
// Reading a run
// ----------------------------------------------------------------------

double positive_measure(const MeasureLog& log, const std::string& name, const std::string& deck) {
  double value = require_measure(log, name, deck);
  if (!(value > 0)) throw MeasureError(fmt::format("{}: measure {} of {:.4g} s is not above 0", deck, name, value));
  return value;
}

void read_pin(const MeasureLog& log, const std::string& name, const std::string& pin_edge, double vdd,
              const std::string& settle, BenchPin& pin, const std::string& deck) {
  pin.delay = positive_measure(log, "d" + name, deck);
  pin.slew = positive_measure(log, "s" + name, deck);
  double volts = require_measure(log, "v" + name, deck);
  double rail = pin_edge == "rise" ? vdd : 0;
  if (std::fabs(volts - rail) > settled_share * vdd)
    throw MeasureError(fmt::format("{}: pin {} is at {:.4f} V {}, {:.0f} % of the supply or more from its rail, so "
                                   "the settle window is too short",
                                   deck, pin.node, volts, settle, 100 * settled_share));
}

// The number after "label = " on a line of ngspice's rusage output
double log_number(const std::string& log, const std::string& label, const std::string& deck) {
  std::istringstream lines(log);
  std::string line;
  const std::string head = label + " = ";
  while (std::getline(lines, line)) {
    if (line.rfind(head, 0) != 0) continue;
    std::istringstream rest(line.substr(head.size()));
    double value = 0;
    if (rest >> value && std::isfinite(value) && value >= 0) return value;
    throw MeasureError(fmt::format("{}: the log's line {} holds no number", deck, line));
  }
  throw MeasureError(fmt::format("{}: the log holds no line {}", deck, head));
}

}  // namespace

// ----------------------------------------------------------------------
// Tree benches
// ----------------------------------------------------------------------

std::vector<SpiceJob> tree_bench_jobs(const std::vector<BenchSetup>& setups, std::vector<TreeBenchResult>& results) {
  results.assign(setups.size(), TreeBenchResult{});
  return bench_jobs(
      setups, "tree_bench.sp",
      [&](const BenchSetup& setup, const BenchInputs& inputs, const std::string& deck, std::size_t index) {
        return prepare(setup, inputs, deck, index, results[index]);
      },
      check_tree_setup);
}

std::vector<TreeBenchResult> run_tree_benches(const std::vector<BenchSetup>& setups, SpicePool& pool,
                                              ResultCache& cache) {
  std::vector<TreeBenchResult> results;
  std::vector<SpiceResult> runs = cache.run(tree_bench_jobs(setups, results), pool);

  measure_runs(setups, runs, [&](std::size_t index, const SpiceResult& run) { read_tree_run(run, results[index]); });
  return results;
}

void read_tree_run(const SpiceResult& run, TreeBenchResult& result) {
  result.deck_path = run.deck_path;
  MeasureLog log = checked_log(run);
  for (TreeBenchEdge* edge : {&result.rise, &result.fall}) {
    std::string prefix = edge == &result.rise ? "r" : "f";
    std::string settle = edge == &result.rise ? "at T2, where the root port starts to fall" : "at T4";
    for (std::size_t k = 0; k < edge->drivers.size(); ++k)
      read_pin(log, fmt::format("_{}_drv{}", prefix, k + 1), edge->driver_edges.at(k), result.supply, settle,
               edge->drivers[k], run.deck_path);
    for (std::size_t k = 0; k < edge->sinks.size(); ++k)
      read_pin(log, fmt::format("_{}_{}", prefix, k + 1), edge->sink_edges.at(k), result.supply, settle,
               edge->sinks[k], run.deck_path);
  }
  result.seconds = log_number(run.log, "Total elapsed time (seconds)", run.deck_path);
  result.equations = long(log_number(run.log, "Circuit Equations", run.deck_path));
}

}  // namespace olct
