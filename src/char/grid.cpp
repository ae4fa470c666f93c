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

TablePlan::TablePlan(std::vector<double> slews, std::vector<double> loads, SplitRule rule)
    : slews_(std::move(slews)), loads_(std::move(loads)), rule_(rule) {
  if (slews_.size() < 2 || loads_.size() < 2) throw std::invalid_argument("a table needs two points an axis");
}

namespace {

double middle(const std::vector<double>& axis, std::size_t interval) {
  return 0.5 * (axis[interval] + axis[interval + 1]);
}

}  // namespace

std::vector<PointKey> TablePlan::needed() const {
  std::vector<double> slew_lines = slews_, load_lines = loads_;
  for (std::size_t a = 0; a + 1 < slews_.size(); ++a) slew_lines.push_back(middle(slews_, a));
  for (std::size_t b = 0; b + 1 < loads_.size(); ++b) load_lines.push_back(middle(loads_, b));

  // every grid point, every interval middle on a grid line, every cell centre
  std::vector<PointKey> points;
  for (std::size_t i = 0; i < slew_lines.size(); ++i)
    for (std::size_t j = 0; j < load_lines.size(); ++j) {
      PointKey point{slew_lines[i], load_lines[j]};
      if (!samples_.count(point)) points.push_back(point);
    }
  return points;
}

Sample TablePlan::at(double slew, double load) const {
  auto found = samples_.find({slew, load});
  if (found == samples_.end())
    throw std::logic_error(fmt::format("point slew {:.6g} load {:.6g} was not simulated", slew, load));
  return found->second;
}

RefineResult TablePlan::refine() {
  if (!needed().empty()) throw std::logic_error("refine() before every midpoint was simulated");

  RefineResult result;
  auto judge = [&](double interpolated_delay, double interpolated_slew, const Sample& simulated,
                   const std::string& where) {
    double worst = 0;
    for (auto [figure, interpolated, value] :
         {std::tuple{"delay", interpolated_delay, simulated.delay}, std::tuple{"slew", interpolated_slew, simulated.slew}}) {
      double ratio = rule_.ratio(interpolated, value);
      worst = std::max(worst, ratio);
      if (ratio > result.worst_ratio) {
        result.worst_ratio = ratio;
        result.worst_percent = 100.0 * std::fabs(interpolated - value) / std::fabs(value);
        result.worst_where = fmt::format("{} at {}", figure, where);
      }
    }
    return worst;
  };

  // interval middles along grid lines
  std::vector<double> slew_miss(slews_.size() - 1, 0), load_miss(loads_.size() - 1, 0);
  for (std::size_t a = 0; a + 1 < slews_.size(); ++a)
    for (double load : loads_) {
      Sample low = at(slews_[a], load), high = at(slews_[a + 1], load);
      double slew = middle(slews_, a);
      slew_miss[a] = std::max(slew_miss[a], judge(0.5 * (low.delay + high.delay), 0.5 * (low.slew + high.slew),
                                                  at(slew, load), fmt::format("slew {:.4g} load {:.4g}", slew, load)));
    }
  for (std::size_t b = 0; b + 1 < loads_.size(); ++b)
    for (double slew : slews_) {
      Sample low = at(slew, loads_[b]), high = at(slew, loads_[b + 1]);
      double load = middle(loads_, b);
      load_miss[b] = std::max(load_miss[b], judge(0.5 * (low.delay + high.delay), 0.5 * (low.slew + high.slew),
                                                  at(slew, load), fmt::format("slew {:.4g} load {:.4g}", slew, load)));
    }

  // cell centres: a miss there that neither edge explains is the cross
  // term, which a split of either axis halves, so it goes to the worse
  // axis, or to the one that still has room
  for (std::size_t a = 0; a + 1 < slews_.size(); ++a)
    for (std::size_t b = 0; b + 1 < loads_.size(); ++b) {
      Sample corners[4] = {at(slews_[a], loads_[b]), at(slews_[a], loads_[b + 1]), at(slews_[a + 1], loads_[b]),
                           at(slews_[a + 1], loads_[b + 1])};
      double delay = 0.25 * (corners[0].delay + corners[1].delay + corners[2].delay + corners[3].delay);
      double slew_value = 0.25 * (corners[0].slew + corners[1].slew + corners[2].slew + corners[3].slew);
      double slew = middle(slews_, a), load = middle(loads_, b);
      double ratio = judge(delay, slew_value, at(slew, load), fmt::format("slew {:.4g} load {:.4g}", slew, load));
      if (ratio > 1 && slew_miss[a] <= 1 && load_miss[b] <= 1) {
        bool slew_full = slews_.size() >= rule_.cap, load_full = loads_.size() >= rule_.cap;
        bool to_slew = slew_full != load_full ? load_full : slew_miss[a] >= load_miss[b];
        if (to_slew)
          slew_miss[a] = std::max(slew_miss[a], ratio);
        else
          load_miss[b] = std::max(load_miss[b], ratio);
      }
    }

  // split the worst intervals, a few a pass so that later passes can aim
  auto split = [&](std::vector<double>& axis, const std::vector<double>& miss, std::size_t& count) {
    std::vector<std::size_t> order;
    for (std::size_t interval = 0; interval < miss.size(); ++interval)
      if (miss[interval] > 1) order.push_back(interval);
    std::sort(order.begin(), order.end(), [&](std::size_t x, std::size_t y) { return miss[x] > miss[y]; });
    std::size_t room = axis.size() < rule_.cap ? rule_.cap - axis.size() : 0;
    if (!order.empty() && room == 0) result.capped = true;
    order.resize(std::min({order.size(), room, rule_.splits_per_pass}));
    std::vector<double> added;
    for (std::size_t interval : order) added.push_back(middle(axis, interval));
    axis.insert(axis.end(), added.begin(), added.end());
    std::sort(axis.begin(), axis.end());
    count = added.size();
  };
  split(slews_, slew_miss, result.split_slew);
  split(loads_, load_miss, result.split_load);

  bool any_miss = std::any_of(slew_miss.begin(), slew_miss.end(), [](double m) { return m > 1; }) ||
                  std::any_of(load_miss.begin(), load_miss.end(), [](double m) { return m > 1; });
  result.done = !any_miss;
  return result;
}

}  // namespace olct
