// ----------------------------------------------------------------------
// test_command.cpp: the check and gen-tree commands
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct::test;

namespace {

const fs::path source = OLCT_SOURCE_DIR;
const fs::path tool = fs::path(OLCT_BINARY_DIR) / "olclocktree";

int olclocktree(const std::string& arguments, const TempDir& folder, std::string& output) {
  return run_command(fmt::format("cd '{}' && '{}' {}", source.string(), tool.string(), arguments),
                     folder / "command.out", output);
}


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
