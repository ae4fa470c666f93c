// ----------------------------------------------------------------------
// driver.cpp: clock driver characterisation and library assembly
// ----------------------------------------------------------------------
#include "util/text.hpp"
#include "char/driver.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>
#include <toml++/toml.hpp>

#include "spice/deck.hpp"
#include "spice/measure.hpp"
#include "util/number.hpp"

namespace olct {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------
// Cell list
// ----------------------------------------------------------------------

namespace {

std::string expand(const std::string& text, const std::string& where) {
  std::string out = text;
  std::size_t at = out.find("$PDK_ROOT");
  if (at != std::string::npos) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error(fmt::format("{}: $PDK_ROOT is not set", where));
    out.replace(at, 9, root);
  }
  return out;
}

std::string need_string(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<std::string>();
  if (!value || value->empty()) throw std::runtime_error(fmt::format("{}: {} is missing", where, key));
  return *value;
}

}  // namespace

namespace {

std::string place(const std::string& path, const toml::node& node) {
  return fmt::format("{}:{}", path, node.source().begin.line);
}

void refuse_unknown_keys(const toml::table& table, const std::set<std::string>& known, const std::string& path) {
  for (const auto& [key, node] : table)
    if (!known.count(std::string(key.str())))
      throw std::runtime_error(fmt::format("{}: unknown key {}", place(path, node), key.str()));
}

std::vector<DriverSpec> read_driver(const toml::table& entry, const std::string& path) {
  std::string where = place(path, entry);
  refuse_unknown_keys(entry, {"name", "input", "inputs", "output", "function", "non_controlling"}, path);
  std::string name = need_string(entry, "name", where);
  std::string output = need_string(entry, "output", where);
  std::string function = need_string(entry, "function", where);
  bool single = entry.contains("input"), several = entry.contains("inputs");
  if (single && several) throw std::runtime_error(fmt::format("{}: {} has both input and inputs", where, name));

  // single-input driver
  if (!several) {
    if (entry.contains("non_controlling"))
      throw std::runtime_error(fmt::format("{}: {} has one input and so no non_controlling", where, name));
    return {{name, need_string(entry, "input", where), output, function, {}}};
  }

  // one arc an input, the others held at the non-controlling level
  const toml::array* list = entry["inputs"].as_array();
  if (!list) throw std::runtime_error(fmt::format("{}: inputs of {} is no list", where, name));
  std::vector<std::string> inputs;
  for (const auto& pin : *list) {
    auto text = pin.value<std::string>();
    if (!pin.is_string() || !text || text->empty())
      throw std::runtime_error(fmt::format("{}: an input of {} is no name", where, name));
    if (std::find(inputs.begin(), inputs.end(), *text) != inputs.end())
      throw std::runtime_error(fmt::format("{}: input {} of {} is listed twice", where, *text, name));
    inputs.push_back(*text);
  }
  if (inputs.size() < 2)
    throw std::runtime_error(fmt::format("{}: inputs of {} names fewer than two pins; use input", where, name));
  const toml::node* level = entry.get("non_controlling");
  if (!level) throw std::runtime_error(fmt::format("{}: non_controlling of {} is missing", where, name));
  const toml::value<int64_t>* integer = level->as_integer();
  if (!integer || (integer->get() != 0 && integer->get() != 1))
    throw std::runtime_error(fmt::format("{}: non_controlling of {} must be 0 or 1", where, name));

  std::vector<DriverSpec> arcs;
  for (const std::string& input : inputs) {
    DriverSpec arc{name, input, output, function, {}};
    for (const std::string& other : inputs)
      if (other != input) arc.side[other] = integer->get() == 1;
    arcs.push_back(arc);
  }
  return arcs;
}

FlopSpec read_flop(const toml::table& entry, const std::string& path) {
  std::string where = place(path, entry);
  refuse_unknown_keys(entry, {"name", "clock", "data", "output"}, path);
  return {need_string(entry, "name", where), need_string(entry, "clock", where), need_string(entry, "data", where),
          need_string(entry, "output", where)};
}

}  // namespace

std::map<std::string, KitSpec> read_cells(const std::string& path) {
  toml::table root;
  try {
    root = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(fmt::format("{}:{}: {}", path, error.source().begin.line, error.description()));
  }
  std::map<std::string, KitSpec> kits;
  for (const auto& [key, node] : root) {
    const toml::table* table = node.as_table();
    std::string where = fmt::format("{} [{}]", place(path, node), key.str());
    if (!table) throw std::runtime_error(fmt::format("{}: is no table", where));
    refuse_unknown_keys(*table, {"library", "liberty", "lef", "drivers", "flops"}, path);
    KitSpec kit;
    kit.key = std::string(key.str());
    kit.library = need_string(*table, "library", where);
    kit.liberty = expand(need_string(*table, "liberty", where), where);
    kit.lef = expand(need_string(*table, "lef", where), where);

    // drivers and gates
    const toml::array* drivers = (*table)["drivers"].as_array();
    if (!drivers || drivers->empty()) throw std::runtime_error(fmt::format("{}: drivers is missing", where));
    for (const auto& entry : *drivers) {
      const toml::table* cell = entry.as_table();
      if (!cell) throw std::runtime_error(fmt::format("{}: a driver is no table", place(path, entry)));
      for (DriverSpec& arc : read_driver(*cell, path)) kit.drivers.push_back(arc);
    }

    // flip-flops
    if (const toml::node* flops = table->get("flops")) {
      const toml::array* list = flops->as_array();
      if (!list) throw std::runtime_error(fmt::format("{}: flops is no list", place(path, *flops)));
      for (const auto& entry : *list) {
        const toml::table* flop = entry.as_table();
        if (!flop) throw std::runtime_error(fmt::format("{}: a flop is no table", place(path, entry)));
        kit.flops.push_back(read_flop(*flop, path));
      }
    }
    kits[kit.key] = kit;
  }
  return kits;
}

TechLefFiles read_interconnect(const std::string& path) {
  toml::table root;
  try {
    root = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(fmt::format("{}:{}: {}", path, error.source().begin.line, error.description()));
  }
  const toml::table* files = root["techlef"].as_table();
  std::string where = fmt::format("{} [techlef]", path);
  if (!files) throw std::runtime_error(fmt::format("{}: is missing", where));
  return {expand(need_string(*files, "min", where), where), expand(need_string(*files, "nom", where), where),
          expand(need_string(*files, "max", where), where)};
}

std::string model_library() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("$PDK_ROOT is not set");
  return (fs::path(root) / "sky130A/libs.tech/combined/sky130.lib.spice").string();
}

double unit_scale(const std::string& unit) {
  static const std::regex form(R"(^\s*([0-9.eE+-]+)?\s*([a-zA-Z]+)\s*$)");
  std::smatch match;
  if (!std::regex_match(unit, match, form)) throw std::runtime_error(fmt::format("unit '{}' is not understood", unit));
  double count = 1.0;
  if (match[1].matched && (!parse_number(match[1].str(), count) || !(count > 0)))
    throw std::runtime_error(fmt::format("unit '{}' is not understood", unit));
  std::string name = lower(match[2]);
  static const std::map<std::string, double> scales = {
      {"s", 1},      {"ms", 1e-3},  {"us", 1e-6},  {"ns", 1e-9}, {"ps", 1e-12}, {"f", 1},     {"pf", 1e-12},
      {"ff", 1e-15}, {"nf", 1e-9},  {"uf", 1e-6},  {"v", 1},     {"mv", 1e-3},  {"a", 1},     {"ma", 1e-3},
      {"ua", 1e-6},  {"ohm", 1},    {"kohm", 1e3}, {"w", 1},     {"mw", 1e-3},  {"uw", 1e-6}, {"nw", 1e-9},
      {"pw", 1e-12}};
  auto found = scales.find(name);
  if (found == scales.end()) throw std::runtime_error(fmt::format("unit '{}' is not understood", unit));
  return count * found->second;
}

// ----------------------------------------------------------------------
// Decks
// ----------------------------------------------------------------------

namespace {

struct Estimate {
  double intercept = 50e-12;  // output slew at no load
  double slope = 2e4;         // output slew per farad
  double slew(double load) const { return intercept + slope * load; }
};

struct TableJob {
  const KitSpec* kit = nullptr;
  const KitHeader* header = nullptr;
  const DriverSpec* cell = nullptr;
  std::string edge;        // output edge
  std::string input_edge;
  std::string netlist;
  std::string ports;
  Estimate estimate;
  TablePlan plan{{1, 2}, {1, 2}};
  TableRecord record;
  bool active = true;
  bool pin_measured = false;
};

}  // namespace

const KitHeader& kit_header(const Corner& corner, const std::string& kit) {
  if (kit == "hd") return corner.hd;
  if (kit == "hdll") return corner.hdll;
  throw std::runtime_error(fmt::format("kit {} has no header in the corner record", kit));
}

EdgeLevels edge_levels(const KitHeader& header, double vdd, const std::string& input_edge, const std::string& edge) {
  bool in_rise = input_edge == "rise", out_rise = edge == "rise";
  EdgeLevels levels{};
  levels.vdd = vdd;
  levels.v0 = in_rise ? 0 : vdd;
  levels.v1 = in_rise ? vdd : 0;
  levels.vin = vdd * (in_rise ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100;
  levels.vout = vdd * (out_rise ? header.output_threshold_pct_rise : header.output_threshold_pct_fall) / 100;
  double lower_out = out_rise ? header.slew_lower_threshold_pct_rise : header.slew_lower_threshold_pct_fall;
  double upper_out = out_rise ? header.slew_upper_threshold_pct_rise : header.slew_upper_threshold_pct_fall;
  levels.vfirst = vdd * (out_rise ? lower_out : upper_out) / 100;
  levels.vsecond = vdd * (out_rise ? upper_out : lower_out) / 100;
  double lower_in = in_rise ? header.slew_lower_threshold_pct_rise : header.slew_lower_threshold_pct_fall;
  double upper_in = in_rise ? header.slew_upper_threshold_pct_rise : header.slew_upper_threshold_pct_fall;
  levels.ramp_per_slew = 100.0 / (upper_in - lower_in);
  return levels;
}

std::string port_nodes(const std::string& netlist, const DriverSpec& cell) {
  std::ifstream in(netlist);
  if (!in) throw std::runtime_error(fmt::format("{}: cannot open the extracted netlist", netlist));
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string card, name;
    words >> card >> name;
    if (lower(card) != ".subckt" || name != cell.name) continue;
    std::string port, nodes;
    std::set<std::string> named;
    while (words >> port) {
      std::string node;
      auto side = cell.side.find(port);
      if (port == cell.input) node = lower(cell.input);
      else if (port == cell.output) node = lower(cell.output);
      else if (side != cell.side.end()) node = side->second ? "vpwr" : "vgnd";
      else if (port == "VGND" || port == "VNB") node = "vgnd";
      else if (port == "VPWR" || port == "VPB") node = "vpwr";
      else throw std::runtime_error(fmt::format("{}: port {} of {} has no node in the deck", netlist, port, cell.name));
      named.insert(port);
      nodes += (nodes.empty() ? "" : " ") + node;
    }
    std::vector<std::string> pins = {cell.input, cell.output};
    for (const auto& [pin, level] : cell.side) pins.push_back(pin);
    for (const std::string& pin : pins)
      if (!named.count(pin)) throw std::runtime_error(fmt::format("{}: {} has no port {}", netlist, cell.name, pin));
    return nodes;
  }
  throw std::runtime_error(fmt::format("{}: no .subckt {}", netlist, cell.name));
}

namespace {

const double ramp_start = 20e-12;

// Run length after the input ramp, counted in expected output slews
const double tail_slews = 5;

struct PointTimes {
  double t1;    // end of the input ramp
  double tmax;  // step bound
  double tstop;
  double window() const { return tstop - ramp_start; }
};

PointTimes point_times(const TableJob& job, const EdgeLevels& levels, double slew, double load) {
  PointTimes times;
  times.t1 = ramp_start + slew * levels.ramp_per_slew;
  double out_slew = job.estimate.slew(load);

  // step bound from the expected output edge: 40 steps over its 20-80 % time
  times.tmax = out_slew / 40;
  times.tstop = times.t1 + 1e-9 + tail_slews * out_slew;
  return times;
}

std::string point_block(const std::string& block, const TableJob& job, const EdgeLevels& levels, int id, double slew,
                        double load, bool charge) {
  // The pin charge is taken while the input ramps and not after it. The
  // Miller charge that a loaded output draws later reaches a driving net
  // only after its edge, so counting it would slow the net's slew.
  PointTimes times = point_times(job, levels, slew, load);
  double t1 = times.t1, tmax = times.tmax, tstop = times.tstop;
  std::map<std::string, std::string> values = {
      {"ID", std::to_string(id)},
      {"SLEW", spice_number(slew)},
      {"LOAD", spice_number(load)},
      {"V0", spice_number(levels.v0)},
      {"V1", spice_number(levels.v1)},
      {"T0", spice_number(ramp_start)},
      {"T1", spice_number(t1)},
      {"TSTEP", spice_number(tmax)},
      {"TSTOP", spice_number(tstop)},
      {"TMAX", spice_number(tmax)},
      {"INPUT", lower(job.cell->input)},
      {"OUTPUT", lower(job.cell->output)},
      {"VIN", spice_number(levels.vin)},
      {"VOUT", spice_number(levels.vout)},
      {"VFIRST", spice_number(levels.vfirst)},
      {"VSECOND", spice_number(levels.vsecond)},
      {"IN_EDGE", job.input_edge},
      {"OUT_EDGE", job.edge},
      {"CHARGE", charge ? fmt::format("meas tran q_{} integ i(vin) from={} to={}", id, spice_number(ramp_start),
                                      spice_number(t1))
                        : ""},
  };
  return fill_template(block, values, "driver_point.inc");
}

std::string table_deck(const std::string& deck, const TableJob& job, const CharOptions& options, const EdgeLevels& levels,
                       const std::string& points) {
  std::map<std::string, std::string> values = {
      {"CELL", job.cell->name},
      {"EDGE", job.edge},
      {"CORNER", options.corner.name},
      {"MODELS", options.model_cards},
      {"NETLIST", fs::absolute(job.netlist).string()},
      {"TEMP", spice_number(options.corner.temperature)},
      {"VDD", spice_number(levels.vdd)},
      {"INPUT", lower(job.cell->input)},
      {"OUTPUT", lower(job.cell->output)},
      {"V0", spice_number(levels.v0)},
      {"PORTS", job.ports},
      {"POINTS", points},
  };
  return fill_template(deck, values, "driver_table.sp");
}

std::string grid_text(const std::vector<double>& axis, double scale, const char* unit) {
  std::string text;
  for (double value : axis) text += fmt::format("{}{:.4g}", text.empty() ? "" : " ", value / scale);
  return fmt::format("{} [{}]", text, unit);
}

// The edge on the other side of the cell; the mapping is its own inverse
std::string edge_through(const DriverSpec& cell, const std::string& edge) {
  if (!cell.inverting()) return edge;
  return edge == "rise" ? "fall" : "rise";
}

TableJob make_job(const KitSpec& kit, const DriverSpec& cell, const std::string& edge, const CharOptions& options) {
  TableJob job;
  job.kit = &kit;
  job.header = &kit_header(options.corner, kit.key);
  job.cell = &cell;
  job.edge = edge;
  job.input_edge = edge_through(cell, edge);
  job.netlist = (fs::path(options.extracted) / (cell.name + ".spice")).string();
  job.ports = port_nodes(job.netlist, cell);
  job.record.cell = cell.name;
  job.record.input = cell.input;
  job.record.edge = job.edge;
  job.record.input_edge = job.input_edge;
  job.record.corner = options.corner.name;
  return job;
}

// Deck templates and the options with the corner's model cards filled in
struct Decks {
  std::string table;
  std::string point;
  std::string leakage;
  CharOptions options;
};

Decks load_decks(const CharOptions& options) {
  Decks decks{read_text((fs::path(options.decks) / "driver_table.sp").string()),
              read_text((fs::path(options.decks) / "driver_point.inc").string()),
              read_text((fs::path(options.decks) / "leakage.sp").string()), options};
  decks.options.model_cards = model_cards(options.models, options.corner.process);
  return decks;
}

// Delay, slew and supply charge of one point. ngspice's i(vpwr) is
// negative while the supply delivers. The charge is counted over the run's
// fixed window only. A fast input on a small load can push more charge back
// into VPWR through the gate overlap than the event draws, so a negative
// charge is kept as measured. The stacked node of a NAND keeps charging
// through a subthreshold tail after the window (about 2 % of the charge
// after 10 ns for nand2_1 B rising), and that tail is not counted.
Sample point_sample(const MeasureLog& log, std::size_t id, const std::string& where, const TableJob& job,
                    const EdgeLevels& levels, const PointTimes& times) {
  Sample sample{require_measure(log, fmt::format("d_{}", id), where),
                require_measure(log, fmt::format("s_{}", id), where),
                -require_measure(log, fmt::format("c_{}", id), where), times.window()};
  if (!(sample.delay > 0) || !(sample.slew > 0))
    throw MeasureError(fmt::format("{}: delay {:.4g} s, slew {:.4g} s", where, sample.delay, sample.slew));

  double rail = job.edge == "rise" ? levels.vdd : 0;
  double end_voltage = require_measure(log, fmt::format("v_{}", id), where);
  if (std::fabs(end_voltage - rail) > 0.01 * levels.vdd)
    throw MeasureError(fmt::format("{}: output at {:.4g} V at the window's end {:.4g} s, not yet at its rail", where,
                                   end_voltage, times.tstop));
  return sample;
}

// ----------------------------------------------------------------------
// Leakage
// ----------------------------------------------------------------------

// All input states of one cell, the arcs of a cell naming its inputs
struct LeakageJob {
  const KitSpec* kit = nullptr;
  const DriverSpec* first = nullptr;
  std::vector<std::string> inputs;
  std::vector<std::map<std::string, bool>> states;
  LeakageRecord record;
};

std::vector<LeakageJob> leakage_jobs(const std::vector<KitSpec>& kits, const CharOptions& options) {
  std::vector<LeakageJob> jobs;
  for (const KitSpec& kit : kits)
    for (const DriverSpec& arc : kit.drivers) {
      auto same = [&](const LeakageJob& job) { return job.kit == &kit && job.first->name == arc.name; };
      auto found = std::find_if(jobs.begin(), jobs.end(), same);
      if (found == jobs.end()) {
        LeakageJob job;
        job.kit = &kit;
        job.first = &arc;
        job.record.cell = arc.name;
        job.record.corner = options.corner.name;
        jobs.push_back(job);
        found = jobs.end() - 1;
      }
      found->inputs.push_back(arc.input);
    }

  for (LeakageJob& job : jobs) {
    std::size_t count = job.inputs.size();
    for (std::size_t code = 0; code < (std::size_t(1) << count); ++code) {
      std::map<std::string, bool> state;
      for (std::size_t bit = 0; bit < count; ++bit) state[job.inputs[bit]] = (code >> bit) & 1;
      job.states.push_back(state);
    }
  }
  return jobs;
}

// One state of a cell: every input on its own source, settled from the
// operating point, with gmin at 1e-15 so that it does not swamp picoamp
// leakage
std::string leakage_deck(const std::string& deck, const LeakageJob& job, const std::map<std::string, bool>& state,
                         const CharOptions& options, const std::string& netlist) {
  DriverSpec tied = *job.first;
  tied.input = job.inputs.front();
  tied.side.clear();
  for (const auto& [pin, level] : state)
    if (pin != tied.input) tied.side[pin] = level;
  double vdd = options.corner.voltage;
  std::map<std::string, std::string> values = {
      {"CELL", tied.name},
      {"STATE", when_text({state, 0})},
      {"CORNER", options.corner.name},
      {"MODELS", options.model_cards},
      {"NETLIST", fs::absolute(netlist).string()},
      {"TEMP", spice_number(options.corner.temperature)},
      {"VDD", spice_number(vdd)},
      {"INPUT", lower(tied.input)},
      {"LEVEL", spice_number(state.at(tied.input) ? vdd : 0)},
      {"PORTS", port_nodes(netlist, tied)},
  };
  return fill_template(deck, values, "leakage.sp");
}

}  // namespace

double charge_over_swing(double charge, const std::string& input_edge, double swing, const std::string& where) {
  // i(vin) is negative while the source charges the pin
  double capacitance = (input_edge == "rise" ? -charge : charge) / swing;
  if (!(capacitance > 0))
    throw MeasureError(fmt::format("{}: pin charge {:.4g} C has the wrong sense", where, charge));
  return capacitance;
}

double measure_pin_capacitance(const KitSpec& kit, const DriverSpec& cell, const std::string& input_edge, double slew,
                               double load, const CharOptions& options, SpicePool& pool) {
  Decks decks = load_decks(options);
  TableJob job = make_job(kit, cell, edge_through(cell, input_edge), options);
  EdgeLevels levels = edge_levels(*job.header, options.corner.voltage, job.input_edge, job.edge);
  std::string points = point_block(decks.point, job, levels, 0, slew, load, true);
  auto results = pool.run(
      {{fmt::format("{}.{}.pin", cell.name, input_edge), table_deck(decks.table, job, decks.options, levels, points)}});
  const SpiceResult& result = results.at(0);
  MeasureLog log = checked_log(result);
  return charge_over_swing(require_measure(log, "q_0", result.deck_path), input_edge, options.corner.voltage,
                           result.deck_path);
}

// ----------------------------------------------------------------------
// Characterisation
// ----------------------------------------------------------------------

CharSummary characterise_drivers(const std::vector<KitSpec>& kits, const CharOptions& options, SpicePool& pool) {
  Decks templates = load_decks(options);
  long runs_before = pool.runs();

  std::vector<TableJob> jobs;
  for (const KitSpec& kit : kits)
    for (const DriverSpec& cell : kit.drivers)
      for (const char* edge : {"rise", "fall"}) jobs.push_back(make_job(kit, cell, edge, options));

  auto fail = [](TableJob& job, const std::string& why) {
    job.active = false;
    job.record.status = "failed";
    job.record.detail = why;
  };

  // probe: output slew at three loads sets the load axis and the step bounds
  const std::vector<double> probe_loads = {10e-15, 100e-15, 1000e-15};
  std::vector<SpiceJob> decks;
  for (TableJob& job : jobs) {
    EdgeLevels levels = edge_levels(*job.header, options.corner.voltage, job.input_edge, job.edge);
    std::string points;
    for (std::size_t k = 0; k < probe_loads.size(); ++k)
      points += point_block(templates.point, job, levels, int(k), options.slew_first, probe_loads[k], false);
    decks.push_back({fmt::format("{}.{}.{}.probe", job.cell->name, job.cell->input, job.edge),
                     table_deck(templates.table, job, templates.options, levels, points)});
  }

  // leakage decks share the probe's batch
  std::vector<LeakageJob> leakage = leakage_jobs(kits, options);
  std::vector<std::pair<std::size_t, std::size_t>> leakage_owners;
  for (std::size_t index = 0; index < leakage.size(); ++index) {
    LeakageJob& cell = leakage[index];
    std::string netlist = (fs::path(options.extracted) / (cell.record.cell + ".spice")).string();
    for (std::size_t state = 0; state < cell.states.size(); ++state) {
      try {
        decks.push_back({fmt::format("{}.leakage.{}", cell.record.cell, state),
                         leakage_deck(templates.leakage, cell, cell.states[state], templates.options, netlist)});
        leakage_owners.push_back({index, state});
      } catch (const std::exception& error) {
        cell.record.status = "failed";
        cell.record.detail = error.what();
      }
    }
  }

  auto results = pool.run(decks);
  std::map<std::string, double> max_load;
  for (std::size_t index = 0; index < jobs.size(); ++index) {
    TableJob& job = jobs[index];
    ++job.record.runs;
    try {
      MeasureLog log = checked_log(results[index]);
      std::vector<double> slews;
      for (std::size_t k = 0; k < probe_loads.size(); ++k)
        slews.push_back(require_measure(log, fmt::format("s_{}", k), results[index].deck_path));
      double slope = (slews[2] - slews[1]) / (probe_loads[2] - probe_loads[1]);
      if (!(slope > 0)) throw MeasureError(fmt::format("{}: output slew does not grow with load", results[index].deck_path));
      job.estimate.slope = slope;
      job.estimate.intercept = std::max(5e-12, slews[0] - slope * probe_loads[0]);
      double reach = probe_loads[1] + (options.slew_at_max_load - slews[1]) / slope;
      reach = std::round(reach * 1e17) / 1e17;
      auto& least = max_load[job.cell->name];
      least = least == 0 ? reach : std::min(least, reach);
    } catch (const std::exception& error) {
      fail(job, error.what());
    }
  }

  // The load axis ends at the least reach over every arc and edge of a
  // cell, so a failed probe leaves the others without their end
  for (const TableJob& failed : jobs) {
    if (failed.record.status != "failed") continue;
    for (TableJob& job : jobs)
      if (job.active && job.cell->name == failed.cell->name)
        fail(job, fmt::format("probe of {} {} failed, so the load axis has no end", failed.cell->input, failed.edge));
  }

  // leakage records
  for (std::size_t run = 0; run < leakage_owners.size(); ++run) {
    auto [index, state] = leakage_owners[run];
    LeakageJob& cell = leakage[index];
    const SpiceResult& result = results[jobs.size() + run];
    try {
      MeasureLog log = checked_log(result);
      double power = require_measure(log, "p_leak", result.deck_path);
      if (!(power > 0))
        throw MeasureError(fmt::format("{}: leakage {:.4g} W has the wrong sense", result.deck_path, power));
      cell.record.states.push_back({cell.states[state], power});
    } catch (const std::exception& error) {
      if (cell.record.status != "failed") cell.record.detail = error.what();
      cell.record.status = "failed";
    }
  }
  for (LeakageJob& cell : leakage) {
    if (cell.record.status.empty()) cell.record.status = "pass";
    write_leakage(cell.record, leakage_path(options.char_dir, cell.kit->key, cell.record.cell));
    std::string powers;
    for (const LeakageState& state : cell.record.states)
      powers += fmt::format("  {} {:.4g} pW", when_text(state), state.power * 1e12);
    std::cout << fmt::format("{:<30} leakage {:<6}{} {}\n", cell.record.cell, cell.record.status, powers,
                             cell.record.detail);
  }

  // first grid, geometric on both axes
  for (TableJob& job : jobs) {
    if (!job.active) continue;
    double last_load = max_load[job.cell->name];
    if (!(last_load > options.load_first * 4)) {
      fail(job, fmt::format("load axis ends at {:.3g} F", last_load));
      continue;
    }
    job.plan = TablePlan(geometric_axis(options.slew_first, options.slew_last, options.first_points),
                         geometric_axis(options.load_first, last_load, options.first_points), options.rule);
    job.record.pin_slew = job.plan.slews()[options.first_points / 2];
    job.record.pin_load = job.plan.loads()[options.first_points / 2];
  }

  // passes: simulate what the plan needs, then split missing intervals
  while (std::any_of(jobs.begin(), jobs.end(), [](const TableJob& job) { return job.active; })) {
    decks.clear();
    std::vector<std::size_t> owners;
    std::vector<std::vector<PointKey>> asked;
    for (std::size_t index = 0; index < jobs.size(); ++index) {
      TableJob& job = jobs[index];
      if (!job.active) continue;
      EdgeLevels levels = edge_levels(*job.header, options.corner.voltage, job.input_edge, job.edge);
      std::vector<PointKey> points = job.plan.needed();
      std::string blocks;
      for (std::size_t k = 0; k < points.size(); ++k) {
        bool charge = !job.pin_measured && points[k] == PointKey{job.record.pin_slew, job.record.pin_load};
        blocks += point_block(templates.point, job, levels, int(k), points[k].first, points[k].second, charge);
      }
      decks.push_back({fmt::format("{}.{}.{}.pass{}", job.cell->name, job.cell->input, job.edge, job.record.passes),
                       table_deck(templates.table, job, templates.options, levels, blocks)});
      owners.push_back(index);
      asked.push_back(points);
    }
    results = pool.run(decks);

    for (std::size_t run = 0; run < owners.size(); ++run) {
      TableJob& job = jobs[owners[run]];
      ++job.record.runs;
      ++job.record.passes;
      try {
        const SpiceResult& result = results[run];
        MeasureLog log = checked_log(result);
        EdgeLevels levels = edge_levels(*job.header, options.corner.voltage, job.input_edge, job.edge);
        for (std::size_t k = 0; k < asked[run].size(); ++k) {
          std::string where = fmt::format("{} point {}", result.deck_path, k);
          auto [slew, load] = asked[run][k];
          job.plan.add(asked[run][k], point_sample(log, k, where, job, levels, point_times(job, levels, slew, load)));
          if (asked[run][k] == PointKey{job.record.pin_slew, job.record.pin_load} && !job.pin_measured) {
            double charge = require_measure(log, fmt::format("q_{}", k), where);
            job.record.pin_capacitance = charge_over_swing(charge, job.input_edge, options.corner.voltage, where);
            job.pin_measured = true;
          }
        }
        job.active = take_step(job.record, job.plan.refine());
      } catch (const std::exception& error) {
        fail(job, error.what());
      }
    }
  }

  // records
  CharSummary summary;
  for (TableJob& job : jobs) {
    if (job.record.status != "failed") {
      job.record.slews = job.plan.slews();
      job.record.loads = job.plan.loads();
      job.record.samples = job.plan.samples();
    }
    write_record(job.record, record_path(options.char_dir, job.kit->key, job.cell->name, job.cell->input, job.edge));
    summary.points += long(job.record.samples.size());
    std::cout << fmt::format("{:<30} {:<2} {:<4} {:<6} grid {:>2} x {:<2} runs {:>2} points {:>4}  worst {:.2f} % {}\n",
                             job.cell->name, job.cell->input, job.edge, job.record.status, job.record.slews.size(),
                             job.record.loads.size(), job.record.runs, job.record.samples.size(),
                             job.record.worst_percent, job.record.detail);
    if (job.record.status != "failed") {
      std::cout << "    slews " << grid_text(job.record.slews, 1e-12, "ps") << "\n";
      std::cout << "    loads " << grid_text(job.record.loads, 1e-15, "fF") << "\n";
    }
    summary.tables.push_back(job.record);
  }
  summary.runs = pool.runs() - runs_before;
  return summary;
}

}  // namespace olct
