// ----------------------------------------------------------------------
// test_accuracy_solver.cpp: wire solver against ngspice on the same RC net
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <algorithm>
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
#include "reference/rc_bench.hpp"
#include "spef/spef.hpp"
#include "spice/cache.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const fs::path source = source_dir();

double bound_of(double reference) { return std::max(0.005 * std::fabs(reference), 0.5e-12); }

struct Solved {
  std::string where;
  RcBenchSetup setup;
  TransientResult transient;
};

}  // namespace

// The root port's net (an ideal ramp on the port) and the driven net with
// most resistors in each tree case, both kits and both root edges, the
// driven one from its stage's Thevenin ramp behind R_d: the solver's
// crossings at the driver pin and every load pin, and each load pin's
// delay from the driver pin, against ngspice of the same linear net,
// within 0.5 % or 0.5 ps, whichever is larger
TEST(accuracy_solver, largest_net_of_every_case) {
  TimingLibraries libraries = written_libraries();

  std::vector<Solved> solved;
  std::vector<fs::path> cases = tree_cases();
  ASSERT_GE(cases.size(), 4u);

  for (const fs::path& folder : cases) {
    CaseFiles files = find_case(folder.string());
    ClockSettings clock = read_clock(files.clock);
    Spef spef = read_spef(files.spef);
    for (const char* kit : {"hd", "hdll"}) {
      ClockTree tree = build_clock_tree(read_verilog(files.netlist(kit)), libraries.written, clock.root_port);
      for (const char* root_edge : {"rise", "fall"}) {
        std::vector<StageTiming> stages = time_tree_stages(tree, spef, libraries.written, clock.root_slew, root_edge);
        auto resistors = [&](const StageTiming& stage) { return spef.find_net(stage.stage->net)->resistors.size(); };
        const StageTiming* largest = nullptr;
        for (const StageTiming& stage : stages)
          if (stage.reduction.driven && (!largest || resistors(stage) > resistors(*largest))) largest = &stage;
        ASSERT_NE(largest, nullptr) << folder;

        // the root port's net from its ideal ramp, and the largest driven net
        for (const StageTiming* stage : std::vector<const StageTiming*>{&stages.front(), largest}) {
          Solved entry;
          entry.where = fmt::format("{} {} net {} {}", folder.filename().string(), kit, stage->stage->net,
                                    stage->net_edge);
          entry.setup.network = network_from_spef(*spef.find_net(stage->stage->net), driver_node(*stage->stage),
                                                  load_pin_farads(*stage->stage, libraries.written, stage->net_edge));
          entry.setup.source = stage->source;
          entry.setup.thresholds = stage->thresholds;
          for (const LoadTiming& load : stage->loads) entry.setup.pins.push_back(load.node);
          entry.setup.decks = (source / "decks").string();
          entry.transient = stage->transient;
          entry.setup.window_end = entry.transient.window_end;
          solved.push_back(entry);
        }
      }
    }
  }

  std::vector<RcBenchSetup> setups;
  for (const Solved& entry : solved) setups.push_back(entry.setup);
  ResultCache cache((source / "build/reference").string());
  TempDir runs;
  SpicePool pool(runs.file("runs"), requested_workers());
  std::vector<RcBenchResult> benches = run_rc_benches(setups, pool, cache);
  ASSERT_EQ(benches.size(), solved.size());

  double worst_delay = 0, worst_wire = 0, worst_slew = 0;
  std::cout << fmt::format("{:<40} {:<14} {:>10} {:>10} {:>8} {:>9} {:>8} {:>10} {:>10} {:>8}\n", "net", "pin",
                           "solver ps", "spice ps", "err ps", "wire ps", "err ps", "solver s", "spice s", "err ps");
  for (std::size_t k = 0; k < solved.size(); ++k) {
    const Solved& entry = solved[k];
    const RcBenchResult& bench = benches[k];
    std::vector<std::pair<const PinCrossing*, const PinCrossing*>> pairs = {{&entry.transient.source, &bench.source}};
    ASSERT_EQ(entry.transient.pins.size(), bench.pins.size());
    for (std::size_t pin = 0; pin < bench.pins.size(); ++pin)
      pairs.push_back({&entry.transient.pins[pin], &bench.pins[pin]});
    for (const auto& [model, reference] : pairs) {
      double delay_error = model->delay - reference->delay;
      double slew_error = model->slew - reference->slew;
      double wire = reference->delay - bench.source.delay;
      double wire_error = (model->delay - entry.transient.source.delay) - wire;
      worst_delay = std::max(worst_delay, std::fabs(delay_error) / bound_of(reference->delay));
      worst_wire = std::max(worst_wire, std::fabs(wire_error) / bound_of(wire));
      worst_slew = std::max(worst_slew, std::fabs(slew_error) / bound_of(reference->slew));
      std::cout << fmt::format("{:<40} {:<14} {:>10.3f} {:>10.3f} {:>8.3f} {:>9.3f} {:>8.3f} {:>10.3f} {:>10.3f} {:>8.3f}\n",
                               entry.where, model->node, model->delay * 1e12, reference->delay * 1e12,
                               delay_error * 1e12, wire * 1e12, wire_error * 1e12, model->slew * 1e12,
                               reference->slew * 1e12, slew_error * 1e12);
      EXPECT_LE(std::fabs(delay_error), bound_of(reference->delay))
          << entry.where << " pin " << model->node << ": delay (" << bench.deck_path << ")";
      EXPECT_LE(std::fabs(wire_error), bound_of(wire))
          << entry.where << " pin " << model->node << ": delay from the driver pin (" << bench.deck_path << ")";
      EXPECT_LE(std::fabs(slew_error), bound_of(reference->slew))
          << entry.where << " pin " << model->node << ": slew (" << bench.deck_path << ")";
    }
  }
  std::cout << fmt::format(
      "worst delay {:.3f}, delay from the driver pin {:.3f} and slew {:.3f} of the bound; {} nets, {} simulated, {} "
      "kept\n",
      worst_delay, worst_wire, worst_slew, solved.size(), cache.simulated(), cache.reused());
}
