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
// Inputs shared by a batch
// ----------------------------------------------------------------------

struct Shared {
  std::map<std::string, KitSpec> kits;
  Corner corner;
  std::string model_cards;
  std::string deck;
  TimingLibraries timing;
};

std::unique_ptr<Shared> load_shared(const PlaybackSetup& setup) {
  auto shared = std::make_unique<Shared>();
  shared->kits = read_cells(setup.cells);
  for (const char* key : {"hd", "hdll"})
    if (!shared->kits.count(key)) throw std::runtime_error(fmt::format("{}: no kit {}", setup.cells, key));
  shared->corner = select_corner(shared->kits.at("hd").liberty, shared->kits.at("hdll").liberty);

  shared->model_cards = model_cards(model_library(), shared->corner.process);
  shared->deck = read_text((fs::path(setup.decks) / "pi_playback.sp").string());

  shared->timing = read_timing_libraries(setup.libraries, shared->corner);
  return shared;
}

const DriverSpec* find_driver(const Shared& shared, const std::string& cell) {
  for (const auto& [key, kit] : shared.kits)
    for (const DriverSpec& driver : kit.drivers)
      if (driver.name == cell) return &driver;
  return nullptr;
}

// ----------------------------------------------------------------------
// Timing
// ----------------------------------------------------------------------

const double ramp_start = 20e-12;

// The driver's table slew at the pi's total load, both clamped into the
// table, since the value only sets the time step
double expected_slew(const ArcTables& arc, const std::string& output_edge, double input_slew, double load) {
  const Table& table = arc.slew_table(output_edge);
  double slew = std::clamp(input_slew, table.index_1.front() * arc.slew_derate, table.index_1.back() * arc.slew_derate);
  double farads = std::clamp(load, table.index_2.front(), table.index_2.back());
  return arc.slew(output_edge, slew, farads);
}

// ----------------------------------------------------------------------
// Netlist text
// ----------------------------------------------------------------------

// Legal SPICE names for SPEF nodes, which contain the delimiter
class NodeNames {
 public:
  const std::string& operator()(const std::string& node) {
    auto [found, fresh] = names_.emplace(node, fmt::format("w{}", names_.size() + 1));
    if (fresh) legend_ += fmt::format("* {:<6} {}\n", found->second, node);
    return found->second;
  }
  const std::string& legend() const { return legend_; }

 private:
  std::map<std::string, std::string> names_;
  std::string legend_;
};

// The extracted subcircuit's ports with input and output on the given nodes
std::string ports_on(const std::string& netlist, const DriverSpec& cell, const std::string& input,
                     const std::string& output) {
  std::istringstream words(port_nodes(netlist, cell));
  std::string word, ports;
  while (words >> word) {
    if (word == lower(cell.input)) word = input;
    else if (word == lower(cell.output)) word = output;
    ports += (ports.empty() ? "" : " ") + word;
  }
  return ports;
}

std::string pi_network(const PiModel& pi) {
  if (pi.lumped)
    return fmt::format("* lumped: {}\ncnear pi_near  0  {}", pi.note, spice_number(pi.c_near));
  return fmt::format("cnear pi_near  0  {}\nrpi   pi_near  pi_far  {}\ncfar  pi_far  0  {}", spice_number(pi.c_near),
                     spice_number(pi.resistance), spice_number(pi.c_far));
}

// ----------------------------------------------------------------------
// One setup
// ----------------------------------------------------------------------

struct Prepared {
  std::string where;
  std::string output_edge;
  SpiceJob job;
};

std::string job_name(std::size_t index, const PlaybackSetup& setup) {
  std::string name = fmt::format("playback{:02}.{}.{}.{}.{}", index, fs::path(setup.case_folder).filename().string(),
                                 setup.kit, setup.net, setup.input_edge);
  for (char& letter : name)
    if (!std::isalnum(static_cast<unsigned char>(letter)) && letter != '.' && letter != '_' && letter != '-')
      letter = '_';
  return name;
}

SpiceJob playback_deck(const PlaybackSetup& setup, const Shared& shared, const std::string& name,
                       std::string& output_edge) {
  if (setup.input_edge != "rise" && setup.input_edge != "fall")
    throw std::runtime_error(fmt::format("input edge {} is neither rise nor fall", setup.input_edge));
  if (!(setup.input_slew > 0)) throw std::runtime_error(fmt::format("input slew {} s is not above 0", setup.input_slew));
  const KitHeader& header = kit_header(shared.corner, setup.kit);

  // case, tree and net
  CaseFiles files = find_case(setup.case_folder);
  ClockSettings clock = read_clock(files.clock);
  std::string verilog = files.netlist(setup.kit);
  ClockTree tree = build_clock_tree(read_verilog(verilog), shared.timing.structure, clock.root_port);
  Spef spef = read_spef(files.spef);

  auto found = std::find_if(tree.stages.begin(), tree.stages.end(),
                            [&](const TreeStage& stage) { return stage.net == setup.net; });
  if (found == tree.stages.end())
    throw NetlistError(fmt::format("{}: net {} is not on the clock tree from {}", verilog, setup.net, clock.root_port));
  const TreeStage& stage = *found;
  if (stage.driver_instance.empty())
    throw NetlistError(fmt::format("{}: net {} is driven by the root port, not by a cell", verilog, setup.net));
  const DriverSpec* driver = find_driver(shared, stage.driver_cell);
  if (!driver)
    throw std::runtime_error(fmt::format("{}: driver {} ({}) is not in the cell list, so it has no extracted netlist",
                                         setup.cells, stage.driver_instance, stage.driver_cell));
  const SpefNet* net = spef.find_net(setup.net);
  if (!net) throw SpefError(fmt::format("{}: holds no net {}", spef.path, setup.net));

  output_edge = setup.input_edge;
  if (driver->inverting()) output_edge = setup.input_edge == "rise" ? "fall" : "rise";
  EdgeLevels levels = edge_levels(header, shared.corner.voltage, setup.input_edge, output_edge);

  // pi model
  std::string root = driver_node(stage);
  PiModel pi = pi_from_moments(net_moments(*net, root, load_pin_farads(stage, shared.timing.written, output_edge)));

  // full net, nodes named in SPEF order from the driver pin
  std::vector<std::string> grounded = capacitor_nodes(*net);
  NodeNames names;
  std::string full_out = names(root);
  std::string cards;
  for (std::size_t k = 0; k < net->resistors.size(); ++k) {
    const SpefResistor& resistor = net->resistors[k];
    if (!(resistor.ohms > 0))
      throw SpefError(fmt::format("{}:{}: resistor {} of net {} has {} ohm, which ngspice cannot take", spef.path,
                                  resistor.line, resistor.id, net->name, resistor.ohms));
    cards += fmt::format("rnet{}  {}  {}  {}\n", k + 1, names(resistor.node1), names(resistor.node2),
                         spice_number(resistor.ohms));
  }
  for (std::size_t k = 0; k < net->capacitors.size(); ++k)
    cards += fmt::format("cnet{}  {}  0  {}\n", k + 1, names(grounded[k]), spice_number(net->capacitors[k].farads));

  // loads at transistor level, each into its own output net's total
  std::set<std::string> netlists;
  std::string driver_netlist = (fs::absolute(setup.extracted) / (driver->name + ".spice")).string();
  netlists.insert(driver_netlist);
  std::string loads;
  for (std::size_t k = 0; k < stage.loads.size(); ++k) {
    const TreeLoad& load = stage.loads[k];
    const DriverSpec* cell = find_driver(shared, load.cell);
    if (load.sink || load.next_stage < 0 || !cell)
      throw std::runtime_error(fmt::format("load {} ({}) on net {} is not a cell of the cell list, so it has no "
                                           "extracted netlist",
                                           load.instance, load.cell, setup.net));
    if (load.pin != cell->input)
      throw std::runtime_error(fmt::format("load {} ({}) is on pin {}, not on its input {}", load.instance, load.cell,
                                           load.pin, cell->input));
    std::string pin_node = load.instance + ":" + load.pin;
    const std::string& output_net = tree.stages.at(std::size_t(load.next_stage)).net;
    const SpefNet* output = spef.find_net(output_net);
    if (!output) throw SpefError(fmt::format("{}: holds no net {}, the output of {}", spef.path, output_net, load.instance));

    std::string netlist = (fs::absolute(setup.extracted) / (cell->name + ".spice")).string();
    netlists.insert(netlist);
    std::string output_node = fmt::format("load{}_out", k + 1);
    loads += fmt::format("* load {} ({}), output net {}\n", load.instance, load.cell, output_net);
    loads += fmt::format("xload{}  {}  {}\n", k + 1, ports_on(netlist, *cell, names(pin_node), output_node), cell->name);
    loads += fmt::format("cload{}  {}  0  {}\n", k + 1, output_node, spice_number(output->total_farads));
  }

  std::string includes;
  for (const std::string& netlist : netlists) includes += fmt::format(".include \"{}\"\n", netlist);
  includes.pop_back();

  // 40 steps over the expected output slew, as the characteriser takes
  double slew = expected_slew(stage_arc(stage, shared.timing.written), output_edge, setup.input_slew, pi.total());
  double t1 = ramp_start + setup.input_slew * levels.ramp_per_slew;
  double tmax = slew / 40;
  double tstop = t1 + 1e-9 + 5 * slew;

  std::string full = fmt::format("* SPEF net {}, {} resistors, {} capacitors, coupling grounded at factor 1\n{}{}{}",
                                 net->name, net->resistors.size(), net->capacitors.size(), names.legend(), cards, loads);
  full.pop_back();

  std::map<std::string, std::string> values = {
      {"CASE", fs::path(setup.case_folder).filename().string()},
      {"KIT", setup.kit},
      {"NET", setup.net},
      {"CORNER", shared.corner.name},
      {"MODELS", shared.model_cards},
      {"NETLISTS", includes},
      {"TEMP", spice_number(shared.corner.temperature)},
      {"VDD", spice_number(levels.vdd)},
      {"V0", spice_number(levels.v0)},
      {"V1", spice_number(levels.v1)},
      {"T0", spice_number(ramp_start)},
      {"T1", spice_number(t1)},
      {"DRIVER", driver->name},
      {"PI_PORTS", ports_on(driver_netlist, *driver, "clk_in", "pi_near")},
      {"PI_NETWORK", pi_network(pi)},
      {"FULL_PORTS", ports_on(driver_netlist, *driver, "clk_in", full_out)},
      {"FULL_NETWORK", full},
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
  };
  return {name, fill_template(shared.deck, values, "pi_playback.sp")};
}

// Runs body and throws its error again, of the same kind, with the
// setup named in front
template <class Body>
void naming(const std::string& where, Body&& body) {
  try {
    body();
  } catch (const MeasureError& error) {
    throw MeasureError(fmt::format("{}: {}", where, error.what()));
  } catch (const PiError& error) {
    throw PiError(fmt::format("{}: {}", where, error.what()));
  } catch (const LookupError& error) {
    throw LookupError(fmt::format("{}: {}", where, error.what()));
  } catch (const LibertyError& error) {
    throw LibertyError(fmt::format("{}: {}", where, error.what()));
  } catch (const NetlistError& error) {
    throw NetlistError(fmt::format("{}: {}", where, error.what()));
  } catch (const SpefError& error) {
    throw SpefError(fmt::format("{}: {}", where, error.what()));
  } catch (const CaseError& error) {
    throw CaseError(fmt::format("{}: {}", where, error.what()));
  } catch (const CornerError& error) {
    throw CornerError(fmt::format("{}: {}", where, error.what()));
  } catch (const DeckError& error) {
    throw DeckError(fmt::format("{}: {}", where, error.what()));
  } catch (const std::exception& error) {
    throw std::runtime_error(fmt::format("{}: {}", where, error.what()));
  }
}

std::string setup_text(const PlaybackSetup& setup) {
  return fmt::format("case {} kit {} net {} input {}", setup.case_folder, setup.kit, setup.net, setup.input_edge);
}

}  // namespace

// ----------------------------------------------------------------------
// Playback
// ----------------------------------------------------------------------

std::vector<PlaybackResult> play_back(const std::vector<PlaybackSetup>& setups, SpicePool& pool) {
  if (setups.empty()) return {};

  // Shared inputs are read once for each distinct set of paths
  std::map<std::string, std::unique_ptr<Shared>> shared;
  std::vector<Prepared> prepared(setups.size());
  std::vector<SpiceJob> jobs;
  for (std::size_t index = 0; index < setups.size(); ++index) {
    const PlaybackSetup& setup = setups[index];
    Prepared& entry = prepared[index];
    entry.where = setup_text(setup);
    naming(entry.where, [&] {
      std::string key = setup.cells + "\n" + setup.decks + "\n" + setup.libraries;
      auto& inputs = shared[key];
      if (!inputs) inputs = load_shared(setup);
      entry.job = playback_deck(setup, *inputs, job_name(index, setup), entry.output_edge);
    });
    jobs.push_back(entry.job);
  }

  std::vector<SpiceResult> runs = pool.run(jobs);

  std::vector<PlaybackResult> results(setups.size());
  std::string failures;
  for (std::size_t index = 0; index < setups.size(); ++index) {
    const SpiceResult& run = runs.at(index);
    PlaybackResult& result = results[index];
    result.deck_path = run.deck_path;
    result.output_edge = prepared[index].output_edge;
    try {
      naming(prepared[index].where, [&] {
        MeasureLog log = checked_log(run);
        result.pi_delay = require_measure(log, "d_pi", run.deck_path);
        result.pi_slew = require_measure(log, "s_pi", run.deck_path);
        result.full_delay = require_measure(log, "d_full", run.deck_path);
        result.full_slew = require_measure(log, "s_full", run.deck_path);
        for (double value : {result.pi_delay, result.pi_slew, result.full_delay, result.full_slew})
          if (!(value > 0))
            throw MeasureError(fmt::format("{}: a delay or slew of {:.4g} s is not above 0", run.deck_path, value));
      });
    } catch (const MeasureError& error) {
      failures += (failures.empty() ? "" : "\n") + std::string(error.what());
    }
  }
  if (!failures.empty()) throw MeasureError(failures);
  return results;
}

PlaybackResult play_back(const PlaybackSetup& setup, SpicePool& pool) {
  return play_back(std::vector<PlaybackSetup>{setup}, pool).front();
}

}  // namespace olct
