// ----------------------------------------------------------------------
// model.hpp: cell and library records for the Liberty writer
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "liberty/corner.hpp"
#include "liberty/table.hpp"

namespace olct {

struct PinModel {
  std::string name;
  std::string direction;  // "input" or "output"
  std::string function;   // output only, Liberty syntax ("A", "!A", "!(A&B)")
  double rise_capacitance = 0;  // library capacitance unit
  double fall_capacitance = 0;
  double max_transition = 0;    // output only
  double max_capacitance = 0;   // output only
};

struct ArcModel {
  std::string related_pin;
  std::string timing_sense;  // "positive_unate" or "negative_unate"
  Table cell_rise;
  Table cell_fall;
  Table rise_transition;
  Table fall_transition;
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
};

struct LibraryModel {
  std::string name;        // olclocktree_hd__ss_n40C_1v44
  std::string generator;   // the command that wrote it, for the banner
  KitHeader header;        // the kit's thresholds and units
  Corner corner;
  std::vector<CellModel> cells;
};

}  // namespace olct
