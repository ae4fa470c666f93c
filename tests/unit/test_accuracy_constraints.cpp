// ----------------------------------------------------------------------
// test_accuracy_constraints.cpp: dfxtp_1 checks between grid points
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <optional>

#include "char/flipflop.hpp"
#include "char/grid.hpp"
#include "char/library.hpp"
#include "liberty/arc.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
const double ps = 1e-12, ns = 1e-9;

// Points off the grid that the fault report named, searched afresh on
// their full brackets
const std::vector<std::pair<double, double>> named_points = {{0.5 * ns, 0.3 * ns}, {1.0 * ns, 1.0 * ns}, {2.5 * ns, 0.1 * ns}};
const std::vector<double> named_clocks = {0.5 * ns, 0.7 * ns, 1.2 * ns, 2.0 * ns};

// Points near where setup and hold change sign that a later fault report
// named, each in its own table, searched afresh on their full brackets
struct ReportedPoint {
  std::string table, edge;
  double clock, data;
};
const std::vector<ReportedPoint> reported_points = {
    {"setup", "fall", 5.0 * ns, 1.7989 * ns},   {"setup", "fall", 4.0927 * ns, 1.4177 * ns},
    {"hold", "fall", 4.1322 * ns, 2.0147 * ns},  {"hold", "rise", 1.5839 * ns, 0.8206 * ns},
    {"hold", "rise", 4.4712 * ns, 2.6118 * ns},  {"hold", "rise", 5.0 * ns, 2.95 * ns},
    {"hold", "rise", 5.0 * ns, 3.06 * ns},       {"hold", "rise", 5.0 * ns, 2.9103 * ns},
};

// Points between the points that refinement judges, where a third fault
// report found the written table off, searched afresh to 0.1 ps
const std::vector<ReportedPoint> between_points = {
    {"min_pulse_width", "low", 0.35 * ns, 0},      {"min_pulse_width", "low", 0.40 * ns, 0},
    {"min_pulse_width", "low", 0.45 * ns, 0},      {"hold", "rise", 4.46 * ns, 2.6118 * ns},
    {"hold", "rise", 4.4712 * ns, 2.6118 * ns},    {"hold", "rise", 4.4954 * ns, 2.6118 * ns},
    {"hold", "rise", 4.55 * ns, 2.6118 * ns},      {"hold", "rise", 4.60 * ns, 2.6118 * ns},
};
const double between_stop = 0.1 * ps;

// A search of the committed record beside the written table at its point
struct RecordedCheck {
  std::string figure, edge;
  double clock = 0, data = 0;
  double written = 0, searched = 0;
};

// One point of one table. Interval middles and cell centres take the
// search that refinement recorded there; named and sampled points are
// searched afresh on their full brackets.
struct Check {
  std::string table;  // setup, hold or min_pulse_width
  std::string edge;
  std::string where;  // interval middle, cell centre, zero crossing, named or reported
  double clock = 0, data = 0;
  double written = 0, push_out_written = 0;
  std::optional<double> recorded, recorded_push_out;
  std::optional<std::size_t> simulated;  // index into points
};

Check check_at(const std::string& table, const std::string& edge, const std::string& where, double clock, double data) {
  Check check;
  check.table = table;
  check.edge = edge;
  check.where = where;
  check.clock = clock;
  check.data = data;
  return check;
}

std::vector<double> middles(const std::vector<double>& axis) {
  std::vector<double> out;
  for (std::size_t k = 0; k + 1 < axis.size(); ++k) out.push_back(0.5 * (axis[k] + axis[k + 1]));
  return out;
}

bool inside(const std::vector<double>& axis, double value) { return value >= axis.front() && value <= axis.back(); }

// Distance on log axes from CLK 0.5 ns, D 0.3 ns, which picks the sample
double from_sample_point(double clock, double data) {
  double distance = std::fabs(std::log(clock / (0.5 * ns)));
  if (data > 0) distance += std::fabs(std::log(data / (0.3 * ns)));
  return distance;
}

class accuracy_constraints : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    if (checks) return;
    const fs::path source = source_dir();
    kits = new std::map<std::string, KitSpec>(read_cells((source / "decks/cells.toml").string()));
    CharOptions options;
    options.corner = select_corner(kits->at("hd").liberty, kits->at("hdll").liberty);
    options.models = model_library();
    options.decks = (source / "decks").string();
    options.extracted = (source / "build/extracted").string();
    if (!fs::exists(options.extracted + "/" + cell + ".spice")) return;

    const LibertyLibrary library = read_liberty((source / "lib/olclocktree_hd__ss_n40C_1v44.lib").string());
    const std::vector<SetupRow> setup_rows = read_setup_csv((source / "lib/olclocktree_hd__ss_n40C_1v44.setup.csv").string());
    const FlopRecord record = read_flop_record((source / "lib" / (cell + "__ss_n40C_1v44.flop.tsv")).string());

    // The Liberty gives its indices in ns, which need not read back to the
    // record's seconds bit for bit, so points match to 1e-9 of themselves
    // and then take the record's own point
    auto close = [](double one, double other) { return std::fabs(one - other) <= 1e-9 * std::fabs(other); };
    auto recorded = [&](const std::string& name, const std::string& edge, bool q_rises, double& clock,
                        double& data) -> std::optional<double> {
      for (const FlopSearch& search : record.searches)
        if (search.name == name && search.edge == edge && search.q_rises == q_rises && close(clock, search.clock_slew) &&
            close(data, search.data_slew)) {
          clock = search.clock_slew;
          data = search.data_slew;
          return search.value;
        }
      return std::nullopt;
    };

    checks = new std::vector<Check>;
    points = new std::vector<ConstraintPoint>;
    auto simulate = [&](Check& check, bool search, std::vector<std::optional<double>> hints) {
      ConstraintPoint point;
      point.name = check.table;
      point.edge = check.edge;
      point.clock_slew = check.clock;
      point.data_slew = check.data;
      point.search = search;
      point.hints = std::move(hints);
      if (check.table != "setup") point.written = check.written;
      check.simulated = points->size();
      points->push_back(point);
    };

    // written tables by figure and edge, each read once
    std::map<std::string, Table> written_tables;
    auto written_at = [&](const std::string& figure, const std::string& edge, double clock, double data) {
      auto found = written_tables.find(figure + " " + edge);
      if (found == written_tables.end()) {
        Table table = figure == "push_out"          ? setup_csv_table(setup_rows, cell, edge, "push_out")
                      : figure == "min_pulse_width" ? read_check(library, cell, "CLK", "CLK", "min_pulse_width",
                                                                 edge == "high" ? "rise_constraint" : "fall_constraint")
                                                    : read_check(library, cell, "D", "CLK", figure + "_rising", edge + "_constraint");
        found = written_tables.emplace(figure + " " + edge, table).first;
      }
      return figure == "min_pulse_width" ? found->second.lookup(clock) : found->second.lookup(clock, data);
    };

    for (const char* timing : {"setup_rising", "hold_rising"})
      for (const char* edge : {"rise", "fall"}) {
        const Table table = read_check(library, cell, "D", "CLK", timing, std::string(edge) + "_constraint");
        const std::string name = std::string(timing) == "setup_rising" ? "setup" : "hold";
        const bool rises = std::string(edge) == "rise";
        const bool q_rises = name == "setup" ? rises : !rises;
        std::vector<std::tuple<double, double, std::string>> places;
        for (double clock : middles(table.index_1))
          for (double data : table.index_2) places.push_back({clock, data, "interval middle"});
        for (double clock : table.index_1)
          for (double data : middles(table.index_2)) places.push_back({clock, data, "interval middle"});
        for (double clock : middles(table.index_1))
          for (double data : middles(table.index_2)) places.push_back({clock, data, "cell centre"});

        // where the written table crosses zero on a grid line or in a cell
        const std::size_t rows = table.index_1.size(), columns = table.index_2.size();
        auto along = [](const std::vector<double>& axis, std::size_t k, double t) { return axis[k] + t * (axis[k + 1] - axis[k]); };
        for (std::size_t i = 0; i < rows; ++i)
          for (std::size_t j = 0; j < columns; ++j) {
            if (i + 1 < rows)
              if (std::optional<double> u = interval_crossing(table.at(i, j), table.at(i + 1, j)))
                places.push_back({along(table.index_1, i, *u), table.index_2[j], "zero crossing"});
            if (j + 1 < columns)
              if (std::optional<double> v = interval_crossing(table.at(i, j), table.at(i, j + 1)))
                places.push_back({table.index_1[i], along(table.index_2, j, *v), "zero crossing"});
            if (i + 1 < rows && j + 1 < columns)
              if (std::optional<std::pair<double, double>> uv = cell_crossing(
                      table.at(i, j), table.at(i, j + 1), table.at(i + 1, j), table.at(i + 1, j + 1)))
                places.push_back({along(table.index_1, i, uv->first), along(table.index_2, j, uv->second), "zero crossing"});
          }

        std::optional<std::size_t> sample;
        for (auto [clock, data, where] : places) {
          Check check = check_at(name, edge, where, clock, data);
          check.recorded = recorded(name, edge, q_rises, check.clock, check.data);
          if (name == "setup") check.recorded_push_out = recorded("push_out", edge, q_rises, check.clock, check.data);
          checks->push_back(check);
          if (!sample || from_sample_point(clock, data) < from_sample_point(checks->at(*sample).clock, checks->at(*sample).data))
            sample = checks->size() - 1;
        }
        for (auto [clock, data] : named_points)
          if (inside(table.index_1, clock) && inside(table.index_2, data)) checks->push_back(check_at(name, edge, "named", clock, data));
        for (const ReportedPoint& point : reported_points)
          if (point.table == name && point.edge == edge) checks->push_back(check_at(name, edge, "reported", point.clock, point.data));

        // written values at every point, searches at the named points and
        // at the recorded point nearest the first named one
        for (Check& check : *checks) {
          if (check.table != name || check.edge != edge) continue;
          check.written = table.lookup(check.clock, check.data);
          if (name == "setup")
            check.push_out_written = written_at("push_out", edge, check.clock, check.data);
        }
        for (std::size_t k = 0; k < checks->size(); ++k) {
          Check& check = (*checks)[k];
          if (check.table != name || check.edge != edge) continue;
          bool named = check.where == "named" || check.where == "reported";
          if (named) simulate(check, true, {});
          else if (sample && k == *sample && check.recorded) simulate(check, true, {});
          else if (name == "hold") {
            simulate(check, false, {});
          }
        }
      }

    for (const char* edge : {"high", "low"}) {
      const Table table = read_check(library, cell, "CLK", "CLK", "min_pulse_width",
                                     std::string(edge) == "high" ? "rise_constraint" : "fall_constraint");
      std::optional<std::size_t> sample;
      std::size_t first = checks->size();
      for (double clock : middles(table.index_1)) {
        Check check = check_at("min_pulse_width", edge, "interval middle", clock, 0);
        double data = 0;
        std::optional<double> rising = recorded("min_pulse_width", edge, true, check.clock, data);
        std::optional<double> falling = recorded("min_pulse_width", edge, false, check.clock, data);
        if (rising && falling) check.recorded = std::max(*rising, *falling);
        checks->push_back(check);
        if (!sample || from_sample_point(clock, 0) < from_sample_point(checks->at(*sample).clock, 0))
          sample = checks->size() - 1;
      }
      for (double clock : named_clocks)
        if (inside(table.index_1, clock)) checks->push_back(check_at("min_pulse_width", edge, "named", clock, 0));
      for (std::size_t k = first; k < checks->size(); ++k) {
        Check& check = (*checks)[k];
        check.written = table.lookup(check.clock);
        if (check.where == "named") {
          simulate(check, true, {});
        } else if (sample && k == *sample && check.recorded) {
          simulate(check, true, {});
        } else {
          simulate(check, false, {});
        }
      }
    }

    // every search of the record beside the written table; capture limits
    // are not written, and a pulse width is the larger of both Q edges
    recorded_checks = new std::vector<RecordedCheck>;
    std::map<std::pair<std::string, double>, std::vector<double>> pulse_searches;
    for (const FlopSearch& search : record.searches) {
      if (search.name == "capture_limit") continue;
      if (search.name == "min_pulse_width") {
        pulse_searches[{search.edge, search.clock_slew}].push_back(search.value);
        continue;
      }
      recorded_checks->push_back({search.name, search.edge, search.clock_slew, search.data_slew,
                                  written_at(search.name, search.edge, search.clock_slew, search.data_slew), search.value});
    }
    for (const auto& [key, values] : pulse_searches) {
      if (values.size() != 2) throw std::runtime_error(fmt::format("the record holds {} pulse searches at CLK {} ps", values.size(), key.second / ps));
      recorded_checks->push_back({"min_pulse_width", key.first, key.second, 0, written_at("min_pulse_width", key.first, key.second, 0),
                                  std::max(values[0], values[1])});
    }

    between = new std::vector<Check>;
    between_searches = new std::vector<ConstraintPoint>;
    for (const ReportedPoint& place : between_points) {
      Check check = check_at(place.table, place.edge, "between judged points", place.clock, place.data);
      check.written = written_at(place.table, place.edge, place.clock, place.data);
      check.simulated = between_searches->size();
      between->push_back(check);
      ConstraintPoint point;
      point.name = place.table;
      point.edge = place.edge;
      point.clock_slew = place.clock;
      point.data_slew = place.data;
      between_searches->push_back(point);
    }

    KitSpec kit = kits->at("hd");
    const fs::path runs = binary_dir() / "test_runs" / "accuracy_constraints";
    fs::remove_all(runs);
    SpicePool pool(runs.string(), requested_workers());
    search_points(kit, kit.flops.front(), options, FlopOptions{}, *points, pool);
    FlopOptions fine;
    fine.resolution = between_stop;
    search_points(kit, kit.flops.front(), options, fine, *between_searches, pool);
    std::cout << fmt::format("{} checks, {} of them simulated, and {} points searched to {:.1f} ps, in {} ngspice runs\n",
                             checks->size(), points->size(), between_searches->size(), between_stop / ps, pool.runs());

    std::cout << fmt::format("{:<16} {:<5} {:<16} {:>9} {:>9} {:>10} {:>10} {:>10} {:>9}  {}\n", "table", "edge", "point",
                             "CLK ps", "D ps", "table ps", "recorded", "searched", "push ps", "at written value");
    for (const Check& check : *checks) {
      const ConstraintPoint* point = check.simulated ? &points->at(*check.simulated) : nullptr;
      std::string recorded_text = check.recorded ? fmt::format("{:.1f}", *check.recorded / ps) : "-";
      std::string searched_text = point && point->search && point->failure.empty() ? fmt::format("{:.1f}", point->value / ps) : "-";
      std::string push_text = "-";
      if (check.table == "setup") {
        std::optional<double> push_out = point && point->search ? std::optional<double>(point->push_out) : check.recorded_push_out;
        if (push_out) push_text = fmt::format("{:.1f}", (check.push_out_written - *push_out) / ps);
      }
      std::string at_written = !point                   ? "-"
                               : !point->failure.empty() ? point->failure
                               : point->written          ? (point->works_at_written ? "works" : "fails")
                                                         : "-";
      std::cout << fmt::format("{:<16} {:<5} {:<16} {:>9.1f} {:>9.1f} {:>10.1f} {:>10} {:>10} {:>9}  {}\n", check.table,
                               check.edge, check.where, check.clock / ps, check.data / ps, check.written / ps,
                               recorded_text, searched_text, push_text, at_written);
    }
  }

  // The suites below share one simulation, which the process ends with
  static void TearDownTestSuite() {}

  void SetUp() override { ASSERT_NE(checks, nullptr) << "no extracted dfxtp_1: run make build/extracted/.done"; }

  // Every check of one table within 5 % or 2 ps of its search, recorded or
  // fresh, and a setup's push-out within the same bound of setup.csv
  static void within_bound(const std::string& table, const std::string& edge) {
    int count = 0;
    // each figure's worst share of its bound, and where
    std::map<std::string, std::pair<double, std::string>> worst;
    auto judge = [&](const std::string& figure, const std::string& where, double written, double searched) {
      double allowed = std::max(0.05 * std::fabs(searched), 2 * ps);
      EXPECT_LE(std::fabs(written - searched), allowed)
          << where << ": " << figure << " written " << written / ps << " ps, search " << searched / ps << " ps";
      auto& [share, at] = worst.emplace(figure, std::make_pair(-1.0, std::string())).first->second;
      if (std::fabs(written - searched) / allowed > share) {
        share = std::fabs(written - searched) / allowed;
        at = fmt::format("{}: {:+.2f} ps of {:.2f} ps", where, (written - searched) / ps, searched / ps);
      }
    };
    for (const Check& check : *checks) {
      if (check.table != table || check.edge != edge) continue;
      ++count;
      std::string where = fmt::format("{} {} {} at CLK {:.1f} ps D {:.1f} ps", table, edge, check.where, check.clock / ps,
                                      check.data / ps);
      const ConstraintPoint* point = check.simulated ? &points->at(*check.simulated) : nullptr;
      std::optional<double> value = check.recorded, push_out = check.recorded_push_out;
      if (point && point->search) {
        ASSERT_TRUE(point->failure.empty()) << where << ": " << point->failure;
        value = point->value;
        push_out = point->push_out;
      }
      ASSERT_TRUE(value) << where << ": the committed record holds no search here";
      judge(table, where, check.written, *value);
      if (table != "setup") continue;
      ASSERT_TRUE(push_out) << where << ": the committed record holds no push-out here";
      judge("push-out", where, check.push_out_written, *push_out);
    }
    EXPECT_GT(count, 0) << table << " " << edge << " has no point between grid points";
    for (const auto& [figure, share_at] : worst)
      std::cout << fmt::format("{} {}: {} points, worst share of the bound {:.2f} at {}\n", figure, edge, count,
                               share_at.first, share_at.second);
  }

  // The flop keeps the captured value with D moved at the written hold,
  // and takes the new value at the written pulse width for both Q edges.
  // The hold's own definition, a clock-to-Q at most 10 % above settled, is
  // held by the 5 % or 2 ps bound, which lets the written hold lie a little
  // before the searched one.
  static void works_at_written(const std::string& table) {
    int count = 0;
    for (const Check& check : *checks) {
      if (check.table != table) continue;
      ++count;
      ASSERT_TRUE(check.simulated) << table << " " << check.edge << " " << check.where << " was not run";
      const ConstraintPoint& point = points->at(*check.simulated);
      ASSERT_TRUE(point.failure.empty()) << point.failure;
      EXPECT_TRUE(point.works_at_written) << table << " " << check.edge << " " << check.where << " at CLK "
                                          << check.clock / ps << " ps D " << check.data / ps
                                          << " ps: the flop fails at the written " << check.written / ps << " ps";
    }
    EXPECT_GT(count, 0);
  }

  static std::map<std::string, KitSpec>* kits;
  static std::vector<Check>* checks;
  static std::vector<ConstraintPoint>* points;
  static std::vector<Check>* between;
  static std::vector<ConstraintPoint>* between_searches;
  static std::vector<RecordedCheck>* recorded_checks;
};

std::map<std::string, KitSpec>* accuracy_constraints::kits = nullptr;
std::vector<Check>* accuracy_constraints::checks = nullptr;
std::vector<ConstraintPoint>* accuracy_constraints::points = nullptr;
std::vector<Check>* accuracy_constraints::between = nullptr;
std::vector<ConstraintPoint>* accuracy_constraints::between_searches = nullptr;
std::vector<RecordedCheck>* accuracy_constraints::recorded_checks = nullptr;

}  // namespace

TEST_F(accuracy_constraints, setup_rise_between_grid_points) { within_bound("setup", "rise"); }
TEST_F(accuracy_constraints, setup_fall_between_grid_points) { within_bound("setup", "fall"); }
TEST_F(accuracy_constraints, hold_rise_between_grid_points) { within_bound("hold", "rise"); }
TEST_F(accuracy_constraints, hold_fall_between_grid_points) { within_bound("hold", "fall"); }
TEST_F(accuracy_constraints, pulse_high_between_grid_points) { within_bound("min_pulse_width", "high"); }
TEST_F(accuracy_constraints, pulse_low_between_grid_points) { within_bound("min_pulse_width", "low"); }
TEST_F(accuracy_constraints, flop_keeps_the_captured_value_at_the_written_hold) { works_at_written("hold"); }

// Within 5 % or 2 ps a pulse-width table can still lie below the searched
// width where the width bends, and the flop then loses the new value at
// the written width. Until it takes it everywhere the miss stands on the
// pending list.
class written_pulse_width : public accuracy_constraints {};

TEST_F(written_pulse_width, flop_takes_the_new_value_at_the_written_pulse_width) {
  const std::string key = "olclocktree:pulse_width_written";
  int fails = 0;
  for (const Check& check : *checks) {
    if (check.table != "min_pulse_width") continue;
    ASSERT_TRUE(check.simulated);
    const ConstraintPoint& point = points->at(*check.simulated);
    ASSERT_TRUE(point.failure.empty()) << point.failure;
    if (point.works_at_written) continue;
    ++fails;
    std::cout << fmt::format("min_pulse_width {} {} at CLK {:.1f} ps: the flop fails at the written {:.1f} ps\n", check.edge,
                             check.where, check.clock / ps, check.written / ps);
  }
  if (fails) {
    EXPECT_TRUE(pending_lists(key)) << fails << " pulse-width points fail and " << key << " is not listed";
  } else {
    EXPECT_FALSE(pending_lists(key)) << key << " stands on signoff/pending although every point works";
  }
}

// The recorded search nearest CLK 0.5 ns, D 0.3 ns of each table, which
// refinement started from the points around it, gives the recorded result
// within the search's stop when searched afresh on its full bracket
TEST_F(accuracy_constraints, recorded_searches_reproduce) {
  int count = 0;
  for (const Check& check : *checks) {
    if (check.where == "named" || check.where == "reported" || !check.simulated) continue;
    const ConstraintPoint& point = points->at(*check.simulated);
    if (!point.search) continue;
    ++count;
    ASSERT_TRUE(point.failure.empty()) << point.failure;
    ASSERT_TRUE(check.recorded);
    EXPECT_NEAR(point.value, *check.recorded, 0.5 * ps) << check.table << " " << check.edge << " at CLK " << check.clock / ps;
    if (check.table == "setup") {
      EXPECT_NEAR(point.push_out, *check.recorded_push_out, 0.5 * ps) << check.edge;
    }
  }
  EXPECT_EQ(count, 6) << "one point of each of the six tables";
}

// Points between those that refinement judges, searched to 0.1 ps, within
// 5 % or 2 ps of the written table
TEST_F(accuracy_constraints, between_judged_points) {
  for (const Check& check : *between) {
    const ConstraintPoint& point = between_searches->at(*check.simulated);
    std::string where = fmt::format("{} {} at CLK {:.1f} ps D {:.1f} ps", check.table, check.edge, check.clock / ps,
                                    check.data / ps);
    ASSERT_TRUE(point.failure.empty()) << where << ": " << point.failure;
    double allowed = std::max(0.05 * std::fabs(point.value), 2 * ps);
    double miss = check.written - point.value;
    std::cout << fmt::format("{}: written {:.2f} ps, searched {:.2f} ps, {:+.2f} ps, {:.2f} of the bound\n", where,
                             check.written / ps, point.value / ps, miss / ps, std::fabs(miss) / allowed);
    EXPECT_LE(std::fabs(miss), allowed) << where;
  }
  EXPECT_EQ(between->size(), between_points.size());
}

// Every search that the committed record holds, at grid points, judged
// points and points of earlier grids alike, within 5 % or 2 ps of the
// written table
TEST_F(accuracy_constraints, every_recorded_search) {
  std::map<std::string, std::pair<int, double>> worst;
  int misses = 0;
  for (const RecordedCheck& check : *recorded_checks) {
    double allowed = std::max(0.05 * std::fabs(check.searched), 2 * ps);
    double share = std::fabs(check.written - check.searched) / allowed;
    auto& [count, largest] = worst[check.figure + " " + check.edge];
    ++count;
    largest = std::max(largest, share);
    if (share <= 1) continue;
    ++misses;
    std::cout << fmt::format("{} {} at CLK {:.1f} ps D {:.1f} ps: written {:.2f} ps, recorded {:.2f} ps, {:.2f} of the bound\n",
                             check.figure, check.edge, check.clock / ps, check.data / ps, check.written / ps,
                             check.searched / ps, share);
  }
  for (const auto& [figure, count_largest] : worst)
    std::cout << fmt::format("{}: {} recorded searches, worst share of the bound {:.2f}\n", figure, count_largest.first,
                             count_largest.second);
  EXPECT_EQ(worst.size(), 8u) << "setup, push-out and hold of both D edges, and both pulse widths";
  EXPECT_EQ(misses, 0);
}
