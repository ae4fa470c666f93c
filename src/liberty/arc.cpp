// ----------------------------------------------------------------------
// arc.cpp: delay and slew tables of one cell arc
// ----------------------------------------------------------------------
#include "liberty/arc.hpp"

#include <cstddef>
#include <vector>

#include <fmt/format.h>

#include "util/number.hpp"

namespace olct {
namespace {

constexpr const char* kSlewVariable = "input_net_transition";
constexpr const char* kLoadVariable = "total_output_net_capacitance";

// ----------------------------------------------------------------------
// Messages
// ----------------------------------------------------------------------

struct Where {
  const LibertyLibrary& library;
  const std::string& cell;

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw LibertyError(fmt::format("{}:{}: library {} cell {}: {}", library.path, line, library.name, cell, message));
  }
};

// ----------------------------------------------------------------------
// Library header
// ----------------------------------------------------------------------

// time_unit is one of 1ps, 10ps, 100ps, 1ns, 1us and the like
double time_scale(const LibertyLibrary& library, const Where& where) {
  const std::string* text = library.root.attribute("time_unit");
  if (!text) where.fail(library.root.line, "has no time_unit");

  std::size_t split = 0;
  while (split < text->size() && ((*text)[split] == '.' || ((*text)[split] >= '0' && (*text)[split] <= '9'))) ++split;
  double count = 0;
  if (!parse_number(text->substr(0, split), count) || !(count > 0))
    where.fail(library.root.line, fmt::format("time_unit '{}' has no positive number", *text));

  const std::string unit = text->substr(split);
  if (unit == "s") return count;
  if (unit == "ms") return count * 1e-3;
  if (unit == "us") return count * 1e-6;
  if (unit == "ns") return count * 1e-9;
  if (unit == "ps") return count * 1e-12;
  if (unit == "fs") return count * 1e-15;
  where.fail(library.root.line, fmt::format("time_unit '{}' has an unknown unit", *text));
}

// A header percentage; Liberty's default when absent
double header_percent(const LibertyLibrary& library, const std::string& name, double fallback, const Where& where) {
  const std::string* text = library.root.attribute(name);
  if (!text) return fallback;
  double value = 0;
  if (!parse_number(*text, value) || !(value > 0 && value < 100))
    where.fail(library.root.line, fmt::format("{} '{}' is not a percentage between 0 and 100", name, *text));
  return value;
}

// ArcTables holds one threshold for both edges, so a library whose rise
// and fall thresholds differ is refused rather than read for one edge
double edge_fraction(const LibertyLibrary& library, const std::string& stem, double fallback, const Where& where) {
  const double rise = header_percent(library, stem + "_rise", fallback, where);
  const double fall = header_percent(library, stem + "_fall", fallback, where);
  if (rise != fall)
    where.fail(library.root.line,
                 fmt::format("{}_rise ({}) and {}_fall ({}) differ; one threshold for both edges is supported", stem,
                             rise, stem, fall));
  return rise / 100;
}

LibraryThresholds header_thresholds(const LibertyLibrary& library, const Where& where) {
  LibraryThresholds thresholds;
  thresholds.slew_lower = edge_fraction(library, "slew_lower_threshold_pct", 20, where);
  thresholds.slew_upper = edge_fraction(library, "slew_upper_threshold_pct", 80, where);
  thresholds.output_threshold = edge_fraction(library, "output_threshold_pct", 50, where);
  if (!(thresholds.slew_lower < thresholds.slew_upper))
    where.fail(library.root.line, fmt::format("slew thresholds {} and {} are not in order", thresholds.slew_lower,
                                              thresholds.slew_upper));
  if (const std::string* derate = library.root.attribute("slew_derate_from_library")) {
    if (!parse_number(*derate, thresholds.slew_derate) || !(thresholds.slew_derate > 0 && thresholds.slew_derate <= 1))
      where.fail(library.root.line, fmt::format("slew_derate_from_library '{}' is not in (0, 1]", *derate));
  }
  return thresholds;
}

// ----------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------

const std::vector<std::string>* complex_once(const LibertyGroup& group, const std::string& name, const Where& where) {
  const auto count = group.complex.count(name);
  if (count == 0) return nullptr;
  if (count > 1)
    where.fail(group.line,
               fmt::format("{} ({}) gives {} twice", group.type, group.args.empty() ? "" : group.args[0], name));
  return &group.complex.find(name)->second;
}

// Every argument split at commas and blanks, each piece one number
std::vector<double> numbers(const std::vector<std::string>& args, const std::string& what, int line,
                            const Where& where) {
  std::vector<double> out;
  for (const auto& arg : args) {
    std::size_t k = 0;
    while (k < arg.size()) {
      while (k < arg.size() && (arg[k] == ',' || arg[k] == ' ' || arg[k] == '\t')) ++k;
      std::size_t end = k;
      while (end < arg.size() && arg[end] != ',' && arg[end] != ' ' && arg[end] != '\t') ++end;
      if (end == k) break;
      double value = 0;
      const std::string token = arg.substr(k, end - k);
      if (!parse_number(token, value)) where.fail(line, fmt::format("cannot read '{}' in {} as a number", token, what));
      out.push_back(value);
      k = end;
    }
  }
  return out;
}

const LibertyGroup* find_template(const LibertyLibrary& library, const std::string& name) {
  for (const auto& group : library.root.groups)
    if (group.type == "lu_table_template" && group.args.size() == 1 && group.args[0] == name) return &group;
  return nullptr;
}

struct Scales {
  double time = 1e-9;
  double load = 1e-12;
};

// The one child group of that type, which owner names in messages
const LibertyGroup* child_once(const LibertyGroup& parent, const std::string& type, const std::string& owner,
                               const Where& where) {
  const LibertyGroup* group = nullptr;
  for (const auto& child : parent.groups) {
    if (child.type != type) continue;
    if (group) where.fail(child.line, fmt::format("{} gives {} twice", owner, type));
    group = &child;
  }
  if (!group) where.fail(parent.line, fmt::format("{} has no {} table", owner, type));
  return group;
}

Table read_table(const LibertyLibrary& library, const LibertyGroup& timing, const std::string& type,
                 const Scales& scales, const Where& where) {
  const LibertyGroup* group = child_once(timing, type, "timing group", where);
  if (group->args.size() != 1) where.fail(group->line, fmt::format("{} needs exactly one template name", type));

  const std::string& template_name = group->args[0];
  const LibertyGroup* pattern = find_template(library, template_name);
  if (!pattern)
    where.fail(group->line, fmt::format("{} names template {}, which the library lacks", type, template_name));

  // Variables decide which index is the slew
  const std::string* variable_1 = pattern->attribute("variable_1");
  const std::string* variable_2 = pattern->attribute("variable_2");
  bool swapped = false;
  if (variable_1 && variable_2 && *variable_1 == kSlewVariable && *variable_2 == kLoadVariable)
    swapped = false;
  else if (variable_1 && variable_2 && *variable_1 == kLoadVariable && *variable_2 == kSlewVariable)
    swapped = true;
  else
    where.fail(pattern->line, fmt::format("{} template {} is not indexed by {} and {}", type, template_name,
                                          kSlewVariable, kLoadVariable));

  // Own indices, else the template's
  std::vector<double> axes[2];
  for (int k = 0; k < 2; ++k) {
    const std::string name = k == 0 ? "index_1" : "index_2";
    const std::vector<std::string>* own = complex_once(*group, name, where);
    const std::vector<std::string>* shared = complex_once(*pattern, name, where);
    if (!own && !shared)
      where.fail(group->line, fmt::format("{} has no {} and neither has its template {}", type, name, template_name));
    if (own) axes[k] = numbers(*own, name + " of " + type, group->line, where);
    if (!shared) continue;

    const std::vector<double> shared_axis =
        numbers(*shared, name + " of template " + template_name, pattern->line, where);
    if (!own)
      axes[k] = shared_axis;
    else if (axes[k].size() != shared_axis.size())
      where.fail(group->line, fmt::format("{} {} has {} points; its template {} has {}", type, name, axes[k].size(),
                                          template_name, shared_axis.size()));
  }

  const std::vector<std::string>* values = complex_once(*group, "values", where);
  if (!values) where.fail(group->line, fmt::format("{} has no values", type));
  const std::vector<double> raw = numbers(*values, "values of " + type, group->line, where);

  // Slew rows and load columns in SI
  Table table;
  table.index_1 = swapped ? axes[1] : axes[0];
  table.index_2 = swapped ? axes[0] : axes[1];
  for (double& slew : table.index_1) slew *= scales.time;
  for (double& load : table.index_2) load *= scales.load;
  const std::size_t rows = table.index_1.size(), columns = table.index_2.size();
  if (raw.size() != rows * columns)
    where.fail(group->line, fmt::format("{} has {} values; its indices give {} x {} = {}", type, raw.size(),
                                        axes[0].size(), axes[1].size(), rows * columns));
  table.values.resize(raw.size());
  for (std::size_t i = 0; i < rows; ++i)
    for (std::size_t j = 0; j < columns; ++j)
      table.at(i, j) = scales.time * (swapped ? raw[j * rows + i] : raw[i * columns + j]);

  try {
    table.check_shape();
  } catch (const TableShapeError& error) {
    where.fail(group->line, fmt::format("{}: {}", type, error.what()));
  }
  return table;
}

// ----------------------------------------------------------------------
// Pins and timing groups
// ----------------------------------------------------------------------

const LibertyGroup* find_cell_group(const LibertyLibrary& library, const std::string& cell) {
  for (const auto& group : library.root.groups)
    if (group.type == "cell" && group.args.size() == 1 && group.args[0] == cell) return &group;
  return nullptr;
}

// Pin groups may sit in a bus or bundle and may name several pins
const LibertyGroup* find_pin_group(const LibertyGroup& parent, const std::string& pin) {
  for (const auto& group : parent.groups) {
    if (group.type == "pin")
      for (const auto& name : group.args)
        if (name == pin) return &group;
    if (group.type == "bus" || group.type == "bundle")
      if (const LibertyGroup* inner = find_pin_group(group, pin)) return inner;
  }
  return nullptr;
}

bool names_pin(const std::string& related, const std::string& pin) {
  std::size_t k = 0;
  while (k < related.size()) {
    while (k < related.size() && (related[k] == ' ' || related[k] == '\t')) ++k;
    std::size_t end = k;
    while (end < related.size() && related[end] != ' ' && related[end] != '\t') ++end;
    if (end > k && related.compare(k, end - k, pin) == 0) return true;
    k = end;
  }
  return false;
}

bool combinational(const LibertyGroup& timing) {
  const std::string* type = timing.attribute("timing_type");
  return !type || *type == "combinational";
}

}  // namespace

// ----------------------------------------------------------------------
// ArcTables
// ----------------------------------------------------------------------

std::string ArcTables::input_edge(const std::string& output_edge) const {
  if (output_edge != "rise" && output_edge != "fall")
    throw LookupError(fmt::format("cell {}: edge '{}' is neither rise nor fall", cell, output_edge));
  if (!inverting()) return output_edge;
  return output_edge == "rise" ? "fall" : "rise";
}

const Table& ArcTables::delay_table(const std::string& output_edge) const {
  if (output_edge == "rise") return cell_rise;
  if (output_edge == "fall") return cell_fall;
  throw LookupError(fmt::format("cell {}: edge '{}' is neither rise nor fall", cell, output_edge));
}

const Table& ArcTables::slew_table(const std::string& output_edge) const {
  if (output_edge == "rise") return rise_transition;
  if (output_edge == "fall") return fall_transition;
  throw LookupError(fmt::format("cell {}: edge '{}' is neither rise nor fall", cell, output_edge));
}

double ArcTables::delay(const std::string& output_edge, double input_slew, double load) const {
  const Table& table = delay_table(output_edge);
  try {
    return table.lookup(input_slew / slew_derate, load);
  } catch (const LookupError& error) {
    throw LookupError(fmt::format("library {} cell {} {} to {} {} delay: {}", library, cell, input, output,
                                  output_edge, error.what()));
  }
}

double ArcTables::slew(const std::string& output_edge, double input_slew, double load) const {
  const Table& table = slew_table(output_edge);
  try {
    return table.lookup(input_slew / slew_derate, load) * slew_derate;
  } catch (const LookupError& error) {
    throw LookupError(fmt::format("library {} cell {} {} to {} {} slew: {}", library, cell, input, output,
                                  output_edge, error.what()));
  }
}

// ----------------------------------------------------------------------
// read_arc
// ----------------------------------------------------------------------

LibraryThresholds library_thresholds(const LibertyLibrary& library) {
  const std::string header = "(header)";
  return header_thresholds(library, Where{library, header});
}

ArcTables read_arc(const LibertyLibrary& library, const std::string& cell, const std::string& input,
                   const std::string& output) {
  const Where where{library, cell};

  // Cell, pins and the one timing group
  const LibertyGroup* cell_group = find_cell_group(library, cell);
  if (!cell_group) where.fail(library.root.line, "no such cell in the library");
  if (!find_pin_group(*cell_group, input)) where.fail(cell_group->line, fmt::format("has no pin {}", input));
  const LibertyGroup* pin_group = find_pin_group(*cell_group, output);
  if (!pin_group) where.fail(cell_group->line, fmt::format("has no pin {}", output));

  std::vector<const LibertyGroup*> arcs;
  for (const auto& group : pin_group->groups) {
    if (group.type != "timing") continue;
    const std::string* related = group.attribute("related_pin");
    if (related && names_pin(*related, input) && combinational(group)) arcs.push_back(&group);
  }
  if (arcs.empty()) where.fail(pin_group->line, fmt::format("pin {} has no combinational arc from {}", output, input));
  if (arcs.size() > 1)
    where.fail(arcs[1]->line, fmt::format("pin {} has {} combinational arcs from {}; one is supported", output,
                                          arcs.size(), input));
  const LibertyGroup& timing = *arcs.front();

  ArcTables arc;
  arc.library = library.name;
  arc.cell = cell;
  arc.input = input;
  arc.output = output;

  const std::string* sense = timing.attribute("timing_sense");
  if (!sense) where.fail(timing.line, fmt::format("arc {} to {} has no timing_sense", input, output));
  if (*sense != "positive_unate" && *sense != "negative_unate")
    where.fail(timing.line, fmt::format("arc {} to {} is {}; only unate arcs are supported", input, output, *sense));
  arc.timing_sense = *sense;

  // Units
  if (library.root.complex.count("capacitive_load_unit") == 0)
    where.fail(library.root.line, "has no capacitive_load_unit");
  const Scales scales{time_scale(library, where), library.capacitance_scale};

  // Thresholds and derate
  const LibraryThresholds thresholds = header_thresholds(library, where);
  arc.slew_lower = thresholds.slew_lower;
  arc.slew_upper = thresholds.slew_upper;
  arc.output_threshold = thresholds.output_threshold;
  arc.slew_derate = thresholds.slew_derate;

  arc.cell_rise = read_table(library, timing, "cell_rise", scales, where);
  arc.cell_fall = read_table(library, timing, "cell_fall", scales, where);
  arc.rise_transition = read_table(library, timing, "rise_transition", scales, where);
  arc.fall_transition = read_table(library, timing, "fall_transition", scales, where);
  return arc;
}

// ----------------------------------------------------------------------
// read_check
// ----------------------------------------------------------------------

Table read_check(const LibertyLibrary& library, const std::string& cell, const std::string& pin,
                 const std::string& related_pin, const std::string& timing_type, const std::string& table_name) {
  const Where where{library, cell};
  if (table_name != "rise_constraint" && table_name != "fall_constraint")
    where.fail(library.root.line, fmt::format("'{}' is neither rise_constraint nor fall_constraint", table_name));
  const LibertyGroup* cell_group = find_cell_group(library, cell);
  if (!cell_group) where.fail(library.root.line, "no such cell in the library");
  const LibertyGroup* pin_group = find_pin_group(*cell_group, pin);
  if (!pin_group) where.fail(cell_group->line, fmt::format("has no pin {}", pin));

  // the one timing group of that check
  const LibertyGroup* timing = nullptr;
  for (const auto& group : pin_group->groups) {
    if (group.type != "timing") continue;
    const std::string* related = group.attribute("related_pin");
    const std::string* type = group.attribute("timing_type");
    if (!related || !names_pin(*related, related_pin) || !type || *type != timing_type) continue;
    if (timing) where.fail(group.line, fmt::format("pin {} gives {} from {} twice", pin, timing_type, related_pin));
    timing = &group;
  }
  if (!timing) where.fail(pin_group->line, fmt::format("pin {} has no {} from {}", pin, timing_type, related_pin));

  const LibertyGroup* group = child_once(*timing, table_name, timing_type + " check", where);
  if (group->args.size() != 1) where.fail(group->line, fmt::format("{} needs exactly one template name", table_name));
  const LibertyGroup* pattern = find_template(library, group->args[0]);
  if (!pattern)
    where.fail(group->line, fmt::format("{} names template {}, which the library lacks", table_name, group->args[0]));

  // related pin on index_1, the constrained pin on index_2 when present
  const std::string* variable_1 = pattern->attribute("variable_1");
  const std::string* variable_2 = pattern->attribute("variable_2");
  if (!variable_1 || *variable_1 != "related_pin_transition" ||
      (variable_2 && *variable_2 != "constrained_pin_transition"))
    where.fail(pattern->line, fmt::format("template {} is not indexed by related_pin_transition and "
                                          "constrained_pin_transition",
                                          group->args[0]));
  const double scale = time_scale(library, where);
  Table table;
  for (int k = 0; k < (variable_2 ? 2 : 1); ++k) {
    const std::string name = k == 0 ? "index_1" : "index_2";
    const std::vector<std::string>* own = complex_once(*group, name, where);
    if (!own) own = complex_once(*pattern, name, where);
    if (!own) where.fail(group->line, fmt::format("{} has no {} and neither has its template", table_name, name));
    std::vector<double>& axis = k == 0 ? table.index_1 : table.index_2;
    axis = numbers(*own, name + " of " + table_name, group->line, where);
    for (double& slew : axis) slew *= scale;
  }
  const std::vector<std::string>* values = complex_once(*group, "values", where);
  if (!values) where.fail(group->line, fmt::format("{} has no values", table_name));
  table.values = numbers(*values, "values of " + table_name, group->line, where);
  for (double& value : table.values) value *= scale;
  try {
    table.check_shape();
  } catch (const TableShapeError& error) {
    where.fail(group->line, fmt::format("{}: {}", table_name, error.what()));
  }
  return table;
}

}  // namespace olct
