// ----------------------------------------------------------------------
// test_accuracy_stage.cpp: every stage against its transistor-level bench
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

#include "char/driver.hpp"
#include "dcalc/stage.hpp"
#include "liberty/corner.hpp"
#include "mna/stage_solve.hpp"
#include "netlist/case.hpp"
#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "reference/stage_bench.hpp"
#include "spef/spef.hpp"
#include "spice/cache.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const fs::path source = source_dir();

double bound_of(double reference) { return std::max(0.05 * std::fabs(reference), 2e-12); }

StageBenchSetup bench_setup(const fs::path& folder, const std::string& kit, const StageTiming& timing) {
  return bench_setup_for(folder, kit, timing.stage->net, timing.input_edge, timing.input_slew);
}

// One timed stage of one case, kit and root edge
struct Timed {
  fs::path folder;
  std::string kit;
  std::string root_edge;
  StageTiming timing;
};

// Every stage of every tree case, both kits, both root edges. The trees and
// SPEFs stay alive in trees and spefs, because the timings point into them.
struct TimedCases {
  std::vector<std::unique_ptr<ClockTree>> trees;
  std::vector<std::unique_ptr<Spef>> spefs;
  std::vector<Timed> stages;
};

TimedCases time_every_case(const TimingLibraries& libraries, const std::vector<std::string>& kits = {"hd", "hdll"}) {
  TimedCases timed;
  for (const fs::path& folder : tree_cases()) {
    CaseFiles files = find_case(folder.string());
    ClockSettings clock = read_clock(files.clock);
    timed.spefs.push_back(std::make_unique<Spef>(read_spef(files.spef)));
    for (const std::string& kit : kits) {
      timed.trees.push_back(std::make_unique<ClockTree>(
          build_clock_tree(read_verilog(files.netlist(kit)), libraries.written, clock.root_port)));
      for (const char* edge : {"rise", "fall"})
        for (StageTiming& timing :
             time_tree_stages(*timed.trees.back(), *timed.spefs.back(), libraries.written, clock.root_slew, edge))
          timed.stages.push_back({folder, kit, edge, std::move(timing)});
    }
  }
  return timed;
}

// Worst error of one kind of figure for one kit and net edge
struct Worst {
  double error = 0;  // seconds, signed
  double reference = 0;
  std::string where;
  double ratio() const { return std::fabs(error) / bound_of(reference); }
};

}  // namespace

// ----------------------------------------------------------------------
// Accuracy gate
// ----------------------------------------------------------------------

// Each figure within 5 % or 2 ps of the bench, whichever is larger: the
// driver pin's delay, each pin-to-pin interconnect delay, and each load
// pin's delay and 20-80 % slew. The benches are kept in build/reference.
void every_stage_of_every_case(const std::string& kit) {
  for (const char* name : {"hd", "hdll"})
    ASSERT_TRUE(fs::exists(source / fmt::format("build/lib/olclocktree_{}__ss_n40C_1v44.lib", name)))
        << "build/lib lacks the " << name << " library; make run writes it";
  TimingLibraries libraries = written_libraries();
  TimedCases timed = time_every_case(libraries, {kit});
  ASSERT_GE(tree_cases().size(), 4u);
  bool long_branch = false;
  for (const Timed& stage : timed.stages) long_branch |= stage.folder.filename() == "tree_long_branch";
  ASSERT_TRUE(long_branch) << "tree_long_branch, with its 620 um branch, must be among the cases";

  std::vector<StageBenchSetup> setups;
  for (const Timed& stage : timed.stages) setups.push_back(bench_setup(stage.folder, stage.kit, stage.timing));
  ResultCache cache((source / "build/reference").string());
  TempDir runs;
  SpicePool pool(runs.file("runs"), requested_workers());
  auto start = std::chrono::steady_clock::now();
  std::vector<StageBenchResult> benches = run_stage_benches(setups, pool, cache);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  ASSERT_EQ(benches.size(), timed.stages.size());

  std::map<std::string, Worst> worst;
  auto compare = [&](const std::string& kind, const Timed& stage, const std::string& pin, double model,
                     double reference, const std::string& deck) {
    double error = model - reference;
    std::string where = fmt::format("{} {} {} net {} {}", stage.folder.filename().string(), stage.kit,
                                    stage.timing.net_edge, stage.timing.stage->net, pin);
    std::string key = fmt::format("{:<5} {:<5} {}", stage.kit, stage.timing.net_edge, kind);
    Worst& entry = worst[key];
    Worst candidate{error, reference, where};
    if (entry.where.empty() || candidate.ratio() > entry.ratio()) entry = candidate;
    EXPECT_LE(std::fabs(error), bound_of(reference))
        << kind << " misses 5 % or 2 ps at " << where << ": " << fmt::format("{:.2f}", model * 1e12) << " ps against "
        << fmt::format("{:.2f}", reference * 1e12) << " ps (" << deck << ")";
  };

  std::cout << fmt::format("{:<18} {:<4} {:<4} {:<10} {:<12} {:>9} {:>9} {:>9} {:>9} {:>9} {:>9}\n", "case", "kit",
                           "edge", "net", "pin", "solver ps", "bench ps", "wire ps", "bench ps", "slew ps",
                           "bench ps");
  for (std::size_t k = 0; k < benches.size(); ++k) {
    const Timed& stage = timed.stages[k];
    const StageBenchResult& bench = benches[k];
    ASSERT_EQ(bench.output_edge, stage.timing.net_edge) << bench.deck_path;
    ASSERT_EQ(bench.loads.size(), stage.timing.loads.size()) << bench.deck_path;
    if (bench.driven) {
      compare("driver pin delay", stage, stage.timing.stage->driver_instance, stage.timing.cell_delay,
              bench.driver.delay, bench.deck_path);
      std::cout << fmt::format("{:<18} {:<4} {:<4} {:<10} {:<12} {:>9.2f} {:>9.2f}\n",
                               stage.folder.filename().string(), stage.kit, stage.timing.net_edge,
                               stage.timing.stage->net, "driver", stage.timing.cell_delay * 1e12,
                               bench.driver.delay * 1e12);
    }
    for (std::size_t pin = 0; pin < bench.loads.size(); ++pin) {
      const LoadTiming& model = stage.timing.loads[pin];
      const BenchPin& reference = bench.loads[pin];
      ASSERT_EQ(model.node, reference.node) << bench.deck_path;
      double wire = reference.delay - bench.driver.delay;
      compare("interconnect delay", stage, model.node, model.interconnect, wire, bench.deck_path);
      compare("load pin delay", stage, model.node, model.delay, reference.delay, bench.deck_path);
      compare("load pin slew", stage, model.node, model.slew, reference.slew, bench.deck_path);
      std::cout << fmt::format("{:<18} {:<4} {:<4} {:<10} {:<12} {:>9.2f} {:>9.2f} {:>9.2f} {:>9.2f} {:>9.2f} {:>9.2f}\n",
                               stage.folder.filename().string(), stage.kit, stage.timing.net_edge,
                               stage.timing.stage->net, model.node, model.delay * 1e12, reference.delay * 1e12,
                               model.interconnect * 1e12, wire * 1e12, model.slew * 1e12, reference.slew * 1e12);
    }
  }

  // a wire delay off by a factor of 2 must miss on some pin
  double longest = 0;
  for (std::size_t k = 0; k < benches.size(); ++k)
    for (const BenchPin& pin : benches[k].loads) longest = std::max(longest, pin.delay - benches[k].driver.delay);
  EXPECT_GT(0.5 * longest, bound_of(longest))
      << "the longest interconnect delay of the benches, " << longest * 1e12
      << " ps, is too short for a halved wire delay to miss 5 % or 2 ps";

  std::cout << "\nworst figure per kit, net edge and kind, as a share of its bound:\n";
  for (const auto& [key, entry] : worst)
    std::cout << fmt::format("{:<32} {:>+8.2f} ps {:>+7.2f} % of {:>8.2f} ps  {:>5.2f} of the bound  {}\n", key,
                             entry.error * 1e12, 100 * entry.error / entry.reference, entry.reference * 1e12,
                             entry.ratio(), entry.where);
  std::cout << fmt::format("{} benches, {} simulated and {} kept, on {} workers in {:.1f} s\n", benches.size(),
                           cache.simulated(), cache.reused(), pool.workers(), seconds);
}

TEST(accuracy_stage, every_stage_hd) { every_stage_of_every_case("hd"); }
TEST(accuracy_stage, every_stage_hdll) { every_stage_of_every_case("hdll"); }

// ----------------------------------------------------------------------
// Kept bench results
// ----------------------------------------------------------------------

// An unchanged deck is read back without a run, from a copy of the
// extracted netlists in another folder too; a changed slew or a changed
// included netlist is simulated afresh
TEST(stage_bench_cache, reruns_only_a_changed_deck_or_netlist) {
  ASSERT_TRUE(fs::exists(source / "build/extracted/sky130_fd_sc_hd__clkbuf_8.spice")) << "make run extracts it";
  TempDir work;
  fs::path extracted = work / "extracted";
  fs::copy(source / "build/extracted", extracted);

  StageBenchSetup setup = bench_setup_for(source / "tests/cases/tree_long_branch", "hd", "n_root", "rise", 200e-12);

  SpicePool pool(work.file("runs"), 1);
  auto run_once = [&](const StageBenchSetup& which) {
    ResultCache cache(work.file("reference"));
    StageBenchResult result = run_stage_benches({which}, pool, cache).front();
    return std::make_pair(cache.simulated(), result);
  };

  auto [first_runs, first] = run_once(setup);
  EXPECT_EQ(first_runs, 1);
  EXPECT_EQ(pool.runs(), 1);

  auto [again_runs, again] = run_once(setup);
  EXPECT_EQ(again_runs, 0);
  EXPECT_EQ(pool.runs(), 1);
  EXPECT_EQ(again.driver.delay, first.driver.delay);
  ASSERT_EQ(again.loads.size(), first.loads.size());
  EXPECT_EQ(again.loads.back().slew, first.loads.back().slew);

  StageBenchSetup copied = setup;
  copied.extracted = extracted.string();
  EXPECT_EQ(run_once(copied).first, 0) << "the same netlists in another folder";
  EXPECT_EQ(pool.runs(), 1);

  StageBenchSetup slower = setup;
  slower.input_slew = 210e-12;
  EXPECT_EQ(run_once(slower).first, 1) << "a changed input slew";
  EXPECT_EQ(pool.runs(), 2);

  {
    std::ofstream netlist(extracted / "sky130_fd_sc_hd__clkbuf_2.spice", std::ios::app);
    netlist << "* appended line\n";
  }
  EXPECT_EQ(run_once(copied).first, 1) << "a changed load netlist";
  EXPECT_EQ(pool.runs(), 3);
  EXPECT_EQ(run_once(copied).first, 0);
  EXPECT_EQ(pool.runs(), 3);
}

// ----------------------------------------------------------------------
// Benchmark
// ----------------------------------------------------------------------

// The solver against the bench's ngspice run on the stage with most RC
// nodes, as a ratio of wall times. Printed only, never a timed gate.
TEST(solver_benchmark, largest_stage_against_its_bench) {
  TimingLibraries libraries = written_libraries();
  const Timed* largest = nullptr;
  std::size_t nodes = 0;
  TimedCases timed = time_every_case(libraries);
  std::map<std::string, std::unique_ptr<Spef>> spefs;
  for (const Timed& stage : timed.stages) {
    auto& spef = spefs[stage.folder.string()];
    if (!spef) spef = std::make_unique<Spef>(read_spef(find_case(stage.folder.string()).spef));
    const SpefNet* net = spef->find_net(stage.timing.stage->net);
    ASSERT_NE(net, nullptr);
    RcNetwork network = network_from_spef(*net, driver_node(*stage.timing.stage), {});
    if (stage.timing.reduction.driven && network.nodes.size() > nodes) {
      nodes = network.nodes.size();
      largest = &stage;
    }
  }
  ASSERT_NE(largest, nullptr);
  const Spef& spef = *spefs.at(largest->folder.string());

  const int repeats = 200;
  auto start = std::chrono::steady_clock::now();
  for (int k = 0; k < repeats; ++k)
    time_stage(*largest->timing.stage, spef, libraries.written, largest->timing.net_edge, largest->timing.input_slew);
  double stage = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count() / repeats;

  const StageTiming& timing = largest->timing;
  RcNetwork network = network_from_spef(*spef.find_net(timing.stage->net), driver_node(*timing.stage),
                                        load_pin_farads(*timing.stage, libraries.written, timing.net_edge));
  std::vector<std::string> pins;
  for (const LoadTiming& load : timing.loads) pins.push_back(load.node);
  start = std::chrono::steady_clock::now();
  for (int k = 0; k < repeats; ++k) solve_transient(network, timing.source, pins, timing.thresholds);
  double solver = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count() / repeats;

  TempDir work;
  ResultCache cache(work.file("reference"));
  SpicePool pool(work.file("runs"), 1);
  start = std::chrono::steady_clock::now();
  run_stage_benches({bench_setup(largest->folder, largest->kit, largest->timing)}, pool, cache);
  double bench = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  EXPECT_EQ(cache.simulated(), 1);

  std::cout << fmt::format("{} {} net {}, {} RC nodes, {} loads, {} edge, {} repeats\n",
                           largest->folder.filename().string(), largest->kit, timing.stage->net, nodes,
                           timing.loads.size(), timing.net_edge, repeats);
  std::cout << fmt::format("  transient alone          {:>10.1f} us a stage {:>8.3f} us an RC node\n", solver * 1e6,
                           solver * 1e6 / double(nodes));
  std::cout << fmt::format("  pi, Ceff, Thevenin, solve {:>9.1f} us a stage {:>8.3f} us an RC node\n", stage * 1e6,
                           stage * 1e6 / double(nodes));
  std::cout << fmt::format("  stage bench in ngspice   {:>10.3f} s, {:.0f} times the transient, {:.0f} times the stage\n",
                           bench, bench / solver, bench / stage);
}

// ----------------------------------------------------------------------
// Probe stages
// ----------------------------------------------------------------------

// The root nets of the three stage probes (receiver-dominated nets and the
// 1 mm met1 net) through the wire solver at the case's root slew, against
// their stage benches with the same bound. No gate names these cases, so a
// miss is listed.
TEST(stage_probe, probe_root_nets_against_their_benches) {
  const std::string key = "olclocktree:stage_probes";
  TimingLibraries libraries = written_libraries();
  std::vector<std::unique_ptr<Spef>> spefs;
  std::vector<std::unique_ptr<ClockTree>> trees;
  std::vector<Timed> timed;
  for (const char* name : {"stage_fast_edge", "stage_pin_dominated", "stage_shielded"}) {
    fs::path folder = source / "tests/cases" / name;
    CaseFiles files = find_case(folder.string());
    ClockSettings clock = read_clock(files.clock);
    spefs.push_back(std::make_unique<Spef>(read_spef(files.spef)));
    for (const char* kit : {"hd", "hdll"}) {
      trees.push_back(std::make_unique<ClockTree>(
          build_clock_tree(read_verilog(files.netlist(kit)), libraries.written, clock.root_port)));
      const ClockTree& tree = *trees.back();
      ASSERT_GE(tree.stages.size(), 2u);
      ASSERT_EQ(tree.stages[1].net, "n_root");
      for (const char* edge : {"rise", "fall"}) {
        ArcTables arc = stage_arc(tree.stages[1], libraries.written);
        std::string net_edge = arc.inverting() ? (std::string(edge) == "rise" ? "fall" : "rise") : edge;
        timed.push_back(
            {folder, kit, edge, time_stage(tree.stages[1], *spefs.back(), libraries.written, net_edge, clock.root_slew)});
      }
    }
  }

  std::vector<StageBenchSetup> setups;
  for (const Timed& stage : timed) setups.push_back(bench_setup(stage.folder, stage.kit, stage.timing));
  ResultCache cache((source / "build/reference").string());
  TempDir runs;
  SpicePool pool(runs.file("runs"), requested_workers());
  std::vector<StageBenchResult> benches = run_stage_benches(setups, pool, cache);
  ASSERT_EQ(benches.size(), timed.size());

  int misses = 0;
  auto figure = [&](const Timed& stage, const std::string& kind, const std::string& pin, double model,
                    double reference) {
    bool missed = std::fabs(model - reference) > bound_of(reference);
    misses += missed;
    std::cout << fmt::format("{:<20} {:<4} {:<4} {:<18} {:<10} {:>9.2f} {:>9.2f} ps {:>+7.2f} %{}\n",
                             stage.folder.filename().string(), stage.kit, stage.timing.net_edge, kind, pin,
                             model * 1e12, reference * 1e12, 100 * (model - reference) / reference,
                             missed ? "  miss" : "");
  };
  for (std::size_t k = 0; k < benches.size(); ++k) {
    const Timed& stage = timed[k];
    const StageBenchResult& bench = benches[k];
    ASSERT_EQ(bench.loads.size(), stage.timing.loads.size()) << bench.deck_path;
    figure(stage, "driver pin delay", "driver", stage.timing.cell_delay, bench.driver.delay);
    figure(stage, "driver pin slew", "driver", stage.timing.driver_slew, bench.driver.slew);
    for (std::size_t pin = 0; pin < bench.loads.size(); ++pin) {
      const LoadTiming& model = stage.timing.loads[pin];
      figure(stage, "interconnect delay", model.node, model.interconnect, bench.loads[pin].delay - bench.driver.delay);
      figure(stage, "load pin delay", model.node, model.delay, bench.loads[pin].delay);
      figure(stage, "load pin slew", model.node, model.slew, bench.loads[pin].slew);
    }
  }
  if (misses) {
    EXPECT_TRUE(pending_lists(key)) << misses << " probe figures miss 5 % or 2 ps and " << key << " is not listed";
    std::cout << "listed miss " << key << "\n";
  } else {
    EXPECT_FALSE(pending_lists(key)) << key << " is listed but every probe figure passed";
  }
}
