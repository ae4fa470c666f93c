// ----------------------------------------------------------------------
// ceff.cpp: effective capacitance of a pi load
// ----------------------------------------------------------------------
#include "dcalc/ceff.hpp"

#include <cmath>

#include <fmt/format.h>

namespace olct {
namespace {

// Capacitance that holds the pi's charge at time crossing after the ramp
// starts
double matched_charge(const PiModel& pi, double crossing) {
  const double tau = pi.resistance * pi.c_far;
  const double x = crossing / tau;
  return pi.c_near + pi.c_far * (1 + std::expm1(-x) / x);
}

struct Iteration {
  double ceff = 0;
  int steps = 0;
};

Iteration iterate(const ArcTables& arc, const std::string& edge, double input_slew, const PiModel& pi,
                  double fraction, const char* which, const CeffOptions& options) {
  const double swing_fraction = arc.slew_upper - arc.slew_lower;
  double ceff = pi.total();
  for (int step = 1; step <= options.max_steps; ++step) {
    const double ramp = arc.slew(edge, input_slew, ceff) / swing_fraction;
    const double next = matched_charge(pi, fraction * ramp);
    const double change = std::fabs(next - ceff);
    const double previous = ceff;
    ceff = next;
    if (change < options.tolerance * std::fabs(next)) return {ceff, step};
    if (step == options.max_steps)
      throw ConvergenceError(fmt::format("cell {} {} {} Ceff did not settle in {} steps: {:.6g} F then {:.6g} F",
                                         arc.cell, edge, which, options.max_steps, previous, next));
  }
  throw ConvergenceError(
      fmt::format("cell {} {} {} Ceff: max_steps is {}", arc.cell, edge, which, options.max_steps));
}

}  // namespace

CeffResult effective_capacitance(const ArcTables& arc, const std::string& output_edge, double input_slew,
                                 const PiModel& pi, const CeffOptions& options) {
  // Nothing shields C_far
  CeffResult result;
  if (pi.lumped || !(pi.resistance > 0) || !(pi.c_far > 0)) {
    result.ceff_delay = result.ceff_slew = pi.total();
  } else {
    const Iteration delay = iterate(arc, output_edge, input_slew, pi, arc.output_threshold, "delay", options);
    const Iteration slew = iterate(arc, output_edge, input_slew, pi, arc.slew_upper, "slew", options);
    result.ceff_delay = delay.ceff;
    result.delay_steps = delay.steps;
    result.ceff_slew = slew.ceff;
    result.slew_steps = slew.steps;
  }

  result.delay = arc.delay(output_edge, input_slew, result.ceff_delay);
  result.slew = arc.slew(output_edge, input_slew, result.ceff_slew);
  return result;
}

}  // namespace olct
