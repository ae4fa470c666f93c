// ----------------------------------------------------------------------
// bench.cpp: shared parts of the transistor-level net decks
// ----------------------------------------------------------------------
#include "reference/bench.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <sstream>

#include "netlist/case_tree.hpp"
#include "netlist/verilog.hpp"
#include "parasitics/net_match.hpp"
#include "parasitics/pi.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"
#include "util/text.hpp"

namespace olct {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------
// Shared inputs
// ----------------------------------------------------------------------

std::unique_ptr<BenchInputs> load_bench_inputs(const BenchSetup& setup) {
  auto inputs = std::make_unique<BenchInputs>();
  inputs->kits = read_cells(setup.cells);
  for (const char* key : {"hd", "hdll"})
    if (!inputs->kits.count(key)) throw std::runtime_error(fmt::format("{}: no kit {}", setup.cells, key));
  inputs->corner = select_corner(inputs->kits.at("hd").liberty, inputs->kits.at("hdll").liberty);
  inputs->model_cards = model_cards(model_library(), inputs->corner.process);
  inputs->timing = read_timing_libraries(setup.libraries, inputs->corner);
  return inputs;
}

const DriverSpec* find_driver(const BenchInputs& inputs, const std::string& cell) {
  for (const auto& [key, kit] : inputs.kits)
    for (const DriverSpec& driver : kit.drivers)
      if (driver.name == cell) return &driver;
  return nullptr;
}

bool find_sink(const BenchInputs& inputs, const std::string& cell, DriverSpec& placed) {
  for (const auto& [key, kit] : inputs.kits)
    for (const FlopSpec& flop : kit.flops)
      if (flop.name == cell) {
        placed = DriverSpec{};
        placed.name = flop.name;
        placed.input = flop.clock;
        placed.output = flop.output;
        placed.side[flop.data] = false;
        return true;
      }
  return false;
}

// ----------------------------------------------------------------------
// Case and stage
// ----------------------------------------------------------------------

const SpefNet& BenchStage::net() const {
  const SpefNet* found = spef.find_net(stage().net);
  if (!found) throw SpefError(fmt::format("{}: holds no net {}", spef.path, stage().net));
  return *found;
}

BenchStage open_case(const BenchSetup& setup, const BenchInputs& inputs) {
  BenchStage bench;
  bench.files = find_case(setup.case_folder);
  bench.clock = read_clock(bench.files.clock);
  bench.spef = read_spef(bench.files.spef);
  bench.tree = load_case_tree(bench.files, bench.clock, setup.kit, inputs.timing.written, &bench.spef);
  return bench;
}

BenchStage open_stage(const BenchSetup& setup, const BenchInputs& inputs) {
  BenchStage bench = open_case(setup, inputs);
  std::string verilog = bench.files.netlist(setup.kit);
  auto found = std::find_if(bench.tree.stages.begin(), bench.tree.stages.end(),
                            [&](const TreeStage& stage) { return stage.net == setup.net; });
  if (found == bench.tree.stages.end())
    throw NetlistError(
        fmt::format("{}: net {} is not on the clock tree from {}", verilog, setup.net, bench.clock.root_port));
  bench.index = std::size_t(found - bench.tree.stages.begin());
  bench.net();
  return bench;
}

// ----------------------------------------------------------------------
// Netlist text
// ----------------------------------------------------------------------

const std::string& NodeNames::operator()(const std::string& node) {
  auto [found, fresh] = names_.emplace(node, fmt::format("w{}", names_.size() + 1));
  if (fresh) legend_ += fmt::format("* {:<6} {}\n", found->second, node);
  return found->second;
}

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

std::string net_cards(const SpefNet& net, const std::string& spef_path, NodeNames& names, const std::string& tag) {
  std::vector<std::string> grounded = capacitor_nodes(net);
  std::string cards;
  for (std::size_t k = 0; k < net.resistors.size(); ++k) {
    const SpefResistor& resistor = net.resistors[k];
    if (!(resistor.ohms > 0))
      throw SpefError(fmt::format("{}:{}: resistor {} of net {} has {} ohm, which ngspice cannot take", spef_path,
                                  resistor.line, resistor.id, net.name, resistor.ohms));
    cards += fmt::format("r{}{}  {}  {}  {}\n", tag, k + 1, names(resistor.node1), names(resistor.node2),
                         spice_number(resistor.ohms));
  }
  for (std::size_t k = 0; k < net.capacitors.size(); ++k)
    cards += fmt::format("c{}{}  {}  0  {}\n", tag, k + 1, names(grounded[k]), spice_number(net.capacitors[k].farads));
  return cards;
}

std::string load_cards(const BenchStage& bench, const BenchInputs& inputs, const std::string& extracted,
                       NodeNames& names, std::set<std::string>& netlists) {
  const TreeStage& stage = bench.stage();
  std::string cards;
  for (std::size_t k = 0; k < stage.loads.size(); ++k) {
    const TreeLoad& load = stage.loads[k];
    DriverSpec placed;
    const DriverSpec* cell = nullptr;
    if (load.sink) {
      if (find_sink(inputs, load.cell, placed)) cell = &placed;
    } else if (load.next_stage >= 0 || load.dummy) {
      cell = find_driver(inputs, load.cell);
    }
    if (!cell)
      throw std::runtime_error(fmt::format("load {} ({}) on net {} is not a cell of the cell list, so it has no "
                                           "extracted netlist",
                                           load.instance, load.cell, stage.net));
    if (load.pin != cell->input)
      throw std::runtime_error(fmt::format("load {} ({}) is on pin {}, not on its input {}", load.instance, load.cell,
                                           load.pin, cell->input));

    // output load: the next net's total, or the case's Q load
    double output_farads = bench.clock.q_load;
    std::string output_text = "Q load of clock.toml";
    if (load.dummy) {
      output_farads = 0;
      output_text = "dummy load, output open";
    } else if (!load.sink) {
      const std::string& output_net = bench.tree.stages.at(std::size_t(load.next_stage)).net;
      const SpefNet* output = bench.spef.find_net(output_net);
      if (!output)
        throw SpefError(fmt::format("{}: holds no net {}, the output of {}", bench.spef.path, output_net, load.instance));
      output_farads = output->total_farads;
      output_text = "output net " + output_net;
    }

    std::string netlist = (fs::absolute(extracted) / (cell->name + ".spice")).string();
    netlists.insert(netlist);
    std::string output_node = fmt::format("load{}_out", k + 1);
    cards += fmt::format("* load {} ({}), {}\n", load.instance, load.cell, output_text);
    cards += fmt::format("xload{}  {}  {}\n", k + 1,
                         ports_on(netlist, *cell, names(load.instance + ":" + load.pin), output_node), cell->name);
    cards += fmt::format("cload{}  {}  0  {}\n", k + 1, output_node, spice_number(output_farads));
  }
  return cards;
}

std::string network_text(const SpefNet& net, const NodeNames& names, const std::string& cards,
                         const std::string& loads) {
  std::string text = fmt::format("* SPEF net {}, {} resistors, {} capacitors, coupling grounded at factor 1\n{}{}{}",
                                 net.name, net.resistors.size(), net.capacitors.size(), names.legend(), cards, loads);
  if (!text.empty() && text.back() == '\n') text.pop_back();
  return text;
}

std::map<std::string, std::string> deck_values(const BenchSetup& setup, const BenchInputs& inputs,
                                               const EdgeLevels& levels, const std::set<std::string>& netlists) {
  return {
      {"CASE", fs::path(setup.case_folder).filename().string()},
      {"KIT", setup.kit},
      {"NET", setup.net},
      {"CORNER", inputs.corner.name},
      {"MODELS", inputs.model_cards},
      {"NETLISTS", include_cards(netlists)},
      {"TEMP", spice_number(inputs.corner.temperature)},
      {"VDD", spice_number(levels.vdd)},
      {"V0", spice_number(levels.v0)},
      {"V1", spice_number(levels.v1)},
  };
}

std::string include_cards(const std::set<std::string>& netlists) {
  std::string includes;
  for (const std::string& netlist : netlists) includes += fmt::format(".include \"{}\"\n", netlist);
  if (!includes.empty()) includes.pop_back();
  return includes;
}

namespace {

// Input slew and load clamped into a table's axes
std::pair<double, double> clamped(const ArcTables& arc, const Table& table, double input_slew, double load) {
  return {std::clamp(input_slew, table.index_1.front() * arc.slew_derate, table.index_1.back() * arc.slew_derate),
          std::clamp(load, table.index_2.front(), table.index_2.back())};
}

}  // namespace

double expected_slew(const ArcTables& arc, const std::string& output_edge, double input_slew, double load) {
  auto [slew, farads] = clamped(arc, arc.slew_table(output_edge), input_slew, load);
  return arc.slew(output_edge, slew, farads);
}

double expected_delay(const ArcTables& arc, const std::string& output_edge, double input_slew, double load) {
  auto [slew, farads] = clamped(arc, arc.delay_table(output_edge), input_slew, load);
  return arc.delay(output_edge, slew, farads);
}

std::string bench_job_name(const std::string& prefix, std::size_t index, const BenchSetup& setup) {
  std::string name = fmt::format("{}{:02}.{}.{}.{}.{}", prefix, index, fs::path(setup.case_folder).filename().string(),
                                 setup.kit, setup.net, setup.input_edge);
  for (char& letter : name)
    if (!std::isalnum(static_cast<unsigned char>(letter)) && letter != '.' && letter != '_' && letter != '-')
      letter = '_';
  return name;
}

std::string setup_text(const BenchSetup& setup) {
  return fmt::format("case {} kit {} net {} input {}", setup.case_folder, setup.kit, setup.net, setup.input_edge);
}

// ----------------------------------------------------------------------
// Batches
// ----------------------------------------------------------------------

void check_edge_and_slew(const BenchSetup& setup) {
  if (setup.input_edge != "rise" && setup.input_edge != "fall")
    throw std::runtime_error(fmt::format("input edge {} is neither rise nor fall", setup.input_edge));
  if (!(setup.input_slew > 0))
    throw std::runtime_error(fmt::format("input slew {} s is not above 0", setup.input_slew));
}

std::vector<SpiceJob> bench_jobs(
    const std::vector<BenchSetup>& setups, const std::string& deck_file,
    const std::function<SpiceJob(const BenchSetup&, const BenchInputs&, const std::string&, std::size_t)>& make,
    const std::function<void(const BenchSetup&)>& check) {
  std::map<std::string, std::unique_ptr<BenchInputs>> shared;
  std::map<std::string, std::string> templates;
  std::vector<SpiceJob> jobs;
  for (std::size_t index = 0; index < setups.size(); ++index) {
    const BenchSetup& setup = setups[index];
    naming(setup_text(setup), [&] {
      check(setup);
      auto& inputs = shared[setup.cells + "\n" + setup.decks + "\n" + setup.libraries];
      if (!inputs) inputs = load_bench_inputs(setup);
      auto [deck, fresh] = templates.emplace(setup.decks, "");
      if (fresh) deck->second = read_text((fs::path(setup.decks) / deck_file).string());
      jobs.push_back(make(setup, *inputs, deck->second, index));
    });
  }
  return jobs;
}

void measure_runs(const std::vector<BenchSetup>& setups, const std::vector<SpiceResult>& runs,
                  const std::function<void(std::size_t, const SpiceResult&)>& measure) {
  std::string failures;
  for (std::size_t index = 0; index < setups.size(); ++index) {
    try {
      naming(setup_text(setups[index]), [&] { measure(index, runs.at(index)); });
    } catch (const MeasureError& error) {
      failures += (failures.empty() ? "" : "\n") + std::string(error.what());
    }
  }
  if (!failures.empty()) throw MeasureError(failures);
}

// ----------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------

void naming(const std::string& where, const std::function<void()>& body) {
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
  } catch (const NetMatchError& error) {
    throw NetMatchError(fmt::format("{}: {}", where, error.what()));
  } catch (const CornerError& error) {
    throw CornerError(fmt::format("{}: {}", where, error.what()));
  } catch (const DeckError& error) {
    throw DeckError(fmt::format("{}: {}", where, error.what()));
  } catch (const std::exception& error) {
    throw std::runtime_error(fmt::format("{}: {}", where, error.what()));
  }
}

}  // namespace olct
