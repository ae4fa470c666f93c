// ----------------------------------------------------------------------
// test_ceff.cpp: effective capacitance against the hdll tables
// ----------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <utility>

#include <gtest/gtest.h>

#include "dcalc/ceff.hpp"
#include "parasitics/techlef.hpp"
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

// 1 mm of minimum-width met1 from the nominal technology LEF, as the pi of
// a uniform line (C/6, 12R/25, 5C/6)
PiModel met1_millimetre(double& resistance, double& capacitance) {
  const std::string nominal = techlef_path("nom");
  const TechBands bands = read_tech_bands(nominal, nominal);
  const LayerBand* met1 = bands.find("met1");
  EXPECT_NE(met1, nullptr);
  if (!met1) return {};
  const double length_um = 1000;
  resistance = met1->sheet_ohms_min / met1->min_width_um * length_um;
  capacitance = (met1->area_farads_per_um2_min * met1->min_width_um + 2 * met1->edge_farads_per_um_min) * length_um;

  PiModel pi;
  pi.c_near = capacitance / 6;
  pi.resistance = 12 * resistance / 25;
  pi.c_far = 5 * capacitance / 6;
  return pi;
}

// Ceff of one step from trial, as the iteration takes it
double one_step(const ArcTables& arc, const std::string& edge, double input_slew, const PiModel& pi, double fraction,
                double trial) {
  const double ramp = arc.slew(edge, input_slew, trial) / (arc.slew_upper - arc.slew_lower);
  const double tau = pi.resistance * pi.c_far;
  const double time = fraction * ramp;
  return pi.c_near + pi.c_far * (1 - tau / time * (1 - std::exp(-time / tau)));
}

constexpr double kInputSlew = 0.005e-9;

}  // namespace

// ----------------------------------------------------------------------
// Limits of the pi
// ----------------------------------------------------------------------

TEST(Ceff, LumpedPiGivesItsTotal) {
  const ArcTables arc = clock_buffer();
  PiModel pi;
  pi.c_near = 30e-15;
  pi.lumped = true;
  pi.note = "no resistance";
  const CeffResult result = effective_capacitance(arc, "rise", kInputSlew, pi);
  EXPECT_EQ(result.ceff_delay, 30e-15);
  EXPECT_EQ(result.ceff_slew, 30e-15);
  EXPECT_EQ(result.delay_steps, 0);
  EXPECT_EQ(result.slew_steps, 0);
  EXPECT_DOUBLE_EQ(result.delay, arc.delay("rise", kInputSlew, 30e-15));
  EXPECT_DOUBLE_EQ(result.slew, arc.slew("rise", kInputSlew, 30e-15));
}

TEST(Ceff, FarCapacitanceMovedNearGivesExactlyTheTotal) {
  const ArcTables arc = clock_buffer();
  double resistance = 0, capacitance = 0;
  PiModel pi = met1_millimetre(resistance, capacitance);
  pi.c_near += pi.c_far;
  pi.c_far = 0;
  const CeffResult result = effective_capacitance(arc, "fall", kInputSlew, pi);
  EXPECT_EQ(result.ceff_delay, pi.total());
  EXPECT_EQ(result.ceff_slew, pi.total());
}

// ----------------------------------------------------------------------
// Shielded net
// ----------------------------------------------------------------------

// 1 mm of met1 is 892.9 ohm and 84.74 fF (0.125 ohm/sq over 0.14 um, and
// 25.78 aF/um^2 x 0.14 um + 2 x 40.57 aF/um). The pi is 14.12 fF,
// 428.6 ohm and 70.62 fF, so tau = 30.27 ps. First falling step from the
// total, at the first slew row: the fall_transition between 74.05 and
// 136.67 fF gives 0.5487 ns at 84.74 fF, so T = 0.5487 / 0.6 = 0.9145 ns.
//   delay  f T = 0.4573 ns, x = f T / tau = 15.11
//          Ceff = 14.12 + 70.62 x (1 - (1 - e^-x) / x) = 80.07 fF
//   slew   f T = 0.7316 ns, x = 24.17, Ceff = 81.82 fF
// Repeating the step settles at 79.79 fF (4 steps) and 81.72 fF (3 steps).
TEST(Ceff, ShieldedMet1Millimetre) {
  const ArcTables arc = clock_buffer();
  double resistance = 0, capacitance = 0;
  const PiModel pi = met1_millimetre(resistance, capacitance);
  EXPECT_NEAR(resistance, 892.857, 0.01);
  EXPECT_NEAR(capacitance, 84.743e-15, 0.001e-15);

  EXPECT_NEAR(one_step(arc, "fall", kInputSlew, pi, 0.5, pi.total()), 80.069e-15, 0.001e-15);
  EXPECT_NEAR(one_step(arc, "fall", kInputSlew, pi, 0.8, pi.total()), 81.822e-15, 0.001e-15);

  const CeffResult fall = effective_capacitance(arc, "fall", kInputSlew, pi);
  const CeffResult rise = effective_capacitance(arc, "rise", kInputSlew, pi);
  std::printf("met1 1 mm: total %.3f fF\n", pi.total() * 1e15);
  std::printf("  fall  ceff_delay %.3f fF (%.4f)  ceff_slew %.3f fF (%.4f)  steps %d %d\n", fall.ceff_delay * 1e15,
              fall.ceff_delay / pi.total(), fall.ceff_slew * 1e15, fall.ceff_slew / pi.total(), fall.delay_steps,
              fall.slew_steps);
  std::printf("  rise  ceff_delay %.3f fF (%.4f)  ceff_slew %.3f fF (%.4f)  steps %d %d\n", rise.ceff_delay * 1e15,
              rise.ceff_delay / pi.total(), rise.ceff_slew * 1e15, rise.ceff_slew / pi.total(), rise.delay_steps,
              rise.slew_steps);

  EXPECT_NEAR(fall.ceff_delay, 79.793e-15, 0.01e-15);
  EXPECT_NEAR(fall.ceff_slew, 81.719e-15, 0.01e-15);
  EXPECT_EQ(fall.delay_steps, 4);
  EXPECT_EQ(fall.slew_steps, 3);

  // The clkbuf_2 drives some kilohms, so 893 ohm of wire shields little
  EXPECT_LT(fall.ceff_delay / pi.total(), 0.95);
  EXPECT_LT(rise.ceff_delay / pi.total(), 0.99);

  // More charge reaches C_far by the upper slew threshold
  EXPECT_GE(fall.ceff_slew, fall.ceff_delay);
  EXPECT_GE(rise.ceff_slew, rise.ceff_delay);

  // Each result is a fixed point of its own step
  for (const auto& [edge, result] : {std::pair<std::string, CeffResult>{"fall", fall}, {"rise", rise}}) {
    EXPECT_NEAR(one_step(arc, edge, kInputSlew, pi, 0.5, result.ceff_delay), result.ceff_delay,
                1e-4 * result.ceff_delay);
    EXPECT_NEAR(one_step(arc, edge, kInputSlew, pi, 0.8, result.ceff_slew), result.ceff_slew,
                1e-4 * result.ceff_slew);
    EXPECT_DOUBLE_EQ(result.delay, arc.delay(edge, kInputSlew, result.ceff_delay));
    EXPECT_DOUBLE_EQ(result.slew, arc.slew(edge, kInputSlew, result.ceff_slew));
  }
}

// ----------------------------------------------------------------------
// Iteration and lookups
// ----------------------------------------------------------------------

TEST(Ceff, StepLimit) {
  const ArcTables arc = clock_buffer();
  double resistance = 0, capacitance = 0;
  const PiModel pi = met1_millimetre(resistance, capacitance);
  const CeffResult free_run = effective_capacitance(arc, "fall", kInputSlew, pi);
  const int needed = std::max(free_run.delay_steps, free_run.slew_steps);
  ASSERT_GE(needed, 2);

  CeffOptions options;
  options.max_steps = needed;
  EXPECT_NO_THROW(effective_capacitance(arc, "fall", kInputSlew, pi, options));

  options.max_steps = needed - 1;
  const std::string message =
      thrown_message<ConvergenceError>([&] { effective_capacitance(arc, "fall", kInputSlew, pi, options); });
  EXPECT_TRUE(contains(message, kCell)) << message;
  EXPECT_TRUE(contains(message, "fall")) << message;
}

TEST(Ceff, ToleranceSetsTheSteps) {
  const ArcTables arc = clock_buffer();
  double resistance = 0, capacitance = 0;
  const PiModel pi = met1_millimetre(resistance, capacitance);

  CeffOptions loose, tight;
  loose.tolerance = 1e-2;
  tight.tolerance = 1e-12;
  const CeffResult coarse = effective_capacitance(arc, "fall", kInputSlew, pi, loose);
  const CeffResult fine = effective_capacitance(arc, "fall", kInputSlew, pi, tight);
  EXPECT_LT(coarse.delay_steps, fine.delay_steps);
  EXPECT_LT(coarse.slew_steps, fine.slew_steps);
  EXPECT_NEAR(coarse.ceff_delay, fine.ceff_delay, 1e-2 * fine.ceff_delay);
  EXPECT_NEAR(coarse.ceff_slew, fine.ceff_slew, 1e-2 * fine.ceff_slew);
  EXPECT_NE(coarse.ceff_delay, fine.ceff_delay);
}

TEST(Ceff, LookupOutsideTheTableThrows) {
  const ArcTables arc = clock_buffer();
  double resistance = 0, capacitance = 0;
  const PiModel pi = met1_millimetre(resistance, capacitance);
  const double slew_low = arc.fall_transition.index_1.front(), slew_high = arc.fall_transition.index_1.back();

  EXPECT_NO_THROW(effective_capacitance(arc, "fall", slew_low, pi));
  EXPECT_THROW(effective_capacitance(arc, "fall", slew_low - 1e-9 * slew_high, pi), LookupError);
  EXPECT_THROW(effective_capacitance(arc, "fall", slew_high * (1 + 1e-9), pi), LookupError);

  // 4 mm of met1 is past the largest load of 0.262 pF
  PiModel long_line = pi;
  long_line.c_near *= 4;
  long_line.c_far *= 4;
  long_line.resistance *= 4;
  EXPECT_THROW(effective_capacitance(arc, "fall", kInputSlew, long_line), LookupError);
  EXPECT_THROW(effective_capacitance(arc, "up", kInputSlew, pi), LookupError);
}
