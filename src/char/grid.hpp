// ----------------------------------------------------------------------
// grid.hpp: table axes and midpoint refinement
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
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

  // With least_bound an interval or cell is judged against the least bound
  // that applies anywhere inside it: the absolute floor where its ends or
  // corners and the judged point differ in sign, and otherwise the relative
  // share of the smallest magnitude among them, or the floor if that is
  // larger. The grid then also searches, on each interval and cell whose
  // ends or corners differ in sign, the point where the interpolated figure
  // crosses zero, and judges it against the floor.
  bool least_bound = false;

  // Each split adds a whole grid line, so only the worst interval of an
  // axis is split in one pass and the next pass judges again
  std::size_t splits_per_pass = 1;

  // The stop of the searches behind the figure, added to every judged
  // miss: a point judged just inside the bound can still miss past it by
  // that much
  double stop = 0;

  // Intervals along grid lines are also judged at every k / parts of
  // their length (parts a power of 2), but only where the middle already
  // shows more than parts_above of the allowed miss
  std::size_t parts = 2;
  double parts_above = 0;

  // Figures judged without the stop and only at middles, centres and
  // crossings: their value is not the point that a search stops on, so
  // the stop does not bound it
  std::vector<std::string> full_bound;

  // Allowed miss at a point whose value is simulated, inside an interval or
  // cell whose ends or corners hold the values in ends. A miss larger than
  // this, less the stop, splits.
  double allowed(const std::vector<double>& ends, double simulated) const;
};

// The points of an interval at k / parts of its length, k from 1 to
// parts - 1, each the middle of two others, so that the halves of a split
// interval hold the same points. Throws std::invalid_argument when parts
// is not a power of 2.
std::vector<double> interval_parts(double low, double high, std::size_t parts);

// The point of a grid-line interval, in its own coordinate from 0 to 1,
// where the straight line between values of opposite sign crosses zero;
// none when they do not differ in sign
std::optional<double> interval_crossing(double low, double high);

// The point nearest the centre of a cell, in its own coordinates from 0 to
// 1 on each axis, where the bilinear interpolation of its corners crosses
// zero; none when the corners do not differ in sign. Corners are (0,0),
// (0,1), (1,0), (1,1), the first coordinate first.
std::optional<std::pair<double, double>> cell_crossing(double c00, double c01, double c10, double c11);

std::vector<double> geometric_axis(double first, double last, std::size_t points);

using PointKey = std::pair<double, double>;  // (input slew, load)

struct RefineResult {
  bool done = false;          // no interval misses
  bool capped = false;        // an interval misses on an axis already at its cap
  double worst_ratio = 0;     // largest miss over the allowed miss
  double worst_percent = 0;   // that miss as a share of the simulated value
  double worst_miss = 0;      // that miss, in the figure's own unit
  std::string worst_where;    // which figure and point
  std::size_t split_slew = 0; // intervals split in this step
  std::size_t split_load = 0;
};

// Named figures at every simulated point of a grid under midpoint
// refinement. Each pass simulates the grid, the middle of every interval
// along each grid line, and the centre of every cell, the finer parts of
// intervals under the rule's parts, and under a least_bound rule the zero
// crossings of intervals and cells whose ends or corners differ in sign;
// refine() then splits each interval whose judged points miss, reusing the
// midpoints as grid points. An
// axis may hold a single point, which is never split, so the second holds
// one for figures over the first axis alone.
class FigureGrid {
 public:
  FigureGrid(std::vector<double> first, std::vector<double> second, std::vector<std::string> figures, SplitRule rule,
             std::string first_name, std::string second_name);

  const std::vector<double>& first() const { return first_; }
  const std::vector<double>& second() const { return second_; }
  const SplitRule& rule() const { return rule_; }

  // Points still to simulate before refine() can run. Zero crossings come
  // once every grid point has its values, since they are placed from them,
  // and an interval's finer parts once its middle shows its miss.
  std::vector<PointKey> needed() const;

  // Where one figure crosses zero on a grid-line interval or in a cell
  struct Crossing {
    PointKey point;
    std::size_t figure = 0;
    int along = 0;            // 0 an interval of the first axis, 1 of the second, 2 a cell
    std::size_t first = 0;    // index of the interval, or of the grid line, on the first axis
    std::size_t second = 0;   // the same on the second axis
    double u = 0, v = 0;      // the point in the interval's or cell's own coordinates
  };

  // Zero crossings of the figures over the grid's intervals and cells;
  // empty under a rule without least_bound. Throws std::logic_error when a
  // grid point is missing.
  std::vector<Crossing> crossings() const;

  // Throws std::invalid_argument when the count of values is not that of the figures
  void add(PointKey point, std::vector<double> values);
  bool has(PointKey point) const { return values_.count(point) > 0; }

  // Throws std::logic_error for a point not simulated
  const std::vector<double>& at(double first, double second) const;

  // Throws std::logic_error when a needed point is missing. split_slew
  // counts the first axis's splits and split_load the second's.
  RefineResult refine();

 private:
  using Corners = std::vector<const std::vector<double>*>;

  // The worst judged miss over the figures: its share of the allowed miss
  // with the stop added, its figure and the miss itself; at a finer part
  // (part) the rule's full_bound figures are left out
  struct Judged {
    double ratio = 0;
    std::size_t figure = 0;
    double miss = 0;
  };
  Judged judged(const Corners& corners, const std::vector<double>& interpolated, const std::vector<double>& simulated,
                bool part) const;

  // The finer parts judged on an interval of the first axis (along 0) or
  // the second (along 1) on grid line line; none until its middle is known
  std::vector<double> judged_parts(int along, std::size_t interval, std::size_t line) const;

  std::vector<double> first_;
  std::vector<double> second_;
  std::vector<std::string> figures_;
  std::map<PointKey, std::vector<double>> values_;
  SplitRule rule_;
  std::string first_name_, second_name_;
};

// A delay and slew table under refinement, with every sample kept
class TablePlan {
 public:
  TablePlan(std::vector<double> slews, std::vector<double> loads, SplitRule rule = {});

  const std::vector<double>& slews() const { return grid_.first(); }
  const std::vector<double>& loads() const { return grid_.second(); }
  const std::map<PointKey, Sample>& samples() const { return samples_; }
  const SplitRule& rule() const { return grid_.rule(); }

  std::vector<PointKey> needed() const { return grid_.needed(); }

  void add(PointKey point, Sample sample);

  // Throws std::logic_error when a needed point is missing
  RefineResult refine() { return grid_.refine(); }

  Sample at(double slew, double load) const;

 private:
  FigureGrid grid_;
  std::map<PointKey, Sample> samples_;
};

}  // namespace olct
