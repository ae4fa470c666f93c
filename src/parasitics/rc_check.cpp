// ----------------------------------------------------------------------
// rc_check.cpp: RC checks of every SPEF net before reduction
// ----------------------------------------------------------------------
#include "parasitics/rc_check.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <unordered_map>
#include <unordered_set>

#include <fmt/format.h>

namespace olct {
namespace {

constexpr double femtofarads_per_farad = 1e15;

// ----------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------

class UnionFind {
 public:
  explicit UnionFind(std::size_t size) : parent_(size) { std::iota(parent_.begin(), parent_.end(), 0); }

  std::size_t find(std::size_t node) {
    while (parent_[node] != node) {
      parent_[node] = parent_[parent_[node]];
      node = parent_[node];
    }
    return node;
  }

  // False when both were already joined, so the new edge closes a cycle
  bool unite(std::size_t a, std::size_t b) {
    a = find(a);
    b = find(b);
    if (a == b) return false;
    parent_[std::max(a, b)] = std::min(a, b);
    return true;
  }

 private:
  std::vector<std::size_t> parent_;
};

std::string value_text(double value) {
  const double size = std::fabs(value);
  if (size >= 1) return fmt::format("{:.2f}", value);
  if (size >= 1e-3 || size == 0) return fmt::format("{:.4f}", value);
  return fmt::format("{:.3g}", value);
}

std::string femtofarads(double farads) { return fmt::format("{:.4f}", farads * femtofarads_per_farad); }

std::string resistor_element(const std::string& id, const std::string& node1, const std::string& node2) {
  return fmt::format("resistor {} ({} {})", id, node1, node2);
}

std::string capacitor_element(const SpefCapacitor& capacitor) {
  if (capacitor.coupling())
    return fmt::format("capacitor {} ({} {})", capacitor.id, capacitor.node1, capacitor.node2);
  return fmt::format("capacitor {} ({})", capacitor.id, capacitor.node1);
}

std::string route_key(const std::string& net, const std::string& resistor) { return net + " " + resistor; }

std::string row_size(const RouteRow& row) {
  return fmt::format("{} w {:.2f} um l {:.2f} um", row.layer, row.width_um, row.length_um);
}

bool is_driver(const SpefConnection& connection) {
  if (connection.kind == SpefConnection::Kind::pin) return connection.direction == 'O';
  return connection.direction == 'I';
}

// ----------------------------------------------------------------------
// Checker
// ----------------------------------------------------------------------

class Checker {
 public:
  Checker(const Spef& spef, const RouteFile* route, const TechBands* bands)
      : spef_(spef), route_(route), bands_(bands) {
    report_.spef_path = spef.path;
    report_.layer_rule_run = route && bands;
    if (report_.layer_rule_run) {
      report_.route_path = route->path;
      for (std::size_t k = 0; k < route->rows.size(); ++k) {
        const RouteRow& row = route->rows[k];
        row_index_.emplace(route_key(row.net, row.resistor), k);
        rows_by_net_[row.net].push_back(k);
      }
      row_used_.assign(route->rows.size(), false);
    }
  }

  RcReport run() {
    for (const SpefNet& net : spef_.nets) {
      net_names_.insert(net.name);
      check_net(net);
    }
    if (report_.layer_rule_run) unmatched_rows();
    return std::move(report_);
  }

 private:
  // A finding at a SPEF line, or at a route file row
  void add(const std::string& check, const std::string& net, const std::string& element, const std::string& message,
           int line) {
    report_.findings.push_back({check, net, element, message, report_.spef_path, line});
  }

  void add_at_row(const std::string& check, const std::string& net, const std::string& element,
                  const std::string& message, const RouteRow& row) {
    report_.findings.push_back({check, net, element, message, report_.route_path, row.line});
  }

  // Per net
  void check_net(const SpefNet& net) {
    const std::size_t first_finding = report_.findings.size();
    RcNetSummary summary;
    summary.net = net.name;
    summary.resistors = net.resistors.size();
    summary.capacitors = net.capacitors.size();
    summary.declared_farads = net.total_farads;

    // Nodes of the net
    const std::string prefix = net.name + ":";
    std::unordered_set<std::string> terminals;
    for (const SpefConnection& connection : net.connections) terminals.insert(connection.name);
    const auto owns = [&](const std::string& node) {
      return terminals.count(node) ||
             (node.size() > prefix.size() && node.compare(0, prefix.size(), prefix) == 0);
    };

    std::unordered_map<std::string, std::size_t> index;
    std::vector<const std::string*> names;
    const auto node_of = [&](const std::string& node) {
      const auto [found, fresh] = index.emplace(node, names.size());
      if (fresh) names.push_back(&found->first);
      return found->second;
    };

    // Node set
    for (const SpefConnection& connection : net.connections) node_of(connection.name);
    for (const SpefNodeCoordinate& coordinate : net.coordinates) {
      if (!owns(coordinate.node))
        add("values", net.name, "node " + coordinate.node, "*N node is not a node of the net", coordinate.line);
      node_of(coordinate.node);
    }

    // Capacitors
    double summed = 0;
    for (const SpefCapacitor& capacitor : net.capacitors) {
      if (!std::isfinite(capacitor.farads) || capacitor.farads < 0)
        add("values", net.name, capacitor_element(capacitor),
            fmt::format("{} fF is below zero or not finite", femtofarads(capacitor.farads)), capacitor.line);

      if (capacitor.coupling()) {
        const bool first = owns(capacitor.node1);
        if (!first && !owns(capacitor.node2)) {
          add("values", net.name, capacitor_element(capacitor), "coupling capacitor has neither node in the net",
              capacitor.line);
          continue;
        }
        node_of(first ? capacitor.node1 : capacitor.node2);
        ++summary.coupling;
        ++report_.coupling_grounded;
      } else {
        if (!owns(capacitor.node1)) {
          add("values", net.name, capacitor_element(capacitor), "ground capacitor node is not a node of the net",
              capacitor.line);
          continue;
        }
        node_of(capacitor.node1);
      }
      summed += capacitor.farads;
    }
    summary.summed_farads = summed;

    // Resistor values
    std::unordered_map<std::string, int> resistor_lines;
    for (const SpefResistor& resistor : net.resistors) {
      const std::string element = resistor_element(resistor.id, resistor.node1, resistor.node2);
      if (!std::isfinite(resistor.ohms))
        add("values", net.name, element, fmt::format("{} ohm is not finite", resistor.ohms), resistor.line);
      else if (resistor.ohms < resistor_floor_ohms)
        add("values", net.name, element,
            fmt::format("{} ohm is below the floor of {} ohm", resistor.ohms, resistor_floor_ohms), resistor.line);
      for (const std::string* node : {&resistor.node1, &resistor.node2}) {
        if (!owns(*node))
          add("values", net.name, element, fmt::format("node {} is not a node of the net", *node), resistor.line);
      }
      const auto [found, fresh] = resistor_lines.emplace(resistor.id, resistor.line);
      if (!fresh)
        add("values", net.name, element, fmt::format("resistor id repeats the one on line {}", found->second),
            resistor.line);
      node_of(resistor.node1);
      node_of(resistor.node2);
    }
    summary.nodes = names.size();

    // Loops
    UnionFind graph(names.size());
    for (const SpefResistor& resistor : net.resistors) {
      if (!graph.unite(index.at(resistor.node1), index.at(resistor.node2)))
        add("loops", net.name, resistor_element(resistor.id, resistor.node1, resistor.node2),
            "closes a cycle in a tree net", resistor.line);
    }

    // Driver and floating nodes
    std::vector<const SpefConnection*> drivers;
    for (const SpefConnection& connection : net.connections) {
      if (is_driver(connection)) drivers.push_back(&connection);
    }
    if (drivers.empty()) {
      add("floating", net.name, "driver", "no driver (a *CONN pin with direction O or a port with direction I)",
          net.line);
    } else {
      if (drivers.size() > 1) {
        std::string list;
        for (const SpefConnection* driver : drivers) list += " " + driver->name;
        add("floating", net.name, "driver", fmt::format("{} drivers:{}", drivers.size(), list), drivers[1]->line);
      }
      const std::size_t root = graph.find(index.at(drivers[0]->name));
      for (std::size_t node = 0; node < names.size(); ++node) {
        if (graph.find(node) != root)
          add("floating", net.name, "node " + *names[node],
              fmt::format("does not reach driver {} through resistors", drivers[0]->name), net.line);
      }
    }

    // Declared total
    const double difference = std::fabs(net.total_farads - summed);
    if (!(difference <= report_.total_tolerance * summed)) {
      const double percent = summed > 0 ? 100 * difference / summed : INFINITY;
      add("total", net.name, "*D_NET total",
          fmt::format("declared {} fF, capacitors sum to {} fF, off by {:.3f} % (limit {:.3f} %)",
                      femtofarads(net.total_farads), femtofarads(summed), percent,
                      100 * report_.total_tolerance),
          net.line);
    }

    if (report_.layer_rule_run) layer_rule(net, summary);

    summary.passed = report_.findings.size() == first_finding;
    report_.nets.push_back(summary);
  }

  // Layer rule and route match
  void layer_rule(const SpefNet& net, RcNetSummary& summary) {
    const double margin = bands_->margin;

    // Resistors against their rows
    for (const SpefResistor& resistor : net.resistors) {
      const std::string element = resistor_element(resistor.id, resistor.node1, resistor.node2);
      const auto found = row_index_.find(route_key(net.name, resistor.id));
      if (found == row_index_.end()) {
        add("route", net.name, element, "has no row in the route file", resistor.line);
        continue;
      }
      const RouteRow& row = route_->rows[found->second];
      row_used_[found->second] = true;
      const bool same = (row.node1 == resistor.node1 && row.node2 == resistor.node2) ||
                        (row.node1 == resistor.node2 && row.node2 == resistor.node1);
      if (!same)
        add_at_row("route", net.name, element,
                   fmt::format("route row on line {} names nodes {} {}", row.line, row.node1, row.node2), row);
      resistor_band(net, element, resistor, row, margin);
    }

    // Net capacitance against its wire rows
    double low = 0;
    double high = 0;
    const auto rows = rows_by_net_.find(net.name);
    if (rows != rows_by_net_.end()) {
      for (std::size_t k : rows->second) {
        const RouteRow& row = route_->rows[k];
        const LayerBand* band = bands_->find(row.layer);
        if (!band || band->cut || row.length_um <= 0 || row.width_um <= 0) continue;
        low += row.length_um * (band->area_farads_per_um2_min * row.width_um + 2 * band->edge_farads_per_um_min);
        high += row.length_um * (band->area_farads_per_um2_max * row.width_um + 2 * band->edge_farads_per_um_max);
      }
    }
    low *= 1 - margin;
    high *= 1 + margin;
    summary.band_low_farads = low;
    summary.band_high_farads = high;
    if (summary.summed_farads < low || summary.summed_farads > high)
      add("layer", net.name, "net capacitance",
          fmt::format("{} fF outside {} .. {} fF of its wire rows", femtofarads(summary.summed_farads),
                      femtofarads(low), femtofarads(high)),
          net.line);
  }

  // Row faults of matched rows are reported from resistor_band and those
  // of the other rows from unmatched_rows, once per row
  bool row_usable(const std::string& net, const std::string& element, const RouteRow& row, const LayerBand* band) {
    if (!band) {
      add_at_row("layer", net, element,
                 fmt::format("route row on line {} has unknown layer {}", row.line, row.layer), row);
      return false;
    }
    const std::string size = row_size(row);
    if (band->cut) {
      if (row.length_um > 0) {
        add_at_row("layer", net, element, size + ": via row has a length", row);
        return false;
      }
      if (!(band->cut_ohms_max > 0)) {
        add_at_row("layer", net, element, size + ": cut layer has no RESISTANCE in the technology LEF", row);
        return false;
      }
      return true;
    }
    if (row.length_um == 0) {
      add_at_row("layer", net, element, size + ": wire row has length 0", row);
      return false;
    }
    if (row.width_um == 0) {
      add_at_row("layer", net, element, size + ": wire row has width 0", row);
      return false;
    }
    return true;
  }

  void resistor_band(const SpefNet& net, const std::string& element, const SpefResistor& resistor,
                     const RouteRow& row, double margin) {
    const LayerBand* band = bands_->find(row.layer);
    if (!row_usable(net.name, element, row, band)) return;

    const std::string size = row_size(row);
    if (band->cut) {
      const double low = band->cut_ohms_min * (1 - margin);
      const double high = band->cut_ohms_max * (1 + margin);
      if (resistor.ohms < low || resistor.ohms > high)
        add_at_row("layer", net.name, element,
                   fmt::format("{}: {} ohm outside {} .. {} ohm", size, value_text(resistor.ohms), value_text(low),
                               value_text(high)),
                   row);
      return;
    }

    const double per_um = resistor.ohms / row.length_um;
    const double low = band->sheet_ohms_min / row.width_um * (1 - margin);
    const double high = band->sheet_ohms_max / row.width_um * (1 + margin);
    if (per_um < low || per_um > high)
      add_at_row("layer", net.name, element,
                 fmt::format("{}: {} ohm/um outside {} .. {} ohm/um", size, value_text(per_um), value_text(low),
                             value_text(high)),
                 row);
  }

  void unmatched_rows() {
    for (std::size_t k = 0; k < route_->rows.size(); ++k) {
      if (row_used_[k]) continue;
      const RouteRow& row = route_->rows[k];
      const std::string element = resistor_element(row.resistor, row.node1, row.node2);
      const std::string lacks = net_names_.count(row.net) ? "a resistor that the SPEF net lacks" : "a net that the SPEF lacks";
      add_at_row("route", row.net, element, fmt::format("route row on line {} names {}", row.line, lacks), row);
      row_usable(row.net, element, row, bands_->find(row.layer));
    }
  }

  const Spef& spef_;
  const RouteFile* route_;
  const TechBands* bands_;
  RcReport report_;
  std::unordered_map<std::string, std::size_t> row_index_;
  std::unordered_map<std::string, std::vector<std::size_t>> rows_by_net_;
  std::vector<bool> row_used_;
  std::unordered_set<std::string> net_names_;
};

// ----------------------------------------------------------------------
// Report table
// ----------------------------------------------------------------------

std::string table(const std::vector<std::vector<std::string>>& rows) {
  std::vector<std::size_t> widths;
  for (const auto& row : rows) {
    widths.resize(std::max(widths.size(), row.size()), 0);
    for (std::size_t k = 0; k < row.size(); ++k) widths[k] = std::max(widths[k], row[k].size());
  }
  std::string text;
  for (const auto& row : rows) {
    std::string line;
    for (std::size_t k = 0; k < row.size(); ++k) {
      line += row[k];
      if (k + 1 < row.size()) line += std::string(widths[k] - row[k].size() + 2, ' ');
    }
    text += line + "\n";
  }
  return text;
}

}  // namespace

RcReport check_rc(const Spef& spef, const RouteFile* route, const TechBands* bands) {
  if (static_cast<bool>(route) != static_cast<bool>(bands))
    throw std::invalid_argument("check_rc: route file and technology bands must be given together");
  return Checker(spef, route, bands).run();
}

std::string format_rc_report(const RcReport& report) {
  std::string text = fmt::format("RC check of {}\n", report.spef_path);
  if (report.layer_rule_run)
    text += fmt::format("Layer rule run with route file {}\n", report.route_path);
  else
    text += "Layer rule not run (no route file and technology LEF bands)\n";
  text += fmt::format("{} coupling capacitors grounded with a factor of 1\n\n", report.coupling_grounded);

  std::vector<std::vector<std::string>> rows;
  rows.push_back({"net", "nodes", "resistors", "capacitors", "declared_fF", "summed_fF", "band_fF", "result"});
  for (const RcNetSummary& net : report.nets) {
    const std::string band = report.layer_rule_run ? femtofarads(net.band_low_farads) + " .. " +
                                                         femtofarads(net.band_high_farads)
                                                   : "-";
    rows.push_back({net.net, std::to_string(net.nodes), std::to_string(net.resistors), std::to_string(net.capacitors),
                    femtofarads(net.declared_farads), femtofarads(net.summed_farads), band,
                    net.passed ? "PASS" : "FAIL"});
  }
  text += table(rows);

  if (!report.findings.empty()) {
    text += "\n";
    for (const RcFinding& finding : report.findings) {
      const std::string where =
          finding.line > 0 ? fmt::format("{}:{}:", finding.file, finding.line) : finding.file + ":";
      text += fmt::format("{} {}  {}  {}  {}\n", where, finding.check, finding.net, finding.element, finding.message);
    }
  }

  text += "\n";
  if (report.passed())
    text += "RC check PASS\n";
  else
    text += fmt::format("RC check FAIL ({} findings)\n", report.findings.size());
  return text;
}

}  // namespace olct
