// ----------------------------------------------------------------------
// reader.hpp: Liberty group reader, cells and pins
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace olct {

class LibertyError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// One Liberty group as parsed: name (args) { attributes and subgroups }.
// Simple attributes keep their value text unquoted; complex attributes
// (index_1 ("..."), values (...)) keep each argument unquoted.
struct LibertyGroup {
  std::string type;                 // "cell", "pin", "timing", ...
  std::vector<std::string> args;    // group arguments, unquoted
  std::map<std::string, std::string> simple;
  std::multimap<std::string, std::vector<std::string>> complex;
  std::vector<LibertyGroup> groups;
  int line = 0;

  const std::string* attribute(const std::string& name) const;
};

// One timing group of an output pin, from related_pin
struct LibertyTiming {
  std::string related_pin;
  std::string timing_type;          // empty when absent (combinational)
  std::string timing_sense;
  int line = 0;

  bool combinational() const;
};

struct LibertyPin {
  std::string name;
  std::string direction;            // input, output, inout, internal
  bool clock = false;               // clock : true
  double capacitance = 0;           // farads; 0 when absent
  double rise_capacitance = 0;      // farads; capacitance when absent
  double fall_capacitance = 0;
  std::string function;
  std::vector<LibertyTiming> timings;  // one a related pin of each timing group

  // A combinational arc from the input pin to this pin
  bool combinational_from(const std::string& input) const;
};

struct LibertyCell {
  std::string name;
  std::vector<LibertyPin> pins;
  bool sequential = false;          // holds an ff or latch group
  int line = 0;

  const LibertyPin* find_pin(const std::string& name) const;
};

struct LibertyLibrary {
  std::string path;
  std::string name;
  double capacitance_scale = 1e-12; // farads per capacitive_load_unit
  LibertyGroup root;
  std::map<std::string, LibertyCell> cells;

  const LibertyCell* find_cell(const std::string& name) const;
};

// Deepest group nesting that is read, the library group counting as one.
// The kit libraries nest about six deep. The parser recurses once a level,
// so a deeper file is refused before it can exhaust the stack.
constexpr int liberty_nesting_limit = 64;

// Reads a Liberty file, plain or gzipped. Throws LibertyError naming the
// file and line on a syntax error, an unterminated group or a bad number.
LibertyLibrary read_liberty(const std::string& path);

}  // namespace olct
