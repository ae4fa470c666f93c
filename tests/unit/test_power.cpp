// ----------------------------------------------------------------------
// test_power.cpp: internal energy and leakage against second runs
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>

#include "util/text.hpp"
#include "char/driver.hpp"
#include "char/power.hpp"
#include "char/store.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;

namespace {

const fs::path source = olct::test::source_dir();
const fs::path extracted = source / "build/extracted";

const std::string buffer = "sky130_fd_sc_hd__clkbuf_2";
const std::string nand = "sky130_fd_sc_hd__nand2_1";

fs::path run_folder(const std::string& name) {
  fs::path folder = olct::test::binary_dir() / "test_runs" / name;
  fs::remove_all(folder);
  return folder;
}

// Ports of the extracted subcircuit, read here and not through port_nodes
std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell) {
  std::ifstream in(netlist);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string card, name, port;
    words >> card >> name;
    if (lower(card) != ".subckt" || name != cell) continue;
    std::vector<std::string> ports;
    while (words >> port) ports.push_back(port);
    return ports;
  }
  ADD_FAILURE() << netlist << ": no .subckt " << cell;
  return {};
}

// One instance line of a cell with its supply on its own node and the
// named pins on the given nodes
std::string instance(const std::string& name, const std::string& netlist, const std::string& cell,
                     const std::string& supply, const std::map<std::string, std::string>& pins) {
  std::string line = name;
  for (const std::string& port : subckt_ports(netlist, cell)) {
    if (pins.count(port)) line += " " + pins.at(port);
    else if (port == "VPWR" || port == "VPB") line += " " + supply;
    else if (port == "VGND" || port == "VNB") line += " 0";
    else ADD_FAILURE() << cell << ": port " << port << " has no node";
  }
  return line + " " + cell;
}

std::string deck_head(const std::string& title, const Corner& corner, const std::string& netlist) {
  return fmt::format("* {}\n.lib \"{}\" {}\n.include \"{}\"\n.temp {}\n", title, model_library(), corner.process,
                     netlist, spice_number(corner.temperature));
}

double relative_error(double measured, double reference) { return std::fabs(measured - reference) / std::fabs(reference); }

// ----------------------------------------------------------------------
// Characterisation of the two cells, shared by the tests
// ----------------------------------------------------------------------

class PowerRun : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    auto kits = read_cells((source / "decks/cells.toml").string());
    kit_ = new KitSpec(kits.at("hd"));
    std::vector<DriverSpec> kept;
    for (const DriverSpec& driver : kit_->drivers)
      if (driver.name == buffer || driver.name == nand) kept.push_back(driver);
    kit_->drivers = kept;

    options_ = new CharOptions;
    options_->corner = select_corner(kits.at("hd").liberty, kits.at("hdll").liberty);
    options_->models = model_library();
    options_->decks = (source / "decks").string();
    options_->extracted = extracted.string();
    options_->char_dir = run_folder("power_char").string();

    // One pass on the first grid is enough for single points
    options_->rule.cap = options_->first_points;
    SpicePool pool(run_folder("power_runs").string(), 2);
    summary_ = new CharSummary(characterise_drivers({*kit_}, *options_, pool));
  }

  static void TearDownTestSuite() {
    delete kit_;
    delete options_;
    delete summary_;
  }

  static TableRecord record(const std::string& cell, const std::string& input, const std::string& edge) {
    return read_record(record_path(options_->char_dir, "hd", cell, input, edge));
  }

  static LeakageRecord leakage(const std::string& cell) {
    return read_leakage(leakage_path(options_->char_dir, "hd", cell));
  }

  static KitSpec* kit_;
  static CharOptions* options_;
  static CharSummary* summary_;
};

KitSpec* PowerRun::kit_ = nullptr;
CharOptions* PowerRun::options_ = nullptr;
CharSummary* PowerRun::summary_ = nullptr;

// Internal energy of one event from a transient three times the
// characteriser's window with a finer step and gmin at 1e-15. Leakage of
// the states before and after comes from an operating point of two more
// copies of the cell held at the input's first and last level.
double reference_energy(const Corner& corner, const std::string& edge, double slew, double load, double window,
                        double output_slew, const std::string& where) {
  const std::string netlist = (extracted / (buffer + ".spice")).string();
  const double vdd = corner.voltage;
  const bool rises = edge == "rise";
  const double v0 = rises ? 0 : vdd, v1 = rises ? vdd : 0;
  const double start = 50e-12, end = start + slew / 0.6, stop = start + 3 * window, step = output_slew / 100;

  std::string deck = deck_head(fmt::format("power reference: {} output {}", buffer, edge), corner, netlist);
  deck += ".option method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-17 gmin=1e-15\n";
  deck += fmt::format("vdd_event event 0 {}\nvdd_before before 0 {}\nvdd_after after 0 {}\n", vdd, vdd, vdd);
  deck += fmt::format("vramp ramp 0 pwl(0 {} {} {} {} {})\n", v0, start, v0, spice_number(end), v1);
  deck += fmt::format("vfirst first 0 {}\nvlast last 0 {}\n", v0, v1);
  deck += instance("xevent", netlist, buffer, "event", {{"A", "ramp"}, {"X", "out_event"}}) + "\n";
  deck += instance("xbefore", netlist, buffer, "before", {{"A", "first"}, {"X", "out_before"}}) + "\n";
  deck += instance("xafter", netlist, buffer, "after", {{"A", "last"}, {"X", "out_after"}}) + "\n";
  deck += fmt::format("cevent out_event 0 {}\n", spice_number(load));
  deck += ".control\nop\nlet p_before = -vdd_before#branch\nlet p_after = -vdd_after#branch\n";
  deck += "print p_before p_after\n";
  deck += fmt::format("tran {} {} 0 {}\n", spice_number(step), spice_number(stop), spice_number(step));
  deck += fmt::format("meas tran q_event integ i(vdd_event) from={} to={}\n", start, spice_number(stop));
  deck += "quit\n.endc\n.end\n";

  SpicePool pool(run_folder(fmt::format("power_reference_{}", edge)).string(), 1);
  auto results = pool.run({{"energy", deck}});
  EXPECT_EQ(results[0].exit_code, 0) << results[0].deck_path;
  MeasureLog log = parse_log(results[0].log);
  double charge = -require_measure(log, "q_event", where);
  double leakage = 0.5 * vdd * (require_measure(log, "p_before", where) + require_measure(log, "p_after", where));
  double energy = charge * vdd - leakage * (stop - start);
  if (rises) energy -= load * vdd * vdd;
  return energy;
}

}  // namespace

// ----------------------------------------------------------------------
// internal_energy by hand
// ----------------------------------------------------------------------

TEST(InternalEnergy, RisingOutputPaysForTheLoad) {
  // 150 fC at 1.44 V, 1 nW over 2 ns, 100 fF
  const double energy = internal_energy(150e-15, 1.44, 1e-9, 2e-9, 100e-15, true);
  EXPECT_NEAR(energy, 216e-15 - 2e-18 - 207.36e-15, 1e-21);
}

TEST(InternalEnergy, FallingOutputKeepsTheLoad) {
  const double energy = internal_energy(5e-15, 1.44, 1e-9, 2e-9, 100e-15, false);
  EXPECT_NEAR(energy, 7.2e-15 - 2e-18, 1e-21);
  EXPECT_GT(energy, 0);
  EXPECT_GT(energy, -100e-15);
}

TEST(InternalEnergy, LeakageOverTheWindowTakenOff) {
  const double without = internal_energy(5e-15, 1.44, 0, 3e-9, 10e-15, false);
  const double with = internal_energy(5e-15, 1.44, 2e-7, 3e-9, 10e-15, false);
  EXPECT_NEAR(without - with, 6e-16, 1e-22);
}

TEST(InternalEnergy, ZeroArgumentsJustInside) {
  EXPECT_EQ(internal_energy(0, 1.44, 0, 0, 0, true), 0);
  EXPECT_DOUBLE_EQ(internal_energy(1e-15, 1.44, 0, 1e-9, 0, true), 1.44e-15);
}

TEST(InternalEnergy, NegativeOrNonFiniteRefused) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  const double tiny = -std::numeric_limits<double>::denorm_min();
  for (int which = 0; which < 5; ++which)
    for (double bad : {tiny, -1e-15, nan, inf}) {
      double values[5] = {1e-15, 1.44, 1e-12, 1e-9, 1e-15};
      values[which] = bad;
      bool refused = which > 0 || !std::isfinite(bad);
      if (refused)
        EXPECT_THROW(internal_energy(values[0], values[1], values[2], values[3], values[4], true), std::invalid_argument)
            << "argument " << which << " = " << bad;
      else
        EXPECT_NO_THROW(internal_energy(values[0], values[1], values[2], values[3], values[4], true))
            << "argument " << which << " = " << bad;
    }
}

// Charge returned to VPWR gives a negative energy, as measured
TEST(InternalEnergy, ReturnedChargeKept) {
  EXPECT_DOUBLE_EQ(internal_energy(-0.15e-15, 1.44, 0, 1e-9, 0.5e-15, false), -0.15e-15 * 1.44);
}

// ----------------------------------------------------------------------
// Characterised samples against second runs
// ----------------------------------------------------------------------

TEST_F(PowerRun, EveryTableAndLeakageRecordWritten) {
  EXPECT_EQ(summary_->tables.size(), 6u);
  for (const TableRecord& table : summary_->tables) {
    EXPECT_NE(table.status, "failed") << table.cell << " " << table.input << " " << table.edge << ": " << table.detail;
    for (const auto& [point, sample] : table.samples) {
      EXPECT_GT(sample.charge, 0) << table.cell << " " << table.edge;
      EXPECT_GT(sample.window, point.first / 0.6) << table.cell << " " << table.edge;
    }
  }
  EXPECT_EQ(leakage(buffer).states.size(), 2u);
  EXPECT_EQ(leakage(nand).states.size(), 4u);
}

// The slowest slew and largest load has the longest event, so it is the
// point where a window too short would show
TEST_F(PowerRun, InternalEnergyOfBothEdgesAgainstLongerRun) {
  const LeakageRecord cell_leakage = leakage(buffer);
  ASSERT_EQ(cell_leakage.status, "pass");
  const double vdd = options_->corner.voltage;
  std::map<std::string, double> measured, reference;
  for (const char* edge : {"rise", "fall"}) {
    const TableRecord table = record(buffer, "A", edge);
    ASSERT_NE(table.status, "failed") << table.detail;
    for (const PointKey& point : {PointKey{table.slews[1], table.loads[1]},
                                  PointKey{table.slews.back(), table.loads.back()}}) {
      const Sample& sample = table.samples.at(point);
      const bool rises = std::string(edge) == "rise";
      const double leakage =
          0.5 * (leakage_of(cell_leakage, {{"A", !rises}}).power + leakage_of(cell_leakage, {{"A", rises}}).power);
      const double energy = internal_energy(sample.charge, vdd, leakage, sample.window, point.second, rises);
      const std::string where = fmt::format("{} {} slew {:.4g} load {:.4g}", buffer, edge, point.first, point.second);
      const double second =
          reference_energy(options_->corner, edge, point.first, point.second, sample.window, sample.slew, where);
      std::cout << fmt::format("{}: {:.4g} fJ against {:.4g} fJ, {:.2f} % apart\n", where, energy * 1e15,
                               second * 1e15, 100 * relative_error(energy, second));
      EXPECT_LE(relative_error(energy, second), 0.05) << where;
      if (point == PointKey{table.slews[1], table.loads[1]}) {
        measured[edge] = energy;
        reference[edge] = second;
      }
    }
  }

  // the edges differ by more than twice the bound, so a swap would miss
  EXPECT_GT(relative_error(reference["rise"], reference["fall"]), 0.10);
  EXPECT_GT(relative_error(measured["rise"], reference["fall"]), 0.05);
  EXPECT_GT(relative_error(measured["fall"], reference["rise"]), 0.05);
}

// Every input state on an operating point with gmin at 1e-15, one copy of
// the cell a state, each on its own supply
TEST_F(PowerRun, LeakageOfEveryStateAgainstOperatingPoint) {
  const double vdd = options_->corner.voltage;
  std::vector<std::string> misses;
  for (const auto& [cell, inputs] :
       std::vector<std::pair<std::string, std::vector<std::string>>>{{buffer, {"A"}}, {nand, {"A", "B"}}}) {
    const LeakageRecord record = leakage(cell);
    ASSERT_EQ(record.status, "pass") << record.detail;
    const std::string netlist = (extracted / (cell + ".spice")).string();
    std::string deck = deck_head(fmt::format("leakage reference: {}", cell), options_->corner, netlist);
    deck += ".option gmin=1e-15 abstol=1e-16\n";
    deck += fmt::format("vhigh high 0 {}\n", vdd);
    std::vector<std::map<std::string, bool>> states;
    for (std::size_t code = 0; code < (std::size_t(1) << inputs.size()); ++code) {
      std::map<std::string, bool> state;
      std::map<std::string, std::string> pins = {{cell.find("clkbuf") != std::string::npos ? "X" : "Y",
                                                  fmt::format("out{}", code)}};
      for (std::size_t bit = 0; bit < inputs.size(); ++bit) {
        state[inputs[bit]] = (code >> bit) & 1;
        pins[inputs[bit]] = state[inputs[bit]] ? "high" : "0";
      }
      deck += fmt::format("vdd{} supply{} 0 {}\n", code, code, vdd);
      deck += instance(fmt::format("x{}", code), netlist, cell, fmt::format("supply{}", code), pins) + "\n";
      states.push_back(state);
    }
    deck += ".control\nop\n";
    for (std::size_t code = 0; code < states.size(); ++code)
      deck += fmt::format("let p_{} = -vdd{}#branch * {}\nprint p_{}\n", code, code, vdd, code);
    deck += "quit\n.endc\n.end\n";

    SpicePool pool(run_folder("power_leakage_op").string(), 1);
    auto results = pool.run({{"leakage_op", deck}});
    ASSERT_EQ(results[0].exit_code, 0) << results[0].deck_path;
    MeasureLog log = parse_log(results[0].log);
    std::vector<double> powers;
    for (std::size_t code = 0; code < states.size(); ++code) {
      const double reference = require_measure(log, fmt::format("p_{}", code), results[0].deck_path);
      const double measured = leakage_of(record, states[code]).power;
      powers.push_back(reference);
      const std::string state = when_text({states[code], 0});
      std::cout << fmt::format("{} {}: {:.4g} pW against {:.4g} pW at the operating point\n", cell, state,
                               measured * 1e12, reference * 1e12);
      EXPECT_GT(reference, 0) << state;
      if (relative_error(measured, reference) > 0.05)
        misses.push_back(fmt::format("{} {} {:.1f} %", cell, state, 100 * relative_error(measured, reference)));
    }
  }

  // States of a few fW sit at ngspice's own resolution of the supply
  // current, so they stand as a listed miss
  const std::string key = "olclocktree:leakage_floor";
  if (misses.empty()) {
    EXPECT_FALSE(olct::test::pending_lists(key)) << key << " is listed but every state is within 5 %";
  } else {
    EXPECT_TRUE(olct::test::pending_lists(key)) << misses.front() << " (" << key << " is not listed)";
    for (const auto& miss : misses) std::cout << "listed miss " << key << ": " << miss << "\n";
  }
}

// ----------------------------------------------------------------------
// NAND deck point
// ----------------------------------------------------------------------

// One point of the driver templates through the B arc: with A at its
// non-controlling level the output falls and every measure reads; with A
// at 0 the output never moves, so the delay measure must fail
TEST_F(PowerRun, NandDeckPointSwitchesOnlyWithSideHigh) {
  const std::string netlist = (extracted / (nand + ".spice")).string();
  const KitHeader& header = kit_header(options_->corner, "hd");
  const double vdd = options_->corner.voltage, slew = 100e-12, load = 10e-15;
  EdgeLevels levels = edge_levels(header, vdd, "rise", "fall");
  const double t1 = 20e-12 + slew * levels.ramp_per_slew, tmax = 2e-12, tstop = t1 + 2e-9;
  std::map<std::string, std::string> point = {
      {"ID", "0"},
      {"SLEW", spice_number(slew)},
      {"LOAD", spice_number(load)},
      {"V0", spice_number(levels.v0)},
      {"V1", spice_number(levels.v1)},
      {"T0", spice_number(20e-12)},
      {"T1", spice_number(t1)},
      {"TSTEP", spice_number(tmax)},
      {"TSTOP", spice_number(tstop)},
      {"TMAX", spice_number(tmax)},
      {"INPUT", "b"},
      {"OUTPUT", "y"},
      {"VIN", spice_number(levels.vin)},
      {"VOUT", spice_number(levels.vout)},
      {"VFIRST", spice_number(levels.vfirst)},
      {"VSECOND", spice_number(levels.vsecond)},
      {"IN_EDGE", "rise"},
      {"OUT_EDGE", "fall"},
      {"CHARGE", ""},
  };
  std::string cards = model_cards(options_->models, options_->corner.process);
  std::vector<SpiceJob> jobs;
  for (bool side : {true, false}) {
    DriverSpec arc{nand, "B", "Y", "!(A&B)", {{"A", side}}};
    std::map<std::string, std::string> values = {
        {"CELL", nand},
        {"EDGE", "fall"},
        {"CORNER", options_->corner.name},
        {"MODELS", cards},
        {"NETLIST", netlist},
        {"TEMP", spice_number(options_->corner.temperature)},
        {"VDD", spice_number(vdd)},
        {"INPUT", "b"},
        {"OUTPUT", "y"},
        {"V0", spice_number(levels.v0)},
        {"PORTS", port_nodes(netlist, arc)},
        {"POINTS", fill_template(read_text((source / "decks/driver_point.inc").string()), point, "driver_point.inc")},
    };
    jobs.push_back({side ? "side_high" : "side_low",
                    fill_template(read_text((source / "decks/driver_table.sp").string()), values, "driver_table.sp")});
  }
  SpicePool pool(run_folder("power_nand_point").string(), 2);
  auto results = pool.run(jobs);

  ASSERT_EQ(results[0].exit_code, 0) << results[0].deck_path;
  MeasureLog high = parse_log(results[0].log);
  const std::string where = results[0].deck_path;
  const double delay = require_measure(high, "d_0", where);
  const double output_slew = require_measure(high, "s_0", where);
  const double charge = -require_measure(high, "c_0", where);
  std::cout << fmt::format("{} B rise, A high: delay {:.4g} ps, slew {:.4g} ps, VPWR charge {:.4g} fC\n", nand,
                           delay * 1e12, output_slew * 1e12, charge * 1e15);
  EXPECT_GT(delay, 1e-12);
  EXPECT_LT(delay, 2e-9);
  EXPECT_GT(output_slew, 1e-12);
  EXPECT_LT(output_slew, 2e-9);
  EXPECT_GT(charge, 0);
  EXPECT_LT(charge, load * vdd);
  EXPECT_NEAR(require_measure(high, "v_0", where), 0, 0.01 * vdd);

  MeasureLog low = parse_log(results[1].log);
  EXPECT_TRUE(low.failed.count("d_0")) << results[1].deck_path;
  EXPECT_NEAR(require_measure(low, "v_0", results[1].deck_path), vdd, 0.01 * vdd);
}
