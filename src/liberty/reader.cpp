// ----------------------------------------------------------------------
// reader.cpp: Liberty group reader, cells and pins
// ----------------------------------------------------------------------
#include "liberty/reader.hpp"

#include <zlib.h>

#include <cerrno>
#include <cstring>
#include <fstream>
#include <sstream>
#include <utility>

#include <fmt/format.h>

#include "util/number.hpp"

namespace olct {

const std::string* LibertyGroup::attribute(const std::string& name) const {
  auto found = simple.find(name);
  return found == simple.end() ? nullptr : &found->second;
}

bool LibertyTiming::combinational() const {
  return timing_type.empty() || timing_type == "combinational" || timing_type == "combinational_rise" ||
         timing_type == "combinational_fall";
}

bool LibertyPin::combinational_from(const std::string& input) const {
  for (const LibertyTiming& timing : timings)
    if (timing.related_pin == input && timing.combinational()) return true;
  return false;
}

const LibertyPin* LibertyCell::find_pin(const std::string& name) const {
  for (const auto& pin : pins)
    if (pin.name == name) return &pin;
  return nullptr;
}

const LibertyCell* LibertyLibrary::find_cell(const std::string& name) const {
  auto found = cells.find(name);
  return found == cells.end() ? nullptr : &found->second;
}

namespace {

// ----------------------------------------------------------------------
// File text
// ----------------------------------------------------------------------

bool ends_with(const std::string& text, const std::string& tail) {
  return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

std::string read_text(const std::string& path) {
  if (!ends_with(path, ".gz")) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw LibertyError(fmt::format("{}:0: cannot open: {}", path, std::strerror(errno)));
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
  }

  gzFile file = gzopen(path.c_str(), "rb");
  if (!file) throw LibertyError(fmt::format("{}:0: cannot open: {}", path, std::strerror(errno)));
  gzbuffer(file, 1 << 17);
  std::string text;
  char buffer[1 << 16];
  int count = 0;
  while ((count = gzread(file, buffer, sizeof buffer)) > 0) text.append(buffer, static_cast<std::size_t>(count));
  int code = Z_OK;
  const char* message = gzerror(file, &code);
  std::string reason = message ? message : "unknown";
  gzclose(file);
  if (count < 0 || (code != Z_OK && code != Z_STREAM_END))
    throw LibertyError(fmt::format("{}:0: gzip read error: {}", path, reason));
  return text;
}

// ----------------------------------------------------------------------
// Tokens
// ----------------------------------------------------------------------

enum class Kind { word, string, punct, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  int line = 0;
};

class Lexer {
 public:
  Lexer(const std::string& path, const std::string& text) : path_(path), text_(text) {}

  const Token& peek() {
    if (!has_peek_) {
      peeked_ = scan();
      has_peek_ = true;
    }
    return peeked_;
  }

  Token next() {
    peek();
    has_peek_ = false;
    return std::move(peeked_);
  }

  int line() const { return line_; }

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw LibertyError(fmt::format("{}:{}: {}", path_, line, message));
  }

 private:
  // A backslash joins lines even with spaces or a CR before the line end
  bool continuation_at(std::size_t at, std::size_t& after) const {
    std::size_t k = at + 1;
    while (k < text_.size() && (text_[k] == ' ' || text_[k] == '\t' || text_[k] == '\r')) ++k;
    if (k < text_.size() && text_[k] == '\n') {
      after = k + 1;
      return true;
    }
    return false;
  }

  void skip_space() {
    while (pos_ < text_.size()) {
      const char c = text_[pos_];
      std::size_t after = 0;
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
        ++pos_;
      } else if (c == '\\' && continuation_at(pos_, after)) {
        ++line_;
        pos_ = after;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        const int start = line_;
        const std::size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string::npos) fail(start, "comment is not closed");
        for (std::size_t k = pos_; k < close; ++k)
          if (text_[k] == '\n') ++line_;
        pos_ = close + 2;
      } else {
        return;
      }
    }
  }

  Token scan() {
    skip_space();
    Token token;
    token.line = line_;
    if (pos_ >= text_.size()) return token;

    const char c = text_[pos_];
    if (c == '"') {
      token.kind = Kind::string;
      ++pos_;
      while (true) {
        if (pos_ >= text_.size() || text_[pos_] == '\n') fail(token.line, "string is not closed on its line");
        const char s = text_[pos_];
        std::size_t after = 0;
        if (s == '"') {
          ++pos_;
          break;
        }
        if (s == '\\' && continuation_at(pos_, after)) {
          ++line_;
          pos_ = after;
          continue;
        }
        token.text += s;
        ++pos_;
      }
      return token;
    }

    if (c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',') {
      token.kind = Kind::punct;
      token.text = c;
      ++pos_;
      return token;
    }
    if (c == '\\') fail(line_, "stray backslash");

    token.kind = Kind::word;
    const std::size_t start = pos_;
    while (pos_ < text_.size()) {
      const char w = text_[pos_];
      if (w == ' ' || w == '\t' || w == '\r' || w == '\n' || w == '\f' || w == '\v' || w == '"' || w == '\\' ||
          w == '(' || w == ')' || w == '{' || w == '}' || w == ':' || w == ';' || w == ',')
        break;
      if (w == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') break;
      ++pos_;
    }
    token.text = text_.substr(start, pos_ - start);
    return token;
  }

  const std::string& path_;
  const std::string& text_;
  std::size_t pos_ = 0;
  int line_ = 1;
  Token peeked_;
  bool has_peek_ = false;
};

bool is_punct(const Token& token, char c) {
  return token.kind == Kind::punct && token.text.size() == 1 && token.text[0] == c;
}

std::string describe(const Token& token) {
  if (token.kind == Kind::end) return "the end of the file";
  if (token.kind == Kind::string) return fmt::format("\"{}\"", token.text);
  return fmt::format("'{}'", token.text);
}

// ----------------------------------------------------------------------
// Group parser
// ----------------------------------------------------------------------

// Pin values in the file's own capacitance unit, scaled once the whole file is read
struct RawPin {
  LibertyPin pin;
  bool has_capacitance = false;
  bool has_rise = false;
  bool has_fall = false;
};

struct Attribute {
  std::string value;
  int line = 0;
};

using AttributeLines = std::map<std::string, Attribute>;

class Parser {
 public:
  Parser(const std::string& path, const std::string& text, LibertyLibrary& library)
      : lexer_(path, text), library_(library) {}

  void parse_file() {
    const Token head = lexer_.next();
    if (head.kind == Kind::end) lexer_.fail(head.line, "holds no library group");
    if (head.kind != Kind::word || head.text != "library")
      lexer_.fail(head.line, fmt::format("expected a library group, found {}", describe(head)));
    LibertyGroup& root = library_.root;
    root.type = head.text;
    root.line = head.line;
    expect('(', "after library");
    root.args = arguments("library");
    expect('{', "after library (...)");
    if (root.args.size() != 1) lexer_.fail(root.line, "library group needs exactly one name");
    library_.name = root.args.front();
    parse_body(root, "", 1);

    const Token tail = lexer_.next();
    if (tail.kind != Kind::end)
      lexer_.fail(tail.line, fmt::format("{} after the end of the library group", describe(tail)));
  }

  void finish() {
    for (auto& [name, cell] : raw_cells_) {
      LibertyCell out;
      out.name = name;
      out.line = cell.line;
      out.sequential = cell.sequential;
      for (auto& raw : cell.pins) {
        LibertyPin pin = raw.pin;
        if ((raw.has_capacitance || raw.has_rise || raw.has_fall) && !have_unit_)
          lexer_.fail(cell.line, fmt::format("cell {} gives pin capacitances but the library has no "
                                             "capacitive_load_unit",
                                             name));
        pin.capacitance *= library_.capacitance_scale;
        pin.rise_capacitance = raw.has_rise ? pin.rise_capacitance * library_.capacitance_scale : pin.capacitance;
        pin.fall_capacitance = raw.has_fall ? pin.fall_capacitance * library_.capacitance_scale : pin.capacitance;
        out.pins.push_back(std::move(pin));
      }
      library_.cells.emplace(name, std::move(out));
    }
  }

 private:
  struct RawCell {
    std::vector<RawPin> pins;
    bool sequential = false;
    int line = 0;
  };

  void expect(char c, const std::string& where) {
    const Token token = lexer_.next();
    if (!is_punct(token, c)) lexer_.fail(token.line, fmt::format("expected '{}' {}, found {}", c, where, describe(token)));
  }

  // Arguments after '(' up to and including ')'
  std::vector<std::string> arguments(const std::string& owner) {
    std::vector<std::string> args;
    if (is_punct(lexer_.peek(), ')')) {
      lexer_.next();
      return args;
    }
    while (true) {
      const Token value = lexer_.next();
      if (value.kind != Kind::word && value.kind != Kind::string)
        lexer_.fail(value.line, fmt::format("expected an argument of {}, found {}", owner, describe(value)));
      args.push_back(value.text);
      const Token separator = lexer_.next();
      if (is_punct(separator, ')')) return args;
      if (!is_punct(separator, ','))
        lexer_.fail(separator.line,
                    fmt::format("expected ',' or ')' in the arguments of {}, found {}", owner, describe(separator)));
    }
  }

  struct Body {
    AttributeLines lines;
    std::vector<RawPin> pins;
  };

  static bool is_bus(const std::string& type) { return type == "bus" || type == "bundle"; }

  // depth counts the library group as 1
  Body parse_body(LibertyGroup& group, const std::string& parent_type, int depth) {
    Body body;

    while (true) {
      const Token name = lexer_.next();
      if (name.kind == Kind::end)
        lexer_.fail(group.line, fmt::format("group {} ({}) is not closed", group.type, joined(group.args)));
      if (is_punct(name, '}')) break;
      if (name.kind != Kind::word)
        lexer_.fail(name.line, fmt::format("expected an attribute or group name, found {}", describe(name)));

      const Token mark = lexer_.next();
      if (is_punct(mark, ':')) {
        simple_attribute(group, name, body.lines);
        continue;
      }
      if (!is_punct(mark, '('))
        lexer_.fail(mark.line, fmt::format("expected ':' or '(' after {}, found {}", name.text, describe(mark)));

      std::vector<std::string> args = arguments(name.text);
      const Token close = lexer_.next();
      if (is_punct(close, ';')) {
        complex_attribute(name, args);
        group.complex.emplace(name.text, std::move(args));
        continue;
      }
      if (!is_punct(close, '{'))
        lexer_.fail(name.line, fmt::format("missing ';' after {} (...)", name.text));
      if (depth >= liberty_nesting_limit)
        lexer_.fail(name.line, fmt::format("group nesting deeper than {} levels", liberty_nesting_limit));

      LibertyGroup child;
      child.type = name.text;
      child.args = std::move(args);
      child.line = name.line;
      Body inner = parse_body(child, group.type, depth + 1);
      if (child.type == "pin" && (group.type == "cell" || is_bus(group.type)))
        collect_pins(child, inner.lines, body.pins);
      if (is_bus(child.type) && group.type == "cell") {
        collect_pins(child, inner.lines, body.pins);
        const std::string direction = body.pins.back().pin.direction;
        for (auto& bit : inner.pins) {
          if (bit.pin.direction.empty()) bit.pin.direction = direction;
          add_pin(child.line, std::move(bit), body.pins);
        }
      }
      group.groups.push_back(std::move(child));
    }

    if (group.type == "cell" && parent_type == "library") add_cell(group, std::move(body.pins));
    return body;
  }

  void simple_attribute(LibertyGroup& group, const Token& name, AttributeLines& lines) {
    const Token value = lexer_.next();
    if (value.kind != Kind::word && value.kind != Kind::string)
      lexer_.fail(value.line, fmt::format("expected a value for {}, found {}", name.text, describe(value)));
    const Token end = lexer_.next();
    if (!is_punct(end, ';')) lexer_.fail(value.line, fmt::format("missing ';' after {} : {}", name.text, value.text));
    if (!group.simple.emplace(name.text, value.text).second)
      lexer_.fail(name.line, fmt::format("{} is given twice in {} ({})", name.text, group.type, joined(group.args)));
    lines[name.text] = {value.text, name.line};
  }

  void complex_attribute(const Token& name, const std::vector<std::string>& args) {
    if (name.text == "include_file") lexer_.fail(name.line, "include_file is not supported");
    if (name.text == "define" && args.size() != 3)
      lexer_.fail(name.line, fmt::format("define needs (attribute, group, type), found {} arguments", args.size()));
    if (name.text == "capacitive_load_unit") {
      double scale = 0;
      if (args.size() != 2 || !parse_number(args[0], scale) || !(scale > 0))
        lexer_.fail(name.line, "capacitive_load_unit needs (positive scale, unit)");
      if (args[1] == "pf")
        library_.capacitance_scale = scale * 1e-12;
      else if (args[1] == "ff")
        library_.capacitance_scale = scale * 1e-15;
      else
        lexer_.fail(name.line, fmt::format("capacitive_load_unit unit '{}' is neither pf nor ff", args[1]));
      have_unit_ = true;
    }
  }

  static std::string joined(const std::vector<std::string>& args) {
    std::string text;
    for (const auto& arg : args) text += (text.empty() ? "" : ", ") + arg;
    return text;
  }

  double number_of(const Attribute& attribute, const std::string& name) {
    double value = 0;
    if (!parse_number(attribute.value, value))
      lexer_.fail(attribute.line, fmt::format("cannot read '{}' of {} as a number", attribute.value, name));
    if (value < 0) lexer_.fail(attribute.line, fmt::format("{} is negative ({})", name, attribute.value));
    return value;
  }

  void add_pin(int line, RawPin raw, std::vector<RawPin>& pins) {
    for (const auto& seen : pins)
      if (seen.pin.name == raw.pin.name) lexer_.fail(line, fmt::format("pin {} is given twice", raw.pin.name));
    pins.push_back(std::move(raw));
  }

  // A pin group may name several pins, which share its attributes. A bus
  // or bundle is kept as one pin under its own name.
  void collect_pins(const LibertyGroup& group, const AttributeLines& lines, std::vector<RawPin>& pins) {
    if (group.args.empty()) lexer_.fail(group.line, fmt::format("{} group has no name", group.type));

    RawPin raw;
    if (auto found = lines.find("direction"); found != lines.end()) {
      const std::string& direction = found->second.value;
      if (direction != "input" && direction != "output" && direction != "inout" && direction != "internal")
        lexer_.fail(found->second.line, fmt::format("unknown pin direction '{}'", direction));
      raw.pin.direction = direction;
    }
    if (auto found = lines.find("clock"); found != lines.end()) {
      const std::string& clock = found->second.value;
      if (clock != "true" && clock != "false")
        lexer_.fail(found->second.line, fmt::format("clock must be true or false, found '{}'", clock));
      raw.pin.clock = clock == "true";
    }
    if (auto found = lines.find("capacitance"); found != lines.end()) {
      raw.pin.capacitance = number_of(found->second, "capacitance");
      raw.has_capacitance = true;
    }
    if (auto found = lines.find("rise_capacitance"); found != lines.end()) {
      raw.pin.rise_capacitance = number_of(found->second, "rise_capacitance");
      raw.has_rise = true;
    }
    if (auto found = lines.find("fall_capacitance"); found != lines.end()) {
      raw.pin.fall_capacitance = number_of(found->second, "fall_capacitance");
      raw.has_fall = true;
    }
    if (auto found = lines.find("function"); found != lines.end()) raw.pin.function = found->second.value;

    // Timing arcs, one a related pin
    for (const LibertyGroup& child : group.groups) {
      if (child.type != "timing") continue;
      const std::string* related = child.attribute("related_pin");
      if (!related) continue;
      LibertyTiming timing;
      if (const std::string* type = child.attribute("timing_type")) timing.timing_type = *type;
      if (const std::string* sense = child.attribute("timing_sense")) timing.timing_sense = *sense;
      timing.line = child.line;
      std::istringstream names(*related);
      while (names >> timing.related_pin) raw.pin.timings.push_back(timing);
    }

    for (const auto& name : group.args) {
      raw.pin.name = name;
      add_pin(group.line, raw, pins);
    }
  }

  void add_cell(const LibertyGroup& group, std::vector<RawPin> pins) {
    if (group.args.size() != 1) lexer_.fail(group.line, "cell group needs exactly one name");
    RawCell cell;
    cell.pins = std::move(pins);
    cell.line = group.line;
    for (const auto& child : group.groups)
      if (child.type == "ff" || child.type == "latch" || child.type == "ff_bank" || child.type == "latch_bank")
        cell.sequential = true;
    if (!raw_cells_.emplace(group.args.front(), std::move(cell)).second)
      lexer_.fail(group.line, fmt::format("cell {} is given twice", group.args.front()));
  }

  Lexer lexer_;
  LibertyLibrary& library_;
  std::map<std::string, RawCell> raw_cells_;
  bool have_unit_ = false;
};

}  // namespace

LibertyLibrary read_liberty(const std::string& path) {
  const std::string text = read_text(path);
  LibertyLibrary library;
  library.path = path;
  Parser parser(path, text, library);
  parser.parse_file();
  parser.finish();
  return library;
}

}  // namespace olct
