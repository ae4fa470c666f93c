// ----------------------------------------------------------------------
// techlef.cpp: layer RC bands from the kit's min and max technology LEF
// ----------------------------------------------------------------------
#include "parasitics/techlef.hpp"

#include <cstddef>
#include <fstream>
#include <optional>
#include <set>
#include <vector>

#include <fmt/format.h>

#include "util/number.hpp"

namespace olct {
namespace {

constexpr double farads_per_picofarad = 1e-12;

struct Token {
  std::string text;
  int line = 0;
};

struct ParsedLayer {
  std::string name;
  std::string type;
  int line = 0;
  std::optional<double> width;
  std::optional<double> sheet_ohms;
  std::optional<double> cut_ohms;
  std::optional<double> area_picofarads;
  std::optional<double> edge_picofarads;

  bool routing() const { return type == "ROUTING"; }
  bool cut() const { return type == "CUT"; }
  bool bare_cut() const { return cut() && !width && !cut_ohms; }
};

using LayerTable = std::map<std::string, ParsedLayer>;

// ----------------------------------------------------------------------
// Tokens
// ----------------------------------------------------------------------

// Quoted strings stay one token, because PROPERTY values such as
// "TYPE NWELL ;" hold a semicolon of their own
std::vector<Token> tokenize(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw TechLefError(fmt::format("{}: cannot open technology LEF", path));

  std::vector<Token> tokens;
  std::string text;
  int line_number = 0;
  while (std::getline(in, text)) {
    ++line_number;
    std::size_t k = 0;
    while (k < text.size()) {
      const char c = text[k];
      if (c == '#') break;
      if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
        ++k;
        continue;
      }
      if (c == ';') {
        tokens.push_back({";", line_number});
        ++k;
        continue;
      }
      if (c == '"') {
        const std::size_t close = text.find('"', k + 1);
        if (close == std::string::npos)
          throw TechLefError(fmt::format("{}:{}: unterminated string", path, line_number));
        tokens.push_back({text.substr(k, close - k + 1), line_number});
        k = close + 1;
        continue;
      }
      std::size_t end = k;
      while (end < text.size() && text[end] != ' ' && text[end] != '\t' && text[end] != '\r' &&
             text[end] != ';' && text[end] != '#')
        ++end;
      tokens.push_back({text.substr(k, end - k), line_number});
      k = end;
    }
  }
  return tokens;
}

// ----------------------------------------------------------------------
// Parser
// ----------------------------------------------------------------------

class Parser {
 public:
  Parser(std::string path, std::vector<Token> tokens) : path_(std::move(path)), tokens_(std::move(tokens)) {}

  LayerTable run() {
    bool library_end = false;
    while (position_ < tokens_.size() && !library_end) {
      const Token& head = tokens_[position_];
      if (head.text == "UNITS") {
        ++position_;
        read_units(head.line);
      } else if (head.text == "LAYER") {
        ++position_;
        read_layer(head.line);
      } else if (head.text == "END") {
        ++position_;
        if (position_ < tokens_.size() && tokens_[position_].text == "LIBRARY") {
          library_end = true;
        } else {
          throw error(head.line, "END outside any block");
        }
      } else if (named_blocks().count(head.text)) {
        ++position_;
        const Token& name = next(head);
        skip_block(head, name.text);
      } else if (keyword_blocks().count(head.text)) {
        ++position_;
        skip_block(head, head.text == "BEGINEXT" ? "" : head.text);
      } else {
        statement();
      }
    }
    if (!library_end) throw TechLefError(fmt::format("{}: no END LIBRARY", path_));
    return std::move(layers_);
  }

 private:
  static const std::set<std::string>& named_blocks() {
    static const std::set<std::string> names = {"VIA", "VIARULE", "SITE", "NONDEFAULTRULE", "MACRO", "ARRAY"};
    return names;
  }
  static const std::set<std::string>& keyword_blocks() {
    static const std::set<std::string> names = {"PROPERTYDEFINITIONS", "SPACING", "BEGINEXT", "NOISETABLE",
                                                "CORRECTIONTABLE"};
    return names;
  }

  TechLefError error(int line, const std::string& what) const {
    return TechLefError(fmt::format("{}:{}: {}", path_, line, what));
  }

  const Token& next(const Token& opener) {
    if (position_ >= tokens_.size()) throw error(opener.line, fmt::format("file ends after {}", opener.text));
    return tokens_[position_++];
  }

  // Tokens up to the closing ';', which is consumed
  std::vector<Token> statement() {
    const int start = tokens_[position_].line;
    std::vector<Token> words;
    while (position_ < tokens_.size()) {
      const Token& token = tokens_[position_++];
      if (token.text == ";") return words;
      words.push_back(token);
    }
    throw error(start, "statement has no closing ';'");
  }

  // BEGINEXT closes with ENDEXT, every other block with END <name>
  void skip_block(const Token& opener, const std::string& name) {
    while (position_ < tokens_.size()) {
      const Token& token = tokens_[position_++];
      if (name.empty() && token.text == "ENDEXT") return;
      if (!name.empty() && token.text == "END" && position_ < tokens_.size() && tokens_[position_].text == name) {
        ++position_;
        return;
      }
    }
    throw error(opener.line, fmt::format("{} {} has no END", opener.text, name));
  }

  double number(const Token& token, const std::string& what) const {
    double value = 0;
    if (!parse_number(token.text, value)) throw error(token.line, fmt::format("bad {} '{}'", what, token.text));
    return value;
  }

  double positive(const Token& token, const std::string& what) const {
    const double value = number(token, what);
    if (value <= 0) throw error(token.line, fmt::format("{} {} is not above zero", what, token.text));
    return value;
  }

  // LEF values stay in picofarads and ohms; the factor only sets the
  // database precision, so it is checked and not applied
  void read_units(int opener) {
    while (true) {
      if (position_ >= tokens_.size()) throw error(opener, "UNITS has no END UNITS");
      if (tokens_[position_].text == "END") {
        ++position_;
        const Token& name = next(tokens_[position_ - 1]);
        if (name.text != "UNITS") throw error(name.line, fmt::format("END {} inside UNITS", name.text));
        return;
      }
      const std::vector<Token> words = statement();
      if (words.empty()) continue;
      const std::string& kind = words[0].text;
      if (kind != "CAPACITANCE" && kind != "RESISTANCE") continue;

      const std::string unit = kind == "CAPACITANCE" ? "PICOFARADS" : "OHMS";
      if (words.size() != 3 || words[1].text != unit)
        throw error(words[0].line, fmt::format("{} units must read {} {} <factor>", kind, kind, unit));
      positive(words[2], kind + " unit factor");
    }
  }

  void read_layer(int opener) {
    const Token& name_token = next(tokens_[position_ - 1]);
    ParsedLayer layer;
    layer.name = name_token.text;
    layer.line = opener;

    while (true) {
      if (position_ >= tokens_.size()) throw error(opener, fmt::format("LAYER {} has no END", layer.name));
      const Token& head = tokens_[position_];
      if (head.text == "END") {
        ++position_;
        const Token& name = next(head);
        if (name.text != layer.name)
          throw error(name.line, fmt::format("END {} inside LAYER {}", name.text, layer.name));
        break;
      }

      const std::vector<Token> words = statement();
      if (words.empty()) continue;
      const std::string& key = words[0].text;
      const std::size_t count = words.size();
      if (key == "TYPE" && count == 2) {
        layer.type = words[1].text;
      } else if (key == "WIDTH" && count == 2) {
        layer.width = positive(words[1], "WIDTH");
      } else if (key == "RESISTANCE" && count == 3 && words[1].text == "RPERSQ") {
        layer.sheet_ohms = positive(words[2], "RESISTANCE RPERSQ");
      } else if (key == "RESISTANCE" && count == 2) {
        layer.cut_ohms = positive(words[1], "RESISTANCE");
      } else if (key == "RESISTANCE") {
        throw error(words[0].line, fmt::format("LAYER {}: RESISTANCE form not known", layer.name));
      } else if (key == "CAPACITANCE" && count == 3 && words[1].text == "CPERSQDIST") {
        layer.area_picofarads = positive(words[2], "CAPACITANCE CPERSQDIST");
      } else if (key == "EDGECAPACITANCE" && count == 2) {
        layer.edge_picofarads = positive(words[1], "EDGECAPACITANCE");
      }
    }

    if (layer.type.empty()) throw error(opener, fmt::format("LAYER {} has no TYPE", layer.name));
    if (!layer.routing() && !layer.cut()) return;
    check_complete(layer);
    if (!layers_.emplace(layer.name, layer).second)
      throw error(opener, fmt::format("LAYER {} is defined twice", layer.name));
  }

  // sky130 declares licon as a bare TYPE CUT with no WIDTH or RESISTANCE.
  // Such a layer is kept with zero values, and the layer rule refuses any
  // route row placed on it.
  void check_complete(const ParsedLayer& layer) const {
    std::vector<std::string> missing;
    if (layer.routing()) {
      if (!layer.width) missing.push_back("WIDTH");
      if (!layer.sheet_ohms) missing.push_back("RESISTANCE RPERSQ");
      if (!layer.area_picofarads) missing.push_back("CAPACITANCE CPERSQDIST");
      if (!layer.edge_picofarads) missing.push_back("EDGECAPACITANCE");
    } else if (!layer.bare_cut()) {
      if (!layer.width) missing.push_back("WIDTH");
      if (!layer.cut_ohms) missing.push_back("RESISTANCE");
    }
    if (missing.empty()) return;

    std::string list = missing[0];
    for (std::size_t k = 1; k < missing.size(); ++k) list += ", " + missing[k];
    throw error(layer.line, fmt::format("{} layer {} has no {}", layer.type, layer.name, list));
  }

  std::string path_;
  std::vector<Token> tokens_;
  std::size_t position_ = 0;
  LayerTable layers_;
};

LayerTable read_layers(const std::string& path) {
  Parser parser(path, tokenize(path));
  return parser.run();
}

// ----------------------------------------------------------------------
// Merge of the two corners
// ----------------------------------------------------------------------

void check_present(const LayerTable& from, const std::string& from_path, const LayerTable& other,
                   const std::string& other_path) {
  for (const auto& [name, layer] : from) {
    if (!other.count(name))
      throw TechLefError(fmt::format("{}:{}: layer {} is not in {}", from_path, layer.line, name, other_path));
  }
}

}  // namespace

const LayerBand* TechBands::find(const std::string& layer) const {
  auto found = layers.find(layer);
  return found == layers.end() ? nullptr : &found->second;
}

TechBands read_tech_bands(const std::string& min_path, const std::string& max_path) {
  const LayerTable low = read_layers(min_path);
  const LayerTable high = read_layers(max_path);
  check_present(low, min_path, high, max_path);
  check_present(high, max_path, low, min_path);

  TechBands bands;
  bands.min_path = min_path;
  bands.max_path = max_path;

  for (const auto& [name, min_layer] : low) {
    const ParsedLayer& max_layer = high.at(name);
    const auto mismatch = [&](const std::string& what) {
      return TechLefError(fmt::format("{}:{}: layer {} {} differs from {}:{}", max_path, max_layer.line, name,
                                      what, min_path, min_layer.line));
    };
    if (min_layer.type != max_layer.type) throw mismatch("TYPE");
    if (min_layer.bare_cut() != max_layer.bare_cut()) throw mismatch("RESISTANCE presence");
    if (min_layer.width != max_layer.width) throw mismatch("WIDTH");

    LayerBand band;
    band.name = name;
    band.cut = min_layer.cut();
    band.min_width_um = min_layer.width.value_or(0);
    if (band.cut) {
      band.cut_ohms_min = min_layer.cut_ohms.value_or(0);
      band.cut_ohms_max = max_layer.cut_ohms.value_or(0);
    } else {
      band.sheet_ohms_min = *min_layer.sheet_ohms;
      band.sheet_ohms_max = *max_layer.sheet_ohms;
      band.area_farads_per_um2_min = *min_layer.area_picofarads * farads_per_picofarad;
      band.area_farads_per_um2_max = *max_layer.area_picofarads * farads_per_picofarad;
      band.edge_farads_per_um_min = *min_layer.edge_picofarads * farads_per_picofarad;
      band.edge_farads_per_um_max = *max_layer.edge_picofarads * farads_per_picofarad;
    }
    bands.layers.emplace(name, band);
  }
  return bands;
}

}  // namespace olct
