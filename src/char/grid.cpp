// ----------------------------------------------------------------------
// grid.cpp: table axes and midpoint refinement
// ----------------------------------------------------------------------
#include "char/grid.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>
#include <tuple>

namespace olct {

double SplitRule::allowed(const std::vector<double>& ends, double simulated) const {
  if (!least_bound) return std::max(relative * std::fabs(simulated), absolute);
  bool positive = simulated > 0, negative = simulated < 0;
  double least = std::fabs(simulated);
  for (double end : ends) {
    positive = positive || end > 0;
    negative = negative || end < 0;
    least = std::min(least, std::fabs(end));
  }
  if (positive && negative) return absolute;
  return std::max(relative * least, absolute);
}

std::optional<double> interval_crossing(double low, double high) {
  if (!((low < 0 && high > 0) || (low > 0 && high < 0))) return std::nullopt;
  return low / (low - high);
}

std::optional<std::pair<double, double>> cell_crossing(double c00, double c01, double c10, double c11) {
  double corners[4] = {c00, c01, c10, c11};
  if (!std::any_of(corners, corners + 4, [](double c) { return c > 0; }) ||
      !std::any_of(corners, corners + 4, [](double c) { return c < 0; }))
    return std::nullopt;
  // Along each line of one coordinate the interpolation is straight in the
  // other, so the zero line is solved on 2001 lines of each coordinate and
  // the solution nearest the centre is kept
  const int lines = 2001;
  std::optional<std::pair<double, double>> best;
  double best_distance = 0;
  auto consider = [&](double u, double v) {
    if (!(v >= 0 && v <= 1)) return;
    double distance = (u - 0.5) * (u - 0.5) + (v - 0.5) * (v - 0.5);
    if (!best || distance < best_distance) {
      best = std::make_pair(u, v);
      best_distance = distance;
    }
  };
  for (int k = 0; k < lines; ++k) {
    double t = double(k) / double(lines - 1);
    // f(t, v) = a + b v, and f(u, t) = c + d u
    double a = c00 * (1 - t) + c10 * t, b = (c01 - c00) * (1 - t) + (c11 - c10) * t;
    if (b != 0) consider(t, -a / b);
    double c = c00 * (1 - t) + c01 * t, d = (c10 - c00) * (1 - t) + (c11 - c01) * t;
    if (d != 0) {
      double u = -c / d;
      if (u >= 0 && u <= 1) consider(u, t);
    }
  }
  return best;
}

std::vector<double> interval_parts(double low, double high, std::size_t parts) {
  if (parts < 2 || (parts & (parts - 1)) != 0) throw std::invalid_argument(fmt::format("{} parts is not a power of 2", parts));
  std::vector<double> points;
  auto halve = [&points](auto& self, double from, double to, std::size_t count) -> void {
    if (count < 2) return;
    double middle = 0.5 * (from + to);
    self(self, from, middle, count / 2);
    points.push_back(middle);
    self(self, middle, to, count / 2);
  };
  halve(halve, low, high, parts);
  return points;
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

FigureGrid::Judged FigureGrid::judged(const Corners& corners, const std::vector<double>& interpolated,
                                      const std::vector<double>& simulated, bool part) const {
  Judged worst;
  for (std::size_t figure = 0; figure < figures_.size(); ++figure) {
    bool full = std::find(rule_.full_bound.begin(), rule_.full_bound.end(), figures_[figure]) != rule_.full_bound.end();
    if (full && part) continue;
    std::vector<double> ends;
    for (const std::vector<double>* corner : corners) ends.push_back((*corner)[figure]);
    double miss = std::fabs(interpolated[figure] - simulated[figure]);
    double ratio = (miss + (full ? 0 : rule_.stop)) / rule_.allowed(ends, simulated[figure]);
    if (ratio > worst.ratio) worst = {ratio, figure, miss};
  }
  return worst;
}

std::vector<double> FigureGrid::judged_parts(int along, std::size_t interval, std::size_t line) const {
  if (rule_.parts <= 2) return {};
  const std::vector<double>& axis = along == 0 ? first_ : second_;
  auto key = [&](double position) { return along == 0 ? PointKey{position, second_[line]} : PointKey{first_[line], position}; };
  if (rule_.parts_above > 0) {
    auto low = values_.find(key(axis[interval])), high = values_.find(key(axis[interval + 1]));
    auto centre = values_.find(key(middle(axis, interval)));
    if (low == values_.end() || high == values_.end() || centre == values_.end()) return {};
    std::vector<double> mean(figures_.size());
    for (std::size_t figure = 0; figure < figures_.size(); ++figure)
      mean[figure] = 0.5 * low->second[figure] + 0.5 * high->second[figure];
    if (judged({&low->second, &high->second}, mean, centre->second, true).ratio <= rule_.parts_above) return {};
  }
  std::vector<double> parts = interval_parts(axis[interval], axis[interval + 1], rule_.parts);
  parts.erase(parts.begin() + std::ptrdiff_t(parts.size() / 2));
  return parts;
}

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
  std::set<PointKey> listed(points.begin(), points.end());
  auto list = [&](PointKey point) {
    if (!values_.count(point) && listed.insert(point).second) points.push_back(point);
  };

  // finer parts of grid-line intervals
  for (std::size_t a = 0; a + 1 < first_.size(); ++a)
    for (std::size_t j = 0; j < second_.size(); ++j)
      for (double first : judged_parts(0, a, j)) list({first, second_[j]});
  for (std::size_t i = 0; i < first_.size(); ++i)
    for (std::size_t b = 0; b + 1 < second_.size(); ++b)
      for (double second : judged_parts(1, b, i)) list({first_[i], second});

  // zero crossings, once the grid points that place them are all there
  bool grid_known = true;
  for (double first : first_)
    for (double second : second_) grid_known = grid_known && values_.count({first, second});
  if (grid_known)
    for (const Crossing& crossing : crossings()) list(crossing.point);
  return points;
}

std::vector<FigureGrid::Crossing> FigureGrid::crossings() const {
  std::vector<Crossing> found;
  if (!rule_.least_bound) return found;
  for (std::size_t figure = 0; figure < figures_.size(); ++figure) {
    auto value = [&](std::size_t i, std::size_t j) { return at(first_[i], second_[j])[figure]; };
    for (std::size_t a = 0; a + 1 < first_.size(); ++a)
      for (std::size_t j = 0; j < second_.size(); ++j)
        if (std::optional<double> u = interval_crossing(value(a, j), value(a + 1, j)))
          found.push_back({{first_[a] + *u * (first_[a + 1] - first_[a]), second_[j]}, figure, 0, a, j, *u, 0});
    for (std::size_t i = 0; i < first_.size(); ++i)
      for (std::size_t b = 0; b + 1 < second_.size(); ++b)
        if (std::optional<double> v = interval_crossing(value(i, b), value(i, b + 1)))
          found.push_back({{first_[i], second_[b] + *v * (second_[b + 1] - second_[b])}, figure, 1, i, b, 0, *v});
    for (std::size_t a = 0; a + 1 < first_.size(); ++a)
      for (std::size_t b = 0; b + 1 < second_.size(); ++b)
        if (std::optional<std::pair<double, double>> uv =
                cell_crossing(value(a, b), value(a, b + 1), value(a + 1, b), value(a + 1, b + 1))) {
          auto [u, v] = *uv;
          found.push_back({{first_[a] + u * (first_[a + 1] - first_[a]), second_[b] + v * (second_[b + 1] - second_[b])},
                           figure, 2, a, b, u, v});
        }
  }
  return found;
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

  // interpolated is weighted over the corners; each figure is judged
  // against the rule's allowed miss over those corners
  auto judge = [&](const Corners& corners, const std::vector<double>& interpolated, const std::vector<double>& simulated,
                   double first, double second, bool part = false) {
    Judged worst = judged(corners, interpolated, simulated, part);
    if (worst.ratio > result.worst_ratio) {
      result.worst_ratio = worst.ratio;
      result.worst_percent = 100.0 * worst.miss / std::fabs(simulated[worst.figure]);
      result.worst_miss = worst.miss;
      result.worst_where = fmt::format("{} at {} {:.4g}", figures_[worst.figure], first_name_, first);
      if (second_.size() > 1) result.worst_where += fmt::format(" {} {:.4g}", second_name_, second);
    }
    return worst.ratio;
  };
  auto weighted = [&](const Corners& corners, const std::vector<double>& weights) {
    std::vector<double> values(figures_.size(), 0);
    for (std::size_t k = 0; k < corners.size(); ++k)
      for (std::size_t figure = 0; figure < figures_.size(); ++figure) values[figure] += weights[k] * (*corners[k])[figure];
    return values;
  };
  // equal weights of a half or a quarter, exact in binary
  auto mean = [&](const Corners& corners) {
    return weighted(corners, std::vector<double>(corners.size(), 1.0 / double(corners.size())));
  };

  // the ends of an interval of either axis through a point on its grid
  // line, and the corners of a cell
  auto first_ends = [&](std::size_t a, double second) -> Corners {
    return {&at(first_[a], second), &at(first_[a + 1], second)};
  };
  auto second_ends = [&](double first, std::size_t b) -> Corners {
    return {&at(first, second_[b]), &at(first, second_[b + 1])};
  };
  auto cell_corners = [&](std::size_t a, std::size_t b) -> Corners {
    return {&at(first_[a], second_[b]), &at(first_[a], second_[b + 1]), &at(first_[a + 1], second_[b]),
            &at(first_[a + 1], second_[b + 1])};
  };

  // interval middles along grid lines
  std::vector<double> first_miss(first_.size() - 1, 0), second_miss(second_.size() - 1, 0);
  for (std::size_t a = 0; a + 1 < first_.size(); ++a)
    for (double second : second_) {
      double first = middle(first_, a);
      Corners ends = first_ends(a, second);
      first_miss[a] = std::max(first_miss[a], judge(ends, mean(ends), at(first, second), first, second));
    }
  for (std::size_t b = 0; b + 1 < second_.size(); ++b)
    for (double first : first_) {
      double second = middle(second_, b);
      Corners ends = second_ends(first, b);
      second_miss[b] = std::max(second_miss[b], judge(ends, mean(ends), at(first, second), first, second));
    }

  // finer parts of intervals along grid lines
  auto along_line = [&](const Corners& ends, double low, double high, double position) {
    double share = (position - low) / (high - low);
    return weighted(ends, {1 - share, share});
  };
  for (std::size_t a = 0; a + 1 < first_.size(); ++a)
    for (std::size_t j = 0; j < second_.size(); ++j)
      for (double first : judged_parts(0, a, j)) {
        Corners ends = first_ends(a, second_[j]);
        first_miss[a] = std::max(first_miss[a], judge(ends, along_line(ends, first_[a], first_[a + 1], first),
                                                      at(first, second_[j]), first, second_[j], true));
      }
  for (std::size_t i = 0; i < first_.size(); ++i)
    for (std::size_t b = 0; b + 1 < second_.size(); ++b)
      for (double second : judged_parts(1, b, i)) {
        Corners ends = second_ends(first_[i], b);
        second_miss[b] = std::max(second_miss[b], judge(ends, along_line(ends, second_[b], second_[b + 1], second),
                                                        at(first_[i], second), first_[i], second, true));
      }

  // zero crossings on grid lines
  std::vector<Crossing> crossing_points = crossings();
  for (const Crossing& crossing : crossing_points) {
    auto [first, second] = crossing.point;
    if (crossing.along == 0) {
      Corners ends = first_ends(crossing.first, second);
      first_miss[crossing.first] =
          std::max(first_miss[crossing.first],
                   judge(ends, weighted(ends, {1 - crossing.u, crossing.u}), at(first, second), first, second));
    } else if (crossing.along == 1) {
      Corners ends = second_ends(first, crossing.second);
      second_miss[crossing.second] =
          std::max(second_miss[crossing.second],
                   judge(ends, weighted(ends, {1 - crossing.v, crossing.v}), at(first, second), first, second));
    }
  }

  // Cell centres and zero crossings inside cells: a miss there that neither
  // edge explains is the cross term, which a split of either axis halves,
  // so it goes to the worse axis, or to the one that still has room
  auto cell_miss = [&](std::size_t a, std::size_t b, double ratio) {
    if (ratio > 1 && first_miss[a] <= 1 && second_miss[b] <= 1) {
      bool first_full = first_.size() >= rule_.cap, second_full = second_.size() >= rule_.cap;
      bool to_first = first_full != second_full ? second_full : first_miss[a] >= second_miss[b];
      if (to_first)
        first_miss[a] = std::max(first_miss[a], ratio);
      else
        second_miss[b] = std::max(second_miss[b], ratio);
    }
  };
  std::vector<std::tuple<std::size_t, std::size_t, double>> cells;
  for (std::size_t a = 0; a + 1 < first_.size(); ++a)
    for (std::size_t b = 0; b + 1 < second_.size(); ++b) {
      double first = middle(first_, a), second = middle(second_, b);
      Corners corners = cell_corners(a, b);
      cells.push_back({a, b, judge(corners, mean(corners), at(first, second), first, second)});
    }
  for (const Crossing& crossing : crossing_points) {
    if (crossing.along != 2) continue;
    std::size_t a = crossing.first, b = crossing.second;
    double u = crossing.u, v = crossing.v;
    Corners corners = cell_corners(a, b);
    std::vector<double> weights = {(1 - u) * (1 - v), (1 - u) * v, u * (1 - v), u * v};
    cells.push_back(
        {a, b, judge(corners, weighted(corners, weights), at(crossing.point.first, crossing.point.second),
                     crossing.point.first, crossing.point.second)});
  }
  for (const auto& [a, b, ratio] : cells) cell_miss(a, b, ratio);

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
