// ----------------------------------------------------------------------
// test_grid.cpp: grid refinement tests
// ----------------------------------------------------------------------
#include <cmath>
#include <functional>
#include <limits>
#include <map>
#include <random>
#include <stdexcept>
#include <tuple>
#include <vector>

#include <gtest/gtest.h>

#include "char/flipflop.hpp"
#include "char/grid.hpp"

using namespace olct;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

constexpr double kFlatDelay = 100 * ps;
constexpr double kFlatSlew  = 40 * ps;

// Same expression as the product, so keys compare equal bit for bit
double mid(double low, double high) { return 0.5 * (low + high); }

// Simulated value that an interpolation of `interpolated` misses by `percent` of itself
double missed_by(double interpolated, double percent) { return interpolated / (1 - percent / 100); }

using Model = std::function<Sample(const PointKey&)>;

void simulate(TablePlan& plan, const Model& model) {
  for (const PointKey& point : plan.needed()) plan.add(point, model(point));
}

// Flat table whose delay differs at the listed points
Model flat(double base, std::map<PointKey, double> delays = {}) {
  return [=](const PointKey& point) {
    auto found = delays.find(point);
    return Sample{found == delays.end() ? base : found->second, kFlatSlew};
  };
}

const std::vector<double> kSlews = {10 * ps, 90 * ps};
const std::vector<double> kLoads = {1 * fF, 9 * fF};
const double kMidSlew = mid(kSlews[0], kSlews[1]);
const double kMidLoad = mid(kLoads[0], kLoads[1]);

TablePlan two_by_two() { return TablePlan(kSlews, kLoads); }

std::vector<double> capped_slews(std::size_t points) { return geometric_axis(5 * ps, 5000 * ps, points); }

}  // namespace

// ----------------------------------------------------------------------
// Axes
// ----------------------------------------------------------------------

TEST(GeometricAxis, EndsExactAndRatioConstant) {
  const std::vector<double> axis = geometric_axis(5 * ps, 5000 * ps, 7);
  ASSERT_EQ(axis.size(), 7u);
  EXPECT_EQ(axis.front(), 5 * ps);
  EXPECT_EQ(axis.back(), 5000 * ps);
  for (std::size_t index = 0; index + 1 < axis.size(); ++index)
    EXPECT_NEAR(axis[index + 1] / axis[index], std::sqrt(10.0), 1e-12) << index;
}

TEST(GeometricAxis, TwoPointsAreTheEnds) {
  EXPECT_EQ(geometric_axis(0.5 * fF, 200 * fF, 2), (std::vector<double>{0.5 * fF, 200 * fF}));
}

TEST(GeometricAxis, BadInputsThrow) {
  EXPECT_THROW(geometric_axis(1.0, 2.0, 1), std::invalid_argument);
  EXPECT_THROW(geometric_axis(1.0, 2.0, 0), std::invalid_argument);
  EXPECT_THROW(geometric_axis(0.0, 2.0, 3), std::invalid_argument);
  EXPECT_THROW(geometric_axis(-1.0, 2.0, 3), std::invalid_argument);
  EXPECT_THROW(geometric_axis(std::numeric_limits<double>::quiet_NaN(), 2.0, 3), std::invalid_argument);
  EXPECT_THROW(geometric_axis(2.0, 2.0, 3), std::invalid_argument);
  EXPECT_THROW(geometric_axis(2.0, 1.0, 3), std::invalid_argument);
}

// ----------------------------------------------------------------------
// Plan bookkeeping
// ----------------------------------------------------------------------

TEST(TablePlan, OnePointAxisRefused) {
  EXPECT_THROW(TablePlan({10 * ps}, kLoads), std::invalid_argument);
  EXPECT_THROW(TablePlan(kSlews, {1 * fF}), std::invalid_argument);
}

TEST(TablePlan, NeededCoversGridMiddlesAndCentre) {
  TablePlan plan = two_by_two();
  EXPECT_EQ(plan.needed().size(), 9u);
  simulate(plan, flat(kFlatDelay));
  EXPECT_TRUE(plan.needed().empty());
  EXPECT_EQ(plan.at(kMidSlew, kMidLoad).delay, kFlatDelay);
}

TEST(TablePlan, RefineBeforeSimulationThrows) {
  TablePlan plan = two_by_two();
  EXPECT_THROW(plan.refine(), std::logic_error);
}

TEST(TablePlan, RefineWithOneMidpointMissingThrows) {
  TablePlan plan = two_by_two();
  const std::vector<PointKey> needed = plan.needed();
  for (std::size_t index = 0; index + 1 < needed.size(); ++index) plan.add(needed[index], flat(kFlatDelay)(needed[index]));
  EXPECT_THROW(plan.refine(), std::logic_error);
}

TEST(TablePlan, UnsimulatedPointThrows) {
  TablePlan plan = two_by_two();
  EXPECT_THROW(plan.at(kSlews[0], kLoads[0]), std::logic_error);
  simulate(plan, flat(kFlatDelay));
  EXPECT_THROW(plan.at(20 * ps, kLoads[0]), std::logic_error);
}

// ----------------------------------------------------------------------
// Split rule
// ----------------------------------------------------------------------

TEST(GridRefine, FlatTableIsDone) {
  TablePlan plan = two_by_two();
  simulate(plan, flat(kFlatDelay));
  RefineResult result = plan.refine();
  EXPECT_TRUE(result.done);
  EXPECT_FALSE(result.capped);
  EXPECT_EQ(plan.slews(), kSlews);
  EXPECT_EQ(plan.loads(), kLoads);
}

TEST(GridRefine, MissJustPastSplits) {
  TablePlan slew_plan = two_by_two();
  simulate(slew_plan, flat(kFlatDelay, {{{kMidSlew, kLoads[0]}, missed_by(kFlatDelay, 2.51)}}));
  RefineResult slew_result = slew_plan.refine();
  EXPECT_FALSE(slew_result.done);
  EXPECT_EQ(slew_result.split_slew, 1u);
  EXPECT_EQ(slew_result.split_load, 0u);
  EXPECT_NEAR(slew_result.worst_percent, 2.51, 1e-9);
  EXPECT_EQ(slew_plan.slews(), (std::vector<double>{kSlews[0], kMidSlew, kSlews[1]}));
  EXPECT_EQ(slew_plan.loads(), kLoads);

  TablePlan load_plan = two_by_two();
  simulate(load_plan, flat(kFlatDelay, {{{kSlews[1], kMidLoad}, missed_by(kFlatDelay, 2.51)}}));
  RefineResult load_result = load_plan.refine();
  EXPECT_FALSE(load_result.done);
  EXPECT_EQ(load_result.split_slew, 0u);
  EXPECT_EQ(load_result.split_load, 1u);
  EXPECT_EQ(load_plan.loads(), (std::vector<double>{kLoads[0], kMidLoad, kLoads[1]}));
}

TEST(GridRefine, MissJustUnderDoesNotSplit) {
  TablePlan plan = two_by_two();
  simulate(plan, flat(kFlatDelay, {{{kMidSlew, kLoads[0]}, missed_by(kFlatDelay, 2.49)},
                                   {{kSlews[1], kMidLoad}, missed_by(kFlatDelay, 2.49)}}));
  RefineResult result = plan.refine();
  EXPECT_TRUE(result.done);
  EXPECT_FALSE(result.capped);
  EXPECT_EQ(result.split_slew + result.split_load, 0u);
  EXPECT_NEAR(result.worst_percent, 2.49, 1e-9);
  EXPECT_EQ(plan.slews(), kSlews);
  EXPECT_EQ(plan.loads(), kLoads);
}

// At 10 ps the 2.5 % share is 0.25 ps, so the 1 ps floor decides
TEST(GridRefine, SmallValueMissUnderOnePicosecondDoesNotSplit) {
  TablePlan plan = two_by_two();
  simulate(plan, flat(10 * ps, {{{kMidSlew, kLoads[0]}, 10.9 * ps}}));
  RefineResult result = plan.refine();
  EXPECT_TRUE(result.done);
  EXPECT_EQ(plan.slews(), kSlews);
  EXPECT_GT(result.worst_percent, 2.5);
}

TEST(GridRefine, SmallValueMissPastOnePicosecondSplits) {
  TablePlan plan = two_by_two();
  simulate(plan, flat(10 * ps, {{{kMidSlew, kLoads[0]}, 11.1 * ps}}));
  RefineResult result = plan.refine();
  EXPECT_FALSE(result.done);
  EXPECT_EQ(result.split_slew, 1u);
  EXPECT_NEAR(result.worst_ratio, 1.1, 1e-6);
}

// ----------------------------------------------------------------------
// Worst picks
// ----------------------------------------------------------------------

TEST(GridRefine, WorseIntervalSplitInBothOrders) {
  const std::vector<double> slews = {10 * ps, 50 * ps, 90 * ps};
  const double first = mid(slews[0], slews[1]), second = mid(slews[1], slews[2]);
  const std::vector<double> first_split = {slews[0], first, slews[1], slews[2]};
  const std::vector<double> second_split = {slews[0], slews[1], second, slews[2]};

  for (auto [first_percent, second_percent, expected] :
       {std::tuple{5.0, 3.0, first_split}, std::tuple{3.0, 5.0, second_split}}) {
    TablePlan plan(slews, kLoads);
    simulate(plan, flat(kFlatDelay, {{{first, kLoads[0]}, missed_by(kFlatDelay, first_percent)},
                                     {{second, kLoads[0]}, missed_by(kFlatDelay, second_percent)}}));
    RefineResult result = plan.refine();
    EXPECT_EQ(result.split_slew, 1u);
    EXPECT_EQ(plan.slews(), expected) << "first " << first_percent << " %, second " << second_percent << " %";
    EXPECT_NEAR(result.worst_percent, 5.0, 1e-9);
  }
}

TEST(GridRefine, WorseFigureReportedInBothOrders) {
  for (auto [delay_percent, slew_percent, figure] :
       {std::tuple{5.0, 3.0, "delay"}, std::tuple{3.0, 5.0, "slew"}}) {
    TablePlan plan = two_by_two();
    simulate(plan, [&](const PointKey& point) {
      bool missed = point == PointKey{kMidSlew, kLoads[0]};
      return Sample{missed ? missed_by(kFlatDelay, delay_percent) : kFlatDelay,
                    missed ? missed_by(kFlatSlew, slew_percent) : kFlatSlew};
    });
    RefineResult result = plan.refine();
    EXPECT_NEAR(result.worst_percent, 5.0, 1e-9);
    EXPECT_EQ(result.worst_where.rfind(figure, 0), 0u) << result.worst_where;
  }
}

// A centre miss that neither edge explains goes to the axis whose edge misses more
TEST(GridRefine, CentreMissGoesToWorseAxisInBothOrders) {
  for (auto [slew_edge, load_edge, to_slew] : {std::tuple{2.0, 1.0, true}, std::tuple{1.0, 2.0, false}}) {
    TablePlan plan = two_by_two();
    simulate(plan, flat(kFlatDelay, {{{kMidSlew, kLoads[0]}, missed_by(kFlatDelay, slew_edge)},
                                     {{kSlews[0], kMidLoad}, missed_by(kFlatDelay, load_edge)},
                                     {{kMidSlew, kMidLoad}, missed_by(kFlatDelay, 5.0)}}));
    RefineResult result = plan.refine();
    EXPECT_FALSE(result.done);
    EXPECT_EQ(result.split_slew, to_slew ? 1u : 0u) << slew_edge << " / " << load_edge;
    EXPECT_EQ(result.split_load, to_slew ? 0u : 1u) << slew_edge << " / " << load_edge;
  }
}

// ----------------------------------------------------------------------
// Cap
// ----------------------------------------------------------------------

TEST(GridRefine, AxisOneUnderCapStillGrows) {
  const std::vector<double> slews = capped_slews(11);
  TablePlan plan(slews, kLoads);
  simulate(plan, flat(kFlatDelay, {{{mid(slews[0], slews[1]), kLoads[0]}, missed_by(kFlatDelay, 5.0)}}));
  RefineResult result = plan.refine();
  EXPECT_FALSE(result.capped);
  EXPECT_EQ(result.split_slew, 1u);
  EXPECT_EQ(plan.slews().size(), 12u);
}

TEST(GridRefine, CappedAxisDoesNotGrow) {
  const std::vector<double> slews = capped_slews(12);
  TablePlan plan(slews, kLoads);
  simulate(plan, flat(kFlatDelay, {{{mid(slews[0], slews[1]), kLoads[0]}, missed_by(kFlatDelay, 5.0)}}));
  RefineResult result = plan.refine();
  EXPECT_TRUE(result.capped);
  EXPECT_FALSE(result.done);
  EXPECT_EQ(result.split_slew, 0u);
  EXPECT_EQ(plan.slews(), slews);
}

TEST(GridRefine, CentreMissGoesToAxisWithRoom) {
  const std::vector<double> slews = capped_slews(12);
  const double slew_middle = mid(slews[0], slews[1]);
  TablePlan plan(slews, kLoads);
  simulate(plan, flat(kFlatDelay, {{{slew_middle, kLoads[0]}, missed_by(kFlatDelay, 2.0)},
                                   {{slews[0], kMidLoad}, missed_by(kFlatDelay, 1.0)},
                                   {{slew_middle, kMidLoad}, missed_by(kFlatDelay, 5.0)}}));
  RefineResult result = plan.refine();
  EXPECT_FALSE(result.capped);
  EXPECT_EQ(result.split_slew, 0u);
  EXPECT_EQ(result.split_load, 1u);
  EXPECT_EQ(plan.slews().size(), 12u);
}

// ----------------------------------------------------------------------
// Whole loop
// ----------------------------------------------------------------------

// Every pass that is neither done nor capped adds a grid line, so a 2 x 2
// start must stop within 10 + 10 splitting passes and one final pass
TEST(GridRefine, NoisyTableStopsWithinCap) {
  std::mt19937 noise(1);
  auto jitter = [&] { return 1 + 0.01 * (2.0 * double(noise()) / double(std::mt19937::max()) - 1); };
  auto model = [&](const PointKey& point) {
    auto [slew, load] = point;
    double delay = 20 * ps + 0.3 * slew + 2e3 * load + 30 * ps * std::log1p(slew / (50 * ps));
    double output_slew = 10 * ps + 0.1 * slew + 4e3 * load + 20 * ps * std::sqrt(load / fF);
    return Sample{delay * jitter(), output_slew * jitter()};
  };

  TablePlan plan(geometric_axis(5 * ps, 5000 * ps, 2), geometric_axis(0.5 * fF, 200 * fF, 2));
  RefineResult result;
  int passes = 0;
  while (passes < 40) {
    ++passes;
    simulate(plan, model);
    result = plan.refine();
    if (result.done || result.capped) break;
  }

  EXPECT_TRUE(result.done || result.capped);
  EXPECT_LE(passes, 21);
  EXPECT_LE(plan.slews().size(), 12u);
  EXPECT_LE(plan.loads().size(), 12u);
  EXPECT_GT(plan.slews().size() + plan.loads().size(), 4u);
}

// ----------------------------------------------------------------------
// Figure grids of the flip-flop constraints
// ----------------------------------------------------------------------

namespace {

const SplitRule kConstraintRule = FlopOptions().rule;
const std::vector<double> kClocks = {10 * ps, 5000 * ps};
const double kMidClock = mid(kClocks[0], kClocks[1]);

FigureGrid pulse_grid() { return FigureGrid(kClocks, {0.0}, {"min_pulse_width"}, kConstraintRule, "CLK slew", "D slew"); }

// Widths linear in the CLK slew except at the middle
void simulate_pulse(FigureGrid& grid, double middle) {
  for (const PointKey& point : grid.needed())
    grid.add(point, {point.first == kMidClock ? middle : 400 * ps + 0.5 * point.first});
}

}  // namespace

TEST(FigureGrid, OnePointSecondAxisIsOneDimensional) {
  FigureGrid grid = pulse_grid();
  const std::vector<PointKey> needed = grid.needed();
  ASSERT_EQ(needed.size(), 3u);
  for (const PointKey& point : needed) EXPECT_EQ(point.second, 0.0);
  simulate_pulse(grid, 400 * ps + 0.5 * kMidClock);
  RefineResult result = grid.refine();
  EXPECT_TRUE(result.done);
  EXPECT_EQ(result.split_load, 0u);
  EXPECT_EQ(grid.second(), std::vector<double>{0.0});
}

TEST(FigureGrid, MissJustPastFivePercentSplits) {
  const double straight = 400 * ps + 0.5 * kMidClock;
  FigureGrid past = pulse_grid(), under = pulse_grid();
  simulate_pulse(past, missed_by(straight, 5.01));
  simulate_pulse(under, missed_by(straight, 4.99));
  RefineResult split = past.refine(), kept = under.refine();
  EXPECT_FALSE(split.done);
  EXPECT_EQ(split.split_slew, 1u);
  EXPECT_EQ(past.first().size(), 3u);
  EXPECT_EQ(split.worst_where.rfind("min_pulse_width at CLK slew", 0), 0u) << split.worst_where;
  EXPECT_EQ(split.worst_where.find("D slew"), std::string::npos) << split.worst_where;
  EXPECT_TRUE(kept.done);
  EXPECT_EQ(under.first().size(), 2u);
}

// A hold near zero is held to 2 ps, not to 5 % of itself
TEST(FigureGrid, SmallValueMissAroundTwoPicosecondsInBothSenses) {
  for (double miss : {2.05 * ps, -2.05 * ps, 1.95 * ps, -1.95 * ps}) {
    FigureGrid grid(kClocks, {10 * ps, 20 * ps}, {"hold"}, kConstraintRule, "CLK slew", "D slew");
    for (const PointKey& point : grid.needed())
      grid.add(point, {point.first == kMidClock && point.second == 10 * ps ? miss : 0.0});
    RefineResult result = grid.refine();
    EXPECT_EQ(result.done, std::fabs(miss) < 2 * ps) << miss / ps;
    EXPECT_EQ(result.split_slew, std::fabs(miss) < 2 * ps ? 0u : 1u) << miss / ps;
  }
}

// The worse of two figures names the miss, whichever it is
TEST(FigureGrid, WorseOfTwoFiguresReportedInBothOrders) {
  for (bool setup_worse : {true, false}) {
    FigureGrid grid(kClocks, {0.0}, {"setup", "push_out"}, kConstraintRule, "CLK slew", "D slew");
    for (const PointKey& point : grid.needed()) {
      bool middle = point.first == kMidClock;
      double setup = 500 * ps + (middle ? (setup_worse ? 60 : 30) * ps : 0);
      double push_out = 40 * ps + (middle ? (setup_worse ? 3 : 6) * ps : 0);
      grid.add(point, {setup, push_out});
    }
    RefineResult result = grid.refine();
    EXPECT_EQ(result.worst_where.rfind(setup_worse ? "setup" : "push_out", 0), 0u) << result.worst_where;
  }
}

TEST(FigureGrid, WrongValueCountAndEmptyAxisRefused) {
  FigureGrid grid = pulse_grid();
  EXPECT_THROW(grid.add({kClocks[0], 0.0}, {1 * ps, 2 * ps}), std::invalid_argument);
  EXPECT_THROW(grid.add({kClocks[0], 0.0}, {}), std::invalid_argument);
  EXPECT_THROW(FigureGrid({}, {0.0}, {"hold"}, kConstraintRule, "CLK slew", "D slew"), std::invalid_argument);
  EXPECT_THROW(FigureGrid(kClocks, {}, {"hold"}, kConstraintRule, "CLK slew", "D slew"), std::invalid_argument);
  EXPECT_THROW(FigureGrid(kClocks, {0.0}, {}, kConstraintRule, "CLK slew", "D slew"), std::invalid_argument);
  EXPECT_THROW(grid.at(kMidClock, 0.0), std::logic_error);
}

// With one axis at its cap and both missing, neither axis grows, so that
// every point of the final axes has been simulated
TEST(FigureGrid, CapOnOneAxisSplitsNeither) {
  for (bool clock_capped : {true, false}) {
    std::vector<double> capped = geometric_axis(10 * ps, 5000 * ps, kConstraintRule.cap);
    std::vector<double> clocks = clock_capped ? capped : kClocks;
    std::vector<double> datas = clock_capped ? kClocks : capped;
    FigureGrid grid(clocks, datas, {"hold"}, kConstraintRule, "CLK slew", "D slew");
    const double miss_clock = mid(clocks[0], clocks[1]), miss_data = mid(datas[0], datas[1]);
    for (const PointKey& point : grid.needed())
      grid.add(point, {(point.first == miss_clock && point.second == datas[0]) ||
                               (point.first == clocks[0] && point.second == miss_data)
                           ? 50 * ps
                           : 0.0});
    RefineResult result = grid.refine();
    EXPECT_TRUE(result.capped) << clock_capped;
    EXPECT_FALSE(result.done) << clock_capped;
    EXPECT_EQ(result.split_slew + result.split_load, 0u) << clock_capped;
    EXPECT_EQ(grid.first(), clocks);
    EXPECT_EQ(grid.second(), datas);
    EXPECT_TRUE(grid.needed().empty());
  }
}
