// ----------------------------------------------------------------------
// corner.cpp: kit Liberty headers and the shared low-supply corner
// ----------------------------------------------------------------------
#include "liberty/corner.hpp"

#include <zlib.h>

#include <algorithm>
#include <cerrno>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>

#include <fmt/format.h>

#include "util/number.hpp"

namespace fs = std::filesystem;

namespace olct {
namespace {

bool ends_with(const std::string& s, const std::string& tail) {
  return s.size() >= tail.size() && s.compare(s.size() - tail.size(), tail.size(), tail) == 0;
}

std::string trim(const std::string& s) {
  const char* ws = " \t\r\n\f\v";
  auto b = s.find_first_not_of(ws);
  if (b == std::string::npos) return "";
  auto e = s.find_last_not_of(ws);
  return s.substr(b, e - b + 1);
}

std::string unquote(const std::string& s) {
  std::string t = trim(s);
  if (t.size() >= 2 && t.front() == '"' && t.back() == '"') return t.substr(1, t.size() - 2);
  return t;
}

// Reads a text file line by line, plain or gzipped (decided by the .gz ending)
class LineReader {
 public:
  explicit LineReader(const std::string& path) : path_(path), gz_(ends_with(path, ".gz")) {
    if (gz_) {
      gzfile_ = gzopen(path.c_str(), "rb");
      if (!gzfile_) throw CornerError(fmt::format("{}: cannot open", path));
    } else {
      in_.open(path, std::ios::binary);
      if (!in_) throw CornerError(fmt::format("{}: cannot open", path));
    }
  }
  ~LineReader() {
    if (gzfile_) gzclose(gzfile_);
  }
  LineReader(const LineReader&) = delete;
  LineReader& operator=(const LineReader&) = delete;

  bool next(std::string& line) {
    line.clear();
    if (!gz_) return static_cast<bool>(std::getline(in_, line));
    char buf[4096];
    bool got = false;
    while (gzgets(gzfile_, buf, sizeof buf)) {
      got = true;
      line += buf;
      if (!line.empty() && line.back() == '\n') {
        line.pop_back();
        return true;
      }
    }
    int err = 0;
    const char* msg = gzerror(gzfile_, &err);
    if (err != Z_OK && err != Z_STREAM_END)
      throw CornerError(fmt::format("{}: gzip read error: {}", path_, msg ? msg : "unknown"));
    return got;
  }

 private:
  std::string path_;
  bool gz_;
  std::ifstream in_;
  gzFile gzfile_ = nullptr;
};

double number_of(const std::string& text, const std::string& file, int line, const std::string& attribute) {
  const std::string t = unquote(text);
  double v = 0;
  if (!parse_number(t, v))
    throw CornerError(fmt::format("{}:{}: cannot parse number '{}' of {}", file, line, t, attribute));
  return v;
}

// Splits "a, b" of a complex attribute at commas outside quotes
std::vector<std::string> split_args(const std::string& args) {
  std::vector<std::string> out;
  std::string cur;
  bool quoted = false;
  for (char c : args) {
    if (c == '"') quoted = !quoted;
    if (c == ',' && !quoted) {
      out.push_back(trim(cur));
      cur.clear();
    } else {
      cur += c;
    }
  }
  out.push_back(trim(cur));
  return out;
}

// Splits Liberty text into statements: attributes ended by ';' (or by the
// line end for a simple "name : value"), group heads ended by '{', and group
// ends '}'. Comments and '\' line continuations are dropped; quotes are kept.
class StatementSplitter {
 public:
  enum class Kind { attribute, group_head, group_end };
  struct Statement {
    Kind kind;
    std::string text;
    int line;
    int depth;  // brace depth the statement sits at (1: inside library)
  };

  // Feeds one line; appends the finished statements to out
  void feed(const std::string& line, int lineno, std::vector<Statement>& out) {
    for (std::size_t i = 0; i < line.size(); ++i) {
      const char c = line[i];
      if (in_comment_) {
        if (c == '*' && i + 1 < line.size() && line[i + 1] == '/') {
          in_comment_ = false;
          ++i;
        }
        continue;
      }
      if (in_quote_) {
        append(c, lineno);
        if (c == '"') in_quote_ = false;
        continue;
      }
      if (c == '/' && i + 1 < line.size() && line[i + 1] == '*') {
        in_comment_ = true;
        ++i;
        continue;
      }
      switch (c) {
        case '"':
          in_quote_ = true;
          append(c, lineno);
          break;
        case '(':
          ++parens_;
          append(c, lineno);
          break;
        case ')':
          --parens_;
          append(c, lineno);
          break;
        case '\\':
          append(' ', lineno);  // line continuation
          break;
        case ';':
          finish(Kind::attribute, out);
          break;
        case '{':
          finish(Kind::group_head, out);
          ++depth_;
          break;
        case '}':
          finish(Kind::attribute, out);
          --depth_;
          out.push_back({Kind::group_end, "}", lineno, depth_});
          break;
        default:
          append(c, lineno);
      }
    }
    // A simple attribute may end at the line end without ';'
    if (!in_quote_ && parens_ == 0 && is_simple(trim(text_))) finish(Kind::attribute, out);
    else append(' ', lineno);
  }

 private:
  static bool is_simple(const std::string& t) {
    static const std::regex re(R"(^[A-Za-z_][A-Za-z0-9_]*\s*:.*\S.*$)");
    return std::regex_match(t, re);
  }
  void append(char c, int lineno) {
    if (text_.find_first_not_of(" \t\r\n\f\v") == std::string::npos && !std::isspace(static_cast<unsigned char>(c)))
      line_ = lineno;
    text_ += c;
  }
  void finish(Kind kind, std::vector<Statement>& out) {
    std::string t = trim(text_);
    if (!t.empty() || kind == Kind::group_head) out.push_back({kind, t, line_, depth_});
    text_.clear();
    parens_ = 0;
  }

  std::string text_;
  int line_ = 0;
  int depth_ = 0;
  int parens_ = 0;
  bool in_comment_ = false;
  bool in_quote_ = false;
};

}  // namespace

KitHeader read_header(const std::string& path) {
  LineReader reader(path);
  KitHeader h;
  h.file = path;

  // Numbers and strings seen at library level, by attribute name
  std::map<std::string, double> numbers;
  std::map<std::string, std::string> strings;
  bool have_library = false, have_opcond = false, have_capunit = false;

  // name ( args ): a group head or a complex attribute; name : value: a simple one
  static const std::regex call_re(R"(^([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)$)");
  static const std::regex simple_re(R"(^([A-Za-z_][A-Za-z0-9_]*)\s*:\s*(.*)$)");

  const std::vector<std::string> number_names = {
      "nom_voltage", "nom_temperature", "nom_process",
      "input_threshold_pct_rise", "input_threshold_pct_fall",
      "output_threshold_pct_rise", "output_threshold_pct_fall",
      "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
      "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
      "slew_derate_from_library"};
  const std::vector<std::string> string_names = {"time_unit", "voltage_unit", "current_unit",
                                                 "pulling_resistance_unit", "leakage_power_unit"};

  StatementSplitter splitter;
  std::vector<StatementSplitter::Statement> statements;
  std::string raw;
  int lineno = 0;
  bool at_cell = false;
  while (!at_cell && reader.next(raw)) {
    ++lineno;
    statements.clear();
    splitter.feed(raw, lineno, statements);
    for (const auto& st : statements) {
      std::smatch m;
      if (st.kind == StatementSplitter::Kind::group_head) {
        if (!std::regex_match(st.text, m, call_re)) continue;
        const std::string kind = m[1];
        if (kind == "library" && st.depth == 0 && !have_library) {
          h.library = unquote(m[2]);
          have_library = true;
        } else if (kind == "operating_conditions" && st.depth == 1 && !have_opcond) {
          h.operating_conditions = unquote(m[2]);
          have_opcond = true;
        } else if (kind == "cell" && st.depth == 1) {
          at_cell = true;
          break;
        }
        continue;
      }
      if (st.kind != StatementSplitter::Kind::attribute || st.depth != 1) continue;

      if (std::regex_match(st.text, m, simple_re)) {
        const std::string name = m[1];
        if (std::find(number_names.begin(), number_names.end(), name) != number_names.end())
          numbers[name] = number_of(m[2], path, st.line, name);
        else if (std::find(string_names.begin(), string_names.end(), name) != string_names.end())
          strings[name] = unquote(m[2]);
      } else if (std::regex_match(st.text, m, call_re)) {
        const std::string name = m[1];
        if (name == "capacitive_load_unit") {
          auto args = split_args(m[2]);
          if (args.size() != 2)
            throw CornerError(fmt::format("{}:{}: capacitive_load_unit needs (scale, unit)", path, st.line));
          h.capacitive_load_scale = number_of(args[0], path, st.line, name);
          h.capacitive_load_name = unquote(args[1]);
          have_capunit = true;
        } else if (name == "voltage_map") {
          auto args = split_args(m[2]);
          if (args.size() != 2)
            throw CornerError(fmt::format("{}:{}: voltage_map needs (name, value)", path, st.line));
          h.voltage_map[unquote(args[0])] = number_of(args[1], path, st.line, "voltage_map");
        }
      }
    }
  }

  auto missing = [&](const std::string& attribute) {
    return CornerError(fmt::format("{}: library header has no {}", path, attribute));
  };
  if (!have_library) throw missing("library group");
  if (!have_opcond) throw missing("operating_conditions");
  if (!have_capunit) throw missing("capacitive_load_unit");
  auto num = [&](const std::string& name) {
    auto it = numbers.find(name);
    if (it == numbers.end()) throw missing(name);
    return it->second;
  };
  auto str = [&](const std::string& name) {
    auto it = strings.find(name);
    if (it == strings.end() || it->second.empty()) throw missing(name);
    return it->second;
  };
  h.nom_voltage = num("nom_voltage");
  h.nom_temperature = num("nom_temperature");
  h.nom_process = num("nom_process");
  h.input_threshold_pct_rise = num("input_threshold_pct_rise");
  h.input_threshold_pct_fall = num("input_threshold_pct_fall");
  h.output_threshold_pct_rise = num("output_threshold_pct_rise");
  h.output_threshold_pct_fall = num("output_threshold_pct_fall");
  h.slew_lower_threshold_pct_rise = num("slew_lower_threshold_pct_rise");
  h.slew_lower_threshold_pct_fall = num("slew_lower_threshold_pct_fall");
  h.slew_upper_threshold_pct_rise = num("slew_upper_threshold_pct_rise");
  h.slew_upper_threshold_pct_fall = num("slew_upper_threshold_pct_fall");
  h.slew_derate_from_library = num("slew_derate_from_library");
  h.time_unit = str("time_unit");
  h.voltage_unit = str("voltage_unit");
  h.current_unit = str("current_unit");
  h.pulling_resistance_unit = str("pulling_resistance_unit");
  h.leakage_power_unit = str("leakage_power_unit");
  return h;
}

std::string corner_name_of(const std::string& path) {
  std::string name = fs::path(path).filename().string();
  if (ends_with(name, ".gz")) name.erase(name.size() - 3);
  if (ends_with(name, ".lib")) name.erase(name.size() - 4);
  auto sep = name.find("__");
  if (sep != std::string::npos) name.erase(0, sep + 2);
  return name;
}

bool is_corner_name(const std::string& name) {
  static const std::regex re(R"(^[a-z]+_n?[0-9]+C_[0-9]+v[0-9]+$)");
  return std::regex_match(name, re);
}

namespace {

// Corner name -> file for the plain NLDM corner files of one kit folder
std::map<std::string, std::string> corner_files(const std::string& folder) {
  std::error_code ec;
  if (!fs::is_directory(folder, ec))
    throw CornerError(fmt::format("kit Liberty folder {} does not exist or is not a folder", folder));
  std::vector<std::string> files;
  for (const auto& entry : fs::directory_iterator(folder, ec)) {
    const std::string name = entry.path().filename().string();
    if (!entry.is_regular_file()) continue;
    if (ends_with(name, ".lib") || ends_with(name, ".lib.gz")) files.push_back(entry.path().string());
  }
  if (ec) throw CornerError(fmt::format("cannot list kit Liberty folder {}: {}", folder, ec.message()));
  if (files.empty()) throw CornerError(fmt::format("kit Liberty folder {} holds no .lib or .lib.gz file", folder));
  std::sort(files.begin(), files.end());

  std::map<std::string, std::string> out;
  for (const auto& f : files) {
    const std::string corner = corner_name_of(f);
    if (!is_corner_name(corner)) continue;  // e.g. ..._ccsnoise: not a plain NLDM corner
    auto [it, fresh] = out.emplace(corner, f);
    if (!fresh)
      throw CornerError(fmt::format("kit Liberty folder {} holds corner {} twice: {} and {}", folder,
                                    corner, it->second, f));
  }
  if (out.empty())
    throw CornerError(fmt::format(
        "kit Liberty folder {} holds no plain corner file (<process>_<temp>_<volt>)", folder));
  return out;
}

std::string join_names(const std::map<std::string, KitHeader>& m) {
  std::string s;
  for (const auto& [name, h] : m) s += (s.empty() ? "" : ", ") + name;
  return s;
}

}  // namespace

Corner select_corner(const std::string& hd_folder, const std::string& hdll_folder) {
  const auto hd_files = corner_files(hd_folder);
  const auto hdll_files = corner_files(hdll_folder);

  std::map<std::string, KitHeader> hd, hdll;
  for (const auto& [corner, file] : hd_files) hd.emplace(corner, read_header(file));
  for (const auto& [corner, file] : hdll_files) hdll.emplace(corner, read_header(file));

  constexpr double tol = 1e-9;
  std::vector<std::string> shared;
  for (const auto& [corner, h] : hd) {
    auto it = hdll.find(corner);
    if (it == hdll.end()) continue;
    const KitHeader& l = it->second;
    if (std::fabs(h.nom_voltage - l.nom_voltage) > tol)
      throw CornerError(fmt::format("corner {}: kits disagree on nom_voltage: {} in {}, {} in {}", corner,
                                    h.nom_voltage, h.file, l.nom_voltage, l.file));
    if (std::fabs(h.nom_temperature - l.nom_temperature) > tol)
      throw CornerError(fmt::format("corner {}: kits disagree on nom_temperature: {} in {}, {} in {}",
                                    corner, h.nom_temperature, h.file, l.nom_temperature, l.file));
    shared.push_back(corner);
  }
  if (shared.empty())
    throw CornerError(fmt::format("no corner shared by {} ({}) and {} ({})", hd_folder, join_names(hd),
                                  hdll_folder, join_names(hdll)));

  std::string best = shared.front();
  for (const auto& c : shared)
    if (hd.at(c).nom_voltage < hd.at(best).nom_voltage) best = c;
  for (const auto& c : shared)
    if (c != best && std::fabs(hd.at(c).nom_voltage - hd.at(best).nom_voltage) <= tol)
      throw CornerError(fmt::format("corners {} and {} share the lowest nom_voltage {}; refusing to pick one",
                                    best, c, hd.at(best).nom_voltage));

  Corner out;
  out.name = best;
  out.process = best.substr(0, best.find('_'));
  out.hd = hd.at(best);
  out.hdll = hdll.at(best);
  out.voltage = out.hd.nom_voltage;
  out.temperature = out.hd.nom_temperature;
  return out;
}

}  // namespace olct
