// ----------------------------------------------------------------------
// test_opensta.cpp: OpenSTA reads every tree case and its SPEF
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest-spi.h>
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include "spef/spef.hpp"
#include "support.hpp"
#include "util/number.hpp"

namespace fs = std::filesystem;
using namespace olct;

namespace {

const fs::path source = olct::test::source_dir();
const std::string pending_key = "olclocktree:opensta_spef";
const double tolerance = 0.001;

// A sink flip-flop missing from the hd library becomes a black box. That
// warning, and no other, may stand as a listed miss.
const std::regex black_box(R"(^Warning 198: .* module sky130_fd_sc_hd__dfxtp_1 not found\. Creating black box for \S+\.$)");

struct StaRun {
  int exit_code = -1;
  std::vector<std::string> lines;
};

StaRun run_read_views(const std::map<std::string, std::string>& environment) {
  for (const auto& [name, value] : environment) ::setenv(name.c_str(), value.c_str(), 1);
  std::string command = fmt::format("sta -no_init -exit {} 2>&1", (source / "tcl/read_views.tcl").string());
  StaRun run;
  FILE* pipe = ::popen(command.c_str(), "r");
  if (!pipe) {
    ADD_FAILURE() << "cannot start " << command;
    return run;
  }
  std::string text;
  char buffer[4096];
  while (std::size_t got = std::fread(buffer, 1, sizeof buffer, pipe)) text.append(buffer, got);
  int status = ::pclose(pipe);
  run.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) run.lines.push_back(line);
  for (const auto& [name, value] : environment) ::unsetenv(name.c_str());
  return run;
}

// "Wire capacitance: 0.048535" or a min-max pair "0.048535-0.048536", in pF
std::map<std::string, std::vector<double>> wire_capacitance(const std::vector<std::string>& lines) {
  std::map<std::string, std::vector<double>> found;
  std::string net;
  bool picofarads = false;
  for (const auto& line : lines) {
    if (line == " capacitance 1pF") picofarads = true;
    if (line.rfind("Net ", 0) == 0) net = line.substr(4);
    const std::string label = " Wire capacitance: ";
    if (line.rfind(label, 0) != 0) continue;
    std::string values = line.substr(label.size());
    std::size_t dash = values.find('-', 1);
    std::vector<std::string> tokens = {values.substr(0, dash)};
    if (dash != std::string::npos) tokens.push_back(values.substr(dash + 1));
    for (const auto& token : tokens) {
      double value = 0;
      if (!picofarads || net.empty() || !parse_number(token, value)) {
        ADD_FAILURE() << "unread report line '" << line << "' (net '" << net << "', pF units "
                      << (picofarads ? "seen" : "not seen") << ")";
        continue;
      }
      found[net].push_back(value * 1e-12);
    }
  }
  return found;
}

bool within_tolerance(double reported, double summed) { return std::fabs(reported - summed) <= tolerance * summed; }

}  // namespace

// ----------------------------------------------------------------------
// Every case with both written libraries
// ----------------------------------------------------------------------

TEST(OpenSta, ReadsEveryTreeCaseWithItsSpef) {
  std::vector<std::string> libraries;
  for (const char* kit : {"hdll", "hd"}) {
    fs::path library = source / "build/lib" / fmt::format("olclocktree_{}__ss_n40C_1v44.lib", kit);
    ASSERT_TRUE(fs::exists(library)) << library << " is missing: run make lib";
    libraries.push_back(library.string());
  }

  std::vector<fs::path> cases;
  for (const auto& entry : fs::directory_iterator(source / "tests/cases"))
    if (entry.is_directory() && entry.path().filename().string().rfind("tree_", 0) == 0) cases.push_back(entry.path());
  std::sort(cases.begin(), cases.end());
  ASSERT_GE(cases.size(), 4u);

  bool listed = olct::test::pending_lists(pending_key);
  for (const fs::path& folder : cases) {
    Spef spef = read_spef((folder / "tree.spef").string());
    std::string nets;
    for (const auto& net : spef.nets) nets += (nets.empty() ? "" : " ") + net.name;

    for (const char* netlist : {"tree_hdll.v", "tree_hd.v"}) {
      std::string where = fmt::format("{} {}", folder.filename().string(), netlist);
      SCOPED_TRACE(where);
      StaRun run = run_read_views({{"OLCT_LIBERTY", libraries[0] + " " + libraries[1]},
                                   {"OLCT_NETLIST", (folder / netlist).string()},
                                   {"OLCT_TOP", folder.filename().string()},
                                   {"OLCT_SPEF", (folder / "tree.spef").string()},
                                   {"OLCT_NETS", nets}});
      EXPECT_EQ(run.exit_code, 0);

      // Warnings and errors
      std::vector<std::string> misses;
      for (const auto& line : run.lines) {
        if (line.find("Warning") == std::string::npos && line.find("Error") == std::string::npos) continue;
        if (std::regex_match(line, black_box)) misses.push_back(line);
        else ADD_FAILURE() << line;
      }
      if (misses.empty()) {
        EXPECT_FALSE(listed) << "no black box warning, yet " << pending_key
                             << " stands on the pending list and must be removed";
      } else {
        EXPECT_TRUE(listed) << misses.front() << " (" << pending_key << " is not on the pending list)";
        if (listed)
          for (const auto& miss : misses) std::cout << "listed miss " << pending_key << ": " << where << ": " << miss << "\n";
      }

      // Wire capacitance against the sum of the net's capacitors
      auto reported = wire_capacitance(run.lines);
      for (const auto& net : spef.nets) {
        double summed = 0;
        for (const auto& capacitor : net.capacitors) summed += capacitor.farads;
        auto found = reported.find(net.name);
        if (found == reported.end()) {
          ADD_FAILURE() << net.name << ": no wire capacitance in the report";
          continue;
        }
        for (double value : found->second)
          EXPECT_TRUE(within_tolerance(value, summed))
              << fmt::format("{}: OpenSTA {:.6g} fF, SPEF sum {:.6g} fF, {:.3f} % apart (bound 0.1 %)", net.name,
                             value * 1e15, summed * 1e15, 100 * std::fabs(value - summed) / summed);
      }
    }
  }
}

// ----------------------------------------------------------------------
// Report reading and refusals
// ----------------------------------------------------------------------

TEST(OpenSta, WireCapacitanceLinesAreRead) {
  auto found = wire_capacitance({" capacitance 1pF", "Net n_root", " Wire capacitance: 0.048535-0.048536",
                                 "Net clk", " Wire capacitance: 0.025863"});
  ASSERT_EQ(found["n_root"].size(), 2u);
  EXPECT_DOUBLE_EQ(found["n_root"][0], 0.048535e-12);
  EXPECT_DOUBLE_EQ(found["n_root"][1], 0.048536e-12);
  ASSERT_EQ(found["clk"].size(), 1u);
  EXPECT_DOUBLE_EQ(found["clk"][0], 0.025863e-12);
}

TEST(OpenSta, GarbledWireCapacitanceFails) {
  EXPECT_NONFATAL_FAILURE(wire_capacitance({" capacitance 1pF", "Net clk", " Wire capacitance: 0.02x"}), "unread");
  EXPECT_NONFATAL_FAILURE(wire_capacitance({"Net clk", " Wire capacitance: 0.025863"}), "pF units not seen");
}

TEST(OpenSta, ToleranceIsOneTenthOfAPercent) {
  EXPECT_TRUE(within_tolerance(1.0009e-15, 1e-15));
  EXPECT_TRUE(within_tolerance(0.9991e-15, 1e-15));
  EXPECT_FALSE(within_tolerance(1.0011e-15, 1e-15));
  EXPECT_FALSE(within_tolerance(0.9989e-15, 1e-15));
}

TEST(OpenSta, MissingSpefFails) {
  fs::path folder = source / "tests/cases/tree_h16";
  StaRun run = run_read_views({{"OLCT_LIBERTY", (source / "build/lib/olclocktree_hd__ss_n40C_1v44.lib").string()},
                               {"OLCT_NETLIST", (folder / "tree_hd.v").string()},
                               {"OLCT_TOP", "tree_h16"},
                               {"OLCT_SPEF", (folder / "nokit_tree.spef").string()},
                               {"OLCT_NETS", "clk"}});
  EXPECT_NE(run.exit_code, 0);
  bool named = false;
  for (const auto& line : run.lines) named |= line.find("Error") != std::string::npos &&
                                              line.find("nokit_tree.spef") != std::string::npos;
  EXPECT_TRUE(named);
}

TEST(OpenSta, UnsetNetsFail) {
  StaRun run = run_read_views({{"OLCT_LIBERTY", "x"}, {"OLCT_NETLIST", "x"}, {"OLCT_TOP", "x"}, {"OLCT_SPEF", "x"}});
  EXPECT_NE(run.exit_code, 0);
  bool named = false;
  for (const auto& line : run.lines) named |= line.find("OLCT_NETS") != std::string::npos;
  EXPECT_TRUE(named);
}
