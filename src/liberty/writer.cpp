// ----------------------------------------------------------------------
// writer.cpp: Liberty writer
// ----------------------------------------------------------------------
#include "liberty/writer.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <utility>

#include <fmt/format.h>

namespace fs = std::filesystem;

namespace olct {

std::string liberty_number(double value) {
  if (!std::isfinite(value)) throw LibertyWriteError(fmt::format("cannot write the number {}", value));
  if (value == 0) return "0.0";  // also folds -0
  std::string s = fmt::format("{}", value);
  if (s.find_first_of(".eE") == std::string::npos) s += ".0";
  return s;
}

namespace {

const char* const kPower = "VPWR";
const char* const kGround = "VGND";
const char* const kNwell = "VPB";
const char* const kPwell = "VNB";

// ----------------------------------------------------------------------
// Template names
// ----------------------------------------------------------------------

enum class TableKind { delay, constraint, power };

std::string shape_text(std::size_t rows, std::size_t columns) {
  return columns == 0 ? fmt::format("{}", rows) : fmt::format("{}x{}", rows, columns);
}

std::string template_name(TableKind kind, const Table& t) {
  const char* stem = kind == TableKind::delay ? "delay" : kind == TableKind::constraint ? "constraint" : "power";
  return fmt::format("{}_template_{}", stem, shape_text(t.index_1.size(), t.index_2.size()));
}

std::string joined(const std::vector<double>& v, std::size_t from, std::size_t count) {
  std::string s;
  for (std::size_t k = 0; k < count; ++k) {
    if (k) s += ", ";
    s += liberty_number(v[from + k]);
  }
  return s;
}

std::string placeholder_index(std::size_t n) {
  std::string s;
  for (std::size_t k = 1; k <= n; ++k) s += (k > 1 ? ", " : "") + std::to_string(k);
  return s;
}

void check_name(const std::string& name, const std::string& what) {
  static const std::regex re(R"(^[A-Za-z0-9_.\-\[\]]+$)");
  if (!std::regex_match(name, re))
    throw LibertyWriteError(fmt::format("{} '{}' is not a name Liberty can hold", what, name));
}

void check_text(const std::string& text, const std::string& what) {
  if (text.empty() || text.find_first_of("\"\\\n\r") != std::string::npos)
    throw LibertyWriteError(fmt::format("{} '{}' is empty or holds a quote, backslash or line break", what, text));
}

void check_positive(double v, const std::string& what) {
  if (!std::isfinite(v) || !(v > 0)) throw LibertyWriteError(fmt::format("{} is {}; want a positive number", what, v));
}

void check_nonnegative(double v, const std::string& what) {
  if (!std::isfinite(v) || v < 0) throw LibertyWriteError(fmt::format("{} is {}; want a number >= 0", what, v));
}

void check_table(const Table& table, bool two_axes, const std::string& what) {
  try {
    table.check_shape();
  } catch (const LookupError& e) {
    throw LibertyWriteError(fmt::format("{}: {}", what, e.what()));
  }
  if (two_axes && table.one_dimensional())
    throw LibertyWriteError(fmt::format("{}: 1-D table where one over two axes is wanted", what));
  if (!two_axes && !table.one_dimensional())
    throw LibertyWriteError(fmt::format("{}: table over two axes where a 1-D one is wanted", what));
}

// Pin names in a Liberty boolean expression ("!(A&B)", "CLK&!D&Q"); any
// character other than a name, blank or operator is refused
std::vector<std::string> expression_names(const std::string& text, const std::string& what) {
  check_text(text, what);
  std::vector<std::string> names;
  std::string name;
  for (char c : text + " ") {
    if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
      name += c;
      continue;
    }
    if (!name.empty() && !std::all_of(name.begin(), name.end(), [](char d) { return d == '0' || d == '1'; }))
      names.push_back(name);
    name.clear();
    if (std::string(" !&|^()'*+").find(c) == std::string::npos)
      throw LibertyWriteError(fmt::format("{} '{}' holds '{}', which is no Liberty operator", what, text, c));
  }
  if (names.empty()) throw LibertyWriteError(fmt::format("{} '{}' names no pin", what, text));

  // Parentheses balanced
  int depth = 0;
  for (char c : text) {
    depth += c == '(' ? 1 : c == ')' ? -1 : 0;
    if (depth < 0) break;
  }
  if (depth != 0) throw LibertyWriteError(fmt::format("{} '{}' has unbalanced parentheses", what, text));
  return names;
}

void check_names_in(const std::vector<std::string>& names, const std::set<std::string>& allowed,
                    const std::string& what, const std::string& allowed_text) {
  for (const auto& name : names)
    if (!allowed.count(name)) throw LibertyWriteError(fmt::format("{} names {}, which is not {}", what, name, allowed_text));
}

std::vector<PgPinModel> pg_pins_of(const CellModel& cell) {
  if (!cell.pg_pins.empty()) return cell.pg_pins;
  return {{kGround, "primary_ground", kGround},
          {kPwell, "pwell", kPwell},
          {kNwell, "nwell", kNwell},
          {kPower, "primary_power", kPower}};
}

const PgPinModel* pg_of_type(const std::vector<PgPinModel>& pins, const std::string& type) {
  for (const auto& p : pins)
    if (p.pg_type == type) return &p;
  return nullptr;
}

void validate(const LibraryModel& lib) {
  check_name(lib.name, "library name");
  check_name(lib.corner.name, "corner name");
  const KitHeader& h = lib.header;
  check_text(h.time_unit, "time_unit");
  check_text(h.voltage_unit, "voltage_unit");
  check_text(h.current_unit, "current_unit");
  check_text(h.pulling_resistance_unit, "pulling_resistance_unit");
  check_text(h.leakage_power_unit, "leakage_power_unit");
  check_text(h.capacitive_load_name, "capacitive_load_unit name");
  check_positive(h.capacitive_load_scale, "capacitive_load_unit scale");
  check_positive(lib.corner.voltage, "corner voltage");
  if (lib.cells.empty()) throw LibertyWriteError(fmt::format("library {} has no cell", lib.name));

  std::set<std::string> cell_names;
  for (const auto& cell : lib.cells) {
    check_name(cell.name, "cell name");
    if (!cell_names.insert(cell.name).second)
      throw LibertyWriteError(fmt::format("cell {} is written twice", cell.name));
    check_positive(cell.area, fmt::format("cell {} area", cell.name));

    const auto pg = pg_pins_of(cell);
    std::set<std::string> pg_names;
    for (const auto& p : pg) {
      check_name(p.name, fmt::format("cell {} pg_pin", cell.name));
      if (!pg_names.insert(p.name).second)
        throw LibertyWriteError(fmt::format("cell {} pg_pin {} is written twice", cell.name, p.name));
      static const std::set<std::string> types = {"primary_power", "primary_ground", "nwell", "pwell"};
      if (!types.count(p.pg_type))
        throw LibertyWriteError(fmt::format("cell {} pg_pin {} has pg_type '{}'", cell.name, p.name, p.pg_type));
      static const std::set<std::string> voltages = {kPower, kGround, kNwell, kPwell};
      if (!voltages.count(p.voltage_name))
        throw LibertyWriteError(fmt::format("cell {} pg_pin {} has voltage_name '{}', not one of VPWR VGND VPB VNB",
                                            cell.name, p.name, p.voltage_name));
    }
    for (const char* type : {"primary_power", "primary_ground"}) {
      int n = 0;
      for (const auto& p : pg) n += p.pg_type == type;
      if (n != 1) throw LibertyWriteError(fmt::format("cell {} has {} {} pg_pin(s); want 1", cell.name, n, type));
    }

    std::set<std::string> inputs, signals, pin_names = pg_names;
    for (const auto& pin : cell.pins) {
      check_name(pin.name, fmt::format("cell {} pin", cell.name));
      if (!pin_names.insert(pin.name).second)
        throw LibertyWriteError(fmt::format("cell {} pin {} is written twice", cell.name, pin.name));
      signals.insert(pin.name);
      if (pin.direction == "input") inputs.insert(pin.name);
    }

    // Storage
    if (cell.ff.size() > 1)
      throw LibertyWriteError(fmt::format("cell {} has {} ff groups; want at most 1", cell.name, cell.ff.size()));
    for (const auto& ff : cell.ff) {
      const std::string where = fmt::format("cell {} ff", cell.name);
      check_names_in(expression_names(ff.clocked_on, where + " clocked_on"), inputs, where + " clocked_on",
                     "an input pin");
      check_names_in(expression_names(ff.next_state, where + " next_state"), inputs, where + " next_state",
                     "an input pin");
    }
    std::set<std::string> function_names = inputs;
    if (!cell.ff.empty()) function_names.insert({"IQ", "IQ_N"});

    int outputs = 0;
    for (const auto& pin : cell.pins) {
      const std::string where = fmt::format("cell {} pin {}", cell.name, pin.name);
      if (pin.direction == "input") {
        check_nonnegative(pin.rise_capacitance, where + " rise_capacitance");
        check_nonnegative(pin.fall_capacitance, where + " fall_capacitance");
      } else if (pin.direction == "output") {
        ++outputs;
        check_names_in(expression_names(pin.function, where + " function"), function_names, where + " function",
                       cell.ff.empty() ? "an input pin" : "an input pin, IQ or IQ_N");
        check_positive(pin.max_transition, where + " max_transition");
        check_positive(pin.max_capacitance, where + " max_capacitance");
        if (pin.clock) throw LibertyWriteError(fmt::format("{}: an output cannot be a clock", where));
        if (!pin.constraints.empty()) throw LibertyWriteError(fmt::format("{}: an output holds no timing check", where));
      } else {
        throw LibertyWriteError(fmt::format("{} has direction '{}'", where, pin.direction));
      }

      // Timing checks
      for (const auto& check : pin.constraints) {
        const std::string at = fmt::format("{} {} from {}", where, check.timing_type, check.related_pin);
        if (!inputs.count(check.related_pin))
          throw LibertyWriteError(fmt::format("{}: related_pin is not an input pin of the cell", at));
        bool two_axes = true;
        if (check.timing_type == "setup_rising" || check.timing_type == "hold_rising") {
          if (check.related_pin == pin.name)
            throw LibertyWriteError(fmt::format("{}: a setup or hold check cannot be related to its own pin", at));
        } else if (check.timing_type == "min_pulse_width") {
          if (check.related_pin != pin.name)
            throw LibertyWriteError(fmt::format("{}: min_pulse_width must be related to its own pin", at));
          two_axes = false;
        } else {
          throw LibertyWriteError(fmt::format("{}: timing_type '{}' is none of setup_rising, hold_rising, "
                                              "min_pulse_width",
                                              where, check.timing_type));
        }
        check_table(check.rise_constraint, two_axes, at + ": rise_constraint");
        check_table(check.fall_constraint, two_axes, at + ": fall_constraint");
      }

      // Internal power
      std::set<std::pair<std::string, std::string>> related;
      for (const auto& power : pin.power) {
        const bool own = pin.direction == "input";
        std::string at = fmt::format("{} internal_power{}", where, own ? "" : " from " + power.related_pin);
        if (!power.when.empty()) at += fmt::format(" when '{}'", power.when);
        if (own && !power.related_pin.empty())
          throw LibertyWriteError(fmt::format("{}: an input's own power has no related_pin, found '{}'", at,
                                              power.related_pin));
        if (!own && !inputs.count(power.related_pin))
          throw LibertyWriteError(fmt::format("{}: related_pin is not an input pin of the cell", at));
        if (!power.when.empty())
          check_names_in(expression_names(power.when, at), signals, at, "a pin of the cell");
        if (!related.emplace(power.related_pin, power.when).second)
          throw LibertyWriteError(fmt::format("{}: written twice", at));
        check_table(power.rise_power, !own, at + ": rise_power");
        check_table(power.fall_power, !own, at + ": fall_power");
      }
    }
    if (outputs != 1)
      throw LibertyWriteError(fmt::format("cell {} has {} output pins; want 1", cell.name, outputs));

    for (const auto& arc : cell.arcs) {
      const std::string where = fmt::format("cell {} arc from {}", cell.name, arc.related_pin);
      if (!inputs.count(arc.related_pin))
        throw LibertyWriteError(fmt::format("{}: related_pin is not an input pin of the cell", where));
      if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate" &&
          arc.timing_sense != "non_unate")
        throw LibertyWriteError(fmt::format("{}: timing_sense '{}'", where, arc.timing_sense));
      if (arc.timing_type != "combinational" && arc.timing_type != "rising_edge")
        throw LibertyWriteError(fmt::format("{}: timing_type '{}' is neither combinational nor rising_edge", where,
                                            arc.timing_type));
      if (arc.timing_type == "rising_edge" && cell.ff.empty())
        throw LibertyWriteError(fmt::format("{}: a rising_edge arc needs an ff group in the cell", where));
      const std::pair<const char*, const Table*> tables[] = {{"cell_rise", &arc.cell_rise},
                                                             {"cell_fall", &arc.cell_fall},
                                                             {"rise_transition", &arc.rise_transition},
                                                             {"fall_transition", &arc.fall_transition}};
      for (const auto& [name, table] : tables) check_table(*table, true, fmt::format("{}: {}", where, name));
    }

    // Leakage
    std::set<std::string> states;
    for (const auto& leakage : cell.leakage) {
      const std::string where = fmt::format("cell {} leakage_power when '{}'", cell.name, leakage.when);
      check_names_in(expression_names(leakage.when, where), signals, where, "a pin of the cell");
      check_nonnegative(leakage.value, where + " value");
      if (!states.insert(leakage.when).second) throw LibertyWriteError(fmt::format("{}: written twice", where));
    }
  }
}

void write_table(std::ostream& out, const char* group, TableKind kind, const Table& t) {
  const std::string indent = "                ";
  out << indent << group << " (\"" << template_name(kind, t) << "\") {\n";
  out << indent << "    index_1(\"" << joined(t.index_1, 0, t.index_1.size()) << "\");\n";
  if (t.one_dimensional()) {
    out << indent << "    values(\"" << joined(t.values, 0, t.values.size()) << "\");\n";
    out << indent << "}\n";
    return;
  }
  out << indent << "    index_2(\"" << joined(t.index_2, 0, t.index_2.size()) << "\");\n";
  const std::size_t n2 = t.index_2.size();
  for (std::size_t i = 0; i < t.index_1.size(); ++i) {
    out << indent << (i == 0 ? "    values(" : "           ") << '"' << joined(t.values, i * n2, n2) << '"'
        << (i + 1 < t.index_1.size() ? ", \\\n" : ");\n");
  }
  out << indent << "}\n";
}

void write_power(std::ostream& out, const PowerModel& power) {
  out << "            internal_power () {\n";
  if (!power.related_pin.empty()) out << "                related_pin : \"" << power.related_pin << "\";\n";
  if (!power.when.empty()) out << "                when : \"" << power.when << "\";\n";
  write_table(out, "rise_power", TableKind::power, power.rise_power);
  write_table(out, "fall_power", TableKind::power, power.fall_power);
  out << "            }\n";
}

using Shapes = std::set<std::pair<std::size_t, std::size_t>>;

void write_templates(std::ostream& out, const char* group, const char* stem, const Shapes& shapes,
                     const char* variable_1, const char* variable_2) {
  for (const auto& [n1, n2] : shapes) {
    out << "    " << group << " (\"" << stem << "_template_" << shape_text(n1, n2) << "\") {\n";
    out << "        variable_1 : " << variable_1 << ";\n";
    if (n2) out << "        variable_2 : " << variable_2 << ";\n";
    out << "        index_1(\"" << placeholder_index(n1) << "\");\n";
    if (n2) out << "        index_2(\"" << placeholder_index(n2) << "\");\n";
    out << "    }\n";
  }
}

std::string banner_text(const std::string& s) {
  std::string out;
  for (std::size_t i = 0; i < s.size(); ++i) {
    char c = s[i];
    if (c == '\n' || c == '\r' || c == '\t') c = ' ';
    if (c == '*' && i + 1 < s.size() && s[i + 1] == '/') {
      out += "* ";
      continue;
    }
    out += c;
  }
  return out;
}

}  // namespace

void write_liberty(const LibraryModel& lib, std::ostream& os) {
  validate(lib);
  const KitHeader& h = lib.header;
  const Corner& c = lib.corner;
  const auto num = liberty_number;
  std::ostringstream out;

  out << "/* " << banner_text(lib.name) << " */\n";
  out << "/* Generated by olclocktree; do not edit. Written by: " << banner_text(lib.generator) << " */\n";
  out << "/* Corner " << c.name << ": " << num(c.voltage) << " V, " << num(c.temperature)
      << " C; units and thresholds from " << banner_text(fs::path(h.file).filename().string()) << " */\n\n";

  out << "library (\"" << lib.name << "\") {\n";
  out << "    delay_model : table_lookup;\n";
  out << "    time_unit : \"" << h.time_unit << "\";\n";
  out << "    voltage_unit : \"" << h.voltage_unit << "\";\n";
  out << "    current_unit : \"" << h.current_unit << "\";\n";
  out << "    pulling_resistance_unit : \"" << h.pulling_resistance_unit << "\";\n";
  out << "    leakage_power_unit : \"" << h.leakage_power_unit << "\";\n";
  out << "    capacitive_load_unit(" << num(h.capacitive_load_scale) << ", \"" << h.capacitive_load_name
      << "\");\n";
  out << "    input_threshold_pct_rise : " << num(h.input_threshold_pct_rise) << ";\n";
  out << "    input_threshold_pct_fall : " << num(h.input_threshold_pct_fall) << ";\n";
  out << "    output_threshold_pct_rise : " << num(h.output_threshold_pct_rise) << ";\n";
  out << "    output_threshold_pct_fall : " << num(h.output_threshold_pct_fall) << ";\n";
  out << "    slew_lower_threshold_pct_rise : " << num(h.slew_lower_threshold_pct_rise) << ";\n";
  out << "    slew_lower_threshold_pct_fall : " << num(h.slew_lower_threshold_pct_fall) << ";\n";
  out << "    slew_upper_threshold_pct_rise : " << num(h.slew_upper_threshold_pct_rise) << ";\n";
  out << "    slew_upper_threshold_pct_fall : " << num(h.slew_upper_threshold_pct_fall) << ";\n";
  out << "    /* the tables hold measured slew_lower..slew_upper times, not derated */\n";
  out << "    slew_derate_from_library : 1.0;\n";
  out << "    nom_process : " << num(h.nom_process) << ";\n";
  out << "    nom_voltage : " << num(c.voltage) << ";\n";
  out << "    nom_temperature : " << num(c.temperature) << ";\n";
  out << "    operating_conditions (\"" << c.name << "\") {\n";
  out << "        process : " << num(h.nom_process) << ";\n";
  out << "        voltage : " << num(c.voltage) << ";\n";
  out << "        temperature : " << num(c.temperature) << ";\n";
  out << "    }\n";
  out << "    default_operating_conditions : \"" << c.name << "\";\n";
  out << "    voltage_map(\"" << kPower << "\", " << num(c.voltage) << ");\n";
  out << "    voltage_map(\"" << kGround << "\", 0.0);\n";
  out << "    voltage_map(\"" << kNwell << "\", " << num(c.voltage) << ");\n";
  out << "    voltage_map(\"" << kPwell << "\", 0.0);\n";

  double max_tran = 0;
  Shapes delay_shapes, constraint_shapes, power_shapes;
  auto shape = [](const Table& t) { return std::make_pair(t.index_1.size(), t.index_2.size()); };
  for (const auto& cell : lib.cells) {
    for (const auto& pin : cell.pins) {
      if (pin.direction == "output") max_tran = std::max(max_tran, pin.max_transition);
      for (const auto& check : pin.constraints)
        for (const Table* t : {&check.rise_constraint, &check.fall_constraint}) constraint_shapes.insert(shape(*t));
      for (const auto& power : pin.power)
        for (const Table* t : {&power.rise_power, &power.fall_power}) power_shapes.insert(shape(*t));
    }
    for (const auto& arc : cell.arcs)
      for (const Table* t : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition})
        delay_shapes.insert(shape(*t));
  }
  out << "    default_max_transition : " << num(max_tran) << ";\n";

  write_templates(out, "lu_table_template", "delay", delay_shapes, "input_net_transition",
                  "total_output_net_capacitance");
  write_templates(out, "lu_table_template", "constraint", constraint_shapes, "related_pin_transition",
                  "constrained_pin_transition");
  write_templates(out, "power_lut_template", "power", power_shapes, "input_transition_time",
                  "total_output_net_capacitance");

  for (const auto& cell : lib.cells) {
    const auto pg = pg_pins_of(cell);
    const PgPinModel* power = pg_of_type(pg, "primary_power");
    const PgPinModel* ground = pg_of_type(pg, "primary_ground");
    const PgPinModel* nwell = pg_of_type(pg, "nwell");
    const PgPinModel* pwell = pg_of_type(pg, "pwell");

    out << "\n    cell (\"" << cell.name << "\") {\n";
    out << "        area : " << num(cell.area) << ";\n";

    // Leakage and storage
    if (!cell.leakage.empty()) {
      double sum = 0;
      for (const auto& leakage : cell.leakage) sum += leakage.value;
      out << "        cell_leakage_power : " << num(sum / double(cell.leakage.size())) << ";\n";
    }
    for (const auto& leakage : cell.leakage) {
      out << "        leakage_power () {\n";
      out << "            when : \"" << leakage.when << "\";\n";
      out << "            value : " << num(leakage.value) << ";\n";
      out << "        }\n";
    }
    for (const auto& ff : cell.ff) {
      out << "        ff (\"IQ\", \"IQ_N\") {\n";
      out << "            clocked_on : \"" << ff.clocked_on << "\";\n";
      out << "            next_state : \"" << ff.next_state << "\";\n";
      out << "        }\n";
    }

    for (const auto& p : pg) {
      out << "        pg_pin (\"" << p.name << "\") {\n";
      out << "            pg_type : " << p.pg_type << ";\n";
      if (p.pg_type == "primary_power" && nwell)
        out << "            related_bias_pin : \"" << nwell->name << "\";\n";
      if (p.pg_type == "primary_ground" && pwell)
        out << "            related_bias_pin : \"" << pwell->name << "\";\n";
      if (p.pg_type == "nwell" || p.pg_type == "pwell") out << "            physical_connection : device_layer;\n";
      out << "            voltage_name : \"" << p.voltage_name << "\";\n";
      out << "        }\n";
    }

    for (const auto& pin : cell.pins) {
      out << "        pin (\"" << pin.name << "\") {\n";
      out << "            direction : " << pin.direction << ";\n";
      out << "            related_power_pin : \"" << power->name << "\";\n";
      out << "            related_ground_pin : \"" << ground->name << "\";\n";
      if (pin.direction == "input") {
        if (pin.clock) out << "            clock : true;\n";
        out << "            capacitance : " << num((pin.rise_capacitance + pin.fall_capacitance) / 2) << ";\n";
        out << "            rise_capacitance : " << num(pin.rise_capacitance) << ";\n";
        out << "            fall_capacitance : " << num(pin.fall_capacitance) << ";\n";
        for (const auto& power_model : pin.power) write_power(out, power_model);
        for (const auto& check : pin.constraints) {
          out << "            timing () {\n";
          out << "                related_pin : \"" << check.related_pin << "\";\n";
          out << "                timing_type : " << check.timing_type << ";\n";
          write_table(out, "rise_constraint", TableKind::constraint, check.rise_constraint);
          write_table(out, "fall_constraint", TableKind::constraint, check.fall_constraint);
          out << "            }\n";
        }
      } else {
        out << "            function : \"" << pin.function << "\";\n";
        out << "            max_transition : " << num(pin.max_transition) << ";\n";
        out << "            max_capacitance : " << num(pin.max_capacitance) << ";\n";
        for (const auto& arc : cell.arcs) {
          out << "            timing () {\n";
          out << "                related_pin : \"" << arc.related_pin << "\";\n";
          out << "                timing_sense : " << arc.timing_sense << ";\n";
          out << "                timing_type : " << arc.timing_type << ";\n";
          write_table(out, "cell_rise", TableKind::delay, arc.cell_rise);
          write_table(out, "cell_fall", TableKind::delay, arc.cell_fall);
          write_table(out, "rise_transition", TableKind::delay, arc.rise_transition);
          write_table(out, "fall_transition", TableKind::delay, arc.fall_transition);
          out << "            }\n";
        }
        for (const auto& power_model : pin.power) write_power(out, power_model);
      }
      out << "        }\n";
    }
    out << "    }\n";
  }
  out << "}\n";

  os << out.str();
  if (!os) throw LibertyWriteError(fmt::format("writing library {} failed", lib.name));
}

void write_liberty_file(const LibraryModel& library, const std::string& path) {
  std::ostringstream text;
  write_liberty(library, text);

  const fs::path target(path);
  std::error_code ec;
  if (target.has_parent_path()) {
    fs::create_directories(target.parent_path(), ec);
    if (ec)
      throw LibertyWriteError(fmt::format("{}: cannot create folder {}: {}", path, target.parent_path().string(),
                                          ec.message()));
  }
  const fs::path tmp = target.string() + ".tmp";
  {
    std::ofstream f(tmp, std::ios::binary | std::ios::trunc);
    if (!f) throw LibertyWriteError(fmt::format("{}: cannot open {} for writing", path, tmp.string()));
    f << text.str();
    f.flush();
    if (!f) {
      f.close();
      fs::remove(tmp, ec);
      throw LibertyWriteError(fmt::format("{}: write failed", path));
    }
  }
  fs::rename(tmp, target, ec);
  if (ec) {
    std::error_code ec2;
    fs::remove(tmp, ec2);
    throw LibertyWriteError(fmt::format("{}: cannot move {} into place: {}", path, tmp.string(), ec.message()));
  }
}

}  // namespace olct
