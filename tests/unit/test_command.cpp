// ----------------------------------------------------------------------
// test_command.cpp: the check, gen-tree and reduce commands
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "dcalc/stage.hpp"
#include "liberty/reader.hpp"
#include "netlist/case.hpp"
#include "netlist/verilog.hpp"
#include "spef/spef.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct::test;

namespace {

const fs::path source = source_dir();

// A case folder holding a copy of one committed case's SPEF, and its route file when asked
fs::path copied_case(const TempDir& folder, bool with_route) {
  fs::path case_folder = folder / "case";
  fs::create_directories(case_folder);
  fs::copy_file(source / "tests/cases/tree_h16/tree.spef", case_folder / "tree.spef");
  if (with_route) fs::copy_file(source / "tests/cases/tree_h16/tree.route", case_folder / "tree.route");
  return case_folder;
}

}  // namespace

// ----------------------------------------------------------------------
// check
// ----------------------------------------------------------------------

TEST(CheckCommand, CommittedCasePasses) {
  TempDir folder;
  std::string output;
  EXPECT_EQ(olclocktree("check tests/cases/tree_h16", folder, output), 0) << output;
  EXPECT_TRUE(contains(output, "Layer rule run with route file")) << output;
  EXPECT_TRUE(contains(output, "grounded with a factor of 1")) << output;
  EXPECT_TRUE(contains(output, "\nRC check PASS\n")) << output;
}

TEST(CheckCommand, NoRouteFileStops) {
  TempDir folder;
  fs::path case_folder = copied_case(folder, false);
  std::string output;
  EXPECT_NE(olclocktree("check " + case_folder.string(), folder, output), 0) << output;
  EXPECT_TRUE(contains(output, "tree.route: no route file beside the SPEF")) << output;
  EXPECT_FALSE(contains(output, "RC check PASS")) << output;
}

TEST(CheckCommand, NoLayerCheckSaysSo) {
  TempDir folder;
  fs::path case_folder = copied_case(folder, false);
  std::string output;
  EXPECT_EQ(olclocktree("check --no-layer-check " + case_folder.string(), folder, output), 0) << output;
  EXPECT_TRUE(contains(output, "Layer rule not run")) << output;
  EXPECT_TRUE(contains(output, "\nRC check PASS\n")) << output;
}

TEST(CheckCommand, RouteRowMissingFails) {
  TempDir folder;
  fs::path case_folder = copied_case(folder, true);
  std::string route = slurp(case_folder / "tree.route");
  std::size_t last = route.rfind('\n', route.size() - 2);
  write_text(case_folder / "tree.route", route.substr(0, last + 1));
  std::string output;
  EXPECT_EQ(olclocktree("check " + case_folder.string(), folder, output), 1) << output;
  EXPECT_TRUE(contains(output, "RC check FAIL")) << output;
}

TEST(CheckCommand, TruncatedSpefFailsWithLine) {
  TempDir folder;
  fs::path case_folder = copied_case(folder, true);
  std::string spef = slurp(case_folder / "tree.spef");
  write_text(case_folder / "tree.spef", spef.substr(0, spef.size() / 2));
  std::string output;
  EXPECT_NE(olclocktree("check " + case_folder.string(), folder, output), 0) << output;
  EXPECT_TRUE(contains(output, "tree.spef:")) << output;
  EXPECT_FALSE(contains(output, "RC check")) << output;
}

TEST(CheckCommand, TwoSpefFilesOrNoneFail) {
  TempDir folder;
  fs::path case_folder = copied_case(folder, true);
  fs::copy_file(case_folder / "tree.spef", case_folder / "other.spef");
  std::string output;
  EXPECT_NE(olclocktree("check " + case_folder.string(), folder, output), 0) << output;
  EXPECT_TRUE(contains(output, "holds 2 SPEF files")) << output;
  EXPECT_NE(olclocktree("check " + (folder / "nokit_case").string(), folder, output), 0) << output;
  EXPECT_TRUE(contains(output, "no such case")) << output;
}

// ----------------------------------------------------------------------
// gen-tree
// ----------------------------------------------------------------------

TEST(GenTreeCommand, WritesTheCommittedCase) {
  TempDir folder;
  std::string output;
  fs::path out = folder / "tree_long_branch";
  ASSERT_EQ(olclocktree("gen-tree long_branch --out " + out.string(), folder, output), 0) << output;
  for (const char* name : {"tree.spef", "tree.route", "tree_hdll.v", "tree_hd.v", "clock.toml"})
    EXPECT_EQ(slurp(out / name), slurp(source / "tests/cases/tree_long_branch" / name)) << name;
}

TEST(GenTreeCommand, UnknownKindWritesNothing) {
  TempDir folder;
  std::string output;
  fs::path out = folder / "tree_nokit";
  EXPECT_NE(olclocktree("gen-tree nokit --out " + out.string(), folder, output), 0) << output;
  EXPECT_TRUE(contains(output, "no tree kind nokit")) << output;
  EXPECT_FALSE(fs::exists(out));
}

// ----------------------------------------------------------------------
// reduce
// ----------------------------------------------------------------------

TEST(ReduceCommand, EveryStageOfEveryCase) {
  TempDir folder;
  const std::string key = "olclocktree:reduce_sink_nets";
  bool missed = false;
  for (const auto& case_folder : tree_cases()) {
    std::string name = case_folder.filename().string();
    std::string output;
    int status = olclocktree(fmt::format("reduce tests/cases/{}", name), folder, output);
    EXPECT_TRUE(contains(output, "n_root ")) << output;
    if (status != 0 || contains(output, "not reduced")) {
      missed = true;
      if (!pending_lists(key)) ADD_FAILURE() << name << ": stages not reduced and not listed\n" << output;
    }
  }
  if (missed) std::cout << "listed miss " << key << "\n";
  else EXPECT_FALSE(pending_lists(key)) << key << " is listed but every stage was reduced";
}

// The printed root net row against the same reduction done here
TEST(ReduceCommand, RootNetRowMatchesTheLibraryCall) {
  TempDir folder;
  std::string output;
  olclocktree("reduce tests/cases/tree_long_branch --kit hd", folder, output);

  std::string case_folder = (source / "tests/cases/tree_long_branch").string();
  olct::CaseFiles files = olct::find_case(case_folder);
  olct::ClockSettings clock = olct::read_clock(files.clock);
  olct::Spef spef = olct::read_spef(files.spef);
  olct::LibertyLibrary hdll = olct::read_liberty((source / "build/lib/olclocktree_hdll__ss_n40C_1v44.lib").string());
  olct::LibertyLibrary hd = olct::read_liberty((source / "build/lib/olclocktree_hd__ss_n40C_1v44.lib").string());
  olct::LibertyLibrary pins = olct::read_liberty((source / "tests/cases/liberty/tree_cells.lib").string());
  olct::ClockTree tree = olct::build_clock_tree(olct::read_verilog(files.netlist("hd")), {&hdll, &hd, &pins}, "clk");
  ASSERT_GE(tree.stages.size(), 2u);
  const olct::TreeStage& stage = tree.stages[1];
  ASSERT_EQ(stage.net, "n_root");

  for (const char* edge : {"rise", "fall"}) {
    olct::StageReduction reduction = olct::reduce_stage(stage, spef, {&hdll, &hd}, edge, clock.root_slew);
    std::string row = fmt::format("n_root     root    {:<4} {:>9.3f} {:>9.2f} {:>9.3f} {:>9.3f} {:>9.3f} {:>9.1f}",
                                  edge, reduction.pi.c_near * 1e15, reduction.pi.resistance,
                                  reduction.pi.c_far * 1e15, reduction.ceff.ceff_delay * 1e15,
                                  reduction.ceff.ceff_slew * 1e15, reduction.ceff.delay * 1e12);
    EXPECT_TRUE(contains(output, row)) << row << "\n" << output;
  }
}

TEST(ReduceCommand, MissingCaseOrUnknownKitFails) {
  TempDir folder;
  std::string output;
  EXPECT_NE(olclocktree(fmt::format("reduce '{}'", folder.file("absent")), folder, output), 0);
  EXPECT_TRUE(contains(output, "no such case folder")) << output;
  EXPECT_NE(olclocktree("reduce tests/cases/tree_h16 --kit nokit", folder, output), 0);
  EXPECT_TRUE(contains(output, "kit nokit is not in the cell list")) << output;
}
