// ----------------------------------------------------------------------
// measure.cpp: ngspice log parsing
// ----------------------------------------------------------------------
#include "spice/measure.hpp"

#include <fmt/format.h>

#include <regex>
#include <sstream>

#include "util/number.hpp"

namespace olct {

namespace {

const std::regex value_line(R"(^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$)");
const std::regex failed_line(R"(^\s*\.?meas(ure)?\s+\w+\s+(\S+)\s.*failed!\s*$)", std::regex::icase);
const std::regex measure_error(R"(^\s*Error:\s*measure\s+(\S+))", std::regex::icase);
const std::regex run_error(
    R"(^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|no such vector|)"
    R"(Unable to open|unknown subckt|Too (few|many) parameters|is not a valid|singular matrix|)"
    R"(^\s*Undefined parameter)");

}  // namespace

MeasureLog parse_log(const std::string& text) {
  MeasureLog log;
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    std::smatch match;
    if (std::regex_search(line, match, measure_error)) {
      log.failed.insert(match[1]);
      continue;
    }
    if (std::regex_match(line, match, failed_line)) {
      log.failed.insert(match[2]);
      continue;
    }
    if (std::regex_search(line, run_error)) {
      log.errors.push_back(line);
      continue;
    }
    if (std::regex_match(line, match, value_line)) {
      std::string name = match[1];
      double value = 0;
      if (!parse_number(match[2], value)) {
        log.garbled.insert(name);
      } else if (!log.values.emplace(name, value).second) {
        log.repeated.insert(name);
      }
    }
  }
  return log;
}

double require_measure(const MeasureLog& log, const std::string& name, const std::string& where) {
  if (!log.errors.empty())
    throw MeasureError(fmt::format("{}: ngspice error: {}", where, log.errors.front()));
  if (log.failed.count(name)) throw MeasureError(fmt::format("{}: measure {} failed", where, name));
  if (log.garbled.count(name)) throw MeasureError(fmt::format("{}: measure {} is no number", where, name));
  if (log.repeated.count(name)) throw MeasureError(fmt::format("{}: measure {} printed twice", where, name));
  auto found = log.values.find(name);
  if (found == log.values.end()) throw MeasureError(fmt::format("{}: measure {} is missing", where, name));
  return found->second;
}

MeasureLog checked_log(const SpiceResult& result) {
  if (result.exit_code != 0)
    throw MeasureError(fmt::format("{}: ngspice exit {}", result.deck_path, result.exit_code));
  return parse_log(result.log);
}

}  // namespace olct
