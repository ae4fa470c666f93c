// ----------------------------------------------------------------------
// test_mna.cpp: MNA transient and Elmore delays of RC nets
// ----------------------------------------------------------------------
#include <cmath>
#include <functional>
#include <map>
#include <numeric>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "mna/transient.hpp"
#include "spef/spef.hpp"
#include "net_builder.hpp"
#include "support.hpp"

using namespace olct;
using olct::test::contains;
using olct::test::NetBuilder;

namespace {

constexpr double fF = 1e-15;
constexpr double ps = 1e-12;

// ----------------------------------------------------------------------
// Network builder
// ----------------------------------------------------------------------

class NetworkBuilder {
 public:
  explicit NetworkBuilder(const std::string& name) { network_.name = name; }

  NetworkBuilder& node(const std::string& name, double farads = 0) {
    network_.nodes.push_back(name);
    network_.farads.push_back(farads);
    return *this;
  }

  NetworkBuilder& res(const std::string& a, const std::string& b, double ohms) {
    const std::string id = "R" + std::to_string(network_.resistors.size() + 1);
    network_.resistors.push_back({network_.node(a), network_.node(b), ohms, id});
    return *this;
  }

  NetworkBuilder& source(const std::string& name) {
    network_.source = network_.node(name);
    return *this;
  }

  RcNetwork network() const { return network_; }

 private:
  RcNetwork network_;
};


// ----------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------

void expect_relative(const std::string& label, double computed, double expected, double tolerance) {
  const double error = std::fabs(computed - expected) / std::fabs(expected);
  if (!(error <= tolerance))
    ADD_FAILURE() << fmt::format("{} computed {:.12g}, expected {:.12g}, relative error {:.3g} (limit {:.1g})", label,
                                 computed, expected, error, tolerance);
}

// Time at which a rising closed form reaches level, by bisection
double crossing(const std::function<double(double)>& voltage, double level, double low, double high) {
  for (int k = 0; k < 200; ++k) {
    const double middle = 0.5 * (low + high);
    (voltage(middle) < level ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

std::string solve_error(const RcNetwork& network, const RampSource& source, const std::vector<std::string>& pins,
                        const Thresholds& thresholds = {}, const TransientOptions& options = {}) {
  return olct::test::thrown_message<SolverError>(
      [&] { solve_transient(network, source, pins, thresholds, options); });
}

// drv -R 1 kohm- load (100 fF), tau 100 ps
RcNetwork single_rc() {
  return NetworkBuilder("n_single").node("drv").node("load", 100 * fF).res("drv", "load", 1000).source("drv").network();
}

// Trunk and two branches, worked by hand in the Elmore tests
//   r (2 fF) -R1 100- m (3 fF) -R2 250- a (5 fF)
//                        m     -R3  60- b (7 fF)
RcNetwork branched_tree() {
  return NetworkBuilder("n_tree")
      .node("r", 2 * fF)
      .node("m", 3 * fF)
      .node("a", 5 * fF)
      .node("b", 7 * fF)
      .res("r", "m", 100)
      .res("m", "a", 250)
      .res("m", "b", 60)
      .source("r")
      .network();
}

// drv -100- near (10 fF) -3 kohm- far (40 fF): near settles long before far
RcNetwork near_and_far() {
  return NetworkBuilder("n_window")
      .node("drv")
      .node("near", 10 * fF)
      .node("far", 40 * fF)
      .res("drv", "near", 100)
      .res("near", "far", 3000)
      .source("drv")
      .network();
}

}  // namespace

// ----------------------------------------------------------------------
// Closed forms
// ----------------------------------------------------------------------

TEST(Transient, SingleRcStepHalfAndSlew) {
  // Norton source of 1 kohm into 100 fF at the source node itself
  const RcNetwork network = NetworkBuilder("n_norton").node("out", 100 * fF).source("out").network();
  const double tau = 1000 * 100 * fF;
  const TransientResult result = solve_transient(network, {0, 0, 1000}, {"out"}, {});

  ASSERT_EQ(result.pins.size(), 1u);
  expect_relative("50 % crossing", result.pins[0].delay, tau * std::log(2.0), 1e-3);
  expect_relative("20-80 % time", result.pins[0].slew, tau * std::log(4.0), 1e-3);
  expect_relative("Elmore", result.pins[0].elmore, tau, 1e-12);
  EXPECT_EQ(result.source.node, "out");
  EXPECT_EQ(result.source.delay, result.pins[0].delay);
}

TEST(Transient, IdealSourceBehindOneResistor) {
  const double tau = 1000 * 100 * fF;
  const double start = 3 * ps;
  const TransientResult result = solve_transient(single_rc(), {start, 0, 0}, {"load"}, {});

  expect_relative("50 % crossing", result.pins[0].delay, start + tau * std::log(2.0), 1e-3);
  expect_relative("20-80 % time", result.pins[0].slew, tau * std::log(4.0), 1e-3);
  EXPECT_EQ(result.source.node, "drv");
  EXPECT_DOUBLE_EQ(result.source.delay, start);
  EXPECT_EQ(result.source.slew, 0);
  EXPECT_EQ(result.source.elmore, 0);
}

TEST(Transient, TwoNodeLadderMatchesTwoPoles) {
  // in (ideal) -R1- n1 (C1) -R2- n2 (C2). With G = [g1+g2, -g2; -g2, g2]
  // the poles p1, p2 are the eigenvalues of C^-1 G:
  //   p = (tr -+ sqrt(tr^2 - 4 det)) / 2, tr = (g1+g2)/C1 + g2/C2, det = g1 g2 / (C1 C2)
  // and a step from rest, with v2(0) = v2'(0) = 0, gives
  //   v2(t) = 1 - (p2 exp(-p1 t) - p1 exp(-p2 t)) / (p2 - p1)
  const double r1 = 700, r2 = 1300, c1 = 30 * fF, c2 = 55 * fF;
  const RcNetwork network = NetworkBuilder("n_ladder")
                                .node("in")
                                .node("n1", c1)
                                .node("n2", c2)
                                .res("in", "n1", r1)
                                .res("n1", "n2", r2)
                                .source("in")
                                .network();

  const double g1 = 1 / r1, g2 = 1 / r2;
  const double trace = (g1 + g2) / c1 + g2 / c2;
  const double determinant = g1 * g2 / (c1 * c2);
  const double root = std::sqrt(trace * trace - 4 * determinant);
  const double p1 = (trace - root) / 2, p2 = (trace + root) / 2;
  const auto v2 = [&](double t) { return 1 - (p2 * std::exp(-p1 * t) - p1 * std::exp(-p2 * t)) / (p2 - p1); };
  const double span = 50 / p1;

  const TransientResult result = solve_transient(network, {0, 0, 0}, {"n2"}, {});
  expect_relative("n2 50 % crossing", result.pins[0].delay, crossing(v2, 0.5, 0, span), 1e-3);
  expect_relative("n2 20-80 % time", result.pins[0].slew, crossing(v2, 0.8, 0, span) - crossing(v2, 0.2, 0, span),
                  1e-3);
  expect_relative("n2 Elmore", result.pins[0].elmore, r1 * (c1 + c2) + r2 * c2, 1e-12);
}

TEST(Transient, RampThroughRcFromNegativeStart) {
  // Ramp of length T through tau, t from the ramp's start:
  //   t < T:  v = (t - tau (1 - exp(-t/tau))) / T
  //   t >= T: v = 1 - tau/T (exp(T/tau) - 1) exp(-t/tau)
  const double tau = 1000 * 100 * fF;
  const double ramp = 120 * ps;
  const double start = -ramp / 2;
  const auto v = [&](double t) {
    if (t < ramp) return (t - tau * (1 - std::exp(-t / tau))) / ramp;
    return 1 - tau / ramp * std::expm1(ramp / tau) * std::exp(-t / tau);
  };
  const double span = ramp + 30 * tau;

  const RcNetwork network = NetworkBuilder("n_ramp").node("out", 100 * fF).source("out").network();
  const TransientResult result = solve_transient(network, {start, ramp, 1000}, {"out"}, {});
  expect_relative("50 % crossing", result.pins[0].delay, start + crossing(v, 0.5, 0, span), 1e-3);
  expect_relative("20-80 % time", result.pins[0].slew, crossing(v, 0.8, 0, span) - crossing(v, 0.2, 0, span), 1e-3);

  // The same ramp from an ideal source behind the resistor
  const TransientResult ideal = solve_transient(single_rc(), {start, ramp, 0}, {"load"}, {});
  expect_relative("ideal 50 % crossing", ideal.pins[0].delay, start + crossing(v, 0.5, 0, span), 1e-3);
  EXPECT_NEAR(ideal.source.delay, 0, 1e-9 * ps);
  expect_relative("ideal source 20-80 % time", ideal.source.slew, 0.6 * ramp, 1e-12);
}

TEST(Transient, UniformLadderMatchesDistributedLine) {
  // 1000 sections of R/N with C/N at their far node; a distributed line
  // reaches 50 % at its open end at 0.377 R C
  const int sections = 1000;
  const double ohms = 2000, farads = 500 * fF;
  NetworkBuilder builder("n_line");
  builder.node("in");
  for (int k = 1; k <= sections; ++k) {
    builder.node(fmt::format("n{}", k), farads / sections);
    builder.res(k == 1 ? "in" : fmt::format("n{}", k - 1), fmt::format("n{}", k), ohms / sections);
  }
  builder.source("in");

  const TransientResult result = solve_transient(builder.network(), {0, 0, 0}, {fmt::format("n{}", sections)}, {});
  expect_relative("far end 50 % crossing", result.pins[0].delay, 0.377 * ohms * farads, 1e-2);
}

// ----------------------------------------------------------------------
// Elmore delays
// ----------------------------------------------------------------------

TEST(Elmore, TreeByHandWithSourceResistance) {
  // Units fF, ohm and ps (1 ohm x 1 fF = 1e-3 ps). Source resistance 400 ohm.
  // Total C = 2 + 3 + 5 + 7 = 17 fF
  //   r = 400 x 17            = 6.8 ps
  //   m = 6.8 + 100 x 15      = 8.3 ps
  //   a = 8.3 + 250 x 5       = 9.55 ps
  //   b = 8.3 + 60 x 7        = 8.72 ps
  const RcNetwork network = branched_tree();
  const std::vector<double> delays = elmore_delays(network, 400);
  ASSERT_EQ(delays.size(), 4u);
  expect_relative("r", delays[network.node("r")], 6.8 * ps, 1e-12);
  expect_relative("m", delays[network.node("m")], 8.3 * ps, 1e-12);
  expect_relative("a", delays[network.node("a")], 9.55 * ps, 1e-12);
  expect_relative("b", delays[network.node("b")], 8.72 * ps, 1e-12);

  const TransientResult result = solve_transient(network, {0, 0, 400}, {"a", "b"}, {});
  expect_relative("largest", result.largest_elmore, 9.55 * ps, 1e-12);
  expect_relative("source", result.source.elmore, 6.8 * ps, 1e-12);
  expect_relative("pin a", result.pins[0].elmore, 9.55 * ps, 1e-12);
}

TEST(Elmore, TreeByHandIdealSource) {
  //   r = 0, m = 100 x 15 = 1.5 ps, a = 1.5 + 1.25 = 2.75 ps, b = 1.5 + 0.42 = 1.92 ps
  const RcNetwork network = branched_tree();
  const std::vector<double> delays = elmore_delays(network, 0);
  EXPECT_EQ(delays[network.node("r")], 0);
  expect_relative("m", delays[network.node("m")], 1.5 * ps, 1e-12);
  expect_relative("a", delays[network.node("a")], 2.75 * ps, 1e-12);
  expect_relative("b", delays[network.node("b")], 1.92 * ps, 1e-12);
}

TEST(Elmore, ParallelResistorsAddAndLoopsSolve) {
  // Two 2 kohm in parallel behave as one 1 kohm
  const RcNetwork parallel = NetworkBuilder("n_parallel")
                                 .node("drv")
                                 .node("load", 100 * fF)
                                 .res("drv", "load", 2000)
                                 .res("load", "drv", 2000)
                                 .source("drv")
                                 .network();
  const TransientResult one = solve_transient(single_rc(), {0, 0, 0}, {"load"}, {});
  const TransientResult two = solve_transient(parallel, {0, 0, 0}, {"load"}, {});
  expect_relative("parallel Elmore", two.pins[0].elmore, 100 * ps, 1e-12);
  expect_relative("parallel delay", two.pins[0].delay, one.pins[0].delay, 1e-9);

  // A symmetric ring drv - a - b - drv behind 200 ohm gives a and b the same response
  const RcNetwork ring = NetworkBuilder("n_ring")
                             .node("drv")
                             .node("a", 20 * fF)
                             .node("b", 20 * fF)
                             .res("drv", "a", 500)
                             .res("a", "b", 800)
                             .res("b", "drv", 500)
                             .source("drv")
                             .network();
  const TransientResult loop = solve_transient(ring, {0, 10 * ps, 200}, {"a", "b"}, {});
  expect_relative("ring Elmore", loop.pins[0].elmore, 200 * 40 * fF + 500 * 20 * fF, 1e-12);
  expect_relative("ring delay", loop.pins[1].delay, loop.pins[0].delay, 1e-9);
}

// ----------------------------------------------------------------------
// Window and steps
// ----------------------------------------------------------------------

TEST(TransientWindow, ShortWindowNamesNetAndPin) {
  const RcNetwork network = near_and_far();
  const TransientResult whole = solve_transient(network, {0, 0, 0}, {"near", "far"}, {});
  EXPECT_GT(whole.pins[1].delay, whole.pins[0].delay);

  TransientOptions options;
  options.window_end = whole.pins[1].delay;
  const std::string message = solve_error(network, {0, 0, 0}, {"near", "far"}, {}, options);
  EXPECT_TRUE(contains(message, "net n_window")) << message;
  EXPECT_TRUE(contains(message, "pin far")) << message;
  EXPECT_TRUE(contains(message, "80 %")) << message;
  EXPECT_FALSE(contains(message, "near")) << message;
}

TEST(TransientWindow, JustPastUpperCrossing) {
  // load reaches 80 % at tau ln 5 after the step
  const double upper = 1000 * 100 * fF * std::log(5.0);
  TransientOptions options;

  options.window_end = 1.001 * upper;
  EXPECT_NO_THROW(solve_transient(single_rc(), {0, 0, 0}, {"load"}, {}, options));

  options.window_end = 0.999 * upper;
  const std::string message = solve_error(single_rc(), {0, 0, 0}, {"load"}, {}, options);
  EXPECT_TRUE(contains(message, "net n_single")) << message;
  EXPECT_TRUE(contains(message, "pin load")) << message;
  EXPECT_TRUE(contains(message, "80 %")) << message;
}

TEST(TransientWindow, SourceNodeShortWindow) {
  // The source node of a Norton source must also complete its edge
  const RcNetwork network = NetworkBuilder("n_slow_root").node("root", 200 * fF).source("root").network();
  TransientOptions options;
  options.window_end = 100 * ps;
  const std::string message = solve_error(network, {0, 0, 1000}, {}, {}, options);
  EXPECT_TRUE(contains(message, "net n_slow_root")) << message;
  EXPECT_TRUE(contains(message, "source node root")) << message;
}

TEST(TransientWindow, DefaultWindowAndSteps) {
  // start + ramp + 10 x 9.55 ps = -10 + 20 + 95.5 = 105.5 ps
  const double start = -10 * ps, ramp = 20 * ps;
  const TransientResult result = solve_transient(branched_tree(), {start, ramp, 400}, {"a"}, {});
  EXPECT_DOUBLE_EQ(result.window_end, start + ramp + 10 * result.largest_elmore);
  expect_relative("window end", result.window_end, 105.5 * ps, 1e-12);
  EXPECT_EQ(result.steps, 4000);
  EXPECT_DOUBLE_EQ(result.step, (result.window_end - start) / 4000);
}

TEST(TransientWindow, StepCountIsHonoured) {
  TransientOptions options;
  options.steps = 250;
  options.window_end = 1000 * ps;
  const TransientResult result = solve_transient(single_rc(), {0, 0, 0}, {"load"}, {}, options);
  EXPECT_EQ(result.steps, 250);
  EXPECT_DOUBLE_EQ(result.step, 4 * ps);
  EXPECT_DOUBLE_EQ(result.window_end, 1000 * ps);
}

// ----------------------------------------------------------------------
// Pin order
// ----------------------------------------------------------------------

TEST(Transient, PinOrderDoesNotChangeValues) {
  const RcNetwork network = branched_tree();
  const RampSource source = {-5 * ps, 15 * ps, 400};
  const TransientResult forward = solve_transient(network, source, {"a", "b"}, {});
  const TransientResult backward = solve_transient(network, source, {"b", "a"}, {});

  ASSERT_EQ(forward.pins.size(), 2u);
  ASSERT_EQ(backward.pins.size(), 2u);
  EXPECT_EQ(forward.pins[0].node, "a");
  EXPECT_EQ(backward.pins[0].node, "b");
  EXPECT_GT(forward.pins[0].delay, forward.pins[1].delay);
  for (int k = 0; k < 2; ++k) {
    const PinCrossing& ahead = forward.pins[k];
    const PinCrossing& behind = backward.pins[1 - k];
    EXPECT_EQ(ahead.node, behind.node);
    EXPECT_EQ(ahead.delay, behind.delay) << ahead.node;
    EXPECT_EQ(ahead.slew, behind.slew) << ahead.node;
    EXPECT_EQ(ahead.elmore, behind.elmore) << ahead.node;
  }
}

// ----------------------------------------------------------------------
// Garbled input
// ----------------------------------------------------------------------

TEST(TransientInput, UnreachedNodeIsNamed) {
  const RcNetwork network =
      NetworkBuilder("n_island").node("drv").node("load", 5 * fF).node("island", 5 * fF).res("drv", "load", 100).source("drv").network();
  const std::string message = solve_error(network, {0, 0, 0}, {"load"});
  EXPECT_TRUE(contains(message, "net n_island")) << message;
  EXPECT_TRUE(contains(message, "node island")) << message;

  const std::string elmore = olct::test::thrown_message<SolverError>([&] { elmore_delays(network, 100); });
  EXPECT_TRUE(contains(elmore, "node island")) << elmore;
}

TEST(TransientInput, ZeroAndNegativeResistorsAreNamed) {
  for (double ohms : {0.0, -5.0, std::nan("")}) {
    RcNetwork network = single_rc();
    network.resistors[0].id = "R7";
    network.resistors[0].ohms = ohms;
    const std::string message = solve_error(network, {0, 0, 0}, {"load"});
    EXPECT_TRUE(contains(message, "net n_single")) << message;
    EXPECT_TRUE(contains(message, "resistor R7")) << message;
  }
}

TEST(TransientInput, ResistorEndsAreChecked) {
  RcNetwork network = single_rc();
  network.resistors[0].b = network.resistors[0].a;
  EXPECT_TRUE(contains(solve_error(network, {0, 0, 0}, {"load"}), "resistor R1 joins node drv to itself"));

  network = single_rc();
  network.resistors[0].b = 9;
  EXPECT_TRUE(contains(solve_error(network, {0, 0, 0}, {"load"}), "resistor R1 joins nodes 0 and 9"));
}

TEST(TransientInput, NegativeCapacitanceIsNamed) {
  RcNetwork network = single_rc();
  network.farads[network.node("load")] = -1 * fF;
  const std::string message = solve_error(network, {0, 0, 0}, {"load"});
  EXPECT_TRUE(contains(message, "net n_single")) << message;
  EXPECT_TRUE(contains(message, "node load")) << message;
}

TEST(TransientInput, StepCountBelowOne) {
  for (int steps : {0, -3}) {
    TransientOptions options;
    options.steps = steps;
    const std::string message = solve_error(single_rc(), {0, 0, 0}, {"load"}, {}, options);
    EXPECT_TRUE(contains(message, fmt::format("step count {} is below 1", steps))) << message;
  }
  TransientOptions options;
  options.steps = 1;
  options.window_end = 2000 * ps;
  EXPECT_NO_THROW(solve_transient(single_rc(), {0, 0, 0}, {"load"}, {}, options));
}

TEST(TransientInput, WindowMustEndAfterStart) {
  for (double end : {5 * ps, 10 * ps}) {
    TransientOptions options;
    options.window_end = end;
    const std::string message = solve_error(single_rc(), {10 * ps, 0, 0}, {"load"}, {}, options);
    EXPECT_TRUE(contains(message, "net n_single")) << message;
    EXPECT_TRUE(contains(message, "not after the ramp's start")) << message;
  }
}

TEST(TransientInput, NegativeRampOrSourceResistance) {
  EXPECT_TRUE(contains(solve_error(single_rc(), {0, -1 * ps, 0}, {"load"}), "ramp -1e-12 s is below zero"));
  EXPECT_TRUE(contains(solve_error(single_rc(), {0, 0, -50}, {"load"}), "source resistance -50 ohm"));
  EXPECT_TRUE(contains(olct::test::thrown_message<SolverError>([] { elmore_delays(single_rc(), -50); }),
                       "source resistance -50 ohm"));
}

TEST(TransientInput, PinThatTheNetLacks) {
  const std::string message = solve_error(single_rc(), {0, 0, 0}, {"load", "ghost"});
  EXPECT_TRUE(contains(message, "net n_single")) << message;
  EXPECT_TRUE(contains(message, "pin ghost")) << message;
  EXPECT_TRUE(contains(olct::test::thrown_message<SolverError>([] { single_rc().node("ghost"); }), "ghost"));
}

TEST(TransientInput, ThresholdsOutOfOrder) {
  const std::vector<Thresholds> garbled = {
      {0.5, 0.2, 0.8}, {0.2, 0.8, 0.5}, {0.2, 0.5, 0.5}, {0, 0.5, 0.8}, {0.2, 0.5, 1}, {std::nan(""), 0.5, 0.8}};
  for (const Thresholds& thresholds : garbled) {
    const std::string message = solve_error(single_rc(), {0, 0, 0}, {"load"}, thresholds);
    EXPECT_TRUE(contains(message, "are not 0 < lower < middle < upper < 1")) << message;
  }
  EXPECT_NO_THROW(solve_transient(single_rc(), {0, 0, 0}, {"load"}, {0.1, 0.5, 0.9}));
}

// ----------------------------------------------------------------------
// Network of a SPEF net
// ----------------------------------------------------------------------

namespace {

// drv:X -1- n_clk:1 -2- n_clk:2 -3- ld0:A
//           n_clk:1 -4- ld1:A
// The coupling capacitor names the other net's node first.
SpefNet clock_net() {
  return NetBuilder("n_clk")
      .pin("drv:X", 'O')
      .pin("ld0:A", 'I')
      .pin("ld1:A", 'I')
      .res("drv:X", "n_clk:1", 20)
      .res("n_clk:1", "n_clk:2", 35)
      .res("n_clk:2", "ld0:A", 15)
      .res("n_clk:1", "ld1:A", 40)
      .cap("n_clk:1", 2 * fF)
      .cap("n_clk:2", 3 * fF)
      .cap("n_other:4", 0.5 * fF, "n_clk:2")
      .net();
}

const std::map<std::string, double> clock_loads = {{"ld0:A", 1.5 * fF}, {"ld1:A", 1.2 * fF}};

std::string spef_error(const SpefNet& net, const std::string& root, const std::map<std::string, double>& loads) {
  return olct::test::thrown_message<SolverError>([&] { network_from_spef(net, root, loads); });
}

}  // namespace

TEST(NetworkFromSpef, HandNetNodesAndCapacitance) {
  const RcNetwork network = network_from_spef(clock_net(), "drv:X", clock_loads);

  EXPECT_EQ(network.name, "n_clk");
  EXPECT_EQ(network.nodes, (std::vector<std::string>{"drv:X", "n_clk:1", "n_clk:2", "ld0:A", "ld1:A"}));
  EXPECT_EQ(network.source, 0u);
  ASSERT_EQ(network.resistors.size(), 4u);
  EXPECT_EQ(network.resistors[3].id, "4");
  EXPECT_EQ(network.resistors[3].a, 1u);
  EXPECT_EQ(network.resistors[3].b, 4u);
  EXPECT_EQ(network.resistors[3].ohms, 40);

  const std::vector<double> expected = {0, 2 * fF, 3.5 * fF, 1.5 * fF, 1.2 * fF};
  for (std::size_t k = 0; k < expected.size(); ++k) EXPECT_DOUBLE_EQ(network.farads[k], expected[k]) << network.nodes[k];
  const double total = std::accumulate(network.farads.begin(), network.farads.end(), 0.0);
  expect_relative("total", total, 2 * fF + 3 * fF + 0.5 * fF + 1.5 * fF + 1.2 * fF, 1e-12);

  EXPECT_NO_THROW(solve_transient(network, {0, 10 * ps, 300}, {"ld0:A", "ld1:A"}, {}));
}

TEST(NetworkFromSpef, RootFirstWhenNamedLater) {
  const RcNetwork network = network_from_spef(clock_net(), "n_clk:2", clock_loads);
  EXPECT_EQ(network.nodes, (std::vector<std::string>{"n_clk:2", "drv:X", "n_clk:1", "ld0:A", "ld1:A"}));
  EXPECT_EQ(network.source, 0u);
}

TEST(NetworkFromSpef, NodeOffTheNetIsNamed) {
  std::string message = spef_error(clock_net(), "drv:X", {{"ld9:A", 1 * fF}});
  EXPECT_TRUE(contains(message, "net n_clk")) << message;
  EXPECT_TRUE(contains(message, "load pin ld9:A")) << message;

  message = spef_error(clock_net(), "drv:Y", clock_loads);
  EXPECT_TRUE(contains(message, "net n_clk")) << message;
  EXPECT_TRUE(contains(message, "root drv:Y")) << message;

  message = spef_error(clock_net(), "drv:X", {{"ld0:A", -1 * fF}});
  EXPECT_TRUE(contains(message, "load pin ld0:A")) << message;
}

TEST(NetworkFromSpef, CouplingOffTheNetIsSolverError) {
  SpefNet net = clock_net();
  net.capacitors.push_back({"9", "n_other:1", "n_third:2", 1 * fF, 99});
  const std::string message = spef_error(net, "drv:X", clock_loads);
  EXPECT_TRUE(contains(message, "net n_clk")) << message;
  EXPECT_TRUE(contains(message, "capacitor 9")) << message;
}

TEST(NetworkFromSpef, NetWithoutResistorsIsOneNode) {
  const SpefNet net = NetBuilder("n_short").pin("drv:X", 'O').pin("ld0:A", 'I').cap("drv:X", 4 * fF).net();
  const RcNetwork network = network_from_spef(net, "drv:X", {{"ld0:A", 2 * fF}});
  EXPECT_EQ(network.nodes, std::vector<std::string>{"drv:X"});
  EXPECT_DOUBLE_EQ(network.farads[0], 6 * fF);
  EXPECT_TRUE(contains(spef_error(net, "drv:X", {{"ld7:A", 2 * fF}}), "load pin ld7:A"));

  const TransientResult result = solve_transient(network, {0, 0, 1000}, {"drv:X"}, {});
  expect_relative("lumped 50 % crossing", result.pins[0].delay, 1000 * 6 * fF * std::log(2.0), 1e-3);
}

TEST(NetworkFromSpef, TreeH16RootNet) {
  const Spef spef = read_spef((olct::test::source_dir() / "tests/cases/tree_h16/tree.spef").string());
  const SpefNet* net = spef.find_net("n_root");
  ASSERT_NE(net, nullptr);

  std::map<std::string, double> loads;
  for (const std::string leaf : {"leaf0:A", "leaf1:A", "leaf2:A", "leaf3:A"}) loads[leaf] = 2 * fF;
  const RcNetwork network = network_from_spef(*net, "root:X", loads);

  // 44 internal nodes, the driver pin and four load pins
  EXPECT_EQ(network.nodes.size(), 49u);
  EXPECT_EQ(network.nodes[0], "root:X");
  EXPECT_EQ(network.resistors.size(), net->resistors.size());
  double spef_farads = 0;
  for (const SpefCapacitor& capacitor : net->capacitors) spef_farads += capacitor.farads;
  const double total = std::accumulate(network.farads.begin(), network.farads.end(), 0.0);
  expect_relative("total", total, spef_farads + 8 * fF, 1e-12);

  const TransientResult result =
      solve_transient(network, {0, 30 * ps, 500}, {"leaf0:A", "leaf1:A", "leaf2:A", "leaf3:A"}, {});
  for (const PinCrossing& pin : result.pins) {
    EXPECT_GT(pin.delay, result.source.delay) << pin.node;
    EXPECT_GT(pin.elmore, result.source.elmore) << pin.node;
  }
}
