// ----------------------------------------------------------------------
// test_tree.cpp: clock tree graph from a root port to the sinks
// ----------------------------------------------------------------------
#include <algorithm>
#include <fstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "liberty/reader.hpp"
#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "support.hpp"

using namespace olct;
using namespace olct::test;

namespace {

const std::string kSource = source_dir().string();
const std::string kCases = kSource + "/tests/cases/netlist";

template <class F>
std::string error_of(F&& f) {
  return olct::test::thrown_message<NetlistError>(f);
}

bool starts_with(const std::string& text, const std::string& head) { return text.rfind(head, 0) == 0; }

// First line of the file that holds the text, 0 when none does
int line_of(const std::string& path, const std::string& text) {
  std::ifstream in(path);
  std::string line;
  for (int number = 1; std::getline(in, line); ++number)
    if (line.find(text) != std::string::npos) return number;
  ADD_FAILURE() << path << " holds no line with " << text;
  return 0;
}

// Committed hd drivers first, then the test cells (dfxtp_1, nand2_1)
class ClockTreeTest : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    drivers_ = new LibertyLibrary(read_liberty(kSource + "/lib/olclocktree_hd__ss_n40C_1v44.lib"));
    cells_ = new LibertyLibrary(read_liberty(kSource + "/tests/cases/liberty/tree_cells.lib"));
  }
  static void TearDownTestSuite() {
    delete drivers_;
    delete cells_;
  }

  static std::vector<const LibertyLibrary*> libraries() { return {drivers_, cells_}; }

  static ClockTree tree_of(const std::string& path, const std::string& root = "clk") {
    return build_clock_tree(read_verilog(path), libraries(), root);
  }

  static std::string error_building(const std::string& path, const std::string& root = "clk") {
    const VerilogModule module = read_verilog(path);
    return error_of([&] { build_clock_tree(module, libraries(), root); });
  }

  static LibertyLibrary* drivers_;
  static LibertyLibrary* cells_;
};

LibertyLibrary* ClockTreeTest::drivers_ = nullptr;
LibertyLibrary* ClockTreeTest::cells_ = nullptr;

// ----------------------------------------------------------------------
// Clean tree
// ----------------------------------------------------------------------

TEST_F(ClockTreeTest, ThreeLeafTree) {
  const ClockTree tree = tree_of(kCases + "/clean_tree.v");
  EXPECT_EQ(tree.root_port, "clk");
  EXPECT_EQ(tree.sink_count, 7u);
  ASSERT_EQ(tree.stages.size(), 5u);

  const TreeStage& root = tree.stages[0];
  EXPECT_EQ(root.net, "clk");
  EXPECT_TRUE(root.driver_instance.empty());
  EXPECT_EQ(root.level, 0);
  EXPECT_EQ(root.parent, -1);
  ASSERT_EQ(root.loads.size(), 1u);
  EXPECT_EQ(root.loads[0].instance, "root_buf");
  EXPECT_EQ(root.loads[0].cell, "sky130_fd_sc_hd__clkbuf_8");
  EXPECT_EQ(root.loads[0].pin, "A");
  EXPECT_FALSE(root.loads[0].sink);
  EXPECT_EQ(root.loads[0].next_stage, 1);

  const TreeStage& trunk = tree.stages[1];
  EXPECT_EQ(trunk.net, "trunk");
  EXPECT_EQ(trunk.driver_instance, "root_buf");
  EXPECT_EQ(trunk.driver_cell, "sky130_fd_sc_hd__clkbuf_8");
  EXPECT_EQ(trunk.driver_input, "A");
  EXPECT_EQ(trunk.driver_output, "X");
  EXPECT_EQ(trunk.level, 1);
  EXPECT_EQ(trunk.parent, 0);
  ASSERT_EQ(trunk.loads.size(), 3u);
  const std::vector<std::string> leaves = {"leaf_buf[0]", "leaf_buf[1]", "leaf_inv_0"};
  for (std::size_t k = 0; k < leaves.size(); ++k) {
    EXPECT_EQ(trunk.loads[k].instance, leaves[k]);
    EXPECT_EQ(trunk.loads[k].next_stage, static_cast<int>(k) + 2);
  }

  struct Leaf {
    std::string net;
    std::string driver;
    std::string cell;
    std::string output;
    std::vector<std::string> sinks;
  };
  const std::vector<Leaf> expected = {
      {"leaf[0]", "leaf_buf[0]", "sky130_fd_sc_hd__clkbuf_2", "X", {"ff[0]", "ff[1]"}},
      {"leaf[1]", "leaf_buf[1]", "sky130_fd_sc_hd__clkbuf_2", "X", {"ff[2]", "ff[3]", "ff[4]"}},
      {"leaf_inv", "leaf_inv_0", "sky130_fd_sc_hd__clkinv_4", "Y", {"ff_inv_0", "ff_inv_1"}},
  };
  for (std::size_t k = 0; k < expected.size(); ++k) {
    SCOPED_TRACE(expected[k].net);
    const TreeStage& stage = tree.stages[k + 2];
    EXPECT_EQ(stage.net, expected[k].net);
    EXPECT_EQ(stage.driver_instance, expected[k].driver);
    EXPECT_EQ(stage.driver_cell, expected[k].cell);
    EXPECT_EQ(stage.driver_output, expected[k].output);
    EXPECT_EQ(stage.level, 2);
    EXPECT_EQ(stage.parent, 1);
    ASSERT_EQ(stage.loads.size(), expected[k].sinks.size());
    for (std::size_t j = 0; j < stage.loads.size(); ++j) {
      EXPECT_EQ(stage.loads[j].instance, expected[k].sinks[j]);
      EXPECT_EQ(stage.loads[j].cell, "sky130_fd_sc_hd__dfxtp_1");
      EXPECT_EQ(stage.loads[j].pin, "CLK");
      EXPECT_TRUE(stage.loads[j].sink);
      EXPECT_EQ(stage.loads[j].next_stage, -1);
    }
  }
}

// The first library that holds a cell decides what it is
TEST_F(ClockTreeTest, FirstLibraryWins) {
  TempDir dir;
  const std::string sequential = dir.file("sequential.lib");
  const std::string combinational = dir.file("combinational.lib");
  write_text(sequential,
             "library (s) {\n  cell (nokit_cell) {\n    ff (IQ, IQ_N) { clocked_on : \"A\"; }\n"
             "    pin (A) { direction : input; clock : true; }\n    pin (X) { direction : output; }\n  }\n}\n");
  write_text(combinational,
             "library (c) {\n  cell (nokit_cell) {\n    pin (A) { direction : input; }\n"
             "    pin (X) { direction : output; }\n  }\n}\n");
  const std::string netlist = dir.file("one.v");
  write_text(netlist,
             "module one (clk, d);\n  input clk;\n  input d;\n  wire n;\n"
             "  nokit_cell u0 (.A(clk), .X(n));\n  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(n), .D(d), .Q());\nendmodule\n");
  const LibertyLibrary first = read_liberty(sequential);
  const LibertyLibrary second = read_liberty(combinational);
  const VerilogModule module = read_verilog(netlist);

  const ClockTree as_sink = build_clock_tree(module, {&first, &second, cells_}, "clk");
  EXPECT_EQ(as_sink.stages.size(), 1u);
  EXPECT_EQ(as_sink.sink_count, 1u);
  EXPECT_TRUE(as_sink.stages[0].loads[0].sink);

  const ClockTree as_buffer = build_clock_tree(module, {&second, &first, cells_}, "clk");
  EXPECT_EQ(as_buffer.stages.size(), 2u);
  EXPECT_EQ(as_buffer.sink_count, 1u);
  EXPECT_FALSE(as_buffer.stages[0].loads[0].sink);
  EXPECT_EQ(as_buffer.stages[1].loads[0].instance, "ff_0");
}

// ----------------------------------------------------------------------
// Faulty trees
// ----------------------------------------------------------------------

TEST_F(ClockTreeTest, TwoDriversOnALeafNet) {
  const std::string path = kCases + "/two_drivers.v";
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":" + std::to_string(line_of(path, "leaf_b (")) +
                                       ": net leaf has two drivers: leaf_a.X and leaf_b.X"))
      << message;
}

TEST_F(ClockTreeTest, TwoDriversInTheOtherOrder) {
  TempDir dir;
  const std::string path = dir.file("swapped.v");
  write_text(path,
             "module swapped (clk, d);\n  input clk;\n  input d;\n  wire trunk, leaf;\n"
             "  sky130_fd_sc_hd__clkbuf_8 root_buf (.A(clk), .X(trunk));\n"
             "  sky130_fd_sc_hd__clkbuf_2 leaf_b (.A(trunk), .X(leaf));\n"
             "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(leaf), .D(d), .Q());\n"
             "  sky130_fd_sc_hd__clkbuf_2 leaf_a (.A(trunk), .X(leaf));\nendmodule\n");
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":8: net leaf has two drivers: leaf_b.X and leaf_a.X")) << message;
}

TEST_F(ClockTreeTest, PortAndOutputPinDriveOneNet) {
  const std::string path = kCases + "/port_and_output.v";
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":" + std::to_string(line_of(path, "back_buf (")) +
                                       ": net clk has two drivers: port clk and back_buf.X"))
      << message;
}

TEST_F(ClockTreeTest, OpenBufferOutput) {
  const std::string path = kCases + "/open_output.v";
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":" + std::to_string(line_of(path, "leaf_b (")) +
                                       ": output X of leaf_b (sky130_fd_sc_hd__clkbuf_2) is left open"))
      << message;
}

// A cell cut off by an open pin must stop the run, not drop out with its sinks
TEST_F(ClockTreeTest, OpenBufferInput) {
  const std::string path = kCases + "/open_input.v";
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":" + std::to_string(line_of(path, "leaf_buf[1]  (")) +
                                       ": input A of leaf_buf[1] (sky130_fd_sc_hd__clkbuf_2) is left open"))
      << message;
}

TEST_F(ClockTreeTest, MissingInverterInput) {
  const std::string path = kCases + "/missing_input.v";
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":" + std::to_string(line_of(path, "leaf_inv_0 (")) +
                                       ": input A of leaf_inv_0 (sky130_fd_sc_hd__clkinv_4) is left open"))
      << message;
}

TEST_F(ClockTreeTest, OpenSinkClock) {
  const std::string path = kCases + "/open_clock.v";
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":" + std::to_string(line_of(path, "ff[3]  (")) +
                                       ": clock pin CLK of ff[3] (sky130_fd_sc_hd__dfxtp_1) is left open"))
      << message;
}

// One kit's tree lacking a sink is named against the file that holds it,
// in either order of the two trees
TEST_F(ClockTreeTest, KitTreesWithDifferentSinksNameFileAndSink) {
  const ClockTree full = tree_of(kCases + "/clean_tree.v");
  ClockTree fewer = full;
  for (TreeStage& stage : fewer.stages)
    stage.loads.erase(std::remove_if(stage.loads.begin(), stage.loads.end(),
                                     [](const TreeLoad& load) { return load.instance == "ff[2]"; }),
                      stage.loads.end());

  EXPECT_NO_THROW(compare_tree_sinks(full, "tree_hdll.v", full, "tree_hd.v"));
  const std::string first = error_of([&] { compare_tree_sinks(full, "tree_hdll.v", fewer, "tree_hd.v"); });
  EXPECT_EQ(first, "tree_hdll.v: sink ff[2]:CLK is on the clock tree, but not on the tree of tree_hd.v (7 and 6 sinks)");
  const std::string second = error_of([&] { compare_tree_sinks(fewer, "tree_hdll.v", full, "tree_hd.v"); });
  EXPECT_EQ(second, "tree_hd.v: sink ff[2]:CLK is on the clock tree, but not on the tree of tree_hdll.v (7 and 6 sinks)");
}

TEST_F(ClockTreeTest, ReconvergentGateReachedTwice) {
  const std::string path = kCases + "/reconvergent.v";
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":" + std::to_string(line_of(path, "nand2_1 gate")) +
                                       ": instance gate (sky130_fd_sc_hd__nand2_1) is reached twice by the "
                                       "clock, at pin B on net branch_b"))
      << message;
}

TEST_F(ClockTreeTest, BothGateInputsOnOneNet) {
  TempDir dir;
  const std::string path = dir.file("both.v");
  write_text(path,
             "module both (clk, d);\n  input clk;\n  input d;\n  wire gated;\n"
             "  sky130_fd_sc_hd__nand2_1 gate (.A(clk), .B(clk), .Y(gated));\n"
             "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(gated), .D(d), .Q());\nendmodule\n");
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":5: instance gate (sky130_fd_sc_hd__nand2_1) is reached twice")) << message;
}

TEST_F(ClockTreeTest, ClockReachesDataPin) {
  const std::string path = kCases + "/data_pin.v";
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":" + std::to_string(line_of(path, "ff_1 (")) +
                                       ": clock net trunk reaches pin D of ff_1 (sky130_fd_sc_hd__dfxtp_1), "
                                       "which is not a clock pin"))
      << message;
}

TEST_F(ClockTreeTest, CellInNoLibrary) {
  const std::string path = kCases + "/nokit_cell.v";
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":" + std::to_string(line_of(path, "nokit_cell leaf_buf")) +
                                       ": cell nokit_cell of instance leaf_buf is in none of the loaded libraries"))
      << message;
}

TEST_F(ClockTreeTest, OtherFaults) {
  TempDir dir;
  const std::string path = dir.file("case.v");
  const std::string head = "module top (clk, d, y);\n  input clk;\n  input d;\n  output y;\n  wire trunk, leaf;\n";
  const std::string root = "  sky130_fd_sc_hd__clkbuf_8 root_buf (.A(clk), .X(trunk));\n";
  struct Case {
    std::string text;
    std::string root_port;
    std::string expected;
  };
  const std::vector<Case> cases = {
      {head + "endmodule\n", "nokit_port", ": module top has no port nokit_port"},
      {head + "endmodule\n", "y", ":4: root port y is declared output, not input"},
      {head + "endmodule\n", "clk", ":2: net clk on the clock tree has no loads"},
      {head + root + "endmodule\n", "clk", ":6: net trunk on the clock tree has no loads"},
      {head + root + "  sky130_fd_sc_hd__clkbuf_2 out_buf (.A(trunk), .X(y));\nendmodule\n", "clk",
       ":7: clock net y leaves the module through output port y"},
      {head + root + "  sky130_fd_sc_hd__clkbuf_2 u1 (.A(trunk), .X(leaf));\n"
                     "  sky130_fd_sc_hd__clkbuf_2 u2 (.A(leaf), .X(trunk));\nendmodule\n",
       "clk", ":8: net trunk has two drivers: root_buf.X and u2.X"},
      {head + root + "  sky130_fd_sc_hd__clkbuf_2 u1 (.A(trunk), .X(leaf));\n"
                     "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(leaf), .D(d), .Q(leaf));\nendmodule\n",
       "clk", ":8: net leaf has two drivers: u1.X and ff_0.Q"},
      {head + root + "  sky130_fd_sc_hd__clkbuf_2 u1 (.A(trunk), .nokit_pin(trunk));\nendmodule\n", "clk",
       ":7: pin nokit_pin of instance u1 is not a pin of cell sky130_fd_sc_hd__clkbuf_2"},
      {head + root + "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(leaf), .D(d), .Q(trunk));\nendmodule\n", "clk",
       ":7: net trunk has two drivers: root_buf.X and ff_0.Q"},
  };
  for (const auto& item : cases) {
    SCOPED_TRACE(item.text);
    write_text(path, item.text);
    const std::string message = error_building(path, item.root_port);
    EXPECT_TRUE(starts_with(message, path + item.expected)) << message;
  }
}

TEST_F(ClockTreeTest, CellWithTwoOutputs) {
  TempDir dir;
  const std::string library_path = dir.file("two.lib");
  write_text(library_path,
             "library (two) {\n  cell (nokit_cell) {\n    pin (A) { direction : input; }\n"
             "    pin (X) { direction : output; }\n    pin (Y) { direction : output; }\n  }\n}\n");
  const std::string path = dir.file("two.v");
  write_text(path,
             "module two (clk, d);\n  input clk;\n  input d;\n  wire n;\n"
             "  nokit_cell u0 (.A(clk), .X(n), .Y());\n"
             "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(n), .D(d), .Q());\nendmodule\n");
  const LibertyLibrary two = read_liberty(library_path);
  const VerilogModule module = read_verilog(path);
  const std::string message = error_of([&] { build_clock_tree(module, {&two, cells_}, "clk"); });
  EXPECT_TRUE(starts_with(message, path + ":5: cell nokit_cell of instance u0 has 2 output pins")) << message;
}

}  // namespace
