// ----------------------------------------------------------------------
// writer.hpp: Liberty writer
// ----------------------------------------------------------------------
#pragma once

#include <ostream>
#include <stdexcept>
#include <string>

#include "liberty/model.hpp"

namespace olct {

// A model the writer refuses: bad table shape, unknown related pin or
// voltage name, a name Liberty cannot hold, a non-finite number; or a file
// that cannot be written.
class LibertyWriteError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A number as written: shortest text that reads back to the same double,
// with ".0" added to whole numbers (1.0, -40.0, 0.0123). Throws
// LibertyWriteError for NaN or infinity.
std::string liberty_number(double value);

// Writes the whole library: header with the kit's thresholds and units,
// slew_derate_from_library 1.0, operating conditions of the corner,
// templates for every table shape and kind used (delay_template_NxM,
// constraint_template_NxM or _N, power_template_NxM or _N), then each
// cell with its leakage, ff group, pins, checks, arcs and internal power.
// Every table group holds its own indices. Validates the model first and
// throws LibertyWriteError, writing nothing, when it is refused. Cells
// with no pg_pins get VGND/VNB/VPB/VPWR.
void write_liberty(const LibraryModel& library, std::ostream& out);

// Writes the library to path, creating parent folders; the text is built
// first and written through a temporary file renamed into place, so a
// refused model leaves no file. Throws LibertyWriteError on failure.
void write_liberty_file(const LibraryModel& library, const std::string& path);

}  // namespace olct
