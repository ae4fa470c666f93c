// ----------------------------------------------------------------------
// store.hpp: raw characterisation tables in build/char
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/grid.hpp"

namespace olct {

class StoreError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// One output edge of one cell, as measured: every simulated point, the
// final grid, the refinement verdict and the input pin's charge over swing
struct TableRecord {
  std::string cell;
  std::string input;       // related pin of the arc
  std::string edge;        // output edge: rise or fall
  std::string input_edge;  // input edge that causes it
  std::string corner;
  std::string status;      // pass, miss or failed
  std::string detail;      // worst miss or the failure
  double worst_percent = 0;
  std::vector<double> slews;  // final grid, seconds
  std::vector<double> loads;  // final grid, farads
  std::map<PointKey, Sample> samples;
  double pin_capacitance = 0;  // farads, input_edge
  double pin_slew = 0;
  double pin_load = 0;
  long runs = 0;    // ngspice processes of this table
  long passes = 0;
};

void write_record(const TableRecord& record, const std::string& path);

// A number of a record line, and every number left on one; anything else
// throws StoreError naming where
double record_number(const std::string& text, const std::string& where);
std::vector<double> record_numbers(std::istringstream& words, const std::string& where);

// Takes one refinement step into the record: its worst miss, and pass or
// miss once the plan is done or capped. True while the table needs
// another pass.
bool take_step(TableRecord& record, const RefineResult& step);

// Throws StoreError naming the file and line on any line it cannot read,
// on a missing field, and on a grid point without a sample
TableRecord read_record(const std::string& path);

// char_dir/KIT/CELL.INPUT.EDGE.tsv
std::string record_path(const std::string& char_dir, const std::string& kit, const std::string& cell,
                        const std::string& input, const std::string& edge);

// Leakage of one cell, one row per input state (a flip-flop's stored
// output counts as an input here), measured with gmin at 1e-15
struct LeakageState {
  std::map<std::string, bool> pins;  // pin name to level
  double power = 0;                  // watts delivered by every source (VPWR and the inputs)
};

struct LeakageRecord {
  std::string cell;
  std::string corner;
  std::string status;  // pass or failed
  std::string detail;
  std::vector<LeakageState> states;
};

// Liberty when expression of a state, pins in the map's order: "!A&B"
std::string when_text(const LeakageState& state);

// The state whose pins equal the given levels; throws StoreError when
// none or more than one matches
const LeakageState& leakage_of(const LeakageRecord& record, const std::map<std::string, bool>& pins);

void write_leakage(const LeakageRecord& record, const std::string& path);

// Throws StoreError naming the file and line on any line it cannot read,
// a missing field, a state given twice or a negative power
LeakageRecord read_leakage(const std::string& path);

// char_dir/KIT/CELL.leakage.tsv
std::string leakage_path(const std::string& char_dir, const std::string& kit, const std::string& cell);

}  // namespace olct
