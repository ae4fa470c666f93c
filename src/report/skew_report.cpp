// ----------------------------------------------------------------------
// skew_report.cpp: skew.rpt and skew.csv, hdll beside hd
// ----------------------------------------------------------------------
#include "report/skew_report.hpp"

#include <fmt/format.h>

#include <map>

namespace olct {

namespace {

std::string sink_key(const SinkTiming& sink) { return sink.instance + ":" + sink.pin; }

// For each kit, the index of each of the first kit's sinks
std::vector<std::vector<std::size_t>> join_sinks(const std::vector<KitTiming>& kits) {
  if (kits.empty()) throw TimingError("no kit timed, so there is no report");
  const std::vector<SinkTiming>& first = kits.front().sinks;
  std::vector<std::vector<std::size_t>> rows(first.size());
  for (const KitTiming& kit : kits) {
    if (kit.sinks.size() != first.size())
      throw TimingError(fmt::format("{} has {} sinks and {} has {}", kits.front().kit, first.size(), kit.kit,
                                    kit.sinks.size()));
    std::map<std::string, std::size_t> index;
    for (std::size_t k = 0; k < kit.sinks.size(); ++k) index[sink_key(kit.sinks[k])] = k;
    for (std::size_t row = 0; row < first.size(); ++row) {
      auto found = index.find(sink_key(first[row]));
      if (found == index.end())
        throw TimingError(fmt::format("sink {} of {} is not a sink of {}", sink_key(first[row]), kits.front().kit,
                                      kit.kit));
      rows[row].push_back(found->second);
    }
  }
  return rows;
}

double ps(double seconds) { return seconds * 1e12; }

// Escaped instance names can hold commas and quotes
std::string csv_field(const std::string& text) {
  if (text.find_first_of(",\"\n") == std::string::npos) return text;
  std::string quoted = "\"";
  for (char c : text) quoted += c == '"' ? std::string("\"\"") : std::string(1, c);
  return quoted + "\"";
}

// Each sink's high time in the kit's own order; a refusal names the kit
std::vector<double> kit_high_times(const KitTiming& kit, const ClockSettings& clock) {
  std::vector<double> high_times;
  for (const SinkTiming& sink : kit.sinks) {
    try {
      high_times.push_back(sink_high_time(sink, clock));
    } catch (const TimingError& error) {
      throw TimingError(fmt::format("{}: {}", kit.kit, error.what()));
    }
  }
  return high_times;
}

}  // namespace

// ----------------------------------------------------------------------
// High time
// ----------------------------------------------------------------------

double sink_high_time(const SinkTiming& sink, const ClockSettings& clock) {
  if (!(clock.period > 0) || !(clock.duty > 0) || !(clock.duty < 1))
    throw TimingError(fmt::format("period {} s and duty {} give no clock pulse, so sink {} has no high time",
                                  clock.period, clock.duty, sink_key(sink)));
  const SinkEdge& rise = sink.after_rise;
  const SinkEdge& fall = sink.after_fall;
  double high = 0;
  if (rise.pin_edge == "rise" && fall.pin_edge == "fall") {
    high = clock.period * clock.duty + fall.delay - rise.delay;
  } else if (rise.pin_edge == "fall" && fall.pin_edge == "rise") {
    // inverted path: the pin rises after the root's falling edge and falls
    // after the next period's rising edge
    high = clock.period * (1 - clock.duty) + rise.delay - fall.delay;
  } else {
    throw TimingError(fmt::format("sink {} sees {} after the rising root edge and {} after the falling one, so its "
                                  "clock pin has no high time",
                                  sink_key(sink), rise.pin_edge, fall.pin_edge));
  }

  if (!(high > 0))
    throw TimingError(fmt::format("sink {} has a high time of {:.2f} ps at its clock pin, not above 0, so the tree "
                                  "swallows the clock pulse",
                                  sink_key(sink), ps(high)));
  if (!(high < clock.period))
    throw TimingError(fmt::format("sink {} has a high time of {:.2f} ps at its clock pin, not below the period of "
                                  "{:.2f} ps, so the tree swallows the low phase",
                                  sink_key(sink), ps(high), ps(clock.period)));
  return high;
}

HighTimeRange high_time_range(const std::vector<double>& high_times) {
  if (high_times.empty()) throw TimingError("no sinks to take the high time over");
  HighTimeRange range;
  for (std::size_t k = 1; k < high_times.size(); ++k) {
    if (high_times[k] < high_times[range.least]) range.least = k;
    if (high_times[k] > high_times[range.greatest]) range.greatest = k;
  }
  return range;
}

// ----------------------------------------------------------------------
// skew.rpt
// ----------------------------------------------------------------------

std::string skew_report_text(const ReportHeader& header, const std::vector<KitTiming>& kits) {
  std::vector<std::vector<std::size_t>> rows = join_sinks(kits);
  const ClockSettings& clock = header.clock;
  std::vector<std::vector<double>> high_times;
  for (const KitTiming& kit : kits) high_times.push_back(kit_high_times(kit, clock));

  std::string text = "olclocktree skew report\n\n";
  text += fmt::format("{:<12} {}\n", "case", header.case_folder);
  text += fmt::format("{:<12} {}\n", "corner", header.corner);
  text += fmt::format("{:<12} {}, slew {:.1f} ps, period {:.3f} ns, duty {:.2f}\n", "root", clock.root_port,
                      ps(clock.root_slew), clock.period * 1e9, clock.duty);
  for (std::size_t k = 0; k < header.libraries.size(); ++k)
    text += fmt::format("{:<12} {}\n", k == 0 ? "libraries" : "", header.libraries[k]);
  text += fmt::format("{:<12} {}\n", "written by", header.command);
  text += fmt::format("{:<12} {}\n\n", "parasitics", header.rc_check);

  text += fmt::format(
      "Delay runs from the root edge's middle-threshold crossing to the sink's capture edge. A sink marked * "
      "captures from the root's falling edge, and its capture time holds the falling edge's time, {:.1f} ps.\n\n",
      ps(clock.period * clock.duty));

  // capture edge rows
  std::string title = fmt::format("{:<24} {:<4}", "sink", "pin");
  std::string units = fmt::format("{:<24} {:<4}", "", "");
  for (const KitTiming& kit : kits) {
    title += fmt::format(" | {:<5} {:>10} {:>10} {:>9}", kit.kit, "delay", "capture", "slew");
    units += fmt::format(" | {:<5} {:>10} {:>10} {:>9}", "edge", "ps", "ps", "ps");
  }
  text += title + "\n" + units + "\n";
  for (std::size_t row = 0; row < rows.size(); ++row) {
    const SinkTiming& first = kits.front().sinks[row];
    std::string line = fmt::format("{:<24} {:<4}", first.instance, first.pin);
    for (std::size_t k = 0; k < kits.size(); ++k) {
      const SinkTiming& sink = kits[k].sinks[rows[row][k]];
      line += fmt::format(" | {:<5} {:>10.2f} {:>10.2f} {:>9.2f}", sink.root_edge + (sink.marked ? "*" : ""),
                          ps(sink.delay), ps(sink.capture_time), ps(sink.slew));
    }
    text += line + "\n";
  }

  // both root edge rows
  text += "\nEach sink after both root edges, with the pin's edge after the root's rising edge (fall on an inverted "
          "path). The high time runs from the rising edge at the sink's clock pin to its next falling edge, and "
          "the duty is the high time over the period.\n\n";
  title = fmt::format("{:<24} {:<4}", "sink", "pin");
  units = fmt::format("{:<24} {:<4}", "", "");
  for (const KitTiming& kit : kits) {
    title += fmt::format(" | {:<5} {:>11} {:>11} {:>11} {:>11} {:>10} {:>6}", kit.kit, "rise delay", "rise slew",
                         "fall delay", "fall slew", "high", "duty");
    units += fmt::format(" | {:<5} {:>11} {:>11} {:>11} {:>11} {:>10} {:>6}", "pin", "ps", "ps", "ps", "ps", "ps", "%");
  }
  text += title + "\n" + units + "\n";
  for (std::size_t row = 0; row < rows.size(); ++row) {
    const SinkTiming& first = kits.front().sinks[row];
    std::string line = fmt::format("{:<24} {:<4}", first.instance, first.pin);
    for (std::size_t k = 0; k < kits.size(); ++k) {
      const SinkTiming& sink = kits[k].sinks[rows[row][k]];
      double high = high_times[k][rows[row][k]];
      line += fmt::format(" | {:<5} {:>11.2f} {:>11.2f} {:>11.2f} {:>11.2f} {:>10.2f} {:>6.2f}",
                          sink.after_rise.pin_edge, ps(sink.after_rise.delay), ps(sink.after_rise.slew),
                          ps(sink.after_fall.delay), ps(sink.after_fall.slew), ps(high), 100 * high / clock.period);
    }
    text += line + "\n";
  }

  // each kit's figures
  text += fmt::format("\n{:<6} {:>10} {:>14} {:>14}  {:<28} {}\n", "kit", "skew ps", "insertion min",
                      "insertion max", "latest sink", "earliest sink");
  for (const KitTiming& kit : kits) {
    const SkewSummary& summary = kit.summary;
    const SinkTiming& latest = kit.sinks.at(summary.latest);
    const SinkTiming& earliest = kit.sinks.at(summary.earliest);
    text += fmt::format("{:<6} {:>10.2f} {:>14.2f} {:>14.2f}  {:<28} {}\n", kit.kit, ps(summary.skew),
                        ps(summary.insertion_min), ps(summary.insertion_max),
                        fmt::format("{} {:.2f} ps", sink_key(latest), ps(latest.capture_time)),
                        fmt::format("{} {:.2f} ps", sink_key(earliest), ps(earliest.capture_time)));
  }

  // each kit's high time
  text += fmt::format("\n{:<6} {:<40} {}\n", "kit", "least high time", "greatest high time");
  for (std::size_t k = 0; k < kits.size(); ++k) {
    HighTimeRange range = high_time_range(high_times[k]);
    auto named = [&](std::size_t index) {
      double high = high_times[k][index];
      return fmt::format("{} {:.2f} ps ({:.2f} %)", sink_key(kits[k].sinks[index]), ps(high),
                         100 * high / clock.period);
    };
    text += fmt::format("{:<6} {:<40} {}\n", kits[k].kit, named(range.least), named(range.greatest));
  }

  // mixed leaves: each root edge's group on its own
  for (const KitTiming& kit : kits) {
    if (!kit.summary.mixed) continue;
    text += fmt::format("\n{}: the sinks capture on both root edges, so the skew above holds the falling edge's "
                        "time. Within each edge group:\n",
                        kit.kit);
    text += fmt::format("{:<6} {:<10} {:>6} {:>10}  {:<28} {}\n", "kit", "root edge", "sinks", "skew ps",
                        "latest sink", "earliest sink");
    for (const EdgeGroup& group : kit.summary.groups) {
      const SinkTiming& latest = kit.sinks.at(group.latest);
      const SinkTiming& earliest = kit.sinks.at(group.earliest);
      text += fmt::format("{:<6} {:<10} {:>6} {:>10.2f}  {:<28} {}\n", kit.kit, group.root_edge, group.sinks,
                          ps(group.skew), fmt::format("{} {:.2f} ps", sink_key(latest), ps(latest.delay)),
                          fmt::format("{} {:.2f} ps", sink_key(earliest), ps(earliest.delay)));
    }
  }
  return text;
}

// ----------------------------------------------------------------------
// skew.csv
// ----------------------------------------------------------------------

std::string skew_csv_text(const ClockSettings& clock, const std::vector<KitTiming>& kits) {
  std::vector<std::vector<std::size_t>> rows = join_sinks(kits);
  std::vector<std::vector<double>> high_times;
  for (const KitTiming& kit : kits) high_times.push_back(kit_high_times(kit, clock));

  std::string text = "sink,pin";
  for (const KitTiming& kit : kits)
    text += fmt::format(",{0}_root_edge,{0}_marked,{0}_delay_ps,{0}_capture_ps,{0}_slew_ps,{0}_inverted,"
                        "{0}_rise_delay_ps,{0}_rise_slew_ps,{0}_fall_delay_ps,{0}_fall_slew_ps,{0}_high_ps,"
                        "{0}_duty_pct",
                        kit.kit);
  text += "\n";
  for (std::size_t row = 0; row < rows.size(); ++row) {
    const SinkTiming& first = kits.front().sinks[row];
    text += csv_field(first.instance) + "," + csv_field(first.pin);
    for (std::size_t k = 0; k < kits.size(); ++k) {
      const SinkTiming& sink = kits[k].sinks[rows[row][k]];
      double high = high_times[k][rows[row][k]];
      text += fmt::format(",{},{},{:.3f},{:.3f},{:.3f}", sink.root_edge, sink.marked ? 1 : 0, ps(sink.delay),
                          ps(sink.capture_time), ps(sink.slew));
      text += fmt::format(",{},{:.3f},{:.3f},{:.3f},{:.3f},{:.3f},{:.3f}", sink.after_rise.pin_edge == "fall" ? 1 : 0,
                          ps(sink.after_rise.delay), ps(sink.after_rise.slew), ps(sink.after_fall.delay),
                          ps(sink.after_fall.slew), ps(high), 100 * high / clock.period);
    }
    text += "\n";
  }
  return text;
}

}  // namespace olct
