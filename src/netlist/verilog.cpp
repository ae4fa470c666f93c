// ----------------------------------------------------------------------
// verilog.cpp: structural Verilog reader
// ----------------------------------------------------------------------
#include "netlist/verilog.hpp"

#include <cctype>
#include <cerrno>
#include <cstring>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include <fmt/format.h>

namespace olct {
namespace {

// ----------------------------------------------------------------------
// Tokens
// ----------------------------------------------------------------------

enum class Kind { name, literal, punct, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  bool escaped = false;
  int line = 0;
};

bool is_name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool is_name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; }
bool is_space(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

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

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw NetlistError(fmt::format("{}:{}: {}", path_, line, message));
  }

 private:
  // Block comment or attribute
  void skip_block(const char* close, const std::string& what) {
    const int start = line_;
    const std::size_t found = text_.find(close, pos_ + 2);
    if (found == std::string::npos) fail(start, fmt::format("{} is not closed", what));
    for (std::size_t k = pos_; k < found; ++k)
      if (text_[k] == '\n') ++line_;
    pos_ = found + std::strlen(close);
  }

  void skip_space() {
    while (pos_ < text_.size()) {
      const char c = text_[pos_];
      const char after = pos_ + 1 < text_.size() ? text_[pos_ + 1] : '\0';
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (is_space(c)) {
        ++pos_;
      } else if (c == '/' && after == '/') {
        while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
      } else if (c == '/' && after == '*') {
        skip_block("*/", "comment");
      } else if (c == '(' && after == '*' && (pos_ + 2 >= text_.size() || text_[pos_ + 2] != ')')) {
        // Attribute instances carry no connectivity
        skip_block("*)", "attribute (* ... *)");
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
    const std::size_t start = pos_;
    if (c == '\\') {
      ++pos_;
      while (pos_ < text_.size() && !is_space(text_[pos_])) ++pos_;
      if (pos_ == start + 1) fail(line_, "escaped identifier is empty");
      token.kind = Kind::name;
      token.escaped = true;
      token.text = text_.substr(start + 1, pos_ - start - 1);
      return token;
    }
    if (is_name_start(c)) {
      while (pos_ < text_.size() && is_name_char(text_[pos_])) ++pos_;
      token.kind = Kind::name;
      token.text = text_.substr(start, pos_ - start);
      return token;
    }
    if (std::isdigit(static_cast<unsigned char>(c)) || c == '\'') {
      while (pos_ < text_.size() && (is_name_char(text_[pos_]) || text_[pos_] == '\'')) ++pos_;
      token.kind = Kind::literal;
      token.text = text_.substr(start, pos_ - start);
      return token;
    }
    token.kind = Kind::punct;
    token.text = c;
    ++pos_;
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

bool is_keyword(const Token& token, const char* word) {
  return token.kind == Kind::name && !token.escaped && token.text == word;
}

bool is_direction(const Token& token) {
  return is_keyword(token, "input") || is_keyword(token, "output") || is_keyword(token, "inout");
}

std::string describe(const Token& token) {
  if (token.kind == Kind::end) return "the end of the file";
  return fmt::format("'{}{}'", token.escaped ? "\\" : "", token.text);
}

const std::set<std::string>& unsupported_keywords() {
  static const std::set<std::string> words = {
      "always",      "begin",       "case",        "defparam",    "end",         "for",
      "function",    "generate",    "genvar",      "if",          "initial",     "integer",
      "localparam",  "logic",       "macromodule", "parameter",   "primitive",   "real",
      "reg",         "signed",      "specify",     "supply0",     "supply1",     "task",
      "time",        "tri",         "wand",        "wor"};
  return words;
}

// ----------------------------------------------------------------------
// Module parser
// ----------------------------------------------------------------------

struct Use {
  std::string net;
  int line = 0;
};

class Parser {
 public:
  Parser(const std::string& path, const std::string& text, VerilogModule& module)
      : lexer_(path, text), module_(module) {}

  void parse() {
    const Token head = lexer_.next();
    if (head.kind == Kind::end) lexer_.fail(head.line, "holds no module");
    if (!is_keyword(head, "module"))
      lexer_.fail(head.line, fmt::format("expected module, found {}", describe(head)));
    module_line_ = head.line;
    module_.name = expect_name("module name");
    if (is_punct(lexer_.peek(), '(')) {
      lexer_.next();
      header_ports();
    }
    expect(';', "after the module header");

    while (!statement()) {
    }

    const Token tail = lexer_.next();
    if (is_keyword(tail, "module"))
      lexer_.fail(tail.line, fmt::format("second module after {}; one module per file is read", module_.name));
    if (tail.kind != Kind::end) lexer_.fail(tail.line, fmt::format("{} after endmodule", describe(tail)));

    check_ports();
    check_nets();
  }

 private:
  std::string expect_name(const std::string& what) {
    const Token token = lexer_.next();
    if (token.kind != Kind::name) lexer_.fail(token.line, fmt::format("expected {}, found {}", what, describe(token)));
    return token.text;
  }

  void expect(char c, const std::string& where) {
    const Token token = lexer_.next();
    if (!is_punct(token, c)) lexer_.fail(token.line, fmt::format("expected '{}' {}, found {}", c, where, describe(token)));
  }

  void header_ports() {
    if (is_punct(lexer_.peek(), ')')) {
      lexer_.next();
      return;
    }
    while (true) {
      const Token port = lexer_.next();
      if (is_direction(port))
        lexer_.fail(port.line, "ANSI port declarations in the module header are not supported; "
                               "list the port names and declare them in the body");
      if (port.kind != Kind::name)
        lexer_.fail(port.line, fmt::format("expected a port name, found {}", describe(port)));
      if (!header_.emplace(port.text, port.line).second)
        lexer_.fail(port.line, fmt::format("port {} is listed twice", port.text));
      header_order_.push_back(port.text);

      const Token separator = lexer_.next();
      if (is_punct(separator, ')')) return;
      if (!is_punct(separator, ','))
        lexer_.fail(separator.line, fmt::format("expected ',' or ')' in the port list, found {}", describe(separator)));
    }
  }

  // Returns true at endmodule
  bool statement() {
    const Token head = lexer_.next();
    if (head.kind == Kind::end)
      lexer_.fail(module_line_, fmt::format("module {} is not closed by endmodule", module_.name));
    if (is_keyword(head, "endmodule")) return true;
    if (is_direction(head)) {
      declaration(head);
      return false;
    }
    if (is_keyword(head, "wire")) {
      declaration(head);
      return false;
    }
    if (is_keyword(head, "assign")) lexer_.fail(head.line, "assign is not supported in a structural netlist");
    if (is_keyword(head, "module"))
      lexer_.fail(head.line, fmt::format("second module inside {}; one module per file is read", module_.name));
    if (head.kind == Kind::name && !head.escaped && unsupported_keywords().count(head.text))
      lexer_.fail(head.line, fmt::format("'{}' is not supported in a structural netlist", head.text));
    if (is_punct(head, '`')) lexer_.fail(head.line, "compiler directives are not supported");
    if (head.kind != Kind::name) lexer_.fail(head.line, fmt::format("unknown syntax at {}", describe(head)));
    instance(head);
    return false;
  }

  void declaration(const Token& head) {
    const bool port = head.text != "wire";
    if (port && is_keyword(lexer_.peek(), "wire")) lexer_.next();
    if (is_punct(lexer_.peek(), '['))
      lexer_.fail(lexer_.peek().line, "buses are not supported; declare scalar nets");

    while (true) {
      const Token name = lexer_.next();
      if (name.kind != Kind::name)
        lexer_.fail(name.line, fmt::format("expected a net name after {}, found {}", head.text, describe(name)));
      if (port) {
        if (!header_.count(name.text))
          lexer_.fail(name.line, fmt::format("{} is declared {} but is not in the port list", name.text, head.text));
        if (!directions_.emplace(name.text, VerilogPort{name.text, head.text, name.line}).second)
          lexer_.fail(name.line, fmt::format("port {} is declared twice", name.text));
      } else {
        if (!wire_lines_.emplace(name.text, name.line).second)
          lexer_.fail(name.line, fmt::format("wire {} is declared twice", name.text));
        wire_order_.push_back(name.text);
      }

      const Token separator = lexer_.next();
      if (is_punct(separator, ';')) return;
      if (is_punct(separator, '=')) lexer_.fail(separator.line, "net assignments are not supported");
      if (!is_punct(separator, ','))
        lexer_.fail(separator.line, fmt::format("expected ',' or ';' in the {} declaration, found {}", head.text,
                                                describe(separator)));
    }
  }

  void instance(const Token& cell) {
    VerilogInstance out;
    out.cell = cell.text;
    out.line = cell.line;
    if (is_punct(lexer_.peek(), '#'))
      lexer_.fail(lexer_.peek().line, fmt::format("parameters on instances of {} are not supported", cell.text));
    const Token name = lexer_.next();
    if (name.kind != Kind::name)
      lexer_.fail(name.line, fmt::format("unknown syntax: expected an instance name after {}, found {}", cell.text,
                                         describe(name)));
    out.name = name.text;
    if (is_punct(lexer_.peek(), '['))
      lexer_.fail(lexer_.peek().line, fmt::format("instance arrays are not supported ({})", out.name));
    expect('(', fmt::format("after instance {}", out.name));

    std::set<std::string> pins;
    if (is_punct(lexer_.peek(), ')')) {
      lexer_.next();
    } else {
      while (true) {
        const Token dot = lexer_.next();
        if (!is_punct(dot, '.'))
          lexer_.fail(dot.line, fmt::format("instance {} uses positional connections; only named connections "
                                            "(.PIN(net)) are read",
                                            out.name));
        const Token pin = lexer_.next();
        if (pin.kind != Kind::name)
          lexer_.fail(pin.line, fmt::format("expected a pin name after '.', found {}", describe(pin)));
        if (!pins.insert(pin.text).second)
          lexer_.fail(pin.line, fmt::format("pin {} of instance {} is connected twice", pin.text, out.name));
        expect('(', fmt::format("after .{}", pin.text));

        std::string net;
        const Token value = lexer_.next();
        if (value.kind == Kind::name) {
          net = value.text;
          if (is_punct(lexer_.peek(), '['))
            lexer_.fail(value.line, fmt::format("bit selects are not supported ({}[...])", net));
          expect(')', fmt::format("after the net of .{}", pin.text));
          uses_.push_back({net, value.line});
        } else if (value.kind == Kind::literal) {
          lexer_.fail(value.line, fmt::format("constant {} on pin {} of {} is not supported", value.text, pin.text,
                                              out.name));
        } else if (is_punct(value, '{')) {
          lexer_.fail(value.line, "concatenations are not supported");
        } else if (!is_punct(value, ')')) {
          lexer_.fail(value.line, fmt::format("unknown syntax in .{}( at {}", pin.text, describe(value)));
        }
        out.connections.emplace_back(pin.text, net);

        const Token separator = lexer_.next();
        if (is_punct(separator, ')')) break;
        if (!is_punct(separator, ','))
          lexer_.fail(separator.line, fmt::format("expected ',' or ')' in the connections of {}, found {}", out.name,
                                                  describe(separator)));
      }
    }
    expect(';', fmt::format("after instance {}", out.name));

    if (!instance_lines_.emplace(out.name, out.line).second)
      lexer_.fail(out.line, fmt::format("instance {} is given twice (first at line {})", out.name,
                                        instance_lines_.at(out.name)));
    module_.instances.push_back(std::move(out));
  }

  void check_ports() {
    for (const auto& name : header_order_) {
      auto found = directions_.find(name);
      if (found == directions_.end())
        lexer_.fail(header_.at(name), fmt::format("port {} has no input, output or inout declaration", name));
      module_.ports.push_back(found->second);
    }
    for (const auto& name : wire_order_)
      if (!header_.count(name)) module_.wires.push_back(name);
  }

  void check_nets() {
    for (const auto& use : uses_)
      if (!header_.count(use.net) && !wire_lines_.count(use.net))
        lexer_.fail(use.line, fmt::format("net {} is neither a port nor a declared wire", use.net));
  }

  Lexer lexer_;
  VerilogModule& module_;
  int module_line_ = 0;
  std::map<std::string, int> header_;
  std::vector<std::string> header_order_;
  std::map<std::string, VerilogPort> directions_;
  std::map<std::string, int> wire_lines_;
  std::vector<std::string> wire_order_;
  std::map<std::string, int> instance_lines_;
  std::vector<Use> uses_;
};

}  // namespace

VerilogModule read_verilog(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw NetlistError(fmt::format("{}:0: cannot open: {}", path, std::strerror(errno)));
  std::ostringstream buffer;
  buffer << in.rdbuf();
  const std::string text = buffer.str();

  VerilogModule module;
  module.path = path;
  Parser parser(path, text, module);
  parser.parse();
  return module;
}

}  // namespace olct
