// ----------------------------------------------------------------------
// deck.hpp: SPICE deck templates
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace olct {

class DeckError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

std::string read_text(const std::string& path);

// Replaces every {{KEY}} in the template. A key left unfilled, or a value
// that the template never uses, throws DeckError naming the template.
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& template_name);

// The cards of one section of a model library (.lib FILE SECTION), with
// every .include made absolute and nested sections written out. ngspice
// takes about 7 s to load sky130's combined library through .lib and
// half a second through the same cards included directly.
std::string model_section(const std::string& library, const std::string& section);

// model_section behind a comment line naming the library and section,
// as every deck includes its models
std::string model_cards(const std::string& library, const std::string& section);

// Engineering notation that ngspice reads back exactly (%.9g)
std::string spice_number(double value);

}  // namespace olct
