// ----------------------------------------------------------------------
// test_thevenin_load.cpp: Thevenin driver against ngspice at the largest load
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "util/text.hpp"
#include "char/driver.hpp"
#include "dcalc/thevenin.hpp"
#include "liberty/arc.hpp"
#include "liberty/corner.hpp"
#include "mna/transient.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"
#include "support.hpp"
#include "util/number.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const fs::path source = source_dir();
const double ramp_start = 20e-12;


// Fraction of the swing travelled when the output passes voltage
double travelled(double voltage, double vdd, const std::string& edge) {
  return edge == "rise" ? voltage / vdd : 1 - voltage / vdd;
}

struct Point {
  std::string kit;
  DriverSpec cell;
  std::string edge;
  double input_slew = 0;
  double load = 0;
  Thevenin driver;
  std::string fit_error;
  double model_delay = 0;
  double model_slew = 0;
};

double bound_of(double reference) { return std::max(0.05 * std::fabs(reference), 2e-12); }

}  // namespace

// For every driver of both kits and both output edges: the largest load of
// its delay table, and an input slew off the grid, the geometric mean of
// slew points (n - 2) / 2 and n / 2 of the n-point axis. The fitted source
// into that lumped load, solved by the wire solver, agrees with ngspice of
// the extracted netlist within 5 % or 2 ps, whichever is larger, for delay
// and for 20-80 % slew at the driver pin.
TEST(thevenin_load, every_driver_at_its_largest_load) {
  std::map<std::string, KitSpec> kits = read_cells((source / "decks/cells.toml").string());
  Corner corner = select_corner(kits.at("hd").liberty, kits.at("hdll").liberty);
  std::string cards = model_cards(model_library(), corner.process);
  std::string table_template = read_text((source / "decks/driver_table.sp").string());
  std::string point_template = read_text((source / "decks/driver_point.inc").string());

  // inputs from make run; a missing one fails
  for (const char* key : {"hd", "hdll"}) {
    fs::path library = source / "build/lib" / fmt::format("{}__{}.lib", kits.at(key).library, corner.name);
    ASSERT_TRUE(fs::exists(library)) << library << " is missing; make run writes it";
    for (const DriverSpec& cell : kits.at(key).drivers) {
      fs::path netlist = source / "build/extracted" / (cell.name + ".spice");
      ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing; make run extracts it";
    }
  }

  // fits and decks
  std::vector<Point> points;
  std::vector<SpiceJob> jobs;
  for (const char* key : {"hd", "hdll"}) {
    const KitSpec& kit = kits.at(key);
    const KitHeader& header = std::string(key) == "hd" ? corner.hd : corner.hdll;
    LibertyLibrary library =
        read_liberty((source / "build/lib" / fmt::format("{}__{}.lib", kit.library, corner.name)).string());
    for (const DriverSpec& cell : kit.drivers) {
      ArcTables arc = read_arc(library, cell.name, cell.input, cell.output);
      for (const char* edge : {"rise", "fall"}) {
        Point point;
        point.kit = key;
        point.cell = cell;
        point.edge = edge;
        const Table& delay = arc.delay_table(edge);
        ASSERT_GE(delay.index_1.size(), 2u) << cell.name << " " << edge;
        std::size_t below = (delay.index_1.size() - 2) / 2;
        point.input_slew = std::sqrt(delay.index_1[below] * delay.index_1[below + 1]) * arc.slew_derate;
        point.load = delay.index_2.back();

        double vdd = corner.voltage;
        std::string input_edge = arc.input_edge(edge);
        EdgeLevels levels = edge_levels(header, vdd, input_edge, edge);
        try {
          point.driver = fit_thevenin(arc, edge, point.input_slew, point.load);

          // the driver pin from the wire solver, on a net of the one capacitor
          RcNetwork network;
          network.name = fmt::format("{} {} largest load", cell.name, edge);
          network.nodes = {"out"};
          network.farads = {point.load};
          Thresholds thresholds;
          thresholds.lower = travelled(levels.vfirst, vdd, edge);
          thresholds.middle = travelled(levels.vout, vdd, edge);
          thresholds.upper = travelled(levels.vsecond, vdd, edge);
          RampSource source{point.driver.start, point.driver.ramp, point.driver.resistance};
          TransientResult transient = solve_transient(network, source, {}, thresholds);
          point.model_delay = transient.source.delay;
          point.model_slew = transient.source.slew;
        } catch (const std::exception& error) {
          point.fit_error = error.what();
        }

        // 40 steps over the table's output slew, as the characteriser
        double slew = arc.slew(edge, point.input_slew, point.load);
        double t1 = ramp_start + point.input_slew * levels.ramp_per_slew;
        double tmax = slew / 40;
        double tstop = t1 + 1e-9 + 5 * slew;
        std::string netlist = (source / "build/extracted" / (cell.name + ".spice")).string();
        std::map<std::string, std::string> point_values = {
            {"ID", "0"},
            {"SLEW", spice_number(point.input_slew)},
            {"LOAD", spice_number(point.load)},
            {"V0", spice_number(levels.v0)},
            {"V1", spice_number(levels.v1)},
            {"T0", spice_number(ramp_start)},
            {"T1", spice_number(t1)},
            {"TSTEP", spice_number(tmax)},
            {"TSTOP", spice_number(tstop)},
            {"TMAX", spice_number(tmax)},
            {"INPUT", lower(cell.input)},
            {"OUTPUT", lower(cell.output)},
            {"VIN", spice_number(levels.vin)},
            {"VOUT", spice_number(levels.vout)},
            {"VFIRST", spice_number(levels.vfirst)},
            {"VSECOND", spice_number(levels.vsecond)},
            {"IN_EDGE", input_edge},
            {"OUT_EDGE", edge},
            {"CHARGE", ""},
        };
        std::map<std::string, std::string> deck_values = {
            {"CELL", cell.name},
            {"EDGE", edge},
            {"CORNER", corner.name},
            {"MODELS", cards},
            {"NETLIST", netlist},
            {"TEMP", spice_number(corner.temperature)},
            {"VDD", spice_number(vdd)},
            {"INPUT", lower(cell.input)},
            {"OUTPUT", lower(cell.output)},
            {"V0", spice_number(levels.v0)},
            {"PORTS", port_nodes(netlist, cell)},
            {"POINTS", fill_template(point_template, point_values, "driver_point.inc")},
        };
        jobs.push_back({fmt::format("{}.{}.largest", cell.name, edge),
                        fill_template(table_template, deck_values, "driver_table.sp")});
        points.push_back(point);
      }
    }
  }

  TempDir runs;
  SpicePool pool(runs.file("runs"), requested_workers());
  auto start = std::chrono::steady_clock::now();
  std::vector<SpiceResult> results = pool.run(jobs);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  ASSERT_EQ(results.size(), points.size());

  std::cout << fmt::format("{:<28} {:<4} {:>8} {:>8} {:<3} {:>8} {:>8} {:>8} {:>8} {:>7} {:>8} {:>8} {:>7}\n",
                           "driver", "edge", "slew ps", "load fF", "cap", "Rslope", "Rd ohm", "thev d", "spice d",
                           "err %", "thev s", "spice s", "err %");
  for (std::size_t k = 0; k < points.size(); ++k) {
    const Point& point = points[k];
    const SpiceResult& result = results[k];
    std::string where = fmt::format("{} {} output {} ({})", point.kit, point.cell.name, point.edge, result.deck_path);
    EXPECT_EQ(result.exit_code, 0) << where;
    MeasureLog log = parse_log(result.log);
    double delay = 0, slew = 0;
    try {
      delay = require_measure(log, "d_0", where);
      slew = require_measure(log, "s_0", where);
    } catch (const MeasureError& error) {
      ADD_FAILURE() << error.what();
      continue;
    }
    if (!point.fit_error.empty()) {
      std::cout << fmt::format("{:<28} {:<4} {:>8.2f} {:>8.2f} fit failed: {}\n", point.cell.name, point.edge,
                               point.input_slew * 1e12, point.load * 1e15, point.fit_error);
      ADD_FAILURE() << where << ": fit_thevenin: " << point.fit_error;
      continue;
    }
    const Thevenin& driver = point.driver;
    std::cout << fmt::format(
        "{:<28} {:<4} {:>8.2f} {:>8.2f} {:<3} {:>8.1f} {:>8.1f} {:>8.2f} {:>8.2f} {:>7.2f} {:>8.2f} {:>8.2f} {:>7.2f}\n",
        point.cell.name, point.edge, point.input_slew * 1e12, point.load * 1e15, driver.capped ? "yes" : "no",
        driver.slope_resistance, driver.resistance, point.model_delay * 1e12, delay * 1e12,
        100 * (point.model_delay - delay) / delay, point.model_slew * 1e12, slew * 1e12,
        100 * (point.model_slew - slew) / slew);
    EXPECT_TRUE(driver.capped) << where << ": the R_d cap does not bind at the largest load, so the point does not "
                                          "test the capped fit";
    EXPECT_LE(std::fabs(point.model_delay - delay), bound_of(delay)) << where << ": delay";
    EXPECT_LE(std::fabs(point.model_slew - slew), bound_of(slew)) << where << ": slew";
  }
  std::cout << fmt::format("{} decks on {} workers in {:.1f} s\n", results.size(), pool.workers(), seconds);
}
