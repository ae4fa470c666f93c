// ----------------------------------------------------------------------
// power.cpp: internal energy of one switching event
// ----------------------------------------------------------------------
#include "char/power.hpp"

#include <fmt/format.h>

#include <cmath>
#include <stdexcept>

namespace olct {

double internal_energy(double charge, double vdd, double leakage, double window, double load, bool output_rises) {
  if (!std::isfinite(charge)) throw std::invalid_argument("internal energy: the supply charge is not finite");
  for (double value : {vdd, leakage, window, load})
    if (!std::isfinite(value) || value < 0)
      throw std::invalid_argument(fmt::format("internal energy: argument {:.4g} is negative or not finite", value));
  double energy = charge * vdd - leakage * window;
  if (output_rises) energy -= load * vdd * vdd;
  return energy;
}

}  // namespace olct
