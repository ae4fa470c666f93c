// ----------------------------------------------------------------------
// corner.hpp: kit Liberty headers and the shared low-supply corner
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace olct {

class CornerError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Attributes read from one Liberty file's library group, before the first cell
struct KitHeader {
  std::string file;
  std::string library;                 // library ("...") name
  std::string operating_conditions;    // its operating_conditions group name
  double nom_voltage = 0;
  double nom_temperature = 0;
  double nom_process = 0;
  double input_threshold_pct_rise = 0;
  double input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0;
  double output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0;
  double slew_lower_threshold_pct_fall = 0;
  double slew_upper_threshold_pct_rise = 0;
  double slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 0;
  std::string time_unit;               // "1ns"
  std::string voltage_unit;            // "1V"
  std::string current_unit;            // "1mA"
  std::string pulling_resistance_unit; // "1kohm"
  std::string leakage_power_unit;      // "1nW"
  double capacitive_load_scale = 0;    // capacitive_load_unit (1.0, pf)
  std::string capacitive_load_name;    // "pf"
  std::map<std::string, double> voltage_map;
};

// The corner both kits ship with the lowest nom_voltage
struct Corner {
  std::string name;      // ss_n40C_1v44
  std::string process;   // ss (model section), from the name's prefix
  double voltage = 0;
  double temperature = 0;
  KitHeader hd;
  KitHeader hdll;
};

// Reads the header of a Liberty file, plain or gzipped. Throws CornerError
// naming the file and attribute when one that the project needs is missing.
KitHeader read_header(const std::string& path);

// Corner name from a kit Liberty file name: sky130_fd_sc_hd__ss_n40C_1v44.lib -> ss_n40C_1v44
std::string corner_name_of(const std::string& path);

// True for a plain NLDM corner name <process>_<temp>_<volt> (ss_n40C_1v44,
// tt_025C_1v80); false for names with a further suffix (ff_n40C_1v95_ccsnoise)
bool is_corner_name(const std::string& name);

// Lists *.lib and *.lib.gz in each folder, keeps only plain corner names
// (is_corner_name), reads every such header, keeps corner names found in
// both, and picks the lowest nom_voltage. Throws CornerError when a folder
// is missing or holds no Liberty file, when no name is shared, when two
// shared corners tie on the lowest voltage, when the two kits disagree on a
// shared corner's nom_voltage or nom_temperature (1e-9), or when a header
// lacks an attribute.
Corner select_corner(const std::string& hd_folder, const std::string& hdll_folder);

}  // namespace olct
