// ----------------------------------------------------------------------
// rc_bench.cpp: a linear RC net and its ramp source in ngspice
// ----------------------------------------------------------------------
#include "reference/rc_bench.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <filesystem>
#include <map>

#include "spice/deck.hpp"
#include "spice/measure.hpp"

namespace olct {

namespace fs = std::filesystem;

namespace {

const double lead = 10e-12;

std::string node_name(std::size_t index) { return fmt::format("n{}", index); }

std::string crossing_measures(const std::string& tag, const std::string& node, const Thresholds& thresholds) {
  return fmt::format(
      "meas tran {0}_lo when v({1})={2} rise=1\n"
      "meas tran {0}_mid when v({1})={3} rise=1\n"
      "meas tran {0}_hi when v({1})={4} rise=1\n",
      tag, node, spice_number(thresholds.lower), spice_number(thresholds.middle), spice_number(thresholds.upper));
}

SpiceJob rc_deck(const RcBenchSetup& setup, const std::string& deck_template, std::size_t index, double& offset) {
  const RcNetwork& network = setup.network;
  if (!(setup.window_end > setup.source.start))
    throw MeasureError(fmt::format("net {}: window end {:.4g} s is not after the ramp's start", network.name,
                                   setup.window_end));
  offset = lead - std::min(0.0, setup.source.start);
  std::string source = node_name(network.source);

  std::string driver = fmt::format("rdrv  src  {}  {}", source, spice_number(setup.source.resistance));
  if (!(setup.source.resistance > 0)) driver = fmt::format("vhold {}  src  0", source);

  std::string cards;
  for (std::size_t k = 0; k < network.nodes.size(); ++k) cards += fmt::format("* {:<6} {}\n", node_name(k), network.nodes[k]);
  for (std::size_t k = 0; k < network.resistors.size(); ++k) {
    const RcNetwork::Resistor& resistor = network.resistors[k];
    cards += fmt::format("r{}  {}  {}  {}\n", k + 1, node_name(resistor.a), node_name(resistor.b),
                         spice_number(resistor.ohms));
  }
  for (std::size_t k = 0; k < network.nodes.size(); ++k)
    if (network.farads.at(k) > 0) cards += fmt::format("c{}  {}  0  {}\n", k + 1, node_name(k), spice_number(network.farads[k]));
  cards.pop_back();

  std::string measures = crossing_measures("src", source, setup.thresholds);
  for (std::size_t k = 0; k < setup.pins.size(); ++k)
    measures += crossing_measures(fmt::format("p{}", k + 1), node_name(network.node(setup.pins[k])), setup.thresholds);
  measures.pop_back();

  double window = setup.window_end + offset;
  double tmax = (setup.window_end - setup.source.start) / 20000;
  std::map<std::string, std::string> values = {
      {"NET", network.name},
      {"OFFSET", spice_number(offset)},
      {"T0", spice_number(setup.source.start + offset)},
      {"T1", spice_number(setup.source.start + setup.source.ramp + offset)},
      {"DRIVER", driver},
      {"NETWORK", cards},
      {"TSTEP", spice_number(tmax)},
      {"TSTOP", spice_number(window)},
      {"TMAX", spice_number(tmax)},
      {"MEASURES", measures},
  };
  std::string name = fmt::format("rc{:02}.{}", index, network.name);
  for (char& letter : name)
    if (!std::isalnum(static_cast<unsigned char>(letter)) && letter != '.' && letter != '_') letter = '_';
  return {name, fill_template(deck_template, values, "rc_net.sp")};
}

PinCrossing crossing_of(const MeasureLog& log, const std::string& tag, const std::string& node, double offset,
                        const std::string& deck) {
  PinCrossing crossing;
  crossing.node = node;
  double lower = require_measure(log, tag + "_lo", deck);
  double upper = require_measure(log, tag + "_hi", deck);
  crossing.delay = require_measure(log, tag + "_mid", deck) - offset;
  crossing.slew = upper - lower;
  if (!(crossing.slew > 0)) throw MeasureError(fmt::format("{}: {} slew {:.4g} s is not above 0", deck, tag, crossing.slew));
  return crossing;
}

}  // namespace

std::vector<RcBenchResult> run_rc_benches(const std::vector<RcBenchSetup>& setups, SpicePool& pool,
                                          ResultCache& cache) {
  std::vector<SpiceJob> jobs;
  std::vector<double> offsets(setups.size());
  for (std::size_t index = 0; index < setups.size(); ++index) {
    std::string deck = read_text((fs::path(setups[index].decks) / "rc_net.sp").string());
    jobs.push_back(rc_deck(setups[index], deck, index, offsets[index]));
  }
  std::vector<SpiceResult> runs = cache.run(jobs, pool);

  std::vector<RcBenchResult> results(setups.size());
  std::string failures;
  for (std::size_t index = 0; index < setups.size(); ++index) {
    const SpiceResult& run = runs.at(index);
    const RcBenchSetup& setup = setups[index];
    RcBenchResult& result = results[index];
    result.deck_path = run.deck_path;
    try {
      MeasureLog log = checked_log(run);
      result.source = crossing_of(log, "src", setup.network.nodes.at(setup.network.source), offsets[index],
                                  run.deck_path);
      for (std::size_t k = 0; k < setup.pins.size(); ++k)
        result.pins.push_back(crossing_of(log, fmt::format("p{}", k + 1), setup.pins[k], offsets[index], run.deck_path));
    } catch (const MeasureError& error) {
      failures += fmt::format("{}net {}: {}", failures.empty() ? "" : "\n", setup.network.name, error.what());
    }
  }
  if (!failures.empty()) throw MeasureError(failures);
  return results;
}

}  // namespace olct
