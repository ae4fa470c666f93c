// ----------------------------------------------------------------------
// test_pincap.cpp: pin capacitance against second methods
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "char/driver.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;

namespace {

const fs::path source = olct::test::source_dir();

struct KitSetup {
  std::map<std::string, KitSpec> kits;
  CharOptions options;
};

KitSetup setup(const fs::path& extracted) {
  KitSetup out;
  out.kits = read_cells((source / "decks/cells.toml").string());
  out.options.corner = select_corner(out.kits.at("hd").liberty, out.kits.at("hdll").liberty);
  out.options.models = model_library();
  out.options.decks = (source / "decks").string();
  out.options.extracted = extracted.string();
  return out;
}

fs::path run_folder(const std::string& name) {
  fs::path folder = olct::test::binary_dir() / "test_runs" / name;
  fs::remove_all(folder);
  return folder;
}

// A miss that stands on the pending list passes and is printed; a listed
// row under which nothing misses fails, since it must be removed
void expect_within_or_listed(double measured, double reference, double bound, const std::string& key,
                             const std::string& what) {
  bool listed = olct::test::pending_lists(key);
  double error = std::fabs(measured - reference) / reference;
  std::string text = fmt::format("{}: {:.4g} fF against {:.4g} fF, {:.1f} % apart (bound {:.0f} %)", what,
                                 measured * 1e15, reference * 1e15, 100 * error, 100 * bound);
  std::cout << text << "\n";
  if (error <= bound) {
    EXPECT_FALSE(listed) << text << ", yet " << key << " stands on the pending list";
  } else {
    EXPECT_TRUE(listed) << text;
    if (listed) std::cout << "listed miss " << key << ": " << text << "\n";
  }
}

}  // namespace

// ----------------------------------------------------------------------
// Plain capacitor through the driver deck
// ----------------------------------------------------------------------

TEST(PinCapacitance, PlainCapacitorWithinOnePercent) {
  KitSetup kit = setup(source / "tests/cases/pincap");
  SpicePool pool(run_folder("plain_cap").string(), 2);
  DriverSpec cell{"olct_plain_cap", "A", "X", "A", {}};
  for (const char* edge : {"rise", "fall"}) {
    double capacitance = measure_pin_capacitance(kit.kits.at("hdll"), cell, edge, 100e-12, 10e-15, kit.options, pool);
    EXPECT_NEAR(capacitance, 5e-15, 0.01 * 5e-15) << edge;
  }
}

TEST(PinCapacitance, MissingNetlistFails) {
  KitSetup kit = setup(source / "tests/cases/pincap");
  SpicePool pool(run_folder("missing").string(), 1);
  DriverSpec cell{"olct_no_such_cell", "A", "X", "A", {}};
  EXPECT_THROW(measure_pin_capacitance(kit.kits.at("hdll"), cell, "rise", 100e-12, 10e-15, kit.options, pool),
               std::runtime_error);
}

TEST(PinCapacitance, WrongSenseFails) {
  EXPECT_NEAR(charge_over_swing(-2.88e-15, "rise", 1.44, "test"), 2e-15, 1e-20);
  EXPECT_NEAR(charge_over_swing(2.88e-15, "fall", 1.44, "test"), 2e-15, 1e-20);
  EXPECT_THROW(charge_over_swing(2.88e-15, "rise", 1.44, "test"), MeasureError);
  EXPECT_THROW(charge_over_swing(-2.88e-15, "fall", 1.44, "test"), MeasureError);
  EXPECT_THROW(charge_over_swing(0, "rise", 1.44, "test"), MeasureError);
}

// ----------------------------------------------------------------------
// Cell pin against the small-signal AC run
// ----------------------------------------------------------------------

// The AC capacitance is averaged over the swing along the DC path, by
// the trapezoid rule on 10 mV steps, so that it is a charge over swing too.
// The run is at 1 Hz because near its threshold the first stage's pole
// lies far below 1 MHz at this corner, and at 1 MHz the Miller charge is
// lost (16 % low on hdll clkbuf_2).
TEST(PinCapacitance, CellPinAgainstAcRun) {
  fs::path extracted = source / "build/extracted";
  KitSetup kit = setup(extracted);
  const KitSpec& hdll = kit.kits.at("hdll");
  const DriverSpec* cell = nullptr;
  for (const auto& driver : hdll.drivers)
    if (driver.name == "sky130_fd_sc_hdll__clkbuf_2") cell = &driver;
  ASSERT_NE(cell, nullptr);
  std::string netlist = (extracted / (cell->name + ".spice")).string();
  ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing: run make extract";

  const double load = 10e-15, frequency = 1, step = 0.01;
  double vdd = kit.options.corner.voltage;
  int steps = int(std::lround(vdd / step));
  ASSERT_NEAR(steps * step, vdd, 1e-9);

  std::string block = read_text((source / "tests/cases/pincap/pin_ac_point.inc").string());
  std::string points;
  for (int k = 0; k <= steps; ++k)
    points += fill_template(block,
                            {{"ID", std::to_string(k)},
                             {"BIAS", spice_number(k * step)},
                             {"FREQUENCY", spice_number(frequency)}},
                            "pin_ac_point.inc");
  std::string deck = fill_template(
      read_text((source / "tests/cases/pincap/pin_ac.sp").string()),
      std::map<std::string, std::string>{{"CELL", cell->name},
       {"INPUT", "a"},
       {"OUTPUT", "x"},
       {"CORNER", kit.options.corner.name},
       {"MODELS", fmt::format(".lib \"{}\" {}", kit.options.models, kit.options.corner.process)},
       {"NETLIST", fs::absolute(netlist).string()},
       {"TEMP", spice_number(kit.options.corner.temperature)},
       {"VDD", spice_number(vdd)},
       {"PORTS", port_nodes(netlist, *cell)},
       {"LOAD", spice_number(load)},
       {"POINTS", points}},
      "pin_ac.sp");

  SpicePool pool(run_folder("pin_ac").string(), 2);
  auto results = pool.run({{"pin_ac", deck}});
  ASSERT_EQ(results[0].exit_code, 0) << results[0].deck_path;
  MeasureLog log = parse_log(results[0].log);
  double sum = 0;
  for (int k = 0; k <= steps; ++k) {
    double admittance = require_measure(log, fmt::format("c_{}", k), results[0].deck_path);
    sum += (k == 0 || k == steps ? 0.5 : 1.0) * admittance;
  }

  // i(vin) flows into the source, so the pin's capacitance is its negative
  double ac = -sum / steps;
  ASSERT_GT(ac, 0);

  for (const char* edge : {"rise", "fall"}) {
    double charge = measure_pin_capacitance(hdll, *cell, edge, 158.1e-12, load, kit.options, pool);
    expect_within_or_listed(charge, ac, 0.10, "olclocktree:pincap_ac",
                            fmt::format("{} pin A {} charge over swing against AC", cell->name, edge));
  }
}
