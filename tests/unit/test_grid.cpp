// ----------------------------------------------------------------------
// test_grid.cpp: grid refinement tests
// ----------------------------------------------------------------------
#include <cmath>
#include <functional>
#include <limits>
#include <map>
#include <optional>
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
const SplitRule kPulseRule = FlopOptions().pulse_rule;
const double kStop = kConstraintRule.stop;
const std::vector<double> kClocks = {10 * ps, 5000 * ps};
const double kMidClock = mid(kClocks[0], kClocks[1]);

FigureGrid pulse_grid() { return FigureGrid(kClocks, {0.0}, {"min_pulse_width"}, kPulseRule, "CLK slew", "D slew"); }

// Widths linear in the CLK slew except at the points in off
void simulate_pulse(FigureGrid& grid, std::map<double, double> off) {
  for (const PointKey& point : grid.needed()) {
    auto found = off.find(point.first);
    grid.add(point, {found == off.end() ? 400 * ps + 0.5 * point.first : found->second});
  }
}
void simulate_pulse(FigureGrid& grid, double middle) { simulate_pulse(grid, {{kMidClock, middle}}); }

}  // namespace

TEST(FigureGrid, OnePointSecondAxisIsOneDimensional) {
  FigureGrid grid = pulse_grid();
  const std::vector<PointKey> needed = grid.needed();
  ASSERT_EQ(needed.size(), 9u) << "both ends and every eighth between";
  for (const PointKey& point : needed) EXPECT_EQ(point.second, 0.0);
  simulate_pulse(grid, 400 * ps + 0.5 * kMidClock);
  RefineResult result = grid.refine();
  EXPECT_TRUE(result.done);
  EXPECT_EQ(result.split_load, 0u);
  EXPECT_EQ(grid.second(), std::vector<double>{0.0});
}

// The bound of an interval is 5 % of the least value at its ends, here the
// 405 ps at 10 ps CLK slew, not 5 % of the 1655 ps at its middle, and the
// miss with the stop added must lie within it
TEST(FigureGrid, MissJustPastFivePercentOfTheLeastEndSplits) {
  const double straight = 400 * ps + 0.5 * kMidClock;
  const double least = 400 * ps + 0.5 * kClocks[0];
  const double limit = 0.05 * least - kStop;
  FigureGrid past = pulse_grid(), under = pulse_grid();
  simulate_pulse(past, straight + limit + 0.02 * ps);
  simulate_pulse(under, straight + limit - 0.02 * ps);
  RefineResult split = past.refine(), kept = under.refine();
  EXPECT_FALSE(split.done);
  EXPECT_EQ(split.split_slew, 1u);
  EXPECT_EQ(past.first().size(), 3u);
  EXPECT_NEAR(split.worst_ratio, (0.05 * least + 0.02 * ps) / (0.05 * least), 1e-9);
  EXPECT_NEAR(split.worst_miss, limit + 0.02 * ps, 1e-18);
  EXPECT_EQ(split.worst_where.rfind("min_pulse_width at CLK slew", 0), 0u) << split.worst_where;
  EXPECT_EQ(split.worst_where.find("D slew"), std::string::npos) << split.worst_where;
  EXPECT_TRUE(kept.done);
  EXPECT_EQ(under.first().size(), 2u);
}

// The least bound, with the smaller end on either side, and with the
// judged point smaller than both ends
TEST(SplitRuleLeastBound, LeastMagnitudeAmongEndsAndPointInBothOrders) {
  const SplitRule rule = kConstraintRule;
  EXPECT_DOUBLE_EQ(rule.allowed({100 * ps, 400 * ps}, 250 * ps), 5 * ps);
  EXPECT_DOUBLE_EQ(rule.allowed({400 * ps, 100 * ps}, 250 * ps), 5 * ps);
  EXPECT_DOUBLE_EQ(rule.allowed({-400 * ps, -100 * ps}, -250 * ps), 5 * ps);
  EXPECT_DOUBLE_EQ(rule.allowed({400 * ps, 300 * ps}, 60 * ps), 3 * ps);
  EXPECT_DOUBLE_EQ(rule.allowed({41 * ps, 400 * ps}, 250 * ps), 2.05 * ps);
  EXPECT_DOUBLE_EQ(rule.allowed({39 * ps, 400 * ps}, 250 * ps), 2 * ps);
  // values that differ in sign anywhere leave the floor
  EXPECT_DOUBLE_EQ(rule.allowed({-70 * ps, 400 * ps}, 160 * ps), 2 * ps);
  EXPECT_DOUBLE_EQ(rule.allowed({400 * ps, -70 * ps}, 160 * ps), 2 * ps);
  EXPECT_DOUBLE_EQ(rule.allowed({300 * ps, 400 * ps}, -1 * ps), 2 * ps);
  // without least_bound the point's own value sets the bound, as the driver tables take it
  SplitRule own = rule;
  own.least_bound = false;
  EXPECT_DOUBLE_EQ(own.allowed({-70 * ps, 400 * ps}, 160 * ps), 8 * ps);
}

TEST(ZeroCrossing, IntervalPlacesTheStraightLineZeroInBothSenses) {
  ASSERT_TRUE(interval_crossing(-30 * ps, 90 * ps));
  EXPECT_DOUBLE_EQ(*interval_crossing(-30 * ps, 90 * ps), 0.25);
  EXPECT_DOUBLE_EQ(*interval_crossing(90 * ps, -30 * ps), 0.75);
  EXPECT_FALSE(interval_crossing(30 * ps, 90 * ps));
  EXPECT_FALSE(interval_crossing(-30 * ps, -90 * ps));
  EXPECT_FALSE(interval_crossing(0.0, 90 * ps));  // a zero at a grid point is that grid point
  EXPECT_FALSE(interval_crossing(std::nan(""), 90 * ps));
}

TEST(ZeroCrossing, CellPointLiesOnTheBilinearZeroNearestTheCentre) {
  auto bilinear = [](const double c[4], double u, double v) {
    return c[0] * (1 - u) * (1 - v) + c[1] * (1 - u) * v + c[2] * u * (1 - v) + c[3] * u * v;
  };
  // every corner differs: a zero line across the cell, and one that cuts a corner
  const double across[4] = {-40, -10, 30, 70}, corner[4] = {-5, 20, 30, 80}, other[4] = {80, 30, 20, -5};
  for (const double* c : {across, corner, other}) {
    std::optional<std::pair<double, double>> point = cell_crossing(c[0], c[1], c[2], c[3]);
    ASSERT_TRUE(point);
    auto [u, v] = *point;
    EXPECT_NEAR(bilinear(c, u, v), 0, 1e-9);
    EXPECT_GE(u, 0);
    EXPECT_LE(u, 1);
    EXPECT_GE(v, 0);
    EXPECT_LE(v, 1);
    // no point of the zero line on 201 lines of either coordinate lies nearer the centre
    double distance = (u - 0.5) * (u - 0.5) + (v - 0.5) * (v - 0.5);
    for (int k = 0; k <= 200; ++k) {
      double t = k / 200.0;
      double a = c[0] * (1 - t) + c[2] * t, b = (c[1] - c[0]) * (1 - t) + (c[3] - c[2]) * t;
      double w = -a / b;
      if (w >= 0 && w <= 1) EXPECT_GE((t - 0.5) * (t - 0.5) + (w - 0.5) * (w - 0.5), distance - 1e-6);
    }
  }
  // the corner-cutting zero lies near the negative corner, at either end
  EXPECT_LT(cell_crossing(corner[0], corner[1], corner[2], corner[3])->first, 0.25);
  EXPECT_GT(cell_crossing(other[0], other[1], other[2], other[3])->first, 0.75);
  EXPECT_FALSE(cell_crossing(10, 20, 30, 40));
  EXPECT_FALSE(cell_crossing(-10, -20, -30, -40));
  EXPECT_FALSE(cell_crossing(0, 20, 30, 40));
}

namespace {

// A hold that rises straight from -30 ps to 90 ps over the CLK axis and
// is flat over the D axis, except at the points in off, at the points
// that needed() lists now
void simulate_hold_once(FigureGrid& grid, const std::map<PointKey, double>& off = {}) {
  for (const PointKey& point : grid.needed()) {
    auto found = off.find(point);
    double straight = -30 * ps + 120 * ps * (point.first - kClocks[0]) / (kClocks[1] - kClocks[0]);
    grid.add(point, {found == off.end() ? straight : found->second});
  }
}

// The same until refine() can run
void simulate_hold(FigureGrid& grid, const std::map<PointKey, double>& off = {}) {
  while (!grid.needed().empty()) simulate_hold_once(grid, off);
}

}  // namespace

// The zero crossing of each grid line is searched once the grid points
// place it, and a miss just past 2 ps less the stop there splits, in both
// senses
TEST(FigureGrid, ZeroCrossingJustPastTheFloorLessTheStopSplits) {
  const std::vector<double> datas = {10 * ps, 20 * ps};
  const double crossing = kClocks[0] + 0.25 * (kClocks[1] - kClocks[0]);
  for (double miss : {1.52 * ps, -1.52 * ps, 1.48 * ps, -1.48 * ps}) {
    FigureGrid grid(kClocks, datas, {"hold"}, kConstraintRule, "CLK slew", "D slew");
    simulate_hold_once(grid);
    std::vector<PointKey> crossings = grid.needed();
    ASSERT_EQ(crossings.size(), 3u) << "one on each grid line and one in the cell";
    EXPECT_EQ(crossings[0], (PointKey{crossing, datas[0]}));
    EXPECT_EQ(crossings[1], (PointKey{crossing, datas[1]}));
    EXPECT_NEAR(crossings[2].first, crossing, 1e-18);
    simulate_hold_once(grid, {{{crossing, datas[0]}, miss}});
    EXPECT_TRUE(grid.needed().empty());
    RefineResult result = grid.refine();
    EXPECT_EQ(result.done, std::fabs(miss) < 1.5 * ps) << miss / ps;
    EXPECT_EQ(result.split_slew, std::fabs(miss) < 1.5 * ps ? 0u : 1u) << miss / ps;
    EXPECT_EQ(result.split_load, 0u);
  }
}

// The middle of an interval whose ends differ in sign is held to 2 ps
// less the stop, though 5 % of its own value is larger
TEST(FigureGrid, MiddleOfAnIntervalThatChangesSignHeldToTwoPicoseconds) {
  const std::vector<double> datas = {10 * ps};
  for (double miss : {1.52 * ps, 1.48 * ps}) {
    FigureGrid grid(kClocks, datas, {"hold"}, kConstraintRule, "CLK slew", "D slew");
    simulate_hold(grid, {{{kMidClock, datas[0]}, 30 * ps + miss}});
    EXPECT_EQ(grid.refine().done, miss < 1.5 * ps) << miss / ps;
  }
}

// A crossing inside a cell that misses goes to an axis though both edges pass
TEST(FigureGrid, CellCrossingMissSplitsAnAxis) {
  const std::vector<double> datas = {10 * ps, 20 * ps};
  FigureGrid grid(kClocks, datas, {"hold"}, kConstraintRule, "CLK slew", "D slew");
  simulate_hold_once(grid);
  std::vector<PointKey> crossings = grid.needed();
  ASSERT_EQ(crossings.size(), 3u);
  simulate_hold(grid, {{crossings[2], 2.5 * ps}});
  RefineResult result = grid.refine();
  EXPECT_FALSE(result.done);
  EXPECT_EQ(result.split_slew + result.split_load, 1u);
}

// Without least_bound no crossing is searched
TEST(FigureGrid, NoCrossingsWithoutLeastBound) {
  SplitRule rule = kConstraintRule;
  rule.least_bound = false;
  FigureGrid grid(kClocks, {10 * ps, 20 * ps}, {"hold"}, rule, "CLK slew", "D slew");
  simulate_hold(grid);
  EXPECT_TRUE(grid.needed().empty());
  EXPECT_TRUE(grid.crossings().empty());
}

// A hold near zero is held to 2 ps less the stop, not to 5 % of itself
TEST(FigureGrid, SmallValueMissAroundTwoPicosecondsInBothSenses) {
  for (double miss : {1.55 * ps, -1.55 * ps, 1.45 * ps, -1.45 * ps}) {
    FigureGrid grid(kClocks, {10 * ps, 20 * ps}, {"hold"}, kConstraintRule, "CLK slew", "D slew");
    for (std::vector<PointKey> points = grid.needed(); !points.empty(); points = grid.needed())
      for (const PointKey& point : points) grid.add(point, {point.first == kMidClock && point.second == 10 * ps ? miss : 0.0});
    RefineResult result = grid.refine();
    EXPECT_EQ(result.done, std::fabs(miss) < 1.5 * ps) << miss / ps;
    EXPECT_EQ(result.split_slew, std::fabs(miss) < 1.5 * ps ? 0u : 1u) << miss / ps;
  }
}

// The worse of two figures names the miss, whichever it is
TEST(FigureGrid, WorseOfTwoFiguresReportedInBothOrders) {
  for (bool setup_worse : {true, false}) {
    FigureGrid grid(kClocks, {0.0}, {"setup", "push_out"}, kConstraintRule, "CLK slew", "D slew");
    for (std::vector<PointKey> points = grid.needed(); !points.empty(); points = grid.needed())
      for (const PointKey& point : points) {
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
    for (std::vector<PointKey> points = grid.needed(); !points.empty(); points = grid.needed())
      for (const PointKey& point : points)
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

// ----------------------------------------------------------------------
// Judged points between the middles
// ----------------------------------------------------------------------

TEST(IntervalParts, HalvesOfASplitIntervalHoldTheSamePoints) {
  const double low = 10 * ps, high = 5000 * ps, middle = 0.5 * (low + high);
  const std::vector<double> eighths = interval_parts(low, high, 8);
  ASSERT_EQ(eighths.size(), 7u);
  EXPECT_EQ(eighths[3], middle);
  std::vector<double> halves = interval_parts(low, middle, 4);
  halves.push_back(middle);
  for (double point : interval_parts(middle, high, 4)) halves.push_back(point);
  EXPECT_EQ(halves, eighths) << "bit for bit, so that a split reuses the searches";
  EXPECT_EQ(interval_parts(low, middle, 2), std::vector<double>{eighths[1]});
  EXPECT_NEAR(eighths[0], low + (high - low) / 8, 1e-24);
  EXPECT_NEAR(eighths[6], low + 7 * (high - low) / 8, 1e-24);
}

TEST(IntervalParts, PartsNotAPowerOfTwoRefused) {
  for (std::size_t parts : {0u, 1u, 3u, 6u, 12u}) EXPECT_THROW(interval_parts(0, 1, parts), std::invalid_argument) << parts;
  EXPECT_EQ(interval_parts(0, 1, 2), std::vector<double>{0.5});
}

namespace {

// A setup of 1000 ps over the CLK axis, flat except at the points in off,
// on a grid with one D slew, simulated until refine() can run
void simulate_flat(FigureGrid& grid, const std::map<double, double>& off) {
  for (std::vector<PointKey> points = grid.needed(); !points.empty(); points = grid.needed())
    for (const PointKey& point : points) {
      auto found = off.find(point.first);
      grid.add(point, {found == off.end() ? 1000 * ps : found->second});
    }
}

}  // namespace

// Quarter points are judged once the middle shows more than half of the
// bound with the stop added, in both senses. Above the line the bound is
// 50 ps; below it, 5 % of the middle itself, so the limit is 23.90 ps.
TEST(FigureGrid, QuarterPointsWhereTheMiddleShowsHalfTheBound) {
  const double quarter = mid(kClocks[0], kMidClock), three_quarters = mid(kMidClock, kClocks[1]);
  for (double miss : {24.6 * ps, 24.4 * ps, -24.0 * ps, -23.8 * ps}) {
    FigureGrid grid(kClocks, {0.0}, {"setup"}, kConstraintRule, "CLK slew", "D slew");
    for (const PointKey& point : grid.needed()) grid.add(point, {point.first == kMidClock ? 1000 * ps + miss : 1000 * ps});
    std::vector<PointKey> finer = grid.needed();
    if (miss > 24.5 * ps || miss < -23.9 * ps) {
      EXPECT_EQ(finer, (std::vector<PointKey>{{quarter, 0.0}, {three_quarters, 0.0}})) << miss / ps;
    } else {
      EXPECT_TRUE(finer.empty()) << miss / ps;
    }
  }
}

// A quarter point that misses splits though the middle passes, on either
// side and with the other quarter point worse or better
TEST(FigureGrid, MissAtAQuarterPointSplitsOnEitherSide) {
  const double quarter = mid(kClocks[0], kMidClock), three_quarters = mid(kMidClock, kClocks[1]);
  for (bool first_side : {true, false})
    for (double miss : {49.6 * ps, 49.4 * ps}) {
      FigureGrid grid(kClocks, {0.0}, {"setup"}, kConstraintRule, "CLK slew", "D slew");
      double missed = first_side ? quarter : three_quarters, other = first_side ? three_quarters : quarter;
      simulate_flat(grid, {{kMidClock, 1030 * ps}, {missed, 1000 * ps + miss}, {other, 1020 * ps}});
      RefineResult result = grid.refine();
      EXPECT_EQ(result.done, miss < 49.5 * ps) << first_side << " " << miss / ps;
      EXPECT_EQ(result.split_slew, miss < 49.5 * ps ? 0u : 1u) << first_side << " " << miss / ps;
      if (!result.done) {
        EXPECT_NEAR(result.worst_miss, miss, 1e-18);
      }
    }
}

// A pulse width that bends near the first eighth of its interval, where
// its two Q edges meet, splits though the middle meets the line
TEST(FigureGrid, PulseBendNearAnEighthSplits) {
  const double eighth = interval_parts(kClocks[0], kClocks[1], 8).front();
  const double least = 400 * ps + 0.5 * kClocks[0];
  for (double miss : {0.05 * least - kStop + 0.02 * ps, 0.05 * least - kStop - 0.02 * ps}) {
    FigureGrid grid = pulse_grid();
    simulate_pulse(grid, std::map<double, double>{{eighth, 400 * ps + 0.5 * eighth - miss}});
    RefineResult result = grid.refine();
    bool past = miss > 0.05 * least - kStop;
    EXPECT_EQ(result.done, !past) << miss / ps;
    EXPECT_EQ(grid.first().size(), past ? 3u : 2u) << miss / ps;
  }
}

namespace {

// setup flat at 1000 ps and push-out at 40 ps over the CLK axis, except at
// the points in off, simulated until refine() can run
void simulate_setup(FigureGrid& grid, const std::map<double, std::pair<double, double>>& off) {
  for (std::vector<PointKey> points = grid.needed(); !points.empty(); points = grid.needed())
    for (const PointKey& point : points) {
      auto found = off.find(point.first);
      grid.add(point, found == off.end() ? std::vector<double>{1000 * ps, 40 * ps}
                                         : std::vector<double>{found->second.first, found->second.second});
    }
}

}  // namespace

// The push-out is judged at the middle against the full 2 ps, without the
// stop, in both senses
TEST(FigureGrid, PushOutAtTheMiddleKeepsTheFullBound) {
  for (double miss : {2.02 * ps, 1.98 * ps, -2.02 * ps, -1.98 * ps}) {
    FigureGrid grid(kClocks, {0.0}, {"setup", "push_out"}, kConstraintRule, "CLK slew", "D slew");
    simulate_setup(grid, {{kMidClock, {1000 * ps, 40 * ps + miss}}});
    RefineResult result = grid.refine();
    bool past = std::fabs(miss) > 2 * ps;
    EXPECT_EQ(result.done, !past) << miss / ps;
    EXPECT_EQ(grid.first().size(), past ? 3u : 2u) << miss / ps;
    EXPECT_NEAR(result.worst_ratio, std::fabs(miss) / (2 * ps), 1e-9) << miss / ps;
  }
}

// A push-out middle near the bound lists no quarter points, and where the
// setup's middle does, a push-out that misses at a quarter point does not
// split while a setup that misses there does
TEST(FigureGrid, PushOutIsNotJudgedAtQuarterPoints) {
  FigureGrid quiet(kClocks, {0.0}, {"setup", "push_out"}, kConstraintRule, "CLK slew", "D slew");
  for (const PointKey& point : quiet.needed())
    quiet.add(point, {1000 * ps, 40 * ps + (point.first == kMidClock ? 1.9 * ps : 0)});
  EXPECT_TRUE(quiet.needed().empty());

  const double quarter = mid(kClocks[0], kMidClock);
  for (bool setup_misses : {true, false}) {
    FigureGrid grid(kClocks, {0.0}, {"setup", "push_out"}, kConstraintRule, "CLK slew", "D slew");
    simulate_setup(grid, {{kMidClock, {1030 * ps, 40 * ps}},
                          {quarter, setup_misses ? std::pair{1050 * ps, 40 * ps} : std::pair{1010 * ps, 45 * ps}}});
    EXPECT_TRUE(grid.has({quarter, 0.0}));
    RefineResult result = grid.refine();
    EXPECT_EQ(result.done, !setup_misses) << setup_misses;
    EXPECT_EQ(grid.first().size(), setup_misses ? 3u : 2u) << setup_misses;
  }
}
