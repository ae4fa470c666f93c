// ----------------------------------------------------------------------
// test_treegen.cpp: generated tree cases and their properties
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "char/driver.hpp"
#include "dcalc/stage.hpp"
#include "liberty/corner.hpp"
#include "liberty/reader.hpp"
#include "mna/stage_solve.hpp"
#include "netlist/case.hpp"
#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "parasitics/rc_check.hpp"
#include "parasitics/route.hpp"
#include "parasitics/techlef.hpp"
#include "spef/spef.hpp"
#include "support.hpp"
#include "treegen/generate.hpp"

namespace fs = std::filesystem;
using namespace olct;
using olct::test::slurp;
using olct::test::TempDir;

namespace {

const fs::path source = olct::test::source_dir();
const std::vector<std::string> case_files = {"tree.spef", "tree.route", "tree_hdll.v", "tree_hd.v", "clock.toml"};

TechLefFiles interconnect() { return read_interconnect((source / "decks/interconnect.toml").string()); }

const TechBands& nominal() {
  static const TechBands bands = [] {
    TechLefFiles files = interconnect();
    return read_tech_bands(files.nom, files.nom);
  }();
  return bands;
}

fs::path committed(const std::string& kind) { return source / "tests/cases" / ("tree_" + kind); }

std::string command_of(const std::string& kind) { return "olclocktree gen-tree " + kind; }

unsigned seed_of(const std::string& kind) {
  for (const auto& entry : tree_kinds())
    if (entry.name == kind) return entry.seed;
  ADD_FAILURE() << "no tree kind " << kind;
  return 0;
}

// Instance name to cell, as the Verilog reader gives them
std::map<std::string, std::string> instances_of(const fs::path& netlist) {
  std::map<std::string, std::string> cells;
  for (const auto& instance : read_verilog(netlist.string()).instances) cells[instance.name] = instance.cell;
  return cells;
}

std::size_t sinks_on(const SpefNet& net) {
  return std::count_if(net.connections.begin(), net.connections.end(),
                       [](const SpefConnection& connection) { return connection.pin == "CLK"; });
}

double summed_farads(const SpefNet& net) {
  double sum = 0;
  for (const auto& capacitor : net.capacitors) sum += capacitor.farads;
  return sum;
}

// Longest path of wire rows in series on one layer of one net
double longest_run_um(const RouteFile& route, const std::string& net, const std::string& layer) {
  std::multimap<std::string, std::pair<std::string, double>> edges;
  for (const auto& row : route.rows)
    if (row.net == net && row.layer == layer && row.length_um > 0) {
      edges.insert({row.node1, {row.node2, row.length_um}});
      edges.insert({row.node2, {row.node1, row.length_um}});
    }
  std::function<double(const std::string&, const std::string&)> walk = [&](const std::string& node,
                                                                          const std::string& from) {
    double best = 0;
    auto range = edges.equal_range(node);
    for (auto edge = range.first; edge != range.second; ++edge)
      if (edge->second.first != from) best = std::max(best, edge->second.second + walk(edge->second.first, node));
    return best;
  };
  double best = 0;
  for (const auto& [node, edge] : edges) best = std::max(best, walk(node, ""));
  return best;
}

}  // namespace

// ----------------------------------------------------------------------
// Committed cases
// ----------------------------------------------------------------------

TEST(TreeCases, RegeneratedCasesEqualCommitted) {
  for (const auto& kind : tree_kinds()) {
    SCOPED_TRACE(kind.name);
    TempDir folder(kind.name);
    generate_tree_case(kind.name, kind.seed, nominal(), folder.str(), command_of(kind.name));
    for (const auto& file : case_files) {
      ASSERT_TRUE(fs::exists(committed(kind.name) / file)) << committed(kind.name) / file;
      EXPECT_TRUE(slurp(folder / file) == slurp(committed(kind.name) / file))
          << file << " differs from the committed case; regenerate with " << command_of(kind.name);
    }
  }
}

TEST(TreeCases, FilesNameTheirCommandAndNoPath) {
  for (const auto& kind : tree_kinds()) {
    SCOPED_TRACE(kind.name);
    TempDir folder(kind.name);
    generate_tree_case(kind.name, kind.seed, nominal(), folder.str(), command_of(kind.name));
    for (const auto& file : case_files) {
      std::string text = slurp(folder / file);
      std::string first = text.substr(0, text.find('\n'));
      EXPECT_TRUE(first.rfind("//", 0) == 0 || first.rfind("#", 0) == 0) << file << ": " << first;
      EXPECT_NE(first.find("Written by: " + command_of(kind.name)), std::string::npos) << file << ": " << first;
      EXPECT_EQ(text.find(folder.str()), std::string::npos) << file << " names its folder";
      EXPECT_EQ(text.find(source.string()), std::string::npos) << file << " names the source folder";
    }
  }
}

TEST(TreeCases, NetlistsShareInstanceNames) {
  for (const auto& kind : tree_kinds()) {
    SCOPED_TRACE(kind.name);
    auto hdll = instances_of(committed(kind.name) / "tree_hdll.v");
    auto hd = instances_of(committed(kind.name) / "tree_hd.v");
    ASSERT_FALSE(hdll.empty());
    ASSERT_EQ(hdll.size(), hd.size());
    for (const auto& [name, cell] : hdll) {
      ASSERT_TRUE(hd.count(name)) << name << " is missing from tree_hd.v";
      if (cell == "sky130_fd_sc_hd__dfxtp_1") {
        EXPECT_EQ(hd[name], cell);
      } else {
        ASSERT_EQ(cell.rfind("sky130_fd_sc_hdll__", 0), 0u) << name << " " << cell;
        EXPECT_EQ(hd[name], "sky130_fd_sc_hd__" + cell.substr(std::string("sky130_fd_sc_hdll__").size()));
      }
    }
  }
}

// The written libraries hold the drivers; the sink flip-flop comes from the
// test's pin-only Liberty until the hd library holds it
TEST(TreeCases, NetlistTreesMatchTheSpef) {
  LibertyLibrary hdll = read_liberty((source / "build/lib/olclocktree_hdll__ss_n40C_1v44.lib").string());
  LibertyLibrary hd = read_liberty((source / "build/lib/olclocktree_hd__ss_n40C_1v44.lib").string());
  LibertyLibrary pins = read_liberty((source / "tests/cases/liberty/tree_cells.lib").string());
  for (const auto& kind : tree_kinds()) {
    Spef spef = read_spef((committed(kind.name) / "tree.spef").string());
    for (const char* netlist : {"tree_hdll.v", "tree_hd.v"}) {
      SCOPED_TRACE(kind.name + " " + netlist);
      ClockTree tree = build_clock_tree(read_verilog((committed(kind.name) / netlist).string()), {&hdll, &hd, &pins},
                                        "clk");
      ASSERT_EQ(tree.stages.size(), spef.nets.size());
      for (const auto& stage : tree.stages) {
        const SpefNet* net = spef.find_net(stage.net);
        ASSERT_NE(net, nullptr) << stage.net << " has no *D_NET";
        std::set<std::string> from_netlist, from_spef;
        from_netlist.insert(stage.driver_instance.empty() ? tree.root_port
                                                          : stage.driver_instance + ":" + stage.driver_output);
        for (const auto& load : stage.loads) from_netlist.insert(load.instance + ":" + load.pin);
        for (const auto& connection : net->connections) from_spef.insert(connection.name);
        EXPECT_EQ(from_netlist, from_spef) << stage.net;
      }
    }
  }
}

// ----------------------------------------------------------------------
// Named property of every kind
// ----------------------------------------------------------------------

TEST(TreeCases, H16HasSixteenSinks) {
  for (const char* netlist : {"tree_hdll.v", "tree_hd.v"}) {
    auto cells = instances_of(committed("h16") / netlist);
    EXPECT_EQ(std::count_if(cells.begin(), cells.end(),
                            [](const auto& entry) { return entry.second == "sky130_fd_sc_hd__dfxtp_1"; }),
              16)
        << netlist;
  }
  Spef spef = read_spef((committed("h16") / "tree.spef").string());
  std::size_t sinks = 0;
  for (const auto& net : spef.nets) sinks += sinks_on(net);
  EXPECT_EQ(sinks, 16u);
}

TEST(TreeCases, LongBranchHasSixHundredMicronsOnOneLayer) {
  RouteFile route = read_route((committed("long_branch") / "tree.route").string());
  std::set<std::string> nets;
  for (const auto& row : route.rows) nets.insert(row.net);
  double longest = 0;
  std::string where;
  for (const auto& net : nets)
    for (const char* layer : {"met1", "met2", "met3", "met4", "met5"}) {
      double run = longest_run_um(route, net, layer);
      if (run > longest) {
        longest = run;
        where = net + " " + layer;
      }
    }
  EXPECT_GE(longest, 600.0) << where;

  Spef spef = read_spef((committed("long_branch") / "tree.spef").string());
  std::size_t sinks = 0;
  for (const auto& net : spef.nets) sinks += sinks_on(net);
  EXPECT_EQ(sinks, 8u);
}

TEST(TreeCases, MixedLeavesHasBothLeafCells) {
  for (const std::string kit : {"hdll", "hd"}) {
    auto cells = instances_of(committed("mixed_leaves") / ("tree_" + kit + ".v"));
    std::map<std::string, int> count;
    for (const auto& [name, cell] : cells) ++count[cell];
    EXPECT_EQ(count["sky130_fd_sc_" + kit + "__clkbuf_2"], 2) << kit;
    EXPECT_EQ(count["sky130_fd_sc_" + kit + "__clkinv_4"], 2) << kit;
    EXPECT_EQ(count["sky130_fd_sc_hd__dfxtp_1"], 16) << kit;
  }
  Spef spef = read_spef((committed("mixed_leaves") / "tree.spef").string());
  int leaves = 0;
  for (const auto& net : spef.nets) {
    if (net.name.rfind("n_leaf", 0) != 0) continue;
    ++leaves;
    EXPECT_EQ(sinks_on(net), 4u) << net.name;
  }
  EXPECT_EQ(leaves, 4);
}

TEST(TreeCases, ViasUsesEveryCutAndWideMetal) {
  RouteFile route = read_route((committed("vias") / "tree.route").string());
  std::map<std::string, int> rows;
  int wide_met3 = 0, met5 = 0;
  for (const auto& row : route.rows) {
    ++rows[row.layer];
    if (row.layer == "met3" && std::fabs(row.width_um - 1.2) < 1e-9) ++wide_met3;
    if (row.layer == "met5" && row.length_um > 0) ++met5;
  }
  for (const char* cut : {"mcon", "via", "via2", "via3", "via4"}) EXPECT_GT(rows[cut], 0) << cut;
  EXPECT_GT(met5, 0);
  EXPECT_GT(wide_met3, 0);

  Spef spef = read_spef((committed("vias") / "tree.spef").string());
  std::size_t sinks = 0;
  for (const auto& net : spef.nets) sinks += sinks_on(net);
  EXPECT_GE(sinks, 8u);
}

// leaf0 and leaf2 carry an H of four sinks, leaf1 one sink beside it and
// leaf3 one sink on a stub longer than the wire of either H
TEST(TreeCases, InvertedRootHasAClkinv4RootOverFourBuffers) {
  for (const std::string kit : {"hdll", "hd"}) {
    auto cells = instances_of(committed("inverted_root") / ("tree_" + kit + ".v"));
    std::map<std::string, int> count;
    for (const auto& [name, cell] : cells) ++count[cell];
    EXPECT_EQ(cells["root"], "sky130_fd_sc_" + kit + "__clkinv_4") << kit;
    EXPECT_EQ(count["sky130_fd_sc_" + kit + "__clkinv_4"], 1) << kit;
    EXPECT_EQ(count["sky130_fd_sc_" + kit + "__clkbuf_2"], 4) << kit;
    EXPECT_EQ(count["sky130_fd_sc_hd__dfxtp_1"], 10) << kit;
    EXPECT_EQ(cells.size(), 15u) << kit;
  }

  Spef spef = read_spef((committed("inverted_root") / "tree.spef").string());
  EXPECT_EQ(spef.nets.size(), 6u);
  std::map<std::string, std::size_t> sinks;
  for (const auto& net : spef.nets)
    if (net.name.rfind("n_leaf", 0) == 0) sinks[net.name] = sinks_on(net);
  std::map<std::string, std::size_t> expected = {{"n_leaf0", 4}, {"n_leaf1", 1}, {"n_leaf2", 4}, {"n_leaf3", 1}};
  EXPECT_EQ(sinks, expected);

  // root H on met3 and met4, leaf wire on met1 and met2
  RouteFile route = read_route((committed("inverted_root") / "tree.route").string());
  std::map<std::string, double> wire_um;
  for (const auto& row : route.rows) {
    if (row.length_um <= 0 || row.net == "clk") continue;
    wire_um[row.net] += row.length_um;
    std::set<std::string> layers = row.net == "n_root" ? std::set<std::string>{"met3", "met4"}
                                                       : std::set<std::string>{"met1", "met2"};
    EXPECT_TRUE(layers.count(row.layer)) << route.path << ":" << row.line << " " << row.net << " on " << row.layer;
  }
  EXPECT_LT(wire_um["n_leaf1"], 20.0);
  EXPECT_GT(wire_um["n_leaf3"], wire_um["n_leaf0"]);
  EXPECT_GT(wire_um["n_leaf3"], wire_um["n_leaf2"]);

  ClockSettings clock = read_clock((committed("inverted_root") / "clock.toml").string());
  EXPECT_DOUBLE_EQ(clock.period, 20e-9);
  EXPECT_DOUBLE_EQ(clock.duty, 0.5);
}

// Every sink clocks on the root edge opposite to the one applied. In the
// wire solver's stage chain the sinks spread over more than 2 ps on both
// root edges, and on the falling root edge, which the sinks capture from,
// the latest and the earliest sink each lead the next by more than 5 ps.
TEST(TreeCases, InvertedRootSinksTakeTheOtherEdgeWithSkew) {
  TimingLibraries libraries = olct::test::written_libraries();
  CaseFiles files = find_case(committed("inverted_root").string());
  ClockSettings clock = read_clock(files.clock);
  Spef spef = read_spef(files.spef);

  for (const char* kit : {"hdll", "hd"}) {
    ClockTree tree = build_clock_tree(read_verilog(files.netlist(kit)), libraries.written, clock.root_port);
    ASSERT_EQ(tree.sink_count, 10u) << kit;
    for (const std::string root_edge : {"rise", "fall"}) {
      SCOPED_TRACE(fmt::format("{} root {}", kit, root_edge));
      std::string sink_edge = root_edge == "rise" ? "fall" : "rise";
      std::vector<StageTiming> stages = time_tree_stages(tree, spef, libraries.written, clock.root_slew, root_edge);
      ASSERT_EQ(stages.size(), tree.stages.size());

      std::vector<double> arrival(stages.size(), 0);
      std::vector<std::pair<double, std::string>> sinks;
      for (std::size_t index = 0; index < stages.size(); ++index) {
        const StageTiming& stage = stages[index];
        for (const LoadTiming& load : stage.loads) {
          double at = arrival[index] + load.delay;
          if (load.load->sink) {
            EXPECT_EQ(stage.net_edge, sink_edge) << load.node;
            sinks.push_back({at, load.node});
          } else {
            arrival.at(std::size_t(load.load->next_stage)) = at;
          }
        }
      }
      ASSERT_EQ(sinks.size(), 10u);
      std::sort(sinks.begin(), sinks.end());
      const auto& earliest = sinks.front();
      const auto& latest = sinks.back();
      double earliest_lead = sinks[1].first - earliest.first;
      double latest_lead = latest.first - sinks[sinks.size() - 2].first;
      EXPECT_GT(latest.first - earliest.first, 2e-12);
      if (root_edge == "fall") {
        EXPECT_GT(earliest_lead, 5e-12) << earliest.second;
        EXPECT_GT(latest_lead, 5e-12) << latest.second;
      }
      std::cout << fmt::format("{:<4} root {:<4} sinks {:<4} earliest {:<8} {:8.2f} ps, lead {:6.2f} ps, "
                               "latest {:<8} {:8.2f} ps, lead {:6.2f} ps, skew {:6.2f} ps\n",
                               kit, root_edge, sink_edge, earliest.second, earliest.first * 1e12,
                               earliest_lead * 1e12, latest.second, latest.first * 1e12, latest_lead * 1e12,
                               (latest.first - earliest.first) * 1e12);
    }
  }
}

// ----------------------------------------------------------------------
// Wire rules
// ----------------------------------------------------------------------

TEST(TreeCases, SegmentsAtMostTwentyFiveMicrons) {
  for (const auto& kind : tree_kinds()) {
    RouteFile route = read_route((committed(kind.name) / "tree.route").string());
    for (const auto& row : route.rows) {
      bool cut = nominal().find(row.layer) && nominal().find(row.layer)->cut;
      if (cut) {
        EXPECT_EQ(row.length_um, 0) << route.path << ":" << row.line;
      } else {
        EXPECT_TRUE(row.length_um > 0 && row.length_um <= 25.0) << route.path << ":" << row.line;
      }
    }
  }
}

TEST(TreeCases, CouplingInEveryCaseOnBothNets) {
  for (const auto& kind : tree_kinds()) {
    SCOPED_TRACE(kind.name);
    Spef spef = read_spef((committed(kind.name) / "tree.spef").string());
    std::multiset<std::pair<std::string, std::string>> seen;
    for (const auto& net : spef.nets)
      for (const auto& capacitor : net.capacitors)
        if (capacitor.coupling()) {
          EXPECT_EQ(capacitor.node1.rfind(net.name + ":", 0), 0u) << net.name << " " << capacitor.node1;
          seen.insert(std::minmax(capacitor.node1, capacitor.node2));
        }
    EXPECT_FALSE(seen.empty());
    for (const auto& pair : seen) EXPECT_EQ(seen.count(pair), 2u) << pair.first << " " << pair.second;
  }
}

// Pin allowances are upper bounds: 2 fF a sink (the kit's dfxtp_1 CLK is
// 1.4 fF) and 12 fF a leaf input (hdll clkinv_4 A is the largest, 10.7 fF)
TEST(TreeCases, LoadsStayInsideDriverTables) {
  for (const auto& kind : tree_kinds()) {
    Spef spef = read_spef((committed(kind.name) / "tree.spef").string());
    for (const auto& net : spef.nets) {
      if (net.name == "clk") continue;
      double load = summed_farads(net) + 2e-15 * sinks_on(net);
      double limit = 60e-15;
      if (net.name == "n_root") {
        load += 12e-15 * (net.connections.size() - 1);
        limit = 150e-15;
      }
      EXPECT_LE(load, limit) << kind.name << " " << net.name;
    }
  }
}

TEST(TreeCases, RcCheckPassesWithRealBands) {
  TechLefFiles files = interconnect();
  TechBands bands = read_tech_bands(files.min, files.max);
  for (const auto& kind : tree_kinds()) {
    Spef spef = read_spef((committed(kind.name) / "tree.spef").string());
    RouteFile route = read_route((committed(kind.name) / "tree.route").string());
    RcReport report = check_rc(spef, &route, &bands);
    EXPECT_TRUE(report.layer_rule_run) << kind.name;
    EXPECT_TRUE(report.passed()) << kind.name << "\n" << format_rc_report(report);
  }
}

// ----------------------------------------------------------------------
// Seeds and refusals
// ----------------------------------------------------------------------

TEST(TreeCases, SeedChangesTheTree) {
  TempDir first("first"), second("second");
  generate_tree_case("h16", seed_of("h16"), nominal(), first.str(), command_of("h16"));
  generate_tree_case("h16", seed_of("h16") + 1, nominal(), second.str(), command_of("h16"));
  EXPECT_NE(slurp(first / "tree.spef"), slurp(second / "tree.spef"));
  EXPECT_EQ(slurp(first / "tree_hd.v"), slurp(second / "tree_hd.v"));
}

TEST(TreeCases, UnknownKindThrows) {
  TempDir folder;
  try {
    generate_tree_case("nokit_tree", 1, nominal(), folder.str(), "olclocktree gen-tree nokit_tree");
    FAIL() << "no error for an unknown kind";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("nokit_tree"), std::string::npos) << error.what();
  }
  EXPECT_TRUE(fs::is_empty(folder.path()));
}

TEST(TreeCases, MissingLayerThrows) {
  TechBands bands = nominal();
  bands.layers.erase("met5");
  TempDir folder;
  try {
    generate_tree_case("vias", seed_of("vias"), bands, folder.str(), command_of("vias"));
    FAIL() << "no error without met5";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("met5"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find(bands.min_path), std::string::npos) << error.what();
  }
  EXPECT_TRUE(fs::is_empty(folder.path()));
}

TEST(TreeCases, UnwritableFolderThrows) {
  TempDir folder;
  olct::test::write_text(folder / "plain_file", "not a folder\n");
  std::string target = (folder / "plain_file" / "tree_h16").string();
  try {
    generate_tree_case("h16", seed_of("h16"), nominal(), target, command_of("h16"));
    FAIL() << "no error for " << target;
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find(target), std::string::npos) << error.what();
  }
}
