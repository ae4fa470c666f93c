// ----------------------------------------------------------------------
// number.hpp: strict number parsing for the readers
// ----------------------------------------------------------------------
#pragma once

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <string>

namespace olct {

// The whole token must be one finite decimal number: an optional sign,
// digits with an optional point, and an optional exponent ("1e-3", "-0.5",
// "3.", ".5"). The form is checked before strtod because strtod also reads
// hexadecimal ("0x10" as 16), infinity and nan.
inline bool parse_number(const std::string& token, double& value) {
  const auto digit = [&](std::size_t at) {
    return at < token.size() && std::isdigit(static_cast<unsigned char>(token[at]));
  };

  // Sign and mantissa
  std::size_t at = 0;
  if (at < token.size() && (token[at] == '+' || token[at] == '-')) ++at;
  std::size_t digits = 0;
  for (; digit(at); ++at) ++digits;
  if (at < token.size() && token[at] == '.')
    for (++at; digit(at); ++at) ++digits;
  if (digits == 0) return false;

  // Exponent
  if (at < token.size() && (token[at] == 'e' || token[at] == 'E')) {
    ++at;
    if (at < token.size() && (token[at] == '+' || token[at] == '-')) ++at;
    if (!digit(at)) return false;
    while (digit(at)) ++at;
  }
  if (at != token.size()) return false;

  char* end = nullptr;
  errno = 0;
  value = std::strtod(token.c_str(), &end);
  return end == token.c_str() + token.size() && errno != ERANGE && std::isfinite(value);
}

}  // namespace olct
