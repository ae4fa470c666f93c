// ----------------------------------------------------------------------
// lef.cpp: cell area from the kit LEF
// ----------------------------------------------------------------------
#include "liberty/lef.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

#include <fmt/format.h>

#include "util/number.hpp"

namespace olct {
namespace {

bool parse_positive(const std::string& s, double& v) { return parse_number(s, v) && v > 0; }

}  // namespace

double lef_area(const std::string& lef_path, const std::string& cell) {
  std::ifstream in(lef_path);
  if (!in) throw std::runtime_error(fmt::format("{}: cannot open LEF file", lef_path));

  // Whitespace tokens with '#' comments dropped, each with its line number
  struct Token {
    std::string text;
    int line;
  };
  std::vector<Token> tokens;
  std::string line;
  int lineno = 0;
  bool in_macro = false;
  while (std::getline(in, line)) {
    ++lineno;
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream ss(line);
    std::string tok;
    while (ss >> tok) {
      if (!in_macro) {
        // Keep only the tokens of MACRO <cell> ... END <cell>
        if (!tokens.empty() && tokens.back().text == "MACRO" && tok == cell) {
          in_macro = true;
          tokens.clear();
        } else {
          tokens.clear();
          if (tok == "MACRO") tokens.push_back({tok, lineno});
          continue;
        }
      }
      tokens.push_back({tok, lineno});
      const std::size_t n = tokens.size();
      if (n >= 2 && tokens[n - 2].text == "END" && tok == cell) goto done;
    }
  }
done:
  if (!in_macro) throw std::runtime_error(fmt::format("{}: no MACRO {}", lef_path, cell));
  for (std::size_t k = 0; k < tokens.size(); ++k) {
    if (tokens[k].text != "SIZE") continue;
    double w = 0, h = 0;
    if (k + 3 >= tokens.size() || tokens[k + 2].text != "BY" || !parse_positive(tokens[k + 1].text, w) ||
        !parse_positive(tokens[k + 3].text, h))
      throw std::runtime_error(
          fmt::format("{}:{}: MACRO {} has a malformed SIZE (want SIZE w BY h ;)", lef_path, tokens[k].line, cell));
    return w * h;
  }
  throw std::runtime_error(fmt::format("{}: MACRO {} has no SIZE", lef_path, cell));
}

}  // namespace olct
