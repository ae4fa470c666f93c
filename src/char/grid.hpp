// ----------------------------------------------------------------------
// grid.hpp: table axes and midpoint refinement
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace olct {

// Delay and output slew of one simulated point, in seconds, with the
// charge that VPWR delivered (coulombs, positive when the supply sources
// it) over the run's window (seconds) for internal energy
struct Sample {
  double delay = 0;
  double slew = 0;
  double charge = 0;
  double window = 0;
};

// Split rule of the grids: a miss is larger than 2.5 % of the simulated
// value or 1 ps, whichever is larger
struct SplitRule {
  double relative = 0.025;
  double absolute = 1e-12;
  std::size_t cap = 12;  // points an axis

  // Each split adds a whole grid line, so only the worst interval of an
  // axis is split in one pass and the next pass judges again
  std::size_t splits_per_pass = 1;

  // Miss of an interpolated value against the simulated one, in units of
  // the allowed miss: above 1 splits
  double ratio(double interpolated, double simulated) const;
};

std::vector<double> geometric_axis(double first, double last, std::size_t points);

using PointKey = std::pair<double, double>;  // (input slew, load)

struct RefineResult {
  bool done = false;          // no interval misses
  bool capped = false;        // an interval misses on an axis already at its cap
  double worst_ratio = 0;     // largest miss over the allowed miss
  double worst_percent = 0;   // that miss as a share of the simulated value
  std::string worst_where;    // which figure and point
  std::size_t split_slew = 0; // intervals split in this step
  std::size_t split_load = 0;
};

// A table under refinement: its axes and every point simulated so far.
// Each pass simulates the grid, the middle of every interval along each
// grid line, and the centre of every cell; refine() then splits each
// interval whose midpoints miss, reusing those midpoints as grid points.
class TablePlan {
 public:
  TablePlan(std::vector<double> slews, std::vector<double> loads, SplitRule rule = {});

  const std::vector<double>& slews() const { return slews_; }
  const std::vector<double>& loads() const { return loads_; }
  const std::map<PointKey, Sample>& samples() const { return samples_; }
  const SplitRule& rule() const { return rule_; }

  // Points still to simulate before refine() can run
  std::vector<PointKey> needed() const;

  void add(PointKey point, Sample sample) { samples_[point] = sample; }

  // Throws std::logic_error when a needed point is missing
  RefineResult refine();

  Sample at(double slew, double load) const;

 private:
  std::vector<double> slews_;
  std::vector<double> loads_;
  std::map<PointKey, Sample> samples_;
  SplitRule rule_;
};

}  // namespace olct
