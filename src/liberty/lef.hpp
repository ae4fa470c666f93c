// ----------------------------------------------------------------------
// lef.hpp: cell area from the kit LEF
// ----------------------------------------------------------------------
#pragma once

#include <string>

namespace olct {

// SIZE w BY h of MACRO cell in a LEF file, as w * h in um^2. Throws
// std::runtime_error naming the file when the macro or its SIZE is missing.
double lef_area(const std::string& lef_path, const std::string& cell);

}  // namespace olct
