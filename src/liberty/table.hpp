// ----------------------------------------------------------------------
// table.hpp: NLDM tables and bilinear lookup
// ----------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace olct {

class LookupError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A table whose axes or value count are malformed (check_shape). Derives
// from LookupError so callers catching LookupError see it too.
class TableShapeError : public LookupError {
 public:
  using LookupError::LookupError;
};

// index_1 is the input slew and index_2 the output load, in library units.
// A 1-D table (a pin's own power, min_pulse_width) leaves index_2 empty
// and holds one value per index_1 point.
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<double> values;  // row-major: values[i * index_2.size() + j]

  bool one_dimensional() const { return index_2.empty(); }
  std::size_t columns() const { return index_2.empty() ? 1 : index_2.size(); }
  double at(std::size_t i, std::size_t j) const { return values[i * columns() + j]; }
  double& at(std::size_t i, std::size_t j) { return values[i * columns() + j]; }

  // Bilinear interpolation inside the table's range. A point outside the
  // range (beyond a relative 1e-12 at either end) is refused with
  // LookupError, never extrapolated, and so is any lookup of a 1-D table.
  // Calls check_shape first.
  double lookup(double slew, double load) const;

  // Linear interpolation of a 1-D table on the same terms; a 2-D table is
  // refused with LookupError
  double lookup(double index) const;

  // Throws TableShapeError when values.size() != index_1.size() *
  // index_2.size() (index_1.size() for a 1-D table), an axis has fewer
  // than 2 points or is not strictly increasing, or an index or value is
  // not finite.
  void check_shape() const;
};

}  // namespace olct
