// ----------------------------------------------------------------------
// library.hpp: library assembly from the characterisation records
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "char/driver.hpp"
#include "liberty/table.hpp"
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
// flip-flop. A flip-flop whose record did not pass gets no rows, as
// assemble_library leaves it out of the library.
bool write_setup_csv(const KitSpec& kit, const Corner& corner, const std::string& char_dir, const std::string& path,
                     const std::string& generator);

// One row of setup.csv, in seconds
struct SetupRow {
  std::string cell;
  std::string d_edge;  // rise or fall
  std::string q_edge;
  double clock_slew = 0;
  double data_slew = 0;
  double setup = 0;
  double push_out = 0;
};

// Throws StoreError naming the file and line on a missing file, a missing
// or unknown column, a garbled number or edge, a row given twice, a file
// without rows, or a cell and D edge whose rows are not a full grid
std::vector<SetupRow> read_setup_csv(const std::string& path);

// The setup or push_out of one cell and D edge, in seconds over CLK slew
// (index_1) and D slew (index_2). Each edge has a grid of its own. Throws
// StoreError naming where when the edge has no row or its rows leave a
// point of their grid out.
Table setup_csv_table(const std::vector<SetupRow>& rows, const std::string& cell, const std::string& d_edge,
                      const std::string& figure, const std::string& where = "setup.csv");

}  // namespace olct
