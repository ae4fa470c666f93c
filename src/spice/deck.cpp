// ----------------------------------------------------------------------
// deck.cpp: SPICE deck templates
// ----------------------------------------------------------------------
#include "spice/deck.hpp"

#include <fmt/format.h>

#include <cctype>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

namespace olct {

namespace fs = std::filesystem;

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw DeckError(fmt::format("{}: cannot open", path));
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& template_name) {
  std::string out;
  std::set<std::string> used;
  std::size_t at = 0;
  while (true) {
    std::size_t open = text.find("{{", at);
    if (open == std::string::npos) {
      out.append(text, at, std::string::npos);
      break;
    }
    std::size_t close = text.find("}}", open + 2);
    if (close == std::string::npos)
      throw DeckError(fmt::format("{}: unclosed {{{{ at offset {}", template_name, open));
    out.append(text, at, open - at);
    std::string key = text.substr(open + 2, close - open - 2);
    auto found = values.find(key);
    if (found == values.end())
      throw DeckError(fmt::format("{}: no value for {{{{{}}}}}", template_name, key));
    out += found->second;
    used.insert(key);
    at = close + 2;
  }
  for (const auto& [key, value] : values)
    if (!used.count(key)) throw DeckError(fmt::format("{}: value {} is not used by the template", template_name, key));
  return out;
}

std::string model_section(const std::string& library, const std::string& section) {
  std::ifstream in(library);
  if (!in) throw DeckError(fmt::format("{}: cannot open the model library", library));
  fs::path folder = fs::absolute(library).parent_path();
  std::string line, out;
  bool inside = false, found = false;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string card, first, second;
    words >> card >> first >> second;
    std::string lowered = card;
    for (char& letter : lowered) letter = char(std::tolower(static_cast<unsigned char>(letter)));
    if (!inside) {
      if (lowered == ".lib" && second.empty() && first == section) inside = found = true;
      continue;
    }
    auto unquote = [](std::string text) {
      if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'')) text = text.substr(1, text.size() - 2);
      return text;
    };
    if (lowered == ".endl") {
      inside = false;
      break;
    } else if (lowered == ".lib") {
      if (second.empty()) throw DeckError(fmt::format("{}:{}: .lib inside a section needs a file and a section", library, number));
      out += model_section((folder / unquote(first)).string(), second);
    } else if (lowered == ".include" || lowered == ".inc") {
      fs::path file = fs::path(unquote(first));
      if (file.is_relative()) file = folder / file;
      if (!fs::exists(file)) throw DeckError(fmt::format("{}:{}: {} does not exist", library, number, file.string()));
      out += fmt::format(".include \"{}\"\n", file.string());
    } else if (!card.empty() && card[0] == '.') {
      out += line + "\n";
    }
  }
  if (!found) throw DeckError(fmt::format("{}: no section {}", library, section));
  if (inside) throw DeckError(fmt::format("{}: section {} has no .endl", library, section));
  return out;
}

std::string model_cards(const std::string& library, const std::string& section) {
  return fmt::format("* {} section {}\n{}", library, section, model_section(library, section));
}

std::string spice_number(double value) { return fmt::format("{:.9g}", value); }

}  // namespace olct
