// ----------------------------------------------------------------------
// thevenin.cpp: Thevenin driver fitted to the delay and slew tables
// ----------------------------------------------------------------------
#include "dcalc/thevenin.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>

namespace olct {
namespace {

// ----------------------------------------------------------------------
// Ramp through R into C
// ----------------------------------------------------------------------

// x + exp(-x) - 1, by its series where the two terms cancel
double ramp_lag(double x) {
  if (x < 1e-3) return x * x * (0.5 - x * (1.0 / 6 - x / 24));
  return x + std::expm1(-x);
}

struct Crossing {
  double time = 0;   // from the start of the ramp
  double slope = 0;  // d time / d ramp
};

// Time at which a 0-1 ramp behind time constant tau brings the output to
// fraction, and its slope against the ramp's length
Crossing crossing_from_start(double tau, double ramp, double fraction) {
  if (!(tau > 0)) return {fraction * ramp, fraction};
  if (!(ramp > 0)) return {-tau * std::log1p(-fraction), 0.5};

  // After the ramp the output is 1 - A exp(-t / tau), solved in closed form
  const double x = ramp / tau;
  const double at_end = ramp_lag(x) / x;
  if (at_end <= fraction) {
    const double after = tau * std::log(-std::expm1(-x) / (x * (1 - fraction)));
    return {ramp + std::max(after, 0.0), -1 / std::expm1(-x) - 1 / x};
  }

  // During the ramp v = tau lag(t / tau) / ramp rises monotonically, so the
  // crossing is bracketed by 0 and ramp and found by bisection
  double low = 0, high = ramp;
  for (int k = 0; k < 200 && high - low > 1e-15 * ramp; ++k) {
    const double middle = 0.5 * (low + high);
    if (tau * ramp_lag(middle / tau) < fraction * ramp)
      low = middle;
    else
      high = middle;
  }
  const double time = 0.5 * (low + high);
  return {time, fraction / -std::expm1(-time / tau)};
}

// ----------------------------------------------------------------------
// Driver resistance
// ----------------------------------------------------------------------

// Delay slope between the grid loads around ceff, both columns first
// interpolated to the input slew
double delay_slope(const ArcTables& arc, const std::string& edge, double input_slew, double ceff) {
  const Table& table = arc.delay_table(edge);
  const std::vector<double>& loads = table.index_2;
  std::size_t j = static_cast<std::size_t>(std::upper_bound(loads.begin(), loads.end(), ceff) - loads.begin());
  j = std::min(j == 0 ? 0 : j - 1, loads.size() - 2);

  const double near = arc.delay(edge, input_slew, loads[j]);
  const double far = arc.delay(edge, input_slew, loads[j + 1]);
  const double slope = (far - near) / (loads[j + 1] - loads[j]);
  if (!(slope > 0))
    throw LookupError(fmt::format("cell {} {} delay does not rise with load between {:.6g} F and {:.6g} F at "
                                  "input slew {:.6g} s",
                                  arc.cell, edge, loads[j], loads[j + 1], input_slew));
  return slope;
}

// Lower to upper threshold time of a step through unit tau
double step_slew_factor(const ArcTables& arc) { return std::log((1 - arc.slew_lower) / (1 - arc.slew_upper)); }

}  // namespace

// ----------------------------------------------------------------------
// thevenin_crossing
// ----------------------------------------------------------------------

double thevenin_crossing(const Thevenin& driver, double load, double fraction) {
  if (!(fraction > 0 && fraction < 1))
    throw std::invalid_argument(fmt::format("crossing fraction {} is outside (0, 1)", fraction));
  if (!(driver.resistance >= 0 && driver.ramp >= 0 && load >= 0))
    throw std::invalid_argument(fmt::format("driver resistance {}, ramp {} and load {} must not be negative",
                                            driver.resistance, driver.ramp, load));
  return driver.start + crossing_from_start(driver.resistance * load, driver.ramp, fraction).time;
}

// ----------------------------------------------------------------------
// fit_thevenin
// ----------------------------------------------------------------------

Thevenin fit_thevenin(const ArcTables& arc, const std::string& output_edge, double input_slew, double ceff,
                      double start_resistance, const TheveninOptions& options) {
  if (!(ceff > 0)) throw std::invalid_argument(fmt::format("cell {}: Ceff {} is not positive", arc.cell, ceff));
  if (!(start_resistance >= 0))
    throw std::invalid_argument(fmt::format("start resistance {} is negative", start_resistance));

  Thevenin driver;
  driver.ceff = ceff;
  driver.target_delay = arc.delay(output_edge, input_slew, ceff);
  driver.target_slew = arc.slew(output_edge, input_slew, ceff);
  if (!(driver.target_delay > 0 && driver.target_slew > 0))
    throw LookupError(fmt::format("cell {} {}: delay {:.6g} s and slew {:.6g} s at {:.6g} F must be positive",
                                  arc.cell, output_edge, driver.target_delay, driver.target_slew, ceff));

  // Slope resistance and its cap. A step through R_d alone must leave at
  // least a tenth of the slew to the ramp. The factor is 1.386 at 20-80 %.
  const double step_factor = step_slew_factor(arc);
  const double width = arc.slew_upper - arc.slew_lower;
  driver.slope_resistance = delay_slope(arc, output_edge, input_slew, ceff);
  const double cap = 0.9 * driver.target_slew / (step_factor * ceff);
  driver.capped = driver.slope_resistance > cap;
  driver.resistance = driver.capped ? cap : driver.slope_resistance;
  const double tau = driver.resistance * ceff;

  // Starting point of a driver with start_resistance. Its step and ramp
  // slews are combined as a root sum of squares, and the ramp is held
  // between a quarter and all of the pure ramp's length.
  const double start_tau = start_resistance * ceff;
  const double longest = driver.target_slew / width;
  const double needed = std::sqrt(std::max(0.0, driver.target_slew * driver.target_slew -
                                                    std::pow(step_factor * start_tau, 2))) / width;
  double ramp = std::clamp(needed, 0.25 * longest, longest);
  double start = driver.target_delay - crossing_from_start(start_tau, ramp, arc.output_threshold).time;

  // Newton on (start, ramp). The slew does not depend on start, so the
  // Jacobian is upper triangular.
  for (int steps = 1; steps <= options.max_steps; ++steps) {
    const Crossing middle = crossing_from_start(tau, ramp, arc.output_threshold);
    const Crossing lower = crossing_from_start(tau, ramp, arc.slew_lower);
    const Crossing upper = crossing_from_start(tau, ramp, arc.slew_upper);
    const double delay_error = start + middle.time - driver.target_delay;
    const double slew_error = upper.time - lower.time - driver.target_slew;
    const bool settled = std::fabs(delay_error) <= options.tolerance * driver.target_delay &&
                         std::fabs(slew_error) <= options.tolerance * driver.target_slew;

    // Both slew crossings after the ramp give a flat slew, so the ramp is
    // doubled there; a step to a ramp of zero or below is halved instead
    const double slew_slope = upper.slope - lower.slope;
    double next = slew_slope > 0 ? ramp - slew_error / slew_slope : 2 * ramp;
    if (!(next > 0)) next = 0.5 * ramp;
    start -= delay_error + middle.slope * (next - ramp);
    ramp = next;

    // The step from the settled point is still taken. Its error is of the
    // order of the tolerance squared, so the fit does not depend on where
    // Newton started.
    if (settled) {
      driver.start = start;
      driver.ramp = ramp;
      driver.steps = steps;
      return driver;
    }
  }
  throw ConvergenceError(fmt::format("cell {} {} Thevenin fit did not settle in {} steps at Ceff {:.6g} F",
                                     arc.cell, output_edge, options.max_steps, ceff));
}

}  // namespace olct
