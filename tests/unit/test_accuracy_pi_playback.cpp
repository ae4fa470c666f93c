// ----------------------------------------------------------------------
// test_accuracy_pi_playback.cpp: pi model against the full net in ngspice
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>
#include <string>
#include <vector>

#include "char/driver.hpp"
#include "dcalc/stage.hpp"
#include "liberty/reader.hpp"
#include "netlist/case.hpp"
#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "reference/playback.hpp"
#include "spef/spef.hpp"
#include "spice/measure.hpp"
#include "support.hpp"
#include "util/number.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const fs::path source = source_dir();
const char* const corner_name = "ss_n40C_1v44";


PlaybackSetup setup_for(const fs::path& folder, const std::string& kit, const std::string& input_edge) {
  return bench_setup_for(folder, kit, "n_root", input_edge, read_clock((folder / "clock.toml").string()).root_slew);
}

// Libraries and extracted netlists come from make run; a missing one fails
void expect_flow_outputs() {
  for (const char* kit : {"hd", "hdll"}) {
    fs::path library = source / fmt::format("build/lib/olclocktree_{}__{}.lib", kit, corner_name);
    EXPECT_TRUE(fs::exists(library)) << library << " is missing; make run writes it";
  }
  for (const auto& [key, kit] : read_cells((source / "decks/cells.toml").string()))
    for (const DriverSpec& driver : kit.drivers) {
      fs::path netlist = source / "build/extracted" / (driver.name + ".spice");
      EXPECT_TRUE(fs::exists(netlist)) << netlist << " is missing; make run extracts it";
    }
}

double bound_of(double reference) { return std::max(0.05 * std::fabs(reference), 2e-12); }

int count_lines(const std::string& text, const std::regex& pattern) {
  int count = 0;
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line))
    if (std::regex_search(line, pattern)) ++count;
  return count;
}

}  // namespace

// ----------------------------------------------------------------------
// Accuracy gate
// ----------------------------------------------------------------------

// Every tree case, both kits and both input edges on n_root at the case's
// root_slew: delay and 20-80 % slew at the driver pin agree within 5 % or
// 2 ps, whichever is larger
TEST(accuracy_pi_playback, root_net_of_every_case) {
  expect_flow_outputs();
  ASSERT_FALSE(HasFailure());
  std::vector<fs::path> cases = tree_cases();
  ASSERT_GE(cases.size(), 4u) << "tests/cases holds fewer than four tree_* cases";

  std::vector<PlaybackSetup> setups;
  for (const fs::path& folder : cases)
    for (const char* kit : {"hd", "hdll"})
      for (const char* edge : {"rise", "fall"}) setups.push_back(setup_for(folder, kit, edge));

  TempDir runs;
  SpicePool pool(runs.file("runs"), requested_workers());
  auto start = std::chrono::steady_clock::now();
  std::vector<PlaybackResult> results = play_back(setups, pool);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  ASSERT_EQ(results.size(), setups.size());

  std::cout << fmt::format("{:<18} {:<4} {:<4} {:<4} {:>9} {:>9} {:>7} {:>9} {:>9} {:>7}\n", "case", "kit", "in",
                           "out", "pi d ps", "full d ps", "err %", "pi s ps", "full s ps", "err %");
  for (std::size_t k = 0; k < results.size(); ++k) {
    const PlaybackSetup& setup = setups[k];
    const PlaybackResult& result = results[k];
    double delay_error = result.pi_delay - result.full_delay;
    double slew_error = result.pi_slew - result.full_slew;
    std::cout << fmt::format("{:<18} {:<4} {:<4} {:<4} {:>9.2f} {:>9.2f} {:>7.2f} {:>9.2f} {:>9.2f} {:>7.2f}\n",
                             fs::path(setup.case_folder).filename().string(), setup.kit, setup.input_edge,
                             result.output_edge, result.pi_delay * 1e12, result.full_delay * 1e12,
                             100 * delay_error / result.full_delay, result.pi_slew * 1e12, result.full_slew * 1e12,
                             100 * slew_error / result.full_slew);
    std::string where = fmt::format("{} {} input {} ({})", setup.case_folder, setup.kit, setup.input_edge,
                                    result.deck_path);
    EXPECT_LE(std::fabs(delay_error), bound_of(result.full_delay)) << where << ": delay";
    EXPECT_LE(std::fabs(slew_error), bound_of(result.full_slew)) << where << ": slew";
  }
  std::cout << fmt::format("{} decks on {} workers in {:.1f} s\n", results.size(), pool.workers(), seconds);
}

// ----------------------------------------------------------------------
// Receiver-dominated probes
// ----------------------------------------------------------------------

// Root nets whose load is mostly clkinv_4 input pins: six of them on 5 fF of
// wire at a 200 ps root slew, and one on 1 fF at 20 ps. A single pin
// capacitance per edge cannot match both the delay and the slew there, so
// a miss is listed rather than failing CI.
TEST(pi_playback_probe, receiver_dominated_root_nets) {
  expect_flow_outputs();
  ASSERT_FALSE(HasFailure());
  const std::string key = "olclocktree:pi_playback_receivers";

  std::vector<PlaybackSetup> setups;
  for (const char* name : {"stage_pin_dominated", "stage_fast_edge"})
    for (const char* kit : {"hd", "hdll"})
      for (const char* edge : {"rise", "fall"}) setups.push_back(setup_for(source / "tests/cases" / name, kit, edge));

  TempDir runs;
  SpicePool pool(runs.file("runs"), requested_workers());
  std::vector<PlaybackResult> results = play_back(setups, pool);
  ASSERT_EQ(results.size(), setups.size());

  int misses = 0;
  for (std::size_t k = 0; k < results.size(); ++k) {
    const PlaybackSetup& setup = setups[k];
    const PlaybackResult& result = results[k];
    double delay_error = result.pi_delay - result.full_delay;
    double slew_error = result.pi_slew - result.full_slew;
    bool missed = std::fabs(delay_error) > bound_of(result.full_delay) ||
                  std::fabs(slew_error) > bound_of(result.full_slew);
    misses += missed;
    std::cout << fmt::format("{:<20} {:<4} {:<4} delay {:>8.2f} / {:>8.2f} ps {:>6.2f} %  slew {:>8.2f} / {:>8.2f} ps "
                             "{:>6.2f} %{}\n",
                             fs::path(setup.case_folder).filename().string(), setup.kit, setup.input_edge,
                             result.pi_delay * 1e12, result.full_delay * 1e12, 100 * delay_error / result.full_delay,
                             result.pi_slew * 1e12, result.full_slew * 1e12, 100 * slew_error / result.full_slew,
                             missed ? "  miss" : "");
  }
  if (misses) {
    EXPECT_TRUE(pending_lists(key)) << misses << " probes miss 5 % or 2 ps and " << key << " is not listed";
    std::cout << "listed miss " << key << "\n";
  } else {
    EXPECT_FALSE(pending_lists(key)) << key << " is listed but every probe passed";
  }
}

// ----------------------------------------------------------------------
// Shielded net
// ----------------------------------------------------------------------

// hd and hdll clkbuf_8 into 1 mm of minimum-width met1 with four clkbuf_2 at
// its far end. The pi must still play back within 5 % or 2 ps. The table
// delay and slew at the two Ceffs, which reduce prints, are compared with the
// same transistor-level run, and a miss there is listed.
TEST(ceff_probe, shielded_net_against_transistor_level) {
  expect_flow_outputs();
  ASSERT_FALSE(HasFailure());
  const std::string key = "olclocktree:ceff_shielded";
  const fs::path folder = source / "tests/cases/stage_shielded";

  std::vector<PlaybackSetup> setups;
  for (const char* kit : {"hd", "hdll"})
    for (const char* edge : {"rise", "fall"}) setups.push_back(setup_for(folder, kit, edge));
  TempDir runs;
  SpicePool pool(runs.file("runs"), requested_workers());
  std::vector<PlaybackResult> results = play_back(setups, pool);
  ASSERT_EQ(results.size(), setups.size());

  CaseFiles files = find_case(folder.string());
  Spef spef = read_spef(files.spef);
  std::vector<LibertyLibrary> libraries;
  for (const char* kit : {"hdll", "hd"})
    libraries.push_back(read_liberty((source / fmt::format("build/lib/olclocktree_{}__{}.lib", kit, corner_name)).string()));
  libraries.push_back(read_liberty((source / "tests/cases/liberty/tree_cells.lib").string()));
  std::vector<const LibertyLibrary*> written = {&libraries[0], &libraries[1]};
  std::vector<const LibertyLibrary*> structure = {&libraries[0], &libraries[1], &libraries[2]};

  int misses = 0;
  for (std::size_t k = 0; k < results.size(); ++k) {
    const PlaybackSetup& setup = setups[k];
    const PlaybackResult& result = results[k];
    ClockTree tree = build_clock_tree(read_verilog(files.netlist(setup.kit)), structure, "clk");
    ASSERT_EQ(tree.stages.at(1).net, "n_root");
    StageReduction reduction = reduce_stage(tree.stages[1], spef, written, result.output_edge, setup.input_slew);

    EXPECT_LE(std::fabs(result.pi_delay - result.full_delay), bound_of(result.full_delay)) << result.deck_path;
    EXPECT_LE(std::fabs(result.pi_slew - result.full_slew), bound_of(result.full_slew)) << result.deck_path;

    double delay_error = reduction.ceff.delay - result.full_delay;
    double slew_error = reduction.ceff.slew - result.full_slew;
    bool missed = std::fabs(delay_error) > bound_of(result.full_delay) ||
                  std::fabs(slew_error) > bound_of(result.full_slew);
    misses += missed;
    std::cout << fmt::format("{:<4} {:<4} Ceff {:>6.2f} / {:>6.2f} fF of {:>6.2f}  delay {:>8.2f} / {:>8.2f} ps "
                             "{:>6.2f} %  slew {:>8.2f} / {:>8.2f} ps {:>6.2f} %{}\n",
                             setup.kit, result.output_edge, reduction.ceff.ceff_delay * 1e15,
                             reduction.ceff.ceff_slew * 1e15, reduction.pi.total() * 1e15, reduction.ceff.delay * 1e12,
                             result.full_delay * 1e12, 100 * delay_error / result.full_delay,
                             reduction.ceff.slew * 1e12, result.full_slew * 1e12, 100 * slew_error / result.full_slew,
                             missed ? "  miss" : "");
  }
  if (misses) {
    EXPECT_TRUE(pending_lists(key)) << misses << " Ceff figures miss 5 % or 2 ps and " << key << " is not listed";
    std::cout << "listed miss " << key << "\n";
  } else {
    EXPECT_FALSE(pending_lists(key)) << key << " is listed but every figure passed";
  }
}

// ----------------------------------------------------------------------
// Deck contents
// ----------------------------------------------------------------------

// One resistor and capacitor card for each SPEF element, one transistor
// level load per load pin, each into its own output net's total, and no m=
TEST(pi_playback_deck, holds_the_whole_net) {
  expect_flow_outputs();
  ASSERT_FALSE(HasFailure());
  fs::path folder = source / "tests/cases/tree_mixed_leaves";
  TempDir runs;
  SpicePool pool(runs.file("runs"), 1);
  PlaybackResult result = play_back(setup_for(folder, "hdll", "rise"), pool);
  std::string deck = slurp(result.deck_path);

  Spef spef = read_spef((folder / "tree.spef").string());
  const SpefNet* net = spef.find_net("n_root");
  ASSERT_NE(net, nullptr);
  EXPECT_EQ(count_lines(deck, std::regex("^rnet\\d+ ")), int(net->resistors.size()));
  EXPECT_EQ(count_lines(deck, std::regex("^cnet\\d+ ")), int(net->capacitors.size()));
  EXPECT_EQ(count_lines(deck, std::regex("^xload\\d+ .* sky130_fd_sc_hdll__clkbuf_2$")), 2);
  EXPECT_EQ(count_lines(deck, std::regex("^xload\\d+ .* sky130_fd_sc_hdll__clkinv_4$")), 2);
  EXPECT_EQ(count_lines(deck, std::regex("^x(pi|full) .* sky130_fd_sc_hdll__clkbuf_8$")), 2);
  EXPECT_EQ(count_lines(deck, std::regex("m\\s*=", std::regex::icase)), 0);
  EXPECT_EQ(count_lines(deck, std::regex("^(rpi|cfar|cnear) ")), 3);

  // each load's output capacitor is its own net's total
  for (const char* leaf : {"leaf0", "leaf1", "leaf2", "leaf3"}) {
    std::smatch match;
    std::regex comment(fmt::format("\\* load {} \\(\\S+\\), output net (\\S+)\\nxload\\d+ [^\\n]*\\ncload\\d+\\s+\\S+\\s+0\\s+(\\S+)", leaf));
    ASSERT_TRUE(std::regex_search(deck, match, comment)) << leaf;
    const SpefNet* output = spef.find_net(match[1]);
    ASSERT_NE(output, nullptr) << match[1];
    double farads = 0;
    ASSERT_TRUE(parse_number(match[2], farads)) << match[2];
    EXPECT_DOUBLE_EQ(farads, output->total_farads) << leaf;
  }
  EXPECT_GT(result.pi_delay, 0);
  EXPECT_GT(result.full_slew, 0);
}

// ----------------------------------------------------------------------
// Refused inputs
// ----------------------------------------------------------------------

TEST(pi_playback_inputs, missing_case_folder_names_it) {
  TempDir runs;
  SpicePool pool(runs.file("runs"), 1);
  PlaybackSetup setup = setup_for(source / "tests/cases/tree_h16", "hd", "rise");
  setup.case_folder = runs.file("tree_none");
  std::string message = thrown_message<CaseError>([&] { play_back(setup, pool); });
  EXPECT_TRUE(contains(message, "tree_none")) << message;
  EXPECT_TRUE(contains(message, "kit hd net n_root input rise")) << message;
}

TEST(pi_playback_inputs, net_off_the_tree_is_refused) {
  TempDir runs;
  SpicePool pool(runs.file("runs"), 1);
  PlaybackSetup setup = setup_for(source / "tests/cases/tree_h16", "hdll", "fall");
  setup.net = "n_none";
  std::string message = thrown_message<NetlistError>([&] { play_back(setup, pool); });
  EXPECT_TRUE(contains(message, "tree_hdll.v: net n_none is not on the clock tree")) << message;
}

TEST(pi_playback_inputs, root_port_net_is_refused) {
  TempDir runs;
  SpicePool pool(runs.file("runs"), 1);
  PlaybackSetup setup = setup_for(source / "tests/cases/tree_h16", "hd", "rise");
  setup.net = "clk";
  std::string message = thrown_message<NetlistError>([&] { play_back(setup, pool); });
  EXPECT_TRUE(contains(message, "driven by the root port")) << message;
}

TEST(pi_playback_inputs, missing_extracted_netlist_names_the_file) {
  TempDir runs;
  SpicePool pool(runs.file("runs"), 1);
  PlaybackSetup setup = setup_for(source / "tests/cases/tree_h16", "hd", "rise");
  setup.extracted = runs.file("extracted");
  std::string message = thrown_message<std::runtime_error>([&] { play_back(setup, pool); });
  EXPECT_TRUE(contains(message, runs.file("extracted") + "/sky130_fd_sc_hd__clkbuf_")) << message;
  EXPECT_TRUE(contains(message, ".spice: cannot open the extracted netlist")) << message;
}

TEST(pi_playback_inputs, missing_library_names_the_file) {
  TempDir runs;
  SpicePool pool(runs.file("runs"), 1);
  PlaybackSetup setup = setup_for(source / "tests/cases/tree_h16", "hd", "rise");
  setup.libraries = runs.file("lib");
  std::string message = thrown_message<LibertyError>([&] { play_back(setup, pool); });
  EXPECT_TRUE(contains(message, runs.file("lib") + "/olclocktree_hd__ss_n40C_1v44.lib")) << message;
}

TEST(pi_playback_inputs, garbled_spef_names_file_and_line) {
  TempDir runs;
  fs::path folder = runs / "tree_garbled";
  fs::create_directories(folder);
  fs::path original = source / "tests/cases/tree_h16";
  for (const char* name : {"clock.toml", "tree.route", "tree_hd.v", "tree_hdll.v"})
    fs::copy_file(original / name, folder / name);
  std::string spef = slurp(original / "tree.spef");
  std::size_t at = spef.find("*D_NET *2 0.0485346");
  ASSERT_NE(at, std::string::npos);
  spef.replace(at, 19, "*D_NET *2 0.04x5346");
  write_text(folder / "tree.spef", spef);
  int line = int(std::count(spef.begin(), spef.begin() + long(at), '\n')) + 1;

  SpicePool pool(runs.file("runs"), 1);
  PlaybackSetup setup = setup_for(original, "hd", "rise");
  setup.case_folder = folder.string();
  std::string message = thrown_message<SpefError>([&] { play_back(setup, pool); });
  EXPECT_TRUE(contains(message, fmt::format("{}:{}:", (folder / "tree.spef").string(), line))) << message;
}

TEST(pi_playback_inputs, edge_other_than_rise_or_fall_is_refused) {
  TempDir runs;
  SpicePool pool(runs.file("runs"), 1);
  PlaybackSetup setup = setup_for(source / "tests/cases/tree_h16", "hd", "rise");
  setup.input_edge = "high";
  std::string message = thrown_message<std::runtime_error>([&] { play_back(setup, pool); });
  EXPECT_TRUE(contains(message, "input edge high is neither rise nor fall")) << message;
}
