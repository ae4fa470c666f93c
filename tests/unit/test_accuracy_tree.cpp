// ----------------------------------------------------------------------
// test_accuracy_tree.cpp: whole trees against their transistor-level runs
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "dcalc/stage.hpp"
#include "liberty/corner.hpp"
#include "netlist/case_tree.hpp"
#include "netlist/case.hpp"
#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "reference/tree_bench.hpp"
#include "spice/cache.hpp"
#include "support.hpp"
#include "timing/propagate.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const fs::path source = source_dir();

// One case in one kit, timed and simulated whole
struct TreeCase {
  std::string name;
  ClockSettings clock;
  KitTiming timing;
  TreeBenchResult bench;
};

// The reference's figures for one sink, formed here from the bench alone
struct ReferenceSink {
  std::string node;
  std::string root_edge;
  double delay = 0;
  double slew = 0;
  double capture_time = 0;
};

std::vector<TreeCase> every_case(const std::string& kit) {
  TimingLibraries libraries = written_libraries();

  std::vector<TreeCase> cases;
  std::vector<BenchSetup> setups;
  for (const fs::path& folder : timed_cases()) {
    CaseFiles files = find_case(folder.string());
    TreeCase tree_case;
    tree_case.name = folder.filename().string();
    tree_case.clock = read_clock(files.clock);
    Spef spef = read_spef(files.spef);
    auto tree = std::make_shared<const ClockTree>(
        load_case_tree(files, tree_case.clock, kit, libraries.written, &spef));
    tree_case.timing = propagate_tree(kit, tree, spef, tree_case.clock, libraries.written);
    setups.push_back(bench_setup_for(folder, kit, "", "", 0));
    cases.push_back(std::move(tree_case));
  }

  // run folders of this process only, removed once the runs are read
  fs::path runs = fs::temp_directory_path() / fmt::format("olct_tree_benches_{}_{}", kit, ::getpid());
  {
    SpicePool pool(runs.string(), requested_workers());
    ResultCache cache((source / "build/reference").string());
    auto start = std::chrono::steady_clock::now();
    std::vector<TreeBenchResult> benches = run_tree_benches(setups, pool, cache);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    for (std::size_t k = 0; k < cases.size(); ++k) cases[k].bench = benches.at(k);
    std::cout << fmt::format("{} whole-tree benches, {} simulated and {} kept, on {} workers in {:.1f} s ({})\n",
                             setups.size(), cache.simulated(), cache.reused(), pool.workers(), seconds, kit);
  }
  std::error_code ignored;
  fs::remove_all(runs, ignored);
  return cases;
}

const std::vector<TreeCase>& cases_of(const std::string& kit) {
  static std::map<std::string, std::vector<TreeCase>> timed;
  auto found = timed.find(kit);
  if (found == timed.end()) found = timed.emplace(kit, every_case(kit)).first;
  return found->second;
}

// The bench's edge for one sink and root edge, by node
const BenchPin& bench_pin(const TreeBenchEdge& edge, const std::string& node, std::string& pin_edge) {
  for (std::size_t k = 0; k < edge.sinks.size(); ++k)
    if (edge.sinks[k].node == node) {
      pin_edge = edge.sink_edges.at(k);
      return edge.sinks[k];
    }
  throw std::runtime_error("the whole-tree bench has no sink " + node);
}

// Capture edge rises at the clock pin for every sink of these cases
// (dfxtp_1), so the root edge is the one after which the bench's pin rises
std::vector<ReferenceSink> reference_sinks(const TreeCase& tree_case) {
  std::vector<ReferenceSink> sinks;
  for (const SinkTiming& timer : tree_case.timing.sinks) {
    ReferenceSink sink;
    sink.node = timer.instance + ":" + timer.pin;
    std::string after_rise, after_fall;
    const BenchPin& rise = bench_pin(tree_case.bench.rise, sink.node, after_rise);
    const BenchPin& fall = bench_pin(tree_case.bench.fall, sink.node, after_fall);
    EXPECT_NE(after_rise, after_fall) << sink.node;
    bool on_rise = after_rise == "rise";
    sink.root_edge = on_rise ? "rise" : "fall";
    sink.delay = on_rise ? rise.delay : fall.delay;
    sink.slew = on_rise ? rise.slew : fall.slew;
    sink.capture_time = sink.delay + (on_rise ? 0 : tree_case.clock.period * tree_case.clock.duty);
    sinks.push_back(sink);
  }
  return sinks;
}

double edge_time(const std::string& root_edge, const ClockSettings& clock) {
  return root_edge == "fall" ? clock.period * clock.duty : 0;
}

// ----------------------------------------------------------------------
// accuracy_path
// ----------------------------------------------------------------------

// Every sink's delay from each root edge within 10 % of the whole-tree run
void check_paths(const std::string& kit) {
  double worst_ratio = 0;
  std::string worst;
  std::cout << fmt::format("{:<22} {:<5} {:<10} {:>10} {:>10} {:>8}\n", "case", "root", "worst sink", "timer ps",
                           "bench ps", "error");
  for (const TreeCase& tree_case : cases_of(kit)) {
    for (const char* root_edge : {"rise", "fall"}) {
      const TreeBenchEdge& bench_edge = std::string(root_edge) == "rise" ? tree_case.bench.rise : tree_case.bench.fall;
      double case_worst = -1, timer_delay = 0, bench_delay = 0;
      std::string case_sink;
      for (const SinkTiming& sink : tree_case.timing.sinks) {
        const SinkEdge& timer = std::string(root_edge) == "rise" ? sink.after_rise : sink.after_fall;
        std::string node = sink.instance + ":" + sink.pin, pin_edge;
        const BenchPin& pin = bench_pin(bench_edge, node, pin_edge);
        EXPECT_EQ(timer.pin_edge, pin_edge) << tree_case.name << " " << kit << " " << node << " root " << root_edge;
        double error = (timer.delay - pin.delay) / pin.delay;
        EXPECT_LE(std::fabs(error), 0.10)
            << tree_case.name << " " << kit << " " << node << " root " << root_edge << ": timer "
            << timer.delay * 1e12 << " ps, bench " << pin.delay * 1e12 << " ps";
        if (std::fabs(error) > case_worst) {
          case_worst = std::fabs(error);
          case_sink = sink.instance;
          timer_delay = timer.delay;
          bench_delay = pin.delay;
        }
      }
      std::cout << fmt::format("{:<22} {:<5} {:<10} {:>10.2f} {:>10.2f} {:>+7.2f}%\n", tree_case.name, root_edge,
                               case_sink, timer_delay * 1e12, bench_delay * 1e12,
                               100 * (timer_delay - bench_delay) / bench_delay);
      if (case_worst > worst_ratio) worst_ratio = case_worst, worst = tree_case.name + " " + case_sink;
    }
  }
  std::cout << fmt::format("{} worst {:.2f} % ({}) against 10 %\n", kit, 100 * worst_ratio, worst);
}

// ----------------------------------------------------------------------
// accuracy_skew
// ----------------------------------------------------------------------

// Names of one comparison: the timer's sink must be the bench's where the
// bench's leads the next by more than 2 ps, and must lie within the skew
// bound of the bench's extreme in every case, so that a tie is no licence
// to name a sink from the other end of the tree
struct NameCheck {
  int strict = 0;   // comparisons where the bench's sink led clearly
};

// Bench sinks of one group in order of time, and the timer's named sinks
void check_names(const std::vector<ReferenceSink>& reference, const std::vector<std::size_t>& order,
                 const std::vector<double>& times, std::size_t timer_latest, std::size_t timer_earliest, double bound,
                 const std::string& where, NameCheck& latest_count, NameCheck& earliest_count, std::string& line) {
  std::size_t latest = order.back(), earliest = order.front();
  bool latest_clear = order.size() > 1 && times[latest] - times[order[order.size() - 2]] > 2e-12;
  bool earliest_clear = order.size() > 1 && times[order[1]] - times[earliest] > 2e-12;
  if (latest_clear) {
    ++latest_count.strict;
    EXPECT_EQ(reference[timer_latest].node, reference[latest].node) << where << " latest";
  }
  if (earliest_clear) {
    ++earliest_count.strict;
    EXPECT_EQ(reference[timer_earliest].node, reference[earliest].node) << where << " earliest";
  }
  EXPECT_LE(times[latest] - times[timer_latest], bound)
      << where << ": the timer's latest sink " << reference[timer_latest].node << " is "
      << (times[latest] - times[timer_latest]) * 1e12 << " ps before the bench's latest " << reference[latest].node;
  EXPECT_LE(times[timer_earliest] - times[earliest], bound)
      << where << ": the timer's earliest sink " << reference[timer_earliest].node << " is "
      << (times[timer_earliest] - times[earliest]) * 1e12 << " ps after the bench's earliest "
      << reference[earliest].node;
  line += fmt::format("  latest {} / {}{}, earliest {} / {}{}", reference[timer_latest].node, reference[latest].node,
                      latest_clear ? " (compared)" : " (tie)", reference[timer_earliest].node,
                      reference[earliest].node, earliest_clear ? " (compared)" : " (tie)");
}

// Skew with the edge times of its two sinks taken out, so that the half
// period of a mixed tree cannot loosen the bound; then the skew of each
// root edge's group on its own
void check_skew(const std::string& kit) {
  NameCheck latest_names, earliest_names;
  double largest = 0;
  std::cout << fmt::format("{:<22} {:<6} {:>10} {:>10} {:>8} {:>8}  {}\n", "case", "group", "timer ps", "bench ps",
                           "diff ps", "bound ps", "timer / bench sinks");
  for (const TreeCase& tree_case : cases_of(kit)) {
    const ClockSettings& clock = tree_case.clock;
    const std::vector<SinkTiming>& timer = tree_case.timing.sinks;
    std::vector<ReferenceSink> reference = reference_sinks(tree_case);
    ASSERT_EQ(timer.size(), reference.size());
    for (std::size_t k = 0; k < timer.size(); ++k) {
      ASSERT_EQ(timer[k].instance + ":" + timer[k].pin, reference[k].node);
      EXPECT_EQ(timer[k].root_edge, reference[k].root_edge) << tree_case.name << " " << kit << " " << reference[k].node;
    }

    // whole tree, by capture time
    std::vector<double> capture;
    for (const ReferenceSink& sink : reference) capture.push_back(sink.capture_time);
    std::vector<std::size_t> order(reference.size());
    for (std::size_t k = 0; k < order.size(); ++k) order[k] = k;
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return capture[a] < capture[b]; });
    const ReferenceSink& earliest = reference[order.front()];
    const ReferenceSink& latest = reference[order.back()];
    double reference_skew = latest.capture_time - earliest.capture_time -
                            (edge_time(latest.root_edge, clock) - edge_time(earliest.root_edge, clock));

    const SkewSummary& summary = tree_case.timing.summary;
    const SinkTiming& timer_latest = timer.at(summary.latest);
    const SinkTiming& timer_earliest = timer.at(summary.earliest);
    double timer_skew =
        summary.skew - (edge_time(timer_latest.root_edge, clock) - edge_time(timer_earliest.root_edge, clock));
    double bound = std::max(2e-12, 0.10 * std::fabs(reference_skew));
    EXPECT_LE(std::fabs(timer_skew - reference_skew), bound)
        << fmt::format("{} {}: skew {:.2f} ps misses the bench's {:.2f} ps by more than 2 ps or 10 %",
                       tree_case.name, kit, timer_skew * 1e12, reference_skew * 1e12);
    largest = std::max(largest, reference_skew);
    std::string line = fmt::format("{:<22} {:<6} {:>10.2f} {:>10.2f} {:>8.2f} {:>8.2f}", tree_case.name, "tree",
                                   timer_skew * 1e12, reference_skew * 1e12, (timer_skew - reference_skew) * 1e12,
                                   bound * 1e12);
    check_names(reference, order, capture, summary.latest, summary.earliest, bound, tree_case.name + " " + kit,
                latest_names, earliest_names, line);
    std::cout << line << "\n";

    // each root edge's group, by delay
    if (!summary.mixed) continue;
    for (const EdgeGroup& group : summary.groups) {
      std::vector<double> delay;
      std::vector<std::size_t> members;
      for (std::size_t k = 0; k < reference.size(); ++k) {
        delay.push_back(reference[k].delay);
        if (reference[k].root_edge == group.root_edge) members.push_back(k);
      }
      ASSERT_EQ(members.size(), group.sinks) << tree_case.name << " " << kit << " " << group.root_edge;
      std::sort(members.begin(), members.end(), [&](std::size_t a, std::size_t b) { return delay[a] < delay[b]; });
      double group_reference = delay[members.back()] - delay[members.front()];
      double group_bound = std::max(2e-12, 0.10 * group_reference);
      std::string where = fmt::format("{} {} {} group", tree_case.name, kit, group.root_edge);
      EXPECT_LE(std::fabs(group.skew - group_reference), group_bound)
          << fmt::format("{}: skew {:.2f} ps misses the bench's {:.2f} ps by more than 2 ps or 10 %", where,
                         group.skew * 1e12, group_reference * 1e12);
      std::string group_line =
          fmt::format("{:<22} {:<6} {:>10.2f} {:>10.2f} {:>8.2f} {:>8.2f}", "", group.root_edge, group.skew * 1e12,
                      group_reference * 1e12, (group.skew - group_reference) * 1e12, group_bound * 1e12);
      check_names(reference, members, delay, group.latest, group.earliest, group_bound, where, latest_names,
                  earliest_names, group_line);
      std::cout << group_line << "\n";
    }
  }

  // the cases must be able to catch a wrong name and a halved skew
  EXPECT_GE(latest_names.strict, 1) << kit << ": no case has a latest sink that leads the next by more than 2 ps";
  EXPECT_GE(earliest_names.strict, 1) << kit << ": no case has an earliest sink that leads the next by more than 2 ps";
  EXPECT_GT(largest, 8e-12) << kit << ": no case has a bench skew above four times the 2 ps floor";
  std::cout << fmt::format("{}: names compared {} times for the latest sink and {} for the earliest\n", kit,
                           latest_names.strict, earliest_names.strict);
}

// ----------------------------------------------------------------------
// Sink slew, listed when missed
// ----------------------------------------------------------------------

// Every sink's slew within 10 % of the whole-tree run, both kits
void check_sink_slews() {
  const std::string key = "olclocktree:tree_sink_slew";
  int misses = 0;
  for (const std::string kit : {"hdll", "hd"}) {
    double worst = 0;
    std::string where;
    for (const TreeCase& tree_case : cases_of(kit)) {
      std::vector<ReferenceSink> reference = reference_sinks(tree_case);
      for (std::size_t k = 0; k < reference.size(); ++k) {
        double error = (tree_case.timing.sinks[k].slew - reference[k].slew) / reference[k].slew;
        misses += std::fabs(error) > 0.10;
        if (std::fabs(error) > std::fabs(worst)) worst = error, where = tree_case.name + " " + reference[k].node;
      }
    }
    std::cout << fmt::format("{} sink slew: worst {:+.2f} % ({}) against 10 %\n", kit, 100 * worst, where);
  }
  if (misses) {
    EXPECT_TRUE(pending_lists(key)) << misses << " sink slews miss 10 % and " << key << " is not listed";
    std::cout << "listed miss " << key << "\n";
  } else {
    EXPECT_FALSE(pending_lists(key)) << key << " is listed but every sink slew passed";
  }
}

// Every driver cell's input pin, delay and slew within 10 % of the
// whole-tree run, both kits and root edges. The root cell's input, on the
// port's net, shows whether both take the root slew alike.
void check_driver_inputs() {
  const std::string key = "olclocktree:tree_driver_inputs";
  int misses = 0;
  for (const std::string kit : {"hdll", "hd"}) {
    double worst_delay = 0, worst_slew = 0;
    std::string delay_where, slew_where;
    for (const TreeCase& tree_case : cases_of(kit)) {
      for (const char* root_edge : {"rise", "fall"}) {
        bool rising = std::string(root_edge) == "rise";
        const TreeBenchEdge& bench = rising ? tree_case.bench.rise : tree_case.bench.fall;
        std::map<std::string, SinkEdge> timer = load_arrivals(
            *tree_case.timing.tree, rising ? tree_case.timing.after_rise : tree_case.timing.after_fall);
        ASSERT_EQ(bench.drivers.size(), tree_case.timing.tree->stages.size() - 1) << tree_case.name;
        for (std::size_t k = 0; k < bench.drivers.size(); ++k) {
          const BenchPin& pin = bench.drivers[k];
          auto found = timer.find(pin.node);
          ASSERT_NE(found, timer.end()) << tree_case.name << " " << pin.node;
          EXPECT_EQ(found->second.pin_edge, bench.driver_edges[k]) << tree_case.name << " " << pin.node;
          double delay = (found->second.delay - pin.delay) / pin.delay;
          double slew = (found->second.slew - pin.slew) / pin.slew;
          bool missed = std::fabs(delay) > 0.10 || std::fabs(slew) > 0.10;
          misses += missed;
          if (missed)
            std::cout << fmt::format("{} {} {} root {}: delay {:.2f} ps against {:.2f} ps, slew {:.2f} ps against {:.2f} ps\n",
                                     kit, tree_case.name, pin.node, root_edge, found->second.delay * 1e12,
                                     pin.delay * 1e12, found->second.slew * 1e12, pin.slew * 1e12);
          std::string where = fmt::format("{} {} root {}", tree_case.name, pin.node, root_edge);
          if (std::fabs(delay) > std::fabs(worst_delay)) worst_delay = delay, delay_where = where;
          if (std::fabs(slew) > std::fabs(worst_slew)) worst_slew = slew, slew_where = where;
          if (tree_case.timing.tree->stages[k + 1].level == 1)
            std::cout << fmt::format("{} {} {} root {}: input slew {:.2f} ps, bench {:.2f} ps ({:+.2f} %)\n", kit,
                                     tree_case.name, pin.node, root_edge, found->second.slew * 1e12, pin.slew * 1e12,
                                     100 * slew);
        }
      }
    }
    std::cout << fmt::format("{} driver inputs: worst delay {:+.2f} % ({}), worst slew {:+.2f} % ({}) against 10 %\n",
                             kit, 100 * worst_delay, delay_where, 100 * worst_slew, slew_where);
  }
  if (misses) {
    EXPECT_TRUE(pending_lists(key)) << misses << " driver input figures miss 10 % and " << key << " is not listed";
    std::cout << "listed miss " << key << "\n";
  } else {
    EXPECT_FALSE(pending_lists(key)) << key << " is listed but every driver input passed";
  }
}

}  // namespace

TEST(accuracy_path, every_case_hdll) { check_paths("hdll"); }
TEST(accuracy_path, every_case_hd) { check_paths("hd"); }
TEST(accuracy_skew, every_case_hdll) { check_skew("hdll"); }
TEST(accuracy_skew, every_case_hd) { check_skew("hd"); }
TEST(tree_slew, every_sink_both_kits) { check_sink_slews(); }
TEST(tree_drivers, every_driver_input_both_kits) { check_driver_inputs(); }

// ----------------------------------------------------------------------
// Benchmark
// ----------------------------------------------------------------------

// tree_h16: the timer's two root edges in each kit against fresh
// whole-tree ngspice runs of both kits, one thread each, into a cache
// folder of their own. Each run's time is ngspice's own from its log.
TEST(tree_benchmark, h16_timer_against_its_whole_tree_run) {
  TimingLibraries libraries = written_libraries();
  fs::path folder = source / "tests/cases/tree_h16";
  CaseFiles files = find_case(folder.string());
  ClockSettings clock = read_clock(files.clock);
  Spef spef = read_spef(files.spef);

  std::vector<std::string> names = {"hdll", "hd"};
  std::vector<double> timer_seconds;
  std::vector<BenchSetup> setups;
  std::vector<std::size_t> stages;
  for (const std::string& kit : names) {
    auto tree = std::make_shared<const ClockTree>(
        load_case_tree(files, clock, kit, libraries.written, &spef));
    auto start = std::chrono::steady_clock::now();
    KitTiming timing = propagate_tree(kit, tree, spef, clock, libraries.written);
    timer_seconds.push_back(std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    stages.push_back(tree->stages.size());
    setups.push_back(bench_setup_for(folder, kit, "", "", 0));
  }

  TempDir scratch;
  SpicePool pool(scratch.file("runs"), 2);
  ResultCache cache(scratch.file("reference"));
  std::vector<TreeBenchResult> benches = run_tree_benches(setups, pool, cache);
  ASSERT_EQ(cache.simulated(), 2u);
  for (std::size_t k = 0; k < names.size(); ++k) {
    ASSERT_GT(benches[k].seconds, 0);
    std::cout << fmt::format("{:<5} tree_h16, {} stages, {} sinks, both root edges: timer {:.1f} ms, ngspice {:.1f} s "
                             "({} equations), ratio {:.0f}\n",
                             names[k], stages[k], benches[k].sinks.size(), timer_seconds[k] * 1e3, benches[k].seconds,
                             benches[k].equations, benches[k].seconds / timer_seconds[k]);
  }
}

// flow_shift: one time command, from reading the files to writing the
// report, against the timing of its two trees alone, and the skew after
// each root edge against the whole-tree runs read back from build/reference
TEST(tree_benchmark, flow_shift_time_command_against_its_tree_timing) {
  const fs::path folder = source / "tests/fixtures/flow_shift";
  TimingLibraries libraries = written_libraries();
  CaseFiles files = find_case(folder.string());
  ClockSettings clock = read_clock(files.clock);
  Spef spef = read_spef(files.spef);

  double timing_seconds = 0;
  for (const std::string kit : {"hdll", "hd"}) {
    auto tree = std::make_shared<const ClockTree>(load_case_tree(files, clock, kit, libraries.written, &spef));
    auto start = std::chrono::steady_clock::now();
    propagate_tree(kit, tree, spef, clock, libraries.written);
    timing_seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  }

  TempDir scratch;
  std::vector<double> command_seconds;
  for (int run = 0; run < 5; ++run) {
    std::string output;
    auto start = std::chrono::steady_clock::now();
    ASSERT_EQ(run_command(fmt::format("cd '{}' && '{}' time '{}' --out '{}'", source.string(),
                                      (binary_dir() / "olclocktree").string(), folder.string(), scratch.str()),
                          scratch / "time.out", output),
              0)
        << output;
    command_seconds.push_back(std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
  }
  std::sort(command_seconds.begin(), command_seconds.end());
  std::cout << fmt::format("flow_shift: time command {:.1f} ms (median of 5, {:.1f} to {:.1f}), both trees' timing "
                           "alone {:.1f} ms\n",
                           command_seconds[2] * 1e3, command_seconds.front() * 1e3, command_seconds.back() * 1e3,
                           timing_seconds * 1e3);

  // Skew after each root edge
  for (const std::string kit : {"hdll", "hd"}) {
    for (const TreeCase& tree_case : cases_of(kit)) {
      if (tree_case.name != "flow_shift") continue;
      for (const char* root_edge : {"rise", "fall"}) {
        const bool rise = std::string(root_edge) == "rise";
        const TreeBenchEdge& bench_edge = rise ? tree_case.bench.rise : tree_case.bench.fall;
        double timer_low = 1, timer_high = -1, bench_low = 1, bench_high = -1;
        for (const SinkTiming& sink : tree_case.timing.sinks) {
          std::string pin_edge;
          const double timer = (rise ? sink.after_rise : sink.after_fall).delay;
          const double bench = bench_pin(bench_edge, sink.instance + ":" + sink.pin, pin_edge).delay;
          timer_low = std::min(timer_low, timer), timer_high = std::max(timer_high, timer);
          bench_low = std::min(bench_low, bench), bench_high = std::max(bench_high, bench);
        }
        std::cout << fmt::format("{:<5} flow_shift after the root {}: skew timer {:.2f} ps, bench {:.2f} ps, error "
                                 "{:+.2f} ps\n",
                                 kit, root_edge, (timer_high - timer_low) * 1e12, (bench_high - bench_low) * 1e12,
                                 (timer_high - timer_low - bench_high + bench_low) * 1e12);
      }
    }
  }
}

