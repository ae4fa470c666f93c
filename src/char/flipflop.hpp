// ----------------------------------------------------------------------
// flipflop.hpp: flip-flop timing checks, clock-to-Q and power
// ----------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/driver.hpp"
#include "char/store.hpp"
#include "spice/pool.hpp"

namespace olct {

class SearchError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Grid and stops of the searches
struct FlopOptions {
  std::vector<double> clock_slews = {10e-12, 223.6e-12, 5e-9};
  std::vector<double> data_slews = {10e-12, 223.6e-12, 5e-9};
  double search_load = 5e-15;   // Q load of the searches
  double margin = 1e-9;         // bracket beyond the two full ramps on either side
  double resolution = 0.5e-12;  // stop of every search
};

// One figure over the flip-flop's slew grid, in seconds or joules,
// row-major over clock_slews then data_slews; data_slews is empty for a
// figure over the clock slew alone
struct FlopTable {
  std::string name;  // setup, hold, push_out, capture_limit, min_pulse_width, clock_energy, data_energy
  std::string edge;  // D edge (rise, fall), CLK pulse (high, low) or the pin's own edge for energies
  std::vector<double> clock_slews;
  std::vector<double> data_slews;
  std::vector<double> values;
  double at(std::size_t clock, std::size_t data) const { return values[clock * std::max<std::size_t>(1, data_slews.size()) + data]; }
};

struct FlopRecord {
  std::string cell;
  std::string corner;
  std::string status;  // pass or failed
  std::string detail;
  double search_load = 0;  // farads
  double clock_rise_capacitance = 0;
  double clock_fall_capacitance = 0;
  double data_rise_capacitance = 0;
  double data_fall_capacitance = 0;
  std::vector<FlopTable> tables;
  long runs = 0;
};

// char_dir/KIT/CELL.flop.tsv
std::string flop_path(const std::string& char_dir, const std::string& kit, const std::string& cell);
void write_flop_record(const FlopRecord& record, const std::string& path);

// Throws StoreError naming the file and line on any line it cannot read,
// a missing field, or a table whose value count does not fit its axes
FlopRecord read_flop_record(const std::string& path);

// The table of that name and edge; throws StoreError when absent
const FlopTable& flop_table(const FlopRecord& record, const std::string& name, const std::string& edge);

// Characterises every flip-flop of the kits through one pool. Clock-to-Q
// tables go to record_path(char_dir, kit, cell, clock, edge) as driver
// tables do, the searches and pin figures to flop_path, the leakage of
// every (clock, data, stored output) state to leakage_path.
CharSummary characterise_flops(const std::vector<KitSpec>& kits, const CharOptions& options,
                               const FlopOptions& flop_options, SpicePool& pool);

}  // namespace olct
