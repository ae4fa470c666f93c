// ----------------------------------------------------------------------
// library.hpp: library assembly from the characterisation records
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "char/driver.hpp"
#include "liberty/model.hpp"

namespace olct {

// Builds one kit's library from the records in char_dir: every driver,
// gate and flip-flop of the kit with pin capacitance, timing, constraints,
// internal power and leakage. A cell with a record that did not pass is
// left out and named in left_out with its measured error.
LibraryModel assemble_library(const KitSpec& kit, const Corner& corner, const std::string& char_dir,
                              const std::string& generator, std::vector<std::string>& left_out);

// The setup.csv of a kit, beside its library: for each flip-flop, D edge
// and grid point, the setup and the clock-to-Q push-out at the setup
// point, in ns. Writes nothing and returns false for a kit without a
// flip-flop.
bool write_setup_csv(const KitSpec& kit, const Corner& corner, const std::string& char_dir, const std::string& path,
                     const std::string& generator);

}  // namespace olct
