// ----------------------------------------------------------------------
// test_tree_bench.cpp: whole-tree transistor-level bench
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "char/driver.hpp"
#include "dcalc/stage.hpp"
#include "liberty/arc.hpp"
#include "liberty/corner.hpp"
#include "netlist/case_tree.hpp"
#include "parasitics/net_match.hpp"
#include "netlist/case.hpp"
#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "parasitics/pi.hpp"
#include "reference/stage_bench.hpp"
#include "reference/tree_bench.hpp"
#include "spef/spef.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const fs::path source = source_dir();

BenchSetup tree_setup(const fs::path& folder, const std::string& kit) {
  return bench_setup_for(folder, kit, "", "", 0);
}

ClockTree tree_of(const fs::path& folder, const std::string& kit, const TimingLibraries& libraries) {
  CaseFiles files = find_case(folder.string());
  Spef spef = read_spef(files.spef);
  return load_case_tree(files, read_clock(files.clock), kit, libraries.written, &spef);
}

// Equal to the 9 digits that the deck writes
bool same_digits(double a, double b) { return std::fabs(a - b) <= 1e-8 * std::fabs(b); }

std::string flipped(const std::string& edge) { return edge == "rise" ? "fall" : "rise"; }

// Edge of every net on one root edge, from the written library's arcs
std::vector<std::string> net_edges(const ClockTree& tree, const TimingLibraries& libraries,
                                   const std::string& root_edge) {
  std::vector<std::string> edges;
  for (const TreeStage& stage : tree.stages) {
    if (stage.parent < 0) {
      edges.push_back(root_edge);
      continue;
    }
    const std::string& parent = edges.at(std::size_t(stage.parent));
    edges.push_back(stage_arc(stage, libraries.written).inverting() ? flipped(parent) : parent);
  }
  return edges;
}

std::vector<std::string> words_of(const std::string& line) {
  std::vector<std::string> words;
  std::istringstream in(line);
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

// SPEF node to deck node, from the legend lines "* w12    n_root:3"
std::map<std::string, std::string> legend_of(const std::string& deck) {
  std::map<std::string, std::string> legend;
  const std::regex entry(R"(^\* (w\d+) +(\S+)$)");
  for (const std::string& line : lines_of(deck)) {
    std::smatch match;
    if (std::regex_match(line, match, entry)) legend[match[2]] = match[1];
  }
  return legend;
}

// A copy of tree_h16 whose SPEF values are all different (each R and C
// scaled by 1 + line / 10^4), with a root slew of 0.17 ns and a Q load of
// 4.5 fF, so that a card or ramp taken from the wrong place shows
fs::path distinct_copy(const TempDir& work) {
  fs::path folder = work / "tree_h16";
  fs::copy(source / "tests/cases/tree_h16", folder);
  std::string spef, section;
  int line_number = 0;
  for (const std::string& line : lines_of(slurp(folder / "tree.spef"))) {
    ++line_number;
    std::vector<std::string> words = words_of(line);
    if (!line.empty() && line[0] == '*') section = words.empty() ? "" : words[0];
    bool value_line = (section == "*RES" || section == "*CAP") && !words.empty() && std::isdigit(words[0][0]);
    if (!value_line) {
      spef += line + "\n";
      continue;
    }
    double value = std::stod(words.back()) * (1 + line_number * 1e-4);
    words.back() = fmt::format("{:.9g}", value);
    std::string rewritten;
    for (const std::string& word : words) rewritten += (rewritten.empty() ? "" : " ") + word;
    spef += rewritten + "\n";
  }
  write_text(folder / "tree.spef", spef);
  std::string clock = slurp(folder / "clock.toml");
  clock = std::regex_replace(clock, std::regex(R"(root_slew_ns = \S+)"), "root_slew_ns = 0.17");
  clock = std::regex_replace(clock, std::regex(R"(q_load_ff    = \S+)"), "q_load_ff    = 4.5");
  write_text(folder / "clock.toml", clock);
  return folder;
}

// The numbers of a pwl(...) source
std::vector<double> pwl_values(const std::string& line) {
  std::size_t open = line.find("pwl(");
  std::size_t close = line.find(')', open);
  std::vector<double> values;
  if (open == std::string::npos || close == std::string::npos) return values;
  for (const std::string& word : words_of(line.substr(open + 4, close - open - 4))) values.push_back(std::stod(word));
  return values;
}

// A log with every measure of a result's deck, each pin at its rail at
// both settle checks, and ngspice's time and equation lines
std::string good_log(const TreeBenchResult& result) {
  std::string log;
  for (const TreeBenchEdge* edge : {&result.rise, &result.fall}) {
    std::string prefix = edge == &result.rise ? "r" : "f";
    auto pin = [&](const std::string& name, const std::string& pin_edge, double delay) {
      log += fmt::format("d{} = {:e} targ= 1e-9 trig= 1e-10\n", name, delay);
      log += fmt::format("s{} = {:e} targ= 1e-9 trig= 1e-10\n", name, 0.2e-9);
      log += fmt::format("v{} = {:e}\n", name, pin_edge == "rise" ? result.supply : 0.0);
    };
    for (std::size_t k = 0; k < edge->drivers.size(); ++k)
      pin(fmt::format("_{}_drv{}", prefix, k + 1), edge->driver_edges[k], 0.5e-9 + k * 1e-12);
    for (std::size_t k = 0; k < edge->sinks.size(); ++k)
      pin(fmt::format("_{}_{}", prefix, k + 1), edge->sink_edges[k], 1.2e-9 + k * 1e-12);
  }
  return log + "Total elapsed time (seconds) = 12.345 \n\nCircuit Equations = 4445\nngspice-45 done\n";
}

SpiceResult run_of(const std::string& log) {
  SpiceResult run;
  run.name = "tree00";
  run.exit_code = 0;
  run.log = log;
  run.deck_path = "tree00.sp";
  return run;
}

std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at == std::string::npos) return text;
  return text.substr(0, at) + to + text.substr(at + from.size());
}

}  // namespace

// ----------------------------------------------------------------------
// Deck text
// ----------------------------------------------------------------------

// Every R and C of every tree net exactly once with its nodes and value,
// every cell once on its own pins, both ramps in order with the case's
// slew, and measures of the falling edge only after it starts
TEST(TreeBench, DeckHoldsEveryNetCellAndRampOnce) {
  TempDir work;
  fs::path folder = distinct_copy(work);
  BenchSetup setup = tree_setup(folder, "hdll");
  std::vector<TreeBenchResult> results;
  std::vector<SpiceJob> jobs = tree_bench_jobs({setup}, results);
  ASSERT_EQ(jobs.size(), 1u);
  const std::string& deck = jobs[0].deck;
  const TreeBenchResult& result = results[0];
  std::map<std::string, std::string> legend = legend_of(deck);

  TimingLibraries libraries = written_libraries();
  ClockTree tree = tree_of(folder, "hdll", libraries);
  Spef spef = read_spef(find_case(folder.string()).spef);
  ASSERT_EQ(tree.stages.size(), 6u);
  ASSERT_EQ(tree.sink_count, 16u);
  EXPECT_EQ(deck.rfind("* olclocktree tree bench: tree_h16 hdll from port clk", 0), 0u) << deck.substr(0, 80);

  // R and C cards: the deck's multiset against the SPEF's
  using Card = std::tuple<std::string, std::string, std::string>;
  std::multiset<Card> expected, found;
  auto node = [&](const std::string& name) {
    auto entry = legend.find(name);
    EXPECT_NE(entry, legend.end()) << "no legend line for " << name;
    return entry == legend.end() ? std::string("?") : entry->second;
  };
  std::set<double> values;
  std::size_t elements = 0;
  for (const TreeStage& stage : tree.stages) {
    const SpefNet* net = spef.find_net(stage.net);
    ASSERT_NE(net, nullptr) << stage.net;
    for (const SpefResistor& resistor : net->resistors) {
      expected.insert({node(resistor.node1), node(resistor.node2), spice_number(resistor.ohms)});
      values.insert(resistor.ohms);
    }
    std::vector<std::string> grounded = capacitor_nodes(*net);
    for (std::size_t k = 0; k < net->capacitors.size(); ++k) {
      expected.insert({node(grounded[k]), "0", spice_number(net->capacitors[k].farads)});
      values.insert(net->capacitors[k].farads);
    }
    elements += net->resistors.size() + net->capacitors.size();
  }
  EXPECT_EQ(values.size(), elements) << "the copy's R and C values must all differ";
  for (const std::string& line : lines_of(deck)) {
    std::vector<std::string> words = words_of(line);
    if (words.size() == 4 && (words[0].rfind("rnet", 0) == 0 || words[0].rfind("cnet", 0) == 0))
      found.insert({words[1], words[2], words[3]});
  }
  EXPECT_EQ(found.size(), elements);
  EXPECT_TRUE(found == expected) << "the deck's R and C cards differ from the SPEF's";

  // cells: one card an instance, on its input pin, drivers on their output
  std::vector<std::vector<std::string>> cells;
  for (const std::string& line : lines_of(deck))
    if (!line.empty() && line[0] == 'x') cells.push_back(words_of(line));
  std::size_t drivers = 0;
  auto placed = [&](const std::string& instance, const std::string& cell, const std::string& input,
                    const std::string& output) {
    int cards = 0;
    for (const std::vector<std::string>& words : cells)
      if (std::count(words.begin(), words.end(), node(instance + ":" + input))) {
        ++cards;
        EXPECT_EQ(words.back(), cell) << instance;
        if (!output.empty()) {
          EXPECT_EQ(std::count(words.begin(), words.end(), node(instance + ":" + output)), 1) << instance;
        }
      }
    EXPECT_EQ(cards, 1) << instance << " is placed " << cards << " times";
  };
  for (const TreeStage& stage : tree.stages) {
    if (!stage.driver_instance.empty()) {
      ++drivers;
      placed(stage.driver_instance, stage.driver_cell, stage.driver_input, stage.driver_output);
    }
    for (const TreeLoad& load : stage.loads)
      if (load.sink) placed(load.instance, load.cell, load.pin, "");
  }
  EXPECT_EQ(cells.size(), drivers + tree.sink_count);
  EXPECT_EQ(result.drivers.size(), drivers);
  ASSERT_EQ(result.sinks.size(), tree.sink_count);
  EXPECT_EQ(result.sinks.front(), "ff0:CLK");
  EXPECT_EQ(result.sinks.back(), "ff15:CLK");
  std::vector<std::string> deck_lines = lines_of(deck);
  std::regex q_load(R"(^csink\d+ +sink\d+_q +0 +4\.5e-15$)");
  EXPECT_EQ(std::count_if(deck_lines.begin(), deck_lines.end(),
                          [&](const std::string& line) { return std::regex_match(line, q_load); }),
            std::ptrdiff_t(tree.sink_count));

  // root ramps: low, rise, high, fall, low, each ramp 0.17 ns over 60 % of the swing
  auto vroot = std::find_if(deck_lines.begin(), deck_lines.end(),
                            [](const std::string& line) { return line.rfind("vroot ", 0) == 0; });
  ASSERT_NE(vroot, deck_lines.end());
  EXPECT_EQ(words_of(*vroot)[1], node("clk"));
  std::vector<double> pwl = pwl_values(*vroot);
  ASSERT_EQ(pwl.size(), 10u) << *vroot;
  double vdd = result.supply;
  EXPECT_EQ(pwl[0], 0);
  EXPECT_EQ(pwl[1], 0);
  EXPECT_EQ(pwl[3], 0);
  EXPECT_EQ(pwl[5], vdd);
  EXPECT_EQ(pwl[7], vdd);
  EXPECT_EQ(pwl[9], 0);
  double t0 = pwl[2], t1 = pwl[4], t2 = pwl[6], t3 = pwl[8];
  EXPECT_EQ(t0, bench_ramp_start);
  EXPECT_NEAR(t1 - t0, 0.17e-9 / 0.6, 1e-8 * t1);
  EXPECT_NEAR(t3 - t2, 0.17e-9 / 0.6, 1e-8 * t3);
  EXPECT_PRED2(same_digits, result.root_slew, 0.17e-9);
  EXPECT_NEAR(t2 - t1, result.rise.window, 1e-8 * t2);
  EXPECT_GT(result.rise.window, 0);
  EXPECT_GT(result.fall.window, 0);
  EXPECT_NE(result.rise.window, result.fall.window);

  // measures: rise edge from time 0, fall edge after T2, checks at T2 and T4
  std::smatch match;
  std::regex first(R"(meas tran d_r_1 trig v\((\w+)\) val=(\S+) rise=1 targ v\((\w+)\) val=(\S+) rise=1)");
  ASSERT_TRUE(std::regex_search(deck, match, first)) << "rise measure of ff0";
  EXPECT_EQ(match[1], node("clk"));
  EXPECT_EQ(match[3], node("ff0:CLK"));
  EXPECT_DOUBLE_EQ(std::stod(match[2]), 0.5 * vdd);
  std::regex second(R"(meas tran d_f_16 trig v\((\w+)\) val=\S+ td=(\S+) fall=1 targ v\((\w+)\) val=\S+ td=(\S+) fall=1)");
  ASSERT_TRUE(std::regex_search(deck, match, second)) << "fall measure of ff15";
  EXPECT_EQ(match[3], node("ff15:CLK"));
  EXPECT_PRED2(same_digits, std::stod(match[2]), t2);
  EXPECT_PRED2(same_digits, std::stod(match[4]), t2);
  std::regex checks(R"(meas tran v_([rf])_\w+ find v\(\w+\) at=(\S+))");
  std::size_t rise_checks = 0, fall_checks = 0;
  for (auto it = std::sregex_iterator(deck.begin(), deck.end(), checks); it != std::sregex_iterator(); ++it) {
    double at = std::stod((*it)[2]);
    if ((*it)[1] == "r") {
      ++rise_checks;
      EXPECT_PRED2(same_digits, at, t2);
    } else {
      ++fall_checks;
      EXPECT_PRED2(same_digits, at, t3 + result.fall.window);
    }
  }
  EXPECT_EQ(rise_checks, drivers + tree.sink_count);
  EXPECT_EQ(fall_checks, drivers + tree.sink_count);

  // time step from the fastest expected slew, and a run past the last check
  std::regex tran(R"(\ntran (\S+) (\S+) 0 (\S+)\n)");
  ASSERT_TRUE(std::regex_search(deck, match, tran));
  EXPECT_PRED2(same_digits, std::stod(match[3]), result.time_step);
  EXPECT_LE(result.time_step, 0.17e-9 / 40);
  EXPECT_GT(std::stod(match[2]), t3 + result.fall.window);
}

// The edge at every sink follows the inverting arcs on its path: the
// clkinv_4 leaves of tree_mixed_leaves turn both edges round
TEST(TreeBench, SinkEdgesFollowTheInvertingLeaves) {
  std::vector<TreeBenchResult> results;
  tree_bench_jobs({tree_setup(source / "tests/cases/tree_mixed_leaves", "hdll")}, results);
  const TreeBenchResult& result = results.at(0);
  ASSERT_EQ(result.sinks.size(), 16u);
  for (std::size_t k = 0; k < 16; ++k) {
    bool inverted = k >= 4 && k < 12;  // ff4 to ff11 hang on leaf1 and leaf2
    EXPECT_EQ(result.rise.sink_edges[k], inverted ? "fall" : "rise") << result.sinks[k];
    EXPECT_EQ(result.fall.sink_edges[k], inverted ? "rise" : "fall") << result.sinks[k];
  }
  for (const std::string& edge : result.rise.driver_edges) EXPECT_EQ(edge, "rise");
}

// ----------------------------------------------------------------------
// Refused inputs
// ----------------------------------------------------------------------

TEST(TreeBench, MissingExtractedNetlistNamesTheFile) {
  TempDir work;
  fs::path extracted = work / "extracted";
  fs::copy(source / "build/extracted", extracted);
  fs::remove(extracted / "sky130_fd_sc_hdll__clkbuf_2.spice");
  BenchSetup setup = tree_setup(source / "tests/cases/tree_h16", "hdll");
  setup.extracted = extracted.string();
  std::vector<TreeBenchResult> results;
  std::string message = thrown_message<std::runtime_error>([&] { tree_bench_jobs({setup}, results); });
  EXPECT_TRUE(contains(message, (extracted / "sky130_fd_sc_hdll__clkbuf_2.spice").string())) << message;
  EXPECT_TRUE(contains(message, "is missing")) << message;
}

TEST(TreeBench, ClockFileWithoutQLoadIsRefused) {
  TempDir work;
  fs::path folder = work / "tree_h16";
  fs::copy(source / "tests/cases/tree_h16", folder);
  std::string clock = std::regex_replace(slurp(folder / "clock.toml"), std::regex(R"(q_load_ff.*\n)"), "");
  write_text(folder / "clock.toml", clock);
  std::vector<TreeBenchResult> results;
  std::string message =
      thrown_message<CaseError>([&] { tree_bench_jobs({tree_setup(folder, "hdll")}, results); });
  EXPECT_TRUE(contains(message, "missing key q_load_ff")) << message;
}

TEST(TreeBench, SpefWithoutATreeNetIsRefused) {
  TempDir work;
  fs::path folder = work / "tree_h16";
  fs::copy(source / "tests/cases/tree_h16", folder);
  std::string spef = slurp(folder / "tree.spef");
  std::size_t start = spef.find("*D_NET *5 ");
  ASSERT_NE(start, std::string::npos);
  std::size_t end = spef.find("*END", start);
  ASSERT_NE(end, std::string::npos);
  spef.erase(start, end + 4 - start);
  write_text(folder / "tree.spef", spef);
  std::vector<TreeBenchResult> results;
  std::string message =
      thrown_message<NetMatchError>([&] { tree_bench_jobs({tree_setup(folder, "hdll")}, results); });
  EXPECT_TRUE(contains(message, "tree_hdll.v:25: clock net n_leaf2 is not in SPEF")) << message;
}

// n_leaf0 without the resistor onto ff2's clock pin leaves the pin apart
// from its driver, which a deck of resistor cards cannot show
TEST(TreeBench, PinCutOffFromItsDriverIsRefused) {
  TempDir work;
  fs::path folder = work / "tree_h16";
  fs::copy(source / "tests/cases/tree_h16", folder);
  Spef spef = read_spef((folder / "tree.spef").string());
  const SpefNet* net = spef.find_net("n_leaf0");
  ASSERT_NE(net, nullptr);
  auto onto = std::find_if(net->resistors.begin(), net->resistors.end(), [](const SpefResistor& resistor) {
    return resistor.node1 == "ff2:CLK" || resistor.node2 == "ff2:CLK";
  });
  ASSERT_NE(onto, net->resistors.end());
  std::vector<std::string> lines = lines_of(slurp(folder / "tree.spef"));
  lines.erase(lines.begin() + (onto->line - 1));
  std::string text;
  for (const std::string& line : lines) text += line + "\n";
  write_text(folder / "tree.spef", text);

  std::vector<TreeBenchResult> results;
  std::string message = thrown_message<SpefError>([&] { tree_bench_jobs({tree_setup(folder, "hdll")}, results); });
  EXPECT_TRUE(contains(message, "pin ff2:CLK of net n_leaf0 is not joined to the driver leaf0:X")) << message;
}

TEST(TreeBench, SetupOfOneStageIsRefused) {
  std::vector<TreeBenchResult> results;
  fs::path folder = source / "tests/cases/tree_h16";

  BenchSetup edge = tree_setup(folder, "hdll");
  edge.input_edge = "rise";
  std::string message = thrown_message<std::runtime_error>([&] { tree_bench_jobs({edge}, results); });
  EXPECT_TRUE(contains(message, "input edge rise is given")) << message;

  BenchSetup net = tree_setup(folder, "hdll");
  net.net = "n_root";
  message = thrown_message<NetlistError>([&] { tree_bench_jobs({net}, results); });
  EXPECT_TRUE(contains(message, "net n_root is not the root port's net clk")) << message;

  BenchSetup slew = tree_setup(folder, "hdll");
  slew.input_slew = -1e-12;
  message = thrown_message<std::runtime_error>([&] { tree_bench_jobs({slew}, results); });
  EXPECT_TRUE(contains(message, "input slew")) << message;

  BenchSetup kit = tree_setup(folder, "nokit");
  message = thrown_message<std::runtime_error>([&] { tree_bench_jobs({kit}, results); });
  EXPECT_TRUE(contains(message, "nokit")) << message;

  // the root port's net by name and a slew of its own are taken
  BenchSetup named = tree_setup(folder, "hdll");
  named.net = "clk";
  named.input_slew = 0.25e-9;
  tree_bench_jobs({named}, results);
  EXPECT_EQ(results.at(0).root_slew, 0.25e-9);
}

// ----------------------------------------------------------------------
// Reading a run
// ----------------------------------------------------------------------

// A complete log is read; a missing crossing, a delay of 0, a pin just
// off its rail at a settle check and a log without ngspice's time line
// each fail with the measure or pin named
TEST(TreeBench, RunLogIsCheckedPinByPin) {
  std::vector<TreeBenchResult> results;
  tree_bench_jobs({tree_setup(source / "tests/cases/tree_mixed_leaves", "hdll")}, results);
  const TreeBenchResult fresh = results.at(0);
  ASSERT_EQ(fresh.rise.sink_edges.at(4), "fall");
  const std::string log = good_log(fresh);

  TreeBenchResult read = fresh;
  read_tree_run(run_of(log), read);
  EXPECT_EQ(read.rise.sinks.at(4).delay, 1.204e-9);
  EXPECT_EQ(read.fall.sinks.at(15).slew, 0.2e-9);
  EXPECT_EQ(read.rise.drivers.at(1).delay, 0.501e-9);
  EXPECT_EQ(read.seconds, 12.345);
  EXPECT_EQ(read.equations, 4445);

  auto failure = [&](const std::string& changed) {
    TreeBenchResult target = fresh;
    return thrown_message<MeasureError>([&] { read_tree_run(run_of(changed), target); });
  };

  std::string message = failure(replaced(log, "d_f_16 = ", "d_f_16_gone = "));
  EXPECT_TRUE(contains(message, "d_f_16 is missing")) << message;
  message = failure(replaced(log, "d_r_3 = 1.202000e-09", "d_r_3 = 0.000000e+00"));
  EXPECT_TRUE(contains(message, "d_r_3")) << message;

  // ff4 falls on the rising root edge, so its rail at T2 is 0 V
  double vdd = fresh.supply;
  std::string low = fmt::format("v_r_5 = {:e}", 0.0);
  message = failure(replaced(log, low, fmt::format("v_r_5 = {:e}", 0.0101 * vdd)));
  EXPECT_TRUE(contains(message, "pin ff4:CLK")) << message;
  EXPECT_TRUE(contains(message, "at T2")) << message;
  TreeBenchResult inside = fresh;
  read_tree_run(run_of(replaced(log, low, fmt::format("v_r_5 = {:e}", 0.0099 * vdd))), inside);

  std::string high = fmt::format("v_f_5 = {:e}", vdd);
  message = failure(replaced(log, high, fmt::format("v_f_5 = {:e}", 0.9899 * vdd)));
  EXPECT_TRUE(contains(message, "pin ff4:CLK")) << message;
  EXPECT_TRUE(contains(message, "at T4")) << message;
  read_tree_run(run_of(replaced(log, high, fmt::format("v_f_5 = {:e}", 0.9901 * vdd))), inside);

  message = failure(replaced(log, "Total elapsed time (seconds) = 12.345", ""));
  EXPECT_TRUE(contains(message, "Total elapsed time")) << message;

  SpiceResult crashed = run_of(log);
  crashed.exit_code = 1;
  TreeBenchResult target = fresh;
  message = thrown_message<MeasureError>([&] { read_tree_run(crashed, target); });
  EXPECT_TRUE(contains(message, "ngspice exit 1")) << message;
}

// ----------------------------------------------------------------------
// Bench sanity: every case in both kits
// ----------------------------------------------------------------------

// Every tree case in both kits through one pool into build/reference:
// every sink measured on both root edges with a positive delay and slew,
// sink edges as the written arcs give, and a rerun read back whole. Prints
// each deck's size and its ngspice time.
TEST(tree_bench_sanity, every_case_both_kits) {
  for (const char* name : {"hd", "hdll"})
    ASSERT_TRUE(fs::exists(source / fmt::format("build/lib/olclocktree_{}__ss_n40C_1v44.lib", name)))
        << "build/lib lacks the " << name << " library; make run writes it";
  TimingLibraries libraries = written_libraries();
  std::vector<fs::path> cases = tree_cases();
  ASSERT_GE(cases.size(), 4u);

  std::vector<BenchSetup> setups;
  std::vector<ClockTree> trees;
  for (const fs::path& folder : cases)
    for (const char* kit : {"hd", "hdll"}) {
      setups.push_back(tree_setup(folder, kit));
      trees.push_back(tree_of(folder, kit, libraries));
    }

  ResultCache cache((source / "build/reference").string());
  TempDir runs;
  SpicePool pool(runs.file("runs"), requested_workers());
  auto start = std::chrono::steady_clock::now();
  std::vector<TreeBenchResult> benches = run_tree_benches(setups, pool, cache);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  ASSERT_EQ(benches.size(), setups.size());

  std::cout << fmt::format("{:<22} {:<4} {:>5} {:>6} {:>9} {:>8} {:>9} {:>9} {:>10}\n", "case", "kit", "sinks",
                           "nodes", "equations", "step ps", "rise ns", "fall ns", "ngspice s");
  double total = 0;
  for (std::size_t k = 0; k < benches.size(); ++k) {
    const TreeBenchResult& bench = benches[k];
    const ClockTree& tree = trees[k];
    std::string where = fmt::format("{} {} ({})", fs::path(setups[k].case_folder).filename().string(), setups[k].kit,
                                    bench.deck_path);

    std::vector<std::string> sinks;
    std::vector<std::size_t> sink_stages;
    for (std::size_t s = 0; s < tree.stages.size(); ++s)
      for (const TreeLoad& load : tree.stages[s].loads)
        if (load.sink) {
          sinks.push_back(load.instance + ":" + load.pin);
          sink_stages.push_back(s);
        }
    ASSERT_EQ(sinks.size(), tree.sink_count) << where;
    EXPECT_EQ(bench.sinks, sinks) << where;

    for (const TreeBenchEdge* edge : {&bench.rise, &bench.fall}) {
      std::vector<std::string> edges = net_edges(tree, libraries, edge->root_edge);
      ASSERT_EQ(edge->sinks.size(), sinks.size()) << where;
      ASSERT_EQ(edge->sink_edges.size(), sinks.size()) << where;
      for (std::size_t s = 0; s < sinks.size(); ++s) {
        EXPECT_EQ(edge->sinks[s].node, sinks[s]) << where;
        EXPECT_EQ(edge->sink_edges[s], edges[sink_stages[s]]) << where << " " << sinks[s] << " " << edge->root_edge;
        EXPECT_GT(edge->sinks[s].delay, 0) << where << " " << sinks[s];
        EXPECT_GT(edge->sinks[s].slew, 0) << where << " " << sinks[s];
      }
    }
    total += bench.seconds;
    std::cout << fmt::format("{:<22} {:<4} {:>5} {:>6} {:>9} {:>8.2f} {:>9.3f} {:>9.3f} {:>10.1f}\n",
                             fs::path(setups[k].case_folder).filename().string(), setups[k].kit, bench.sinks.size(),
                             bench.deck_nodes, bench.equations, bench.time_step * 1e12, bench.rise.window * 1e9,
                             bench.fall.window * 1e9, bench.seconds);
  }
  std::cout << fmt::format("{} tree benches, {} simulated and {} kept, on {} workers in {:.1f} s; "
                           "{:.1f} s of ngspice runs in their logs\n",
                           benches.size(), cache.simulated(), cache.reused(), pool.workers(), seconds, total);

  ResultCache again((source / "build/reference").string());
  std::vector<TreeBenchResult> kept = run_tree_benches(setups, pool, again);
  EXPECT_EQ(again.simulated(), 0);
  EXPECT_EQ(again.reused(), long(setups.size()));
  ASSERT_EQ(kept.size(), benches.size());
  for (std::size_t k = 0; k < kept.size(); ++k)
    for (std::size_t s = 0; s < kept[k].sinks.size(); ++s) {
      EXPECT_EQ(kept[k].rise.sinks[s].delay, benches[k].rise.sinks[s].delay);
      EXPECT_EQ(kept[k].fall.sinks[s].slew, benches[k].fall.sinks[s].slew);
    }
}

// ----------------------------------------------------------------------
// Bench sanity: one sink against a chain of stage benches
// ----------------------------------------------------------------------

// The sink of tree_h16 hdll with the longest delay on the rising root
// edge, and on the falling edge too, against the stage benches of its
// path in order: the root port's net from the root slew, then each driven
// net from the slew that the tree bench measured at its driver's input.
// The chain's delay is the sum of the benches' delays to the next pin on
// the path, its slew the last bench's at the sink. The chain differs from
// the tree only where a stage bench puts a linear ramp of that slew on a
// driver's input and lumps each load cell's output, so the bound is that
// of accuracy_stage, 5 % or 2 ps. A factor of 2 in a tree delay misses it
// twentyfold; a swapped root edge misses it because the chain's rise and
// fall slews at the sink lie more than two bounds apart, which is checked.
TEST(tree_bench_sanity, h16_hdll_sink_against_stage_chain) {
  const fs::path folder = source / "tests/cases/tree_h16";
  TimingLibraries libraries = written_libraries();
  ClockTree tree = tree_of(folder, "hdll", libraries);
  ResultCache cache((source / "build/reference").string());
  TempDir runs;
  SpicePool pool(runs.file("runs"), requested_workers());
  TreeBenchResult bench = run_tree_benches({tree_setup(folder, "hdll")}, pool, cache).at(0);

  auto longest = std::max_element(bench.rise.sinks.begin(), bench.rise.sinks.end(),
                                  [](const BenchPin& a, const BenchPin& b) { return a.delay < b.delay; });
  std::size_t sink = std::size_t(longest - bench.rise.sinks.begin());
  const std::string& sink_pin = bench.sinks[sink];

  // path from the root port's net to the sink's net
  std::vector<std::size_t> path;
  for (std::size_t s = 0; s < tree.stages.size() && path.empty(); ++s)
    for (const TreeLoad& load : tree.stages[s].loads)
      if (load.instance + ":" + load.pin == sink_pin) path.push_back(s);
  ASSERT_EQ(path.size(), 1u) << sink_pin;
  while (tree.stages[path.front()].parent >= 0) path.insert(path.begin(), std::size_t(tree.stages[path.front()].parent));
  ASSERT_EQ(path.size(), 3u) << "the root port's net, n_root and a leaf net";

  auto bound = [](double reference) { return std::max(0.05 * std::fabs(reference), 2e-12); };
  struct Chain {
    double delay = 0;
    double slew = 0;
  };
  std::map<std::string, Chain> chains;
  for (const TreeBenchEdge* edge : {&bench.rise, &bench.fall}) {
    std::vector<BenchSetup> setups;
    std::vector<std::string> next_pins;
    for (std::size_t step = 0; step < path.size(); ++step) {
      const TreeStage& stage = tree.stages[path[step]];
      std::string input_edge = edge->root_edge;
      double input_slew = bench.root_slew;
      if (!stage.driver_instance.empty()) {
        std::string input = stage.driver_instance + ":" + stage.driver_input;
        auto found = std::find(bench.drivers.begin(), bench.drivers.end(), input);
        ASSERT_NE(found, bench.drivers.end()) << input;
        std::size_t k = std::size_t(found - bench.drivers.begin());
        input_edge = edge->driver_edges[k];
        input_slew = edge->drivers[k].slew;
      }
      setups.push_back(bench_setup_for(folder, "hdll", stage.net, input_edge, input_slew));
      next_pins.push_back(step + 1 < path.size() ? tree.stages[path[step + 1]].driver_instance + ":" +
                                                       tree.stages[path[step + 1]].driver_input
                                                 : sink_pin);
    }
    std::vector<StageBenchResult> stages = run_stage_benches(setups, pool, cache);
    Chain chain;
    for (std::size_t step = 0; step < stages.size(); ++step) {
      auto pin = std::find_if(stages[step].loads.begin(), stages[step].loads.end(),
                              [&](const BenchPin& load) { return load.node == next_pins[step]; });
      ASSERT_NE(pin, stages[step].loads.end()) << next_pins[step];
      chain.delay += pin->delay;
      if (step + 1 == stages.size()) {
        chain.slew = pin->slew;
        EXPECT_EQ(stages[step].output_edge, edge->sink_edges[sink]);
      }
    }
    chains[edge->root_edge] = chain;

    const BenchPin& tree_pin = edge->sinks[sink];
    std::cout << fmt::format("{} {} edge: tree {:.2f} ps, {:.2f} ps slew; stage chain {:.2f} ps, {:.2f} ps slew; "
                             "bound {:.2f} ps and {:.2f} ps\n",
                             sink_pin, edge->root_edge, tree_pin.delay * 1e12, tree_pin.slew * 1e12,
                             chain.delay * 1e12, chain.slew * 1e12, bound(chain.delay) * 1e12,
                             bound(chain.slew) * 1e12);
    EXPECT_LE(std::fabs(tree_pin.delay - chain.delay), bound(chain.delay)) << sink_pin << " " << edge->root_edge;
    EXPECT_LE(std::fabs(tree_pin.slew - chain.slew), bound(chain.slew)) << sink_pin << " " << edge->root_edge;
  }

  // the check can tell the edges apart and sees a factor of 2
  const Chain& rise = chains.at("rise");
  const Chain& fall = chains.at("fall");
  EXPECT_GT(std::fabs(rise.slew - fall.slew), bound(rise.slew) + bound(fall.slew))
      << "the chain's rise and fall slews at " << sink_pin << " are too close for a swapped edge to show";
  EXPECT_GT(0.5 * rise.delay, bound(rise.delay));
}
