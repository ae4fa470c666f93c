// ----------------------------------------------------------------------
// flipflop.cpp: flip-flop timing checks, clock-to-Q and power
// ----------------------------------------------------------------------
#include "util/text.hpp"
#include "char/flipflop.hpp"

#include <fmt/format.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <memory>
#include <optional>
#include <set>
#include <sstream>
#include <tuple>

#include "char/power.hpp"
#include "spice/deck.hpp"
#include "util/number.hpp"

namespace olct {

namespace fs = std::filesystem;

namespace {

const double infinity = std::numeric_limits<double>::infinity();
const double golden_ratio = 0.6180339887498949;

}  // namespace

// ----------------------------------------------------------------------
// Searches
// ----------------------------------------------------------------------

double search_span(double clock_slew, double data_slew, double ramp_per_slew, double margin) {
  return (clock_slew + data_slew) * ramp_per_slew + margin;
}

Bisection::Bisection(double low, double high, double resolution)
    : full_low_(low), full_high_(high), low_(low), high_(high), resolution_(resolution) {
  if (!(high > low) || !(resolution > 0))
    throw SearchError(fmt::format("bracket [{:.6g}, {:.6g}] with resolution {:.3g} is empty", low, high, resolution));
  advance();
}

Bisection::Bisection(double low, double high, double resolution, const Prediction& prediction)
    : full_low_(low), full_high_(high), low_(low), high_(high), resolution_(resolution), prediction_(prediction) {
  if (!(high > low) || !(resolution > 0))
    throw SearchError(fmt::format("bracket [{:.6g}, {:.6g}] with resolution {:.3g} is empty", low, high, resolution));
  if (!(prediction.half_width >= 0)) throw SearchError("predicted interval has no width");
  stage_ = Stage::predicted;
  advance();
}

double Bisection::next() const {
  if (stage_ == Stage::done) throw std::logic_error("bisection is done");
  return pending_;
}

void Bisection::report(bool works) {
  if (stage_ == Stage::done) throw std::logic_error("bisection is done");
  ++probes_;
  outcomes_[pending_] = works;
  advance();
}

void Bisection::advance() {
  while (true) {
    switch (stage_) {
      case Stage::predicted: {
        if (high_ - low_ < resolution_) {
          if (!known(low_)) {
            pending_ = low_;
            return;
          }
          if (!known(high_)) {
            pending_ = high_;
            return;
          }
          bool low_side = prediction_->low_works;
          if (outcomes_.at(low_) == low_side && outcomes_.at(high_) != low_side) {
            low_works_ = low_side;
            stage_ = Stage::done;
            return;
          }

          // the prediction failed, so the full bracket is searched
          widened_ = true;
          low_ = full_low_;
          high_ = full_high_;
          stage_ = Stage::low_end;
          break;
        }
        double middle = 0.5 * (low_ + high_);
        bool low_side;
        if (known(middle)) low_side = outcomes_.at(middle) == prediction_->low_works;
        else if (middle < prediction_->centre - prediction_->half_width) low_side = true;
        else if (middle > prediction_->centre + prediction_->half_width) low_side = false;
        else {
          pending_ = middle;
          return;
        }
        if (low_side) low_ = middle;
        else high_ = middle;
        break;
      }
      case Stage::low_end:
        if (!known(low_)) {
          pending_ = low_;
          return;
        }
        low_works_ = outcomes_.at(low_);
        stage_ = Stage::high_end;
        break;
      case Stage::high_end:
        if (!known(high_)) {
          pending_ = high_;
          return;
        }
        if (outcomes_.at(high_) == low_works_)
          throw SearchError(fmt::format("bracket [{:.6g}, {:.6g}] gives the same outcome at both ends", low_, high_));
        stage_ = high_ - low_ < resolution_ ? Stage::done : Stage::inner;
        break;
      case Stage::inner: {
        double middle = 0.5 * (low_ + high_);
        if (!known(middle)) {
          pending_ = middle;
          return;
        }
        if (outcomes_.at(middle) == low_works_) low_ = middle;
        else high_ = middle;
        if (high_ - low_ < resolution_) stage_ = Stage::done;
        break;
      }
      case Stage::done:
        return;
    }
  }
}

GoldenSection::GoldenSection(double low, double high, double resolution)
    : full_low_(low), full_high_(high), low_(low), high_(high), resolution_(resolution) {
  if (!(high > low) || !(resolution > 0))
    throw SearchError(fmt::format("interval [{:.6g}, {:.6g}] with resolution {:.3g} is empty", low, high, resolution));
  restart();
  advance();
}

GoldenSection::GoldenSection(double low, double high, double resolution, const Prediction& prediction)
    : full_low_(low), full_high_(high), low_(low), high_(high), resolution_(resolution), prediction_(prediction) {
  if (!(high > low) || !(resolution > 0))
    throw SearchError(fmt::format("interval [{:.6g}, {:.6g}] with resolution {:.3g} is empty", low, high, resolution));
  if (!(prediction.half_width > 0)) throw SearchError("predicted interval has no width");
  restart();
  skipping_ = true;
  advance();
}

void GoldenSection::restart() {
  low_ = full_low_;
  high_ = full_high_;
  inner_ = high_ - golden_ratio * (high_ - low_);
  outer_ = low_ + golden_ratio * (high_ - low_);
  skipping_ = false;
  lowest_skipped_above_ = infinity;
  highest_skipped_below_ = -infinity;
}

double GoldenSection::next() const {
  if (done_) throw std::logic_error("golden section is done");
  return pending_;
}

void GoldenSection::report(double value) {
  if (done_) throw std::logic_error("golden section is done");
  if (std::isnan(value)) throw SearchError("golden section: a probe reported no number");
  ++probes_;
  if (probes_ == 1 || value < best_value_) {
    best_ = pending_;
    best_value_ = value;
  }
  values_[pending_] = value;
  advance();
}

void GoldenSection::keep_low_part() {
  high_ = outer_;
  outer_ = inner_;
  inner_ = high_ - golden_ratio * (high_ - low_);
}

void GoldenSection::keep_high_part() {
  low_ = inner_;
  inner_ = outer_;
  outer_ = low_ + golden_ratio * (high_ - low_);
}

// Under unimodality, two probes u < v with f(u) < f(v) put the least below
// v, and f(u) > f(v) puts it above u. Only probes half the predicted
// half width away from a skipped point count, because near the least the
// difference of two probes is of the order of the simulator's noise.
bool GoldenSection::skips_proven() const {
  double guard = 0.5 * prediction_->half_width;
  bool above = !(lowest_skipped_above_ < infinity), below = !(highest_skipped_below_ > -infinity);
  for (auto low = values_.begin(); low != values_.end(); ++low) {
    if (!below && low->first >= highest_skipped_below_ + guard && !(low->second < infinity)) below = true;
    for (auto high = std::next(low); high != values_.end(); ++high) {
      if (!above && high->first <= lowest_skipped_above_ - guard && low->second < high->second) above = true;
      if (!below && low->first >= highest_skipped_below_ + guard && low->second > high->second) below = true;
    }
  }
  return above && below;
}

void GoldenSection::advance() {
  while (!done_) {
    // Ties, two probes without a result among them, shrink from below
    // because the probes that fail to capture lie at the low end.
    double top = prediction_ ? prediction_->centre + prediction_->half_width : infinity;
    double bottom = prediction_ ? prediction_->centre - prediction_->half_width : -infinity;
    if (skipping_ && inner_ > top) {
      lowest_skipped_above_ = std::min(lowest_skipped_above_, inner_);
      keep_low_part();
    } else if (skipping_ && outer_ < bottom) {
      highest_skipped_below_ = std::max(highest_skipped_below_, outer_);
      keep_high_part();
    } else if (!known(inner_)) {
      pending_ = inner_;
      return;
    } else if (!known(outer_)) {
      pending_ = outer_;
      return;
    } else if (values_.at(inner_) < values_.at(outer_)) {
      keep_low_part();
    } else {
      keep_high_part();
    }
    if (high_ - low_ >= resolution_) continue;

    if (skipping_ && !skips_proven()) {
      // the prediction failed, so the full interval is searched
      widened_ = true;
      restart();
      continue;
    }
    done_ = true;
  }
}

ProbeReading read_probe(const MeasureLog& log, int id, const std::vector<std::string>& names, const std::string& where) {
  ProbeReading reading;
  reading.where = where;
  if (!log.errors.empty()) reading.problem = fmt::format("ngspice error: {}", log.errors.front());
  for (const std::string& name : names) {
    std::string key = fmt::format("{}_{}", name, id);
    if (log.garbled.count(key) && reading.problem.empty()) reading.problem = fmt::format("measure {} is no number", key);
    if (log.repeated.count(key) && reading.problem.empty()) reading.problem = fmt::format("measure {} printed twice", key);
    auto found = log.values.find(key);
    if (found != log.values.end() && !log.failed.count(key) && !log.garbled.count(key))
      reading.values[name] = found->second;
  }
  return reading;
}

void require_final(const ProbeReading& reading, const std::vector<std::string>& names) {
  if (!reading.problem.empty()) throw MeasureError(fmt::format("{}: {}", reading.where, reading.problem));
  for (const std::string& name : names)
    if (!reading.has(name)) throw MeasureError(fmt::format("{}: measure {} did not return", reading.where, name));
}

bool took_new_value(const ProbeReading& reading, double vdd, bool q_rises) {
  if (!reading.problem.empty() || !reading.has("qe") || !reading.has("dq") || reading.has("bk")) return false;
  double target = q_rises ? vdd : 0;
  return std::fabs(reading.values.at("qe") - target) <= 0.1 * vdd;
}

bool undisturbed(const ProbeReading& reading, double vdd, bool q_rises, double settled_clock_to_q) {
  return took_new_value(reading, vdd, q_rises) && reading.values.at("dq") <= 1.1 * settled_clock_to_q;
}

// ----------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------

std::string flop_path(const std::string& char_dir, const std::string& kit, const std::string& cell) {
  return (fs::path(char_dir) / kit / fmt::format("{}.flop.tsv", cell)).string();
}

namespace {

std::string joined(const std::vector<double>& values) {
  std::string text;
  for (double value : values) text += fmt::format(" {:.17g}", value);
  return text;
}

std::size_t expected_values(const FlopTable& table) {
  return std::max<std::size_t>(1, table.clock_slews.size()) * std::max<std::size_t>(1, table.data_slews.size());
}

}  // namespace

void write_flop_record(const FlopRecord& record, const std::string& path) {
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream out(path);
  out << "# generated by olclocktree characterise; ngspice searches in seconds, farads and joules\n";
  for (const std::string& note : record.notes) out << "# note " << note << "\n";
  out << fmt::format("cell {}\ncorner {}\nstatus {}\ndetail {}\n", record.cell, record.corner, record.status,
                     record.detail.empty() ? "-" : record.detail);
  out << fmt::format("search_load {:.17g}\nruns {}\n", record.search_load, record.runs);
  out << fmt::format("clock_capacitance {:.17g} {:.17g}\n", record.clock_rise_capacitance, record.clock_fall_capacitance);
  out << fmt::format("data_capacitance {:.17g} {:.17g}\n", record.data_rise_capacitance, record.data_fall_capacitance);
  for (const FlopTable& table : record.tables) {
    out << fmt::format("table {} {}\n", table.name, table.edge);
    out << "clock_slews" << joined(table.clock_slews) << "\n";
    out << "data_slews" << joined(table.data_slews) << "\n";
    out << "values" << joined(table.values) << "\n";
  }
  for (const FlopSearch& search : record.searches)
    out << fmt::format("search {} {} {} {:.17g} {:.17g} {:.17g}\n", search.name, search.edge, search.q_rises ? "rise" : "fall",
                       search.clock_slew, search.data_slew, search.value);
  out << "end\n";
  if (!out) throw StoreError(fmt::format("{}: cannot write", path));
}

FlopRecord read_flop_record(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw StoreError(fmt::format("{}: cannot open", path));
  FlopRecord record;
  std::set<std::string> seen, tables;
  std::set<std::string> table_parts;
  std::set<std::tuple<std::string, std::string, bool, double, double>> searched;
  std::string table_line;
  bool ended = false;
  int line_number = 0;

  // a table is complete when its three lines are in and the count fits
  auto close_table = [&](const std::string& where) {
    if (record.tables.empty() || table_parts.size() == 3) return;
    for (const char* part : {"clock_slews", "data_slews", "values"})
      if (!table_parts.count(part)) throw StoreError(fmt::format("{}: table at {} has no {} line", where, table_line, part));
  };

  std::string line;
  while (std::getline(in, line)) {
    ++line_number;
    std::string where = fmt::format("{}:{}", path, line_number);
    if (line.rfind("# note ", 0) == 0) record.notes.push_back(line.substr(7));
    if (line.empty() || line[0] == '#') continue;
    if (ended) throw StoreError(fmt::format("{}: text after end", where));
    std::istringstream words(line);
    std::string key;
    words >> key;

    if (key == "table") {
      close_table(where);
      FlopTable table;
      std::string extra;
      if (!(words >> table.name >> table.edge) || (words >> extra))
        throw StoreError(fmt::format("{}: a table line takes a name and an edge", where));
      if (!tables.insert(table.name + " " + table.edge).second)
        throw StoreError(fmt::format("{}: table {} {} given twice", where, table.name, table.edge));
      record.tables.push_back(table);
      table_parts.clear();
      table_line = fmt::format("line {}", line_number);
      continue;
    }
    if (key == "clock_slews" || key == "data_slews" || key == "values") {
      if (record.tables.empty()) throw StoreError(fmt::format("{}: {} outside a table", where, key));
      if (!table_parts.insert(key).second) throw StoreError(fmt::format("{}: {} given twice in one table", where, key));
      FlopTable& table = record.tables.back();
      std::vector<double> values = record_numbers(words, where);
      if (key == "values")
        for (const char* axis : {"clock_slews", "data_slews"})
          if (!table_parts.count(axis))
            throw StoreError(fmt::format("{}: table {} {} has no {} line before its values", where, table.name, table.edge, axis));
      if (key == "clock_slews") table.clock_slews = values;
      else if (key == "data_slews") table.data_slews = values;
      else {
        if (table.clock_slews.empty() && table.data_slews.empty())
          throw StoreError(fmt::format("{}: table {} {} has no axis", where, table.name, table.edge));
        if (values.size() != expected_values(table))
          throw StoreError(fmt::format("{}: table {} {} holds {} values for a {} by {} grid", where, table.name, table.edge,
                                       values.size(), table.clock_slews.size(), table.data_slews.size()));
        table.values = values;
      }
      continue;
    }
    if (key == "search") {
      close_table(where);
      FlopSearch search;
      std::string q_edge, extra;
      std::vector<std::string> numbers(3);
      if (!(words >> search.name >> search.edge >> q_edge >> numbers[0] >> numbers[1] >> numbers[2]) || (words >> extra))
        throw StoreError(fmt::format("{}: a search line takes a name, an edge, a Q edge and three numbers", where));
      static const std::set<std::string> names = {"capture_limit", "setup", "push_out", "hold", "min_pulse_width"};
      if (!names.count(search.name)) throw StoreError(fmt::format("{}: no search is named {}", where, search.name));
      if (q_edge != "rise" && q_edge != "fall") throw StoreError(fmt::format("{}: Q edge '{}'", where, q_edge));
      search.q_rises = q_edge == "rise";
      search.clock_slew = record_number(numbers[0], where);
      search.data_slew = record_number(numbers[1], where);
      search.value = record_number(numbers[2], where);
      if (!searched.emplace(search.name, search.edge, search.q_rises, search.clock_slew, search.data_slew).second)
        throw StoreError(fmt::format("{}: search {} {} given twice at one point", where, search.name, search.edge));
      record.searches.push_back(search);
      continue;
    }
    if (key == "end") {
      close_table(where);
      ended = true;
      continue;
    }
    if (!record.tables.empty()) throw StoreError(fmt::format("{}: {} after the first table", where, key));

    std::string rest;
    std::getline(words >> std::ws, rest);
    std::istringstream values(rest);
    if (key == "cell") record.cell = rest;
    else if (key == "corner") record.corner = rest;
    else if (key == "status") record.status = rest;
    else if (key == "detail") record.detail = rest == "-" ? "" : rest;
    else if (key == "search_load") record.search_load = record_number(rest, where);
    else if (key == "runs") record.runs = long(record_number(rest, where));
    else if (key == "clock_capacitance" || key == "data_capacitance") {
      std::vector<double> pair = record_numbers(values, where);
      if (pair.size() != 2) throw StoreError(fmt::format("{}: {} takes a rise and a fall value", where, key));
      (key == "clock_capacitance" ? record.clock_rise_capacitance : record.data_rise_capacitance) = pair[0];
      (key == "clock_capacitance" ? record.clock_fall_capacitance : record.data_fall_capacitance) = pair[1];
    } else {
      throw StoreError(fmt::format("{}: unknown line '{}'", where, line));
    }
    if (!seen.insert(key).second) throw StoreError(fmt::format("{}: {} given twice", where, key));
  }
  if (!ended) throw StoreError(fmt::format("{}: no end line, the file is cut short", path));
  for (const char* key : {"cell", "corner", "status", "detail", "search_load", "runs", "clock_capacitance", "data_capacitance"})
    if (!seen.count(key)) throw StoreError(fmt::format("{}: no {} line", path, key));
  if (record.status != "pass" && record.status != "failed")
    throw StoreError(fmt::format("{}: status '{}' is neither pass nor failed", path, record.status));
  return record;
}

const FlopTable& flop_table(const FlopRecord& record, const std::string& name, const std::string& edge) {
  for (const FlopTable& table : record.tables)
    if (table.name == name && table.edge == edge) return table;
  throw StoreError(fmt::format("flip-flop record of {}: no table {} {}", record.cell, name, edge));
}

// ----------------------------------------------------------------------
// Cell netlist
// ----------------------------------------------------------------------

namespace {

struct Card {
  int line = 0;
  std::vector<std::string> words;
};

// Cards with their continuations joined and comments removed
std::vector<Card> read_cards(const std::string& path, int& last_line) {
  std::ifstream in(path);
  if (!in) throw NetlistError(fmt::format("{}: cannot open the netlist", path));
  std::vector<Card> cards;
  std::string text;
  last_line = 0;
  while (std::getline(in, text)) {
    ++last_line;
    std::size_t comment = text.find_first_of("$;");
    if (comment != std::string::npos) text.erase(comment);
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    if (words.empty() || words.front()[0] == '*') continue;
    if (words.front()[0] == '+') {
      if (cards.empty()) throw NetlistError(fmt::format("{}:{}: continuation without a card", path, last_line));
      words.front().erase(0, 1);
      if (words.front().empty()) words.erase(words.begin());
      cards.back().words.insert(cards.back().words.end(), words.begin(), words.end());
      continue;
    }
    cards.push_back({last_line, words});
  }
  return cards;
}

}  // namespace

SubcktNodes subckt_nodes(const std::string& netlist, const std::string& cell) {
  int last_line = 0;
  std::vector<Card> cards = read_cards(netlist, last_line);
  std::string name = lower(cell);
  auto card = cards.begin();
  while (card != cards.end() && !(lower(card->words[0]) == ".subckt" && card->words.size() > 1 && lower(card->words[1]) == name))
    ++card;
  if (card == cards.end()) throw NetlistError(fmt::format("{}:{}: no .subckt {}", netlist, last_line, cell));

  SubcktNodes found;
  for (std::size_t k = 2; k < card->words.size(); ++k) {
    if (card->words[k].find('=') != std::string::npos) break;
    found.ports.push_back(lower(card->words[k]));
  }
  std::set<std::string> outside(found.ports.begin(), found.ports.end());
  outside.insert({"0", "gnd"});

  for (++card; card != cards.end(); ++card) {
    const std::vector<std::string>& words = card->words;
    std::string where = fmt::format("{}:{}", netlist, card->line);
    char kind = char(std::tolower(static_cast<unsigned char>(words[0][0])));
    if (lower(words[0]) == ".ends") {
      if (found.nodes.empty()) throw NetlistError(fmt::format("{}: .subckt {} has no internal node", where, cell));
      return found;
    }

    // terminals of the card
    std::size_t terminals = 0;
    switch (kind) {
      case 'r':
      case 'c':
      case 'l':
      case 'd': terminals = 2; break;
      case 'm': terminals = 4; break;
      case 'x':
        while (terminals + 1 < words.size() && words[terminals + 1].find('=') == std::string::npos) ++terminals;
        if (terminals > 0) --terminals;  // the last word is the subcircuit or model
        break;
      default: throw NetlistError(fmt::format("{}: unknown card '{}' in .subckt {}", where, words[0], cell));
    }
    if (terminals == 0 || words.size() < terminals + 2)
      throw NetlistError(fmt::format("{}: card {} has too few words", where, words[0]));
    for (std::size_t k = 1; k <= terminals; ++k) {
      if (words[k].find_first_of("=()") != std::string::npos)
        throw NetlistError(fmt::format("{}: '{}' of card {} is no node", where, words[k], words[0]));
      std::string node = lower(words[k]);
      if (outside.count(node)) continue;
      found.nodes.insert(node);
      if (k == 2 && terminals == 4 && (kind == 'm' || kind == 'x')) found.gates.insert(node);
    }
  }
  throw NetlistError(fmt::format("{}:{}: .subckt {} has no .ends", netlist, last_line, cell));
}

// ----------------------------------------------------------------------
// Stimulus
// ----------------------------------------------------------------------

namespace {

// Fixed events ahead of every measured edge: a fast clock pulse sets the
// stored state, and a fast data edge moves D while that pulse is high
const double prep_ramp = 100e-12;
const double preset_rise = 100e-12;
const double preset_fall = 2e-9;
const double prep_data = 1e-9;
const double ready = 3e-9;
const double settle = 3e-9;
const double energy_settle = 2e-9;

using Wave = std::vector<std::pair<double, double>>;

std::string wave_text(const Wave& wave) {
  std::string text;
  for (const auto& [time, level] : wave) text += fmt::format("{}{} {}", text.empty() ? "" : " ", spice_number(time), spice_number(level));
  return text;
}

// Step bound of a run: half its fastest ramp, between 10 ps and 20 ps.
// Below 10 ps clock-to-Q moves by less than 0.3 ps and runs take twice as long.
double clamp_step(double step) { return std::min(20e-12, std::max(10e-12, step)); }

struct Thresholds {
  double vdd = 0;
  double rise = 0.5;  // input threshold as a share of the ramp, rising
  double fall = 0.5;  // share of a falling ramp gone at its threshold
  double ramp_per_slew = 1 / 0.6;
  double vin_rise = 0, vin_fall = 0;
  double share(bool rising) const { return rising ? rise : fall; }
};

Thresholds thresholds(const KitHeader& header, double vdd) {
  EdgeLevels up = edge_levels(header, vdd, "rise", "rise");
  EdgeLevels down = edge_levels(header, vdd, "fall", "fall");
  Thresholds out;
  out.vdd = vdd;
  out.vin_rise = up.vin;
  out.vin_fall = down.vin;
  out.rise = up.vin / vdd;
  out.fall = 1 - down.vin / vdd;
  out.ramp_per_slew = up.ramp_per_slew;
  return out;
}

// A ramp from level to the other rail whose threshold crossing is at time
void add_edge(Wave& wave, double crossing, double ramp, bool rising, const Thresholds& levels) {
  double start = crossing - levels.share(rising) * ramp;
  double from = wave.back().second;
  double to = rising ? levels.vdd : 0;
  if (start <= wave.back().first) throw std::logic_error("stimulus edges overlap");
  wave.push_back({start, from});
  wave.push_back({start + ramp, to});
}

Wave flat(double level) { return {{0, level}}; }

// Clock low, fast preset pulse; the caller adds the measured edges
Wave preset_clock(const Thresholds& levels, bool stay_high) {
  Wave wave = flat(0);
  wave.push_back({preset_rise, 0});
  wave.push_back({preset_rise + prep_ramp, levels.vdd});
  if (!stay_high) {
    wave.push_back({preset_fall, levels.vdd});
    wave.push_back({preset_fall + prep_ramp, 0});
  }
  return wave;
}

// A pulse of width between its two threshold crossings. A pulse shorter
// than its ramps turns back at the same slope before it reaches the rail.
void add_pulse(Wave& wave, double first, double width, double ramp, bool high, const Thresholds& levels) {
  double rail = wave.back().second;
  double other = high ? levels.vdd : 0;
  double start = first - levels.share(high) * ramp;
  double back_start = first + width - levels.share(!high) * ramp;
  if (start <= wave.back().first) throw std::logic_error("stimulus edges overlap");
  wave.push_back({start, rail});
  if (back_start >= start + ramp) {
    wave.push_back({start + ramp, other});
    if (back_start > start + ramp) wave.push_back({back_start, other});
    wave.push_back({back_start + ramp, rail});
    return;
  }
  double peak_time = 0.5 * (start + back_start + ramp);
  double peak = rail + (other - rail) * (peak_time - start) / ramp;
  wave.push_back({peak_time, peak});
  wave.push_back({back_start + ramp, rail});
}

enum class Kind { settled, capture, setup, hold, high_pulse, low_pulse, table };

// One transient of the probe template
struct Probe {
  std::string what;
  Wave clock, data;
  double load = 0;
  double td = 0, tstop = 0, tmax = 0;
  bool q_rises = true;
};

// Slews, span and the clock crossing of one grid point
struct PointTiming {
  double clock_ramp = 0, data_ramp = 0, span = 0;
};

PointTiming point_timing(double clock_slew, double data_slew, const Thresholds& levels, double margin) {
  return {clock_slew * levels.ramp_per_slew, data_slew * levels.ramp_per_slew,
          search_span(clock_slew, data_slew, levels.ramp_per_slew, margin)};
}

// Setup side: D moves to the new level with its crossing lead ahead of the
// clock's. The first of the two edges starts when the stimulus is ready and
// the run ends settle after the last, because at slow slews a window sized
// for the whole bracket is mostly idle and the setup probes run at a fine step.
// Settled probes put D twice the span ahead.
Probe setup_probe(const PointTiming& point, double lead, bool data_rises, bool settled, double load,
                  const Thresholds& levels) {
  double clock_at = ready + std::max(lead + levels.share(data_rises) * point.data_ramp,
                                     levels.share(true) * point.clock_ramp);
  Probe probe;
  probe.what = fmt::format("{} D {} lead {:.6g} s", settled ? "settled" : "setup", data_rises ? "rise" : "fall", lead);
  probe.q_rises = data_rises;
  probe.load = load;
  probe.clock = preset_clock(levels, false);
  add_edge(probe.clock, clock_at, point.clock_ramp, true, levels);
  probe.data = flat(data_rises ? 0 : levels.vdd);
  add_edge(probe.data, clock_at - lead, point.data_ramp, data_rises, levels);
  probe.td = clock_at - levels.share(true) * point.clock_ramp;
  double last = std::max((1 - levels.share(true)) * point.clock_ramp,
                         (1 - levels.share(data_rises)) * point.data_ramp - lead);
  probe.tstop = clock_at + last + settle;
  probe.tmax = clamp_step(std::min(point.clock_ramp, point.data_ramp) / 2);
  return probe;
}

// Hold side: D holds the value to capture from well before the clock and
// moves back (data_rises names that later edge) offset after the clock
Probe hold_probe(const PointTiming& point, double offset, bool data_rises, double load, const Thresholds& levels) {
  double clock_at = ready + std::max(point.span + levels.share(data_rises) * point.data_ramp,
                                     levels.share(true) * point.clock_ramp);
  Probe probe;
  probe.what = fmt::format("hold D {} offset {:.6g} s", data_rises ? "rise" : "fall", offset);
  probe.q_rises = !data_rises;
  probe.load = load;
  probe.clock = preset_clock(levels, false);
  add_edge(probe.clock, clock_at, point.clock_ramp, true, levels);
  probe.data = flat(data_rises ? levels.vdd : 0);
  add_edge(probe.data, prep_data + levels.share(!data_rises) * prep_ramp, prep_ramp, !data_rises, levels);
  add_edge(probe.data, clock_at + offset, point.data_ramp, data_rises, levels);
  probe.td = clock_at - levels.share(true) * point.clock_ramp;
  probe.tstop = clock_at + std::max((1 - levels.share(true)) * point.clock_ramp,
                                    point.span + (1 - levels.share(data_rises)) * point.data_ramp) + settle;
  probe.tmax = clamp_step(std::min(point.clock_ramp, point.data_ramp) / 2);
  return probe;
}

// Clock pulse of a width; D differs from Q and settles before the pulse.
// A high pulse ends on the falling edge, a low one on the rising edge that
// captures D.
Probe pulse_probe(double clock_ramp, double width, double widest, bool high, bool q_rises, double load,
                  const Thresholds& levels) {
  Probe probe;
  probe.what = fmt::format("{} pulse Q {} width {:.6g} s", high ? "high" : "low", q_rises ? "rise" : "fall", width);
  probe.q_rises = q_rises;
  probe.load = load;
  probe.clock = preset_clock(levels, !high);
  double first = ready + levels.share(high) * clock_ramp;
  add_pulse(probe.clock, first, width, clock_ramp, high, levels);
  probe.data = flat(q_rises ? 0 : levels.vdd);
  add_edge(probe.data, prep_data + levels.share(q_rises) * prep_ramp, prep_ramp, q_rises, levels);
  probe.td = ready;
  probe.tstop = first + widest + clock_ramp + settle;
  probe.tmax = clamp_step(clock_ramp / 2);
  return probe;
}

// Clock-to-Q table point: D settled long before the clock edge. The
// measured edge waits six Q slews after the preset, because at the largest
// loads Q is still moving 3 ns after the preset pulse.
Probe table_probe(double clock_slew, double load, bool q_rises, double q_slew, const Thresholds& levels) {
  double ramp = clock_slew * levels.ramp_per_slew;
  Probe probe;
  probe.what = fmt::format("clock-to-Q {} slew {:.6g} s load {:.6g} F", q_rises ? "rise" : "fall", clock_slew, load);
  probe.q_rises = q_rises;
  probe.load = load;
  probe.clock = preset_clock(levels, false);
  double start = ready + 6 * q_slew;
  add_edge(probe.clock, start + levels.share(true) * ramp, ramp, true, levels);
  probe.data = flat(q_rises ? 0 : levels.vdd);
  add_edge(probe.data, prep_data + levels.share(q_rises) * prep_ramp, prep_ramp, q_rises, levels);
  probe.td = start;
  probe.tstop = start + ramp + energy_settle + 6 * q_slew;
  probe.tmax = clamp_step(std::min(ramp / 2, q_slew / 40));
  return probe;
}

}  // namespace

// ----------------------------------------------------------------------
// Characterisation
// ----------------------------------------------------------------------

namespace {

const std::vector<std::string> probe_measures = {"qe", "dq", "sq", "bk", "qc"};

struct Templates {
  std::string cell, probe, energy, leakage, operating, state;
};

using State = std::tuple<bool, bool, bool>;  // clock, data, output

struct Estimate {
  double intercept = 50e-12;
  double slope = 2e4;
  double slew(double load) const { return intercept + slope * load; }
};

struct ClockTable {
  bool q_rises = true;
  Estimate estimate;
  TablePlan plan{{1, 2}, {1, 2}};
  TableRecord record;
  bool active = false;
};

struct FlopJob {
  const KitSpec* kit = nullptr;
  const FlopSpec* flop = nullptr;
  Thresholds levels;
  std::string netlist, ports;
  SubcktNodes cell;
  FlopRecord record;
  LeakageRecord leakage;
  std::map<State, double> leakage_power;
  std::vector<std::map<std::string, double>> state_ends;  // node volts at the end of each state's transient
  std::map<std::tuple<double, double, bool>, double> settled;  // (CLK slew, D slew, Q rises)
  std::set<PointKey> settled_asked;                            // points whose settled deck has run
  ClockTable tables[2];  // Q rise, Q fall
  std::vector<std::string> failures;
  long runs = 0;
  std::vector<double> clock_energy_slews;
  double clock_capacitance_slew = 0;
};

struct SearchTask {
  FlopJob* job = nullptr;
  Kind kind = Kind::capture;
  std::string name;
  std::string edge;  // D edge, or high/low for pulses
  std::size_t clock = 0, data = 0;  // indices on the first grid
  double clock_slew = 0, data_slew = 0;
  bool q_rises = true;
  PointTiming timing;
  double widest = 0;
  std::optional<Bisection> bisection;
  std::optional<GoldenSection> golden;
  std::map<double, ProbeReading> readings;
  bool active = false, finished = false;
  std::string failure;
  double value = 0, clock_to_q = 0;
  SearchTask* after = nullptr;  // setup waits for its capture limit
  SearchTask* neighbours[3] = {nullptr, nullptr, nullptr};  // one clock slew down, one data slew down, both
  std::vector<SearchTask*> waits_for;                       // searches whose results the warm start takes

  // A prediction set at creation, for points added by refinement and for
  // checks. A setup's centre is its distance above the capture limit
  // unless centre_absolute is set.
  std::optional<Prediction> preset;
  bool centre_absolute = false;
};

std::string flop_ports(const std::string& netlist, const FlopSpec& flop) {
  std::ifstream in(netlist);
  if (!in) throw std::runtime_error(fmt::format("{}: cannot open the extracted netlist", netlist));
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string card, name;
    words >> card >> name;
    if (lower(card) != ".subckt" || name != flop.name) continue;
    std::string port, nodes;
    while (words >> port) {
      std::string node;
      if (port == flop.clock || port == flop.data || port == flop.output) node = lower(port);
      else if (port == "VGND" || port == "VNB") node = "vgnd";
      else if (port == "VPWR" || port == "VPB") node = "vpwr";
      else throw std::runtime_error(fmt::format("{}: port {} of {} has no node in the deck", netlist, port, flop.name));
      nodes += (nodes.empty() ? "" : " ") + node;
    }
    return nodes;
  }
  throw std::runtime_error(fmt::format("{}: no .subckt {}", netlist, flop.name));
}

std::string cell_deck(const Templates& templates, const FlopJob& job, const CharOptions& options, const std::string& what,
                      const std::string& extra_options, double load, const std::string& blocks) {
  return fill_template(templates.cell,
                       {{"CELL", job.flop->name},
                        {"WHAT", what},
                        {"CORNER", options.corner.name},
                        {"MODELS", options.model_cards},
                        {"NETLIST", fs::absolute(job.netlist).string()},
                        {"TEMP", spice_number(options.corner.temperature)},
                        {"OPTIONS", extra_options},
                        {"VDD", spice_number(job.levels.vdd)},
                        {"CLOCK", lower(job.flop->clock)},
                        {"DATA", lower(job.flop->data)},
                        {"OUTPUT", lower(job.flop->output)},
                        {"PORTS", job.ports},
                        {"LOAD", spice_number(load)},
                        {"PROBES", blocks}},
                       "flop_cell.sp");
}

std::string probe_block(const Templates& templates, const FlopJob& job, const Probe& probe, int id,
                        const CharOptions& options) {
  const KitHeader& header = kit_header(options.corner, job.kit->key);
  std::string q_edge = probe.q_rises ? "rise" : "fall";
  EdgeLevels levels = edge_levels(header, job.levels.vdd, "rise", q_edge);
  return fill_template(templates.probe,
                       {{"ID", std::to_string(id)},
                        {"WHAT", probe.what},
                        {"LOAD", spice_number(probe.load)},
                        {"CLOCK_PWL", wave_text(probe.clock)},
                        {"DATA_PWL", wave_text(probe.data)},
                        {"TSTEP", spice_number(probe.tmax)},
                        {"TSTOP", spice_number(probe.tstop)},
                        {"TMAX", spice_number(probe.tmax)},
                        {"END", spice_number(probe.tstop - probe.tmax)},
                        {"OUTPUT", lower(job.flop->output)},
                        {"CLOCK", lower(job.flop->clock)},
                        {"VIN", spice_number(levels.vin)},
                        {"VOUT", spice_number(levels.vout)},
                        {"Q_EDGE", q_edge},
                        {"VFIRST", spice_number(levels.vfirst)},
                        {"VSECOND", spice_number(levels.vsecond)},
                        {"VBACK", spice_number(job.levels.vdd * (probe.q_rises ? 0.9 : 0.1))},
                        {"BACK_EDGE", probe.q_rises ? "fall" : "rise"},
                        {"TD", spice_number(probe.td)}},
                       "flop_probe.inc");
}

// One deck of a round and what reads its log
struct Batch {
  std::vector<SpiceJob> jobs;
  std::vector<std::function<void(const SpiceResult&)>> readers;
  std::vector<long*> counters;

  void add(long& runs, std::string name, std::string deck, std::function<void(const SpiceResult&)> reader) {
    jobs.push_back({std::move(name), std::move(deck)});
    readers.push_back(std::move(reader));
    counters.push_back(&runs);
  }

  void run(SpicePool& pool) {
    if (jobs.empty()) return;
    auto results = pool.run(jobs);

    // A deck that ngspice aborted with "Timestep too small" runs once
    // more with every step bound 2 % smaller; what that run gives is read
    std::vector<SpiceJob> again;
    std::vector<std::size_t> which;
    for (std::size_t k = 0; k < results.size(); ++k)
      if (timestep_too_small(results[k].log)) {
        again.push_back({jobs[k].name + ".rerun", smaller_step_deck(jobs[k].deck, 0.98)});
        which.push_back(k);
      }
    if (!again.empty()) {
      auto reruns = pool.run(again);
      for (std::size_t k = 0; k < reruns.size(); ++k) {
        ++*counters[which[k]];
        results[which[k]] = reruns[k];
      }
    }
    for (std::size_t k = 0; k < results.size(); ++k) {
      ++*counters[k];
      readers[k](results[k]);
    }
    jobs.clear();
    readers.clear();
    counters.clear();
  }
};

std::string state_name(const FlopSpec& flop, bool clock, bool data, bool output) {
  return fmt::format("{}={} {}={} {}={}", flop.clock, int(clock), flop.data, int(data), flop.output, int(output));
}

double mean(const std::vector<double>& values) {
  double sum = 0;
  for (double value : values) sum += value;
  return sum / double(values.size());
}

// ----------------------------------------------------------------------
// Leakage
// ----------------------------------------------------------------------

// The eight (clock, data, output) states of the leakage table
std::vector<State> leakage_states() {
  std::vector<State> states;
  for (bool clock : {false, true})
    for (bool data : {false, true})
      for (bool output : {false, true}) states.push_back({clock, data, output});
  return states;
}

// Nodes an operating point starts from: every internal node of the cell,
// then the output, the only port that no source drives
std::vector<std::string> held_nodes(const FlopJob& job) {
  std::vector<std::string> nodes(job.cell.nodes.begin(), job.cell.nodes.end());
  nodes.push_back(lower(job.flop->output));
  return nodes;
}

std::string node_vector(const FlopJob& job, const std::string& node, const std::string& instance, const std::string& suffix) {
  if (node == lower(job.flop->output)) return fmt::format("v({}{})", node, suffix);
  return fmt::format("v({}.{})", instance, node);
}

void check_level(const std::string& where, const std::string& node, double volts, bool high, double vdd) {
  if (std::fabs(volts - (high ? vdd : 0)) > 0.1 * vdd)
    throw MeasureError(fmt::format("{}: {} at {:.4g} V, not {}", where, node, volts, high ? "high" : "low"));
}

// The transient that sets each state, one block a state. The last time
// point of every node is printed for the operating point's nodesets.
void state_deck(Batch& batch, FlopJob& job, const Templates& templates, const CharOptions& options,
                const FlopOptions& flop_options) {
  const double tstop = 12e-9, tmax = 20e-12;
  const Thresholds& levels = job.levels;
  std::vector<std::string> nodes = held_nodes(job);
  std::vector<State> states = leakage_states();
  std::string blocks;
  for (std::size_t k = 0; k < states.size(); ++k) {
    auto [clock, data, output] = states[k];
    Wave clock_wave = preset_clock(levels, clock);
    Wave data_wave = flat(output ? levels.vdd : 0);
    if (data != output) add_edge(data_wave, ready + levels.share(data) * prep_ramp, prep_ramp, data, levels);
    std::string prints;
    for (std::size_t n = 0; n < nodes.size(); ++n)
      prints += fmt::format("let s{0}n{1} = {2}[last]\nprint s{0}n{1}\n", k, n, node_vector(job, nodes[n], "xdut", ""));
    blocks += fill_template(templates.leakage,
                            {{"ID", std::to_string(k)},
                             {"STATE", state_name(*job.flop, clock, data, output)},
                             {"CLOCK_PWL", wave_text(clock_wave)},
                             {"DATA_PWL", wave_text(data_wave)},
                             {"TSTEP", spice_number(tmax)},
                             {"TSTOP", spice_number(tstop)},
                             {"TMAX", spice_number(tmax)},
                             {"PRINTS", prints}},
                            "flop_leakage.inc");
  }
  std::string deck = cell_deck(templates, job, options, "leakage states", "gmin=1e-15", flop_options.search_load, blocks);
  batch.add(job.runs, fmt::format("{}.leakage.tran", job.flop->name), deck, [&job, nodes, states](const SpiceResult& result) {
    job.leakage.cell = job.flop->name;
    try {
      MeasureLog log = checked_log(result);
      job.state_ends.assign(states.size(), {});
      for (std::size_t k = 0; k < states.size(); ++k) {
        std::string where = fmt::format("{} state {}", result.deck_path,
                                        state_name(*job.flop, std::get<0>(states[k]), std::get<1>(states[k]), std::get<2>(states[k])));
        for (std::size_t n = 0; n < nodes.size(); ++n)
          job.state_ends[k][nodes[n]] = require_measure(log, fmt::format("s{}n{}", k, n), where);
        check_level(where, "Q", job.state_ends[k].at(nodes.back()), std::get<2>(states[k]), job.levels.vdd);
      }
    } catch (const std::exception& error) {
      job.state_ends.clear();
      job.leakage.status = "failed";
      job.leakage.detail = error.what();
      job.failures.push_back(fmt::format("leakage: {}", error.what()));
    }
  });
}

// One operating point of all eight states, each in a copy of the cell
// with its own supply and inputs, started from the transient's end
void operating_deck(Batch& batch, FlopJob& job, const Templates& templates, const CharOptions& options) {
  if (job.state_ends.empty()) return;
  std::vector<std::string> nodes = held_nodes(job);
  std::vector<State> states = leakage_states();
  std::string blocks, nodesets, prints;
  for (std::size_t k = 0; k < states.size(); ++k) {
    auto [clock, data, output] = states[k];
    std::string suffix = std::to_string(k), instance = "xdut" + suffix;

    // ports of this copy, ground shared
    std::istringstream words(job.ports);
    std::string ports, port;
    while (words >> port) ports += fmt::format("{}{}", ports.empty() ? "" : " ", port == "vgnd" ? port : port + suffix);

    blocks += fill_template(templates.state,
                            {{"ID", suffix},
                             {"STATE", state_name(*job.flop, clock, data, output)},
                             {"VDD", spice_number(job.levels.vdd)},
                             {"CLOCK", lower(job.flop->clock)},
                             {"DATA", lower(job.flop->data)},
                             {"CLOCK_LEVEL", spice_number(clock ? job.levels.vdd : 0)},
                             {"DATA_LEVEL", spice_number(data ? job.levels.vdd : 0)},
                             {"PORTS", ports},
                             {"CELL", job.flop->name}},
                            "flop_state.inc");
    for (std::size_t n = 0; n < nodes.size(); ++n) {
      std::string vector = node_vector(job, nodes[n], instance, suffix);
      nodesets += fmt::format(".nodeset {}={}\n", vector, spice_number(job.state_ends[k].at(nodes[n])));
      prints += fmt::format("let o{0}n{1} = {2}\nprint o{0}n{1}\n", k, n, vector);
    }
    prints += fmt::format("let il{0} = -(i(vpwr{0}) * {1} + i(vclk{0}) * {2} + i(vd{0}) * {3})\nprint il{0}\n", k,
                          spice_number(job.levels.vdd), spice_number(clock ? job.levels.vdd : 0),
                          spice_number(data ? job.levels.vdd : 0));
  }
  std::string deck = fill_template(templates.operating,
                                   {{"CELL", job.flop->name},
                                    {"CORNER", options.corner.name},
                                    {"MODELS", options.model_cards},
                                    {"NETLIST", fs::absolute(job.netlist).string()},
                                    {"TEMP", spice_number(options.corner.temperature)},
                                    {"STATES", blocks},
                                    {"NODESETS", nodesets},
                                    {"PRINTS", prints}},
                                   "flop_operating.sp");
  batch.add(job.runs, fmt::format("{}.leakage.op", job.flop->name), deck, [&job, nodes, states](const SpiceResult& result) {
    try {
      MeasureLog log = checked_log(result);
      const double vdd = job.levels.vdd;
      for (std::size_t k = 0; k < states.size(); ++k) {
        auto [clock, data, output] = states[k];
        std::string where = fmt::format("{} state {}", result.deck_path, state_name(*job.flop, clock, data, output));
        std::map<std::string, double> held;
        for (std::size_t n = 0; n < nodes.size(); ++n) held[nodes[n]] = require_measure(log, fmt::format("o{}n{}", k, n), where);
        check_level(where, "Q", held.at(nodes.back()), output, vdd);

        // Every gate node must stay at the rail the transient left it at,
        // because Q alone does not show a master latch that settled the
        // other way. A gate node between the rails fails the state.
        for (const std::string& gate : job.cell.gates) {
          double end = job.state_ends[k].at(gate);
          if (std::fabs(end - vdd) <= 0.1 * vdd) check_level(where, gate, held.at(gate), true, vdd);
          else if (std::fabs(end) <= 0.1 * vdd) check_level(where, gate, held.at(gate), false, vdd);
          else throw MeasureError(fmt::format("{}: gate node {} ends the transient at {:.4g} V", where, gate, end));
        }

        double power = require_measure(log, fmt::format("il{}", k), where);
        if (!(power >= 0)) throw MeasureError(fmt::format("{}: leakage {:.4g} W has the wrong sense", where, power));
        LeakageState state;
        state.pins = {{job.flop->clock, clock}, {job.flop->data, data}, {job.flop->output, output}};
        state.power = power;
        job.leakage.states.push_back(state);
        job.leakage_power[states[k]] = power;
      }
      job.leakage.status = "pass";
    } catch (const std::exception& error) {
      job.leakage.status = "failed";
      job.leakage.detail = error.what();
      job.leakage.states.clear();
      job.leakage_power.clear();
      job.failures.push_back(fmt::format("leakage: {}", error.what()));
    }
  });
}

// ----------------------------------------------------------------------
// First pass: settled clock-to-Q, leakage states, energies, load probe
// ----------------------------------------------------------------------

// Raw charges of one energy point, kept until the leakage is in
struct EnergyPoint {
  std::string table;  // clock_energy, data_energy or data_energy_clock_high
  std::size_t slew = 0;
  bool level = false;  // D and Q for the clock, Q for the data
  double window = 0;
  double supply_first = 0, supply_second = 0;  // VPWR charge of the two edges
  double pin_first = 0, pin_second = 0;         // source charge while each input ramps
  bool first_rises = true;
};

bool on_clock(const std::string& table) { return table == "clock_energy"; }

// CLK level under the data edges of a table
bool clock_high(const std::string& table) { return table == "data_energy_clock_high"; }

// One deck of energy points over slews at the given levels. The clock
// points keep D equal to Q, the data points hold CLK at one level, so Q
// never switches.
void energy_deck(Batch& batch, FlopJob& job, const Templates& templates, const CharOptions& options,
                 const FlopOptions& flop_options, const std::string& table, const std::vector<double>& slews,
                 const std::vector<bool>& levels_of_deck, std::vector<EnergyPoint>& points) {
  const Thresholds& levels = job.levels;
  bool clock_pin = on_clock(table);
  std::string blocks;
  std::vector<std::size_t> owned;
  for (std::size_t index = 0; index < slews.size(); ++index)
    for (bool level : levels_of_deck) {
      double ramp = slews[index] * levels.ramp_per_slew;
      double window = ramp + energy_settle;
      double first = ready, second = ready + window;
      EnergyPoint point;
      point.table = table;
      point.slew = index;
      point.level = level;
      point.window = window;
      Wave clock_wave = preset_clock(levels, clock_high(table));
      Wave data_wave = flat(level ? levels.vdd : 0);
      if (clock_pin) {
        point.first_rises = true;
        add_edge(clock_wave, first + levels.share(true) * ramp, ramp, true, levels);
        add_edge(clock_wave, second + levels.share(false) * ramp, ramp, false, levels);
      } else {
        point.first_rises = !level;
        add_edge(data_wave, first + levels.share(!level) * ramp, ramp, !level, levels);
        add_edge(data_wave, second + levels.share(level) * ramp, ramp, level, levels);
      }
      double tstop = second + window;
      double tmax = clamp_step(ramp / 2);
      int id = int(owned.size());
      blocks += fill_template(templates.energy,
                              {{"ID", std::to_string(id)},
                               {"WHAT", fmt::format("{} slew {:.6g} s level {}", table, slews[index], int(level))},
                               {"CLOCK_PWL", wave_text(clock_wave)},
                               {"DATA_PWL", wave_text(data_wave)},
                               {"TSTEP", spice_number(tmax)},
                               {"TSTOP", spice_number(tstop)},
                               {"TMAX", spice_number(tmax)},
                               {"OUTPUT", lower(job.flop->output)},
                               {"END", spice_number(tstop - tmax)},
                               {"A_FROM", spice_number(first)},
                               {"A_TO", spice_number(second)},
                               {"A_RAMP", spice_number(first + ramp)},
                               {"B_FROM", spice_number(second)},
                               {"B_TO", spice_number(tstop)},
                               {"B_RAMP", spice_number(second + ramp)},
                               {"SOURCE", clock_pin ? "vclk" : "vd"}},
                              "flop_energy.inc");
      points.push_back(point);
      owned.push_back(points.size() - 1);
    }

  std::string name = table;
  if (levels_of_deck.size() == 1) name += fmt::format(".q{}", int(levels_of_deck[0]));
  batch.add(job.runs, fmt::format("{}.{}", job.flop->name, name),
            cell_deck(templates, job, options, table, "", flop_options.search_load, blocks),
            [&job, &points, owned](const SpiceResult& result) {
              try {
                MeasureLog log = checked_log(result);
                for (std::size_t k = 0; k < owned.size(); ++k) {
                  EnergyPoint& point = points[owned[k]];
                  std::string where = fmt::format("{} point {}", result.deck_path, k);
                  double end = require_measure(log, fmt::format("qe_{}", k), where);
                  if (std::fabs(end - (point.level ? job.levels.vdd : 0)) > 0.1 * job.levels.vdd)
                    throw MeasureError(fmt::format("{}: Q ends at {:.4g} V, it must not switch", where, end));
                  point.supply_first = -require_measure(log, fmt::format("ea_{}", k), where);
                  point.supply_second = -require_measure(log, fmt::format("eb_{}", k), where);
                  point.pin_first = require_measure(log, fmt::format("pa_{}", k), where);
                  point.pin_second = require_measure(log, fmt::format("pb_{}", k), where);
                }
              } catch (const std::exception& error) {
                job.failures.push_back(error.what());
              }
            });
}

// Index of the slew nearest to target on a log scale
std::size_t nearest_slew(const std::vector<double>& slews, double target) {
  std::size_t best = 0;
  for (std::size_t k = 1; k < slews.size(); ++k)
    if (std::fabs(std::log(slews[k] / target)) < std::fabs(std::log(slews[best] / target))) best = k;
  return best;
}

// Rise and fall tables of one energy figure. The pin capacitance is taken
// at capacitance_slew, an index into slews.
void finish_energy(FlopJob& job, const std::string& name, const std::vector<double>& slews,
                   const std::vector<EnergyPoint>& points, std::size_t capacitance_slew, double& rise_capacitance,
                   double& fall_capacitance) {
  if (job.leakage.status != "pass") return;
  const double vdd = job.levels.vdd;
  try {
    bool clock_pin = on_clock(name);
    bool high = clock_high(name);
    FlopTable rise{name, "rise", {}, {}, {}};
    FlopTable fall = rise;
    fall.edge = "fall";
    for (FlopTable* table : {&rise, &fall}) (clock_pin ? table->clock_slews : table->data_slews) = slews;
    std::vector<double> pin_rise, pin_fall;
    for (std::size_t index = 0; index < slews.size(); ++index) {
      std::vector<double> rises, falls;
      for (const EnergyPoint& point : points) {
        if (point.table != name || point.slew != index) continue;

        // leakage of the states either side of each edge
        double leak = 0;
        if (clock_pin)
          leak = 0.5 * (job.leakage_power.at({false, point.level, point.level}) +
                        job.leakage_power.at({true, point.level, point.level}));
        else
          leak = 0.5 * (job.leakage_power.at({high, false, point.level}) + job.leakage_power.at({high, true, point.level}));
        double first = internal_energy(point.supply_first, vdd, leak, point.window, 0, false);
        double second = internal_energy(point.supply_second, vdd, leak, point.window, 0, false);
        (point.first_rises ? rises : falls).push_back(first);
        (point.first_rises ? falls : rises).push_back(second);
        if (index == capacitance_slew) {
          (point.first_rises ? pin_rise : pin_fall).push_back(point.pin_first);
          (point.first_rises ? pin_fall : pin_rise).push_back(point.pin_second);
        }
      }
      if (rises.empty() || falls.empty())
        throw MeasureError(fmt::format("{}: {} point {} is missing", job.flop->name, name, index));
      rise.values.push_back(mean(rises));
      fall.values.push_back(mean(falls));
    }
    std::string where = fmt::format("{} {} pin", job.flop->name, clock_pin ? job.flop->clock : job.flop->data);
    rise_capacitance = charge_over_swing(mean(pin_rise), "rise", vdd, where);
    fall_capacitance = charge_over_swing(mean(pin_fall), "fall", vdd, where);
    job.record.tables.push_back(rise);
    job.record.tables.push_back(fall);
  } catch (const std::exception& error) {
    job.failures.push_back(fmt::format("{}: {}", name, error.what()));
  }
}

void settled_decks(Batch& batch, FlopJob& job, const Templates& templates, const CharOptions& options,
                   const FlopOptions& flop_options, const std::vector<PointKey>& points) {
  for (const PointKey& point : points) {
    if (!job.settled_asked.insert(point).second) continue;
    auto [clock_slew, data_slew] = point;
    PointTiming timing = point_timing(clock_slew, data_slew, job.levels, flop_options.margin);
    std::string blocks;
    for (bool q_rises : {true, false}) {
      Probe probe = setup_probe(timing, 2 * timing.span, q_rises, true, flop_options.search_load, job.levels);
      probe.tmax = std::min(probe.tmax, flop_options.setup_step);
      blocks += probe_block(templates, job, probe, q_rises ? 0 : 1, options);
    }
    batch.add(job.runs, fmt::format("{}.settled.{}", job.flop->name, job.settled_asked.size() - 1),
              cell_deck(templates, job, options, "settled clock-to-Q", "", flop_options.search_load, blocks),
              [&job, clock_slew, data_slew](const SpiceResult& result) {
                try {
                  MeasureLog log = checked_log(result);
                  for (bool q_rises : {true, false}) {
                    ProbeReading reading = read_probe(log, q_rises ? 0 : 1, probe_measures,
                                                      fmt::format("{} probe {}", result.deck_path, q_rises ? 0 : 1));
                    require_final(reading, {"qe", "dq"});
                    if (!took_new_value(reading, job.levels.vdd, q_rises))
                      throw MeasureError(fmt::format("{}: Q does not take D", reading.where));
                    job.settled[{clock_slew, data_slew, q_rises}] = reading.values.at("dq");
                  }
                } catch (const std::exception& error) {
                  job.failures.push_back(fmt::format("settled clock-to-Q: {}", error.what()));
                }
              });
  }
}

void load_probe_deck(Batch& batch, FlopJob& job, const Templates& templates, const CharOptions& options,
                     const FlopOptions& flop_options) {
  static const std::vector<double> probe_loads = {10e-15, 100e-15, 1000e-15};
  std::string blocks;
  int id = 0;
  for (bool q_rises : {true, false})
    for (double load : probe_loads)
      blocks += probe_block(templates, job, table_probe(options.slew_first, load, q_rises, 50e-12 + 2e4 * load, job.levels),
                            id++, options);
  batch.add(job.runs, fmt::format("{}.ctq.probe", job.flop->name),
            cell_deck(templates, job, options, "clock-to-Q load probe", "", flop_options.search_load, blocks),
            [&job](const SpiceResult& result) {
              for (ClockTable& table : job.tables) {
                ++table.record.runs;
                try {
                  MeasureLog log = checked_log(result);
                  std::vector<double> slews;
                  for (std::size_t k = 0; k < probe_loads.size(); ++k) {
                    int id = int(k) + (table.q_rises ? 0 : 3);
                    ProbeReading reading = read_probe(log, id, probe_measures, fmt::format("{} probe {}", result.deck_path, id));
                    require_final(reading, {"qe", "dq", "sq"});
                    slews.push_back(reading.values.at("sq"));
                  }
                  double slope = (slews[2] - slews[1]) / (probe_loads[2] - probe_loads[1]);
                  if (!(slope > 0)) throw MeasureError(fmt::format("{}: Q slew does not grow with load", result.deck_path));
                  table.estimate.slope = slope;
                  table.estimate.intercept = std::max(5e-12, slews[0] - slope * probe_loads[0]);
                  table.active = true;
                } catch (const std::exception& error) {
                  table.record.status = "failed";
                  table.record.detail = error.what();
                }
              }
            });
}

// ----------------------------------------------------------------------
// Searches in lockstep
// ----------------------------------------------------------------------

Probe task_probe(const SearchTask& task, double argument, const FlopOptions& flop_options) {
  const Thresholds& levels = task.job->levels;
  double load = flop_options.search_load;
  bool data_rises = task.edge == "rise";
  switch (task.kind) {
    case Kind::capture: return setup_probe(task.timing, argument, data_rises, false, load, levels);
    case Kind::setup: {
      Probe probe = setup_probe(task.timing, argument, data_rises, false, load, levels);
      probe.tmax = std::min(probe.tmax, flop_options.setup_step);
      return probe;
    }
    case Kind::hold: return hold_probe(task.timing, argument, data_rises, load, levels);
    case Kind::high_pulse:
    case Kind::low_pulse:
      return pulse_probe(task.timing.clock_ramp, argument, task.widest, task.kind == Kind::high_pulse, task.q_rises, load,
                         levels);
    default: break;
  }
  throw std::logic_error("no probe for this search");
}

double settled_of(const SearchTask& task) {
  auto found = task.job->settled.find({task.clock_slew, task.data_slew, task.q_rises});
  if (found == task.job->settled.end()) throw SearchError("no settled clock-to-Q");
  return found->second;
}

// Clock-to-Q at a finished setup search's point less the settled one
double push_out_of(const SearchTask& setup) { return setup.clock_to_q - settled_of(setup); }

// Takes one reading; throws SearchError or MeasureError to fail the task
void report(SearchTask& task, double argument, const ProbeReading& reading) {
  task.readings[argument] = reading;
  double vdd = task.job->levels.vdd;
  if (task.golden) {
    bool captured = took_new_value(reading, vdd, task.q_rises);
    task.golden->report(captured ? argument + reading.values.at("dq") : infinity);
  } else if (task.kind == Kind::hold) {
    task.bisection->report(undisturbed(reading, vdd, task.q_rises, settled_of(task)));
  } else {
    task.bisection->report(took_new_value(reading, vdd, task.q_rises));
  }
  if (!(task.golden ? task.golden->done() : task.bisection->done())) return;

  // final point
  double final_point = task.golden ? task.golden->best() : task.bisection->passing();
  const ProbeReading& last = task.readings.at(final_point);
  require_final(last, {"qe", "dq"});
  if (task.golden && !(task.golden->best_value() < infinity))
    throw SearchError(fmt::format("{}: no probe captured D", last.where));
  task.value = final_point;
  task.clock_to_q = last.values.at("dq");
  task.active = false;
  task.finished = true;
}

// The figure a finished search hands on to its neighbours: its result, or
// for setup its distance above the capture limit
std::optional<double> handed_on(const SearchTask* task) {
  if (!task || !task->finished || !task->failure.empty()) return std::nullopt;
  if (task->kind == Kind::setup) return task->value - task->after->value;
  return task->value;
}

double ramp_change(const SearchTask& one, const SearchTask& other) {
  return std::fabs(one.timing.clock_ramp - other.timing.clock_ramp) +
         std::fabs(one.timing.data_ramp - other.timing.data_ramp);
}

// A value off three neighbours is taken as a plane through them. A value
// off one neighbour is that neighbour's, widened by half the ramp change,
// except a pulse width, which only grows with the clock ramp.
std::optional<Prediction> predict(const SearchTask& task, const FlopOptions& flop_options) {
  bool setup = task.kind == Kind::setup;
  if (task.preset) {
    Prediction prediction = *task.preset;
    if (setup && !task.centre_absolute) prediction.centre += task.after->value;
    return prediction;
  }
  bool pulse = task.kind == Kind::high_pulse || task.kind == Kind::low_pulse;
  double floor = setup ? flop_options.setup_floor : flop_options.bracket_floor;
  std::optional<double> along_clock = handed_on(task.neighbours[0]);
  std::optional<double> along_data = handed_on(task.neighbours[1]);
  std::optional<double> corner = handed_on(task.neighbours[2]);

  Prediction prediction;
  const SearchTask* source = nullptr;
  if (along_clock && along_data && corner) {
    source = task.neighbours[0];
    double share = setup ? 0.5 : flop_options.plane_share;
    prediction.centre = *along_clock + *along_data - *corner;
    prediction.half_width = std::max(floor, share * (std::fabs(*along_clock - *corner) + std::fabs(*along_data - *corner)));
  } else {
    for (int side : {0, 1}) {
      const SearchTask* neighbour = task.neighbours[side];
      if (handed_on(neighbour) && (!source || ramp_change(task, *neighbour) < ramp_change(task, *source))) source = neighbour;
    }
    if (!source) return std::nullopt;
    double figure = *handed_on(source);
    double change = flop_options.ramp_share * ramp_change(task, *source);
    prediction.centre = pulse ? figure + change : figure;
    if (pulse) prediction.half_width = change + floor;
    else if (setup) prediction.half_width = std::max(floor, 0.5 * std::fabs(figure)) + 0.02 * change;
    else prediction.half_width = std::max(floor, change);
  }
  if (setup) prediction.centre += task.after->value;
  else prediction.low_works = source->bisection->low_works();
  return prediction;
}

void start_task(SearchTask& task, const FlopOptions& flop_options) {
  std::optional<Prediction> prediction;
  if (flop_options.warm_starts) prediction = predict(task, flop_options);
  double resolution = flop_options.resolution;
  if (task.kind == Kind::setup) {
    if (prediction) task.golden.emplace(task.after->value, task.timing.span, resolution, *prediction);
    else task.golden.emplace(task.after->value, task.timing.span, resolution);
  } else {
    bool pulse = task.kind == Kind::high_pulse || task.kind == Kind::low_pulse;
    double low = pulse ? 0.0 : -task.timing.span;
    double high = pulse ? task.widest : task.timing.span;
    if (prediction) task.bisection.emplace(low, high, resolution, *prediction);
    else task.bisection.emplace(low, high, resolution);
  }
  task.active = true;
}

bool can_start(const SearchTask& task, const FlopOptions& flop_options) {
  if (task.kind == Kind::setup && !task.after->finished) return false;
  if (!flop_options.warm_starts) return true;
  return std::all_of(task.waits_for.begin(), task.waits_for.end(), [](const SearchTask* other) { return other->finished; });
}

void fail_task(SearchTask& task, const std::string& why) {
  task.active = false;
  task.finished = true;
  task.failure = why;
  task.job->failures.push_back(fmt::format("{} {} CLK slew {:.4g} ps D slew {:.4g} ps: {}", task.name, task.edge,
                                           task.clock_slew * 1e12, task.data_slew * 1e12, why));
}

void table_pass(Batch& batch, FlopJob& job, ClockTable& table, const Templates& templates, const CharOptions& options,
                const FlopOptions& flop_options) {
  std::vector<PointKey> points = table.plan.needed();
  std::string blocks;
  for (std::size_t k = 0; k < points.size(); ++k) {
    double load = points[k].second;
    blocks += probe_block(templates, job,
                          table_probe(points[k].first, load, table.q_rises, table.estimate.slew(load), job.levels), int(k),
                          options);
  }
  batch.add(job.runs, fmt::format("{}.ctq.{}.pass{}", job.flop->name, table.record.edge, table.record.passes),
            cell_deck(templates, job, options, fmt::format("clock-to-Q {}", table.record.edge), "",
                      flop_options.search_load, blocks),
            [&job, &table, points](const SpiceResult& result) {
              ++table.record.runs;
              ++table.record.passes;
              try {
                MeasureLog log = checked_log(result);
                for (std::size_t k = 0; k < points.size(); ++k) {
                  ProbeReading reading =
                      read_probe(log, int(k), probe_measures, fmt::format("{} point {}", result.deck_path, k));
                  require_final(reading, {"qe", "dq", "sq", "qc"});
                  if (!took_new_value(reading, job.levels.vdd, table.q_rises))
                    throw MeasureError(fmt::format("{}: Q does not take D", reading.where));
                  Probe probe = table_probe(points[k].first, points[k].second, table.q_rises,
                                            table.estimate.slew(points[k].second), job.levels);
                  Sample sample{reading.values.at("dq"), reading.values.at("sq"), -reading.values.at("qc"),
                                probe.tstop - probe.td};
                  if (!(sample.delay > 0) || !(sample.slew > 0) || !(sample.charge >= 0))
                    throw MeasureError(fmt::format("{}: delay {:.4g} s, slew {:.4g} s, charge {:.4g} C", reading.where,
                                                   sample.delay, sample.slew, sample.charge));
                  table.plan.add(points[k], sample);
                }
                table.active = take_step(table.record, table.plan.refine());
              } catch (const std::exception& error) {
                table.active = false;
                table.record.status = "failed";
                table.record.detail = error.what();
              }
            });
}

// One deck of a round's probes and the reader that reports each to its search
void add_search_deck(Batch& batch, FlopJob& job, const std::vector<std::pair<SearchTask*, double>>& probes,
                     const std::string& name, const Templates& templates, const CharOptions& options,
                     const FlopOptions& flop_options) {
  std::string blocks;
  for (std::size_t k = 0; k < probes.size(); ++k)
    blocks += probe_block(templates, job, task_probe(*probes[k].first, probes[k].second, flop_options), int(k), options);
  batch.add(job.runs, name, cell_deck(templates, job, options, "searches", "", flop_options.search_load, blocks),
            [probes](const SpiceResult& result) {
              MeasureLog log;
              std::string problem;
              if (result.exit_code != 0) problem = fmt::format("ngspice exit {}", result.exit_code);
              else log = parse_log(result.log);
              for (std::size_t k = 0; k < probes.size(); ++k) {
                auto [task, argument] = probes[k];
                ProbeReading reading =
                    read_probe(log, int(k), probe_measures, fmt::format("{} probe {}", result.deck_path, k));
                if (!problem.empty()) reading.problem = problem;
                try {
                  report(*task, argument, reading);
                } catch (const std::exception& error) {
                  fail_task(*task, error.what());
                }
              }
            });
}

// ----------------------------------------------------------------------
// Constraint grids
// ----------------------------------------------------------------------

// One refined group of constraint tables: setup with its capture limit and
// push-out, or hold, per D edge, and min_pulse_width per CLK level
struct ConstraintGrid {
  ConstraintGrid(FlopJob& owner, Kind grid_kind, std::string grid_edge, FigureGrid figure_grid)
      : job(&owner), kind(grid_kind), edge(std::move(grid_edge)), grid(std::move(figure_grid)) {}

  FlopJob* job;
  Kind kind;  // setup, hold, high_pulse or low_pulse
  std::string edge;
  FigureGrid grid;
  std::map<PointKey, std::vector<SearchTask*>> searches;
  std::string status = "refining";  // refining, pass, miss or failed
  std::string detail;
  RefineResult last;
  int passes = 0;

  bool pulse() const { return kind == Kind::high_pulse || kind == Kind::low_pulse; }
  std::string title() const { return fmt::format("{} {}", pulse() ? "min_pulse_width" : kind == Kind::setup ? "setup" : "hold", edge); }
};

// The figures that refinement judges on each kind of grid
std::vector<std::string> grid_figures(Kind kind) {
  if (kind == Kind::setup) return {"setup", "push_out"};
  if (kind == Kind::hold) return {"hold"};
  return {"min_pulse_width"};
}

// The searches of one point: capture limit and setup, hold, or the pulse
// width for Q rising and falling
std::vector<SearchTask*> point_tasks(std::vector<std::unique_ptr<SearchTask>>& tasks, FlopJob& job, Kind kind,
                                     const std::string& edge, PointKey point, const FlopOptions& flop_options) {
  auto [clock_slew, data_slew] = point;
  bool pulse = kind == Kind::high_pulse || kind == Kind::low_pulse;
  PointTiming timing = point_timing(clock_slew, data_slew, job.levels, flop_options.margin);
  auto make = [&](Kind task_kind, const char* name, bool q_rises) {
    auto task = std::make_unique<SearchTask>();
    task->job = &job;
    task->kind = task_kind;
    task->name = name;
    task->edge = edge;
    task->clock_slew = clock_slew;
    task->data_slew = data_slew;
    task->q_rises = q_rises;
    task->timing = timing;
    if (pulse) task->widest = timing.clock_ramp + 3 * flop_options.margin;
    tasks.push_back(std::move(task));
    return tasks.back().get();
  };
  bool rises = edge == "rise";
  if (kind == Kind::setup) {
    SearchTask* capture = make(Kind::capture, "capture_limit", rises);
    SearchTask* setup = make(Kind::setup, "setup", rises);
    setup->after = capture;
    return {capture, setup};
  }
  if (kind == Kind::hold) return {make(Kind::hold, "hold", !rises)};
  return {make(kind, "min_pulse_width", true), make(kind, "min_pulse_width", false)};
}

// The judged figures of a point, or the failure of one of its searches
std::vector<double> point_figures(const ConstraintGrid& grid, const std::vector<SearchTask*>& searches) {
  for (const SearchTask* task : searches)
    if (!task->failure.empty()) throw SearchError(fmt::format("{}: {}", task->name, task->failure));
  if (grid.kind == Kind::setup) return {searches[1]->value, push_out_of(*searches[1])};
  if (grid.kind == Kind::hold) return {searches[0]->value};
  return {std::max(searches[0]->value, searches[1]->value)};
}

// Grid points around a point of needed(): itself, the two ends of its
// interval, or the four corners of its cell
std::vector<PointKey> corners_of(const FigureGrid& grid, PointKey point) {
  auto ends = [](const std::vector<double>& axis, double value) -> std::vector<double> {
    auto found = std::lower_bound(axis.begin(), axis.end(), value);
    if (found != axis.end() && *found == value) return {value};
    if (found == axis.begin() || found == axis.end()) throw std::logic_error("point outside its grid");
    return {*(found - 1), *found};
  };
  std::vector<PointKey> corners;
  for (double clock : ends(grid.first(), point.first))
    for (double data : ends(grid.second(), point.second)) corners.push_back({clock, data});
  return corners;
}

// A point added by refinement starts from the searches at its corners: the
// interval between their least and greatest result, widened to the floor
// about its middle
void preset_from_corners(const ConstraintGrid& grid, PointKey point, const std::vector<SearchTask*>& searches,
                         const FlopOptions& flop_options) {
  std::vector<PointKey> corners = corners_of(grid.grid, point);
  for (std::size_t k = 0; k < searches.size(); ++k) {
    SearchTask& task = *searches[k];
    bool setup = task.kind == Kind::setup;
    double least = infinity, greatest = -infinity;
    bool low_works = false;
    for (const PointKey& corner : corners) {
      const SearchTask* source = grid.searches.at(corner)[k];
      double figure = setup ? source->value - source->after->value : source->value;
      least = std::min(least, figure);
      greatest = std::max(greatest, figure);
      if (source->bisection) low_works = source->bisection->low_works();
    }
    double floor = setup ? flop_options.setup_floor : flop_options.bracket_floor;
    task.preset = Prediction{0.5 * (least + greatest), std::max(floor, 0.5 * (greatest - least)), low_works};
  }
}

// Lockstep rounds until every search has finished: one probe a search in
// each batch, with the clock-to-Q table passes alongside
void run_rounds(std::vector<std::unique_ptr<SearchTask>>& tasks, std::vector<std::unique_ptr<FlopJob>>& jobs, Batch& batch,
                SpicePool& pool, const Templates& templates, const CharOptions& run_options,
                const FlopOptions& flop_options, int& round) {
  while (true) {
    for (auto& task : tasks) {
      if (task->active || task->finished || !can_start(*task, flop_options)) continue;
      if (task->kind == Kind::setup && !task->after->failure.empty()) {
        fail_task(*task, "capture limit failed");
        continue;
      }
      if (task->kind == Kind::hold && !task->job->settled.count({task->clock_slew, task->data_slew, task->q_rises})) {
        fail_task(*task, "no settled clock-to-Q");
        continue;
      }
      try {
        start_task(*task, flop_options);
      } catch (const std::exception& error) {
        fail_task(*task, error.what());
      }
    }

    // the round's probes of each cell, shared over the workers by length
    std::map<const FlopJob*, std::vector<std::pair<SearchTask*, double>>> by_job;
    for (auto& task : tasks)
      if (task->active)
        by_job[task->job].push_back({task.get(), task->golden ? task->golden->next() : task->bisection->next()});
    for (auto& entry : by_job) {
      const std::vector<std::pair<SearchTask*, double>>& probes = entry.second;
      FlopJob& job = *probes.front().first->job;
      auto length = [&](const std::pair<SearchTask*, double>& probe) {
        Probe stimulus = task_probe(*probe.first, probe.second, flop_options);
        return stimulus.tstop / stimulus.tmax;
      };
      std::vector<std::vector<std::pair<SearchTask*, double>>> decks(std::min<std::size_t>(pool.workers(), probes.size()));
      std::vector<double> loads(decks.size(), 0);
      std::vector<std::pair<double, std::size_t>> order;
      for (std::size_t k = 0; k < probes.size(); ++k) order.push_back({-length(probes[k]), k});
      std::sort(order.begin(), order.end());
      for (const auto& [negative, k] : order) {
        std::size_t lightest = std::min_element(loads.begin(), loads.end()) - loads.begin();
        decks[lightest].push_back(probes[k]);
        loads[lightest] -= negative;
      }
      for (std::size_t part = 0; part < decks.size(); ++part)
        add_search_deck(batch, job, decks[part], fmt::format("{}.round{}.{}", job.flop->name, round, part), templates,
                        run_options, flop_options);
    }
    for (auto& job : jobs)
      for (ClockTable& table : job->tables)
        if (table.active) table_pass(batch, *job, table, templates, run_options, flop_options);
    if (batch.jobs.empty()) break;
    batch.run(pool);
    ++round;
  }
  for (auto& task : tasks)
    if (!task->finished) fail_task(*task, "its neighbours never finished");
}

}  // namespace

bool timestep_too_small(const std::string& log) { return log.find("Timestep too small") != std::string::npos; }

std::string smaller_step_deck(const std::string& deck, double share) {
  if (!(share > 0 && share < 1)) throw std::invalid_argument(fmt::format("step share {} is not between 0 and 1", share));
  std::istringstream in(deck);
  std::string out;
  int changed = 0, number = 0;
  for (std::string line; std::getline(in, line);) {
    // the title stays the first line
    if (number++ == 1)
      out += fmt::format("* run again with every step bound {:.0f} % smaller: ngspice aborted the first run with "
                         "\"Timestep too small\"\n",
                         100 * (1 - share));
    std::istringstream words(line);
    std::vector<std::string> word;
    for (std::string w; words >> w;) word.push_back(w);
    if (!word.empty() && word[0] == "tran") {
      if (word.size() != 5) throw std::invalid_argument(fmt::format("tran line without a step bound: '{}'", line));
      double bound = 0;
      if (!parse_number(word[4], bound) || !(bound > 0))
        throw std::invalid_argument(fmt::format("tran line with step bound '{}'", word[4]));
      line = fmt::format("tran {} {} {} {}", word[1], word[2], word[3], spice_number(bound * share));
      ++changed;
    }
    out += line + "\n";
  }
  if (changed == 0) throw std::invalid_argument("deck has no tran line");
  return out;
}

void take_committed(FlopRecord& record, const FlopRecord& committed, double tolerance, const SplitRule& rule,
                    const SplitRule& pulse_rule, std::vector<std::string>& failures) {
  std::string where = fmt::format("committed record of {} at {}", committed.cell, committed.corner);
  if (committed.cell != record.cell || committed.corner != record.corner) {
    failures.push_back(fmt::format("{} is not of {} at {}", where, record.cell, record.corner));
    return;
  }
  if (committed.status != "pass") {
    failures.push_back(fmt::format("{} has status {}", where, committed.status));
    return;
  }
  if (committed.search_load != record.search_load) {
    failures.push_back(fmt::format("{} was searched at a Q load of {:.4g} F, not {:.4g} F", where, committed.search_load,
                                   record.search_load));
    return;
  }
  auto index = [](const std::vector<double>& axis, double value) -> std::optional<std::size_t> {
    auto found = std::find(axis.begin(), axis.end(), value);
    if (found == axis.end()) return std::nullopt;
    return std::size_t(found - axis.begin());
  };
  std::vector<std::pair<std::string, std::string>> names;
  for (const char* edge : {"rise", "fall"})
    for (const char* name : {"setup", "hold", "push_out", "capture_limit"}) names.push_back({name, edge});
  names.push_back({"min_pulse_width", "high"});
  names.push_back({"min_pulse_width", "low"});
  std::size_t before = failures.size();
  for (const auto& [name, edge] : names) {
    auto fresh = std::find_if(record.tables.begin(), record.tables.end(),
                              [&](const FlopTable& table) { return table.name == name && table.edge == edge; });
    if (fresh == record.tables.end()) continue;
    const FlopTable* kept = nullptr;
    for (const FlopTable& table : committed.tables)
      if (table.name == name && table.edge == edge) kept = &table;
    if (!kept) {
      failures.push_back(fmt::format("{} has no table {} {}", where, name, edge));
      continue;
    }
    std::size_t fresh_columns = std::max<std::size_t>(1, fresh->data_slews.size());
    for (std::size_t clock = 0; clock < fresh->clock_slews.size(); ++clock)
      for (std::size_t data = 0; data < fresh_columns; ++data) {
        double data_slew = fresh->data_slews.empty() ? 0 : fresh->data_slews[data];
        std::optional<std::size_t> row = index(kept->clock_slews, fresh->clock_slews[clock]);
        std::optional<std::size_t> column = fresh->data_slews.empty() ? std::optional<std::size_t>(0)
                                                                      : index(kept->data_slews, data_slew);
        if (!row || !column || kept->data_slews.empty() != fresh->data_slews.empty()) {
          failures.push_back(fmt::format("{}: table {} {} has no point at CLK slew {:.4g} ps D slew {:.4g} ps", where, name,
                                         edge, fresh->clock_slews[clock] * 1e12, data_slew * 1e12));
          continue;
        }
        double searched = fresh->at(clock, data), written = kept->at(*row, *column);
        if (!(std::fabs(searched - written) <= tolerance))
          failures.push_back(fmt::format("{}: {} {} at CLK slew {:.4g} ps D slew {:.4g} ps is {:.2f} ps, searched afresh "
                                         "{:.2f} ps",
                                         where, name, edge, fresh->clock_slews[clock] * 1e12, data_slew * 1e12,
                                         written * 1e12, searched * 1e12));
      }
  }
  if (failures.size() != before) return;

  // The committed grids must pass refinement under this rule with the
  // searches they record, so that a record refined more loosely, or not at
  // all, is refused
  std::map<std::tuple<std::string, std::string, bool, double, double>, double> searched;
  for (const FlopSearch& search : committed.searches)
    searched[{search.name, search.edge, search.q_rises, search.clock_slew, search.data_slew}] = search.value;
  struct Group {
    std::string edge;
    Kind kind;
    std::vector<std::string> figures;
  };
  std::vector<Group> groups;
  for (const char* edge : {"rise", "fall"})
    for (Kind kind : {Kind::setup, Kind::hold}) groups.push_back({edge, kind, grid_figures(kind)});
  groups.push_back({"high", Kind::high_pulse, grid_figures(Kind::high_pulse)});
  groups.push_back({"low", Kind::low_pulse, grid_figures(Kind::low_pulse)});
  for (const Group& group : groups) {
    const std::string& first = group.figures.front();
    bool present = std::any_of(record.tables.begin(), record.tables.end(),
                               [&](const FlopTable& table) { return table.name == first && table.edge == group.edge; });
    if (!present) continue;
    const FlopTable& table = flop_table(committed, first, group.edge);
    bool pulse = group.kind == Kind::high_pulse || group.kind == Kind::low_pulse;
    std::vector<double> datas = pulse ? std::vector<double>{0.0} : table.data_slews;
    FigureGrid grid(table.clock_slews, datas, group.figures, pulse ? pulse_rule : rule, "CLK slew", "D slew");
    auto value = [&](const std::string& name, double clock, double data) -> std::optional<double> {
      bool rises = group.edge == "rise";
      std::vector<bool> q_edges = pulse ? std::vector<bool>{true, false} : std::vector<bool>{name == "hold" ? !rises : rises};
      std::optional<double> largest;
      for (bool q_rises : q_edges) {
        auto found = searched.find({name, group.edge, q_rises, clock, data});
        if (found == searched.end()) return std::nullopt;
        largest = largest ? std::max(*largest, found->second) : found->second;
      }
      return largest;
    };
    // grid points, middles and centres first, then the zero crossings that
    // their values place
    std::string missing;
    for (std::vector<PointKey> points = grid.needed(); !points.empty() && missing.empty(); points = grid.needed())
      for (const PointKey& point : points) {
        std::vector<double> values;
        for (const std::string& name : group.figures)
          if (std::optional<double> found = value(name, point.first, point.second)) values.push_back(*found);
          else if (missing.empty())
            missing = fmt::format("{} {} at CLK slew {:.4g} ps D slew {:.4g} ps", name, group.edge, point.first * 1e12,
                                  point.second * 1e12);
        if (values.size() == group.figures.size()) grid.add(point, values);
      }
    if (!missing.empty()) {
      failures.push_back(fmt::format("{} holds no search of {}", where, missing));
      continue;
    }
    for (std::size_t figure = 0; figure < group.figures.size(); ++figure) {
      const FlopTable& written = flop_table(committed, group.figures[figure], group.edge);
      for (std::size_t clock = 0; clock < written.clock_slews.size(); ++clock)
        for (std::size_t data = 0; data < datas.size(); ++data)
          if (written.at(clock, data) != grid.at(written.clock_slews[clock], datas[data])[figure])
            failures.push_back(fmt::format("{}: table {} {} differs from its search at CLK slew {:.4g} ps", where,
                                           group.figures[figure], group.edge, written.clock_slews[clock] * 1e12));
    }
    RefineResult check = grid.refine();
    if (!check.done)
      failures.push_back(fmt::format("{}: {} {} misses {:.2f} ps, {:.2f} of the bound, at {}, more than the split rule "
                                     "allows",
                                     where, first, group.edge, check.worst_miss * 1e12, check.worst_ratio,
                                     check.worst_where));
  }
  if (failures.size() != before) return;

  for (const auto& [name, edge] : names)
    for (FlopTable& table : record.tables)
      if (table.name == name && table.edge == edge) table = flop_table(committed, name, edge);
  record.searches = committed.searches;
  std::vector<std::string> notes;
  for (const std::string& note : record.notes)
    if (note.find(" grid ") == std::string::npos || note.find(" passes, ") == std::string::npos) notes.push_back(note);
  for (const std::string& note : committed.notes)
    if (note.find(" grid ") != std::string::npos && note.find(" passes, ") != std::string::npos) notes.push_back(note);
  record.notes = notes;
  record.notes.push_back(fmt::format("constraint tables from the {}; every first-grid point searched afresh lies within "
                                     "{:.2f} ps of it",
                                     where, tolerance * 1e12));
}

CharSummary characterise_flops(const std::vector<KitSpec>& kits, const CharOptions& options,
                               const FlopOptions& flop_options, SpicePool& pool) {
  Templates templates{read_text((fs::path(options.decks) / "flop_cell.sp").string()),
                      read_text((fs::path(options.decks) / "flop_probe.inc").string()),
                      read_text((fs::path(options.decks) / "flop_energy.inc").string()),
                      read_text((fs::path(options.decks) / "flop_leakage.inc").string()),
                      read_text((fs::path(options.decks) / "flop_operating.sp").string()),
                      read_text((fs::path(options.decks) / "flop_state.inc").string())};
  CharOptions run_options = options;
  run_options.model_cards = model_cards(options.models, options.corner.process);
  long runs_before = pool.runs();

  std::vector<std::unique_ptr<FlopJob>> jobs;
  for (const KitSpec& kit : kits)
    for (const FlopSpec& flop : kit.flops) {
      auto job = std::make_unique<FlopJob>();
      job->kit = &kit;
      job->flop = &flop;
      job->levels = thresholds(kit_header(options.corner, kit.key), options.corner.voltage);
      job->netlist = (fs::path(options.extracted) / (flop.name + ".spice")).string();
      job->ports = flop_ports(job->netlist, flop);
      job->cell = subckt_nodes(job->netlist, flop.name);
      job->record.cell = flop.name;
      job->record.corner = options.corner.name;
      job->record.search_load = flop_options.search_load;
      job->leakage.corner = options.corner.name;
      for (int k = 0; k < 2; ++k) {
        ClockTable& table = job->tables[k];
        table.q_rises = k == 0;
        table.record.cell = flop.name;
        table.record.input = flop.clock;
        table.record.input_edge = "rise";
        table.record.edge = table.q_rises ? "rise" : "fall";
        table.record.corner = options.corner.name;
      }
      jobs.push_back(std::move(job));
    }

  for (const auto& [cell, record] : flop_options.committed)
    if (std::none_of(jobs.begin(), jobs.end(), [&](const auto& job) { return job->flop->name == cell; }))
      throw std::runtime_error(fmt::format("the committed record of {} names no flip-flop of this run", cell));

  // first pass: settled clock-to-Q, leakage states, energies and the load probe
  Batch batch;
  std::vector<std::vector<EnergyPoint>> energies(jobs.size());
  for (std::size_t index = 0; index < jobs.size(); ++index) {
    FlopJob& job = *jobs[index];
    std::vector<PointKey> first_grid;
    for (double clock : flop_options.clock_slews)
      for (double data : flop_options.data_slews) first_grid.push_back({clock, data});
    settled_decks(batch, job, templates, run_options, flop_options, first_grid);
    state_deck(batch, job, templates, run_options, flop_options);
    for (const char* name : {"data_energy", "data_energy_clock_high"})
      energy_deck(batch, job, templates, run_options, flop_options, name, flop_options.data_slews, {false, true},
                  energies[index]);
    if (flop_options.clock_to_q_tables) load_probe_deck(batch, job, templates, run_options, flop_options);
  }
  batch.run(pool);
  for (auto& job : jobs) operating_deck(batch, *job, templates, run_options);
  batch.run(pool);
  for (std::size_t index = 0; index < jobs.size(); ++index) {
    FlopJob& job = *jobs[index];
    double unused_rise = 0, unused_fall = 0;
    finish_energy(job, "data_energy", flop_options.data_slews, energies[index], flop_options.data_slews.size() / 2,
                  job.record.data_rise_capacitance, job.record.data_fall_capacitance);
    finish_energy(job, "data_energy_clock_high", flop_options.data_slews, energies[index],
                  flop_options.data_slews.size() / 2, unused_rise, unused_fall);
  }

  // clock-to-Q grids, the load axis ending where either Q edge reaches its slew
  for (auto& job : jobs) {
    double last_load = 0;
    for (ClockTable& table : job->tables) {
      if (!table.active) continue;
      double reach = 100e-15 + (options.slew_at_max_load - table.estimate.slew(100e-15)) / table.estimate.slope;
      reach = std::round(reach * 1e17) / 1e17;
      last_load = last_load == 0 ? reach : std::min(last_load, reach);
    }
    for (ClockTable& table : job->tables) {
      if (!table.active) continue;
      if (!(last_load > options.load_first * 4)) {
        table.active = false;
        table.record.status = "failed";
        table.record.detail = fmt::format("load axis ends at {:.3g} F", last_load);
        continue;
      }
      table.plan = TablePlan(geometric_axis(options.slew_first, options.slew_last, options.first_points),
                             geometric_axis(options.load_first, last_load, options.first_points), options.rule);
    }
  }

  // searches on the first grid
  std::vector<std::unique_ptr<SearchTask>> tasks;
  std::vector<std::unique_ptr<ConstraintGrid>> grids;
  for (auto& job : jobs) {
    const std::vector<double>& clocks = flop_options.clock_slews;
    const std::vector<double>& datas = flop_options.data_slews;
    for (const char* edge : {"rise", "fall"})
      for (Kind kind : {Kind::setup, Kind::hold})
        grids.push_back(std::make_unique<ConstraintGrid>(
            *job, kind, edge,
            FigureGrid(clocks, datas, grid_figures(kind), flop_options.rule, "CLK slew", "D slew")));
    for (Kind kind : {Kind::high_pulse, Kind::low_pulse})
      grids.push_back(std::make_unique<ConstraintGrid>(*job, kind, kind == Kind::high_pulse ? "high" : "low",
                                                       FigureGrid(clocks, {0.0}, grid_figures(kind), flop_options.pulse_rule,
                                                                  "CLK slew", "D slew")));
  }
  for (auto& grid : grids)
    for (std::size_t clock = 0; clock < grid->grid.first().size(); ++clock)
      for (std::size_t data = 0; data < grid->grid.second().size(); ++data) {
        PointKey point{grid->grid.first()[clock], grid->grid.second()[data]};
        std::vector<SearchTask*> searches = point_tasks(tasks, *grid->job, grid->kind, grid->edge, point, flop_options);
        for (SearchTask* task : searches) {
          task->clock = clock;
          task->data = data;
        }
        grid->searches[point] = searches;
      }

  // neighbours on the grid and what each warm start waits for
  std::map<std::tuple<const FlopJob*, Kind, std::string, bool, std::size_t, std::size_t>, SearchTask*> index;
  for (auto& task : tasks)
    index[{task->job, task->kind, task->edge, task->q_rises, task->clock, task->data}] = task.get();
  auto at = [&index](const SearchTask& task, Kind kind, const std::string& edge, bool q_rises, std::size_t clock_down,
                     std::size_t data_down) -> SearchTask* {
    if (clock_down > task.clock || data_down > task.data) return nullptr;
    auto found = index.find({task.job, kind, edge, q_rises, task.clock - clock_down, task.data - data_down});
    return found == index.end() ? nullptr : found->second;
  };
  const std::pair<std::size_t, std::size_t> steps[3] = {{1, 0}, {0, 1}, {1, 1}};
  for (auto& task : tasks) {
    for (int k = 0; k < 3; ++k)
      task->neighbours[k] = at(*task, task->kind, task->edge, task->q_rises, steps[k].first, steps[k].second);
    for (const auto& [clock_down, data_down] : steps) {
      if (task->kind == Kind::setup) {
        if (SearchTask* neighbour = at(*task, Kind::setup, task->edge, task->q_rises, clock_down, data_down))
          task->waits_for.push_back(neighbour);
        continue;
      }
      bool pulse = task->kind == Kind::high_pulse || task->kind == Kind::low_pulse;
      for (Kind kind : pulse ? std::vector<Kind>{Kind::high_pulse, Kind::low_pulse} : std::vector<Kind>{Kind::capture, Kind::hold})
        for (const char* edge : pulse ? std::vector<const char*>{"high", "low"} : std::vector<const char*>{"rise", "fall"})
          for (bool q_rises : {true, false})
            if (SearchTask* neighbour = at(*task, kind, edge, q_rises, clock_down, data_down))
              task->waits_for.push_back(neighbour);
    }
  }

  int round = 0;
  run_rounds(tasks, jobs, batch, pool, templates, run_options, flop_options, round);

  // Refinement: each pass searches the middle of every interval and the
  // centre of every cell of the grids that still miss, then splits
  auto collect = [&]() {
    for (auto& grid : grids) {
      if (grid->status != "refining") continue;
      for (const auto& [point, searches] : grid->searches) {
        if (grid->grid.has(point)) continue;
        try {
          grid->grid.add(point, point_figures(*grid, searches));
        } catch (const std::exception& error) {
          grid->status = "failed";
          grid->detail = fmt::format("CLK slew {:.4g} ps D slew {:.4g} ps: {}", point.first * 1e12, point.second * 1e12,
                                     error.what());
          break;
        }
      }
    }
  };
  collect();
  for (auto& grid : grids)
    if (grid->status == "refining" && flop_options.committed.count(grid->job->flop->name)) grid->status = "pass";
  while (flop_options.refine) {
    std::size_t added = 0;
    std::map<FlopJob*, std::vector<PointKey>> settled_points;
    for (auto& grid : grids) {
      if (grid->status != "refining") continue;
      std::vector<PointKey> points = grid->grid.needed();
      if (points.empty()) {
        grid->last = grid->grid.refine();
        ++grid->passes;
        std::cout << fmt::format("{:<30} {:<20} pass {:>2}: grid {} x {}, worst {:.2f} ps, {:.2f} of the bound, {}\n",
                                 grid->job->flop->name, grid->title(), grid->passes, grid->grid.first().size(),
                                 grid->grid.second().size(), grid->last.worst_miss * 1e12, grid->last.worst_ratio, grid->last.worst_where);
        if (grid->last.done) grid->status = "pass";
        else if (grid->last.capped) grid->status = "miss";
        if (grid->status != "refining") continue;
        points = grid->grid.needed();
      }
      for (const PointKey& point : points) {
        std::vector<SearchTask*> searches = point_tasks(tasks, *grid->job, grid->kind, grid->edge, point, flop_options);
        preset_from_corners(*grid, point, searches, flop_options);
        grid->searches[point] = searches;
        if (!grid->pulse()) settled_points[grid->job].push_back(point);
        added += searches.size();
      }
    }
    if (added == 0) break;
    for (auto& [job, points] : settled_points) settled_decks(batch, *job, templates, run_options, flop_options, points);
    batch.run(pool);
    run_rounds(tasks, jobs, batch, pool, templates, run_options, flop_options, round);
    collect();
  }
  for (auto& grid : grids) {
    if (grid->status == "refining") grid->status = "pass";
    if (grid->status == "miss")
      grid->job->failures.push_back(fmt::format("{} misses {:.2f} ps, {:.2f} of the bound ({}), with an axis at {} points",
                                                grid->title(), grid->last.worst_miss * 1e12, grid->last.worst_ratio,
                                                grid->last.worst_where, grid->grid.rule().cap));
    if (grid->status == "failed") grid->job->failures.push_back(fmt::format("{}: {}", grid->title(), grid->detail));
  }

  // clock_energy over the final slew axis of the clock-to-Q tables
  for (std::size_t index = 0; index < jobs.size(); ++index) {
    FlopJob& job = *jobs[index];
    std::set<double> axis;
    std::vector<std::vector<double>> table_axes;
    if (flop_options.clock_to_q_tables)
      for (ClockTable& table : job.tables)
        if (table.record.status != "failed") {
          table_axes.push_back(table.plan.slews());
          axis.insert(table_axes.back().begin(), table_axes.back().end());
        }
    if (axis.empty()) axis.insert(flop_options.clock_slews.begin(), flop_options.clock_slews.end());
    if (table_axes.size() == 2 && table_axes[0] != table_axes[1])
      job.record.notes.push_back("clock_energy is taken over the union of the slew axes of the Q rise and Q fall tables");
    job.clock_energy_slews.assign(axis.begin(), axis.end());
    for (bool level : {false, true})
      energy_deck(batch, job, templates, run_options, flop_options, "clock_energy", job.clock_energy_slews, {level},
                  energies[index]);
  }
  batch.run(pool);
  for (std::size_t index = 0; index < jobs.size(); ++index) {
    FlopJob& job = *jobs[index];
    std::size_t middle = nearest_slew(job.clock_energy_slews, flop_options.clock_slews[flop_options.clock_slews.size() / 2]);
    job.clock_capacitance_slew = job.clock_energy_slews[middle];
    finish_energy(job, "clock_energy", job.clock_energy_slews, energies[index], middle, job.record.clock_rise_capacitance,
                  job.record.clock_fall_capacitance);
  }

  // records
  CharSummary summary;
  for (auto& job : jobs) {
    FlopRecord& record = job->record;
    std::map<std::string, int> probes;
    int warm = 0, widened = 0, searches = 0;
    for (auto& task : tasks) {
      if (task->job != job.get()) continue;
      auto tally = [&](const auto& search) {
        probes[task->name] += search.probes();
        warm += search.warm();
        widened += search.widened();
      };
      ++searches;
      probes.emplace(task->name, 0);
      if (task->golden) tally(*task->golden);
      else if (task->bisection) tally(*task->bisection);
    }

    // tables on each grid's final axes; a grid that failed or missed writes none
    for (auto& grid : grids) {
      if (grid->job != job.get()) continue;
      if (grid->status == "failed" || grid->status == "miss") {
        std::cout << fmt::format("{:<30} {:<20} {:<6} {}\n", job->flop->name, grid->title(), grid->status,
                                 grid->status == "miss" ? grid->last.worst_where : grid->detail);
        continue;
      }
      const std::vector<double>& clocks = grid->grid.first();
      std::vector<double> datas = grid->pulse() ? std::vector<double>{} : grid->grid.second();
      auto table = [&](const char* name, auto value) {
        FlopTable written{name, grid->edge, clocks, datas, {}};
        for (double clock : clocks)
          for (double data : grid->grid.second()) written.values.push_back(value(grid->searches.at({clock, data})));
        record.tables.push_back(written);
      };
      if (grid->kind == Kind::setup) {
        table("setup", [](const std::vector<SearchTask*>& point) { return point[1]->value; });
        table("push_out", [](const std::vector<SearchTask*>& point) { return push_out_of(*point[1]); });
        table("capture_limit", [](const std::vector<SearchTask*>& point) { return point[0]->value; });
      } else if (grid->kind == Kind::hold) {
        table("hold", [](const std::vector<SearchTask*>& point) { return point[0]->value; });
      } else {
        table("min_pulse_width",
              [](const std::vector<SearchTask*>& point) { return std::max(point[0]->value, point[1]->value); });
      }
      for (const auto& [point, searches] : grid->searches) {
        if (std::any_of(searches.begin(), searches.end(), [](const SearchTask* task) { return !task->failure.empty(); }))
          continue;
        for (const SearchTask* task : searches) {
          record.searches.push_back({task->name, task->edge, task->q_rises, point.first, point.second, task->value});
          if (task->kind == Kind::setup)
            record.searches.push_back(
                {"push_out", task->edge, task->q_rises, point.first, point.second, push_out_of(*task)});
        }
      }
      std::string worst = grid->passes == 0 ? "not refined"
                                            : fmt::format("worst {:.2f} ps, {:.2f} of the bound, {}",
                                                          grid->last.worst_miss * 1e12, grid->last.worst_ratio,
                                                          grid->last.worst_where);
      record.notes.push_back(fmt::format("{} {} grid {} x {} after {} passes, {}", grid->title(), grid->status, clocks.size(),
                                         std::max<std::size_t>(1, datas.size()), grid->passes, worst));
      std::cout << fmt::format("{:<30} {:<20} {:<6} grid {:>2} x {:<2} passes {:>2}  {}\n", job->flop->name, grid->title(),
                               grid->status, clocks.size(), std::max<std::size_t>(1, datas.size()), grid->passes, worst);
    }

    auto committed = flop_options.committed.find(job->flop->name);
    if (committed != flop_options.committed.end())
      take_committed(record, committed->second, flop_options.resolution, flop_options.rule, flop_options.pulse_rule,
                     job->failures);

    record.runs = job->runs;
    record.notes.push_back(fmt::format("warm starts {} of {} searches, {} widened to the full bracket", warm, searches, widened));
    std::string detail;
    for (const std::string& failure : job->failures) detail += (detail.empty() ? "" : "; ") + failure;
    for (const ClockTable& table : job->tables)
      if (flop_options.clock_to_q_tables && table.record.status != "pass")
        detail += fmt::format("{}clock-to-Q {} {}: {}", detail.empty() ? "" : "; ", table.record.edge, table.record.status,
                              table.record.detail);
    record.status = detail.empty() ? "pass" : "failed";
    record.detail = detail;

    // a failed record keeps only whole tables
    if (!detail.empty()) {
      std::vector<FlopTable> whole;
      for (const FlopTable& table : record.tables)
        if (std::all_of(table.values.begin(), table.values.end(), [](double value) { return std::isfinite(value); }))
          whole.push_back(table);
      record.tables = whole;
    }
    write_flop_record(record, flop_path(options.char_dir, job->kit->key, job->flop->name));
    if (job->leakage.status.empty()) job->leakage.status = "failed";
    write_leakage(job->leakage, leakage_path(options.char_dir, job->kit->key, job->flop->name));

    for (ClockTable& table : job->tables) {
      if (!flop_options.clock_to_q_tables) break;
      table.record.pin_capacitance = record.clock_rise_capacitance;
      table.record.pin_slew = job->clock_capacitance_slew;
      table.record.pin_load = flop_options.search_load;
      if (table.record.status != "failed") {
        table.record.slews = table.plan.slews();
        table.record.loads = table.plan.loads();
        table.record.samples = table.plan.samples();
      }
      write_record(table.record,
                   record_path(options.char_dir, job->kit->key, job->flop->name, job->flop->clock, table.record.edge));
      summary.points += long(table.record.samples.size());
      std::cout << fmt::format("{:<30} CLK->Q {:<4} {:<6} grid {:>2} x {:<2} runs {:>2} points {:>4}  worst {:.2f} % {}\n",
                               job->flop->name, table.record.edge, table.record.status, table.record.slews.size(),
                               table.record.loads.size(), table.record.runs, table.record.samples.size(),
                               table.record.worst_percent, table.record.detail);
      summary.tables.push_back(table.record);
    }
    std::cout << fmt::format("{:<30} searches {}, probes:", job->flop->name, record.status);
    for (const auto& [name, count] : probes) std::cout << fmt::format(" {} {}", name, count);
    std::cout << fmt::format(", {} rounds, {} of {} warm, {} widened\n", round, warm, searches, widened);
    for (const FlopTable& table : record.tables) {
      double scale = table.name.find("energy") != std::string::npos ? 1e-12 : 1e-9;
      std::string values;
      for (double value : table.values) values += fmt::format(" {:.4g}", value / scale);
      std::cout << fmt::format("    {:<22} {:<4} [{}]{}\n", table.name, table.edge, scale == 1e-9 ? "ns" : "pJ", values);
    }
    if (!detail.empty()) std::cout << "    " << detail << "\n";
  }
  summary.runs = pool.runs() - runs_before;
  return summary;
}

namespace {

Kind point_kind(const std::string& name, const std::string& edge) {
  if (name == "setup") return Kind::setup;
  if (name == "hold") return Kind::hold;
  if (name == "min_pulse_width") return edge == "high" ? Kind::high_pulse : Kind::low_pulse;
  throw std::invalid_argument(fmt::format("no search is named {}", name));
}

}  // namespace

void search_points(const KitSpec& kit, const FlopSpec& flop, const CharOptions& options, const FlopOptions& flop_options,
                   std::vector<ConstraintPoint>& points, SpicePool& pool) {
  Templates templates{read_text((fs::path(options.decks) / "flop_cell.sp").string()),
                      read_text((fs::path(options.decks) / "flop_probe.inc").string()), "", "", "", ""};
  CharOptions run_options = options;
  run_options.model_cards = model_cards(options.models, options.corner.process);

  std::vector<std::unique_ptr<FlopJob>> jobs;
  jobs.push_back(std::make_unique<FlopJob>());
  FlopJob& job = *jobs.front();
  job.kit = &kit;
  job.flop = &flop;
  job.levels = thresholds(kit_header(options.corner, kit.key), options.corner.voltage);
  job.netlist = (fs::path(options.extracted) / (flop.name + ".spice")).string();
  job.ports = flop_ports(job.netlist, flop);
  job.cell = subckt_nodes(job.netlist, flop.name);

  // Hinted searches start from the narrowest interval that still lets
  // their final probes prove the result
  const double bisection_width = 0.5 * flop_options.resolution, golden_width = 4 * flop_options.resolution;
  std::vector<std::unique_ptr<SearchTask>> tasks;
  std::vector<std::vector<SearchTask*>> searches;
  std::vector<PointKey> settled_points;
  std::vector<PointTiming> timings;
  for (ConstraintPoint& point : points) {
    Kind kind = point_kind(point.name, point.edge);
    bool pulse = kind == Kind::high_pulse || kind == Kind::low_pulse;
    PointKey key{point.clock_slew, pulse ? 0.0 : point.data_slew};
    timings.push_back(point_timing(key.first, key.second, job.levels, flop_options.margin));
    if (!point.search) {
      if (!point.hints.empty()) throw std::invalid_argument(fmt::format("{} {} runs no search to hint", point.name, point.edge));
      if (!point.written || kind == Kind::setup)
        throw std::invalid_argument(fmt::format("{} {} without a search needs a written hold or pulse width", point.name,
                                                point.edge));
      searches.push_back({});
      continue;
    }
    searches.push_back(point_tasks(tasks, job, kind, point.edge, key, flop_options));
    if (!point.hints.empty() && point.hints.size() != searches.back().size())
      throw std::invalid_argument(fmt::format("{} {} takes {} hints", point.name, point.edge, searches.back().size()));
    for (std::size_t k = 0; k < point.hints.size(); ++k) {
      if (!point.hints[k]) continue;
      SearchTask& task = *searches.back()[k];
      bool golden = task.kind == Kind::setup;
      task.preset = Prediction{*point.hints[k], golden ? golden_width : bisection_width, false};
      task.centre_absolute = true;
    }
    if (!pulse) settled_points.push_back(key);
  }
  Batch batch;
  settled_decks(batch, job, templates, run_options, flop_options, settled_points);
  batch.run(pool);
  int round = 0;
  FlopOptions warm = flop_options;
  warm.warm_starts = true;
  run_rounds(tasks, jobs, batch, pool, templates, run_options, warm, round);

  // the flop at the written hold or pulse width
  std::vector<std::pair<std::size_t, Probe>> written;
  for (std::size_t index = 0; index < points.size(); ++index) {
    const ConstraintPoint& point = points[index];
    if (!point.written) continue;
    const PointTiming& timing = timings[index];
    Kind kind = point_kind(point.name, point.edge);
    if (kind == Kind::hold)
      written.push_back(
          {index, hold_probe(timing, *point.written, point.edge == "rise", flop_options.search_load, job.levels)});
    else if (kind == Kind::high_pulse || kind == Kind::low_pulse)
      for (bool q_rises : {true, false})
        written.push_back({index, pulse_probe(timing.clock_ramp, *point.written, timing.clock_ramp + 3 * flop_options.margin,
                                              kind == Kind::high_pulse, q_rises, flop_options.search_load, job.levels)});
  }
  // one deck a worker, the probes dealt out in turn
  std::map<std::size_t, int> working;
  std::map<std::size_t, std::string> problems;
  std::size_t decks = std::min<std::size_t>(pool.workers(), written.size());
  for (std::size_t part = 0; part < decks; ++part) {
    std::vector<std::size_t> owned;
    std::string blocks;
    for (std::size_t k = part; k < written.size(); k += decks) {
      blocks += probe_block(templates, job, written[k].second, int(owned.size()), run_options);
      owned.push_back(k);
    }
    batch.add(job.runs, fmt::format("{}.written.{}", flop.name, part),
              cell_deck(templates, job, run_options, "written constraints", "", flop_options.search_load, blocks),
              [&, owned](const SpiceResult& result) {
                MeasureLog log;
                std::string problem;
                if (result.exit_code != 0) problem = fmt::format("ngspice exit {}", result.exit_code);
                else log = parse_log(result.log);
                for (std::size_t id = 0; id < owned.size(); ++id) {
                  const auto& [index, probe] = written[owned[id]];
                  ProbeReading reading =
                      read_probe(log, int(id), probe_measures, fmt::format("{} probe {}", result.deck_path, id));
                  if (!problem.empty()) reading.problem = problem;
                  if (!reading.problem.empty()) problems[index] = reading.problem;
                  working[index] += took_new_value(reading, job.levels.vdd, probe.q_rises);
                }
              });
  }
  batch.run(pool);

  for (std::size_t index = 0; index < points.size(); ++index) {
    ConstraintPoint& point = points[index];
    const std::vector<SearchTask*>& point_searches = searches[index];
    for (const SearchTask* task : point_searches)
      if (!task->failure.empty() && point.failure.empty()) point.failure = fmt::format("{}: {}", task->name, task->failure);
    if (problems.count(index) && point.failure.empty()) point.failure = "written value: " + problems.at(index);
    if (!point.failure.empty()) continue;
    Kind kind = point_kind(point.name, point.edge);
    point.works_at_written = point.written && working[index] == (kind == Kind::hold ? 1 : 2);
    if (!point.search) continue;
    const SearchTask& last = *point_searches.back();
    if (last.kind == Kind::setup) {
      point.value = last.value;
      point.push_out = push_out_of(last);
    } else {
      point.value = point_searches.front()->value;
      for (const SearchTask* task : point_searches) point.value = std::max(point.value, task->value);
    }
  }
}

}  // namespace olct
