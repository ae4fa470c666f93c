// ----------------------------------------------------------------------
// test_flipflop_search.cpp: bisection and golden section with fake outcomes
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>

#include "char/flipflop.hpp"
#include "spice/measure.hpp"
#include "support.hpp"

using namespace olct;

namespace {

const double ps = 1e-12;
const double ns = 1e-9;

int run_bisection(Bisection& search, const std::function<bool(double)>& works) {
  while (!search.done()) {
    if (search.probes() >= 2) {
      EXPECT_GE(search.width(), 0.5 * ps) << "a probe below the stop";
    }
    search.report(works(search.next()));
  }
  return search.probes();
}

double run_golden(GoldenSection& search, const std::function<double(double)>& value) {
  while (!search.done()) search.report(value(search.next()));
  return search.best();
}

}  // namespace

// ----------------------------------------------------------------------
// Bisection
// ----------------------------------------------------------------------

TEST(Bisection, EndsWithTheSameOutcomeFail) {
  Bisection both_work(-1 * ns, 1 * ns, 0.5 * ps);
  both_work.report(true);
  EXPECT_THROW(both_work.report(true), SearchError);

  Bisection neither(-1 * ns, 1 * ns, 0.5 * ps);
  neither.report(false);
  EXPECT_THROW(neither.report(false), SearchError);
}

TEST(Bisection, EmptyBracketFails) {
  EXPECT_THROW(Bisection(1 * ns, 1 * ns, 0.5 * ps), SearchError);
  EXPECT_THROW(Bisection(1 * ns, -1 * ns, 0.5 * ps), SearchError);
}

TEST(Bisection, LargestSlewsBracketReachesNegativeHold) {
  double span = search_span(5 * ns, 5 * ns, 1 / 0.6, 1 * ns);
  EXPECT_NEAR(span, 17.6667 * ns, 0.001 * ns);
  const double boundary = -2.95 * ns;
  Bisection search(-span, span, 0.5 * ps);
  run_bisection(search, [&](double offset) { return offset >= boundary; });
  EXPECT_GE(search.passing(), boundary);
  EXPECT_LT(search.passing() - boundary, 0.5 * ps);
  EXPECT_LT(search.failing(), boundary);
}

TEST(Bisection, BoundaryNearAnEndIsResolved) {
  const double boundary = 0.6 * ps;
  Bisection low_end(0, 100 * ps, 0.5 * ps);
  run_bisection(low_end, [&](double x) { return x >= boundary; });
  EXPECT_GE(low_end.passing(), boundary);
  EXPECT_LT(low_end.passing() - boundary, 0.5 * ps);

  Bisection high_end(0, 100 * ps, 0.5 * ps);
  run_bisection(high_end, [&](double x) { return x <= 100 * ps - boundary; });
  EXPECT_LE(high_end.passing(), 100 * ps - boundary);
  EXPECT_LT(100 * ps - boundary - high_end.passing(), 0.5 * ps);
}

TEST(Bisection, StopsBelowTheResolutionAndNotBefore) {
  // just past the stop: one halving is still needed
  Bisection wide(0, 0.51 * ps, 0.5 * ps);
  EXPECT_EQ(run_bisection(wide, [](double x) { return x > 0.3 * ps; }), 3);
  EXPECT_LT(wide.width(), 0.5 * ps);

  // just inside: the ends alone settle it
  Bisection narrow(0, 0.49 * ps, 0.5 * ps);
  EXPECT_EQ(run_bisection(narrow, [](double x) { return x > 0.3 * ps; }), 2);

  // a bracket of 1 ns halves eleven times to 0.49 ps
  Bisection long_one(0, 1 * ns, 0.5 * ps);
  EXPECT_EQ(run_bisection(long_one, [](double x) { return x > 0.123 * ns; }), 2 + 11);
  EXPECT_GE(long_one.width(), 0.25 * ps);
}

TEST(Bisection, OutcomesInBothOrders) {
  Bisection rising(-1 * ns, 1 * ns, 0.5 * ps);
  run_bisection(rising, [](double x) { return x >= 0.2 * ns; });
  EXPECT_NEAR(rising.passing(), 0.2 * ns, 0.5 * ps);
  EXPECT_GE(rising.passing(), 0.2 * ns);

  Bisection falling(-1 * ns, 1 * ns, 0.5 * ps);
  run_bisection(falling, [](double x) { return x <= 0.2 * ns; });
  EXPECT_NEAR(falling.passing(), 0.2 * ns, 0.5 * ps);
  EXPECT_LE(falling.passing(), 0.2 * ns);
}

// ----------------------------------------------------------------------
// Golden section
// ----------------------------------------------------------------------

TEST(GoldenSection, FindsTheLeastNearEitherEnd) {
  for (double least : {0.4 * ns, 9.3 * ns}) {
    GoldenSection search(0, 10 * ns, 0.5 * ps);
    double best = run_golden(search, [&](double x) { return 1 * ns + std::fabs(x - least); });
    EXPECT_NEAR(best, least, 0.5 * ps) << least;
    EXPECT_NEAR(search.best_value(), 1 * ns, 0.5 * ps);
    EXPECT_LE(search.probes(), 40);
  }
}

TEST(GoldenSection, ProbesWithoutCaptureCountAsSlowest) {
  // D-to-Q: lead plus a clock-to-Q that grows near the capture limit,
  // and no capture at all below 0.1 ns
  const double limit = 0.1 * ns;
  auto d_to_q = [&](double lead) {
    if (lead < limit) return std::numeric_limits<double>::infinity();
    return lead + 1 * ns + 0.01 * ns * ns / (lead - limit + 0.001 * ns);
  };
  GoldenSection search(0, 5 * ns, 0.5 * ps);
  double best = run_golden(search, d_to_q);

  // least of lead + 0.01/(lead - 0.099) [ns]: lead = 0.099 + 0.1 ns
  EXPECT_NEAR(best, 0.199 * ns, 1 * ps);
  EXPECT_LT(search.width(), 0.5 * ps);
}

TEST(GoldenSection, NoNumberFails) {
  GoldenSection search(0, 1 * ns, 0.5 * ps);
  EXPECT_THROW(search.report(std::nan("")), SearchError);
}

// ----------------------------------------------------------------------
// Probe readings
// ----------------------------------------------------------------------

TEST(ProbeReading, FailedMeasureIsAnOutcome) {
  MeasureLog log = parse_log(
      "qe_2                =  1.0e-06\n"
      "Error: measure  dq_2  trig(TRIG) : out of interval\n"
      " meas tran dq_2 trig v(clk) val=0.72 rise=1 td=3e-09 targ v(q) val=0.72 rise=1 td=3e-09 failed!\n");
  ProbeReading reading = read_probe(log, 2, {"qe", "dq", "bk"}, "deck probe 2");
  EXPECT_TRUE(reading.problem.empty());
  EXPECT_FALSE(took_new_value(reading, 1.44, true));
  EXPECT_THROW(require_final(reading, {"qe", "dq"}), MeasureError);
}

TEST(ProbeReading, GarbledOrMissingMeasureFailsTheFinalPoint) {
  MeasureLog garbled = parse_log("qe_0 = 1.44\ndq_0 = 1.2x\n");
  ProbeReading reading = read_probe(garbled, 0, {"qe", "dq"}, "deck probe 0");
  EXPECT_FALSE(took_new_value(reading, 1.44, true));
  std::string message = test::thrown_message<MeasureError>([&] { require_final(reading, {"qe", "dq"}); });
  EXPECT_TRUE(test::contains(message, "deck probe 0")) << message;
  EXPECT_TRUE(test::contains(message, "dq_0")) << message;

  MeasureLog missing = parse_log("qe_0 = 1.44\n");
  ProbeReading without = read_probe(missing, 0, {"qe", "dq"}, "deck probe 0");
  message = test::thrown_message<MeasureError>([&] { require_final(without, {"qe", "dq"}); });
  EXPECT_TRUE(test::contains(message, "dq did not return")) << message;

  MeasureLog broken = parse_log("qe_0 = 1.44\ndq_0 = 1e-9\nError: unknown subckt nokit_cell\n");
  ProbeReading voided = read_probe(broken, 0, {"qe", "dq"}, "deck probe 0");
  EXPECT_FALSE(took_new_value(voided, 1.44, true));
  EXPECT_THROW(require_final(voided, {"qe", "dq"}), MeasureError);
}

TEST(ProbeReading, NewValueAndDisturbanceLimits) {
  auto reading_of = [](const std::string& text) { return read_probe(parse_log(text), 0, {"qe", "dq", "bk"}, "probe"); };

  // Q within 10 % of the swing from the new rail, both Q edges
  EXPECT_TRUE(took_new_value(reading_of("qe_0 = 1.30\ndq_0 = 1e-9\n"), 1.44, true));
  EXPECT_FALSE(took_new_value(reading_of("qe_0 = 1.29\ndq_0 = 1e-9\n"), 1.44, true));
  EXPECT_TRUE(took_new_value(reading_of("qe_0 = 0.14\ndq_0 = 1e-9\n"), 1.44, false));
  EXPECT_FALSE(took_new_value(reading_of("qe_0 = 0.15\ndq_0 = 1e-9\n"), 1.44, false));

  // Q came back through the level after reaching it
  EXPECT_FALSE(took_new_value(reading_of("qe_0 = 1.44\ndq_0 = 1e-9\nbk_0 = 2e-9\n"), 1.44, true));

  // clock-to-Q at most 10 % above the settled one
  EXPECT_TRUE(undisturbed(reading_of("qe_0 = 1.44\ndq_0 = 1.099e-9\n"), 1.44, true, 1e-9));
  EXPECT_FALSE(undisturbed(reading_of("qe_0 = 1.44\ndq_0 = 1.101e-9\n"), 1.44, true, 1e-9));
}

// ----------------------------------------------------------------------
// Warm starts
// ----------------------------------------------------------------------

namespace {

// Runs a search to its end and keeps every probed point
template <class Search, class Outcome>
std::vector<double> run_recorded(Search& search, const Outcome& outcome) {
  std::vector<double> probed;
  while (!search.done()) {
    probed.push_back(search.next());
    search.report(outcome(probed.back()));
  }
  return probed;
}

bool probed_once(std::vector<double> points) {
  std::sort(points.begin(), points.end());
  return std::adjacent_find(points.begin(), points.end()) == points.end();
}

// D-to-Q of a capture limit at 0.132 ns: no capture below it, a push-out
// that falls off above it, and a ripple of 0.03 ps every few ps as the
// simulator's time steps give near the least value
double d_to_q(double lead) {
  const double limit = 0.132 * ns;
  if (lead < limit) return std::numeric_limits<double>::infinity();
  double push_out = 0.4 * ns * std::exp(-(lead - limit) / (40 * ps));
  return lead + 1 * ns + push_out + 0.03 * ps * std::sin(lead / (1.7 * ps));
}

}  // namespace

TEST(WarmBisection, SameBracketAsTheFullSearchInBothOrders) {
  const double span = 17.6667 * ns;
  for (double boundary : {-2.95 * ns, 0.0397 * ns, 1.754 * ns})
    for (bool rising : {true, false}) {
      auto works = [&](double x) { return rising ? x >= boundary : x < boundary; };
      Bisection full(-span, span, 0.5 * ps);
      run_bisection(full, works);

      Prediction prediction{boundary + 7 * ps, 20 * ps, !rising};
      Bisection warm(-span, span, 0.5 * ps, prediction);
      std::vector<double> probed = run_recorded(warm, works);
      EXPECT_EQ(warm.passing(), full.passing()) << boundary << " " << rising;
      EXPECT_EQ(warm.failing(), full.failing()) << boundary << " " << rising;
      EXPECT_TRUE(warm.warm());
      EXPECT_FALSE(warm.widened());
      EXPECT_LT(warm.probes(), full.probes() - 5);
      EXPECT_TRUE(probed_once(probed));
    }
}

TEST(WarmBisection, EndsThatAgreeWidenToTheFullBracket) {
  const double span = 1.0333 * ns, boundary = 0.132 * ns;
  auto works = [&](double x) { return x >= boundary; };
  Bisection full(-span, span, 0.5 * ps);
  run_bisection(full, works);

  // both ends of the predicted bracket capture, 30 ps above the limit
  Bisection warm(-span, span, 0.5 * ps, Prediction{boundary + 40 * ps, 10 * ps, false});
  std::vector<double> probed = run_recorded(warm, works);
  EXPECT_TRUE(warm.widened());
  EXPECT_EQ(warm.passing(), full.passing());
  EXPECT_EQ(warm.failing(), full.failing());
  EXPECT_TRUE(probed_once(probed));
}

TEST(WarmBisection, PredictionOfTheOtherSenseWidens) {
  const double boundary = 0.2 * ns;
  auto works = [&](double x) { return x >= boundary; };
  Bisection warm(-1 * ns, 1 * ns, 0.5 * ps, Prediction{boundary, 50 * ps, true});
  run_recorded(warm, works);
  EXPECT_TRUE(warm.widened());
  EXPECT_GE(warm.passing(), boundary);
  EXPECT_LT(warm.passing() - boundary, 0.5 * ps);
}

TEST(WarmBisection, FullBracketThatCannotBeFormedFails) {
  Bisection warm(-1 * ns, 1 * ns, 0.5 * ps, Prediction{0.3 * ns, 20 * ps, false});
  auto always = [](double) { return true; };
  EXPECT_THROW(run_recorded(warm, always), SearchError);
}

TEST(WarmBisection, IntervalWithoutWidthFails) {
  EXPECT_THROW(Bisection(-1 * ns, 1 * ns, 0.5 * ps, Prediction{0, -1 * ps, false}), SearchError);
  EXPECT_THROW(GoldenSection(0, 1 * ns, 0.5 * ps, Prediction{0.3 * ns, 0, false}), SearchError);
}

TEST(WarmGoldenSection, SameLeastAsTheFullSearch) {
  const double limit = 0.132 * ns, span = 1.0333 * ns;
  GoldenSection full(limit, span, 0.5 * ps);
  double least = run_golden(full, d_to_q);

  // the least lies at 0.224 ns, inside the predicted interval
  for (double centre : {0.21 * ns, 0.224 * ns, 0.235 * ns}) {
    GoldenSection warm(limit, span, 0.5 * ps, Prediction{centre, 40 * ps, false});
    std::vector<double> probed = run_recorded(warm, d_to_q);
    EXPECT_EQ(warm.best(), least) << centre;
    EXPECT_EQ(warm.best_value(), full.best_value()) << centre;
    EXPECT_FALSE(warm.widened()) << centre;
    EXPECT_LT(warm.probes(), full.probes()) << centre;
    EXPECT_TRUE(probed_once(probed));
  }
}

TEST(WarmGoldenSection, LeastOutsideTheIntervalWidens) {
  const double limit = 0.132 * ns, span = 1.0333 * ns;
  GoldenSection full(limit, span, 0.5 * ps);
  double least = run_golden(full, d_to_q);

  // above the least and below it, both beyond the interval
  for (double centre : {0.45 * ns, 0.16 * ns}) {
    GoldenSection warm(limit, span, 0.5 * ps, Prediction{centre, 20 * ps, false});
    std::vector<double> probed = run_recorded(warm, d_to_q);
    EXPECT_TRUE(warm.widened()) << centre;
    EXPECT_EQ(warm.best(), least) << centre;
    EXPECT_TRUE(probed_once(probed));
  }
}

TEST(WarmGoldenSection, NoNumberFails) {
  GoldenSection warm(0, 1 * ns, 0.5 * ps, Prediction{0.3 * ns, 20 * ps, false});
  EXPECT_THROW(warm.report(std::nan("")), SearchError);
}

// ----------------------------------------------------------------------
// Hints at a recorded result
// ----------------------------------------------------------------------

// A check between grid points starts each bisection 0.25 ps about the
// recorded result and each golden section 2 ps about it; both must give the
// full search's result in fewer probes
TEST(HintedSearch, BisectionAtItsOwnResultTakesFewProbes) {
  const double span = 17.6667 * ns;
  for (double boundary : {-2.95 * ns, 0.0397 * ns, 1.754 * ns}) {
    auto works = [&](double x) { return x >= boundary; };
    Bisection full(-span, span, 0.5 * ps);
    run_bisection(full, works);
    Bisection hinted(-span, span, 0.5 * ps, Prediction{full.passing(), 0.25 * ps, false});
    run_recorded(hinted, works);
    EXPECT_EQ(hinted.passing(), full.passing()) << boundary;
    EXPECT_FALSE(hinted.widened()) << boundary;
    EXPECT_LE(hinted.probes(), 3) << boundary;
  }
}

TEST(HintedSearch, GoldenSectionAtItsOwnResultTakesFewProbes) {
  const double limit = 0.132 * ns, span = 1.0333 * ns;
  GoldenSection full(limit, span, 0.5 * ps);
  double least = run_golden(full, d_to_q);
  GoldenSection hinted(limit, span, 0.5 * ps, Prediction{least, 2 * ps, false});
  run_recorded(hinted, d_to_q);
  EXPECT_EQ(hinted.best(), least);
  EXPECT_FALSE(hinted.widened());
  EXPECT_LT(hinted.probes(), full.probes());
  std::cout << "golden section from its own result: " << hinted.probes() << " probes, full " << full.probes() << "\n";
}

// A wrong hint costs probes, never the result
TEST(HintedSearch, HintOffTheResultWidens) {
  const double span = 2 * ns, boundary = 0.5 * ns;
  auto works = [&](double x) { return x >= boundary; };
  Bisection full(-span, span, 0.5 * ps);
  run_bisection(full, works);
  for (double offset : {-3 * ps, 3 * ps}) {
    Bisection hinted(-span, span, 0.5 * ps, Prediction{full.passing() + offset, 0.25 * ps, false});
    run_recorded(hinted, works);
    EXPECT_TRUE(hinted.widened()) << offset;
    EXPECT_EQ(hinted.passing(), full.passing()) << offset;
  }
}

TEST(SearchPoints, WrongHintCountOrNameRefused) {
  const auto source = olct::test::source_dir();
  const std::string netlist = (source / "build/extracted/sky130_fd_sc_hd__dfxtp_1.spice").string();
  ASSERT_TRUE(std::filesystem::exists(netlist)) << "run make build/extracted/.done";
  std::map<std::string, KitSpec> kits = read_cells((source / "decks/cells.toml").string());
  CharOptions options;
  options.corner = select_corner(kits.at("hd").liberty, kits.at("hdll").liberty);
  options.models = model_library();
  options.decks = (source / "decks").string();
  options.extracted = (source / "build/extracted").string();
  olct::test::TempDir runs;
  SpicePool pool(runs.str(), 1);
  const KitSpec& kit = kits.at("hd");

  ConstraintPoint setup;
  setup.name = "setup";
  setup.edge = "rise";
  setup.clock_slew = setup.data_slew = 0.1 * ns;
  setup.hints = {std::nullopt};
  std::vector<ConstraintPoint> points = {setup};
  EXPECT_THROW(search_points(kit, kit.flops.front(), options, FlopOptions{}, points, pool), std::invalid_argument);

  points[0].hints.clear();
  points[0].name = "recovery";
  EXPECT_THROW(search_points(kit, kit.flops.front(), options, FlopOptions{}, points, pool), std::invalid_argument);
  EXPECT_EQ(pool.runs(), 0);
}
