// ----------------------------------------------------------------------
// test_case.cpp: case folders and clock.toml
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "netlist/case.hpp"
#include "support.hpp"

using namespace olct;
using namespace olct::test;
namespace fs = std::filesystem;

namespace {

const std::string kGood =
    "root_port    = \"clk\"\n"
    "root_slew_ns = 0.2\n"
    "period_ns    = 20\n"
    "duty         = 0.5\n"
    "logic_max_ns = 12.0\n"
    "logic_min_ns = 0.4\n"
    "data_slew_ns = 0.3\n"
    "q_load_ff    = 5.0\n";

// kGood with one line replaced (or dropped when line is empty)
std::string with_line(const std::string& key, const std::string& line) {
  std::string text, row;
  std::istringstream in(kGood);
  while (std::getline(in, row)) {
    if (row.rfind(key + " ", 0) == 0) {
      if (!line.empty()) text += line + "\n";
    } else {
      text += row + "\n";
    }
  }
  return text;
}

std::string clock_error(const TempDir& folder, const std::string& text) {
  write_text(folder / "clock.toml", text);
  return thrown_message<CaseError>([&] { read_clock(folder.file("clock.toml")); });
}

}  // namespace

// ----------------------------------------------------------------------
// clock.toml
// ----------------------------------------------------------------------

TEST(clock_file, reads_every_key_in_si) {
  TempDir folder;
  write_text(folder / "clock.toml", kGood);
  ClockSettings clock = read_clock(folder.file("clock.toml"));
  EXPECT_EQ(clock.root_port, "clk");
  EXPECT_DOUBLE_EQ(clock.root_slew, 0.2e-9);
  EXPECT_DOUBLE_EQ(clock.period, 20e-9);
  EXPECT_DOUBLE_EQ(clock.duty, 0.5);
  EXPECT_DOUBLE_EQ(clock.logic_max, 12e-9);
  EXPECT_DOUBLE_EQ(clock.logic_min, 0.4e-9);
  EXPECT_DOUBLE_EQ(clock.data_slew, 0.3e-9);
  EXPECT_DOUBLE_EQ(clock.q_load, 5e-15);
}

TEST(clock_file, committed_cases_read) {
  for (const auto& folder : tree_cases()) {
    std::string name = folder.filename().string();
    CaseFiles files = find_case(folder.string());
    EXPECT_NO_THROW(read_clock(files.clock)) << name;
    EXPECT_FALSE(files.route.empty()) << name;
  }
}

TEST(clock_file, every_missing_key_is_named) {
  TempDir folder;
  for (const char* key : {"root_port", "root_slew_ns", "period_ns", "duty", "logic_max_ns", "logic_min_ns",
                          "data_slew_ns", "q_load_ff"}) {
    std::string message = clock_error(folder, with_line(key, ""));
    EXPECT_TRUE(contains(message, std::string("missing key ") + key)) << message;
  }
}

TEST(clock_file, unknown_and_mistyped_keys_fail) {
  TempDir folder;
  EXPECT_TRUE(contains(clock_error(folder, kGood + "root_slew = 0.2\n"), "unknown key root_slew"));
  EXPECT_TRUE(contains(clock_error(folder, with_line("period_ns", "period_ns = \"20\"")), "period_ns is not a number"));
  EXPECT_TRUE(contains(clock_error(folder, with_line("root_port", "root_port = 3")), "root_port is not a port name"));
  EXPECT_TRUE(contains(clock_error(folder, "root_port = \n"), "clock.toml"));
}

TEST(clock_file, limits_just_past_and_just_inside) {
  TempDir folder;
  EXPECT_TRUE(contains(clock_error(folder, with_line("root_slew_ns", "root_slew_ns = 0.0")), "root_slew_ns"));
  EXPECT_TRUE(contains(clock_error(folder, with_line("period_ns", "period_ns = -1e-9")), "period_ns"));
  EXPECT_TRUE(contains(clock_error(folder, with_line("duty", "duty = 1.0")), "duty"));
  EXPECT_TRUE(contains(clock_error(folder, with_line("duty", "duty = 0.0")), "duty"));
  EXPECT_TRUE(contains(clock_error(folder, with_line("logic_min_ns", "logic_min_ns = 12.001")), "logic"));
  EXPECT_TRUE(contains(clock_error(folder, with_line("q_load_ff", "q_load_ff = -0.001")), "q_load_ff"));

  write_text(folder / "clock.toml", with_line("logic_min_ns", "logic_min_ns = 12.0"));
  EXPECT_NO_THROW(read_clock(folder.file("clock.toml")));
  write_text(folder / "clock.toml", with_line("duty", "duty = 0.999"));
  EXPECT_NO_THROW(read_clock(folder.file("clock.toml")));
}

TEST(clock_file, infinite_and_nan_values_fail_naming_file_line_and_key) {
  TempDir folder;
  int line = 1;
  for (const char* key : {"root_slew_ns", "period_ns", "duty", "logic_max_ns", "logic_min_ns", "data_slew_ns",
                          "q_load_ff"}) {
    ++line;
    for (const char* value : {"inf", "-inf", "nan"}) {
      SCOPED_TRACE(fmt::format("{} = {}", key, value));
      std::string message = clock_error(folder, with_line(key, fmt::format("{} = {}", key, value)));
      EXPECT_TRUE(contains(message, fmt::format("clock.toml:{}: key {}", line, key))) << message;
      EXPECT_TRUE(contains(message, "finite")) << message;
    }
  }

  // a finite period far beyond any clock is read; only the infinite one fails
  write_text(folder / "clock.toml", with_line("period_ns", "period_ns = 1e300"));
  EXPECT_DOUBLE_EQ(read_clock(folder.file("clock.toml")).period, 1e291);
  EXPECT_TRUE(contains(clock_error(folder, with_line("period_ns", "period_ns = inf")), "period_ns is inf"));
}

TEST(clock_file, range_errors_name_the_line) {
  TempDir folder;
  std::string message = clock_error(folder, with_line("duty", "duty = 1.0"));
  EXPECT_TRUE(contains(message, "clock.toml:4: key duty must lie between 0 and 1")) << message;
  message = clock_error(folder, with_line("q_load_ff", "q_load_ff = -0.001"));
  EXPECT_TRUE(contains(message, "clock.toml:8: key q_load_ff must not be negative")) << message;
}

TEST(clock_file, missing_file_fails) {
  EXPECT_TRUE(contains(thrown_message<CaseError>([] { read_clock("/nonexistent/clock.toml"); }), "/nonexistent"));
}

// ----------------------------------------------------------------------
// Case folder
// ----------------------------------------------------------------------

TEST(case_folder, finds_spef_route_and_netlists) {
  std::string folder = source_dir().string() + "/tests/cases/tree_h16";
  CaseFiles files = find_case(folder);
  EXPECT_EQ(files.spef, folder + "/tree.spef");
  EXPECT_EQ(files.route, folder + "/tree.route");
  EXPECT_EQ(files.netlist("hdll"), folder + "/tree_hdll.v");
}

TEST(case_folder, refuses_none_two_or_no_clock) {
  TempDir folder;
  EXPECT_TRUE(contains(thrown_message<CaseError>([&] { find_case(folder.file("absent")); }), "no such case"));
  EXPECT_TRUE(contains(thrown_message<CaseError>([&] { find_case(folder.str()); }), "0 SPEF files"));
  write_text(folder / "a.spef", "");
  EXPECT_TRUE(contains(thrown_message<CaseError>([&] { find_case(folder.str()); }), "no clock.toml"));
  write_text(folder / "clock.toml", kGood);
  EXPECT_TRUE(contains(thrown_message<CaseError>([&] { find_case(folder.str()); }), "holds 0 Verilog files"));
  write_text(folder / "design.v", "");
  EXPECT_NO_THROW(find_case(folder.str()));
  EXPECT_TRUE(find_case(folder.str()).route.empty());
  write_text(folder / "b.spef", "");
  EXPECT_TRUE(contains(thrown_message<CaseError>([&] { find_case(folder.str()); }), "2 SPEF files"));
}

// One netlist serves both kits; the two kit files must come together
TEST(case_folder, one_netlist_or_both_kit_netlists) {
  TempDir folder;
  write_text(folder / "design.spef", "");
  write_text(folder / "clock.toml", kGood);
  write_text(folder / "6_final.v", "");
  CaseFiles shared = find_case(folder.str());
  EXPECT_EQ(shared.shared, (folder / "6_final.v").string());
  EXPECT_EQ(shared.netlist("hd"), shared.shared);
  EXPECT_EQ(shared.netlist("hdll"), shared.shared);

  write_text(folder / "other.v", "");
  EXPECT_TRUE(contains(thrown_message<CaseError>([&] { find_case(folder.str()); }), "holds 2 Verilog files"));

  // One kit file without the other, in both orders
  TempDir kits;
  write_text(kits / "design.spef", "");
  write_text(kits / "clock.toml", kGood);
  write_text(kits / "tree_hdll.v", "");
  EXPECT_TRUE(contains(thrown_message<CaseError>([&] { find_case(kits.str()); }), "holds tree_hdll.v but no tree_hd.v"));
  fs::remove(kits / "tree_hdll.v");
  write_text(kits / "tree_hd.v", "");
  EXPECT_TRUE(contains(thrown_message<CaseError>([&] { find_case(kits.str()); }), "holds tree_hd.v but no tree_hdll.v"));
  write_text(kits / "tree_hdll.v", "");
  CaseFiles both = find_case(kits.str());
  EXPECT_TRUE(both.shared.empty());
  EXPECT_EQ(both.netlist("hd"), (kits / "tree_hd.v").string());
}
