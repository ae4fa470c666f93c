// ----------------------------------------------------------------------
// spef.cpp: IEEE 1481 SPEF reader
// ----------------------------------------------------------------------
#include "spef/spef.hpp"

#include <cctype>
#include <charconv>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <string_view>
#include <unordered_map>

#include <fmt/format.h>

#include "util/number.hpp"

namespace olct {
namespace {

// ----------------------------------------------------------------------
// Tokens
// ----------------------------------------------------------------------

struct Token {
  std::string_view text;
  int line = 0;
  bool quoted = false;
};

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v' || c == '\n'; }

bool is_comment(std::string_view text, std::size_t at) {
  return text[at] == '/' && at + 1 < text.size() && text[at + 1] == '/';
}

// *CONN, *D_NET and the like, but not a name reference (*12)
bool is_keyword(const Token& token) {
  return !token.quoted && token.text.size() >= 2 && token.text[0] == '*' &&
         (std::isalpha(static_cast<unsigned char>(token.text[1])) || token.text[1] == '_');
}

bool is_integer(std::string_view text) {
  if (text.empty()) return false;
  for (char c : text)
    if (!std::isdigit(static_cast<unsigned char>(c))) return false;
  return true;
}

bool equal_nocase(std::string_view a, std::string_view b) {
  if (a.size() != b.size()) return false;
  for (std::size_t k = 0; k < a.size(); ++k)
    if (std::toupper(static_cast<unsigned char>(a[k])) != std::toupper(static_cast<unsigned char>(b[k]))) return false;
  return true;
}

// A token in a value position. Net and instance names cannot begin with a
// digit, sign or point, so such a token is a value even when it is garbled.
bool looks_like_value(const Token& token) {
  if (token.quoted || token.text.empty()) return false;
  const char c = token.text[0];
  if (std::isdigit(static_cast<unsigned char>(c)) || c == '+' || c == '-' || c == '.') return true;
  return equal_nocase(token.text, "nan") || equal_nocase(token.text, "inf") || equal_nocase(token.text, "infinity");
}

// Whitespace tokens over the whole file, so that an entry may run over
// several lines. Backslash escapes are kept in the token text. A backslash
// that ends a token escapes nothing, so it stops the read.
std::vector<Token> tokenise(std::string_view text, const std::string& path, int& last_line) {
  std::vector<Token> tokens;
  tokens.reserve(text.size() / 6 + 16);
  int line = 1;
  std::size_t at = 0;
  const std::size_t size = text.size();

  while (at < size) {
    const char c = text[at];
    if (c == '\n') {
      ++line;
      ++at;
      continue;
    }
    if (is_space(c)) {
      ++at;
      continue;
    }
    if (is_comment(text, at)) {
      while (at < size && text[at] != '\n') ++at;
      continue;
    }

    // quoted string
    if (c == '"') {
      const int start_line = line;
      const std::size_t start = ++at;
      while (at < size && text[at] != '"') {
        if (text[at] == '\\' && at + 1 < size) ++at;
        if (text[at] == '\n') ++line;
        ++at;
      }
      if (at >= size) throw SpefError(fmt::format("{}:{}: quoted string is not closed", path, start_line));
      tokens.push_back({text.substr(start, at - start), start_line, true});
      ++at;
      continue;
    }

    // plain token
    const std::size_t start = at;
    while (at < size && !is_space(text[at]) && text[at] != '"' && !is_comment(text, at)) {
      if (text[at] == '\\') {
        if (at + 1 == size || is_space(text[at + 1]))
          throw SpefError(fmt::format("{}:{}: '{}' ends in a backslash that escapes nothing", path, line,
                                      text.substr(start, at + 1 - start)));
        ++at;
      }
      ++at;
    }
    tokens.push_back({text.substr(start, at - start), line, false});
  }

  last_line = (!text.empty() && text.back() == '\n') ? line - 1 : line;
  if (last_line < 1) last_line = 1;
  return tokens;
}

// A backslash and the character after it read as that character
std::string unescape(std::string_view text) {
  std::string name;
  name.reserve(text.size());
  for (std::size_t k = 0; k < text.size(); ++k) {
    if (text[k] == '\\' && k + 1 < text.size()) ++k;
    name += text[k];
  }
  return name;
}

// ----------------------------------------------------------------------
// Units
// ----------------------------------------------------------------------

struct UnitName {
  std::string_view name;
  double scale;
};

constexpr UnitName kTimeUnits[] = {
    {"S",  1},     {"MS", 1e-3},  {"US", 1e-6},
    {"NS", 1e-9},  {"PS", 1e-12}, {"FS", 1e-15}};
constexpr UnitName kCapacitanceUnits[] = {
    {"F",  1},     {"UF", 1e-6},  {"NF", 1e-9},
    {"PF", 1e-12}, {"FF", 1e-15}};
constexpr UnitName kResistanceUnits[] = {
    {"OHM", 1},    {"KOHM", 1e3}, {"MOHM", 1e6}};
constexpr UnitName kInductanceUnits[] = {
    {"HENRY", 1},  {"MH", 1e-3},  {"UH", 1e-6}};

// ----------------------------------------------------------------------
// Header keywords
// ----------------------------------------------------------------------

enum HeaderKey {
  key_spef,
  key_design,
  key_date,
  key_vendor,
  key_program,
  key_version,
  key_design_flow,
  key_divider,
  key_delimiter,
  key_bus_delimiter,
  key_t_unit,
  key_c_unit,
  key_r_unit,
  key_l_unit,
  key_count
};

constexpr std::string_view kHeaderKeys[key_count] = {
    "*SPEF",    "*DESIGN",    "*DATE",          "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
    "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT",  "*R_UNIT",  "*L_UNIT"};

int header_key(std::string_view text) {
  for (int k = 0; k < key_count; ++k)
    if (kHeaderKeys[k] == text) return k;
  return -1;
}

// Constructs of the standard that this reader stops on
struct Unsupported {
  std::string_view keyword;
  std::string_view what;
};

constexpr Unsupported kUnsupported[] = {
    {"*R_NET",       "reduced nets"},
    {"*D_PNET",      "detailed power nets"},
    {"*R_PNET",      "reduced power nets"},
    {"*INDUC",       "inductance sections"},
    {"*POWER_NETS",  "power net lists"},
    {"*GROUND_NETS", "ground net lists"},
};

// Keywords that end a *CONN section
bool ends_connections(std::string_view text) {
  if (text == "*CAP" || text == "*RES" || text == "*END" || text == "*D_NET") return true;
  for (const auto& entry : kUnsupported)
    if (entry.keyword == text) return true;
  return false;
}

// ----------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------

struct MappedName {
  std::string name;
  int line = 0;
};

// A name as written (escaped, after *NAME_MAP) and where it was first seen
struct WrittenName {
  std::string text;
  int line = 0;
};

// Names of one scope (a net's nodes, the nets, the ports) by their
// unescaped form
using NameScope = std::unordered_map<std::string, WrittenName>;

class Reader {
 public:
  Reader(const std::string& path, std::string_view text) {
    spef_.path = path;
    tokens_ = tokenise(text, path, last_line_);
  }

  Spef run() {
    read_header();

    bool have_name_map = false;
    bool have_ports = false;
    while (!at_end()) {
      const Token& token = peek();
      if (!is_keyword(token)) fail(token.line, fmt::format("unexpected '{}' outside any section", token.text));

      if (token.text == "*NAME_MAP") {
        if (have_name_map) fail(token.line, "second *NAME_MAP");
        have_name_map = true;
        ++position_;
        read_name_map();
      } else if (token.text == "*PORTS") {
        if (have_ports) fail(token.line, "second *PORTS");
        have_ports = true;
        ++position_;
        read_ports();
      } else if (token.text == "*D_NET") {
        read_net();
      } else if (header_key(token.text) >= 0) {
        fail(token.line, fmt::format("{} after the header", token.text));
      } else {
        fail_keyword(token, "");
      }
    }
    return std::move(spef_);
  }

 private:
  // ------------------------------------------------------------------
  // Token access and errors
  // ------------------------------------------------------------------

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw SpefError(fmt::format("{}:{}: {}", spef_.path, line, message));
  }

  [[noreturn]] void fail_keyword(const Token& token, const std::string& where) const {
    for (const auto& entry : kUnsupported)
      if (entry.keyword == token.text)
        fail(token.line, fmt::format("{}{} is not supported by this reader ({})", token.text, where, entry.what));
    fail(token.line, fmt::format("unknown keyword {}{}", token.text, where));
  }

  [[noreturn]] void fail_truncated() const {
    if (open_net_)
      fail(last_line_, fmt::format("file ends inside *D_NET {} (line {}) without *END", open_net_->name,
                                   open_net_->line));
    fail(last_line_, "file ends early");
  }

  bool at_end() const { return position_ >= tokens_.size(); }
  const Token& peek() const { return tokens_[position_]; }

  // Next token, which must not be a keyword
  const Token& operand(const Token& key, const char* what) {
    if (at_end()) fail_truncated();
    const Token& token = peek();
    if (is_keyword(token)) fail(key.line, fmt::format("{} lacks {}", key.text, what));
    ++position_;
    return token;
  }

  double number(const Token& token, std::string_view what) const {
    double value = 0;
    if (token.quoted || !parse_number(std::string(token.text), value))
      fail(token.line, fmt::format("bad number '{}' for {}", token.text, what));
    return value;
  }

  char direction(const Token& token) const {
    if (!token.quoted && token.text.size() == 1 &&
        (token.text[0] == 'I' || token.text[0] == 'O' || token.text[0] == 'B'))
      return token.text[0];
    fail(token.line, fmt::format("bad direction '{}' (want I, O or B)", token.text));
  }

  char single_character(const Token& key) {
    const Token& token = operand(key, "a character");
    if (token.text.size() != 1) fail(token.line, fmt::format("{} takes one character, not '{}'", key.text, token.text));
    return token.text[0];
  }

  // Name map expansion (*12, *12:A), escapes kept
  std::string expand(const Token& token) const {
    const std::string_view text = token.text;
    if (token.quoted || text.empty() || text[0] != '*') return std::string(text);

    std::size_t digits = 1;
    while (digits < text.size() && std::isdigit(static_cast<unsigned char>(text[digits]))) ++digits;
    if (digits == 1) fail(token.line, fmt::format("'{}' is not a name", text));

    std::uint64_t index = 0;
    const auto parsed = std::from_chars(text.data() + 1, text.data() + digits, index);
    if (parsed.ec != std::errc()) fail(token.line, fmt::format("name index '{}' is out of range", text));
    const auto found = names_.find(index);
    if (found == names_.end()) fail(token.line, fmt::format("{} is not in *NAME_MAP", text.substr(0, digits)));

    std::string name = found->second.name;
    if (digits < text.size()) {
      if (text[digits] != spef_.delimiter || digits + 1 == text.size())
        fail(token.line, fmt::format("bad name reference '{}'", text));
      name.append(text.substr(digits));
    }
    return name;
  }

  // The unescaped name. Two names that are written differently but read
  // the same in one scope stop the read, because every later lookup would
  // take the first for the second.
  // Unescaped, with the file's bus brackets read as [ ]
  std::string name_form(std::string_view text) const {
    std::string name;
    name.reserve(text.size());
    for (std::size_t k = 0; k < text.size(); ++k) {
      if (text[k] == '\\' && k + 1 < text.size()) {
        name += text[++k];
        continue;
      }
      if (bus_open_ != '[' && text[k] == bus_open_) name += '[';
      else if (bus_open_ != '[' && text[k] == bus_close_) name += ']';
      else name += text[k];
    }
    return name;
  }

  std::size_t last_delimiter(std::string_view written) const {
    std::size_t split = std::string::npos;
    for (std::size_t k = 0; k < written.size(); ++k) {
      if (written[k] == '\\') {
        ++k;
        continue;
      }
      if (written[k] == spef_.delimiter) split = k;
    }
    return split;
  }

  // A node's last unescaped delimiter is read as ':', the delimiter that
  // the rest of the program names pins and nodes with
  std::string node_form(const std::string& written) const {
    if (spef_.delimiter == ':') return name_form(written);
    const std::size_t split = last_delimiter(written);
    if (split == std::string::npos) return name_form(written);
    return name_form(std::string_view(written).substr(0, split)) + ":" +
           name_form(std::string_view(written).substr(split + 1));
  }

  std::string scoped_name(const std::string& written, int line, NameScope& scope, std::string_view what,
                          bool node = false) const {
    std::string name = node ? node_form(written) : name_form(written);
    const auto found = scope.find(name);
    if (found == scope.end())
      scope.emplace(name, WrittenName{written, line});
    else if (found->second.text != written)
      fail(line, fmt::format("{} '{}' reads as {}, the same name as '{}' on line {}", what, written, name,
                             found->second.text, found->second.line));
    return name;
  }

  std::string node_name(const Token& token, NameScope& scope, std::string_view what) const {
    return scoped_name(expand(token), token.line, scope, what, true);
  }

  // ------------------------------------------------------------------
  // Header
  // ------------------------------------------------------------------

  double unit(const Token& key, const UnitName* begin, const UnitName* end) {
    const Token& multiplier_token = operand(key, "a multiplier");
    const double multiplier = number(multiplier_token, key.text);
    if (multiplier <= 0) fail(multiplier_token.line, fmt::format("{} multiplier must be positive", key.text));

    const Token& name = operand(key, "a unit");
    std::string known;
    for (const UnitName* entry = begin; entry != end; ++entry) {
      if (equal_nocase(name.text, entry->name)) return multiplier * entry->scale;
      known += known.empty() ? "" : ", ";
      known += entry->name;
    }
    fail(name.line, fmt::format("unknown unit '{}' for {} (want {})", name.text, key.text, known));
  }

  void read_header() {
    if (at_end() || peek().text != "*SPEF" || peek().quoted)
      fail(at_end() ? last_line_ : peek().line, "file does not begin with *SPEF");

    bool seen[key_count] = {};
    while (!at_end() && is_keyword(peek())) {
      const Token& key = peek();
      const int slot = header_key(key.text);
      if (slot < 0) break;
      if (seen[slot]) fail(key.line, fmt::format("second {}", key.text));
      seen[slot] = true;
      ++position_;

      switch (slot) {
        case key_design: {
          const Token& design = operand(key, "a name");
          spef_.design = design.quoted ? std::string(design.text) : unescape(design.text);
          break;
        }
        case key_design_flow:
          operand(key, "a quoted string");
          while (!at_end() && peek().quoted) ++position_;
          break;
        case key_divider:
          spef_.divider = single_character(key);
          break;
        case key_delimiter:
          spef_.delimiter = single_character(key);
          break;
        case key_bus_delimiter: {
          const Token& open = operand(key, "bus brackets");
          if (open.text.size() > 2) fail(open.line, fmt::format("bad *BUS_DELIMITER '{}'", open.text));
          bus_open_ = open.text[0];
          bus_close_ = open.text.size() == 2 ? open.text[1] : '\0';
          // the closing bracket may stand as its own token ("[ ]")
          if (open.text.size() == 1 && !at_end() && peek().text.size() == 1 &&
              std::string_view("]})>").find(peek().text[0]) != std::string_view::npos) {
            bus_close_ = peek().text[0];
            ++position_;
          }
          if (bus_open_ != '[' && bus_close_ == '\0')
            fail(open.line, fmt::format("*BUS_DELIMITER '{}' has no closing bracket; only a pair is read", open.text));
          break;
        }
        case key_t_unit:
          spef_.time_scale = unit(key, std::begin(kTimeUnits), std::end(kTimeUnits));
          break;
        case key_c_unit:
          spef_.capacitance_scale = unit(key, std::begin(kCapacitanceUnits), std::end(kCapacitanceUnits));
          break;
        case key_r_unit:
          spef_.resistance_scale = unit(key, std::begin(kResistanceUnits), std::end(kResistanceUnits));
          break;
        case key_l_unit:
          unit(key, std::begin(kInductanceUnits), std::end(kInductanceUnits));
          break;
        default:
          operand(key, "a value");
          break;
      }
    }

    // all four unit lines
    for (int slot : {key_t_unit, key_c_unit, key_r_unit, key_l_unit})
      if (!seen[slot])
        fail(at_end() ? last_line_ : peek().line, fmt::format("header lacks {}", kHeaderKeys[slot]));
  }

  // ------------------------------------------------------------------
  // Name map and ports
  // ------------------------------------------------------------------

  void read_name_map() {
    while (!at_end() && !is_keyword(peek())) {
      const Token& index_token = peek();
      ++position_;
      const std::string_view text = index_token.text;
      if (index_token.quoted || text.size() < 2 || text[0] != '*' || !is_integer(text.substr(1)))
        fail(index_token.line, fmt::format("bad *NAME_MAP index '{}'", text));

      std::uint64_t index = 0;
      const auto parsed = std::from_chars(text.data() + 1, text.data() + text.size(), index);
      if (parsed.ec != std::errc()) fail(index_token.line, fmt::format("name index '{}' is out of range", text));

      const Token& name = operand(index_token, "a name");
      const auto [entry, inserted] = names_.try_emplace(index, MappedName{std::string(name.text), index_token.line});
      if (!inserted)
        fail(index_token.line, fmt::format("{} is mapped twice (first at line {})", text, entry->second.line));
    }
  }

  // *C x y, *L load, *S slews and *D cell after a port or pin
  void read_attributes(SpefConnection* connection) {
    while (!at_end() && is_keyword(peek())) {
      const Token& key = peek();
      if (key.text == "*C") {
        ++position_;
        const double x = number(operand(key, "x"), "*C x");
        const double y = number(operand(key, "y"), "*C y");
        if (connection) {
          connection->has_xy = true;
          connection->x_um = x;
          connection->y_um = y;
        }
      } else if (key.text == "*L") {
        ++position_;
        const double load = number(operand(key, "a load"), "*L");
        if (connection) connection->load_farads = load * spef_.capacitance_scale;
      } else if (key.text == "*S") {
        ++position_;
        number(operand(key, "a rise slew"), "*S rise");
        number(operand(key, "a fall slew"), "*S fall");
        if (!at_end() && looks_like_value(peek())) {
          number(operand(key, "a threshold"), "*S threshold");
          number(operand(key, "a second threshold"), "*S threshold");
        }
      } else if (key.text == "*D") {
        ++position_;
        const std::string cell = unescape(expand(operand(key, "a cell name")));
        if (connection) connection->driving_cell = cell;
      } else {
        return;
      }
    }
  }

  void read_ports() {
    while (!at_end() && !is_keyword(peek())) {
      const Token& name = peek();
      ++position_;
      SpefPort port;
      port.name = scoped_name(expand(name), name.line, port_names_, "port");
      port.line = name.line;
      port.direction = direction(operand(name, "a direction"));
      read_attributes(nullptr);
      spef_.ports.push_back(std::move(port));
    }
  }

  // ------------------------------------------------------------------
  // Nets
  // ------------------------------------------------------------------

  void read_net() {
    const Token& key = peek();
    ++position_;
    SpefNet net;
    net.line = key.line;
    net.name = scoped_name(expand(operand(key, "a net name")), key.line, net_names_, "net");
    open_net_ = &net;
    net.total_farads = number(operand(key, "a total capacitance"), "the net total") * spef_.capacitance_scale;

    const auto [first, inserted] = net_index_.try_emplace(net.name, spef_.nets.size());
    if (!inserted)
      fail(key.line, fmt::format("net {} is declared twice (first at line {})", net.name,
                                 spef_.nets[first->second].line));
    NameScope nodes;

    const std::string where = fmt::format(" in *D_NET {}", net.name);
    int stage = 0;
    while (true) {
      if (at_end()) fail_truncated();
      const Token& token = peek();
      if (!is_keyword(token)) fail(token.line, fmt::format("unexpected '{}'{}", token.text, where));
      if (token.text == "*END") {
        ++position_;
        break;
      }
      if (token.text == "*D_NET")
        fail(token.line, fmt::format("*D_NET {} (line {}) has no *END before the next *D_NET", net.name, net.line));

      const int section = token.text == "*CONN" ? 1 : token.text == "*CAP" ? 2 : token.text == "*RES" ? 3 : 0;
      if (section == 0) fail_keyword(token, where);
      if (section <= stage) fail(token.line, fmt::format("{} repeated or out of order{}", token.text, where));
      stage = section;
      ++position_;

      if (section == 1) read_connections(net, nodes);
      if (section == 2) read_capacitors(net, nodes);
      if (section == 3) read_resistors(net, nodes);
    }

    open_net_ = nullptr;
    spef_.nets.push_back(std::move(net));
  }

  void read_connections(SpefNet& net, NameScope& nodes) {
    while (!at_end()) {
      const Token& key = peek();
      if (!is_keyword(key)) fail(key.line, fmt::format("unexpected '{}' in *CONN of {}", key.text, net.name));

      if (key.text == "*P" || key.text == "*I") {
        ++position_;
        SpefConnection connection;
        connection.line = key.line;
        const std::string written = expand(operand(key, "a name"));
        connection.name = scoped_name(written, key.line, nodes, "node", true);
        if (key.text == "*P") {
          connection.kind = SpefConnection::Kind::port;
          connection.pin = connection.name;
        } else {
          split_pin(connection, written, key.line);
        }
        connection.direction = direction(operand(key, "a direction"));
        read_attributes(&connection);
        net.connections.push_back(std::move(connection));
      } else if (key.text == "*N") {
        ++position_;
        SpefNodeCoordinate coordinate;
        coordinate.line = key.line;
        coordinate.node = scoped_name(expand(operand(key, "a node name")), key.line, nodes, "node", true);
        if (at_end()) fail_truncated();
        if (peek().text != "*C") fail(key.line, fmt::format("*N {} lacks *C x y", coordinate.node));
        const Token& coordinate_key = peek();
        ++position_;
        coordinate.x_um = number(operand(coordinate_key, "x"), "*C x");
        coordinate.y_um = number(operand(coordinate_key, "y"), "*C y");
        net.coordinates.push_back(std::move(coordinate));
      } else if (ends_connections(key.text)) {
        return;
      } else {
        fail(key.line, fmt::format("unknown *CONN entry {} in *D_NET {}", key.text, net.name));
      }
    }
  }

  // Instance and pin split at the last delimiter that is not escaped,
  // then each unescaped
  void split_pin(SpefConnection& connection, const std::string& written, int line) const {
    const std::size_t split = last_delimiter(written);
    if (split == std::string::npos || split == 0 || split + 1 == written.size())
      fail(line, fmt::format("instance pin '{}' is not instance{}pin", written, spef_.delimiter));
    connection.instance = name_form(std::string_view(written).substr(0, split));
    connection.pin = name_form(std::string_view(written).substr(split + 1));
  }

  // ------------------------------------------------------------------
  // *CAP and *RES entries
  // ------------------------------------------------------------------

  // An entry may run over several lines. A short entry takes the next
  // entry's id as its value and leaves a stray token where an id should
  // be, so an entry that spanned lines takes the blame for a bad id.
  struct EntrySpan {
    int first_line = 0;
    int last_line = 0;
  };

  const Token* entry_id(const EntrySpan& previous, const char* section) {
    if (at_end() || is_keyword(peek())) return nullptr;
    const Token& id = peek();
    if (id.quoted || !is_integer(id.text)) {
      const int line = previous.first_line != previous.last_line ? previous.first_line : id.line;
      fail(line, fmt::format("{} entry has the wrong field count ('{}' where an id should begin)", section, id.text));
    }
    ++position_;
    return &id;
  }

  const Token& entry_field(const Token& id, const char* section, bool want_value) {
    if (at_end()) fail_truncated();
    const Token& token = peek();
    if (is_keyword(token) || token.quoted || looks_like_value(token) != want_value)
      fail(id.line, fmt::format("{} entry {} has the wrong field count", section, id.text));
    ++position_;
    return token;
  }

  void read_capacitors(SpefNet& net, NameScope& nodes) {
    EntrySpan previous;
    while (const Token* id = entry_id(previous, "*CAP")) {
      SpefCapacitor capacitor;
      capacitor.id = std::string(id->text);
      capacitor.line = id->line;
      capacitor.node1 = node_name(entry_field(*id, "*CAP", false), nodes, "node");

      if (at_end()) fail_truncated();
      const Token* value = &peek();
      if (!looks_like_value(*value)) {
        capacitor.node2 = node_name(entry_field(*id, "*CAP", false), nodes, "node");
        value = &entry_field(*id, "*CAP", true);
      } else {
        ++position_;
      }
      capacitor.farads = number(*value, "*CAP") * spef_.capacitance_scale;

      if (capacitor.coupling()) ++spef_.coupling_capacitors;
      previous = {id->line, value->line};
      net.capacitors.push_back(std::move(capacitor));
    }
  }

  void read_resistors(SpefNet& net, NameScope& nodes) {
    EntrySpan previous;
    while (const Token* id = entry_id(previous, "*RES")) {
      SpefResistor resistor;
      resistor.id = std::string(id->text);
      resistor.line = id->line;
      resistor.node1 = node_name(entry_field(*id, "*RES", false), nodes, "node");
      resistor.node2 = node_name(entry_field(*id, "*RES", false), nodes, "node");
      const Token& value = entry_field(*id, "*RES", true);
      resistor.ohms = number(value, "*RES") * spef_.resistance_scale;

      previous = {id->line, value.line};
      net.resistors.push_back(std::move(resistor));
    }
  }

  Spef spef_;
  std::vector<Token> tokens_;
  std::size_t position_ = 0;
  int last_line_ = 1;
  std::unordered_map<std::uint64_t, MappedName> names_;
  char bus_open_ = '[';
  char bus_close_ = ']';
  std::unordered_map<std::string, std::size_t> net_index_;
  NameScope net_names_;
  NameScope port_names_;
  const SpefNet* open_net_ = nullptr;
};

}  // namespace

// ----------------------------------------------------------------------
// Entry points
// ----------------------------------------------------------------------

const SpefNet* Spef::find_net(const std::string& name) const {
  for (const auto& net : nets)
    if (net.name == name) return &net;
  return nullptr;
}

Spef read_spef(const std::string& path) {
  std::error_code error;
  if (std::filesystem::is_directory(path, error))
    throw SpefError(fmt::format("{}:0: is a folder, not a SPEF file", path));

  std::ifstream in(path, std::ios::binary);
  if (!in) throw SpefError(fmt::format("{}:0: cannot open the SPEF file", path));
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  if (in.bad()) throw SpefError(fmt::format("{}:0: read error", path));

  return Reader(path, text).run();
}

}  // namespace olct
