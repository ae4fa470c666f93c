// ----------------------------------------------------------------------
// table.cpp: NLDM tables and bilinear lookup
// ----------------------------------------------------------------------
#include "liberty/table.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

namespace olct {
namespace {

void check_axis(const std::vector<double>& axis, const char* name) {
  if (axis.size() < 2)
    throw TableShapeError(fmt::format("table {} has {} point(s); at least 2 are needed", name, axis.size()));
  for (std::size_t i = 0; i < axis.size(); ++i)
    if (!std::isfinite(axis[i]))
      throw TableShapeError(fmt::format("table {}[{}] is not finite", name, i));
  for (std::size_t i = 0; i + 1 < axis.size(); ++i)
    if (!(axis[i] < axis[i + 1]))
      throw TableShapeError(fmt::format("table {} is not strictly increasing: [{}] = {} then [{}] = {}", name,
                                        i, axis[i], i + 1, axis[i + 1]));
}

// Index i of the interval [axis[i], axis[i+1]] holding x and the fraction
// t within it; x outside [first, last] beyond a relative 1e-12 is refused
std::size_t locate(const std::vector<double>& axis, double x, const char* what, const char* name,
                   double& t) {
  const double lo = axis.front(), hi = axis.back();
  const double tol = 1e-12 * std::max(std::fabs(lo), std::fabs(hi));
  if (!(x >= lo - tol && x <= hi + tol))
    throw LookupError(fmt::format("{} {} is outside the table's {} range [{}, {}]", what, x, name, lo, hi));
  x = std::clamp(x, lo, hi);
  auto it = std::upper_bound(axis.begin(), axis.end(), x);
  std::size_t i = static_cast<std::size_t>(it - axis.begin());
  i = (i == 0) ? 0 : i - 1;
  i = std::min(i, axis.size() - 2);
  t = (x - axis[i]) / (axis[i + 1] - axis[i]);
  return i;
}

}  // namespace

void Table::check_shape() const {
  check_axis(index_1, "index_1");
  if (one_dimensional()) {
    if (values.size() != index_1.size())
      throw TableShapeError(fmt::format("1-D table has {} values for {} index_1 points", values.size(),
                                        index_1.size()));
  } else {
    check_axis(index_2, "index_2");
    if (values.size() != index_1.size() * index_2.size())
      throw TableShapeError(fmt::format("table has {} values; index_1 x index_2 is {} x {} = {}", values.size(),
                                        index_1.size(), index_2.size(), index_1.size() * index_2.size()));
  }
  for (std::size_t k = 0; k < values.size(); ++k)
    if (!std::isfinite(values[k]))
      throw TableShapeError(fmt::format("table value [{}][{}] is not finite", k / columns(), k % columns()));
}

double Table::lookup(double slew, double load) const {
  check_shape();
  if (one_dimensional())
    throw LookupError(fmt::format("a 1-D table over {} points has no load axis to look up", index_1.size()));
  double t = 0, u = 0;
  const std::size_t i = locate(index_1, slew, "slew", "index_1", t);
  const std::size_t j = locate(index_2, load, "load", "index_2", u);
  const double v00 = at(i, j), v01 = at(i, j + 1), v10 = at(i + 1, j), v11 = at(i + 1, j + 1);
  return (1 - t) * (1 - u) * v00 + (1 - t) * u * v01 + t * (1 - u) * v10 + t * u * v11;
}

double Table::lookup(double index) const {
  check_shape();
  if (!one_dimensional())
    throw LookupError(fmt::format("a table over {} by {} points needs two indices", index_1.size(), index_2.size()));
  double t = 0;
  const std::size_t i = locate(index_1, index, "index", "index_1", t);
  return (1 - t) * values[i] + t * values[i + 1];
}

}  // namespace olct
