// ----------------------------------------------------------------------
// test_pi.cpp: admittance moments and pi models
// ----------------------------------------------------------------------
#include <cmath>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include <Eigen/Dense>
#include <fmt/format.h>
#include <gtest/gtest.h>

#include "parasitics/pi.hpp"
#include "spef/spef.hpp"
#include "net_builder.hpp"
#include "support.hpp"

using namespace olct;
using olct::test::contains;

namespace {

constexpr double fF = 1e-15;

using olct::test::NetBuilder;
using Loads = std::map<std::string, double>;

// ----------------------------------------------------------------------
// Comparison helpers
// ----------------------------------------------------------------------

void expect_relative(const std::string& label, double computed, double expected, double tolerance) {
  const double error = std::fabs(computed - expected) / std::fabs(expected);
  if (!(error <= tolerance))
    ADD_FAILURE() << fmt::format("{} computed {:.12g}, expected {:.12g}, relative error {:.3g} (limit {:.1g})", label,
                                 computed, expected, error, tolerance);
}

void expect_moments(const Moments& computed, const Moments& expected, double tolerance) {
  expect_relative("y1", computed.y1, expected.y1, tolerance);
  expect_relative("y2", computed.y2, expected.y2, tolerance);
  expect_relative("y3", computed.y3, expected.y3, tolerance);
}

std::string moments_error(const SpefNet& net, const std::string& root, const Loads& loads = {}) {
  return olct::test::thrown_message<PiError>([&] { net_moments(net, root, loads); });
}

std::string pi_error(const Moments& moments) {
  return olct::test::thrown_message<PiError>([&] { pi_from_moments(moments); });
}

// ----------------------------------------------------------------------
// Dense nodal solve
// ----------------------------------------------------------------------

// With the root held at 1 V, the voltage moments of the other nodes solve
// G m1 = -C and G m2 = -C m1, and Y(s) sums C_k s V_k(s) over every node
Moments dense_moments(const SpefNet& net, const std::string& root, const Loads& loads) {
  std::map<std::string, int> index = {{root, 0}};
  const auto node_of = [&](const std::string& name) { return index.emplace(name, index.size()).first->second; };
  for (const SpefResistor& resistor : net.resistors) {
    node_of(resistor.node1);
    node_of(resistor.node2);
  }

  const int size = static_cast<int>(index.size());
  Eigen::VectorXd farads = Eigen::VectorXd::Zero(size);
  for (const SpefCapacitor& capacitor : net.capacitors) {
    const auto own = index.count(capacitor.node1) ? capacitor.node1 : capacitor.node2;
    farads(index.at(own)) += capacitor.farads;
  }
  for (const auto& [name, value] : loads) farads(index.at(name)) += value;

  Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(size, size);
  for (const SpefResistor& resistor : net.resistors) {
    const int a = index.at(resistor.node1);
    const int b = index.at(resistor.node2);
    const double g = 1 / resistor.ohms;
    conductance(a, a) += g;
    conductance(b, b) += g;
    conductance(a, b) -= g;
    conductance(b, a) -= g;
  }

  const int free = size - 1;
  const Eigen::MatrixXd reduced = conductance.bottomRightCorner(free, free);
  const Eigen::VectorXd load = farads.tail(free);
  const Eigen::PartialPivLU<Eigen::MatrixXd> solver(reduced);
  const Eigen::VectorXd first = solver.solve(-load);
  const Eigen::VectorXd second = solver.solve(-load.cwiseProduct(first));

  return {farads.sum(), load.dot(first), load.dot(second)};
}

// ----------------------------------------------------------------------
// Uniform ladder
// ----------------------------------------------------------------------

// Pi sections of 2 ohm each, with 2^-61 F at both ends of every section.
// The capacitance is a power of two, so every partial sum of the nominal
// total is exact in binary and the total can be held to 1e-12.
constexpr double section_ohms = 2;
const double half_farads = std::ldexp(1.0, -61);

SpefNet ladder(int sections) {
  NetBuilder builder("clk_line");
  builder.pin("drv:X", 'O').pin("leaf0:A", 'I');
  const auto node = [&](int k) {
    if (k == 0) return std::string("drv:X");
    if (k == sections) return std::string("leaf0:A");
    return fmt::format("clk_line:{}", k);
  };
  for (int k = 0; k < sections; ++k) {
    builder.res(node(k), node(k + 1), section_ohms);
    builder.cap(node(k), half_farads).cap(node(k + 1), half_farads);
  }
  return builder.net();
}

void expect_uniform_line(int sections) {
  const double ohms = sections * section_ohms;
  const double farads = sections * 2 * half_farads;
  const PiModel pi = pi_from_moments(net_moments(ladder(sections), "drv:X", {}));

  EXPECT_FALSE(pi.lumped);
  EXPECT_NEAR(pi.c_near / (farads / 6), 1, 0.005) << "C_near " << pi.c_near;
  EXPECT_NEAR(pi.resistance / (12 * ohms / 25), 1, 0.005) << "R " << pi.resistance;
  EXPECT_NEAR(pi.c_far / (5 * farads / 6), 1, 0.005) << "C_far " << pi.c_far;
  EXPECT_NEAR(pi.total() / farads, 1, 1e-12);
}

// ----------------------------------------------------------------------
// Branching tree
// ----------------------------------------------------------------------

// drv:X -- clk_b:1 -- clk_b:2 -+- clk_b:3 -- leaf0:A
//                              +- clk_b:4 -+- leaf1:A
//                                          +- clk_b:5 -- leaf2:A
// Some resistors are written leaf end first, and clk_b:4 carries one
// coupling capacitor with the other net's node first
SpefNet branching() {
  NetBuilder builder("clk_b");
  builder.pin("drv:X", 'O').pin("leaf0:A", 'I').pin("leaf1:A", 'I').pin("leaf2:A", 'I');
  builder.res("drv:X", "clk_b:1", 37.5)
      .res("clk_b:2", "clk_b:1", 112)
      .res("clk_b:2", "clk_b:3", 64.25)
      .res("leaf0:A", "clk_b:3", 18)
      .res("clk_b:2", "clk_b:4", 250)
      .res("clk_b:4", "leaf1:A", 41)
      .res("clk_b:5", "clk_b:4", 93.5)
      .res("clk_b:5", "leaf2:A", 7.25);
  builder.cap("drv:X", 1.1 * fF)
      .cap("clk_b:1", 3.7 * fF)
      .cap("clk_b:2", 6.2 * fF)
      .cap("clk_b:3", 2.9 * fF)
      .cap("clk_b:4", 4.4 * fF)
      .cap("clk_aggressor:7", 0.8 * fF, "clk_b:4")
      .cap("clk_b:5", 1.3 * fF)
      .cap("leaf2:A", 0.6 * fF);
  return builder.net();
}

const Loads branching_loads = {{"leaf0:A", 2.5 * fF}, {"leaf1:A", 1.75 * fF}, {"leaf2:A", 3.125 * fF}};

}  // namespace

// ----------------------------------------------------------------------
// Hand calculation
// ----------------------------------------------------------------------

TEST(Pi, HandCalculationTwoSegments) {
  // drv:X --R1 100 ohm-- clk_a:1 --R2 200 ohm-- leaf0:A
  // C at drv:X 2 fF, at clk_a:1 5 fF, at leaf0:A 3 fF wire plus 7 fF pin
  // Units are fF, ohm and ps, with 1 ohm x 1 fF = 1e-3 ps
  //
  // y1 = 2 + 5 + 3 + 7 = 17 fF
  //
  // Downstream C of leaf0:A = 10 fF, of clk_a:1 = 5 + 10 = 15 fF
  // m1(clk_a:1) = -100 x 15 x 1e-3 = -1.5 ps
  // m1(leaf0:A) = -1.5 - 200 x 10 x 1e-3 = -3.5 ps
  // y2 = 5 x (-1.5) + 10 x (-3.5) = -7.5 - 35 = -42.5 fF ps = -4.25e-26 F^2 ohm
  //
  // Downstream C m1 of leaf0:A = 10 x (-3.5) = -35 fF ps
  // Downstream C m1 of clk_a:1 = 5 x (-1.5) - 35 = -42.5 fF ps
  // m2(clk_a:1) = -100 x (-42.5) x 1e-3 = 4.25 ps^2
  // m2(leaf0:A) = 4.25 - 200 x (-35) x 1e-3 = 4.25 + 7 = 11.25 ps^2
  // y3 = 5 x 4.25 + 10 x 11.25 = 21.25 + 112.5 = 133.75 fF ps^2 = 1.3375e-37 F^3 ohm^2
  //
  // C_far  = 42.5^2 / 133.75 = 1806.25 / 133.75 = 1445/107 fF = 13.5046728972 fF
  // C_near = 17 - 1445/107 = 374/107 fF = 3.49532710280 fF
  // R      = 133.75^2 / 42.5^3 ps/fF = 17889.0625 / 76765.625 x 1000 ohm
  //        = 1144900/4913 ohm = 233.034805618 ohm
  const SpefNet net = NetBuilder("clk_a")
                          .pin("drv:X", 'O')
                          .pin("leaf0:A", 'I')
                          .res("drv:X", "clk_a:1", 100)
                          .res("clk_a:1", "leaf0:A", 200)
                          .cap("drv:X", 2 * fF)
                          .cap("clk_a:1", 5 * fF)
                          .cap("leaf0:A", 3 * fF)
                          .net();

  const Moments moments = net_moments(net, "drv:X", {{"leaf0:A", 7 * fF}});
  expect_relative("pi hand calculation: y1", moments.y1, 17e-15, 1e-9);
  expect_relative("pi hand calculation: y2", moments.y2, -4.25e-26, 1e-9);
  expect_relative("pi hand calculation: y3", moments.y3, 1.3375e-37, 1e-9);

  const PiModel pi = pi_from_moments(moments);
  EXPECT_FALSE(pi.lumped);
  expect_relative("pi hand calculation: C_near", pi.c_near, 374.0 / 107 * fF, 1e-9);
  expect_relative("pi hand calculation: R", pi.resistance, 1144900.0 / 4913, 1e-9);
  expect_relative("pi hand calculation: C_far", pi.c_far, 1445.0 / 107 * fF, 1e-9);
}

TEST(Pi, AllCapacitanceBehindOneResistor) {
  // y1 = C, y2 = -R C^2, y3 = R^2 C^3, so C_far = C, R = R and C_near = 0
  const SpefNet net = NetBuilder("clk_a")
                          .pin("drv:X", 'O')
                          .pin("leaf0:A", 'I')
                          .res("drv:X", "leaf0:A", 150)
                          .cap("leaf0:A", 10 * fF)
                          .net();
  const PiModel pi = pi_from_moments(net_moments(net, "drv:X", {}));
  EXPECT_FALSE(pi.lumped);
  EXPECT_GE(pi.c_near, 0);
  EXPECT_LE(pi.c_near, 1e-12 * 10 * fF);
  EXPECT_NEAR(pi.resistance / 150, 1, 1e-12);
  EXPECT_NEAR(pi.c_far / (10 * fF), 1, 1e-12);
}

// ----------------------------------------------------------------------
// Uniform line
// ----------------------------------------------------------------------

TEST(Pi, LadderOf1000SectionsIsUniformLine) { expect_uniform_line(1000); }

TEST(Pi, LadderOf200000SectionsIsUniformLine) { expect_uniform_line(200000); }

// ----------------------------------------------------------------------
// Branching tree against the dense solve
// ----------------------------------------------------------------------

TEST(Pi, BranchingTreeMatchesDenseSolve) {
  const SpefNet net = branching();
  const Moments dense = dense_moments(net, "drv:X", branching_loads);
  const Moments traced = net_moments(net, "drv:X", branching_loads);
  expect_moments(traced, dense, 1e-9);
  EXPECT_NEAR(traced.y1 / (28.375 * fF), 1, 1e-12);

  const PiModel pi = pi_from_moments(traced);
  EXPECT_FALSE(pi.lumped);
  EXPECT_GT(pi.c_near, 0);
  EXPECT_GT(pi.c_far, 0);
  EXPECT_GT(pi.resistance, 0);
  EXPECT_NEAR(pi.total() / traced.y1, 1, 1e-12);
}

TEST(Pi, BranchingTreeFromAnotherRoot) {
  const SpefNet net = branching();
  expect_moments(net_moments(net, "leaf1:A", branching_loads), dense_moments(net, "leaf1:A", branching_loads), 1e-9);
}

// ----------------------------------------------------------------------
// Lumped loads
// ----------------------------------------------------------------------

TEST(Pi, SingleNodeIsLumped) {
  const SpefNet net = NetBuilder("clk_a").pin("drv:X", 'O').cap("drv:X", 3 * fF).cap("drv:X", 4 * fF).net();
  const Moments moments = net_moments(net, "drv:X", {});
  EXPECT_EQ(moments.y2, 0);
  EXPECT_EQ(moments.y3, 0);

  const PiModel pi = pi_from_moments(moments);
  EXPECT_TRUE(pi.lumped);
  EXPECT_NEAR(pi.c_near / (7 * fF), 1, 1e-12);
  EXPECT_EQ(pi.resistance, 0);
  EXPECT_EQ(pi.c_far, 0);
  EXPECT_TRUE(contains(pi.note, "y2 = 0")) << pi.note;
}

TEST(Pi, ResistorsWithoutDownstreamCapacitanceAreLumped) {
  const SpefNet net = NetBuilder("clk_a")
                          .pin("drv:X", 'O')
                          .pin("leaf0:A", 'I')
                          .pin("leaf1:A", 'I')
                          .res("drv:X", "clk_a:1", 80)
                          .res("clk_a:1", "leaf0:A", 20)
                          .res("clk_a:1", "leaf1:A", 30)
                          .cap("drv:X", 6 * fF)
                          .cap("clk_a:1", 0)
                          .net();
  const PiModel pi = pi_from_moments(net_moments(net, "drv:X", {{"drv:X", 3 * fF}, {"leaf0:A", 0}}));
  EXPECT_TRUE(pi.lumped);
  EXPECT_NEAR(pi.c_near / (9 * fF), 1, 1e-12);
  EXPECT_EQ(pi.resistance, 0);
  EXPECT_EQ(pi.c_far, 0);
}

// ----------------------------------------------------------------------
// Coupling capacitors
// ----------------------------------------------------------------------

TEST(Pi, CouplingCountedOnceAtOwnNode) {
  const auto net_with = [](const std::string& node1, const std::string& node2) {
    return NetBuilder("clk_a")
        .pin("drv:X", 'O')
        .pin("leaf0:A", 'I')
        .res("drv:X", "clk_a:1", 100)
        .res("clk_a:1", "leaf0:A", 200)
        .cap("clk_a:1", 5 * fF)
        .cap("leaf0:A", 3 * fF)
        .cap(node1, 2 * fF, node2)
        .net();
  };
  const Moments grounded = net_moments(net_with("clk_a:1", ""), "drv:X", {});
  const Moments own_first = net_moments(net_with("clk_a:1", "clk_c:3"), "drv:X", {});
  const Moments own_second = net_moments(net_with("clk_c:3", "clk_a:1"), "drv:X", {});

  EXPECT_NEAR(grounded.y1 / (10 * fF), 1, 1e-12);
  expect_moments(own_first, grounded, 1e-15);
  expect_moments(own_second, grounded, 1e-15);

  // The same capacitor at leaf0:A gives other moments, so node placement is seen
  const Moments at_leaf = net_moments(net_with("leaf0:A", "clk_c:3"), "drv:X", {});
  EXPECT_EQ(at_leaf.y1, grounded.y1);
  EXPECT_LT(at_leaf.y2, grounded.y2);
}

// ----------------------------------------------------------------------
// Net errors
// ----------------------------------------------------------------------

namespace {

SpefNet small_net() {
  return NetBuilder("clk_e")
      .pin("drv:X", 'O')
      .pin("leaf0:A", 'I')
      .res("drv:X", "clk_e:1", 100)
      .res("clk_e:1", "leaf0:A", 50)
      .cap("clk_e:1", 4 * fF)
      .net();
}

}  // namespace

TEST(PiNetError, SmallNetIsAccepted) { EXPECT_NO_THROW(net_moments(small_net(), "drv:X", {{"leaf0:A", 1 * fF}})); }

TEST(PiNetError, RootNotOnNet) {
  const std::string message = moments_error(small_net(), "drv:Y");
  EXPECT_TRUE(contains(message, "clk_e")) << message;
  EXPECT_TRUE(contains(message, "root drv:Y is not a node of the net")) << message;
}

TEST(PiNetError, UnreachedCapacitanceNode) {
  SpefNet net = small_net();
  SpefCapacitor stray{"9", "clk_e:7", "", 1 * fF, 77};
  net.capacitors.push_back(stray);
  const std::string message = moments_error(net, "drv:X");
  EXPECT_TRUE(contains(message, "net clk_e")) << message;
  EXPECT_TRUE(contains(message, "node clk_e:7 (line 77) is not reached from root drv:X")) << message;
}

TEST(PiNetError, UnreachedPin) {
  SpefNet net = small_net();
  SpefConnection pin;
  pin.name = "leaf1:A";
  pin.instance = "leaf1";
  pin.pin = "A";
  pin.line = 88;
  net.connections.push_back(pin);
  const std::string message = moments_error(net, "drv:X");
  EXPECT_TRUE(contains(message, "net clk_e")) << message;
  EXPECT_TRUE(contains(message, "node leaf1:A (line 88) is not reached")) << message;
}

TEST(PiNetError, ResistorLoop) {
  SpefNet net = small_net();
  net.resistors.push_back({"R3", "leaf0:A", "drv:X", 25, 99});
  const std::string message = moments_error(net, "drv:X");
  EXPECT_TRUE(contains(message, "net clk_e")) << message;
  EXPECT_TRUE(contains(message, "closes a resistor loop")) << message;
  EXPECT_TRUE(contains(message, "resistor ")) << message;
}

TEST(PiNetError, ParallelResistorsAreLoop) {
  SpefNet net = small_net();
  net.resistors.push_back({"R3", "clk_e:1", "drv:X", 100, 99});
  const std::string message = moments_error(net, "drv:X");
  EXPECT_TRUE(contains(message, "net clk_e")) << message;
  EXPECT_TRUE(contains(message, "closes a resistor loop")) << message;
}

TEST(PiNetError, LoadPinNotOnNet) {
  const std::string message = moments_error(small_net(), "drv:X", {{"leaf7:A", 1 * fF}});
  EXPECT_TRUE(contains(message, "net clk_e")) << message;
  EXPECT_TRUE(contains(message, "load pin leaf7:A is not a node of the net")) << message;
}

TEST(PiNetError, NegativeResistance) {
  SpefNet net = small_net();
  net.resistors[1].ohms = -1e-9;
  const std::string message = moments_error(net, "drv:X");
  EXPECT_TRUE(contains(message, "net clk_e")) << message;
  EXPECT_TRUE(contains(message, "resistor 2 (clk_e:1 leaf0:A)")) << message;
  EXPECT_TRUE(contains(message, "below zero")) << message;
}

TEST(PiNetError, ZeroResistanceIsAccepted) {
  SpefNet net = small_net();
  net.resistors[1].ohms = 0;
  net.capacitors.push_back({"2", "leaf0:A", "", 2 * fF, 0});
  const Moments moments = net_moments(net, "drv:X", {});

  // leaf0:A shorted to clk_e:1: 6 fF behind 100 ohm
  expect_moments(moments, {6 * fF, -100 * 36 * fF * fF, 100 * 100 * 216 * fF * fF * fF}, 1e-12);
}

TEST(PiNetError, NonFiniteResistance) {
  SpefNet net = small_net();
  net.resistors[0].ohms = std::numeric_limits<double>::quiet_NaN();
  const std::string message = moments_error(net, "drv:X");
  EXPECT_TRUE(contains(message, "resistor 1 (drv:X clk_e:1)")) << message;
}

TEST(PiNetError, NegativeGroundCapacitance) {
  SpefNet net = small_net();
  net.capacitors[0].farads = -1e-21;
  const std::string message = moments_error(net, "drv:X");
  EXPECT_TRUE(contains(message, "net clk_e")) << message;
  EXPECT_TRUE(contains(message, "capacitor 1 (clk_e:1)")) << message;
  EXPECT_TRUE(contains(message, "below zero")) << message;
}

TEST(PiNetError, NegativeCouplingCapacitance) {
  SpefNet net = small_net();
  net.capacitors.push_back({"2", "clk_e:1", "clk_c:3", -1e-21, 0});
  const std::string message = moments_error(net, "drv:X");
  EXPECT_TRUE(contains(message, "capacitor 2 (clk_e:1 clk_c:3)")) << message;
  EXPECT_TRUE(contains(message, "below zero")) << message;
}

TEST(PiNetError, NegativeLoadPin) {
  const std::string message = moments_error(small_net(), "drv:X", {{"leaf0:A", -1e-21}});
  EXPECT_TRUE(contains(message, "net clk_e")) << message;
  EXPECT_TRUE(contains(message, "load pin leaf0:A")) << message;
  EXPECT_TRUE(contains(message, "below zero")) << message;
}

TEST(PiNetError, ZeroCapacitanceIsAccepted) {
  SpefNet net = small_net();
  net.capacitors[0].farads = 0;
  const Moments moments = net_moments(net, "drv:X", {{"leaf0:A", 0}});
  EXPECT_EQ(moments.y1, 0);
  EXPECT_TRUE(pi_from_moments(moments).lumped);
}

TEST(PiNetError, CouplingWithNeitherNodeOnNet) {
  SpefNet net = small_net();
  net.capacitors.push_back({"2", "clk_c:3", "clk_d:4", 1 * fF, 0});
  const std::string message = moments_error(net, "drv:X");
  EXPECT_TRUE(contains(message, "net clk_e")) << message;
  EXPECT_TRUE(contains(message, "capacitor 2 (clk_c:3 clk_d:4)")) << message;
  EXPECT_TRUE(contains(message, "neither node on the net")) << message;
}

// ----------------------------------------------------------------------
// Moments that no RC tree gives
// ----------------------------------------------------------------------

namespace {

// The hand calculation's moments
const Moments hand = {17e-15, -4.25e-26, 1.3375e-37};

}  // namespace

TEST(PiRefusal, HandMomentsAccepted) { EXPECT_FALSE(pi_from_moments(hand).lumped); }

TEST(PiRefusal, NegativeY1) {
  EXPECT_TRUE(contains(pi_error({-1e-30, 0, 0}), "y1 is below zero"));
  const PiModel pi = pi_from_moments({0, 0, 0});
  EXPECT_TRUE(pi.lumped);
  EXPECT_EQ(pi.c_near, 0);
}

TEST(PiRefusal, PositiveY2) {
  EXPECT_TRUE(contains(pi_error({hand.y1, 1e-60, hand.y3}), "y2 is above zero"));
  EXPECT_TRUE(contains(pi_error({hand.y1, 1e-60, 0}), "y2 is above zero"));
  EXPECT_TRUE(pi_from_moments({hand.y1, 0, 0}).lumped);
}

TEST(PiRefusal, NegativeY3) {
  EXPECT_TRUE(contains(pi_error({hand.y1, hand.y2, -1e-80}), "y3 is below zero"));
}

TEST(PiRefusal, ZeroY3WithNegativeY2) {
  EXPECT_TRUE(contains(pi_error({hand.y1, hand.y2, 0}), "y3 is zero while y2 is not"));
  EXPECT_TRUE(contains(pi_error({hand.y1, -1e-60, 0}), "y3 is zero while y2 is not"));
}

TEST(PiRefusal, PositiveY3WithZeroY2) {
  EXPECT_TRUE(contains(pi_error({hand.y1, 0, 1e-80}), "y3 is not zero while y2 is"));
}

TEST(PiRefusal, FarCapacitanceAboveY1) {
  // y3 = y2^2 / y1 puts all of y1 in C_far, the least y3 that a tree gives
  const double least = hand.y2 * hand.y2 / hand.y1;
  const PiModel pi = pi_from_moments({hand.y1, hand.y2, least});
  EXPECT_NEAR(pi.c_far / hand.y1, 1, 1e-12);
  EXPECT_GE(pi.c_near, 0);

  const std::string message = pi_error({hand.y1, hand.y2, least * (1 - 1e-9)});
  EXPECT_TRUE(contains(message, "exceeds y1")) << message;
}

TEST(PiRefusal, NotFinite) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double infinity = std::numeric_limits<double>::infinity();
  EXPECT_TRUE(contains(pi_error({nan, hand.y2, hand.y3}), "not finite"));
  EXPECT_TRUE(contains(pi_error({hand.y1, -infinity, hand.y3}), "not finite"));
  EXPECT_TRUE(contains(pi_error({hand.y1, hand.y2, infinity}), "not finite"));
}
