// ----------------------------------------------------------------------
// number.hpp: strict number parsing for the readers
// ----------------------------------------------------------------------
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <string>

namespace olct {

// The whole token must be one finite number ("1e-3", "-0.5"); "1.2x",
// "", "nan" and out-of-range values are refused
inline bool parse_number(const std::string& token, double& value) {
  if (token.empty()) return false;
  const char* begin = token.c_str();
  char* end = nullptr;
  errno = 0;
  value = std::strtod(begin, &end);
  return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

}  // namespace olct
