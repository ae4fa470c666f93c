// ----------------------------------------------------------------------
// test_thevenin.cpp: Thevenin driver fit and ramp response
// ----------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "dcalc/thevenin.hpp"
#include "support.hpp"

using namespace olct;
using namespace olct::test;

namespace {

const std::string kCell = "sky130_fd_sc_hdll__clkbuf_2";

ArcTables clock_buffer() {
  const LibertyLibrary library =
      read_liberty(source_dir().string() + "/build/lib/olclocktree_hdll__ss_n40C_1v44.lib");
  return read_arc(library, kCell, "A", "X");
}

ArcTables small_buffer() {
  const LibertyLibrary library = read_liberty(source_dir().string() + "/tests/cases/liberty/arc_tables.lib");
  return read_arc(library, "nokit_buf", "A", "X");
}

double relative(double a, double b) { return std::fabs(a - b) / std::fabs(b); }

void expect_reproduces_tables(const Thevenin& driver, const ArcTables& arc, double tolerance) {
  const double delay = thevenin_crossing(driver, driver.ceff, arc.output_threshold);
  const double slew =
      thevenin_crossing(driver, driver.ceff, arc.slew_upper) - thevenin_crossing(driver, driver.ceff, arc.slew_lower);
  EXPECT_LE(relative(delay, driver.target_delay), tolerance) << delay << " against " << driver.target_delay;
  EXPECT_LE(relative(slew, driver.target_slew), tolerance) << slew << " against " << driver.target_slew;
}

constexpr double kInputSlew = 0.01e-9;
constexpr double kCeff = 83.3e-15;

}  // namespace

// ----------------------------------------------------------------------
// Ramp through R into C
// ----------------------------------------------------------------------

TEST(TheveninCrossing, StepIsRcLogarithm) {
  Thevenin driver;
  driver.resistance = 1e3;
  driver.start = 20e-12;
  driver.ramp = 0;
  const double load = 100e-15;  // tau = 100 ps
  EXPECT_NEAR(thevenin_crossing(driver, load, 0.5), 20e-12 + 100e-12 * std::log(2.0), 1e-24);
  EXPECT_NEAR(thevenin_crossing(driver, load, 0.8) - thevenin_crossing(driver, load, 0.2), 100e-12 * std::log(4.0),
              1e-24);
}

TEST(TheveninCrossing, NoResistanceIsThePureRamp) {
  Thevenin driver;
  driver.resistance = 0;
  driver.start = -5e-12;
  driver.ramp = 300e-12;
  EXPECT_NEAR(thevenin_crossing(driver, 50e-15, 0.5), -5e-12 + 150e-12, 1e-24);
  EXPECT_NEAR(thevenin_crossing(driver, 50e-15, 0.2), -5e-12 + 60e-12, 1e-24);

  driver.resistance = 2e3;
  EXPECT_NEAR(thevenin_crossing(driver, 0, 0.8), -5e-12 + 240e-12, 1e-24);
}

// With ramp = tau the output at the ramp's end is 1 / e, and at twice the
// ramp 1 - (1 / e - 1 / e^2). With ramp = 10 tau the output at 5 tau is
// (4 + e^-5) / 10, still on the ramp.
TEST(TheveninCrossing, RampClosedForms) {
  Thevenin driver;
  driver.resistance = 1e3;
  driver.start = 10e-12;
  const double load = 100e-15;
  const double tau = 100e-12;

  driver.ramp = tau;
  EXPECT_NEAR(thevenin_crossing(driver, load, std::exp(-1.0)), 10e-12 + tau, 1e-22);
  EXPECT_NEAR(thevenin_crossing(driver, load, 1 - std::exp(-1.0) + std::exp(-2.0)), 10e-12 + 2 * tau, 1e-22);

  driver.ramp = 10 * tau;
  EXPECT_NEAR(thevenin_crossing(driver, load, (4 + std::exp(-5.0)) / 10), 10e-12 + 5 * tau, 1e-22);

  EXPECT_THROW(thevenin_crossing(driver, load, 0), std::invalid_argument);
  EXPECT_THROW(thevenin_crossing(driver, load, 1), std::invalid_argument);
  EXPECT_THROW(thevenin_crossing(driver, -load, 0.5), std::invalid_argument);
}

// ----------------------------------------------------------------------
// Slope resistance and its cap
// ----------------------------------------------------------------------

// nokit_buf at a measured input slew of 10 ps (20 ps on the derated axis, a
// quarter of the way from 10 to 50 ps) and 40 fF, in the last load interval
// from 10 to 100 fF:
//   rise  columns 40 + 0.25 x 12 = 43 ps and 200 + 0.25 x 30 = 207.5 ps,
//         slope 164.5 ps / 90 fF = 1827.78 ohm
//         rise_transition columns 81.5 and 703 ps, a third of the way
//         gives 288.67 ps, so the slew is 0.5 x 288.67 = 144.33 ps
//         1.386 x 1827.78 x 40 fF = 101.35 ps < 0.9 x 144.33 = 129.90 ps
//   fall  columns 45 + 0.25 x 13 = 48.25 ps and 210 + 0.25 x 35 = 218.75 ps,
//         slope 170.5 ps / 90 fF = 1894.44 ohm
//         fall_transition columns 25 and 201.5 ps give a slew of
//         0.5 x (25 + 176.5 / 3) = 41.92 ps
//         1.386 x 1894.44 x 40 fF = 105.05 ps > 0.9 x 41.92 = 37.73 ps,
//         so R = 0.9 x 41.92 ps / (1.386 x 40 fF) = 680.32 ohm
// In the first interval at 5.5 fF the rise slope is (43 - 22.5) ps / 9 fF.
TEST(Thevenin, SlopeResistanceOffTheGrid) {
  const ArcTables arc = small_buffer();

  const Thevenin rise = fit_thevenin(arc, "rise", 10e-12, 40e-15);
  EXPECT_NEAR(rise.slope_resistance, 1827.7778, 1e-3);
  EXPECT_FALSE(rise.capped);
  EXPECT_DOUBLE_EQ(rise.resistance, rise.slope_resistance);
  EXPECT_NEAR(rise.target_slew, 144.3333e-12, 1e-16);

  const Thevenin first = fit_thevenin(arc, "rise", 10e-12, 5.5e-15);
  EXPECT_NEAR(first.slope_resistance, 20.5e-12 / 9e-15, 1e-3);
  EXPECT_FALSE(first.capped);

  const Thevenin fall = fit_thevenin(arc, "fall", 10e-12, 40e-15);
  EXPECT_NEAR(fall.slope_resistance, 1894.4444, 1e-3);
  EXPECT_TRUE(fall.capped);
  EXPECT_NEAR(fall.resistance, 680.3209, 1e-3);

  expect_reproduces_tables(rise, arc, 1e-6);
  expect_reproduces_tables(first, arc, 1e-6);
  expect_reproduces_tables(fall, arc, 1e-6);
}

TEST(Thevenin, CapBindsOnlyPastItsLimit) {
  const ArcTables arc = small_buffer();
  const double step = std::log(0.8 / 0.2);
  for (const char* edge : {"rise", "fall"}) {
    const Thevenin driver = fit_thevenin(arc, edge, 10e-12, 40e-15);
    const bool past = step * driver.slope_resistance * driver.ceff > 0.9 * driver.target_slew;
    EXPECT_EQ(driver.capped, past) << edge;
    if (past) {
      EXPECT_NEAR(step * driver.resistance * driver.ceff, 0.9 * driver.target_slew, 1e-9 * driver.target_slew);
    }
  }
}

// ----------------------------------------------------------------------
// Fit on the hdll clkbuf_2
// ----------------------------------------------------------------------

TEST(Thevenin, FitDoesNotDependOnStartResistance) {
  const ArcTables arc = clock_buffer();
  for (const char* edge : {"rise", "fall"}) {
    const Thevenin low = fit_thevenin(arc, edge, kInputSlew, kCeff, 1e3);
    const Thevenin high = fit_thevenin(arc, edge, kInputSlew, kCeff, 20e3);
    std::printf("clkbuf_2 %s at %.1f fF: R_d %.1f ohm, R %.1f ohm%s, start %.4f ns, ramp %.4f ns, steps %d and %d\n",
                edge, kCeff * 1e15, low.slope_resistance, low.resistance, low.capped ? " (capped)" : "",
                low.start * 1e9, low.ramp * 1e9, low.steps, high.steps);
    EXPECT_LE(relative(low.resistance, high.resistance), 1e-6) << edge;
    EXPECT_LE(relative(low.start, high.start), 1e-6) << edge;
    EXPECT_LE(relative(low.ramp, high.ramp), 1e-6) << edge;
    EXPECT_GT(low.ramp, 0);
    expect_reproduces_tables(low, arc, 1e-6);
    expect_reproduces_tables(high, arc, 1e-6);
  }

  // The falling point is one where the cap binds
  EXPECT_TRUE(fit_thevenin(arc, "fall", kInputSlew, kCeff).capped);
}

TEST(Thevenin, StepLimit) {
  const ArcTables arc = clock_buffer();
  const Thevenin free_run = fit_thevenin(arc, "rise", kInputSlew, kCeff);
  ASSERT_GE(free_run.steps, 2);

  TheveninOptions options;
  options.max_steps = free_run.steps;
  EXPECT_NO_THROW(fit_thevenin(arc, "rise", kInputSlew, kCeff, 1e3, options));

  options.max_steps = free_run.steps - 1;
  const std::string message =
      thrown_message<ConvergenceError>([&] { fit_thevenin(arc, "rise", kInputSlew, kCeff, 1e3, options); });
  EXPECT_TRUE(contains(message, kCell)) << message;
  EXPECT_TRUE(contains(message, "rise")) << message;
}

TEST(Thevenin, LookupOutsideTheTableThrows) {
  const ArcTables arc = clock_buffer();
  const double largest = arc.cell_rise.index_2.back();
  EXPECT_NO_THROW(fit_thevenin(arc, "rise", kInputSlew, largest));
  EXPECT_THROW(fit_thevenin(arc, "rise", kInputSlew, largest * (1 + 1e-9)), LookupError);
  EXPECT_THROW(fit_thevenin(arc, "rise", 6e-9, kCeff), LookupError);
  EXPECT_THROW(fit_thevenin(arc, "up", kInputSlew, kCeff), LookupError);
}
