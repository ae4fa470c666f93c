// ----------------------------------------------------------------------
// verilog.cpp: structural Verilog reader
// ----------------------------------------------------------------------
#include "netlist/verilog.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdint>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <utility>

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
// Constants
// ----------------------------------------------------------------------

constexpr long long kMaxWidth = 65536;       // bits of one bus or constant
constexpr long long kMaxIndex = 2147483647;  // largest bus index

bool all_digits(const std::string& text) {
  return !text.empty() &&
         std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
}

bool is_constant_net(const std::string& name) { return name == "1'b0" || name == "1'b1" || name == "1'bx"; }

// Decimal digits as bits, MSB first
std::string decimal_bits(const std::string& digits) {
  std::vector<std::uint32_t> limbs{0};
  for (char c : digits) {
    std::uint64_t carry = static_cast<std::uint64_t>(c - '0');
    for (std::uint32_t& limb : limbs) {
      const std::uint64_t product = std::uint64_t{limb} * 10 + carry;
      limb = static_cast<std::uint32_t>(product);
      carry = product >> 32;
    }
    if (carry) limbs.push_back(static_cast<std::uint32_t>(carry));
  }
  std::string bits;
  for (auto limb = limbs.rbegin(); limb != limbs.rend(); ++limb)
    for (int k = 31; k >= 0; --k) bits += ((*limb >> k) & 1u) ? '1' : '0';
  return bits;
}

// Sized constant (4'b01x1, 2'h3, 8'd200) as 0, 1 and x, MSB first
std::string constant_bits(const Lexer& lexer, const Token& token) {
  const std::string& text = token.text;
  const auto malformed = [&] { lexer.fail(token.line, fmt::format("malformed constant {}", text)); };
  const auto floating = [&] {
    lexer.fail(token.line, fmt::format("constant {} holds a z bit; only 0, 1 and x are read", text));
  };

  // Size
  const std::size_t tick = text.find('\'');
  if (tick == std::string::npos || tick == 0)
    lexer.fail(token.line, fmt::format("constant {} has no size; write it sized, as in 1'b0", text));
  const std::string size_text = text.substr(0, tick);
  if (!all_digits(size_text)) malformed();
  if (size_text.size() > 6 || std::stoll(size_text) > kMaxWidth)
    lexer.fail(token.line, fmt::format("constant {} is wider than {} bits", text, kMaxWidth));
  const auto size = static_cast<std::size_t>(std::stoll(size_text));
  if (size == 0) malformed();

  // Base and digits
  std::size_t at = tick + 1;
  if (at < text.size() && (text[at] == 's' || text[at] == 'S')) ++at;
  if (at + 1 >= text.size() || text[at + 1] == '_') malformed();
  const char base = static_cast<char>(std::tolower(static_cast<unsigned char>(text[at])));
  std::string digits;
  for (++at; at < text.size(); ++at)
    if (text[at] != '_') digits += static_cast<char>(std::tolower(static_cast<unsigned char>(text[at])));

  std::string bits;
  if (base == 'd') {
    if (digits == "z") floating();
    if (digits == "x") {
      bits = "x";
    } else {
      if (!all_digits(digits)) malformed();
      digits.erase(0, std::min(digits.find_first_not_of('0'), digits.size() - 1));
      if (digits.size() > size / 3 + 1)
        lexer.fail(token.line, fmt::format("constant {} does not fit in {} bits", text, size));
      bits = decimal_bits(digits);
    }
  } else {
    const int width = base == 'b' ? 1 : base == 'o' ? 3 : base == 'h' ? 4 : 0;
    if (width == 0) malformed();
    for (char c : digits) {
      if (c == 'x') {
        bits.append(static_cast<std::size_t>(width), 'x');
        continue;
      }
      if (c == 'z' || c == '?') floating();
      int value = 0;
      if (std::isdigit(static_cast<unsigned char>(c)))
        value = c - '0';
      else if (c >= 'a' && c <= 'f')
        value = c - 'a' + 10;
      else
        malformed();
      if (value >= (1 << width)) malformed();
      for (int k = width - 1; k >= 0; --k) bits += ((value >> k) & 1) ? '1' : '0';
    }
  }

  // Verilog fills with x after a leading x and with 0 otherwise
  if (bits.size() < size) bits.insert(0, size - bits.size(), bits[0] == 'x' ? 'x' : '0');
  if (bits.size() > size) {
    const std::string dropped = bits.substr(0, bits.size() - size);
    if (dropped.find_first_not_of('0') != std::string::npos && dropped.find_first_not_of('x') != std::string::npos)
      lexer.fail(token.line, fmt::format("constant {} does not fit in {} bits", text, size));
    bits.erase(0, bits.size() - size);
  }
  return bits;
}

// ----------------------------------------------------------------------
// Nets and buses
// ----------------------------------------------------------------------

struct Range {
  bool bus = false;
  long long left = 0;
  long long right = 0;

  long long width() const { return bus ? std::llabs(left - right) + 1 : 1; }
  bool holds(long long index) const { return index >= std::min(left, right) && index <= std::max(left, right); }
  bool operator==(const Range& other) const {
    return bus == other.bus && left == other.left && right == other.right;
  }
  std::string text() const { return bus ? fmt::format("[{}:{}]", left, right) : "scalar"; }
};

// NAME[first] ... NAME[last]
std::vector<std::string> bit_names(const std::string& name, long long first, long long last) {
  std::vector<std::string> bits;
  const long long step = first > last ? -1 : 1;
  for (long long index = first;; index += step) {
    bits.push_back(fmt::format("{}[{}]", name, index));
    if (index == last) break;
  }
  return bits;
}

struct Declaration {
  std::string name;
  std::string kind;  // input, output, inout, wire
  Range range;
  int line = 0;
  long long order = 0;  // place of the first bit among all declared bits

  std::vector<std::string> bits() const {
    return range.bus ? bit_names(name, range.left, range.right) : std::vector<std::string>{name};
  }
};

struct NetBit {
  std::string direction;  // empty for a wire
  long long order = 0;
  int line = 0;
};

// A net, bus select or constant as written
struct Operand {
  std::string text;
  std::string name;      // empty for a constant
  std::string constant;  // bits, MSB first
  bool select = false;
  long long left = 0;
  long long right = 0;
  int line = 0;
};

using Expression = std::vector<Operand>;

struct PendingPin {
  std::string pin;
  bool open = false;
  Expression value;
  int line = 0;
};

struct PendingInstance {
  VerilogInstance head;
  std::vector<PendingPin> pins;
};

struct PendingAssign {
  Expression left;
  Expression right;
  int line = 0;
};

// What a set of nets joined by assign holds
struct Group {
  std::string constant;
  std::string input;
  std::string port;
};

// ----------------------------------------------------------------------
// Module parser
// ----------------------------------------------------------------------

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
    declare_bits();
    for (const auto& [assign, index] : statements_) {
      if (assign)
        join_assign(assigns_[index]);
      else
        connect(instances_[index]);
    }
    name_joined_nets();
  }

 private:
  using Complaint = std::function<std::string(const Token&)>;

  // --------------------------------------------------------------------
  // Tokens
  // --------------------------------------------------------------------

  std::string expect_name(const std::string& what) {
    const Token token = lexer_.next();
    if (token.kind != Kind::name) lexer_.fail(token.line, fmt::format("expected {}, found {}", what, describe(token)));
    return token.text;
  }

  void expect(char c, const std::string& where) {
    const Token token = lexer_.next();
    if (!is_punct(token, c)) lexer_.fail(token.line, fmt::format("expected '{}' {}, found {}", c, where, describe(token)));
  }

  Token net_name(const std::string& after) {
    const Token token = lexer_.next();
    if (token.kind != Kind::name)
      lexer_.fail(token.line, fmt::format("expected a net name after {}, found {}", after, describe(token)));
    if (!token.escaped && unsupported_keywords().count(token.text))
      lexer_.fail(token.line, fmt::format("'{}' is not supported in a structural netlist", token.text));
    if (is_punct(lexer_.peek(), '['))
      lexer_.fail(lexer_.peek().line, fmt::format("arrays are not supported ({})", token.text));
    return token;
  }

  long long index_value() {
    const Token token = lexer_.next();
    if (token.kind != Kind::literal || !all_digits(token.text))
      lexer_.fail(token.line, fmt::format("expected a bus index, found {}", describe(token)));
    const std::size_t first = std::min(token.text.find_first_not_of('0'), token.text.size() - 1);
    if (token.text.size() - first > 10 || std::stoll(token.text.substr(first)) > kMaxIndex)
      lexer_.fail(token.line, fmt::format("bus index {} is larger than {}", token.text, kMaxIndex));
    return std::stoll(token.text.substr(first));
  }

  Range optional_range() {
    Range range;
    if (!is_punct(lexer_.peek(), '[')) return range;
    const int line = lexer_.next().line;
    range.bus = true;
    range.left = index_value();
    expect(':', "in the bus range");
    range.right = index_value();
    expect(']', "after the bus range");
    if (range.width() > kMaxWidth)
      lexer_.fail(line, fmt::format("bus range {} is wider than {} bits", range.text(), kMaxWidth));
    return range;
  }

  // --------------------------------------------------------------------
  // Declarations
  // --------------------------------------------------------------------

  void header_ports() {
    if (is_punct(lexer_.peek(), ')')) {
      lexer_.next();
      return;
    }
    const bool ansi = is_direction(lexer_.peek());
    std::string direction;
    Range range;
    while (true) {
      if (is_direction(lexer_.peek())) {
        const Token head = lexer_.next();
        if (!ansi) lexer_.fail(head.line, "the port list mixes port names and ANSI port declarations");
        direction = head.text;
        if (is_keyword(lexer_.peek(), "wire")) lexer_.next();
        range = optional_range();
      }
      const Token port = ansi ? net_name(direction) : lexer_.next();
      if (port.kind != Kind::name)
        lexer_.fail(port.line, fmt::format("expected a port name, found {}", describe(port)));
      if (!header_.emplace(port.text, port.line).second)
        lexer_.fail(port.line, fmt::format("port {} is listed twice", port.text));
      header_order_.push_back(port.text);
      if (ansi) add_port(port, direction, range);

      const Token separator = lexer_.next();
      if (is_punct(separator, ')')) return;
      if (!is_punct(separator, ','))
        lexer_.fail(separator.line, fmt::format("expected ',' or ')' in the port list, found {}", describe(separator)));
    }
  }

  void add_port(const Token& name, const std::string& direction, const Range& range) {
    if (!directions_.emplace(name.text, Declaration{name.text, direction, range, name.line, next_order_}).second)
      lexer_.fail(name.line, fmt::format("port {} is declared twice", name.text));
    next_order_ += range.width();
  }

  // Returns true at endmodule
  bool statement() {
    const Token head = lexer_.next();
    if (head.kind == Kind::end)
      lexer_.fail(module_line_, fmt::format("module {} is not closed by endmodule", module_.name));
    if (is_keyword(head, "endmodule")) return true;
    if (is_direction(head) || is_keyword(head, "wire")) {
      declaration(head);
      return false;
    }
    if (is_keyword(head, "assign")) {
      assign();
      return false;
    }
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
    const Range range = optional_range();

    while (true) {
      const Token name = net_name(head.text);
      if (port) {
        if (!header_.count(name.text))
          lexer_.fail(name.line, fmt::format("{} is declared {} but is not in the port list", name.text, head.text));
        add_port(name, head.text, range);
      } else {
        if (!wires_.emplace(name.text, Declaration{name.text, "wire", range, name.line, next_order_}).second)
          lexer_.fail(name.line, fmt::format("wire {} is declared twice", name.text));
        wire_order_.push_back(name.text);
        next_order_ += range.width();
      }

      const Token separator = lexer_.next();
      if (is_punct(separator, ';')) return;
      if (is_punct(separator, '=')) lexer_.fail(separator.line, "net assignments are not supported");
      if (!is_punct(separator, ','))
        lexer_.fail(separator.line, fmt::format("expected ',' or ';' in the {} declaration, found {}", head.text,
                                                describe(separator)));
    }
  }

  // --------------------------------------------------------------------
  // Net expressions
  // --------------------------------------------------------------------

  // A net, bus select, constant or concatenation, appended to the expression
  void operand(Expression& out, const Complaint& complaint) {
    const Token token = lexer_.next();
    if (is_punct(token, '{')) {
      concatenation(token, out, complaint);
      return;
    }
    if (token.kind == Kind::literal) {
      out.push_back(constant_operand(token));
      return;
    }
    if (token.kind != Kind::name) lexer_.fail(token.line, complaint(token));

    Operand net;
    net.text = net.name = token.text;
    net.line = token.line;
    if (is_punct(lexer_.peek(), '[')) {
      lexer_.next();
      net.select = true;
      net.left = net.right = index_value();
      if (is_punct(lexer_.peek(), ':')) {
        lexer_.next();
        net.right = index_value();
        net.text += fmt::format("[{}:{}]", net.left, net.right);
      } else {
        net.text += fmt::format("[{}]", net.left);
      }
      expect(']', fmt::format("after the select of {}", net.name));
    }
    out.push_back(std::move(net));
  }

  void concatenation(const Token& open, Expression& out, const Complaint& complaint) {
    if (is_punct(lexer_.peek(), '}')) lexer_.fail(open.line, "concatenation {} is empty");
    while (true) {
      if (lexer_.peek().kind == Kind::literal) {
        const Token literal = lexer_.next();
        if (is_punct(lexer_.peek(), '{'))
          lexer_.fail(literal.line,
                      fmt::format("replication {{{}{{...}}}} is not supported; write the bits out", literal.text));
        out.push_back(constant_operand(literal));
      } else {
        operand(out, complaint);
      }
      const Token separator = lexer_.next();
      if (is_punct(separator, '}')) return;
      if (!is_punct(separator, ',')) lexer_.fail(separator.line, complaint(separator));
    }
  }

  Operand constant_operand(const Token& token) {
    Operand constant;
    constant.text = token.text;
    constant.constant = constant_bits(lexer_, token);
    constant.line = token.line;
    return constant;
  }

  // --------------------------------------------------------------------
  // Instances and assigns
  // --------------------------------------------------------------------

  void instance(const Token& cell) {
    PendingInstance out;
    out.head.cell = cell.text;
    out.head.line = cell.line;
    if (is_punct(lexer_.peek(), '#'))
      lexer_.fail(lexer_.peek().line, fmt::format("parameters on instances of {} are not supported", cell.text));
    const Token name = lexer_.next();
    if (name.kind != Kind::name)
      lexer_.fail(name.line, fmt::format("unknown syntax: expected an instance name after {}, found {}", cell.text,
                                         describe(name)));
    out.head.name = name.text;
    if (is_punct(lexer_.peek(), '['))
      lexer_.fail(lexer_.peek().line, fmt::format("instance arrays are not supported ({})", name.text));
    expect('(', fmt::format("after instance {}", name.text));

    std::set<std::string> pins;
    if (is_punct(lexer_.peek(), ')')) {
      lexer_.next();
    } else {
      while (true) {
        const Token dot = lexer_.next();
        if (!is_punct(dot, '.'))
          lexer_.fail(dot.line, fmt::format("instance {} uses positional connections; only named connections "
                                            "(.PIN(net)) are read",
                                            name.text));
        const Token pin = lexer_.next();
        if (pin.kind != Kind::name)
          lexer_.fail(pin.line, fmt::format("expected a pin name after '.', found {}", describe(pin)));
        if (!pins.insert(pin.text).second)
          lexer_.fail(pin.line, fmt::format("pin {} of instance {} is connected twice", pin.text, name.text));
        expect('(', fmt::format("after .{}", pin.text));

        PendingPin connection;
        connection.pin = pin.text;
        connection.line = pin.line;
        if (is_punct(lexer_.peek(), ')')) {
          lexer_.next();
          connection.open = true;
        } else {
          operand(connection.value, [&](const Token& token) {
            return fmt::format("unknown syntax in .{}( at {}", pin.text, describe(token));
          });
          expect(')', fmt::format("after the net of .{}", pin.text));
        }
        out.pins.push_back(std::move(connection));

        const Token separator = lexer_.next();
        if (is_punct(separator, ')')) break;
        if (!is_punct(separator, ','))
          lexer_.fail(separator.line, fmt::format("expected ',' or ')' in the connections of {}, found {}", name.text,
                                                  describe(separator)));
      }
    }
    expect(';', fmt::format("after instance {}", name.text));

    if (!instance_lines_.emplace(name.text, cell.line).second)
      lexer_.fail(cell.line, fmt::format("instance {} is given twice (first at line {})", name.text,
                                         instance_lines_.at(name.text)));
    statements_.emplace_back(false, instances_.size());
    instances_.push_back(std::move(out));
  }

  void assign() {
    const Complaint left_complaint = [](const Token& token) {
      return fmt::format("unknown syntax on the left side of assign at {}", describe(token));
    };
    const Complaint right_complaint = [](const Token& token) {
      return fmt::format("assign of an expression is not supported (found {})", describe(token));
    };
    while (true) {
      PendingAssign item;
      item.line = lexer_.peek().line;
      operand(item.left, left_complaint);
      for (const Operand& part : item.left)
        if (part.name.empty())
          lexer_.fail(part.line, fmt::format("constant {} on the left side of assign", part.text));
      expect('=', "in assign");
      operand(item.right, right_complaint);
      statements_.emplace_back(true, assigns_.size());
      assigns_.push_back(std::move(item));

      const Token separator = lexer_.next();
      if (is_punct(separator, ';')) return;
      if (!is_punct(separator, ',')) lexer_.fail(separator.line, right_complaint(separator));
    }
  }

  // --------------------------------------------------------------------
  // Checks after endmodule
  // --------------------------------------------------------------------

  void check_ports() {
    for (const auto& name : header_order_) {
      auto found = directions_.find(name);
      if (found == directions_.end())
        lexer_.fail(header_.at(name), fmt::format("port {} has no input, output or inout declaration", name));
      const Declaration& port = found->second;
      for (const std::string& bit : port.bits()) module_.ports.push_back({bit, port.kind, port.line});
    }

    // A port may be declared a wire again with the same range
    for (const auto& name : wire_order_) {
      const Declaration& wire = wires_.at(name);
      auto port = directions_.find(name);
      if (port == directions_.end()) {
        for (std::string& bit : wire.bits()) module_.wires.push_back(std::move(bit));
      } else if (!(port->second.range == wire.range)) {
        lexer_.fail(wire.line, fmt::format("wire {} is declared {} but port {} is {}", name, wire.range.text(), name,
                                           port->second.range.text()));
      }
    }
  }

  // Escaped names may hold brackets, so a bus bit can meet a scalar of its name
  void declare_bits() {
    std::vector<const Declaration*> declarations;
    for (const auto& [name, port] : directions_) declarations.push_back(&port);
    for (const auto& [name, wire] : wires_)
      if (!header_.count(name)) declarations.push_back(&wire);
    std::sort(declarations.begin(), declarations.end(),
              [](const Declaration* a, const Declaration* b) { return a->order < b->order; });

    for (const Declaration* declaration : declarations) {
      nets_.emplace(declaration->name, declaration);
      long long order = declaration->order;
      const std::string direction = declaration->kind == "wire" ? "" : declaration->kind;
      for (const std::string& bit : declaration->bits()) {
        auto [found, fresh] = bits_.emplace(bit, NetBit{direction, order++, declaration->line});
        if (!fresh)
          lexer_.fail(declaration->line,
                      fmt::format("two nets named {} (lines {} and {})", bit, found->second.line, declaration->line));
      }
    }
  }

  // Bits of an expression, MSB first
  std::vector<std::string> bits_of(const Expression& expression) {
    std::vector<std::string> bits;
    for (const Operand& operand : expression) {
      if (operand.name.empty()) {
        for (char bit : operand.constant) {
          std::string name = std::string("1'b") + bit;
          module_.constants.insert(name);
          bits.push_back(std::move(name));
        }
        continue;
      }

      auto found = nets_.find(operand.name);
      if (found == nets_.end())
        lexer_.fail(operand.line, fmt::format("net {} is neither a port nor a declared wire", operand.name));
      const Declaration& net = *found->second;
      if (!operand.select) {
        for (std::string& bit : net.bits()) bits.push_back(std::move(bit));
        continue;
      }

      if (!net.range.bus)
        lexer_.fail(operand.line, fmt::format("select {} on scalar net {}", operand.text, net.name));
      for (long long index : {operand.left, operand.right})
        if (!net.range.holds(index))
          lexer_.fail(operand.line,
                      fmt::format("{} is outside the range {} of bus {}", operand.text, net.range.text(), net.name));
      if (operand.left != operand.right && (operand.left > operand.right) != (net.range.left > net.range.right))
        lexer_.fail(operand.line,
                    fmt::format("{} runs against the range {} of bus {}", operand.text, net.range.text(), net.name));
      for (std::string& bit : bit_names(net.name, operand.left, operand.right)) bits.push_back(std::move(bit));
    }
    return bits;
  }

  void connect(const PendingInstance& pending) {
    VerilogInstance out = pending.head;
    std::set<std::string> pins;
    const auto add = [&](const std::string& pin, const std::string& net, int line) {
      if (!pins.insert(pin).second)
        lexer_.fail(line, fmt::format("pin {} of instance {} is connected twice", pin, out.name));
      out.connections.emplace_back(pin, net);
    };

    for (const PendingPin& pin : pending.pins) {
      if (pin.open) {
        add(pin.pin, "", pin.line);
        continue;
      }
      const std::vector<std::string> bits = bits_of(pin.value);
      if (bits.size() == 1) {
        add(pin.pin, bits[0], pin.line);
        continue;
      }
      for (std::size_t k = 0; k < bits.size(); ++k)
        add(fmt::format("{}[{}]", pin.pin, bits.size() - 1 - k), bits[k], pin.line);
    }
    module_.instances.push_back(std::move(out));
  }

  // --------------------------------------------------------------------
  // Nets joined by assign
  // --------------------------------------------------------------------

  void join_assign(const PendingAssign& item) {
    const std::vector<std::string> left = bits_of(item.left);
    const std::vector<std::string> right = bits_of(item.right);
    if (left.size() != right.size())
      lexer_.fail(item.line, fmt::format("assign widths differ: left side width {}, right side width {}",
                                         left.size(), right.size()));
    for (std::size_t k = 0; k < left.size(); ++k) join(left[k], right[k], item.line);
  }

  std::string root(const std::string& name) {
    if (!parent_.count(name)) {
      parent_.emplace(name, name);
      Group group;
      if (is_constant_net(name)) {
        group.constant = name;
      } else {
        const NetBit& net = bits_.at(name);
        if (net.direction == "input") group.input = name;
        if (!net.direction.empty()) group.port = name;
      }
      groups_.emplace(name, group);
      return name;
    }

    std::string top = name;
    while (parent_.at(top) != top) top = parent_.at(top);
    for (std::string at = name; at != top;) at = std::exchange(parent_.at(at), top);
    return top;
  }

  void join(const std::string& a, const std::string& b, int line) {
    const std::string first = root(a);
    const std::string second = root(b);
    if (first == second) return;
    Group& kept = groups_.at(first);
    const Group merged = groups_.at(second);

    if (!kept.constant.empty() && !merged.constant.empty())
      lexer_.fail(line, fmt::format("assign joins constants {} and {}", kept.constant, merged.constant));
    const std::string constant = kept.constant.empty() ? merged.constant : kept.constant;
    const std::string port = kept.port.empty() ? merged.port : kept.port;
    const std::string input = kept.input.empty() ? merged.input : kept.input;
    if (!constant.empty() && !input.empty())
      lexer_.fail(line, fmt::format("assign ties input port {} to constant {}", input, constant));
    if (!kept.input.empty() && !merged.input.empty())
      lexer_.fail(line, fmt::format("assign joins input ports {} and {}", kept.input, merged.input));

    kept.constant = constant;
    kept.port = port;
    if (kept.input.empty()) kept.input = merged.input;
    parent_.at(second) = first;
    groups_.erase(second);
  }

  // Input port, constant, other port, wire, each by declaration order. A
  // constant drives the output ports that Yosys ties to it, so it names the
  // net and the net stays in constants.
  std::pair<int, long long> rank(const std::string& name) const {
    if (is_constant_net(name)) return {1, 0};
    const NetBit& net = bits_.at(name);
    if (net.direction == "input") return {0, net.order};
    if (!net.direction.empty()) return {2, net.order};
    return {3, net.order};
  }

  long long order_of(const std::string& name) const { return is_constant_net(name) ? -1 : bits_.at(name).order; }

  void name_joined_nets() {
    std::vector<std::string> names;
    for (const auto& entry : parent_) names.push_back(entry.first);
    std::map<std::string, std::vector<std::string>> sets;
    for (const std::string& name : names) sets[root(name)].push_back(name);

    std::map<std::string, std::string> renamed;
    for (auto& [top, members] : sets) {
      if (members.size() < 2) continue;
      const std::string representative = *std::min_element(
          members.begin(), members.end(),
          [&](const std::string& a, const std::string& b) { return rank(a) < rank(b); });
      std::sort(members.begin(), members.end(),
                [&](const std::string& a, const std::string& b) { return order_of(a) < order_of(b); });
      std::stable_partition(members.begin(), members.end(),
                            [&](const std::string& name) { return name == representative; });
      for (const std::string& name : members)
        if (name != representative) renamed.emplace(name, representative);
      module_.aliases.emplace(representative, std::move(members));
    }

    for (VerilogInstance& instance : module_.instances)
      for (auto& connection : instance.connections) {
        auto found = renamed.find(connection.second);
        if (found != renamed.end()) connection.second = found->second;
      }
  }

  Lexer lexer_;
  VerilogModule& module_;
  int module_line_ = 0;
  std::map<std::string, int> header_;
  std::vector<std::string> header_order_;
  std::map<std::string, Declaration> directions_;
  std::map<std::string, Declaration> wires_;
  std::vector<std::string> wire_order_;
  long long next_order_ = 0;
  std::map<std::string, int> instance_lines_;
  std::vector<PendingInstance> instances_;
  std::vector<PendingAssign> assigns_;
  std::vector<std::pair<bool, std::size_t>> statements_;  // assign or instance, index
  std::map<std::string, const Declaration*> nets_;
  std::map<std::string, NetBit> bits_;
  std::map<std::string, std::string> parent_;
  std::map<std::string, Group> groups_;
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
