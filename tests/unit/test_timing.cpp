// ----------------------------------------------------------------------
// test_timing.cpp: propagation, skew, insertion delay and the report
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "dcalc/stage.hpp"
#include "liberty/corner.hpp"
#include "netlist/case_tree.hpp"
#include "netlist/case.hpp"
#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "report/skew_report.hpp"
#include "support.hpp"
#include "timing/propagate.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const fs::path source = source_dir();

SinkTiming sink_of(const std::string& name, const std::string& root_edge, double delay, double period = 20e-9,
                   double duty = 0.5) {
  SinkTiming sink;
  sink.instance = name;
  sink.cell = "sky130_fd_sc_hd__dfxtp_1";
  sink.pin = "CLK";
  sink.capture_edge = "rise";
  SinkEdge capture{"rise", delay, 100e-12}, other{"fall", delay + 30e-12, 90e-12};
  sink.after_rise = root_edge == "rise" ? capture : other;
  sink.after_fall = root_edge == "rise" ? other : capture;
  assign_capture(sink, period, duty);
  return sink;
}

struct Timed {
  TimingLibraries libraries;
  ClockSettings clock;
  Spef spef;
  std::vector<KitTiming> kits;
};

// Both kits of one committed case, as the time command takes them
std::unique_ptr<Timed> time_case(const std::string& name, const PropagationOptions& options = {}) {
  auto timed = std::make_unique<Timed>();
  timed->libraries = written_libraries();
  CaseFiles files = find_case((source / "tests/cases" / name).string());
  timed->clock = read_clock(files.clock);
  timed->spef = read_spef(files.spef);
  for (const std::string kit : {"hdll", "hd"}) {
    auto tree = std::make_shared<const ClockTree>(
        load_case_tree(files, timed->clock, kit, timed->libraries.written, &timed->spef));
    timed->kits.push_back(
        propagate_tree(kit, tree, timed->spef, timed->clock, timed->libraries.written, options));
  }
  return timed;
}


// A copy of tree_h16 whose clock.toml or SPEF is changed by edit
fs::path edited_h16(const TempDir& folder, const std::function<void(const fs::path&)>& edit) {
  fs::path copy = folder / "tree_h16";
  fs::copy(source / "tests/cases/tree_h16", copy);
  edit(copy);
  return copy;
}

// A copy of tree_h16 with one clock.toml line replaced
fs::path clock_edited_h16(const TempDir& folder, const std::string& key, const std::string& line) {
  return edited_h16(folder, [&](const fs::path& case_folder) {
    std::string clock = slurp(case_folder / "clock.toml");
    std::size_t at = clock.find(key);
    clock.replace(at, clock.find('\n', at) - at, line);
    write_text(case_folder / "clock.toml", clock);
  });
}

// An output folder that holds an earlier run's report and rows
fs::path earlier_output(const TempDir& folder) {
  fs::path out = folder / "out";
  fs::create_directories(out);
  write_text(out / "skew.rpt", "an earlier run's report\n");
  write_text(out / "skew.csv", "an earlier run's rows\n");
  return out;
}

// Every ground capacitance of one D_NET, and its total, times factor
void scale_net(const fs::path& spef, const std::string& net_index, double factor) {
  std::istringstream in(slurp(spef));
  std::string text, line;
  bool inside = false, capacitors = false;
  while (std::getline(in, line)) {
    if (line.rfind("*D_NET ", 0) == 0) {
      inside = line.rfind("*D_NET " + net_index + " ", 0) == 0;
      if (inside) line = fmt::format("*D_NET {} {:.9g}", net_index, std::stod(line.substr(line.rfind(' ') + 1)) * factor);
    }
    if (line.rfind("*", 0) == 0 && line != "*CAP") capacitors = false;
    if (line == "*CAP") capacitors = inside;
    std::istringstream fields(line);
    std::string id, node, other;
    if (capacitors && (fields >> id >> node >> other) && !(fields >> other)) {
      std::size_t cut = line.rfind(' ');
      line = fmt::format("{} {:.9g}", line.substr(0, cut), std::stod(line.substr(cut + 1)) * factor);
    }
    text += line + "\n";
  }
  write_text(spef, text);
}

}  // namespace

// ----------------------------------------------------------------------
// Skew and insertion delay
// ----------------------------------------------------------------------

TEST(Skew, UnequalArrivalsInBothOrdersGiveTheSameSkewAndNames) {
  std::vector<SinkTiming> forward = {sink_of("ff_a", "rise", 700e-12), sink_of("ff_b", "rise", 640e-12),
                                     sink_of("ff_c", "rise", 655e-12)};
  std::vector<SinkTiming> backward(forward.rbegin(), forward.rend());
  for (const auto* sinks : {&forward, &backward}) {
    SkewSummary summary = summarise_skew(*sinks);
    EXPECT_NEAR(summary.skew, 60e-12, 1e-18);
    EXPECT_EQ((*sinks)[summary.latest].instance, "ff_a");
    EXPECT_EQ((*sinks)[summary.earliest].instance, "ff_b");
    EXPECT_NEAR(summary.insertion_min, 640e-12, 1e-18);
    EXPECT_NEAR(summary.insertion_max, 700e-12, 1e-18);
    EXPECT_FALSE(summary.mixed);
    ASSERT_EQ(summary.groups.size(), 1u);
    EXPECT_NEAR(summary.groups[0].skew, 60e-12, 1e-18);
    EXPECT_EQ((*sinks)[summary.groups[0].latest].instance, "ff_a");
  }
}

// Period 20 ns, duty 0.4: the falling root edge comes at 8000 ps, so a sink
// 612 ps after it captures at 8612 ps and its insertion delay stays 612 ps
TEST(Skew, FallingRootEdgeAddsItsTimeToTheCaptureTimeOnly) {
  SinkTiming sink = sink_of("ff_inv", "fall", 612e-12, 20e-9, 0.4);
  EXPECT_EQ(sink.root_edge, "fall");
  EXPECT_TRUE(sink.marked);
  EXPECT_NEAR(sink.delay, 612e-12, 1e-18);
  EXPECT_NEAR(sink.capture_time, 8612e-12, 1e-18);
  EXPECT_NEAR(sink.slew, 100e-12, 1e-18);

  SkewSummary summary = summarise_skew({sink, sink_of("ff_other", "fall", 600e-12, 20e-9, 0.4)});
  EXPECT_NEAR(summary.insertion_max, 612e-12, 1e-18);
  EXPECT_NEAR(summary.skew, 12e-12, 1e-18);
}

// Period 20 ns, duty 0.4: buffered sinks 700 and 712 ps after the rising
// edge, inverted sinks 610 and 640 ps after the falling edge at 8000 ps.
// Skew 8640 - 700 = 7940 ps, insertion 610 to 712 ps, group skews 12 and
// 30 ps. Taking the falling edge at period times (1 - duty) would give 12640.
TEST(Skew, MixedLeavesTakeSkewFromCaptureTimes) {
  std::vector<SinkTiming> sinks = {
      sink_of("ff_buf0", "rise", 700e-12, 20e-9, 0.4), sink_of("ff_inv0", "fall", 610e-12, 20e-9, 0.4),
      sink_of("ff_buf1", "rise", 712e-12, 20e-9, 0.4), sink_of("ff_inv1", "fall", 640e-12, 20e-9, 0.4)};
  for (int order = 0; order < 2; ++order) {
    SkewSummary summary = summarise_skew(sinks);
    EXPECT_NEAR(summary.skew, 7940e-12, 1e-18);
    EXPECT_EQ(sinks[summary.latest].instance, "ff_inv1");
    EXPECT_EQ(sinks[summary.earliest].instance, "ff_buf0");
    EXPECT_NEAR(summary.insertion_min, 610e-12, 1e-18);
    EXPECT_NEAR(summary.insertion_max, 712e-12, 1e-18);
    EXPECT_TRUE(summary.mixed);

    ASSERT_EQ(summary.groups.size(), 2u);
    const EdgeGroup& rise = summary.groups[0];
    const EdgeGroup& fall = summary.groups[1];
    EXPECT_EQ(rise.root_edge, "rise");
    EXPECT_EQ(rise.sinks, 2u);
    EXPECT_NEAR(rise.skew, 12e-12, 1e-18);
    EXPECT_EQ(sinks[rise.latest].instance, "ff_buf1");
    EXPECT_EQ(sinks[rise.earliest].instance, "ff_buf0");
    EXPECT_EQ(fall.root_edge, "fall");
    EXPECT_NEAR(fall.skew, 30e-12, 1e-18);
    EXPECT_EQ(sinks[fall.latest].instance, "ff_inv1");
    EXPECT_EQ(sinks[fall.earliest].instance, "ff_inv0");
    std::reverse(sinks.begin(), sinks.end());
  }
}

TEST(Skew, NoSinksIsRefused) { EXPECT_THROW(summarise_skew({}), TimingError); }

TEST(Skew, SinkWithTheSameEdgeAfterBothRootEdgesIsRefused) {
  SinkTiming sink = sink_of("ff_a", "rise", 700e-12);
  sink.after_fall.pin_edge = "rise";
  EXPECT_THROW(assign_capture(sink, 20e-9, 0.5), TimingError);
  sink.after_rise.pin_edge = sink.after_fall.pin_edge = "fall";
  EXPECT_THROW(assign_capture(sink, 20e-9, 0.5), TimingError);
}

// ----------------------------------------------------------------------
// Capture edge
// ----------------------------------------------------------------------

TEST(CaptureEdge, FromTheFlipFlopsClockedOn) {
  TempDir folder;
  std::string cells;
  for (const auto& [name, clocked_on] : std::vector<std::pair<std::string, std::string>>{
           {"ff_rise", "CLK"}, {"ff_fall", "!CLK"}, {"ff_prime", "CLK'"}, {"ff_data", "D"}})
    cells += fmt::format(
        "  cell ({}) {{\n    ff (IQ, IQN) {{ clocked_on : \"{}\"; next_state : \"D\"; }}\n"
        "    pin (CLK) {{ direction : input; clock : true; capacitance : 0.002; }}\n"
        "    pin (D) {{ direction : input; capacitance : 0.002; }}\n  }}\n",
        name, clocked_on);
  cells += "  cell (ff_none) {\n    pin (CLK) { direction : input; clock : true; }\n  }\n";
  write_text(folder / "flops.lib", "library (flops) {\n  capacitive_load_unit (1, pf);\n" + cells + "}\n");
  LibertyLibrary library = read_liberty(folder.file("flops.lib"));
  std::vector<const LibertyLibrary*> libraries = {&library};

  EXPECT_EQ(capture_edge(libraries, "ff_rise", "CLK"), "rise");
  EXPECT_EQ(capture_edge(libraries, "ff_fall", "CLK"), "fall");
  EXPECT_EQ(capture_edge(libraries, "ff_prime", "CLK"), "fall");
  EXPECT_THROW(capture_edge(libraries, "ff_data", "CLK"), TimingError);
  EXPECT_THROW(capture_edge(libraries, "ff_none", "CLK"), TimingError);
  EXPECT_THROW(capture_edge(libraries, "ff_missing", "CLK"), TimingError);
}

// ----------------------------------------------------------------------
// Propagation
// ----------------------------------------------------------------------

// A sink's delay is the root net's delay to its leaf's input plus the leaf
// stage's delay to the sink, and the leaf is driven at the slew there
TEST(Propagation, SinkDelayIsTheSumOfItsStages) {
  auto timed = time_case("tree_h16");
  for (const KitTiming& kit : timed->kits) {
    const ClockTree& tree = *kit.tree;
    ASSERT_EQ(kit.sinks.size(), 16u);
    for (const auto* stages : {&kit.after_rise, &kit.after_fall}) {
      for (std::size_t index = 0; index < tree.stages.size(); ++index) {
        const TreeStage& stage = tree.stages[index];
        if (stage.level != 2) continue;
        const StageTiming& root = stages->at(std::size_t(stage.parent));
        const StageTiming& leaf = stages->at(index);
        double to_input = 0, slew = 0;
        for (const LoadTiming& load : root.loads)
          if (load.load->instance == stage.driver_instance) to_input = load.delay, slew = load.slew;
        const StageTiming& port = stages->at(std::size_t(root.stage->parent));
        double to_root = 0;
        for (const LoadTiming& load : port.loads)
          if (load.load->instance == root.stage->driver_instance) to_root = load.delay;
        ASSERT_GT(to_input, 0);
        EXPECT_DOUBLE_EQ(leaf.input_slew, slew);
        for (const LoadTiming& load : leaf.loads)
          for (const SinkTiming& sink : kit.sinks)
            if (sink.instance == load.load->instance) {
              const SinkEdge& edge = stages == &kit.after_rise ? sink.after_rise : sink.after_fall;
              EXPECT_NEAR(edge.delay, to_root + to_input + load.delay, 1e-18) << kit.kit << " " << sink.instance;
              EXPECT_EQ(edge.slew, load.slew);
            }
      }
    }
  }
}

TEST(Propagation, InvertingLeavesCaptureFromTheFallingRootEdge) {
  auto timed = time_case("tree_mixed_leaves");
  for (const KitTiming& kit : timed->kits) {
    std::size_t marked = 0;
    for (const SinkTiming& sink : kit.sinks) {
      bool inverted = false;
      for (const TreeStage& stage : kit.tree->stages)
        for (const TreeLoad& load : stage.loads)
          if (load.instance == sink.instance) inverted = stage.driver_cell.find("clkinv") != std::string::npos;
      EXPECT_EQ(sink.marked, inverted) << kit.kit << " " << sink.instance;
      EXPECT_EQ(sink.after_rise.pin_edge, inverted ? "fall" : "rise");
      marked += sink.marked;
    }
    EXPECT_EQ(marked, 8u) << kit.kit;
    EXPECT_TRUE(kit.summary.mixed);
    EXPECT_GT(kit.summary.skew, timed->clock.period * timed->clock.duty - kit.summary.insertion_max);
    EXPECT_LT(kit.summary.insertion_max, 0.2 * timed->clock.period * timed->clock.duty) << kit.kit;
  }
}

// clkinv_4 root over clkbuf_2 leaves at a 20 ns period: every sink
// captures from the falling root edge, and neither insertion delay nor
// skew holds its 10 ns
TEST(Propagation, InvertedRootHoldsNoHalfPeriod) {
  auto timed = time_case("tree_inverted_root");
  double half = timed->clock.period * timed->clock.duty;
  ASSERT_DOUBLE_EQ(half, 10e-9);
  for (const KitTiming& kit : timed->kits) {
    double least = 1, most = 0;
    for (const SinkTiming& sink : kit.sinks) {
      EXPECT_TRUE(sink.marked) << kit.kit << " " << sink.instance;
      EXPECT_EQ(sink.root_edge, "fall");
      EXPECT_EQ(sink.delay, sink.after_fall.delay);
      EXPECT_NEAR(sink.capture_time, sink.delay + half, 1e-18);
      least = std::min(least, sink.after_fall.delay);
      most = std::max(most, sink.after_fall.delay);
    }
    EXPECT_FALSE(kit.summary.mixed);
    EXPECT_EQ(kit.summary.insertion_min, least) << kit.kit;
    EXPECT_EQ(kit.summary.insertion_max, most) << kit.kit;
    EXPECT_LT(kit.summary.insertion_max, 3e-9) << kit.kit;
    EXPECT_NEAR(kit.summary.skew, most - least, 1e-18) << kit.kit;
    EXPECT_GT(kit.summary.skew, 2e-12) << kit.kit;
  }
}

TEST(Propagation, OneProgressLinePerLevelAndRootEdge) {
  std::vector<std::string> lines;
  PropagationOptions options;
  options.progress = [&](const std::string& line) { lines.push_back(line); };
  time_case("tree_h16", options);
  ASSERT_EQ(lines.size(), 12u);  // 3 levels, 2 root edges, 2 kits
  EXPECT_EQ(lines.front(), "hdll root rise: level 0 timed, 1 of 6 stages");
  EXPECT_EQ(lines[2], "hdll root rise: level 2 timed, 6 of 6 stages");
}

// ----------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------

TEST(Report, RowsOfBothKitsSideBySide) {
  auto timed = time_case("tree_mixed_leaves");
  ReportHeader header;
  header.case_folder = "tests/cases/tree_mixed_leaves";
  header.corner = "ss_n40C_1v44";
  header.command = "olclocktree time tests/cases/tree_mixed_leaves";
  header.clock = timed->clock;
  std::string report = skew_report_text(header, timed->kits);
  std::string csv = skew_csv_text(timed->clock, timed->kits);

  for (const SinkTiming& sink : timed->kits.front().sinks) {
    EXPECT_TRUE(contains(report, "\n" + sink.instance + " ")) << sink.instance;
    EXPECT_TRUE(contains(csv, "\n" + sink.instance + ",CLK,")) << sink.instance;
  }
  EXPECT_TRUE(contains(report, "| fall*"));
  EXPECT_TRUE(contains(report, "hdll: the sinks capture on both root edges"));
  for (const KitTiming& kit : timed->kits)
    for (const EdgeGroup& group : kit.summary.groups)
      EXPECT_TRUE(contains(report, fmt::format("{:<6} {:<10} {:>6} {:>10.2f}", kit.kit, group.root_edge, group.sinks,
                                               group.skew * 1e12)))
          << kit.kit << " " << group.root_edge;
  EXPECT_EQ(std::count(csv.begin(), csv.end(), '\n'), 17);
  for (const std::string& line : lines_of(csv)) EXPECT_EQ(std::count(line.begin(), line.end(), ','), 25) << line;
  EXPECT_TRUE(contains(csv, ",hd_high_ps,hd_duty_pct\n")) << csv;
  EXPECT_TRUE(contains(report, "least high time")) << report;
  for (const KitTiming& kit : timed->kits) {
    const SinkTiming& latest = kit.sinks[kit.summary.latest];
    EXPECT_TRUE(contains(report, fmt::format("{:<6} {:>10.2f}", kit.kit, kit.summary.skew * 1e12)));
    EXPECT_TRUE(contains(report, latest.instance + ":CLK")) << kit.kit;
  }
}

TEST(Report, KitsWithDifferentSinksAreRefused) {
  auto timed = time_case("tree_h16");
  timed->kits[1].sinks[3].instance = "ff_elsewhere";
  ReportHeader header;
  header.clock = timed->clock;
  EXPECT_THROW(skew_report_text(header, timed->kits), TimingError);
  EXPECT_THROW(skew_csv_text(timed->clock, timed->kits), TimingError);
  timed->kits[1].sinks.pop_back();
  EXPECT_THROW(skew_csv_text(timed->clock, timed->kits), TimingError);
}

TEST(Report, EscapedNamesAreQuotedInTheCsv) {
  KitTiming kit;
  kit.kit = "hd";
  kit.sinks = {sink_of("\\dpath.a_reg.out[0],x ", "rise", 700e-12)};
  kit.summary = summarise_skew(kit.sinks);
  ClockSettings clock;
  clock.period = 20e-9;
  std::string csv = skew_csv_text(clock, {kit});
  EXPECT_TRUE(contains(csv, "\n\"\\dpath.a_reg.out[0],x \",CLK,rise,0,700.000,")) << csv;
}

// ----------------------------------------------------------------------
// time command
// ----------------------------------------------------------------------

TEST(TimeCommand, WritesTheReportAndCsv) {
  TempDir folder;
  std::string output;
  ASSERT_EQ(olclocktree("time tests/cases/tree_h16 --out " + folder.str(), folder, output), 0) << output;
  std::string report = slurp(folder / "skew.rpt");
  EXPECT_TRUE(contains(report, "olclocktree skew report")) << report;
  EXPECT_TRUE(contains(report, "| hdll ")) << report;
  EXPECT_TRUE(contains(report, "| hd ")) << report;
  EXPECT_EQ(std::count(report.begin(), report.end(), '\n') > 16, true);
  EXPECT_TRUE(fs::exists(folder / "skew.csv"));
}

// A root slew of 6 ns lies past the last slew index (5 ns) of clkbuf_8
TEST(TimeCommand, RootSlewPastTheTableStopsWithNoReport) {
  TempDir folder;
  fs::path copy = clock_edited_h16(folder, "root_slew_ns", "root_slew_ns = 6.0");
  fs::path out = earlier_output(folder);
  std::string output;
  EXPECT_NE(olclocktree(fmt::format("time {} --out {}", copy.string(), out.string()), folder, output), 0) << output;
  EXPECT_TRUE(contains(output, "stage n_root (root sky130_fd_sc_hdll__clkbuf_8)")) << output;
  EXPECT_TRUE(contains(output, "slew 6")) << output;
  EXPECT_TRUE(contains(output, "outside the table")) << output;
  EXPECT_FALSE(fs::exists(out / "skew.rpt"));
  EXPECT_FALSE(fs::exists(out / "skew.csv"));
}

// The last slew index (5 ns) is inside the table, so the case is timed
TEST(TimeCommand, RootSlewAtTheLastIndexIsTimed) {
  TempDir folder;
  fs::path copy = clock_edited_h16(folder, "root_slew_ns", "root_slew_ns = 5.0");
  std::string output;
  EXPECT_EQ(olclocktree(fmt::format("time {} --out {}", copy.string(), (folder / "out").string()), folder, output), 0)
      << output;
  EXPECT_TRUE(fs::exists(folder / "out/skew.rpt"));
}

// At a 2 ns period the leaf edges (about 1.1 ns of delay and slew from the
// leaf's input) do not end within the 1 ns half period
TEST(TimeCommand, HalfPeriodShorterThanAStageEdgeStops) {
  TempDir folder;
  fs::path copy = clock_edited_h16(folder, "period_ns", "period_ns = 2.0");
  fs::path out = folder / "out";
  std::string output;
  EXPECT_NE(olclocktree(fmt::format("time {} --out {}", copy.string(), out.string()), folder, output), 0) << output;
  EXPECT_TRUE(contains(output, "not within the shorter half period of 1000.0 ps")) << output;
  EXPECT_TRUE(contains(output, "stage n_leaf")) << output;
  EXPECT_FALSE(fs::exists(out / "skew.rpt"));
}

// leaf0's net at 100 times its capacitance loads clkbuf_2 past its last load
// index. Such a net breaks the layer rule, so the route file is removed and
// the rule left out.
TEST(TimeCommand, BranchPastTheTableStopsWithNoReport) {
  TempDir folder;
  fs::path copy = edited_h16(folder, [](const fs::path& case_folder) {
    scale_net(case_folder / "tree.spef", "*3", 100);
    fs::remove(case_folder / "tree.route");
  });
  ASSERT_TRUE(contains(slurp(copy / "tree.spef"), "\n1 *3:1 0.200834\n"));
  fs::path out = folder / "out";
  std::string output;
  EXPECT_NE(olclocktree(fmt::format("time {} --out {}", copy.string(), out.string()), folder, output), 0) << output;
  EXPECT_TRUE(contains(output, "layer rule not run")) << output;
  EXPECT_TRUE(contains(output, "stage n_leaf0 (leaf0 sky130_fd_sc_hdll__clkbuf_2)")) << output;
  EXPECT_TRUE(contains(output, "outside the table")) << output;
  EXPECT_FALSE(fs::exists(out / "skew.rpt"));
  EXPECT_FALSE(fs::exists(out / "skew.csv"));
}

// Each way the case lookup can fail removes the earlier run's report first
TEST(TimeCommand, FailedCaseLookupLeavesNoEarlierReport) {
  const std::vector<std::pair<std::string, std::function<void(const fs::path&)>>> faults = {
      {"no folder", [](const fs::path& copy) { fs::remove_all(copy); }},
      {"no SPEF", [](const fs::path& copy) { fs::remove(copy / "tree.spef"); }},
      {"two SPEFs", [](const fs::path& copy) { fs::copy_file(copy / "tree.spef", copy / "other.spef"); }},
      {"no clock.toml", [](const fs::path& copy) { fs::remove(copy / "clock.toml"); }},
  };
  for (const auto& [name, edit] : faults) {
    TempDir folder;
    fs::path copy = edited_h16(folder, edit);
    fs::path out = earlier_output(folder);
    std::string output;
    EXPECT_NE(olclocktree(fmt::format("time {} --out {}", copy.string(), out.string()), folder, output), 0)
        << name << "\n" << output;
    EXPECT_TRUE(contains(output, copy.string())) << name << "\n" << output;
    EXPECT_FALSE(fs::exists(out / "skew.rpt")) << name;
    EXPECT_FALSE(fs::exists(out / "skew.csv")) << name;
  }
}

// SPEF faults that check finds are not timed
TEST(TimeCommand, SpefThatFailsTheRcCheckIsNotTimed) {
  const std::vector<std::pair<std::string, std::pair<std::string, std::string>>> faults = {
      {"total 9.2 % off", {"*D_NET *3 0.0204856", "*D_NET *3 0.0223703"}},
      {"second driver", {"*I *13:CLK I *C 140.071 386.383", "*I *13:CLK O *C 140.071 386.383"}},
      {"repeated resistor id", {"2 *3:1 *3:2 21.1600", "1 *3:1 *3:2 21.1600"}},
      {"lost *CAP line", {"\n2 *3:2 0.00200834\n", "\n"}},
  };
  for (const auto& [name, edit] : faults) {
    TempDir folder;
    fs::path copy = edited_h16(folder, [&, &edit = edit](const fs::path& case_folder) {
      std::string spef = slurp(case_folder / "tree.spef");
      std::size_t at = spef.find(edit.first);
      ASSERT_NE(at, std::string::npos) << edit.first;
      spef.replace(at, edit.first.size(), edit.second);
      write_text(case_folder / "tree.spef", spef);
    });
    fs::path out = earlier_output(folder);
    std::string output;
    EXPECT_NE(olclocktree(fmt::format("time {} --out {}", copy.string(), out.string()), folder, output), 0)
        << name << "\n" << output;
    EXPECT_TRUE(contains(output, "RC check FAIL")) << name << "\n" << output;
    EXPECT_TRUE(contains(output, (copy / "tree.spef").string() + ": the RC checks failed")) << name << "\n" << output;
    EXPECT_FALSE(fs::exists(out / "skew.rpt")) << name;
  }
}

// Without a route file the layer rule is left out, and both the console and
// the report say so
TEST(TimeCommand, LayerRuleLeftOutWithoutARouteFile) {
  TempDir folder;
  fs::path copy = edited_h16(folder, [](const fs::path& case_folder) { fs::remove(case_folder / "tree.route"); });
  fs::path out = folder / "out";
  std::string output;
  ASSERT_EQ(olclocktree(fmt::format("time {} --out {}", copy.string(), out.string()), folder, output), 0) << output;
  const std::string line = "RC check PASS on 6 clock nets, layer rule not run: no route file beside " +
                           (copy / "tree.spef").string();
  EXPECT_TRUE(contains(output, line)) << output;
  EXPECT_TRUE(contains(slurp(out / "skew.rpt"), line));

  ASSERT_EQ(olclocktree(fmt::format("time tests/cases/tree_h16 --out {}", out.string()), folder, output), 0) << output;
  EXPECT_TRUE(contains(slurp(out / "skew.rpt"), "RC check PASS on 6 clock nets, layer rule run with tests/cases/tree_h16/tree.route"));
}

// An infinite period stops the run at clock.toml's line; a finite one of
// 1 s is timed
TEST(TimeCommand, InfinitePeriodIsRefusedAndFiniteIsTimed) {
  TempDir folder;
  fs::path copy = clock_edited_h16(folder, "period_ns", "period_ns = inf");
  fs::path out = earlier_output(folder);
  std::string output;
  EXPECT_NE(olclocktree(fmt::format("time {} --out {}", copy.string(), out.string()), folder, output), 0) << output;
  EXPECT_TRUE(contains(output, (copy / "clock.toml").string() + ":4: key period_ns is inf, not a finite number"))
      << output;
  EXPECT_FALSE(fs::exists(out / "skew.rpt"));

  TempDir finite;
  copy = clock_edited_h16(finite, "period_ns", "period_ns = 1e9");
  EXPECT_EQ(olclocktree(fmt::format("time {} --out {}", copy.string(), (finite / "out").string()), finite, output), 0)
      << output;
  EXPECT_FALSE(contains(slurp(finite / "out/skew.rpt"), "nan"));
}

// clock.toml names the root port, so a port that the netlist lacks is
// reported against clock.toml's line
TEST(TimeCommand, RootPortThatIsNoPortNamesClockToml) {
  TempDir folder;
  fs::path copy = clock_edited_h16(folder, "root_port", "root_port    = \"clk_in\"");
  std::string output;
  EXPECT_NE(olclocktree(fmt::format("time {} --out {}", copy.string(), (folder / "out").string()), folder, output), 0);
  EXPECT_TRUE(contains(output, (copy / "clock.toml").string() + ":2: root_port clk_in is not a port of module")) << output;
}

// hd's netlist with one flip-flop fewer than hdll's
TEST(TimeCommand, KitNetlistsWithDifferentSinksNameFileAndSink) {
  TempDir folder;
  fs::path copy = edited_h16(folder, [](const fs::path& case_folder) {
    std::string netlist = slurp(case_folder / "tree_hd.v");
    std::size_t at = netlist.find("  sky130_fd_sc_hd__dfxtp_1 ff15 (");
    ASSERT_NE(at, std::string::npos);
    netlist.erase(at, netlist.find(");\n", at) + 3 - at);
    write_text(case_folder / "tree_hd.v", netlist);
  });
  std::string output;
  EXPECT_NE(olclocktree(fmt::format("time {} --out {}", copy.string(), (folder / "out").string()), folder, output), 0);
  EXPECT_TRUE(contains(output, (copy / "tree_hdll.v").string() + ": sink ff15:CLK is on the clock tree, but not on the tree of " +
                                   (copy / "tree_hd.v").string() + " (16 and 15 sinks)"))
      << output;
}

// ----------------------------------------------------------------------
// reduce command
// ----------------------------------------------------------------------

TEST(ReduceCommand, SlewNotAboveZeroIsRefused) {
  for (const std::string slew : {"-1", "0", "nan", "inf"}) {
    TempDir folder;
    std::string output;
    EXPECT_NE(olclocktree("reduce tests/cases/tree_h16 --slew " + slew, folder, output), 0) << slew << "\n" << output;
    EXPECT_TRUE(contains(output, "is not a slew above 0 ns")) << slew << "\n" << output;
  }
  TempDir folder;
  std::string output;
  EXPECT_EQ(olclocktree("reduce tests/cases/tree_h16 --kit hd --slew 0.01", folder, output), 0) << output;
  EXPECT_TRUE(contains(output, "input slew 10.0 ps at every driver input")) << output;
}

TEST(ReduceCommand, ZeroOhmResistorIsRefusedByTheRcCheck) {
  TempDir folder;
  fs::path copy = edited_h16(folder, [](const fs::path& case_folder) {
    std::string spef = slurp(case_folder / "tree.spef");
    const std::string resistor = "\n2 *3:1 *3:2 21.1600\n";
    spef.replace(spef.find(resistor), resistor.size(), "\n2 *3:1 *3:2 0\n");
    write_text(case_folder / "tree.spef", spef);
  });
  std::string output;
  EXPECT_NE(olclocktree("reduce " + copy.string(), folder, output), 0) << output;
  EXPECT_TRUE(contains(output, (copy / "tree.spef").string() + ":304: values  n_leaf0  resistor 2 (n_leaf0:1 n_leaf0:2)  0 ohm is below the floor of 1e-06 ohm")) << output;
  EXPECT_TRUE(contains(output, (copy / "tree.spef").string() + ": the RC checks failed")) << output;
}
