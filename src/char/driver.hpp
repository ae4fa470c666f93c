// ----------------------------------------------------------------------
// driver.hpp: clock driver characterisation and library assembly
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/store.hpp"
#include "liberty/corner.hpp"
#include "liberty/model.hpp"
#include "spice/pool.hpp"

namespace olct {

// One arc of a combinational cell: the switching input and the other
// inputs, held at their non-controlling level. A cell with several inputs
// is listed once an input, in the order of cells.toml.
struct DriverSpec {
  std::string name;
  std::string input;
  std::string output;
  std::string function;             // Liberty function of the output
  std::map<std::string, bool> side;  // other inputs to their level (true: VPWR)
  bool inverting() const { return !function.empty() && function[0] == '!'; }
};

// An edge-triggered D flip-flop
struct FlopSpec {
  std::string name;
  std::string clock;   // CLK
  std::string data;    // D
  std::string output;  // Q
};

struct KitSpec {
  std::string key;      // hd or hdll
  std::string library;  // olclocktree_hd
  std::string liberty;  // kit Liberty folder
  std::string lef;
  std::vector<DriverSpec> drivers;
  std::vector<FlopSpec> flops;
};

// Reads decks/cells.toml; $PDK_ROOT in paths is expanded and must be set.
// A driver with `inputs = [..]` and `non_controlling = 0 or 1` becomes one
// DriverSpec an input.
std::map<std::string, KitSpec> read_cells(const std::string& path);

// Technology LEF files of decks/interconnect.toml, $PDK_ROOT expanded
struct TechLefFiles {
  std::string min;
  std::string nom;
  std::string max;
};
TechLefFiles read_interconnect(const std::string& path);

// The kit's combined model library, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice.
// Throws when $PDK_ROOT is not set.
std::string model_library();

struct CharOptions {
  Corner corner;
  std::string models;       // sky130.lib.spice of libs.tech/combined
  std::string model_cards;  // its section for the corner's process, filled in by the characteriser
  std::string decks;      // decks folder
  std::string extracted;  // build/extracted
  std::string char_dir;   // build/char
  double slew_first = 5e-12;
  double slew_last = 5e-9;
  double load_first = 0.5e-15;
  double slew_at_max_load = 5e-9;
  std::size_t first_points = 3;
  SplitRule rule;
};

struct CharSummary {
  std::vector<TableRecord> tables;
  long runs = 0;
  long points = 0;
};

// Characterises every driver arc of the kits, both output edges, through
// one pool, and writes one record per table into char_dir/KIT, with the
// supply charge of every point. A table whose point fails is written with
// status failed; one that still misses at the cap with status miss. Then
// the leakage of every input state of every driver cell, one record a cell.
CharSummary characterise_drivers(const std::vector<KitSpec>& kits, const CharOptions& options, SpicePool& pool);

// Threshold voltages of one edge through a cell, from the kit's header
struct EdgeLevels {
  double vdd, v0, v1, vin, vout, vfirst, vsecond;
  double ramp_per_slew;  // full ramp time over the 20-80 % (slew threshold) time
};
EdgeLevels edge_levels(const KitHeader& header, double vdd, const std::string& input_edge,
                       const std::string& output_edge);

// The kit's header in the corner record (hd or hdll)
const KitHeader& kit_header(const Corner& corner, const std::string& kit);

// Port list of the extracted subcircuit mapped onto the deck's nodes
// (input and output by name in lower case, side inputs on the rail of
// their level, bulk and supply on vgnd, vpwr)
std::string port_nodes(const std::string& netlist, const DriverSpec& cell);

// Input pin capacitance by charge over swing from the charge that the
// input source delivered (ngspice's i(vin) sign). Throws MeasureError on
// a charge of the wrong sense.
double charge_over_swing(double charge, const std::string& input_edge, double swing, const std::string& where);

// One point of the driver deck with the charge measure: the pin
// capacitance that the characteriser writes for that input edge
double measure_pin_capacitance(const KitSpec& kit, const DriverSpec& cell, const std::string& input_edge, double slew,
                               double load, const CharOptions& options, SpicePool& pool);

// Scale of a Liberty unit string to SI: "1ns" -> 1e-9, "1pf" -> 1e-12
double unit_scale(const std::string& unit);

}  // namespace olct
