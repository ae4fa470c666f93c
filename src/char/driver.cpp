// ----------------------------------------------------------------------
// driver.cpp: clock driver characterisation and library assembly
// ----------------------------------------------------------------------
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
#include <sstream>
#include <toml++/toml.hpp>

#include "spice/deck.hpp"
#include "spice/measure.hpp"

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

std::string lower(std::string text) {
  for (char& letter : text) letter = char(std::tolower(static_cast<unsigned char>(letter)));
  return text;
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
    std::string where = fmt::format("{} [{}]", path, key.str());
    if (!table) throw std::runtime_error(fmt::format("{}: is no table", where));
    KitSpec kit;
    kit.key = std::string(key.str());
    kit.library = need_string(*table, "library", where);
    kit.liberty = expand(need_string(*table, "liberty", where), where);
    kit.lef = expand(need_string(*table, "lef", where), where);
    const toml::array* drivers = (*table)["drivers"].as_array();
    if (!drivers || drivers->empty()) throw std::runtime_error(fmt::format("{}: drivers is missing", where));
    for (const auto& entry : *drivers) {
      const toml::table* cell = entry.as_table();
      if (!cell) throw std::runtime_error(fmt::format("{}: a driver is no table", where));
      kit.drivers.push_back({need_string(*cell, "name", where), need_string(*cell, "input", where),
                             need_string(*cell, "output", where), need_string(*cell, "function", where)});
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
  if (match[1].matched) {
    std::size_t used = 0;
    try {
      count = std::stod(match[1].str(), &used);
    } catch (const std::logic_error&) {
      used = 0;
    }
    if (used != std::size_t(match[1].length()) || !(count > 0))
      throw std::runtime_error(fmt::format("unit '{}' is not understood", unit));
  }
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
    while (words >> port) {
      std::string node;
      if (port == cell.input) node = lower(cell.input);
      else if (port == cell.output) node = lower(cell.output);
      else if (port == "VGND" || port == "VNB") node = "vgnd";
      else if (port == "VPWR" || port == "VPB") node = "vpwr";
      else throw std::runtime_error(fmt::format("{}: port {} of {} has no node in the deck", netlist, port, cell.name));
      nodes += (nodes.empty() ? "" : " ") + node;
    }
    return nodes;
  }
  throw std::runtime_error(fmt::format("{}: no .subckt {}", netlist, cell.name));
}

namespace {

const double ramp_start = 20e-12;

std::string point_block(const std::string& block, const TableJob& job, const EdgeLevels& levels, int id, double slew,
                        double load, bool charge) {
  // The pin charge is taken while the input ramps and not after it. The
  // Miller charge that a loaded output draws later reaches a driving net
  // only after its edge, so counting it would slow the net's slew.
  double t1 = ramp_start + slew * levels.ramp_per_slew;
  double out_slew = job.estimate.slew(load);

  // step bound from the expected output edge: 40 steps over its 20-80 % time
  double tmax = out_slew / 40;
  double tstop = t1 + 1e-9 + 5 * out_slew;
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
  CharOptions options;
};

Decks load_decks(const CharOptions& options) {
  Decks decks{read_text((fs::path(options.decks) / "driver_table.sp").string()),
              read_text((fs::path(options.decks) / "driver_point.inc").string()), options};
  decks.options.model_cards = model_cards(options.models, options.corner.process);
  return decks;
}

MeasureLog checked_log(const SpiceResult& result) {
  if (result.exit_code != 0)
    throw MeasureError(fmt::format("{}: ngspice exit {}", result.deck_path, result.exit_code));
  return parse_log(result.log);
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
    decks.push_back({fmt::format("{}.{}.probe", job.cell->name, job.edge), table_deck(templates.table, job, templates.options, levels, points)});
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
      decks.push_back({fmt::format("{}.{}.pass{}", job.cell->name, job.edge, job.record.passes),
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
        for (std::size_t k = 0; k < asked[run].size(); ++k) {
          std::string where = fmt::format("{} point {}", result.deck_path, k);
          Sample sample{require_measure(log, fmt::format("d_{}", k), where),
                        require_measure(log, fmt::format("s_{}", k), where)};
          if (!(sample.delay > 0) || !(sample.slew > 0))
            throw MeasureError(fmt::format("{}: delay {:.4g} s, slew {:.4g} s", where, sample.delay, sample.slew));
          job.plan.add(asked[run][k], sample);
          if (asked[run][k] == PointKey{job.record.pin_slew, job.record.pin_load} && !job.pin_measured) {
            double charge = require_measure(log, fmt::format("q_{}", k), where);
            job.record.pin_capacitance = charge_over_swing(charge, job.input_edge, options.corner.voltage, where);
            job.pin_measured = true;
          }
        }
        RefineResult step = job.plan.refine();
        job.record.worst_percent = step.worst_percent;
        job.record.detail = step.worst_where;
        if (step.done) {
          job.record.status = "pass";
          job.active = false;
        } else if (step.capped) {
          job.record.status = "miss";
          job.active = false;
        }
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
    std::cout << fmt::format("{:<30} {:<4} {:<6} grid {:>2} x {:<2} runs {:>2} points {:>4}  worst {:.2f} % {}\n",
                             job.cell->name, job.edge, job.record.status, job.record.slews.size(),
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
