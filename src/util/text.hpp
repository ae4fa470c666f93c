// ----------------------------------------------------------------------
// text.hpp: small text helpers for the readers and decks
// ----------------------------------------------------------------------
#pragma once

#include <cctype>
#include <string>

namespace olct {

// ASCII lower case, as ngspice names nodes
inline std::string lower(std::string text) {
  for (char& letter : text) letter = char(std::tolower(static_cast<unsigned char>(letter)));
  return text;
}

}  // namespace olct
