// ----------------------------------------------------------------------
// propagate.cpp: sink arrivals, skew and insertion delay
// ----------------------------------------------------------------------
#include "timing/propagate.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <map>

namespace olct {

namespace {

std::string stage_name(const TreeStage& stage) {
  if (stage.driver_instance.empty()) return fmt::format("stage {} (root port)", stage.net);
  return fmt::format("stage {} ({} {})", stage.net, stage.driver_instance, stage.driver_cell);
}

// One root edge through the whole tree; a failure names the stage that
// was being timed
std::vector<StageTiming> propagate_edge(const std::string& kit, const ClockTree& tree, const Spef& spef,
                                        const ClockSettings& clock, const std::vector<const LibertyLibrary*>& written,
                                        const std::string& root_edge, const PropagationOptions& options) {
  std::size_t next = 0;
  int level = 0;
  auto timed = [&](std::size_t index) {
    next = index + 1;
    bool level_done = next == tree.stages.size() || tree.stages[next].level != tree.stages[index].level;
    if (options.progress && level_done)
      options.progress(fmt::format("{} root {}: level {} timed, {} of {} stages", kit, root_edge, level, next,
                                   tree.stages.size()));
    if (level_done) ++level;
  };
  try {
    return time_tree_stages(tree, spef, written, clock.root_slew, root_edge, options.transient, timed);
  } catch (const std::exception& error) {
    std::string where = next < tree.stages.size() ? stage_name(tree.stages[next]) : "after the last stage";
    throw TimingError(fmt::format("{}, root {} edge, {}: {}", kit, root_edge, where, error.what()));
  }
}

// Each stage's edge must be complete at every load pin before the opposite
// edge reaches the driver's input, half a period later, or the pulse
// that the tree passes on is cut short. Complete is taken as the pin's
// middle crossing plus its whole slew.
void check_half_period(const std::string& kit, const ClockTree& tree, const std::vector<StageTiming>& stages,
                       const std::string& root_edge, const ClockSettings& clock) {
  double half = clock.period * std::min(clock.duty, 1 - clock.duty);
  for (std::size_t index = 0; index < stages.size(); ++index)
    for (const LoadTiming& load : stages[index].loads)
      if (load.delay + load.slew >= half)
        throw TimingError(fmt::format(
            "{}, root {} edge, {}: pin {} completes its edge {:.1f} ps after the driver's input (delay {:.1f} ps "
            "plus slew {:.1f} ps), not within the shorter half period of {:.1f} ps",
            kit, root_edge, stage_name(tree.stages[index]), load.node, (load.delay + load.slew) * 1e12,
            load.delay * 1e12, load.slew * 1e12, half * 1e12));
}

}  // namespace

// ----------------------------------------------------------------------
// Load pins
// ----------------------------------------------------------------------

std::map<std::string, SinkEdge> load_arrivals(const ClockTree& tree, const std::vector<StageTiming>& stages) {
  std::map<std::string, SinkEdge> at_pin;
  for (std::size_t index = 0; index < stages.size(); ++index) {
    const TreeStage& stage = tree.stages[index];
    double input = 0;
    if (stage.parent >= 0) {
      auto found = at_pin.find(stage.driver_instance + ":" + stage.driver_input);
      if (found == at_pin.end())
        throw TimingError(fmt::format("{}: the driver's input {}:{} has no arrival", stage_name(stage),
                                      stage.driver_instance, stage.driver_input));
      input = found->second.delay;
    }
    for (const LoadTiming& load : stages[index].loads) {
      SinkEdge edge{stages[index].net_edge, input + load.delay, load.slew};
      if (!at_pin.emplace(load.node, edge).second)
        throw TimingError(fmt::format("{}: pin {} is reached twice", stage_name(stage), load.node));
    }
  }
  return at_pin;
}

// ----------------------------------------------------------------------
// Capture edge
// ----------------------------------------------------------------------

std::string capture_edge(const std::vector<const LibertyLibrary*>& libraries, const std::string& cell,
                         const std::string& pin) {
  for (const LibertyLibrary* library : libraries) {
    if (!library->find_cell(cell)) continue;
    for (const LibertyGroup& group : library->root.groups) {
      if (group.type != "cell" || group.args.empty() || group.args.front() != cell) continue;
      for (const LibertyGroup& storage : group.groups) {
        if (storage.type != "ff") continue;
        const std::string* clocked_on = storage.attribute("clocked_on");
        if (!clocked_on) break;
        std::string text = *clocked_on;
        text.erase(std::remove_if(text.begin(), text.end(), [](char c) { return c == ' ' || c == '"'; }), text.end());
        if (text == pin) return "rise";
        if (text == "!" + pin || text == pin + "'") return "fall";
        throw TimingError(fmt::format("{}: cell {} is clocked on \"{}\", which is not pin {} or its inverse",
                                      library->path, cell, *clocked_on, pin));
      }
      throw TimingError(fmt::format("{}: cell {} has no ff group with clocked_on", library->path, cell));
    }
  }
  throw TimingError(fmt::format("sink cell {} is in none of the libraries read", cell));
}

void assign_capture(SinkTiming& sink, double period, double duty) {
  bool on_rise = sink.after_rise.pin_edge == sink.capture_edge;
  bool on_fall = sink.after_fall.pin_edge == sink.capture_edge;
  if (on_rise == on_fall)
    throw TimingError(fmt::format("sink {}:{} sees {} after the rising root edge and {} after the falling one, so "
                                  "its capture edge ({}) has no single root edge",
                                  sink.instance, sink.pin, sink.after_rise.pin_edge, sink.after_fall.pin_edge,
                                  sink.capture_edge));
  const SinkEdge& edge = on_rise ? sink.after_rise : sink.after_fall;
  sink.root_edge = on_rise ? "rise" : "fall";
  sink.delay = edge.delay;
  sink.slew = edge.slew;
  sink.marked = !on_rise;
  sink.capture_time = edge.delay + (on_rise ? 0 : period * duty);
}

// ----------------------------------------------------------------------
// Skew and insertion delay
// ----------------------------------------------------------------------

SkewSummary summarise_skew(const std::vector<SinkTiming>& sinks) {
  if (sinks.empty()) throw TimingError("no sinks to take skew over");
  SkewSummary summary;
  summary.insertion_min = summary.insertion_max = sinks.front().delay;
  for (std::size_t k = 1; k < sinks.size(); ++k) {
    const SinkTiming& sink = sinks[k];
    if (sink.capture_time > sinks[summary.latest].capture_time) summary.latest = k;
    if (sink.capture_time < sinks[summary.earliest].capture_time) summary.earliest = k;
    summary.insertion_min = std::min(summary.insertion_min, sink.delay);
    summary.insertion_max = std::max(summary.insertion_max, sink.delay);
    summary.mixed = summary.mixed || sink.root_edge != sinks.front().root_edge;
  }
  summary.skew = sinks[summary.latest].capture_time - sinks[summary.earliest].capture_time;

  // each root edge's own sinks
  for (const char* root_edge : {"rise", "fall"}) {
    EdgeGroup group;
    group.root_edge = root_edge;
    for (std::size_t k = 0; k < sinks.size(); ++k) {
      if (sinks[k].root_edge != root_edge) continue;
      if (group.sinks++ == 0) group.latest = group.earliest = k;
      if (sinks[k].delay > sinks[group.latest].delay) group.latest = k;
      if (sinks[k].delay < sinks[group.earliest].delay) group.earliest = k;
    }
    if (group.sinks == 0) continue;
    group.skew = sinks[group.latest].delay - sinks[group.earliest].delay;
    summary.groups.push_back(group);
  }
  return summary;
}

// ----------------------------------------------------------------------
// Whole tree
// ----------------------------------------------------------------------

KitTiming propagate_tree(const std::string& kit, std::shared_ptr<const ClockTree> tree, const Spef& spef,
                         const ClockSettings& clock, const std::vector<const LibertyLibrary*>& written,
                         const PropagationOptions& options) {
  if (!tree) throw TimingError(fmt::format("{}: no clock tree to time", kit));
  if (!(clock.period > 0) || !(clock.duty > 0) || !(clock.duty < 1))
    throw TimingError(fmt::format("{}: period {} s and duty {} do not give a falling edge inside the period", kit,
                                  clock.period, clock.duty));
  KitTiming timing;
  timing.kit = kit;
  timing.tree = tree;
  timing.after_rise = propagate_edge(kit, *tree, spef, clock, written, "rise", options);
  timing.after_fall = propagate_edge(kit, *tree, spef, clock, written, "fall", options);
  check_half_period(kit, *tree, timing.after_rise, "rise", clock);
  check_half_period(kit, *tree, timing.after_fall, "fall", clock);
  std::map<std::string, SinkEdge> rise = load_arrivals(*tree, timing.after_rise);
  std::map<std::string, SinkEdge> fall = load_arrivals(*tree, timing.after_fall);

  // the library's groups are searched once a cell and pin, not once a sink
  std::map<std::string, std::string> edges;
  for (const TreeStage& stage : tree->stages)
    for (const TreeLoad& load : stage.loads) {
      if (!load.sink) continue;
      SinkTiming sink;
      sink.instance = load.instance;
      sink.cell = load.cell;
      sink.pin = load.pin;
      auto [edge, fresh] = edges.emplace(load.cell + ":" + load.pin, "");
      if (fresh) edge->second = capture_edge(written, load.cell, load.pin);
      sink.capture_edge = edge->second;
      std::string node = load.instance + ":" + load.pin;
      auto after_rise = rise.find(node), after_fall = fall.find(node);
      if (after_rise == rise.end() || after_fall == fall.end())
        throw TimingError(fmt::format("{}: sink {} has no arrival", kit, node));
      sink.after_rise = after_rise->second;
      sink.after_fall = after_fall->second;
      assign_capture(sink, clock.period, clock.duty);
      timing.sinks.push_back(sink);
    }
  if (timing.sinks.size() != tree->sink_count)
    throw TimingError(fmt::format("{}: {} of the tree's {} sinks have an arrival", kit, timing.sinks.size(),
                                  tree->sink_count));
  timing.summary = summarise_skew(timing.sinks);
  return timing;
}

}  // namespace olct
