// ----------------------------------------------------------------------
// model.hpp: cell and library records for the Liberty writer
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "liberty/corner.hpp"
#include "liberty/table.hpp"

namespace olct {

// internal_power group. On an output pin: one per related input, each
// table over (input slew, output load) and indexed by the output's edge.
// On an input pin: its own, related_pin empty, each table 1-D over the
// pin's slew (index_2 empty) and indexed by the pin's edge. Values are
// energies in capacitive_load_unit times voltage_unit squared (pJ here).
// A pin may hold several groups of one related_pin when each has its own
// when (a flip-flop's D per CLK level).
struct PowerModel {
  std::string related_pin;
  std::string when;  // Liberty expression of the state, empty for none
  Table rise_power;
  Table fall_power;
};

// A timing check on an input pin. setup_rising and hold_rising: index_1
// the related (clock) pin's slew, index_2 the constrained pin's slew,
// rise_constraint for a rising constrained edge. min_pulse_width on the
// clock pin: 1-D over its own slew (index_2 empty), rise_constraint for
// the high pulse and fall_constraint for the low one. Library time unit.
struct ConstraintModel {
  std::string related_pin;
  std::string timing_type;  // setup_rising, hold_rising or min_pulse_width
  Table rise_constraint;
  Table fall_constraint;
};

// leakage_power of one input state, in leakage_power_unit
struct LeakageModel {
  std::string when;  // Liberty expression of the state ("!A&B", "CLK&!D&Q")
  double value = 0;
};

struct PinModel {
  std::string name;
  std::string direction;  // "input" or "output"
  std::string function;   // output only, Liberty syntax ("A", "!A", "!(A&B)", "IQ")
  double rise_capacitance = 0;  // library capacitance unit
  double fall_capacitance = 0;
  double max_transition = 0;    // output only
  double max_capacitance = 0;   // output only
  bool clock = false;           // input only
  std::vector<ConstraintModel> constraints;  // input only
  std::vector<PowerModel> power;
};

struct ArcModel {
  std::string related_pin;
  std::string timing_sense;                 // positive_unate, negative_unate or non_unate
  std::string timing_type = "combinational";  // or rising_edge
  Table cell_rise;
  Table cell_fall;
  Table rise_transition;
  Table fall_transition;
};

// ff ("IQ", "IQ_N") group of an edge-triggered cell
struct FlipFlopModel {
  std::string clocked_on;  // "CLK"
  std::string next_state;  // "D"
};

struct PgPinModel {
  std::string name;
  std::string pg_type;  // primary_power, primary_ground, nwell, pwell
  std::string voltage_name;
};

struct CellModel {
  std::string name;
  double area = 0;  // um^2 from the kit LEF
  std::vector<PgPinModel> pg_pins;
  std::vector<PinModel> pins;
  std::vector<ArcModel> arcs;  // all arcs end on the single output pin
  std::vector<FlipFlopModel> ff;  // at most one
  std::vector<LeakageModel> leakage;
};

struct LibraryModel {
  std::string name;        // olclocktree_hd__ss_n40C_1v44
  std::string generator;   // the command that wrote it, for the banner
  KitHeader header;        // the kit's thresholds and units
  Corner corner;
  std::vector<CellModel> cells;
};

}  // namespace olct
