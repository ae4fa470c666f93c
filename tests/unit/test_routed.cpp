// ----------------------------------------------------------------------
// test_routed.cpp: the routed fixture and whole-design input
// ----------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "liberty/reader.hpp"
#include "netlist/case.hpp"
#include "netlist/case_tree.hpp"
#include "spef/spef.hpp"
#include "support.hpp"
#include "timing/propagate.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const fs::path source = source_dir();
const fs::path fixture = source / "tests/fixtures/flow_shift";

// Leaf net clknet_1_0__leaf_clk of the fixture's SPEF and one of its nodes
const std::string leaf_net = "*56";
const std::string leaf_node = "*56:134";


// A copy of the fixture, edited
fs::path edited_fixture(const TempDir& folder, const std::function<void(const fs::path&)>& edit,
                        const std::string& name = "flow_shift") {
  fs::path copy = folder / name;
  fs::create_directories(copy);
  for (const char* name : {"6_final.v", "6_final.spef", "clock.toml"}) fs::copy(fixture / name, copy / name);
  edit(copy);
  return copy;
}

void replace_once(const fs::path& path, const std::string& from, const std::string& to) {
  std::string text = slurp(path);
  const std::size_t at = text.find(from);
  ASSERT_NE(at, std::string::npos) << path << " holds no " << from;
  text.replace(at, from.size(), to);
  write_text(path, text);
}

// Lines added after the first line of a section of one D_NET
void add_to_net(const fs::path& spef, const std::string& net, const std::string& section, const std::string& lines) {
  std::string text = slurp(spef);
  std::size_t at = text.find("*D_NET " + net + " ");
  ASSERT_NE(at, std::string::npos);
  at = text.find(section + "\n", at);
  ASSERT_NE(at, std::string::npos);
  text.insert(at + section.size() + 1, lines);
  write_text(spef, text);
}

void scale_total(const fs::path& spef, const std::string& net, double added_farads) {
  std::string text = slurp(spef);
  const std::string head = "*D_NET " + net + " ";
  std::size_t at = text.find(head);
  ASSERT_NE(at, std::string::npos);
  std::size_t end = text.find('\n', at);
  const double total = std::stod(text.substr(at + head.size(), end - at - head.size()));
  text.replace(at, end - at, fmt::format("{}{:.9g}", head, total + added_farads * 1e12));
  write_text(spef, text);
}

// One kit's sink delays after the rising root edge, from skew.csv
std::map<std::string, double> rise_delays(const fs::path& csv, const std::string& kit) {
  std::map<std::string, double> delays;
  std::istringstream in(slurp(csv));
  std::string line;
  std::getline(in, line);
  std::vector<std::string> header;
  std::stringstream names(line);
  for (std::string name; std::getline(names, name, ',');) header.push_back(name);
  std::size_t column = 0;
  while (column < header.size() && header[column] != kit + "_rise_delay_ps") ++column;
  EXPECT_LT(column, header.size()) << csv << " has no column " << kit << "_rise_delay_ps";
  while (std::getline(in, line)) {
    std::vector<std::string> fields;
    std::string field;
    bool quoted = false;
    for (char c : line) {
      if (c == '"') quoted = !quoted;
      else if (c == ',' && !quoted) fields.push_back(std::exchange(field, ""));
      else field += c;
    }
    fields.push_back(field);
    if (column < fields.size()) delays[fields[0]] = std::stod(fields[column]);
  }
  return delays;
}

// ----------------------------------------------------------------------
// The fixture as the flow wrote it
// ----------------------------------------------------------------------

TEST(RoutedFixture, TimedInBothKitsAsWritten) {
  TempDir folder;
  std::string output;
  const fs::path out = folder / "out";
  ASSERT_EQ(olclocktree(fmt::format("time tests/fixtures/flow_shift --out '{}'", out.string()), folder, output), 0)
      << output;
  EXPECT_TRUE(contains(output, "RC check PASS on 4 clock nets, layer rule not run")) << output;
  EXPECT_TRUE(contains(output, "hdll  skew")) << output;
  EXPECT_TRUE(contains(output, "over 24 sinks")) << output;
  const std::string report = slurp(out / "skew.rpt");
  EXPECT_TRUE(contains(report, "stage_a.r[0]$_DFF_P_")) << report;
  EXPECT_TRUE(contains(report, "stage_b.r[11]$_DFF_P_")) << report;
}

// The hd netlist serves hdll through the twin of every clock buffer
TEST(RoutedFixture, HdllTreeIsMadeByTheTwinSwap) {
  TimingLibraries libraries = written_libraries();
  CaseFiles files = find_case(fixture.string());
  ASSERT_FALSE(files.shared.empty());
  ClockSettings clock = read_clock(files.clock);
  Spef spef = read_spef(files.spef);
  ClockTree hd = load_case_tree(files, clock, "hd", libraries.written, &spef);
  ClockTree hdll = load_case_tree(files, clock, "hdll", libraries.written, &spef);
  ASSERT_EQ(hd.stages.size(), 4u);
  ASSERT_EQ(hdll.stages.size(), 4u);
  EXPECT_EQ(hd.sink_count, 24u);
  EXPECT_EQ(hdll.sink_count, 24u);
  for (std::size_t s = 1; s < hd.stages.size(); ++s) {
    EXPECT_EQ(hd.stages[s].driver_cell, "sky130_fd_sc_hd__clkbuf_8");
    EXPECT_EQ(hdll.stages[s].driver_cell, "sky130_fd_sc_hdll__clkbuf_8");
    EXPECT_EQ(hdll.stages[s].net, hd.stages[s].net);
  }
  for (const TreeLoad& load : hdll.stages[3].loads) EXPECT_EQ(load.cell, "sky130_fd_sc_hd__dfxtp_1");
}

// ----------------------------------------------------------------------
// Pins of the two files
// ----------------------------------------------------------------------

// The dummy loads removed from the netlist and left in the SPEF
TEST(RoutedFixture, SpefPinThatTheNetlistLacksStopsTheRun) {
  TempDir folder;
  fs::path copy = edited_fixture(folder, [](const fs::path& case_folder) {
    replace_once(case_folder / "6_final.v",
                 " sky130_fd_sc_hd__dfxtp_1 \\stage_a.r[0]$_DFF_P_  (.D(net1),\n    .Q(net3),\n"
                 "    .CLK(clknet_1_0__leaf_clk));\n",
                 "");
  });
  std::string output;
  EXPECT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", copy.string(), (folder / "out").string()), folder,
                        output),
            1);
  EXPECT_TRUE(contains(output, (copy / "6_final.spef").string() + ":")) << output;
  EXPECT_TRUE(contains(output, "stage_a.r[0]$_DFF_P_:CLK")) << output;
  EXPECT_FALSE(fs::exists(folder / "out/skew.rpt"));
}

TEST(RoutedFixture, NetlistPinThatTheSpefLacksStopsTheRun) {
  TempDir folder;
  fs::path copy = edited_fixture(folder, [](const fs::path& case_folder) {
    replace_once(case_folder / "6_final.v", "endmodule",
                 " sky130_fd_sc_hd__dfxtp_1 extra_ff (.D(net1),\n    .CLK(clknet_1_0__leaf_clk));\nendmodule");
  });
  std::string output;
  EXPECT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", copy.string(), (folder / "out").string()), folder,
                        output),
            1);
  EXPECT_TRUE(contains(output, (copy / "6_final.v").string() + ":")) << output;
  EXPECT_TRUE(contains(output, "extra_ff:CLK")) << output;
}

TEST(RoutedFixture, ConnCellOtherThanTheNetlistsStopsTheRun) {
  TempDir folder;
  fs::path copy = edited_fixture(folder, [](const fs::path& case_folder) {
    replace_once(case_folder / "6_final.spef", "*I *61:CLK I *D sky130_fd_sc_hd__dfxtp_1",
                 "*I *61:CLK I *D sky130_fd_sc_hd__dfxtp_2");
  });
  std::string output;
  EXPECT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", copy.string(), (folder / "out").string()), folder,
                        output),
            1);
  EXPECT_TRUE(contains(output, "sky130_fd_sc_hd__dfxtp_2")) << output;
  EXPECT_TRUE(contains(output, "sky130_fd_sc_hd__dfxtp_1")) << output;
}

// ----------------------------------------------------------------------
// Dummy load
// ----------------------------------------------------------------------

// A clkbuf_2 with its output open on a leaf net is a load of its pin
// capacitance. The same capacitance as a SPEF capacitor at the same place
// must give the same rising delays.
TEST(RoutedFixture, DummyLoadIsTimedAsItsPinCapacitance) {
  const LibertyLibrary hd = read_liberty((source / "build/lib/olclocktree_hd__ss_n40C_1v44.lib").string());
  const LibertyCell* cell = hd.find_cell("sky130_fd_sc_hd__clkbuf_2");
  ASSERT_NE(cell, nullptr);
  const double pin_farads = cell->find_pin("A")->rise_capacitance;
  ASSERT_GT(pin_farads, 1e-15);

  TempDir folder;
  std::string output;
  fs::path dummy = edited_fixture(folder, [&](const fs::path& case_folder) {
    replace_once(case_folder / "6_final.v", "endmodule",
                 " sky130_fd_sc_hd__clkbuf_2 clkload0 (.A(clknet_1_0__leaf_clk));\nendmodule");
    add_to_net(case_folder / "6_final.spef", leaf_net, "*CONN", "*I clkload0:A I *D sky130_fd_sc_hd__clkbuf_2\n");
    add_to_net(case_folder / "6_final.spef", leaf_net, "*CAP", "900 clkload0:A 0\n");
    add_to_net(case_folder / "6_final.spef", leaf_net, "*RES", fmt::format("900 {} clkload0:A 1.0\n", leaf_node));
  });
  ASSERT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", dummy.string(), (folder / "dummy").string()), folder,
                        output),
            0)
      << output;

  fs::path lumped = edited_fixture(folder, [&](const fs::path& case_folder) {
    add_to_net(case_folder / "6_final.spef", leaf_net, "*CAP", fmt::format("900 {}:900 {:.9g}\n", leaf_net,
                                                                          pin_farads * 1e12));
    add_to_net(case_folder / "6_final.spef", leaf_net, "*RES", fmt::format("900 {} {}:900 1.0\n", leaf_node, leaf_net));
    scale_total(case_folder / "6_final.spef", leaf_net, pin_farads);
  }, "lumped_case");
  ASSERT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", lumped.string(), (folder / "lumped").string()), folder,
                        output),
            0)
      << output;

  ASSERT_EQ(olclocktree(fmt::format("time tests/fixtures/flow_shift --out '{}'", (folder / "plain").string()), folder,
                        output),
            0)
      << output;

  const auto with_dummy = rise_delays(folder / "dummy/skew.csv", "hd");
  const auto with_capacitor = rise_delays(folder / "lumped/skew.csv", "hd");
  const auto without = rise_delays(folder / "plain/skew.csv", "hd");
  ASSERT_EQ(with_dummy.size(), 24u);
  int later = 0;
  for (const auto& [sink, delay] : with_dummy) {
    EXPECT_NEAR(delay, with_capacitor.at(sink), 0.05) << sink;
    later += delay > without.at(sink) + 0.1;
  }
  // The 14 sinks of the leaf net that holds the dummy
  EXPECT_EQ(later, 14);
}

// ----------------------------------------------------------------------
// RC checks on the clock nets only
// ----------------------------------------------------------------------

// A data net that breaks the resistor floor, with its route row, is left out
// of time's checks and found by check; a route row of a net that the SPEF
// lacks is still refused
TEST(RoutedInput, NetsOffTheClockTreeAreLeftOutOfTimesRcChecks) {
  TempDir folder;
  fs::path copy = folder / "tree_h16";
  fs::copy(source / "tests/cases/tree_h16", copy);
  std::string spef = slurp(copy / "tree.spef");
  spef += "\n*D_NET data_0 0.001\n*CONN\n*I ff0:Q O\n*CAP\n1 data_0:1 0.001\n*RES\n1 ff0:Q data_0:1 0\n*END\n";
  write_text(copy / "tree.spef", spef);
  write_text(copy / "tree.route", slurp(copy / "tree.route") + "data_0   1         ff0:Q       data_0:1    met1   0.140     1.0000\n");

  std::string output;
  ASSERT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", copy.string(), (folder / "out").string()), folder,
                        output),
            0)
      << output;
  EXPECT_TRUE(contains(output, "RC check PASS on 6 clock nets, layer rule run with")) << output;

  EXPECT_EQ(olclocktree(fmt::format("check '{}'", copy.string()), folder, output), 1);
  EXPECT_TRUE(contains(output, "data_0")) << output;

  write_text(copy / "tree.route", slurp(copy / "tree.route") + "nokit_net 1       a           b           met1   0.140     1.0000\n");
  EXPECT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", copy.string(), (folder / "again").string()), folder,
                        output),
            1);
  EXPECT_TRUE(contains(output, "names a net that the SPEF lacks")) << output;
}

// A SPEF with another delimiter times exactly as the one with ':'
TEST(RoutedInput, SpefWithAnotherDelimiterTimesTheSame) {
  TempDir folder;
  fs::path copy = folder / "tree_h16";
  fs::copy(source / "tests/cases/tree_h16", copy);
  fs::remove(copy / "tree.route");
  std::string spef = slurp(copy / "tree.spef");
  ASSERT_TRUE(contains(spef, "*DELIMITER :"));
  for (char& c : spef)
    if (c == ':') c = '.';
  write_text(copy / "tree.spef", spef);

  std::string output;
  ASSERT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", copy.string(), (folder / "dot").string()), folder,
                        output),
            0)
      << output;
  fs::path plain = folder / "plain";
  fs::create_directories(plain);
  for (const char* name : {"tree.spef", "tree_hd.v", "tree_hdll.v", "clock.toml"})
    fs::copy(source / "tests/cases/tree_h16" / name, plain / name);
  ASSERT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", plain.string(), (folder / "colon").string()), folder,
                        output),
            0)
      << output;
  EXPECT_EQ(slurp(folder / "dot/skew.csv"), slurp(folder / "colon/skew.csv"));
}

// ----------------------------------------------------------------------
// Findings of the design review
// ----------------------------------------------------------------------

// A leaf buffer whose output is left open in the netlist, while the SPEF
// still holds its net and ten sinks
TEST(RoutedFixture, LeafWithAnOpenOutputStopsTheRun) {
  TempDir folder;
  fs::path copy = edited_fixture(folder, [](const fs::path& case_folder) {
    replace_once(case_folder / "6_final.v", ".X(clknet_1_1__leaf_clk));", ".X());");
  });
  std::string output;
  EXPECT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", copy.string(), (folder / "out").string()), folder,
                        output),
            1);
  EXPECT_TRUE(contains(output, "is on net clknet_1_1__leaf_clk, which nothing drives")) << output;
}

// A dummy load whose output drives pins in the SPEF
TEST(RoutedFixture, DummyOutputOnASpefNetWithPinsStopsTheRun) {
  TempDir folder;
  fs::path copy = edited_fixture(folder, [](const fs::path& case_folder) {
    replace_once(case_folder / "6_final.v", "endmodule",
                 " sky130_fd_sc_hd__clkbuf_2 clkload0 (.A(clknet_1_0__leaf_clk));\nendmodule");
    add_to_net(case_folder / "6_final.spef", leaf_net, "*CONN", "*I clkload0:A I *D sky130_fd_sc_hd__clkbuf_2\n");
    add_to_net(case_folder / "6_final.spef", leaf_net, "*CAP", "900 clkload0:A 0\n");
    add_to_net(case_folder / "6_final.spef", leaf_net, "*RES", fmt::format("900 {} clkload0:A 1.0\n", leaf_node));
    write_text(case_folder / "6_final.spef",
               slurp(case_folder / "6_final.spef") +
                   "\n*D_NET ghost 0.001\n*CONN\n*I clkload0:X O\n*I ghost_ff:D I\n*CAP\n1 ghost_ff:D 0.001\n"
                   "*RES\n1 clkload0:X ghost_ff:D 10\n*END\n");
  });
  std::string output;
  EXPECT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", copy.string(), (folder / "out").string()), folder,
                        output),
            1);
  EXPECT_TRUE(contains(output, "pin clkload0:X on SPEF net ghost drives 1 other pins")) << output;
}

// The root net named otherwise in the SPEF than the root port
TEST(RoutedFixture, RootNetWithAnotherSpefNameTimesTheSame) {
  TempDir folder;
  fs::path copy = edited_fixture(folder, [](const fs::path& case_folder) {
    replace_once(case_folder / "6_final.v", " wire net1;", " wire clk_int;\n assign clk_int = clk;\n wire net1;");
    replace_once(case_folder / "6_final.v", "clkbuf_0_clk (.A(clk),", "clkbuf_0_clk (.A(clk_int),");
    replace_once(case_folder / "6_final.spef", "*1 clk\n", "*1 clk_int\n");
  });
  std::string output;
  ASSERT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", copy.string(), (folder / "alias").string()), folder,
                        output),
            0)
      << output;
  ASSERT_EQ(olclocktree(fmt::format("time tests/fixtures/flow_shift --out '{}'", (folder / "plain").string()), folder,
                        output),
            0)
      << output;
  EXPECT_EQ(slurp(folder / "alias/skew.csv"), slurp(folder / "plain/skew.csv"));
}

TEST(RoutedFixture, RootLeavingThroughAnOutputPortStopsTheRun) {
  TempDir folder;
  fs::path copy = edited_fixture(folder, [](const fs::path& case_folder) {
    replace_once(case_folder / "6_final.v", "    q);", "    q,\n    clk_out);");
    replace_once(case_folder / "6_final.v", " input clk;", " input clk;\n output clk_out;\n assign clk_out = clk;");
  });
  std::string output;
  EXPECT_EQ(olclocktree(fmt::format("time '{}' --out '{}'", copy.string(), (folder / "out").string()), folder,
                        output),
            1);
  EXPECT_TRUE(contains(output, "clock net clk leaves the module through output port clk_out")) << output;
}

// ----------------------------------------------------------------------
// Load cells that the project does not characterise
// ----------------------------------------------------------------------

// What real flows put on clock nets: a CTS dummy load of a kit cell
// (bufinv_16, from a run of the fixture's flow without
// -dont_use_dummy_load), and an antenna diode that 6_final.v leaves out
// while the SPEF keeps it. Each must be timed as a load of its pin
// capacitance; until the project characterises those cells, each stops the
// run and the miss stands on the pending list.
TEST(RoutedFixture, KitDummyLoadAndAntennaDiodeAreTimed) {
  const std::string key = "olclocktree:load_cells";
  TempDir folder;
  fs::path dummy = edited_fixture(folder, [](const fs::path& case_folder) {
    replace_once(case_folder / "6_final.v", "endmodule",
                 " sky130_fd_sc_hd__bufinv_16 clkload0 (.A(clknet_1_0__leaf_clk));\nendmodule");
    add_to_net(case_folder / "6_final.spef", leaf_net, "*CONN", "*I clkload0:A I *D sky130_fd_sc_hd__bufinv_16\n");
    add_to_net(case_folder / "6_final.spef", leaf_net, "*CAP", "900 clkload0:A 0\n");
    add_to_net(case_folder / "6_final.spef", leaf_net, "*RES", fmt::format("900 {} clkload0:A 1.0\n", leaf_node));
  }, "dummy_case");
  fs::path diode = edited_fixture(folder, [](const fs::path& case_folder) {
    add_to_net(case_folder / "6_final.spef", leaf_net, "*CONN", "*I ANTENNA_9:DIODE I *D sky130_fd_sc_hd__diode_2\n");
    add_to_net(case_folder / "6_final.spef", leaf_net, "*CAP", "900 ANTENNA_9:DIODE 0\n");
    add_to_net(case_folder / "6_final.spef", leaf_net, "*RES", fmt::format("900 {} ANTENNA_9:DIODE 1.0\n", leaf_node));
  }, "diode_case");

  int misses = 0;
  for (const fs::path& copy : {dummy, diode}) {
    std::string output;
    const int status = olclocktree(
        fmt::format("time '{}' --out '{}'", copy.string(), (folder / copy.filename().string()).string() + "_out"),
        folder, output);
    if (status != 0) {
      ++misses;
      std::cout << copy.filename().string() << ": " << output;
    }
  }
  if (misses) {
    EXPECT_TRUE(pending_lists(key)) << misses << " of 2 cases are not timed and " << key << " is not listed";
    std::cout << "listed miss " << key << "\n";
  } else {
    EXPECT_FALSE(pending_lists(key)) << key << " is listed but both cases were timed";
  }
}

}  // namespace
