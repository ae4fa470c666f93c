// ----------------------------------------------------------------------
// test_deck.cpp: deck templates and model library sections
// ----------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <sched.h>

#include "spice/deck.hpp"
#include "spice/pool.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;

namespace {

const fs::path kCases = olct::test::source_dir() / "tests/cases/deck";
const std::string kLibrary = (kCases / "models.lib.spice").string();

std::string deck_error(const std::string& text, const std::map<std::string, std::string>& values) {
  try {
    fill_template(text, values, "driver_table.sp");
  } catch (const DeckError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no DeckError for: " << text;
  return "";
}

std::vector<std::string> include_paths(const std::string& cards) {
  std::vector<std::string> paths;
  std::istringstream lines(cards);
  std::string line;
  const std::string card = ".include \"";
  while (std::getline(lines, line))
    if (line.rfind(card, 0) == 0) paths.push_back(line.substr(card.size(), line.size() - card.size() - 1));
  return paths;
}

}  // namespace

// ----------------------------------------------------------------------
// Templates
// ----------------------------------------------------------------------

TEST(FillTemplate, FillsEveryKey) {
  const std::string text =
      "* olclocktree driver table: {{CELL}} output {{EDGE}}\n"
      "vpwr  vpwr  0  {{VDD}}\n"
      "xdut  a y vpwr vgnd  {{CELL}}\n";
  const std::string filled = fill_template(
      text, {{"CELL", "sky130_fd_sc_hd__clkbuf_2"}, {"EDGE", "rise"}, {"VDD", "1.8"}}, "driver_table.sp");
  EXPECT_EQ(filled,
            "* olclocktree driver table: sky130_fd_sc_hd__clkbuf_2 output rise\n"
            "vpwr  vpwr  0  1.8\n"
            "xdut  a y vpwr vgnd  sky130_fd_sc_hd__clkbuf_2\n");
}

TEST(FillTemplate, TextWithoutKeysUnchanged) {
  EXPECT_EQ(fill_template("vgnd vgnd 0 0\n.param w={2*l}\n", {}, "plain.sp"), "vgnd vgnd 0 0\n.param w={2*l}\n");
}

TEST(FillTemplate, ValueIsNotExpandedAgain) {
  EXPECT_EQ(fill_template("{{CHARGE}}\n", {{"CHARGE", "* {{ID}}"}}, "driver_point.inc"), "* {{ID}}\n");
}

TEST(FillTemplate, UnfilledKeyThrows) {
  const std::string message = deck_error("vpwr vpwr 0 {{VDD}}\n.temp {{TEMP}}\n", {{"VDD", "1.8"}});
  EXPECT_NE(message.find("driver_table.sp"), std::string::npos) << message;
  EXPECT_NE(message.find("TEMP"), std::string::npos) << message;
}

TEST(FillTemplate, UnusedValueThrows) {
  const std::string message = deck_error("vpwr vpwr 0 {{VDD}}\n", {{"VDD", "1.8"}, {"TEMP", "-40"}});
  EXPECT_NE(message.find("driver_table.sp"), std::string::npos) << message;
  EXPECT_NE(message.find("TEMP"), std::string::npos) << message;
}

TEST(FillTemplate, UnclosedKeyThrows) { deck_error("vpwr vpwr 0 {{VDD\n", {{"VDD", "1.8"}}); }

// ----------------------------------------------------------------------
// Model library sections
// ----------------------------------------------------------------------

TEST(ModelSection, NestedSectionAndIncludesResolved) {
  const std::string cards = model_section(kLibrary, "tt");
  const std::string deck = kCases.string();
  EXPECT_EQ(cards,
            ".param mc_mm_switch=0\n"
            ".param corner_factor=1\n"
            ".include \"" + deck + "/continuous/parameters_tt.spice\"\n"
            ".include \"" + deck + "/continuous/models.spice\"\n"
            ".param cell_factor=1\n"
            ".include \"" + deck + "/cells/cells.spice\"\n");
}

TEST(ModelSection, OnlyTheAskedSection) {
  const std::string cards = model_section(kLibrary, "ss");
  EXPECT_NE(cards.find("parameters_ss.spice"), std::string::npos) << cards;
  EXPECT_EQ(cards.find("parameters_tt.spice"), std::string::npos) << cards;
  EXPECT_EQ(cards.find("parameters_ff.spice"), std::string::npos) << cards;
}

// The pool runs ngspice in its own folder, so a relative include would not resolve there
TEST(ModelSection, RelativeLibraryPathGivesAbsoluteIncludes) {
  const std::string relative = fs::relative(kLibrary, fs::current_path()).string();
  ASSERT_TRUE(fs::path(relative).is_relative()) << relative;
  const std::vector<std::string> paths = include_paths(model_section(relative, "tt"));
  ASSERT_EQ(paths.size(), 3u);
  for (const std::string& path : paths) {
    EXPECT_TRUE(fs::path(path).is_absolute()) << path;
    EXPECT_TRUE(fs::exists(path)) << path;
  }
}

TEST(ModelSection, MissingSectionThrows) {
  EXPECT_THROW(model_section(kLibrary, "ff"), DeckError);
  EXPECT_THROW(model_section(kLibrary, "TT"), DeckError);
}

TEST(ModelSection, MissingIncludeThrows) { EXPECT_THROW(model_section(kLibrary, "lost"), DeckError); }

TEST(ModelSection, SectionWithoutEndThrows) {
  EXPECT_THROW(model_section((kCases / "unterminated.lib.spice").string(), "tt"), DeckError);
}

TEST(ModelSection, MissingFileThrows) {
  EXPECT_THROW(model_section((kCases / "no_such.lib.spice").string(), "tt"), DeckError);
}

// ----------------------------------------------------------------------
// Numbers and files
// ----------------------------------------------------------------------

TEST(SpiceNumber, NineDigitValuesRoundTripExactly) {
  for (double value : {0.0, 1.8, -1.8e-13, 1.5e-12, 2.5e-15, 5e-9, 1.23456789e-10, 123456789.0, 0.1})
    EXPECT_EQ(std::stod(spice_number(value)), value) << spice_number(value);
}

TEST(SpiceNumber, LongerValuesKeepNineDigits) {
  const double value = 1e-12 / 3;
  EXPECT_EQ(spice_number(value), "3.33333333e-13");
  EXPECT_NEAR(std::stod(spice_number(value)), value, 5e-9 * value);
}

TEST(SpiceNumber, PlainForms) {
  EXPECT_EQ(spice_number(1.8), "1.8");
  EXPECT_EQ(spice_number(1.5e-12), "1.5e-12");
  EXPECT_EQ(spice_number(-40), "-40");
}

TEST(ReadText, ReadsWholeFile) {
  const std::string text = read_text((kCases / "cells/cells.spice").string());
  EXPECT_EQ(text, "* cells.spice: tiny cell models\n.param cell_scale=1\n");
}

TEST(ReadText, MissingFileThrows) { EXPECT_THROW(read_text((kCases / "no_such.sp").string()), DeckError); }

// ----------------------------------------------------------------------
// Worker count
// ----------------------------------------------------------------------

// Confined to one core as taskset does, the pool takes one worker however
// many cores the host has, and a request is still capped
TEST(WorkerCount, FollowsTheCoresThatTheProcessMayUse) {
  cpu_set_t before;
  ASSERT_EQ(sched_getaffinity(0, sizeof(before), &before), 0);
  const unsigned allowed = unsigned(CPU_COUNT(&before));
  EXPECT_EQ(worker_count(0), allowed);
  EXPECT_EQ(worker_count(allowed + 1), allowed);
  EXPECT_EQ(worker_count(1), 1u);

  int first = 0;
  while (!CPU_ISSET(first, &before)) ++first;
  cpu_set_t one;
  CPU_ZERO(&one);
  CPU_SET(first, &one);
  ASSERT_EQ(sched_setaffinity(0, sizeof(one), &one), 0);
  const unsigned confined = worker_count(0), confined_request = worker_count(4);
  ASSERT_EQ(sched_setaffinity(0, sizeof(before), &before), 0);
  EXPECT_EQ(confined, 1u);
  EXPECT_EQ(confined_request, 1u);
}
