// ----------------------------------------------------------------------
// grid.cpp: table axes and midpoint refinement
// ----------------------------------------------------------------------
#include "char/grid.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

namespace olct {

double SplitRule::ratio(double interpolated, double simulated) const {
  double allowed = std::max(relative * std::fabs(simulated), absolute);
  return std::fabs(interpolated - simulated) / allowed;
}

std::vector<double> geometric_axis(double first, double last, std::size_t points) {
  if (points < 2 || !(first > 0) || !(last > first))
    throw std::invalid_argument(fmt::format("geometric axis {} to {} in {} points", first, last, points));
  std::vector<double> axis(points);
  double step = std::log(last / first) / double(points - 1);
  for (std::size_t index = 0; index < points; ++index) axis[index] = first * std::exp(step * double(index));
  axis.front() = first;
  axis.back() = last;
  return axis;
}

FigureGrid::FigureGrid(std::vector<double> first, std::vector<double> second, std::vector<std::string> figures,
                       SplitRule rule, std::string first_name, std::string second_name)
    : first_(std::move(first)),
      second_(std::move(second)),
      figures_(std::move(figures)),
      rule_(rule),
      first_name_(std::move(first_name)),
      second_name_(std::move(second_name)) {
  if (first_.empty() || second_.empty()) throw std::invalid_argument("a grid needs a point on each axis");
  if (figures_.empty()) throw std::invalid_argument("a grid needs a figure");
}

namespace {

double middle(const std::vector<double>& axis, std::size_t interval) {
  return 0.5 * (axis[interval] + axis[interval + 1]);
}

}  // namespace

std::vector<PointKey> FigureGrid::needed() const {
  std::vector<double> first_lines = first_, second_lines = second_;
  for (std::size_t a = 0; a + 1 < first_.size(); ++a) first_lines.push_back(middle(first_, a));
  for (std::size_t b = 0; b + 1 < second_.size(); ++b) second_lines.push_back(middle(second_, b));

  // every grid point, every interval middle on a grid line, every cell centre
  std::vector<PointKey> points;
  for (std::size_t i = 0; i < first_lines.size(); ++i)
    for (std::size_t j = 0; j < second_lines.size(); ++j) {
      PointKey point{first_lines[i], second_lines[j]};
      if (!values_.count(point)) points.push_back(point);
    }
  return points;
}

void FigureGrid::add(PointKey point, std::vector<double> values) {
  if (values.size() != figures_.size())
    throw std::invalid_argument(fmt::format("{} values for {} figures", values.size(), figures_.size()));
  values_[point] = std::move(values);
}

const std::vector<double>& FigureGrid::at(double first, double second) const {
  auto found = values_.find({first, second});
  if (found == values_.end())
    throw std::logic_error(
        fmt::format("point {} {:.6g} {} {:.6g} was not simulated", first_name_, first, second_name_, second));
  return found->second;
}

RefineResult FigureGrid::refine() {
  if (!needed().empty()) throw std::logic_error("refine() before every midpoint was simulated");

  RefineResult result;
  auto judge = [&](const std::vector<double>& interpolated, const std::vector<double>& simulated, double first,
                   double second) {
    double worst = 0;
    for (std::size_t figure = 0; figure < figures_.size(); ++figure) {
      double ratio = rule_.ratio(interpolated[figure], simulated[figure]);
      worst = std::max(worst, ratio);
      if (ratio > result.worst_ratio) {
        result.worst_ratio = ratio;
        result.worst_percent =
            100.0 * std::fabs(interpolated[figure] - simulated[figure]) / std::fabs(simulated[figure]);
        result.worst_where = fmt::format("{} at {} {:.4g}", figures_[figure], first_name_, first);
        if (second_.size() > 1) result.worst_where += fmt::format(" {} {:.4g}", second_name_, second);
      }
    }
    return worst;
  };
  auto mean = [&](std::initializer_list<const std::vector<double>*> corners) {
    std::vector<double> values(figures_.size(), 0);
    for (const std::vector<double>* corner : corners)
      for (std::size_t figure = 0; figure < figures_.size(); ++figure)
        values[figure] += (*corner)[figure] / double(corners.size());
    return values;
  };

  // interval middles along grid lines
  std::vector<double> first_miss(first_.size() - 1, 0), second_miss(second_.size() - 1, 0);
  for (std::size_t a = 0; a + 1 < first_.size(); ++a)
    for (double second : second_) {
      double first = middle(first_, a);
      first_miss[a] = std::max(first_miss[a], judge(mean({&at(first_[a], second), &at(first_[a + 1], second)}),
                                                    at(first, second), first, second));
    }
  for (std::size_t b = 0; b + 1 < second_.size(); ++b)
    for (double first : first_) {
      double second = middle(second_, b);
      second_miss[b] = std::max(second_miss[b], judge(mean({&at(first, second_[b]), &at(first, second_[b + 1])}),
                                                      at(first, second), first, second));
    }

  // cell centres: a miss there that neither edge explains is the cross
  // term, which a split of either axis halves, so it goes to the worse
  // axis, or to the one that still has room
  for (std::size_t a = 0; a + 1 < first_.size(); ++a)
    for (std::size_t b = 0; b + 1 < second_.size(); ++b) {
      double first = middle(first_, a), second = middle(second_, b);
      std::vector<double> centre = mean({&at(first_[a], second_[b]), &at(first_[a], second_[b + 1]),
                                         &at(first_[a + 1], second_[b]), &at(first_[a + 1], second_[b + 1])});
      double ratio = judge(centre, at(first, second), first, second);
      if (ratio > 1 && first_miss[a] <= 1 && second_miss[b] <= 1) {
        bool first_full = first_.size() >= rule_.cap, second_full = second_.size() >= rule_.cap;
        bool to_first = first_full != second_full ? second_full : first_miss[a] >= second_miss[b];
        if (to_first)
          first_miss[a] = std::max(first_miss[a], ratio);
        else
          second_miss[b] = std::max(second_miss[b], ratio);
      }
    }

  // Split the worst intervals, a few a pass so that later passes can aim.
  // A miss on an axis at its cap ends refinement with neither axis split,
  // so that every point of the final axes has been simulated.
  auto misses = [](const std::vector<double>& miss) {
    return std::any_of(miss.begin(), miss.end(), [](double m) { return m > 1; });
  };
  result.capped = (misses(first_miss) && first_.size() >= rule_.cap) || (misses(second_miss) && second_.size() >= rule_.cap);
  auto split = [&](std::vector<double>& axis, const std::vector<double>& miss, std::size_t& count) {
    std::vector<std::size_t> order;
    for (std::size_t interval = 0; interval < miss.size(); ++interval)
      if (miss[interval] > 1) order.push_back(interval);
    std::sort(order.begin(), order.end(), [&](std::size_t x, std::size_t y) { return miss[x] > miss[y]; });
    std::size_t room = axis.size() < rule_.cap && !result.capped ? rule_.cap - axis.size() : 0;
    order.resize(std::min({order.size(), room, rule_.splits_per_pass}));
    std::vector<double> added;
    for (std::size_t interval : order) added.push_back(middle(axis, interval));
    axis.insert(axis.end(), added.begin(), added.end());
    std::sort(axis.begin(), axis.end());
    count = added.size();
  };
  split(first_, first_miss, result.split_slew);
  split(second_, second_miss, result.split_load);

  result.done = !misses(first_miss) && !misses(second_miss);
  return result;
}

TablePlan::TablePlan(std::vector<double> slews, std::vector<double> loads, SplitRule rule)
    : grid_((slews.size() < 2 || loads.size() < 2) ? throw std::invalid_argument("a table needs two points an axis")
                                                   : FigureGrid(std::move(slews), std::move(loads), {"delay", "slew"},
                                                                rule, "slew", "load")) {}

void TablePlan::add(PointKey point, Sample sample) {
  grid_.add(point, {sample.delay, sample.slew});
  samples_[point] = sample;
}

Sample TablePlan::at(double slew, double load) const {
  auto found = samples_.find({slew, load});
  if (found == samples_.end())
    throw std::logic_error(fmt::format("point slew {:.6g} load {:.6g} was not simulated", slew, load));
  return found->second;
}

}  // namespace olct
