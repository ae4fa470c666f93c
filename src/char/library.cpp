// ----------------------------------------------------------------------
// library.cpp: library assembly from the characterisation records
// ----------------------------------------------------------------------
#include "char/library.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <set>
#include <sstream>
#include <tuple>

#include "char/flipflop.hpp"
#include "char/power.hpp"
#include "char/store.hpp"
#include "liberty/lef.hpp"
#include "util/number.hpp"

namespace olct {
namespace {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------
// Units
// ----------------------------------------------------------------------

// SI value of one library unit of each kind
struct Scales {
  double time = 0;
  double capacitance = 0;
  double energy = 0;  // capacitive_load_unit x voltage_unit^2
  double leakage = 0;
};

Scales scales_of(const KitHeader& header) {
  Scales scales;
  scales.time = unit_scale(header.time_unit);
  scales.capacitance = header.capacitive_load_scale * unit_scale(header.capacitive_load_name);
  const double voltage = unit_scale(header.voltage_unit);
  scales.energy = scales.capacitance * voltage * voltage;
  scales.leakage = unit_scale(header.leakage_power_unit);
  return scales;
}

// ----------------------------------------------------------------------
// Table records
// ----------------------------------------------------------------------

// A record that sits under the wrong name is a broken store, not a miss
void check_owner(const TableRecord& record, const std::string& cell, const std::string& input,
                 const std::string& edge, const std::string& input_edge, const Corner& corner) {
  if (record.cell != cell || record.input != input || record.edge != edge || record.corner != corner.name)
    throw StoreError(fmt::format("record of {} {} {} holds {} {} {} at {}", cell, input, edge, record.cell,
                                 record.input, record.edge, record.corner));
  if (record.input_edge != input_edge)
    throw StoreError(fmt::format("record of {} {} {} has input_edge {}; want {}", cell, input, edge,
                                 record.input_edge, input_edge));
}

std::string miss_of(const TableRecord& record) {
  if (record.status == "pass") return "";
  return fmt::format("{} {} table {}: {:.2f} % ({})", record.input, record.edge, record.status, record.worst_percent,
                     record.detail);
}

void add_miss(std::string& missed, const std::string& miss) {
  if (!miss.empty()) missed += (missed.empty() ? "" : "; ") + miss;
}

using PointValue = std::function<double(double slew, double load, const Sample& sample)>;

// One figure of every grid point over the record's own axes, in library units
Table grid_table(const TableRecord& record, const Scales& scales, const PointValue& value) {
  Table table;
  for (double slew : record.slews) table.index_1.push_back(slew / scales.time);
  for (double load : record.loads) table.index_2.push_back(load / scales.capacitance);
  for (double slew : record.slews)
    for (double load : record.loads) table.values.push_back(value(slew, load, record.samples.at({slew, load})));
  table.check_shape();
  return table;
}

Table delay_table(const TableRecord& record, const Scales& scales) {
  return grid_table(record, scales, [&](double, double, const Sample& sample) { return sample.delay / scales.time; });
}

Table slew_table(const TableRecord& record, const Scales& scales) {
  return grid_table(record, scales, [&](double, double, const Sample& sample) { return sample.slew / scales.time; });
}

// Energy (J) at an input slew that an STA tool already counts elsewhere
using CountedEnergy = std::function<double(double slew)>;

// Internal energy of each point, with the leakage of the states before and
// after the edge taken off over the run's window
Table power_table(const TableRecord& record, const Scales& scales, double vdd, double leakage,
                  const CountedEnergy& counted = nullptr) {
  const bool output_rises = record.edge == "rise";
  return grid_table(record, scales, [&](double slew, double load, const Sample& sample) {
    double energy = internal_energy(sample.charge, vdd, leakage, sample.window, load, output_rises);
    if (counted) energy -= counted(slew);
    return energy / scales.energy;
  });
}

double mean_leakage(const LeakageRecord& record, const std::map<std::string, bool>& before,
                    const std::map<std::string, bool>& after) {
  return (leakage_of(record, before).power + leakage_of(record, after).power) / 2;
}

// ----------------------------------------------------------------------
// Leakage records
// ----------------------------------------------------------------------

LeakageRecord read_cell_leakage(const KitSpec& kit, const Corner& corner, const std::string& char_dir,
                                const std::string& cell) {
  const std::string path = leakage_path(char_dir, kit.key, cell);
  LeakageRecord record = read_leakage(path);
  if (record.cell != cell || record.corner != corner.name)
    throw StoreError(fmt::format("{}: leakage record of {} holds {} at {}", path, cell, record.cell, record.corner));
  return record;
}

std::string miss_of(const LeakageRecord& record) {
  if (record.status == "pass") return "";
  return fmt::format("leakage {} ({})", record.status, record.detail);
}

std::vector<LeakageModel> leakage_models(const LeakageRecord& record, const Scales& scales) {
  std::vector<LeakageModel> models;
  for (const LeakageState& state : record.states) models.push_back({when_text(state), state.power / scales.leakage});
  return models;
}

// ----------------------------------------------------------------------
// Flip-flop tables
// ----------------------------------------------------------------------

// A figure over one pin's slew alone, the clock's or the data's
const FlopTable& pin_figure(const FlopRecord& record, const std::string& name, const std::string& edge,
                            bool over_clock) {
  const FlopTable& figure = flop_table(record, name, edge);
  const bool clock_axis = !figure.clock_slews.empty() && figure.data_slews.empty();
  const bool data_axis = figure.clock_slews.empty() && !figure.data_slews.empty();
  if (over_clock ? !clock_axis : !data_axis)
    throw StoreError(fmt::format("flip-flop record of {}: table {} {} must run over the {} slews alone", record.cell,
                                 name, edge, over_clock ? "clock" : "data"));
  return figure;
}

Table pin_table(const FlopRecord& record, const std::string& name, const std::string& edge, bool over_clock,
                const Scales& scales, double value_scale) {
  const FlopTable& figure = pin_figure(record, name, edge, over_clock);
  const std::vector<double>& slews = over_clock ? figure.clock_slews : figure.data_slews;
  Table table;
  for (double slew : slews) table.index_1.push_back(slew / scales.time);
  for (double value : figure.values) table.values.push_back(value / value_scale);
  table.check_shape();
  return table;
}

// A check over clock slew (index_1) and data slew (index_2)
Table check_table(const FlopRecord& record, const std::string& name, const std::string& edge, const Scales& scales) {
  const FlopTable& figure = flop_table(record, name, edge);
  if (figure.clock_slews.empty() || figure.data_slews.empty())
    throw StoreError(fmt::format("flip-flop record of {}: table {} {} must run over clock and data slews",
                                 record.cell, name, edge));
  Table table;
  for (double slew : figure.clock_slews) table.index_1.push_back(slew / scales.time);
  for (double slew : figure.data_slews) table.index_2.push_back(slew / scales.time);
  for (double value : figure.values) table.values.push_back(value / scales.time);
  table.check_shape();
  return table;
}

ConstraintModel constraint(const std::string& related_pin, const std::string& timing_type, Table rise, Table fall) {
  ConstraintModel model;
  model.related_pin = related_pin;
  model.timing_type = timing_type;
  model.rise_constraint = std::move(rise);
  model.fall_constraint = std::move(fall);
  return model;
}

PowerModel power(const std::string& related_pin, Table rise, Table fall, const std::string& when = "") {
  PowerModel model;
  model.related_pin = related_pin;
  model.when = when;
  model.rise_power = std::move(rise);
  model.fall_power = std::move(fall);
  return model;
}

// ----------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------

struct ArcRecords {
  const DriverSpec* spec = nullptr;
  TableRecord rise;  // output edges
  TableRecord fall;
};

// A driver or gate from passing records, one ArcRecords per input
CellModel gate_cell(const KitSpec& kit, const std::vector<ArcRecords>& arcs, const LeakageRecord& leakage,
                    const Scales& scales, double vdd) {
  const DriverSpec& first = *arcs.front().spec;
  CellModel cell;
  cell.name = first.name;
  cell.area = lef_area(kit.lef, first.name);

  PinModel output;
  output.name = first.output;
  output.direction = "output";
  output.function = first.function;
  output.max_capacitance = arcs.front().rise.loads.back() / scales.capacitance;
  output.max_transition = arcs.front().rise.slews.back() / scales.time;

  for (const ArcRecords& arc : arcs) {
    const DriverSpec& spec = *arc.spec;

    // Input pin from its own records
    PinModel input;
    input.name = spec.input;
    input.direction = "input";
    const TableRecord& from_rise = arc.rise.input_edge == "rise" ? arc.rise : arc.fall;
    const TableRecord& from_fall = arc.rise.input_edge == "rise" ? arc.fall : arc.rise;
    input.rise_capacitance = from_rise.pin_capacitance / scales.capacitance;
    input.fall_capacitance = from_fall.pin_capacitance / scales.capacitance;
    cell.pins.push_back(input);

    for (const TableRecord* record : {&arc.rise, &arc.fall}) {
      output.max_capacitance = std::min(output.max_capacitance, record->loads.back() / scales.capacitance);
      output.max_transition = std::min(output.max_transition, record->slews.back() / scales.time);
    }

    ArcModel timing;
    timing.related_pin = spec.input;
    timing.timing_sense = spec.inverting() ? "negative_unate" : "positive_unate";
    timing.cell_rise = delay_table(arc.rise, scales);
    timing.rise_transition = slew_table(arc.rise, scales);
    timing.cell_fall = delay_table(arc.fall, scales);
    timing.fall_transition = slew_table(arc.fall, scales);
    cell.arcs.push_back(timing);

    // Switching input from its start level to its end level, side inputs held
    auto edge_leakage = [&](const TableRecord& record) {
      std::map<std::string, bool> before = spec.side, after = spec.side;
      before[spec.input] = record.input_edge != "rise";
      after[spec.input] = record.input_edge == "rise";
      return mean_leakage(leakage, before, after);
    };
    output.power.push_back(power(spec.input, power_table(arc.rise, scales, vdd, edge_leakage(arc.rise)),
                                 power_table(arc.fall, scales, vdd, edge_leakage(arc.fall))));
  }

  cell.pins.push_back(output);
  cell.leakage = leakage_models(leakage, scales);
  return cell;
}

CellModel flop_cell(const KitSpec& kit, const FlopSpec& spec, const FlopRecord& record, const TableRecord& rise,
                    const TableRecord& fall, const LeakageRecord& leakage, const Scales& scales, double vdd) {
  CellModel cell;
  cell.name = spec.name;
  cell.area = lef_area(kit.lef, spec.name);
  cell.ff = {{spec.clock, spec.data}};

  // Clock
  PinModel clock;
  clock.name = spec.clock;
  clock.direction = "input";
  clock.clock = true;
  clock.rise_capacitance = record.clock_rise_capacitance / scales.capacitance;
  clock.fall_capacitance = record.clock_fall_capacitance / scales.capacitance;
  clock.constraints = {constraint(spec.clock, "min_pulse_width",
                                  pin_table(record, "min_pulse_width", "high", true, scales, scales.time),
                                  pin_table(record, "min_pulse_width", "low", true, scales, scales.time))};
  clock.power = {power("", pin_table(record, "clock_energy", "rise", true, scales, scales.energy),
                       pin_table(record, "clock_energy", "fall", true, scales, scales.energy))};

  // Data
  PinModel data;
  data.name = spec.data;
  data.direction = "input";
  data.rise_capacitance = record.data_rise_capacitance / scales.capacitance;
  data.fall_capacitance = record.data_fall_capacitance / scales.capacitance;
  data.constraints = {
      constraint(spec.clock, "setup_rising", check_table(record, "setup", "rise", scales),
                 check_table(record, "setup", "fall", scales)),
      constraint(spec.clock, "hold_rising", check_table(record, "hold", "rise", scales),
                 check_table(record, "hold", "fall", scales))};

  // Data energy per CLK level
  data.power = {power("", pin_table(record, "data_energy", "rise", false, scales, scales.energy),
                      pin_table(record, "data_energy", "fall", false, scales, scales.energy), "!" + spec.clock),
                power("", pin_table(record, "data_energy_clock_high", "rise", false, scales, scales.energy),
                      pin_table(record, "data_energy_clock_high", "fall", false, scales, scales.energy), spec.clock)};

  // Output
  PinModel output;
  output.name = spec.output;
  output.direction = "output";
  output.function = "IQ";
  output.max_capacitance = std::min(rise.loads.back(), fall.loads.back()) / scales.capacitance;
  output.max_transition = std::min(rise.slews.back(), fall.slews.back()) / scales.time;

  ArcModel clock_to_q;
  clock_to_q.related_pin = spec.clock;
  clock_to_q.timing_sense = "non_unate";
  clock_to_q.timing_type = "rising_edge";
  clock_to_q.cell_rise = delay_table(rise, scales);
  clock_to_q.rise_transition = slew_table(rise, scales);
  clock_to_q.cell_fall = delay_table(fall, scales);
  clock_to_q.fall_transition = slew_table(fall, scales);
  cell.arcs = {clock_to_q};

  // Before the clock edge Q holds the opposite of D; after it, D
  auto edge_leakage = [&](bool q_rises) {
    return mean_leakage(leakage, {{spec.clock, false}, {spec.data, q_rises}, {spec.output, !q_rises}},
                        {{spec.clock, true}, {spec.data, q_rises}, {spec.output, q_rises}});
  };

  // The CLK pin's own power is added on every clock edge, so both Q edges
  // carry their energy less that of the CLK rise at the same slew. Only
  // slews on the clock_energy axis are taken, none interpolated.
  const FlopTable& clock_rise = pin_figure(record, "clock_energy", "rise", true);
  const std::vector<double>& clock_slews = clock_rise.clock_slews;
  for (const TableRecord* table : {&rise, &fall})
    for (double slew : table->slews)
      if (std::find(clock_slews.begin(), clock_slews.end(), slew) == clock_slews.end())
        throw StoreError(fmt::format("flip-flop record of {}: clock-to-Q {} slew {} s is not on the clock_energy axis",
                                     record.cell, table->edge, slew));
  const CountedEnergy clock_energy = [&](double slew) {
    return clock_rise.values[std::size_t(std::find(clock_slews.begin(), clock_slews.end(), slew) - clock_slews.begin())];
  };
  output.power = {power(spec.clock, power_table(rise, scales, vdd, edge_leakage(true), clock_energy),
                        power_table(fall, scales, vdd, edge_leakage(false), clock_energy))};

  cell.pins = {clock, data, output};
  cell.leakage = leakage_models(leakage, scales);
  return cell;
}

FlopRecord read_owned_flop_record(const KitSpec& kit, const Corner& corner, const std::string& char_dir,
                                  const std::string& cell) {
  const std::string path = flop_path(char_dir, kit.key, cell);
  FlopRecord record = read_flop_record(path);
  if (record.cell != cell || record.corner != corner.name)
    throw StoreError(fmt::format("{}: flip-flop record of {} holds {} at {}", path, cell, record.cell, record.corner));
  return record;
}

}  // namespace

// ----------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------

LibraryModel assemble_library(const KitSpec& kit, const Corner& corner, const std::string& char_dir,
                              const std::string& generator, std::vector<std::string>& left_out) {
  LibraryModel library;
  library.header = kit_header(corner, kit.key);
  library.corner = corner;
  library.name = fmt::format("{}__{}", kit.library, corner.name);
  library.generator = generator;
  const Scales scales = scales_of(library.header);
  const double vdd = corner.voltage;

  // Arcs by cell, in order of first appearance
  std::vector<std::vector<const DriverSpec*>> cells;
  for (const DriverSpec& driver : kit.drivers) {
    auto found = std::find_if(cells.begin(), cells.end(), [&](const auto& arcs) { return arcs.front()->name == driver.name; });
    if (found == cells.end()) cells.push_back({&driver});
    else found->push_back(&driver);
  }

  for (const auto& specs : cells) {
    const std::string& name = specs.front()->name;
    std::set<std::string> inputs;
    for (const DriverSpec* spec : specs) {
      if (spec->output != specs.front()->output || spec->function != specs.front()->function)
        throw StoreError(fmt::format("cell {}: arcs disagree on the output or its function", name));
      if (!inputs.insert(spec->input).second)
        throw StoreError(fmt::format("cell {}: input {} is listed twice", name, spec->input));
    }
    for (const DriverSpec* spec : specs)
      for (const auto& [side, level] : spec->side)
        if (!inputs.count(side))
          throw StoreError(fmt::format("cell {}: side input {} has no arc of its own to give its capacitance", name,
                                       side));

    std::vector<ArcRecords> arcs;
    std::string missed;
    for (const DriverSpec* spec : specs) {
      ArcRecords arc;
      arc.spec = spec;
      arc.rise = read_record(record_path(char_dir, kit.key, name, spec->input, "rise"));
      arc.fall = read_record(record_path(char_dir, kit.key, name, spec->input, "fall"));
      const char* cause_of_rise = spec->inverting() ? "fall" : "rise";
      const char* cause_of_fall = spec->inverting() ? "rise" : "fall";
      check_owner(arc.rise, name, spec->input, "rise", cause_of_rise, corner);
      check_owner(arc.fall, name, spec->input, "fall", cause_of_fall, corner);
      add_miss(missed, miss_of(arc.rise));
      add_miss(missed, miss_of(arc.fall));
      arcs.push_back(std::move(arc));
    }
    const LeakageRecord leakage = read_cell_leakage(kit, corner, char_dir, name);
    add_miss(missed, miss_of(leakage));
    if (!missed.empty()) {
      left_out.push_back(fmt::format("{}: {}", name, missed));
      continue;
    }
    library.cells.push_back(gate_cell(kit, arcs, leakage, scales, vdd));
  }

  for (const FlopSpec& flop : kit.flops) {
    const FlopRecord record = read_owned_flop_record(kit, corner, char_dir, flop.name);
    const TableRecord rise = read_record(record_path(char_dir, kit.key, flop.name, flop.clock, "rise"));
    const TableRecord fall = read_record(record_path(char_dir, kit.key, flop.name, flop.clock, "fall"));
    check_owner(rise, flop.name, flop.clock, "rise", "rise", corner);
    check_owner(fall, flop.name, flop.clock, "fall", "rise", corner);
    const LeakageRecord leakage = read_cell_leakage(kit, corner, char_dir, flop.name);

    std::string missed;
    if (record.status != "pass") add_miss(missed, fmt::format("flip-flop record {} ({})", record.status, record.detail));
    add_miss(missed, miss_of(rise));
    add_miss(missed, miss_of(fall));
    add_miss(missed, miss_of(leakage));
    if (!missed.empty()) {
      left_out.push_back(fmt::format("{}: {}", flop.name, missed));
      continue;
    }
    library.cells.push_back(flop_cell(kit, flop, record, rise, fall, leakage, scales, vdd));
  }
  return library;
}

// ----------------------------------------------------------------------
// setup.csv
// ----------------------------------------------------------------------

namespace {

const char* const kSetupColumns[] = {"cell",         "d_edge",   "q_edge",     "clock_slew_ns",
                                     "data_slew_ns", "setup_ns", "push_out_ns"};

std::vector<std::string> split_fields(const std::string& line) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream text(line);
  while (std::getline(text, field, ',')) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.push_back("");
  return fields;
}

}  // namespace

bool write_setup_csv(const KitSpec& kit, const Corner& corner, const std::string& char_dir, const std::string& path,
                     const std::string& generator) {
  if (kit.flops.empty()) return false;

  std::ostringstream text;
  text << fmt::format("# generated by {} along with {}__{}\n", generator, kit.library, corner.name);
  for (std::size_t k = 0; k < std::size(kSetupColumns); ++k) text << (k ? "," : "") << kSetupColumns[k];
  text << "\n";

  for (const FlopSpec& flop : kit.flops) {
    const FlopRecord record = read_owned_flop_record(kit, corner, char_dir, flop.name);
    if (record.status != "pass") continue;
    for (const char* edge : {"rise", "fall"}) {
      const FlopTable& setup = flop_table(record, "setup", edge);
      const FlopTable& push_out = flop_table(record, "push_out", edge);
      if (setup.clock_slews != push_out.clock_slews || setup.data_slews != push_out.data_slews ||
          setup.clock_slews.empty() || setup.data_slews.empty())
        throw StoreError(fmt::format("flip-flop record of {}: setup and push_out {} tables do not share one grid",
                                     flop.name, edge));
      for (std::size_t clock = 0; clock < setup.clock_slews.size(); ++clock)
        for (std::size_t data = 0; data < setup.data_slews.size(); ++data)
          text << fmt::format("{},{},{},{:.10g},{:.10g},{:.10g},{:.10g}\n", flop.name, edge, edge,
                              setup.clock_slews[clock] * 1e9, setup.data_slews[data] * 1e9,
                              setup.at(clock, data) * 1e9, push_out.at(clock, data) * 1e9);
    }
  }

  const fs::path target(path);
  if (target.has_parent_path()) fs::create_directories(target.parent_path());
  std::ofstream out(path, std::ios::trunc);
  out << text.str();
  out.flush();
  if (!out) throw StoreError(fmt::format("{}: cannot write", path));
  return true;
}

std::vector<SetupRow> read_setup_csv(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw StoreError(fmt::format("{}: cannot open", path));

  std::vector<SetupRow> rows;
  std::map<std::string, std::size_t> column;
  std::set<std::tuple<std::string, std::string, std::string, double, double>> seen;
  std::string line;
  int line_number = 0;
  while (std::getline(in, line)) {
    ++line_number;
    const std::string where = fmt::format("{}:{}", path, line_number);
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty() || line[0] == '#') continue;
    const std::vector<std::string> fields = split_fields(line);

    // Header
    if (column.empty()) {
      for (std::size_t k = 0; k < fields.size(); ++k) {
        if (std::find(std::begin(kSetupColumns), std::end(kSetupColumns), fields[k]) == std::end(kSetupColumns))
          throw StoreError(fmt::format("{}: unknown column '{}'", where, fields[k]));
        if (!column.emplace(fields[k], k).second)
          throw StoreError(fmt::format("{}: column {} given twice", where, fields[k]));
      }
      for (const char* name : kSetupColumns)
        if (!column.count(name)) throw StoreError(fmt::format("{}: no column {}", where, name));
      continue;
    }

    // Row
    if (fields.size() != column.size())
      throw StoreError(fmt::format("{}: {} fields; the header has {}", where, fields.size(), column.size()));
    auto field = [&](const char* name) -> const std::string& { return fields[column.at(name)]; };
    auto seconds = [&](const char* name) {
      double value = 0;
      if (!parse_number(field(name), value))
        throw StoreError(fmt::format("{}: {} '{}' is no number", where, name, field(name)));
      return value * 1e-9;
    };
    SetupRow row;
    row.cell = field("cell");
    row.d_edge = field("d_edge");
    row.q_edge = field("q_edge");
    if (row.cell.empty()) throw StoreError(fmt::format("{}: no cell name", where));
    for (const std::string* edge : {&row.d_edge, &row.q_edge})
      if (*edge != "rise" && *edge != "fall")
        throw StoreError(fmt::format("{}: edge '{}' is neither rise nor fall", where, *edge));
    row.clock_slew = seconds("clock_slew_ns");
    row.data_slew = seconds("data_slew_ns");
    row.setup = seconds("setup_ns");
    row.push_out = seconds("push_out_ns");
    if (!(row.clock_slew > 0) || !(row.data_slew > 0))
      throw StoreError(fmt::format("{}: slews must be positive", where));
    if (!seen.emplace(row.cell, row.d_edge, row.q_edge, row.clock_slew, row.data_slew).second)
      throw StoreError(fmt::format("{}: row {} {} at clock slew {} ns, data slew {} ns given twice", where, row.cell,
                                   row.d_edge, field("clock_slew_ns"), field("data_slew_ns")));
    rows.push_back(row);
  }
  if (column.empty()) throw StoreError(fmt::format("{}: no header line", path));
  if (rows.empty()) throw StoreError(fmt::format("{}: no row", path));
  std::set<std::pair<std::string, std::string>> edges;
  for (const SetupRow& row : rows)
    if (edges.insert({row.cell, row.d_edge}).second) setup_csv_table(rows, row.cell, row.d_edge, "setup", path);
  return rows;
}

Table setup_csv_table(const std::vector<SetupRow>& rows, const std::string& cell, const std::string& d_edge,
                      const std::string& figure, const std::string& where) {
  if (figure != "setup" && figure != "push_out")
    throw std::invalid_argument(fmt::format("setup.csv has no figure {}", figure));
  std::set<double> clocks, datas;
  std::map<std::pair<double, double>, double> values;
  for (const SetupRow& row : rows) {
    if (row.cell != cell || row.d_edge != d_edge) continue;
    clocks.insert(row.clock_slew);
    datas.insert(row.data_slew);
    values[{row.clock_slew, row.data_slew}] = figure == "setup" ? row.setup : row.push_out;
  }
  if (values.empty()) throw StoreError(fmt::format("{}: no row of {} D {}", where, cell, d_edge));
  Table table;
  table.index_1.assign(clocks.begin(), clocks.end());
  table.index_2.assign(datas.begin(), datas.end());
  for (double clock : table.index_1)
    for (double data : table.index_2) {
      auto found = values.find({clock, data});
      if (found == values.end())
        throw StoreError(fmt::format("{}: the rows of {} D {} hold no point at CLK slew {:.6g} ns D slew {:.6g} ns of "
                                     "their grid",
                                     where, cell, d_edge, clock * 1e9, data * 1e9));
      table.values.push_back(found->second);
    }
  return table;
}

}  // namespace olct
