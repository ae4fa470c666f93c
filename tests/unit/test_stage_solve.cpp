// ----------------------------------------------------------------------
// test_stage_solve.cpp: stage timing from the wire solver, and its bench
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "char/driver.hpp"
#include "dcalc/stage.hpp"
#include "liberty/corner.hpp"
#include "mna/stage_solve.hpp"
#include "netlist/case.hpp"
#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "reference/stage_bench.hpp"
#include "spice/measure.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const fs::path source = source_dir();

struct Case {
  TimingLibraries libraries;
  ClockSettings clock;
  ClockTree tree;
  Spef spef;
};

Case open_case(const std::string& name, const std::string& kit) {
  Case loaded;
  loaded.libraries = written_libraries();
  CaseFiles files = find_case((source / "tests/cases" / name).string());
  loaded.clock = read_clock(files.clock);
  loaded.tree = build_clock_tree(read_verilog(files.netlist(kit)), loaded.libraries.written, loaded.clock.root_port);
  loaded.spef = read_spef(files.spef);
  return loaded;
}

const TreeStage& stage_of(const ClockTree& tree, const std::string& net) {
  for (const TreeStage& stage : tree.stages)
    if (stage.net == net) return stage;
  throw std::runtime_error("no stage " + net);
}

StageBenchSetup bench_setup(const std::string& name, const std::string& net) {
  return bench_setup_for(source / "tests/cases" / name, "hd", net, "rise", 200e-12);
}

}  // namespace

// ----------------------------------------------------------------------
// Stage timing
// ----------------------------------------------------------------------

// Load pin delay is cell delay plus interconnect, and interconnect is the
// pin's crossing less the driver pin's, on the 620 um branch
TEST(StageSolve, FiguresFollowTheTransientCrossings) {
  Case loaded = open_case("tree_long_branch", "hd");
  StageTiming timing = time_stage(stage_of(loaded.tree, "n_leaf1"), loaded.spef, loaded.libraries.written, "rise",
                                  200e-12);
  ASSERT_TRUE(timing.reduction.driven);
  EXPECT_EQ(timing.input_edge, "rise");
  EXPECT_EQ(timing.source.resistance, timing.reduction.thevenin.resistance);
  EXPECT_EQ(timing.cell_delay, timing.transient.source.delay);
  ASSERT_EQ(timing.loads.size(), timing.transient.pins.size());
  double longest = 0;
  for (std::size_t k = 0; k < timing.loads.size(); ++k) {
    const LoadTiming& load = timing.loads[k];
    EXPECT_EQ(load.node, timing.transient.pins[k].node);
    EXPECT_DOUBLE_EQ(load.interconnect, timing.transient.pins[k].delay - timing.transient.source.delay);
    EXPECT_DOUBLE_EQ(load.delay, timing.cell_delay + load.interconnect);
    EXPECT_GT(load.interconnect, 0);
    longest = std::max(longest, load.interconnect);
  }
  EXPECT_GT(longest, 10e-12) << "the far sink of the branch has about 15 ps of wire";
  EXPECT_LT(longest, 20e-12);
}

// The root port's net is driven by an ideal ramp of the root slew whose
// 50 % point is at time 0, so the port's own crossing is 0 and its slew
// the root slew
TEST(StageSolve, RootPortNetTakesTheIdealRamp) {
  Case loaded = open_case("tree_h16", "hdll");
  const TreeStage& port = loaded.tree.stages.at(0);
  ASSERT_TRUE(port.driver_instance.empty());
  StageTiming timing = time_stage(port, loaded.spef, loaded.libraries.written, "fall", 200e-12);
  EXPECT_FALSE(timing.reduction.driven);
  EXPECT_EQ(timing.input_edge, "fall");
  EXPECT_EQ(timing.source.resistance, 0);
  EXPECT_NEAR(timing.source.ramp, 200e-12 / 0.6, 1e-18);
  EXPECT_NEAR(timing.cell_delay, 0, 0.01e-12);
  EXPECT_NEAR(timing.driver_slew, 200e-12, 0.2e-12);
  ASSERT_FALSE(timing.loads.empty());
  EXPECT_GT(timing.loads.front().delay, 0);
}

// From a rising root, the clkinv_4 leaves of the mixed case drive falling
// nets and the clkbuf_2 leaves rising ones; each stage takes the slew that
// its parent's transient gives at its driver's input
TEST(StageSolve, TreeStagesSwapEdgesAndTakeTheParentsSlew) {
  Case loaded = open_case("tree_mixed_leaves", "hd");
  std::vector<StageTiming> stages =
      time_tree_stages(loaded.tree, loaded.spef, loaded.libraries.written, loaded.clock.root_slew, "rise");
  ASSERT_EQ(stages.size(), loaded.tree.stages.size());
  int inverted = 0, buffered = 0;
  for (const StageTiming& stage : stages) {
    if (stage.stage->parent < 0) {
      EXPECT_EQ(stage.input_slew, loaded.clock.root_slew);
      continue;
    }
    const StageTiming& parent = stages.at(std::size_t(stage.stage->parent));
    const LoadTiming* feeding = nullptr;
    for (const LoadTiming& load : parent.loads)
      if (load.load->instance == stage.stage->driver_instance) feeding = &load;
    ASSERT_NE(feeding, nullptr) << stage.stage->net;
    EXPECT_EQ(stage.input_slew, feeding->slew) << stage.stage->net;
    EXPECT_EQ(stage.input_edge, parent.net_edge) << stage.stage->net;
    bool inverting = stage.stage->driver_cell.find("clkinv") != std::string::npos;
    EXPECT_EQ(stage.net_edge, inverting ? "fall" : "rise") << stage.stage->net;
    inverted += inverting;
    buffered += !inverting && stage.stage->parent > 0;
  }
  EXPECT_EQ(inverted, 2);
  EXPECT_EQ(buffered, 2);
}

TEST(StageSolve, ShortWindowNamesTheStageAndPin) {
  Case loaded = open_case("tree_long_branch", "hd");
  TransientOptions options;
  options.window_end = 100e-12;
  std::string message = thrown_message<SolverError>([&] {
    time_stage(stage_of(loaded.tree, "n_leaf1"), loaded.spef, loaded.libraries.written, "rise", 200e-12, options);
  });
  EXPECT_TRUE(contains(message, "net n_leaf1 driven by leaf1 (sky130_fd_sc_hd__clkbuf_2), rise edge")) << message;
  EXPECT_TRUE(contains(message, "80 %")) << message;
}

TEST(StageSolve, RootEdgeOtherThanRiseOrFallIsRefused) {
  Case loaded = open_case("tree_h16", "hd");
  std::string message = thrown_message<SolverError>([&] {
    time_tree_stages(loaded.tree, loaded.spef, loaded.libraries.written, 200e-12, "high");
  });
  EXPECT_TRUE(contains(message, "root edge high")) << message;
}

TEST(StageSolve, NetMissingFromTheSpefIsNamed) {
  Case loaded = open_case("tree_h16", "hd");
  loaded.spef.nets.erase(loaded.spef.nets.begin() + 1);
  const TreeStage& stage = loaded.tree.stages.at(1);
  std::string message = thrown_message<std::runtime_error>(
      [&] { time_stage(stage, loaded.spef, loaded.libraries.written, "rise", 200e-12); });
  EXPECT_TRUE(contains(message, stage.net)) << message;
}

// ----------------------------------------------------------------------
// Stage bench
// ----------------------------------------------------------------------

// A kept log is measured afresh each time, so a log that lost its measures
// fails naming the deck and the measure
TEST(StageBench, KeptLogIsMeasuredAfresh) {
  TempDir work;
  SpicePool pool(work.file("runs"), 1);
  StageBenchSetup setup = bench_setup("tree_long_branch", "n_root");
  ResultCache cache(work.file("reference"));
  StageBenchResult result = run_stage_benches({setup}, pool, cache).front();
  EXPECT_TRUE(result.driven);
  EXPECT_GT(result.driver.delay, 0);
  ASSERT_FALSE(result.loads.empty());

  fs::path deck = result.deck_path;
  fs::path log = deck;
  log.replace_extension(".log");
  ASSERT_TRUE(fs::exists(log)) << log;
  write_text(log, "ngspice-45 done\n");
  ResultCache again(work.file("reference"));
  std::string message = thrown_message<MeasureError>([&] { run_stage_benches({setup}, pool, again); });
  EXPECT_EQ(again.simulated(), 0);
  EXPECT_TRUE(contains(message, "d_drv")) << message;
  EXPECT_TRUE(contains(message, "kit hd net n_root input rise")) << message;
}

// The root port's bench puts the ramp on the port node and measures only
// the loads
TEST(StageBench, RootPortBenchHasNoDriverCell) {
  TempDir work;
  SpicePool pool(work.file("runs"), 1);
  ResultCache cache(work.file("reference"));
  StageBenchResult result = run_stage_benches({bench_setup("tree_long_branch", "clk")}, pool, cache).front();
  EXPECT_FALSE(result.driven);
  EXPECT_EQ(result.driver.delay, 0);
  EXPECT_EQ(result.driver.slew, 200e-12);
  ASSERT_EQ(result.loads.size(), 1u);
  EXPECT_GT(result.loads.front().delay, 0);
  std::string deck = slurp(result.deck_path);
  EXPECT_FALSE(contains(deck, "xdriver")) << result.deck_path;
  EXPECT_TRUE(contains(deck, "the input ramp is on the port node")) << result.deck_path;
}

TEST(StageBench, EdgeOtherThanRiseOrFallIsRefused) {
  TempDir work;
  SpicePool pool(work.file("runs"), 1);
  ResultCache cache(work.file("reference"));
  StageBenchSetup setup = bench_setup("tree_h16", "n_root");
  setup.input_edge = "high";
  std::string message = thrown_message<std::runtime_error>([&] { run_stage_benches({setup}, pool, cache); });
  EXPECT_TRUE(contains(message, "input edge high is neither rise nor fall")) << message;
  EXPECT_EQ(pool.runs(), 0);
}

TEST(StageBench, MissingExtractedNetlistNamesTheFile) {
  TempDir work;
  SpicePool pool(work.file("runs"), 1);
  ResultCache cache(work.file("reference"));
  StageBenchSetup setup = bench_setup("tree_h16", "n_leaf0");
  setup.extracted = work.file("extracted");
  std::string message = thrown_message<std::runtime_error>([&] { run_stage_benches({setup}, pool, cache); });
  EXPECT_TRUE(contains(message, work.file("extracted"))) << message;
  EXPECT_EQ(pool.runs(), 0);
}

// ----------------------------------------------------------------------
// Net without resistors
// ----------------------------------------------------------------------

// n_root of tree_long_branch with its *RES section taken out leaves its
// load pins floating, which the reduction refuses with the pin named, as
// the RC checks' floating rule does
TEST(StageSolve, NetWithoutResistorsIsRefusedWithThePinNamed) {
  TempDir work;
  fs::path folder = work / "tree_unresisted";
  fs::create_directories(folder);
  fs::path original = source / "tests/cases/tree_long_branch";
  for (const char* name : {"clock.toml", "tree.route", "tree_hd.v", "tree_hdll.v"})
    fs::copy_file(original / name, folder / name);
  std::string spef = slurp(original / "tree.spef");
  std::size_t net = spef.find("*D_NET *2 ");
  std::size_t from = spef.find("*RES", net);
  std::size_t to = spef.find("*END", net);
  ASSERT_TRUE(net != std::string::npos && from < to && to != std::string::npos);
  spef.erase(from, to - from);
  write_text(folder / "tree.spef", spef);

  TimingLibraries libraries = written_libraries();
  CaseFiles files = find_case(folder.string());
  ClockTree tree = build_clock_tree(read_verilog(files.netlist("hd")), libraries.written, "clk");
  Spef read = read_spef(files.spef);
  std::string message = thrown_message<PiError>(
      [&] { time_stage(stage_of(tree, "n_root"), read, libraries.written, "rise", 200e-12); });
  EXPECT_TRUE(contains(message, "leaf0:A")) << message;
  EXPECT_TRUE(contains(message, "not reached")) << message;
}
