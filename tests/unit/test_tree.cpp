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
             "    pin (X) { direction : output; timing () { related_pin : \"A\"; } }\n  }\n}\n");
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

// A clock cell whose output is open is a dummy load with no stage
TEST_F(ClockTreeTest, OpenBufferOutputIsADummyLoad) {
  const ClockTree tree = tree_of(kCases + "/open_output.v");
  ASSERT_EQ(tree.stages.size(), 3u);
  EXPECT_EQ(tree.sink_count, 1u);
  const TreeStage& trunk = tree.stages[1];
  ASSERT_EQ(trunk.loads.size(), 2u);
  EXPECT_EQ(trunk.loads[0].instance, "leaf_a");
  EXPECT_FALSE(trunk.loads[0].dummy);
  EXPECT_EQ(trunk.loads[0].next_stage, 2);
  EXPECT_EQ(trunk.loads[1].instance, "leaf_b");
  EXPECT_TRUE(trunk.loads[1].dummy);
  EXPECT_FALSE(trunk.loads[1].sink);
  EXPECT_EQ(trunk.loads[1].next_stage, -1);
}

// So is one whose output net has no other pin, but not one that drives a port
TEST_F(ClockTreeTest, DummyLoadOnANetOfItsOwn) {
  TempDir dir;
  const std::string path = dir.file("dummy.v");
  const std::string head = "module dummy (clk, d, y);\n  input clk;\n  input d;\n  output y;\n  wire trunk, spare;\n"
                           "  sky130_fd_sc_hd__clkbuf_8 root_buf (.A(clk), .X(trunk));\n"
                           "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(trunk), .D(d), .Q());\n";
  write_text(path, head + "  sky130_fd_sc_hd__clkbuf_2 load_0 (.A(trunk), .X(spare));\nendmodule\n");
  const ClockTree tree = tree_of(path);
  ASSERT_EQ(tree.stages.size(), 2u);
  ASSERT_EQ(tree.stages[1].loads.size(), 2u);
  EXPECT_TRUE(tree.stages[1].loads[1].dummy);

  write_text(path, head + "  sky130_fd_sc_hd__clkbuf_2 load_0 (.A(trunk), .X(y));\nendmodule\n");
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":8: clock net y leaves the module through output port y")) << message;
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

// A sink tied off would drop out of the tree like an open one
TEST_F(ClockTreeTest, SinkClockTiedToAConstant) {
  TempDir dir;
  const std::string path = dir.file("tied.v");
  write_text(path,
             "module tied (clk, d);\n  input clk;\n  input d;\n"
             "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(clk), .D(d), .Q());\n"
             "  sky130_fd_sc_hd__dfxtp_1 ff_1 (.CLK(1'b0), .D(d), .Q());\nendmodule\n");
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":5: clock pin CLK of ff_1 (sky130_fd_sc_hd__dfxtp_1) is tied to constant "
                                       "1'b0"))
      << message;
}

// A clock net that nothing drives would leave its sinks off the tree; a
// black box or a port may drive one
TEST_F(ClockTreeTest, ClockNetThatNothingDrives) {
  TempDir dir;
  const std::string path = dir.file("undriven.v");
  const std::string head = "module undriven (clk, d, other);\n  input clk;\n  input d;\n  input other;\n  wire lost;\n"
                           "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(clk), .D(d), .Q());\n";
  write_text(path, head + "  sky130_fd_sc_hd__dfxtp_1 ff_1 (.CLK(lost), .D(d), .Q());\nendmodule\n");
  std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":7: clock pin CLK of ff_1 (sky130_fd_sc_hd__dfxtp_1) is on net lost, which "
                                       "nothing drives"))
      << message;

  write_text(path, head + "  sky130_fd_sc_hd__clkbuf_2 buf_0 (.A(lost), .X(gated));\n  wire gated;\n"
                          "  sky130_fd_sc_hd__dfxtp_1 ff_1 (.CLK(gated), .D(d), .Q());\nendmodule\n");
  message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":7: input A of buf_0 (sky130_fd_sc_hd__clkbuf_2) is on net lost, which "
                                       "nothing drives"))
      << message;

  // Driven by a black box, or by another clock port: off this tree, not refused
  write_text(path, head + "  nokit_pll pll_0 (.OUT(lost));\n"
                          "  sky130_fd_sc_hd__dfxtp_1 ff_1 (.CLK(lost), .D(d), .Q());\nendmodule\n");
  EXPECT_EQ(tree_of(path).sink_count, 1u);
  write_text(path, head + "  sky130_fd_sc_hd__dfxtp_1 ff_1 (.CLK(other), .D(d), .Q());\nendmodule\n");
  EXPECT_EQ(tree_of(path).sink_count, 1u);
}

// A port joined to a clock net by assign, at the root and below it
TEST_F(ClockTreeTest, ClockLeavingThroughAnAssignedPort) {
  TempDir dir;
  const std::string path = dir.file("out.v");
  const std::string head = "module out (clk, d, clk_out);\n  input clk;\n  input d;\n  output clk_out;\n  wire trunk;\n"
                           "  sky130_fd_sc_hd__clkbuf_8 root_buf (.A(clk), .X(trunk));\n"
                           "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(trunk), .D(d), .Q());\n";
  write_text(path, head + "  assign clk_out = clk;\nendmodule\n");
  std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":2: clock net clk leaves the module through output port clk_out")) << message;

  write_text(path, head + "  assign clk_out = trunk;\nendmodule\n");
  message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":6: clock net clk_out leaves the module through output port clk_out"))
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
                                       ": instance leaf_buf (cell nokit_cell) is on the clock tree at pin A, but no "
                                       "loaded library holds cell nokit_cell"))
      << message;
}

// Cells that no library holds are black boxes off the tree
TEST_F(ClockTreeTest, BlackBoxesOffTheTree) {
  TempDir dir;
  const std::string path = dir.file("boxes.v");
  write_text(path,
             "module boxes (clk, d, y);\n  input clk;\n  input d;\n  output y;\n  wire q;\n"
             "  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();\n"
             "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(clk), .D(d), .Q(q));\n"
             "  nokit_buffer out_0 (.A(q), .X(y));\nendmodule\n");
  const ClockTree tree = tree_of(path);
  EXPECT_EQ(tree.sink_count, 1u);
  ASSERT_EQ(tree.stages.size(), 1u);
  EXPECT_EQ(tree.stages[0].loads.size(), 1u);
}

// A black box that drives the clock is named by its output pin
TEST_F(ClockTreeTest, BlackBoxDrivingAClockNet) {
  TempDir dir;
  const std::string path = dir.file("driven.v");
  write_text(path,
             "module driven (clk, d);\n  input clk;\n  input d;\n  wire gated;\n"
             "  sky130_fd_sc_hd__clkbuf_8 root_buf (.A(clk), .X(gated));\n"
             "  nokit_gate gate_0 (.GCLK(gated), .EN(d));\n"
             "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(gated), .D(d), .Q());\nendmodule\n");
  const std::string message = error_building(path);
  EXPECT_TRUE(starts_with(message, path + ":6: instance gate_0 (cell nokit_gate) is on the clock tree at pin GCLK"))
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
      {head + root + "endmodule\n", "clk", ":2: the clock tree from port clk reaches no sink"},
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
      {head + root + "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(clk), .D(d), .Q(trunk));\nendmodule\n", "clk",
       ":7: net trunk has two drivers: root_buf.X and ff_0.Q"},
  };
  for (const auto& item : cases) {
    SCOPED_TRACE(item.text);
    write_text(path, item.text);
    const std::string message = error_building(path, item.root_port);
    EXPECT_TRUE(starts_with(message, path + item.expected)) << message;
  }
}

// The one output with an arc from the reached pin is followed
TEST_F(ClockTreeTest, CellWithTwoOutputs) {
  TempDir dir;
  const std::string library_path = dir.file("two.lib");
  const std::string arc = "timing () { related_pin : \"A\"; }";
  const std::string head = "library (two) {\n  cell (nokit_cell) {\n    pin (A) { direction : input; }\n"
                           "    pin (B) { direction : input; }\n";
  const std::string path = dir.file("two.v");
  write_text(path,
             "module two (clk, d);\n  input clk;\n  input d;\n  wire n, m;\n"
             "  nokit_cell u0 (.A(clk), .B(d), .X(n), .Y(m));\n"
             "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(n), .D(d), .Q());\n"
             "  sky130_fd_sc_hd__dfxtp_1 ff_1 (.CLK(m), .D(d), .Q());\nendmodule\n");
  const VerilogModule module = read_verilog(path);

  // Arcs to both outputs
  write_text(library_path, head + "    pin (X) { direction : output; " + arc + " }\n"
                                  "    pin (Y) { direction : output; " + arc + " }\n  }\n}\n");
  const LibertyLibrary both = read_liberty(library_path);
  std::string message = error_of([&] { build_clock_tree(module, {&both, cells_}, "clk"); });
  EXPECT_TRUE(starts_with(message, path + ":5: pin A of u0 (nokit_cell) on clock net clk has 2 combinational arcs"))
      << message;

  // An arc to X only, and one from B to Y
  write_text(library_path, head + "    pin (X) { direction : output; " + arc + " }\n"
                                  "    pin (Y) { direction : output; timing () { related_pin : \"B\"; } }\n  }\n}\n");
  const LibertyLibrary one = read_liberty(library_path);
  const ClockTree tree = build_clock_tree(module, {&one, cells_}, "clk");
  ASSERT_EQ(tree.stages.size(), 2u);
  EXPECT_EQ(tree.stages[1].net, "n");
  EXPECT_EQ(tree.stages[1].driver_output, "X");

  // None, and a sequential arc that is not followed
  write_text(library_path, head + "    pin (X) { direction : output; timing () { related_pin : \"A\"; "
                                  "timing_type : rising_edge; } }\n"
                                  "    pin (Y) { direction : output; }\n  }\n}\n");
  const LibertyLibrary none = read_liberty(library_path);
  message = error_of([&] { build_clock_tree(module, {&none, cells_}, "clk"); });
  EXPECT_TRUE(starts_with(message, path + ":5: pin A of u0 (nokit_cell) on clock net clk has 0 combinational arcs"))
      << message;
}

// ----------------------------------------------------------------------
// Kits and twins
// ----------------------------------------------------------------------

TEST_F(ClockTreeTest, KitOfTheClockCells) {
  const ClockTree tree = tree_of(kCases + "/clean_tree.v");
  EXPECT_EQ(tree_kit(tree, "clean_tree.v"), "hd");

  TempDir dir;
  const std::string path = dir.file("flat.v");
  write_text(path, "module flat (clk, d);\n  input clk;\n  input d;\n"
                   "  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(clk), .D(d), .Q());\nendmodule\n");
  EXPECT_EQ(tree_kit(tree_of(path), path), "");

  // Mixed kits, in both orders
  ClockTree mixed = tree;
  mixed.stages[0].loads[0].cell = "sky130_fd_sc_hdll__clkbuf_8";
  std::string message = error_of([&] { tree_kit(mixed, "m.v"); });
  EXPECT_NE(message.find("is of kit hd, but root_buf is of kit hdll"), std::string::npos) << message;
  ClockTree other = tree;
  other.stages[1].loads[0].cell = "sky130_fd_sc_hdll__clkbuf_2";
  message = error_of([&] { tree_kit(other, "m.v"); });
  EXPECT_NE(message.find("is of kit hdll, but root_buf is of kit hd"), std::string::npos) << message;

  ClockTree foreign = tree;
  foreign.stages[0].loads[0].cell = "nokit_buffer";
  message = error_of([&] { tree_kit(foreign, "m.v"); });
  EXPECT_NE(message.find("clock cell nokit_buffer of root_buf is of no sky130_fd_sc_KIT__ library"), std::string::npos)
      << message;
}

TEST_F(ClockTreeTest, TwinTreeSwapsEveryClockCell) {
  const LibertyLibrary hdll = read_liberty(kSource + "/lib/olclocktree_hdll__ss_n40C_1v44.lib");
  const ClockTree tree = tree_of(kCases + "/clean_tree.v");
  const ClockTree twin = twin_tree(tree, "clean_tree.v", "hdll", {drivers_, &hdll, cells_});
  ASSERT_EQ(twin.stages.size(), tree.stages.size());
  EXPECT_EQ(tree_kit(twin, "clean_tree.v"), "hdll");
  for (std::size_t s = 0; s < twin.stages.size(); ++s) {
    const TreeStage& stage = twin.stages[s];
    if (!stage.driver_instance.empty())
      EXPECT_EQ(stage.driver_cell, "sky130_fd_sc_hdll__" + tree.stages[s].driver_cell.substr(17));
    for (std::size_t k = 0; k < stage.loads.size(); ++k) {
      if (stage.loads[k].sink) EXPECT_EQ(stage.loads[k].cell, tree.stages[s].loads[k].cell);
      else EXPECT_EQ(stage.loads[k].cell.rfind("sky130_fd_sc_hdll__", 0), 0u) << stage.loads[k].cell;
      EXPECT_EQ(stage.loads[k].instance, tree.stages[s].loads[k].instance);
    }
  }
  EXPECT_EQ(twin.sink_count, tree.sink_count);
}

TEST_F(ClockTreeTest, DriverWithoutATwinStopsTheRun) {
  const ClockTree tree = tree_of(kCases + "/clean_tree.v");
  const std::string message = error_of([&] { twin_tree(tree, "clean_tree.v", "hdll", {drivers_, cells_}); });
  EXPECT_TRUE(starts_with(message, "clean_tree.v:")) << message;
  EXPECT_NE(message.find("clock cell sky130_fd_sc_hd__clkbuf_8 of root_buf has no twin sky130_fd_sc_hdll__clkbuf_8 "
                         "in the hdll library"),
            std::string::npos)
      << message;
}

TEST_F(ClockTreeTest, TwinWithAnotherFunctionStopsTheRun) {
  TempDir dir;
  const std::string path = dir.file("twin.lib");
  write_text(path, "library (twin) {\n  cell (sky130_fd_sc_hdll__clkbuf_8) {\n    pin (A) { direction : input; }\n"
                   "    pin (X) { direction : output; function : \"!A\"; }\n  }\n}\n");
  const LibertyLibrary twin = read_liberty(path);
  const ClockTree tree = tree_of(kCases + "/clean_tree.v");
  const std::string message = error_of([&] { twin_tree(tree, "clean_tree.v", "hdll", {drivers_, &twin, cells_}); });
  EXPECT_NE(message.find("clock cell sky130_fd_sc_hd__clkbuf_8 of root_buf and its twin sky130_fd_sc_hdll__clkbuf_8 "
                         "differ in pins or function"),
            std::string::npos)
      << message;
}

}  // namespace
