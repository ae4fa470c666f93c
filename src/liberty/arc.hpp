// ----------------------------------------------------------------------
// arc.hpp: delay and slew tables of one cell arc, in SI units
// ----------------------------------------------------------------------
#pragma once

#include <string>

#include "liberty/reader.hpp"
#include "liberty/table.hpp"

namespace olct {

// One combinational arc as a timer reads it. Tables hold seconds against
// index_1 in seconds (the library's own slew convention) and index_2 in
// farads. Edges are "rise" or "fall" of the output; any other word throws
// LookupError.
struct ArcTables {
  std::string library;          // the library's name, for messages
  std::string cell;
  std::string input;            // related_pin
  std::string output;
  std::string timing_sense;     // positive_unate or negative_unate
  Table cell_rise;
  Table cell_fall;
  Table rise_transition;
  Table fall_transition;

  // library header, as fractions of the swing
  double slew_derate = 1.0;     // slew_derate_from_library
  double slew_lower = 0.2;      // slew_lower_threshold_pct / 100
  double slew_upper = 0.8;      // slew_upper_threshold_pct / 100
  double output_threshold = 0.5;// output_threshold_pct / 100 of the edge

  bool inverting() const { return timing_sense == "negative_unate"; }
  std::string input_edge(const std::string& output_edge) const;
  const Table& delay_table(const std::string& output_edge) const;
  const Table& slew_table(const std::string& output_edge) const;

  // Lookups take and give measured threshold-to-threshold slews: the input
  // slew is divided by slew_derate before it indexes the table, and a table
  // slew is multiplied by it. A point outside a table throws LookupError.
  double delay(const std::string& output_edge, double input_slew, double load) const;
  double slew(const std::string& output_edge, double input_slew, double load) const;
};

// Threshold and derate attributes of a library header, as fractions
struct LibraryThresholds {
  double slew_derate = 1.0;
  double slew_lower = 0.2;
  double slew_upper = 0.8;
  double output_threshold = 0.5;
};

// Throws LibertyError when rise and fall thresholds differ, the slew
// thresholds are out of order or the derate is outside (0, 1]
LibraryThresholds library_thresholds(const LibertyLibrary& library);

// The arc from input to output of a cell. Indices missing from a table are
// taken from its lu_table_template. Throws LibertyError naming the library
// and cell when the cell, the pin, the arc or one of the four tables is
// missing, or a table does not match its template.
ArcTables read_arc(const LibertyLibrary& library, const std::string& cell, const std::string& input,
                   const std::string& output);

// The rise_constraint or fall_constraint (table) of one timing check, in
// seconds: index_1 the related pin's slew, index_2 the constrained pin's
// slew, or none for a 1-D table such as min_pulse_width. Throws
// LibertyError naming the library and cell when the cell, pin, check or
// table is missing, the check is given twice, or the template is indexed
// by other variables.
Table read_check(const LibertyLibrary& library, const std::string& cell, const std::string& pin,
                 const std::string& related_pin, const std::string& timing_type, const std::string& table);

}  // namespace olct
