// ----------------------------------------------------------------------
// measure.hpp: ngspice log parsing
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "spice/pool.hpp"

namespace olct {

class MeasureError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct MeasureLog {
  std::map<std::string, double> values;     // name = number lines of .meas and print
  std::set<std::string> failed;             // measures that ngspice reported as failed
  std::set<std::string> garbled;            // name = text that is no number
  std::set<std::string> repeated;           // a name printed twice
  std::vector<std::string> errors;          // lines that void the whole run
};

MeasureLog parse_log(const std::string& text);

// The log of one run; throws MeasureError naming the deck when ngspice
// exited with an error
MeasureLog checked_log(const SpiceResult& result);

// The value of one measure. A failed, garbled, repeated or absent measure,
// or any run error in the log, throws MeasureError naming the measure.
double require_measure(const MeasureLog& log, const std::string& name, const std::string& where);

}  // namespace olct
