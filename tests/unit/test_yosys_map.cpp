// ----------------------------------------------------------------------
// test_yosys_map.cpp: Yosys mapping of a gated Johnson counter
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/reader.hpp"
#include "netlist/verilog.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const fs::path source         = source_dir();
const fs::path script         = source / "tests/synth/map.tcl";
const fs::path structure_hd   = source / "tests/cases/synth/structure_hd.lib";
const fs::path structure_hdll = source / "tests/cases/synth/structure_hdll.lib";
const fs::path written_hd     = source / "build/lib/olclocktree_hd__ss_n40C_1v44.lib";
const fs::path written_hdll   = source / "build/lib/olclocktree_hdll__ss_n40C_1v44.lib";

const std::vector<std::string> clock_cells = {"clkbuf_2", "clkbuf_8", "clkinv_4", "buf_4", "nand2_1"};
const std::string flip_flop                = "sky130_fd_sc_hd__dfxtp_1";
const int counter_bits                     = 8;
const int johnson_states                   = 2 * counter_bits;

struct MapResult {
  std::map<std::string, int> cells;  // cell type, instance count
  std::vector<std::string> states;   // count values of the free-running trace
  std::vector<std::string> problems;
  std::string log;
};

bool on_path(const std::string& tool) { return std::system(("command -v " + tool + " > /dev/null 2>&1").c_str()) == 0; }

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines) text += line + "\n";
  return text;
}

// ----------------------------------------------------------------------
// Cell sources
// ----------------------------------------------------------------------

// Flip-flops must come from the flop library and all other cells from the
// logic library. For hd both are the same file.
std::vector<std::string> check_cells(const VerilogModule& netlist, const LibertyLibrary& logic,
                                     const LibertyLibrary& flop) {
  std::vector<std::string> problems;
  for (const auto& instance : netlist.instances) {
    const std::string where = fmt::format("{}:{}: {} ({})", netlist.path, instance.line, instance.name, instance.cell);
    if (!instance.cell.empty() && instance.cell[0] == '$') {
      problems.push_back(where + " is left unmapped");
      continue;
    }
    const LibertyCell* from_flop = flop.find_cell(instance.cell);
    const LibertyCell* from_logic = logic.find_cell(instance.cell);
    if (from_flop && from_flop->sequential) continue;
    if (from_logic && !from_logic->sequential) continue;
    if (from_logic) problems.push_back(where + " is a flip-flop from the logic library " + logic.path);
    else if (from_flop) problems.push_back(where + " is logic from the flop library " + flop.path);
    else problems.push_back(where + " is in neither " + logic.path + " nor " + flop.path);
  }
  return problems;
}

std::vector<std::string> missing_cells(const LibertyLibrary& library, const std::vector<std::string>& names) {
  std::vector<std::string> problems;
  for (const auto& name : names)
    if (!library.find_cell(name)) problems.push_back(fmt::format("{} lacks {}", library.path, name));
  return problems;
}

// ----------------------------------------------------------------------
// Free-running trace
// ----------------------------------------------------------------------

// Values of the top-level count bus in a VCD written by yosys sim, in the
// order of their changes, undefined values dropped
std::vector<std::string> read_count_trace(const fs::path& path, std::vector<std::string>& problems) {
  std::vector<std::string> values;
  std::ifstream in(path);
  if (!in) {
    problems.push_back(path.string() + " is missing");
    return values;
  }
  std::string id, line;
  bool header = true;
  for (int number = 1; std::getline(in, line); ++number) {
    std::istringstream stream(line);
    std::vector<std::string> word;
    for (std::string token; stream >> token;) word.push_back(token);
    if (word.empty()) continue;
    if (header) {
      if (word[0] == "$var" && word.size() >= 5 && word[4] == "count" && word[2] == std::to_string(counter_bits))
        id = word[3];
      if (word[0] == "$enddefinitions") header = false;
      continue;
    }
    if (word[0][0] == '#' || word[0][0] == '$') continue;
    if (word.size() != 2 || word[0][0] != 'b') {
      problems.push_back(fmt::format("{}:{}: unread line '{}'", path.string(), number, line));
      continue;
    }
    if (word[1] != id) continue;
    const std::string bits = word[0].substr(1);
    if (bits.find_first_not_of('x') == std::string::npos) continue;
    values.push_back(bits);
  }
  if (id.empty()) problems.push_back(path.string() + " has no " + std::to_string(counter_bits) + "-bit count");
  return values;
}

// After reset the counter must run through exactly 16 distinct states and
// then repeat them
std::vector<std::string> check_states(const std::vector<std::string>& values) {
  std::vector<std::string> problems;
  const std::size_t needed = 2 * johnson_states + 1;
  if (values.size() < needed) {
    problems.push_back(fmt::format("trace holds {} count values, {} needed", values.size(), needed));
    return problems;
  }
  if (values[0] != std::string(counter_bits, '0')) problems.push_back("the count after reset is " + values[0]);
  for (const auto& value : values)
    if (value.size() != static_cast<std::size_t>(counter_bits) || value.find_first_not_of("01") != std::string::npos)
      problems.push_back("count value " + value + " is not " + std::to_string(counter_bits) + " defined bits");
  std::set<std::string> distinct(values.begin(), values.begin() + johnson_states);
  if (distinct.size() != static_cast<std::size_t>(johnson_states))
    problems.push_back(fmt::format("the first {} counts hold {} distinct states", johnson_states, distinct.size()));
  for (std::size_t i = johnson_states; i < values.size(); ++i)
    if (values[i] != values[i - johnson_states])
      problems.push_back(fmt::format("count {} is {}, not {} as {} counts before", i, values[i],
                                     values[i - johnson_states], johnson_states));
  return problems;
}

// ----------------------------------------------------------------------
// Yosys run
// ----------------------------------------------------------------------

MapResult map_counter(const TempDir& dir, const fs::path& logic_path, const fs::path& flop_path) {
  MapResult result;
  auto& problems = result.problems;

  // Libraries
  LibertyLibrary logic, flop;
  for (const auto& [path, library] : {std::pair{logic_path, &logic}, std::pair{flop_path, &flop}}) {
    if (!fs::is_regular_file(path)) {
      problems.push_back(path.string() + " is missing");
      continue;
    }
    try {
      *library = read_liberty(path.string());
    } catch (const LibertyError& error) {
      problems.push_back(error.what());
    }
  }
  if (!problems.empty()) return result;

  // Mapping run
  if (!on_path("yosys")) {
    problems.push_back("yosys is not on PATH");
    return result;
  }
  const fs::path netlist_path = dir / "mapped.v";
  const fs::path trace_path = dir / "free_run.vcd";
  const std::string command = fmt::format(
      "cd '{}' && OLCT_LOGIC_LIB='{}' OLCT_FLOP_LIB='{}' OLCT_NETLIST='{}' OLCT_TRACE='{}' yosys -c '{}'", dir.str(),
      logic_path.string(), flop_path.string(), netlist_path.string(), trace_path.string(), script.string());
  const int exit_code = run_command(command, dir / "yosys.log", result.log);
  if (exit_code != 0) problems.push_back(fmt::format("yosys exited with {}", exit_code));
  std::istringstream lines(result.log);
  for (std::string line; std::getline(lines, line);) {
    std::string lower = line;
    for (auto& c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (contains(lower, "error")) problems.push_back("yosys printed: " + line);
  }
  if (!contains(result.log, "Equivalence successfully proven!"))
    problems.push_back("the mapped netlist was not proven equal to the RTL");
  if (exit_code != 0) return result;

  // Mapped cells
  VerilogModule netlist;
  try {
    netlist = read_verilog(netlist_path.string());
  } catch (const NetlistError& error) {
    problems.push_back(error.what());
    return result;
  }
  for (const auto& instance : netlist.instances) ++result.cells[instance.cell];
  for (const auto& problem : check_cells(netlist, logic, flop)) problems.push_back(problem);

  // State sequence
  result.states = read_count_trace(trace_path, problems);
  for (const auto& problem : check_states(result.states)) problems.push_back(problem);
  return result;
}

std::string log_tail(const std::string& log, std::size_t count = 30) {
  std::size_t at = log.size();
  for (std::size_t lines = 0; at > 0 && lines <= count;)
    if (log[--at] == '\n') ++lines;
  return log.substr(at);
}

std::string cell_counts(const MapResult& result) {
  std::string text;
  for (const auto& [cell, count] : result.cells) text += fmt::format("  {:>4}  {}\n", count, cell);
  return text;
}

// The counter needs exactly one flip-flop a bit and at least one NAND for
// the enable gate
void expect_counter(const MapResult& result, const std::string& kit) {
  EXPECT_TRUE(result.problems.empty()) << joined(result.problems) << "yosys log, last lines:\n" << log_tail(result.log);
  auto count = [&](const std::string& cell) {
    auto found = result.cells.find(cell);
    return found == result.cells.end() ? 0 : found->second;
  };
  EXPECT_EQ(count(flip_flop), counter_bits) << cell_counts(result);
  EXPECT_GT(count(fmt::format("sky130_fd_sc_{}__nand2_1", kit)), 0) << cell_counts(result);
  std::cout << cell_counts(result);
}

std::vector<std::string> kit_cells(const std::string& kit) {
  std::vector<std::string> names;
  for (const auto& cell : clock_cells) names.push_back(fmt::format("sky130_fd_sc_{}__{}", kit, cell));
  return names;
}

std::vector<std::string> library_gaps(const fs::path& path, const std::vector<std::string>& names) {
  if (!fs::is_regular_file(path)) return {path.string() + " is missing: run make run"};
  return missing_cells(read_liberty(path.string()), names);
}

}  // namespace

// ----------------------------------------------------------------------
// Structure-only libraries
// ----------------------------------------------------------------------

TEST(YosysMapStructure, HdMapsOntoOneLibrary) {
  TempDir dir;
  std::vector<std::string> wanted = kit_cells("hd");
  wanted.push_back(flip_flop);
  EXPECT_TRUE(library_gaps(structure_hd, wanted).empty()) << joined(library_gaps(structure_hd, wanted));
  expect_counter(map_counter(dir, structure_hd, structure_hd), "hd");
}

TEST(YosysMapStructure, HdllLogicWithHdFlipFlops) {
  TempDir dir;
  EXPECT_TRUE(library_gaps(structure_hdll, kit_cells("hdll")).empty());
  expect_counter(map_counter(dir, structure_hdll, structure_hd), "hdll");
}

// A NAND whose Liberty function is AND maps cleanly, so only the
// equivalence against the cell models in tests/synth/cells.v finds it
TEST(YosysMapStructure, WrongNandFunctionFailsEquivalence) {
  TempDir dir;
  std::string text = slurp(structure_hd);
  const std::string nand = R"x(function : "!(A&B)";)x";
  ASSERT_TRUE(contains(text, nand));
  text.replace(text.find(nand), nand.size(), R"x(function : "(A&B)";)x");
  write_text(dir / "wrong_nand.lib", text);
  MapResult result = map_counter(dir, dir / "wrong_nand.lib", dir / "wrong_nand.lib");
  EXPECT_TRUE(contains(joined(result.problems), "not proven equal")) << joined(result.problems);
  EXPECT_TRUE(contains(joined(result.problems), "yosys exited with 1")) << joined(result.problems);
}

TEST(YosysMapStructure, FlopLibraryWithoutFlipFlopFails) {
  TempDir dir;
  MapResult result = map_counter(dir, structure_hdll, structure_hdll);
  EXPECT_TRUE(contains(joined(result.problems), "yosys exited with 1")) << joined(result.problems);
  EXPECT_TRUE(contains(joined(result.problems), "yosys printed: ERROR")) << joined(result.problems);
}

TEST(YosysMapStructure, MissingLibraryFails) {
  TempDir dir;
  MapResult result = map_counter(dir, structure_hdll, dir / "nokit.lib");
  ASSERT_EQ(result.problems.size(), 1u) << joined(result.problems);
  EXPECT_EQ(result.problems[0], (dir / "nokit.lib").string() + " is missing");
  EXPECT_TRUE(result.log.empty());
}

TEST(YosysMapStructure, MissingYosysFails) {
  TempDir dir;
  const std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
  ::setenv("PATH", dir.str().c_str(), 1);
  MapResult result = map_counter(dir, structure_hd, structure_hd);
  ::setenv("PATH", path.c_str(), 1);
  ASSERT_EQ(result.problems.size(), 1u) << joined(result.problems);
  EXPECT_EQ(result.problems[0], "yosys is not on PATH");
}

TEST(YosysMapStructure, GarbledLibraryFailsWithLine) {
  TempDir dir;
  write_text(dir / "garbled.lib", "library (nokit) {\n  cell (nokit_cell) {\n    area : 1.0;\n");
  MapResult result = map_counter(dir, dir / "garbled.lib", structure_hd);
  ASSERT_EQ(result.problems.size(), 1u) << joined(result.problems);
  EXPECT_TRUE(contains(result.problems[0], (dir / "garbled.lib").string() + ":")) << result.problems[0];
}

TEST(YosysMapStructure, LibraryGapsNameEachMissingCell) {
  std::vector<std::string> gaps = library_gaps(structure_hdll, {"sky130_fd_sc_hdll__nand2_1", "nokit_cell"});
  ASSERT_EQ(gaps.size(), 1u) << joined(gaps);
  EXPECT_EQ(gaps[0], structure_hdll.string() + " lacks nokit_cell");
}

// ----------------------------------------------------------------------
// Cell source check
// ----------------------------------------------------------------------

namespace {

// One module with the given instances, every one driving its own net
std::string netlist_text(const std::vector<std::pair<std::string, std::string>>& instances) {
  std::string text = "module johnson_counter(clk);\n  input clk;\n  wire clk;\n";
  for (std::size_t i = 0; i < instances.size(); ++i) text += fmt::format("  wire n{};\n", i);
  for (std::size_t i = 0; i < instances.size(); ++i)
    text += fmt::format("  {} {} (.{}(clk), .{}(n{}));\n", instances[i].first, "u" + std::to_string(i),
                        instances[i].second == "dff" ? "CLK" : "A", instances[i].second == "dff" ? "Q" : "Y", i);
  return text + "endmodule\n";
}

std::vector<std::string> check_text(const TempDir& dir, const std::vector<std::pair<std::string, std::string>>& instances) {
  write_text(dir / "netlist.v", netlist_text(instances));
  return check_cells(read_verilog((dir / "netlist.v").string()), read_liberty(structure_hdll.string()),
                     read_liberty(structure_hd.string()));
}

}  // namespace

TEST(YosysMapCells, AcceptsHdllLogicAndHdFlipFlop) {
  TempDir dir;
  auto problems = check_text(dir, {{"sky130_fd_sc_hdll__nand2_1", "gate"},
                                   {"sky130_fd_sc_hdll__clkinv_4", "gate"},
                                   {"sky130_fd_sc_hd__dfxtp_1", "dff"}});
  EXPECT_TRUE(problems.empty()) << joined(problems);
}

TEST(YosysMapCells, RejectsUnmappedCells) {
  TempDir dir;
  auto problems = check_text(dir, {{"\\$_NAND_ ", "gate"}, {"\\$_DFF_P_ ", "dff"}});
  ASSERT_EQ(problems.size(), 2u) << joined(problems);
  EXPECT_TRUE(contains(problems[0], "netlist.v:6: u0 ($_NAND_) is left unmapped")) << problems[0];
  EXPECT_TRUE(contains(problems[1], "netlist.v:7: u1 ($_DFF_P_) is left unmapped")) << problems[1];
}

TEST(YosysMapCells, RejectsLogicFromTheFlopLibrary) {
  TempDir dir;
  auto problems = check_text(dir, {{"sky130_fd_sc_hd__nand2_1", "gate"}});
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_TRUE(contains(problems[0], "is logic from the flop library")) << problems[0];
}

TEST(YosysMapCells, RejectsFlipFlopFromTheLogicLibrary) {
  TempDir dir;
  write_text(dir / "netlist.v", netlist_text({{"sky130_fd_sc_hd__dfxtp_1", "dff"}}));
  auto problems = check_cells(read_verilog((dir / "netlist.v").string()), read_liberty(structure_hd.string()),
                              read_liberty(structure_hdll.string()));
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_TRUE(contains(problems[0], "is a flip-flop from the logic library")) << problems[0];
}

TEST(YosysMapCells, RejectsCellOfNeitherLibrary) {
  TempDir dir;
  auto problems = check_text(dir, {{"nokit_cell", "gate"}});
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_TRUE(contains(problems[0], "u0 (nokit_cell) is in neither")) << problems[0];
}

// ----------------------------------------------------------------------
// Trace reader and state check
// ----------------------------------------------------------------------

namespace {

// Johnson sequence from reset, repeated for the given number of counts
std::vector<std::string> johnson_sequence(std::size_t counts) {
  std::vector<std::string> values;
  std::string state(counter_bits, '0');
  for (std::size_t i = 0; i < counts; ++i) {
    values.push_back(state);
    state = state.substr(1) + (state[0] == '0' ? '1' : '0');
  }
  return values;
}

std::string trace_text(const std::vector<std::string>& values) {
  std::string text = "$scope module free_run $end\n$var wire 8 n6 count [7:0] $end\n$upscope $end\n$enddefinitions $end\n";
  text += "#0\nbxxxxxxxx n6\n";
  for (std::size_t i = 0; i < values.size(); ++i) text += fmt::format("#{}\nb{} n6\nb1 n8\n", 10 * (i + 1), values[i]);
  return text;
}

}  // namespace

TEST(YosysMapTrace, ReadsTheCountBus) {
  TempDir dir;
  write_text(dir / "trace.vcd", trace_text(johnson_sequence(33)));
  std::vector<std::string> problems;
  std::vector<std::string> values = read_count_trace(dir / "trace.vcd", problems);
  EXPECT_TRUE(problems.empty()) << joined(problems);
  EXPECT_EQ(values, johnson_sequence(33));
  EXPECT_TRUE(check_states(values).empty()) << joined(check_states(values));
}

TEST(YosysMapTrace, NeedsTwoFullPeriods) {
  EXPECT_TRUE(check_states(johnson_sequence(33)).empty());
  std::vector<std::string> problems = check_states(johnson_sequence(32));
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_EQ(problems[0], "trace holds 32 count values, 33 needed");
}

TEST(YosysMapTrace, RejectsAShortCycle) {
  std::vector<std::string> values = johnson_sequence(33);
  values[15] = values[1];
  std::vector<std::string> problems = check_states(values);
  ASSERT_FALSE(problems.empty());
  EXPECT_EQ(problems[0], "the first 16 counts hold 15 distinct states");
}

TEST(YosysMapTrace, RejectsAWrongResetValue) {
  std::vector<std::string> values = johnson_sequence(34);
  values.erase(values.begin());
  EXPECT_TRUE(contains(joined(check_states(values)), "the count after reset is 00000001")) << joined(check_states(values));
}

TEST(YosysMapTrace, GarbledOrMissingTraceFails) {
  TempDir dir;
  std::vector<std::string> problems;
  read_count_trace(dir / "none.vcd", problems);
  ASSERT_EQ(problems.size(), 1u);
  EXPECT_EQ(problems[0], (dir / "none.vcd").string() + " is missing");

  problems.clear();
  write_text(dir / "garbled.vcd", trace_text(johnson_sequence(2)) + "b0000 n6 extra\n");
  read_count_trace(dir / "garbled.vcd", problems);
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_EQ(problems[0], (dir / "garbled.vcd").string() + ":13: unread line 'b0000 n6 extra'");

  problems.clear();
  write_text(dir / "no_count.vcd", "$var wire 8 n6 other [7:0] $end\n$enddefinitions $end\n#0\nb00000000 n6\n");
  read_count_trace(dir / "no_count.vcd", problems);
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_EQ(problems[0], (dir / "no_count.vcd").string() + " has no 8-bit count");
}

// ----------------------------------------------------------------------
// Written libraries (after make run)
// ----------------------------------------------------------------------

TEST(YosysMapWritten, HdMapsOntoOneLibrary) {
  TempDir dir;
  std::vector<std::string> wanted = kit_cells("hd");
  wanted.push_back(flip_flop);
  EXPECT_TRUE(library_gaps(written_hd, wanted).empty()) << joined(library_gaps(written_hd, wanted));
  expect_counter(map_counter(dir, written_hd, written_hd), "hd");
}

TEST(YosysMapWritten, HdllLogicWithHdFlipFlops) {
  TempDir dir;
  EXPECT_TRUE(library_gaps(written_hdll, kit_cells("hdll")).empty()) << joined(library_gaps(written_hdll, kit_cells("hdll")));
  EXPECT_TRUE(library_gaps(written_hd, {flip_flop}).empty()) << joined(library_gaps(written_hd, {flip_flop}));
  expect_counter(map_counter(dir, written_hdll, written_hd), "hdll");
}
