// ----------------------------------------------------------------------
// test_flop_record.cpp: flip-flop record writer and reader
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <regex>

#include "char/flipflop.hpp"
#include "char/grid.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;
using olct::test::contains;
using olct::test::slurp;
using olct::test::TempDir;
using olct::test::thrown_message;
using olct::test::write_text;

namespace {

FlopRecord sample_record() {
  FlopRecord record;
  record.cell = "nokit_cell";
  record.corner = "ss_n40C_1v44";
  record.status = "pass";
  record.search_load = 5e-15;
  record.clock_rise_capacitance = 1.7e-15;
  record.clock_fall_capacitance = 1.8e-15;
  record.data_rise_capacitance = 1.9e-15;
  record.data_fall_capacitance = 2.0e-15;
  record.runs = 123;
  record.tables.push_back({"setup", "rise", {1e-11, 5e-9}, {1e-11, 2.236e-10, 5e-9}, {1, 2, 3, 4, 5, 6.5e-10}});
  record.tables.push_back({"min_pulse_width", "high", {1e-11, 5e-9}, {}, {4.5e-10, 1.1e-9}});
  record.tables.push_back({"data_energy", "fall", {}, {1e-11, 5e-9}, {1.2e-14, -3e-16}});
  return record;
}

// Replaces the first line that starts with key
std::string with_line(const std::string& text, const std::string& key, const std::string& line) {
  return std::regex_replace(text, std::regex("(^|\n)" + key + "[^\n]*"), "$1" + line, std::regex_constants::format_first_only);
}

}  // namespace

TEST(FlopRecord, RoundTrip) {
  TempDir dir;
  FlopRecord record = sample_record();
  std::string path = flop_path(dir.str(), "hd", record.cell);
  EXPECT_TRUE(contains(path, "hd/nokit_cell.flop.tsv")) << path;
  write_flop_record(record, path);
  FlopRecord back = read_flop_record(path);
  EXPECT_EQ(back.cell, record.cell);
  EXPECT_EQ(back.status, "pass");
  EXPECT_EQ(back.detail, "");
  EXPECT_EQ(back.runs, 123);
  EXPECT_DOUBLE_EQ(back.search_load, 5e-15);
  EXPECT_DOUBLE_EQ(back.clock_fall_capacitance, 1.8e-15);
  EXPECT_DOUBLE_EQ(back.data_rise_capacitance, 1.9e-15);
  ASSERT_EQ(back.tables.size(), 3u);
  const FlopTable& setup = flop_table(back, "setup", "rise");
  EXPECT_DOUBLE_EQ(setup.at(1, 2), 6.5e-10);
  EXPECT_DOUBLE_EQ(setup.at(0, 1), 2);
  EXPECT_DOUBLE_EQ(flop_table(back, "min_pulse_width", "high").at(1, 0), 1.1e-9);
  EXPECT_DOUBLE_EQ(flop_table(back, "data_energy", "fall").at(0, 1), -3e-16);
  EXPECT_THROW(flop_table(back, "hold", "rise"), StoreError);
}

TEST(FlopRecord, NotesAndClockHighTableRoundTrip) {
  TempDir dir;
  FlopRecord record = sample_record();
  record.notes = {"clock_energy is taken over the union of the slew axes of the Q rise and Q fall tables"};
  record.tables.push_back({"data_energy_clock_high", "rise", {}, {1e-11, 5e-9}, {2e-18, 3.6e-15}});
  record.tables.push_back({"clock_energy", "rise", {5e-12, 1.58e-10, 5e-9}, {}, {1.18e-14, 1.17e-14, 1.12e-14}});
  write_flop_record(record, dir.file("notes.tsv"));
  FlopRecord back = read_flop_record(dir.file("notes.tsv"));
  EXPECT_EQ(back.notes, record.notes);
  EXPECT_DOUBLE_EQ(flop_table(back, "data_energy_clock_high", "rise").at(0, 1), 3.6e-15);
  EXPECT_EQ(flop_table(back, "clock_energy", "rise").clock_slews.size(), 3u);
}

TEST(FlopRecord, FailedRecordKeepsItsDetail) {
  TempDir dir;
  FlopRecord record = sample_record();
  record.status = "failed";
  record.detail = "hold rise clock 0 data 2: bracket gives the same outcome at both ends";
  record.tables.clear();
  write_flop_record(record, dir.file("failed.tsv"));
  FlopRecord back = read_flop_record(dir.file("failed.tsv"));
  EXPECT_EQ(back.status, "failed");
  EXPECT_EQ(back.detail, record.detail);
  EXPECT_TRUE(back.tables.empty());
}

TEST(FlopRecord, GarbledNumberNamesFileAndLine) {
  TempDir dir;
  write_flop_record(sample_record(), dir.file("good.tsv"));
  std::string text = slurp(dir.file("good.tsv"));
  write_text(dir / "bad.tsv", with_line(text, "search_load", "search_load 5e-15x"));
  std::string message = thrown_message<StoreError>([&] { read_flop_record(dir.file("bad.tsv")); });
  EXPECT_TRUE(contains(message, dir.file("bad.tsv") + ":6:")) << message;

  write_text(dir / "bad_value.tsv", with_line(text, "values", "values 1 2 nan 4 5 6"));
  message = thrown_message<StoreError>([&] { read_flop_record(dir.file("bad_value.tsv")); });
  EXPECT_TRUE(contains(message, "bad_value.tsv:13:")) << message;
}

TEST(FlopRecord, MissingFieldFails) {
  TempDir dir;
  write_flop_record(sample_record(), dir.file("good.tsv"));
  std::string text = slurp(dir.file("good.tsv"));
  write_text(dir / "no_load.tsv", with_line(text, "search_load", ""));
  std::string message = thrown_message<StoreError>([&] { read_flop_record(dir.file("no_load.tsv")); });
  EXPECT_TRUE(contains(message, "no_load.tsv: no search_load line")) << message;

  write_text(dir / "no_axis.tsv", with_line(text, "data_slews", ""));
  message = thrown_message<StoreError>([&] { read_flop_record(dir.file("no_axis.tsv")); });
  EXPECT_TRUE(contains(message, "no_axis.tsv:")) << message;
  EXPECT_TRUE(contains(message, "no data_slews line")) << message;

  write_text(dir / "cut.tsv", text.substr(0, text.find("end\n")));
  message = thrown_message<StoreError>([&] { read_flop_record(dir.file("cut.tsv")); });
  EXPECT_TRUE(contains(message, "cut short")) << message;

  EXPECT_THROW(read_flop_record(dir.file("absent.tsv")), StoreError);
}

TEST(FlopRecord, ValueCountMustFitTheAxes) {
  TempDir dir;
  write_flop_record(sample_record(), dir.file("good.tsv"));
  std::string text = slurp(dir.file("good.tsv"));

  // one value short and one too many of a 2 by 3 grid
  for (const char* values : {"values 1 2 3 4 5", "values 1 2 3 4 5 6 7"}) {
    write_text(dir / "count.tsv", with_line(text, "values", values));
    std::string message = thrown_message<StoreError>([&] { read_flop_record(dir.file("count.tsv")); });
    EXPECT_TRUE(contains(message, "count.tsv:13:")) << message;
    EXPECT_TRUE(contains(message, "for a 2 by 3 grid")) << message;
  }

  // a table without any axis
  write_text(dir / "axisless.tsv", std::regex_replace(text, std::regex("clock_slews [^\n]*\ndata_slews [^\n]*\nvalues 1 2 3"),
                                                      "clock_slews\ndata_slews\nvalues 1 2 3"));
  EXPECT_THROW(read_flop_record(dir.file("axisless.tsv")), StoreError);
}

TEST(FlopRecord, UnknownLineAndRepeatsFail) {
  TempDir dir;
  write_flop_record(sample_record(), dir.file("good.tsv"));
  std::string text = slurp(dir.file("good.tsv"));
  write_text(dir / "unknown.tsv", with_line(text, "runs", "runs 123\nnokit_field 1"));
  std::string message = thrown_message<StoreError>([&] { read_flop_record(dir.file("unknown.tsv")); });
  EXPECT_TRUE(contains(message, "unknown.tsv:8:")) << message;

  write_text(dir / "twice.tsv", with_line(text, "end", "table setup rise\nclock_slews 1\ndata_slews 1\nvalues 1\nend"));
  message = thrown_message<StoreError>([&] { read_flop_record(dir.file("twice.tsv")); });
  EXPECT_TRUE(contains(message, "table setup rise given twice")) << message;

  write_text(dir / "status.tsv", with_line(text, "status", "status miss"));
  EXPECT_THROW(read_flop_record(dir.file("status.tsv")), StoreError);
}

// ----------------------------------------------------------------------
// Node reader
// ----------------------------------------------------------------------

namespace {

const std::string nodes_case = olct::test::source_dir().string() + "/tests/cases/flipflop/nodes.spice";

std::string netlist_message(const TempDir& dir, const std::string& text) {
  write_text(dir / "cell.spice", text);
  return thrown_message<NetlistError>([&] { subckt_nodes(dir.file("cell.spice"), "nokit_cell"); });
}

}  // namespace

TEST(FlopRecord, SearchLinesRoundTrip) {
  TempDir dir;
  FlopRecord record = sample_record();
  record.searches = {{"setup", "rise", true, 1e-11, 1.1e-10, 2.5e-10},
                     {"hold", "fall", true, 2.6e-9, 1e-11, -4.2e-11},
                     {"min_pulse_width", "low", false, 7e-10, 0, 1.3e-9}};
  write_flop_record(record, dir.file("searches.tsv"));
  FlopRecord back = read_flop_record(dir.file("searches.tsv"));
  ASSERT_EQ(back.searches.size(), 3u);
  EXPECT_EQ(back.searches[1].name, "hold");
  EXPECT_EQ(back.searches[1].edge, "fall");
  EXPECT_TRUE(back.searches[1].q_rises);
  EXPECT_DOUBLE_EQ(back.searches[1].clock_slew, 2.6e-9);
  EXPECT_DOUBLE_EQ(back.searches[1].value, -4.2e-11);
  EXPECT_FALSE(back.searches[2].q_rises);
  EXPECT_DOUBLE_EQ(back.searches[2].data_slew, 0);
}

TEST(FlopRecord, GarbledOrRepeatedSearchFails) {
  TempDir dir;
  FlopRecord record = sample_record();
  record.searches = {{"setup", "rise", true, 1e-11, 1.1e-10, 2.5e-10}};
  write_flop_record(record, dir.file("good.tsv"));
  const std::string text = slurp(dir.file("good.tsv"));
  const std::string line = "search setup rise rise 9.9999999999999994e-12 1.0999999999999999e-10 2.5000000000000002e-10";
  ASSERT_TRUE(contains(text, line)) << text;
  auto message = [&](const std::string& replacement) {
    std::string changed = text;
    changed.replace(changed.find(line), line.size(), replacement);
    write_text(dir / "bad.tsv", changed);
    return thrown_message<StoreError>([&] { read_flop_record(dir.file("bad.tsv")); });
  };
  EXPECT_TRUE(contains(message("search setup rise rise 1e-11 1.1e-10 x"), "bad.tsv:")) << "garbled value";
  EXPECT_TRUE(contains(message("search setup rise rise 1e-11 1.1e-10"), "three numbers")) << "short line";
  EXPECT_TRUE(contains(message("search setup rise rise 1e-11 1.1e-10 2e-10 3e-10"), "three numbers")) << "long line";
  EXPECT_TRUE(contains(message("search recovery rise rise 1e-11 1.1e-10 2e-10"), "no search is named recovery"));
  EXPECT_TRUE(contains(message("search setup rise up 1e-11 1.1e-10 2e-10"), "Q edge"));
  EXPECT_TRUE(contains(message(line + "\n" + line), "given twice"));
}

// ----------------------------------------------------------------------
// Constraint tables from a committed record
// ----------------------------------------------------------------------

namespace {

// Bilinear setups and push-outs and linear pulse widths, which every
// middle and centre meets exactly, so a committed record made of them
// passes refinement
double setup_at(double clock, double data) { return 3e-10 - 0.2 * clock + 0.3 * data + 1e7 * clock * data; }
double push_out_at(double clock, double data) { return 8e-11 - 0.01 * clock + 0.002 * data; }
double pulse_at(double clock, bool q_rises) { return 4e-10 + 0.5 * clock + (q_rises ? 1e-11 : 0); }

const std::vector<double> kFirst = {1e-11, 5e-9};
const SplitRule kRule = FlopOptions().rule;
const SplitRule kPulseRule = FlopOptions().pulse_rule;

std::vector<double> with_middles(const std::vector<double>& axis) {
  std::vector<double> out = axis;
  for (std::size_t k = 0; k + 1 < axis.size(); ++k) out.push_back(0.5 * (axis[k] + axis[k + 1]));
  std::sort(out.begin(), out.end());
  return out;
}

// The axis with every eighth of each interval, where pulse grids are judged
std::vector<double> with_eighths(const std::vector<double>& axis) {
  std::vector<double> out = axis;
  for (std::size_t k = 0; k + 1 < axis.size(); ++k)
    for (double point : interval_parts(axis[k], axis[k + 1], 8)) out.push_back(point);
  std::sort(out.begin(), out.end());
  return out;
}

// Where the setup of a grid crosses zero, as refinement places it
std::vector<PointKey> setup_crossings(const std::vector<double>& clocks, const std::vector<double>& datas) {
  FigureGrid grid(clocks, datas, {"setup"}, kRule, "CLK slew", "D slew");
  for (double clock : clocks)
    for (double data : datas) grid.add({clock, data}, {setup_at(clock, data)});
  std::vector<PointKey> points;
  for (const FigureGrid::Crossing& crossing : grid.crossings()) points.push_back(crossing.point);
  return points;
}

// A record of setup rise and min_pulse_width high on the given axes, with
// a search at every grid point, middle, centre and quarter point of a grid
// line, at every eighth of the pulse axis, and where the setup crosses zero
FlopRecord grid_record(const std::vector<double>& clocks, const std::vector<double>& datas) {
  FlopRecord record;
  record.cell = "nokit_cell";
  record.corner = "ss_n40C_1v44";
  record.status = "pass";
  record.search_load = 5e-15;
  FlopTable setup{"setup", "rise", clocks, datas, {}}, push_out{"push_out", "rise", clocks, datas, {}};
  FlopTable pulse{"min_pulse_width", "high", clocks, {}, {}};
  for (double clock : clocks) {
    for (double data : datas) {
      setup.values.push_back(setup_at(clock, data));
      push_out.values.push_back(push_out_at(clock, data));
    }
    pulse.values.push_back(std::max(pulse_at(clock, true), pulse_at(clock, false)));
  }
  record.tables = {setup, push_out, pulse};
  auto setup_search = [&](double clock, double data) {
    record.searches.push_back({"setup", "rise", true, clock, data, setup_at(clock, data)});
    record.searches.push_back({"push_out", "rise", true, clock, data, push_out_at(clock, data)});
  };
  for (double clock : with_middles(clocks))
    for (double data : with_middles(datas)) setup_search(clock, data);
  for (std::size_t i = 0; i + 1 < clocks.size(); ++i)
    for (double clock : interval_parts(clocks[i], clocks[i + 1], 4))
      if (clock != 0.5 * (clocks[i] + clocks[i + 1]))
        for (double data : datas) setup_search(clock, data);
  for (std::size_t j = 0; j + 1 < datas.size(); ++j)
    for (double data : interval_parts(datas[j], datas[j + 1], 4))
      if (data != 0.5 * (datas[j] + datas[j + 1]))
        for (double clock : clocks) setup_search(clock, data);
  for (double clock : with_eighths(clocks))
    for (bool q_rises : {true, false}) record.searches.push_back({"min_pulse_width", "high", q_rises, clock, 0, pulse_at(clock, q_rises)});
  for (auto [clock, data] : setup_crossings(clocks, datas)) setup_search(clock, data);
  return record;
}

FlopRecord fresh_grid() {
  FlopRecord record = grid_record(kFirst, kFirst);
  record.searches.clear();
  return record;
}

FlopRecord committed_grid() { return grid_record(with_middles(kFirst), kFirst); }

}  // namespace

TEST(TakeCommitted, AgreeingFirstGridTakesTheCommittedTables) {
  FlopRecord record = fresh_grid();
  std::vector<std::string> failures;
  take_committed(record, committed_grid(), 0.5e-12, kRule, kPulseRule, failures);
  EXPECT_TRUE(failures.empty()) << failures.front();
  EXPECT_EQ(flop_table(record, "setup", "rise").clock_slews.size(), 3u);
  EXPECT_DOUBLE_EQ(flop_table(record, "min_pulse_width", "high").at(1, 0), pulse_at(2.505e-9, true));
  EXPECT_EQ(record.searches.size(), committed_grid().searches.size());
}

// Just inside and just past the tolerance, each sign, a setup and a pulse width
TEST(TakeCommitted, DifferenceJustPastTheToleranceFailsInBothSenses) {
  for (double offset : {0.49e-12, -0.49e-12, 0.51e-12, -0.51e-12})
    for (std::size_t table : {0u, 2u}) {
      FlopRecord record = fresh_grid();
      record.tables[table].values[1] += offset;
      std::vector<std::string> failures;
      take_committed(record, committed_grid(), 0.5e-12, kRule, kPulseRule, failures);
      bool past = std::fabs(offset) > 0.5e-12;
      EXPECT_EQ(failures.size(), past ? 1u : 0u) << offset << " table " << table;
      EXPECT_EQ(flop_table(record, "setup", "rise").clock_slews.size(), past ? 2u : 3u) << offset;
      if (past) {
        EXPECT_TRUE(contains(failures.front(), "searched afresh")) << failures.front();
      }
    }
}

TEST(TakeCommitted, MissingPointTableOrOtherCellFails) {
  std::vector<std::string> failures;
  FlopRecord record = fresh_grid();
  FlopRecord committed = grid_record({1e-11, 2.505e-9}, kFirst);
  take_committed(record, committed, 0.5e-12, kRule, kPulseRule, failures);
  ASSERT_EQ(failures.size(), 5u) << "setup and push_out at two D slews, and the pulse width";
  EXPECT_TRUE(contains(failures.front(), "no point at CLK slew 5000 ps")) << failures.front();

  failures.clear();
  committed = committed_grid();
  committed.tables.pop_back();
  take_committed(record, committed, 0.5e-12, kRule, kPulseRule, failures);
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_TRUE(contains(failures.front(), "no table min_pulse_width high")) << failures.front();

  for (const char* fault : {"cell", "status", "load"}) {
    failures.clear();
    committed = committed_grid();
    if (std::string(fault) == "cell") committed.cell = "nokit_other";
    if (std::string(fault) == "status") committed.status = "failed";
    if (std::string(fault) == "load") committed.search_load = 10e-15;
    take_committed(record, committed, 0.5e-12, kRule, kPulseRule, failures);
    ASSERT_EQ(failures.size(), 1u) << fault;
    EXPECT_TRUE(contains(failures.front(), std::string(fault) == "cell"     ? "not of nokit_cell"
                                           : std::string(fault) == "status" ? "status failed"
                                                                            : "Q load"))
        << failures.front();
    EXPECT_EQ(flop_table(record, "setup", "rise").clock_slews.size(), 2u);
  }
}

// A committed record refined more loosely than the rule, or not at all, is
// refused: a middle or a zero crossing that misses by more, and a record
// without its searches. Setup at CLK 2505 ps runs from -198 ps at D 10 ps to
// 1420 ps at D 5 ns, so its middle at D 2505 ps is held to 2 ps, not to 5 %
// of its own 613 ps, less the 0.5 ps stop; so is the crossing on that line.
TEST(TakeCommitted, RecordThatFailsRefinementIsRefused) {
  const std::vector<PointKey> crossings = setup_crossings(with_middles(kFirst), kFirst);
  ASSERT_FALSE(crossings.empty());
  const PointKey crossing = crossings.front();
  for (double miss : {1.48e-12, -1.48e-12, 1.52e-12, -1.52e-12})
    for (bool at_crossing : {false, true}) {
      FlopRecord committed = committed_grid();
      for (FlopSearch& search : committed.searches) {
        PointKey point{search.clock_slew, search.data_slew};
        if (search.name == "setup" && point == (at_crossing ? crossing : PointKey{2.505e-9, 2.505e-9})) search.value += miss;
      }
      FlopRecord record = fresh_grid();
      std::vector<std::string> failures;
      take_committed(record, committed, 0.5e-12, kRule, kPulseRule, failures);
      EXPECT_EQ(failures.size(), std::fabs(miss) > 1.5e-12 ? 1u : 0u) << miss << " at crossing " << at_crossing;
      if (!failures.empty()) {
        EXPECT_TRUE(contains(failures.front(), "more than the split rule allows")) << failures.front();
      }
    }

  // a record refined before zero crossings were searched
  FlopRecord without = committed_grid();
  without.searches.erase(std::remove_if(without.searches.begin(), without.searches.end(),
                                        [&](const FlopSearch& search) {
                                          return search.clock_slew == crossing.first && search.data_slew == crossing.second;
                                        }),
                         without.searches.end());
  FlopRecord record = fresh_grid();
  std::vector<std::string> failures;
  take_committed(record, without, 0.5e-12, kRule, kPulseRule, failures);
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_TRUE(contains(failures.front(), "holds no search of setup rise")) << failures.front();

  FlopRecord bare = fresh_grid();
  bare.tables = committed_grid().tables;
  record = fresh_grid();
  failures.clear();
  take_committed(record, bare, 0.5e-12, kRule, kPulseRule, failures);
  ASSERT_FALSE(failures.empty());
  EXPECT_TRUE(contains(failures.front(), "holds no search of setup rise")) << failures.front();
}

TEST(SubcktNodes, ReadsEveryCardWithContinuations) {
  SubcktNodes found = subckt_nodes(nodes_case, "nokit_cell");
  EXPECT_EQ(found.ports, (std::vector<std::string>{"a", "y", "vgnd", "vpwr"}));
  EXPECT_EQ(found.nodes, (std::set<std::string>{"a__t1", "mid", "mid__n2", "stack"}));
  EXPECT_EQ(found.gates, (std::set<std::string>{"a__t1", "mid__n2"}));

  // the cell ahead of it keeps its own nodes
  SubcktNodes other = subckt_nodes(nodes_case, "nokit_other");
  EXPECT_EQ(other.nodes, (std::set<std::string>{"inner"}));
  EXPECT_TRUE(other.gates.empty());
}

TEST(SubcktNodes, MissingOrGarbledNetlistNamesFileAndLine) {
  TempDir dir;
  std::string message = thrown_message<NetlistError>([&] { subckt_nodes(nodes_case, "nokit_absent"); });
  EXPECT_TRUE(contains(message, "nodes.spice:19: no .subckt nokit_absent")) << message;

  message = thrown_message<NetlistError>([&] { subckt_nodes(dir.file("absent.spice"), "nokit_cell"); });
  EXPECT_TRUE(contains(message, "absent.spice: cannot open")) << message;

  const std::string head = ".subckt nokit_cell A Y VGND VPWR\nX0 Y A VGND VGND nokit_nfet w=1\n";
  message = netlist_message(dir, head + "Rw0 A\n.ends\n");
  EXPECT_TRUE(contains(message, "cell.spice:3: card Rw0 has too few words")) << message;

  message = netlist_message(dir, head + "Cw0 mid VGND\n.ends\n");
  EXPECT_TRUE(contains(message, "cell.spice:3:")) << message;

  message = netlist_message(dir, head + "Vx mid 0 1\n.ends\n");
  EXPECT_TRUE(contains(message, "cell.spice:3: unknown card 'Vx'")) << message;

  message = netlist_message(dir, head + ".subckt nokit_inner B\n.ends\n");
  EXPECT_TRUE(contains(message, "cell.spice:3: unknown card '.subckt'")) << message;

  message = netlist_message(dir, head + "Xnone nokit_tap\n.ends\n");
  EXPECT_TRUE(contains(message, "cell.spice:3:")) << message;

  message = netlist_message(dir, head + "Rw0 A v(mid) 5\n.ends\n");
  EXPECT_TRUE(contains(message, "cell.spice:3: 'v(mid)' of card Rw0 is no node")) << message;

  message = netlist_message(dir, head + "Rw0 A mid 5\n");
  EXPECT_TRUE(contains(message, "cell.spice:3: .subckt nokit_cell has no .ends")) << message;

  message = netlist_message(dir, "+ A Y\n" + head + ".ends\n");
  EXPECT_TRUE(contains(message, "cell.spice:1: continuation without a card")) << message;

  message = netlist_message(dir, ".subckt nokit_cell A Y\nRw0 A Y 5\n.ends\n");
  EXPECT_TRUE(contains(message, "cell.spice:3: .subckt nokit_cell has no internal node")) << message;
}

// ----------------------------------------------------------------------
// Warm starts against the full brackets
// ----------------------------------------------------------------------

// build/char holds the record of make run: its constraint tables are the
// committed refinement's, whose searches started from their neighbouring
// grid points or from the points around them. The committed fixture was
// written by olclocktree characterise --full-brackets, the first grid
// alone with every search on its full bracket. Both must agree within the
// search's stop at every point of the fixture.
TEST(FlopSearches, WarmGridWithinTheStopOfTheFullBrackets) {
  const fs::path source = olct::test::source_dir();
  const FlopRecord built = read_flop_record((source / "build/char/hd/sky130_fd_sc_hd__dfxtp_1.flop.tsv").string());
  const FlopRecord full = read_flop_record((source / "tests/cases/flipflop/dfxtp_1_full_brackets.flop.tsv").string());
  ASSERT_EQ(built.status, "pass") << built.detail;
  ASSERT_EQ(full.status, "pass") << full.detail;

  int warm = -1, searches = -1, widened = -1;
  for (const std::string& note : built.notes)
    std::sscanf(note.c_str(), "warm starts %d of %d searches, %d widened", &warm, &searches, &widened);
  EXPECT_GE(searches, 66);
  EXPECT_EQ(warm, searches - 10) << "every search but those of CLK 10 ps and D 10 ps";

  const double stop = 0.5e-12;
  double largest = 0;
  int compared = 0;
  std::vector<std::pair<std::string, std::string>> tables;
  for (const char* edge : {"rise", "fall"})
    for (const char* name : {"capture_limit", "setup", "hold", "push_out"}) tables.push_back({name, edge});
  tables.push_back({"min_pulse_width", "high"});
  tables.push_back({"min_pulse_width", "low"});
  auto index = [](const std::vector<double>& axis, double value) {
    return std::size_t(std::find(axis.begin(), axis.end(), value) - axis.begin());
  };
  for (const auto& [name, edge] : tables) {
    const FlopTable& ours = flop_table(built, name, edge);
    const FlopTable& reference = flop_table(full, name, edge);
    std::size_t columns = std::max<std::size_t>(1, reference.data_slews.size());
    for (std::size_t clock = 0; clock < reference.clock_slews.size(); ++clock)
      for (std::size_t data = 0; data < columns; ++data) {
        std::size_t row = index(ours.clock_slews, reference.clock_slews[clock]);
        std::size_t column = reference.data_slews.empty() ? 0 : index(ours.data_slews, reference.data_slews[data]);
        ASSERT_LT(row, ours.clock_slews.size()) << name << " " << edge << " lacks a first-grid CLK slew";
        ASSERT_LT(column, std::max<std::size_t>(1, ours.data_slews.size())) << name << " " << edge;
        EXPECT_NEAR(ours.at(row, column), reference.at(clock, data), stop) << name << " " << edge << " point " << clock
                                                                            << ", " << data;
        largest = std::max(largest, std::fabs(ours.at(row, column) - reference.at(clock, data)));
        ++compared;
      }
  }
  std::cout << "warm starts " << warm << " of " << searches << ", " << widened << " widened; largest difference "
            << largest * 1e12 << " ps over " << compared << " points of the first grid\n";
}

// ----------------------------------------------------------------------
// Decks run again after ngspice aborts on its least step
// ----------------------------------------------------------------------

TEST(SmallerStepDeck, EveryTranStepBoundScaledAndTheReasonFirst) {
  const std::string deck =
      "* nokit deck\n.control\nalter cload c = 5e-15\ntran 5e-12 3.75125e-08 0 5e-12\nmeas tran dq_0 find v(q) at=1e-9\n"
      "destroy all\ntran 1e-11 2e-08 0 2e-11\n.endc\n";
  const std::string again = smaller_step_deck(deck, 0.98);
  EXPECT_EQ(again.rfind("* nokit deck\n* run again with every step bound 2 % smaller", 0), 0u) << again;
  EXPECT_TRUE(contains(again, "\ntran 5e-12 3.75125e-08 0 4.9e-12\n")) << again;
  EXPECT_TRUE(contains(again, "\ntran 1e-11 2e-08 0 1.96e-11\n")) << again;
  EXPECT_TRUE(contains(again, "\nmeas tran dq_0 find v(q) at=1e-9\n")) << again;
  EXPECT_TRUE(contains(again, "\nalter cload c = 5e-15\n")) << again;
}

TEST(SmallerStepDeck, MissingOrGarbledStepBoundAndShareThrow) {
  EXPECT_THROW(smaller_step_deck("* nokit\n.control\nop\n.endc\n", 0.98), std::invalid_argument);
  EXPECT_THROW(smaller_step_deck("tran 5e-12 3e-08\n", 0.98), std::invalid_argument);
  EXPECT_THROW(smaller_step_deck("tran 5e-12 3e-08 0 5x\n", 0.98), std::invalid_argument);
  EXPECT_THROW(smaller_step_deck("tran 5e-12 3e-08 0 0\n", 0.98), std::invalid_argument);
  EXPECT_THROW(smaller_step_deck("tran 5e-12 3e-08 0 5e-12\n", 1.0), std::invalid_argument);
  EXPECT_THROW(smaller_step_deck("tran 5e-12 3e-08 0 5e-12\n", 0.0), std::invalid_argument);
}

TEST(SmallerStepDeck, OnlyAnAbortOnTheLeastStepCallsForIt) {
  EXPECT_TRUE(timestep_too_small("doAnalyses: TRAN:  Timestep too small; time = 2.70605e-08, timestep = 6.25e-24"));
  EXPECT_FALSE(timestep_too_small("Error: measure  dq_0  trig(TRIG) : out of interval"));
  EXPECT_FALSE(timestep_too_small(""));
}
