// ----------------------------------------------------------------------
// stage_bench.cpp: one stage at transistor level into its whole net
// ----------------------------------------------------------------------
#include "reference/stage_bench.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <filesystem>
#include <map>
#include <memory>
#include <set>

#include "mna/transient.hpp"
#include "parasitics/pi.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"

namespace olct {

namespace fs = std::filesystem;

namespace {

std::string measure_pair(const std::string& name, const std::string& trigger, double trigger_level,
                         const std::string& trigger_edge, const std::string& target, double target_level,
                         const std::string& target_edge) {
  return fmt::format("meas tran {} trig v({}) val={} {}=1 targ v({}) val={} {}=1\n", name, trigger,
                     spice_number(trigger_level), trigger_edge, target, spice_number(target_level), target_edge);
}

SpiceJob prepare(const StageBenchSetup& setup, const BenchInputs& inputs, const std::string& deck_template,
                 const std::string& name, StageBenchResult& result) {
  const KitHeader& header = kit_header(inputs.corner, setup.kit);

  BenchStage bench = open_stage(setup, inputs);
  const TreeStage& stage = bench.stage();
  const SpefNet& net = bench.net();
  result.driven = !stage.driver_instance.empty();

  // driver cell, or the root port's ramp on the port node
  const DriverSpec* driver = nullptr;
  if (result.driven) {
    driver = find_driver(inputs, stage.driver_cell);
    if (!driver)
      throw std::runtime_error(fmt::format("{}: driver {} ({}) is not in the cell list, so it has no extracted netlist",
                                           setup.cells, stage.driver_instance, stage.driver_cell));
  }
  result.output_edge = setup.input_edge;
  if (driver && driver->inverting()) result.output_edge = setup.input_edge == "rise" ? "fall" : "rise";
  EdgeLevels levels = edge_levels(header, inputs.corner.voltage, setup.input_edge, result.output_edge);

  NodeNames names;
  std::string root = driver_node(stage);
  std::string driver_pin = names(root);
  std::string cards = net_cards(net, bench.spef.path, names);
  std::set<std::string> netlists;
  std::string input_node = driver_pin;
  std::string driver_card = "* root port: the input ramp is on the port node";
  double slew = setup.input_slew;
  if (driver) {
    std::string netlist = (fs::absolute(setup.extracted) / (driver->name + ".spice")).string();
    netlists.insert(netlist);
    input_node = "clk_in";
    driver_card = fmt::format("xdriver  {}  {}", ports_on(netlist, *driver, input_node, driver_pin), driver->name);
    PiModel pi =
        pi_from_moments(net_moments(net, root, load_pin_farads(stage, inputs.timing.written, result.output_edge)));
    slew = expected_slew(stage_arc(stage, inputs.timing.written), result.output_edge, setup.input_slew, pi.total());
  }
  std::string loads = load_cards(bench, inputs, setup.extracted, names, netlists);

  // measures: the driver pin, then every load pin
  std::string measures;
  result.driver.node = root;
  if (driver) {
    measures += measure_pair("d_drv", input_node, levels.vin, setup.input_edge, driver_pin, levels.vout,
                             result.output_edge);
    measures += measure_pair("s_drv", driver_pin, levels.vfirst, result.output_edge, driver_pin, levels.vsecond,
                             result.output_edge);
  }
  for (std::size_t k = 0; k < stage.loads.size(); ++k) {
    const TreeLoad& load = stage.loads[k];
    BenchPin pin;
    pin.node = load.instance + ":" + load.pin;
    result.loads.push_back(pin);
    const std::string& node = names(pin.node);
    measures += measure_pair(fmt::format("d_{}", k + 1), input_node, levels.vin, setup.input_edge, node, levels.vout,
                             result.output_edge);
    measures += measure_pair(fmt::format("s_{}", k + 1), node, levels.vfirst, result.output_edge, node,
                             levels.vsecond, result.output_edge);
  }
  measures.pop_back();

  // 40 steps over the expected output slew, as the characteriser takes,
  // and a run long enough for the far pin of a long net too
  std::vector<double> elmore = elmore_delays(network_from_spef(net, root, {}), 0);
  double wire = *std::max_element(elmore.begin(), elmore.end());
  double t1 = bench_ramp_start + setup.input_slew * levels.ramp_per_slew;
  double tmax = slew / 40;
  double tstop = t1 + 1e-9 + 5 * slew + 10 * wire;

  std::map<std::string, std::string> values = deck_values(setup, inputs, levels, netlists);
  values.insert({
      {"IN_NODE", input_node},
      {"T0", spice_number(bench_ramp_start)},
      {"T1", spice_number(t1)},
      {"DRIVER", driver_card},
      {"NETWORK", network_text(net, names, cards, loads)},
      {"TSTEP", spice_number(tmax)},
      {"TSTOP", spice_number(tstop)},
      {"TMAX", spice_number(tmax)},
      {"MEASURES", measures},
      {"IN_EDGE", setup.input_edge},
  });
  return {name, fill_template(deck_template, values, "stage_bench.sp")};
}

double positive_measure(const MeasureLog& log, const std::string& name, const std::string& deck) {
  double value = require_measure(log, name, deck);
  if (!(value > 0))
    throw MeasureError(fmt::format("{}: measure {} of {:.4g} s is not above 0", deck, name, value));
  return value;
}

}  // namespace

// ----------------------------------------------------------------------
// Stage benches
// ----------------------------------------------------------------------

std::vector<StageBenchResult> run_stage_benches(const std::vector<StageBenchSetup>& setups, SpicePool& pool,
                                                ResultCache& cache) {
  std::vector<StageBenchResult> results(setups.size());
  std::vector<SpiceJob> jobs =
      bench_jobs(setups, "stage_bench.sp",
                 [&](const BenchSetup& setup, const BenchInputs& inputs, const std::string& deck, std::size_t index) {
                   return prepare(setup, inputs, deck, bench_job_name("stage", index, setup), results[index]);
                 });
  std::vector<SpiceResult> runs = cache.run(jobs, pool);

  measure_runs(setups, runs, [&](std::size_t index, const SpiceResult& run) {
    StageBenchResult& result = results[index];
    result.deck_path = run.deck_path;
    MeasureLog log = checked_log(run);
    if (result.driven) {
      result.driver.delay = positive_measure(log, "d_drv", run.deck_path);
      result.driver.slew = positive_measure(log, "s_drv", run.deck_path);
    } else {
      result.driver.slew = setups[index].input_slew;
    }
    for (std::size_t k = 0; k < result.loads.size(); ++k) {
      result.loads[k].delay = positive_measure(log, fmt::format("d_{}", k + 1), run.deck_path);
      result.loads[k].slew = positive_measure(log, fmt::format("s_{}", k + 1), run.deck_path);
    }
  });
  return results;
}

}  // namespace olct
