// ----------------------------------------------------------------------
// playback.cpp: a driver cell into the pi model and into the full net
// ----------------------------------------------------------------------
#include "util/text.hpp"
#include "reference/playback.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <memory>
#include <set>
#include <sstream>

#include "char/driver.hpp"
#include "dcalc/stage.hpp"
#include "liberty/corner.hpp"
#include "netlist/case.hpp"
#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "spef/spef.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"

namespace olct {

namespace fs = std::filesystem;

namespace {

// ----------------------------------------------------------------------
// Netlist text
// ----------------------------------------------------------------------

std::string pi_network(const PiModel& pi) {
  if (pi.lumped)
    return fmt::format("* lumped: {}\ncnear pi_near  0  {}", pi.note, spice_number(pi.c_near));
  return fmt::format("cnear pi_near  0  {}\nrpi   pi_near  pi_far  {}\ncfar  pi_far  0  {}", spice_number(pi.c_near),
                     spice_number(pi.resistance), spice_number(pi.c_far));
}

// ----------------------------------------------------------------------
// One setup
// ----------------------------------------------------------------------

SpiceJob playback_deck(const PlaybackSetup& setup, const BenchInputs& inputs, const std::string& deck_template,
                       const std::string& name, std::string& output_edge) {
  const KitHeader& header = kit_header(inputs.corner, setup.kit);

  // case, tree and net
  BenchStage bench = open_stage(setup, inputs);
  const TreeStage& stage = bench.stage();
  const SpefNet& net = bench.net();
  if (stage.driver_instance.empty())
    throw NetlistError(fmt::format("{}: net {} is driven by the root port, not by a cell",
                                   bench.files.netlist(setup.kit), setup.net));
  const DriverSpec* driver = find_driver(inputs, stage.driver_cell);
  if (!driver)
    throw std::runtime_error(fmt::format("{}: driver {} ({}) is not in the cell list, so it has no extracted netlist",
                                         setup.cells, stage.driver_instance, stage.driver_cell));

  output_edge = setup.input_edge;
  if (driver->inverting()) output_edge = setup.input_edge == "rise" ? "fall" : "rise";
  EdgeLevels levels = edge_levels(header, inputs.corner.voltage, setup.input_edge, output_edge);

  // pi model
  std::string root = driver_node(stage);
  PiModel pi = pi_from_moments(net_moments(net, root, load_pin_farads(stage, inputs.timing.written, output_edge)));

  // full net, nodes named in SPEF order from the driver pin, loads at transistor level
  NodeNames names;
  std::string full_out = names(root);
  std::string cards = net_cards(net, bench.spef.path, names);
  std::set<std::string> netlists;
  std::string driver_netlist = (fs::absolute(setup.extracted) / (driver->name + ".spice")).string();
  netlists.insert(driver_netlist);
  std::string loads = load_cards(bench, inputs, setup.extracted, names, netlists);

  // 40 steps over the expected output slew, as the characteriser takes
  double slew = expected_slew(stage_arc(stage, inputs.timing.written), output_edge, setup.input_slew, pi.total());
  double t1 = bench_ramp_start + setup.input_slew * levels.ramp_per_slew;
  double tmax = slew / 40;
  double tstop = t1 + 1e-9 + 5 * slew;

  std::map<std::string, std::string> values = deck_values(setup, inputs, levels, netlists);
  values.insert({
      {"T0", spice_number(bench_ramp_start)},
      {"T1", spice_number(t1)},
      {"DRIVER", driver->name},
      {"PI_PORTS", ports_on(driver_netlist, *driver, "clk_in", "pi_near")},
      {"PI_NETWORK", pi_network(pi)},
      {"FULL_PORTS", ports_on(driver_netlist, *driver, "clk_in", full_out)},
      {"FULL_NETWORK", network_text(net, names, cards, loads)},
      {"FULL_OUT", full_out},
      {"TSTEP", spice_number(tmax)},
      {"TSTOP", spice_number(tstop)},
      {"TMAX", spice_number(tmax)},
      {"VIN", spice_number(levels.vin)},
      {"VOUT", spice_number(levels.vout)},
      {"VFIRST", spice_number(levels.vfirst)},
      {"VSECOND", spice_number(levels.vsecond)},
      {"IN_EDGE", setup.input_edge},
      {"OUT_EDGE", output_edge},
  });
  return {name, fill_template(deck_template, values, "pi_playback.sp")};
}

}  // namespace

// ----------------------------------------------------------------------
// Playback
// ----------------------------------------------------------------------

std::vector<PlaybackResult> play_back(const std::vector<PlaybackSetup>& setups, SpicePool& pool) {
  std::vector<PlaybackResult> results(setups.size());
  std::vector<SpiceJob> jobs =
      bench_jobs(setups, "pi_playback.sp",
                 [&](const BenchSetup& setup, const BenchInputs& inputs, const std::string& deck, std::size_t index) {
                   return playback_deck(setup, inputs, deck, bench_job_name("playback", index, setup), results[index].output_edge);
                 });
  std::vector<SpiceResult> runs = pool.run(jobs);

  measure_runs(setups, runs, [&](std::size_t index, const SpiceResult& run) {
    PlaybackResult& result = results[index];
    result.deck_path = run.deck_path;
    MeasureLog log = checked_log(run);
    result.pi_delay = require_measure(log, "d_pi", run.deck_path);
    result.pi_slew = require_measure(log, "s_pi", run.deck_path);
    result.full_delay = require_measure(log, "d_full", run.deck_path);
    result.full_slew = require_measure(log, "s_full", run.deck_path);
    for (double value : {result.pi_delay, result.pi_slew, result.full_delay, result.full_slew})
      if (!(value > 0))
        throw MeasureError(fmt::format("{}: a delay or slew of {:.4g} s is not above 0", run.deck_path, value));
  });
  return results;
}

PlaybackResult play_back(const PlaybackSetup& setup, SpicePool& pool) {
  return play_back(std::vector<PlaybackSetup>{setup}, pool).front();
}

}  // namespace olct
