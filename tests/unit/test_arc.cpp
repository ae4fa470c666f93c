// ----------------------------------------------------------------------
// test_arc.cpp: arc tables read from Liberty, in SI units
// ----------------------------------------------------------------------
#include <cstdlib>
#include <string>

#include <gtest/gtest.h>

#include "liberty/arc.hpp"
#include "support.hpp"

using namespace olct;
using namespace olct::test;

namespace {

const std::string kSource = source_dir().string();
const std::string kArcTables = kSource + "/tests/cases/liberty/arc_tables.lib";

std::string written_library(const std::string& kit) {
  return kSource + "/build/lib/olclocktree_" + kit + "__ss_n40C_1v44.lib";
}

std::string kit_path(const std::string& tail) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) ADD_FAILURE() << "PDK_ROOT is not set; it must name the PDK folder (e.g. /opt/pdk)";
  return std::string(root ? root : "") + "/" + tail;
}

template <class F>
std::string arc_error(F&& f) {
  return thrown_message<LibertyError>(f);
}

}  // namespace

// ----------------------------------------------------------------------
// Written hdll library
// ----------------------------------------------------------------------

TEST(Arc, WrittenHdllClockBufferInSi) {
  const LibertyLibrary library = read_liberty(written_library("hdll"));
  const ArcTables arc = read_arc(library, "sky130_fd_sc_hdll__clkbuf_2", "A", "X");

  EXPECT_EQ(arc.library, "olclocktree_hdll__ss_n40C_1v44");
  EXPECT_EQ(arc.timing_sense, "positive_unate");
  EXPECT_FALSE(arc.inverting());
  EXPECT_EQ(arc.input_edge("rise"), "rise");
  EXPECT_EQ(arc.input_edge("fall"), "fall");
  EXPECT_DOUBLE_EQ(arc.slew_derate, 1.0);
  EXPECT_DOUBLE_EQ(arc.slew_lower, 0.2);
  EXPECT_DOUBLE_EQ(arc.slew_upper, 0.8);
  EXPECT_DOUBLE_EQ(arc.output_threshold, 0.5);

  // 1ns and 1pf in the file
  EXPECT_NEAR(arc.cell_rise.index_1.front(), 0.005e-9, 1e-24);
  EXPECT_NEAR(arc.cell_rise.index_1.back(), 5e-9, 1e-24);
  EXPECT_NEAR(arc.cell_rise.index_2.front(), 0.5e-15, 1e-30);
  EXPECT_NEAR(arc.cell_rise.index_2.back(), 261.89e-15, 1e-27);
  EXPECT_NEAR(arc.cell_rise.at(0, 0), 0.1657147e-9, 1e-21);
  EXPECT_NEAR(arc.fall_transition.at(4, 6), 1.648387e-9, 1e-21);
}

TEST(Arc, RiseAndFallLookupsUseTheirOwnTables) {
  const LibertyLibrary library = read_liberty(written_library("hdll"));
  const ArcTables arc = read_arc(library, "sky130_fd_sc_hdll__clkbuf_2", "A", "X");

  // 0.0114 pF is a load point of both grids: column 1 of the rise tables
  // and column 2 of the fall tables
  const double slew = arc.cell_rise.index_1[0];
  const double load = arc.cell_rise.index_2[1];
  ASSERT_EQ(load, arc.cell_fall.index_2[2]);
  EXPECT_NEAR(arc.delay("rise", slew, load), 0.3297687e-9, 1e-20);
  EXPECT_NEAR(arc.delay("fall", slew, load), 0.3501756e-9, 1e-20);
  EXPECT_NEAR(arc.slew("rise", slew, load), 0.2600923e-9, 1e-20);
  EXPECT_NEAR(arc.slew("fall", slew, load), 0.108769e-9, 1e-20);
  EXPECT_EQ(&arc.delay_table("rise"), &arc.cell_rise);
  EXPECT_EQ(&arc.delay_table("fall"), &arc.cell_fall);
  EXPECT_EQ(&arc.slew_table("rise"), &arc.rise_transition);
  EXPECT_EQ(&arc.slew_table("fall"), &arc.fall_transition);
  EXPECT_THROW(arc.delay("up", slew, load), LookupError);
  EXPECT_THROW(arc.input_edge("up"), LookupError);
}

TEST(Arc, InverterTakesTheOppositeInputEdge) {
  const LibertyLibrary library = read_liberty(written_library("hdll"));
  const ArcTables arc = read_arc(library, "sky130_fd_sc_hdll__clkinv_4", "A", "Y");
  EXPECT_EQ(arc.timing_sense, "negative_unate");
  EXPECT_TRUE(arc.inverting());
  EXPECT_EQ(arc.input_edge("rise"), "fall");
  EXPECT_EQ(arc.input_edge("fall"), "rise");
}

TEST(Arc, LookupJustOutsideEachAxisEndRefused) {
  const LibertyLibrary library = read_liberty(written_library("hdll"));
  const ArcTables arc = read_arc(library, "sky130_fd_sc_hdll__clkbuf_2", "A", "X");
  const Table& table = arc.cell_fall;
  const double slew_low = table.index_1.front(), slew_high = table.index_1.back();
  const double load_low = table.index_2.front(), load_high = table.index_2.back();
  const double slew_mid = table.index_1[1], load_mid = table.index_2[1];

  EXPECT_NO_THROW(arc.delay("fall", slew_low, load_mid));
  EXPECT_NO_THROW(arc.delay("fall", slew_high, load_mid));
  EXPECT_NO_THROW(arc.delay("fall", slew_mid, load_low));
  EXPECT_NO_THROW(arc.delay("fall", slew_mid, load_high));

  // Table allows 1e-12 of the axis' larger end, so the steps are 1e-9 of it
  EXPECT_THROW(arc.delay("fall", slew_low - 1e-9 * slew_high, load_mid), LookupError);
  EXPECT_THROW(arc.delay("fall", slew_high * (1 + 1e-9), load_mid), LookupError);
  EXPECT_THROW(arc.delay("fall", slew_mid, load_low - 1e-9 * load_high), LookupError);
  EXPECT_THROW(arc.slew("fall", slew_mid, load_high * (1 + 1e-9)), LookupError);

  const std::string message = thrown_message<LookupError>([&] { arc.delay("fall", slew_mid, load_high * 1.01); });
  EXPECT_TRUE(contains(message, "sky130_fd_sc_hdll__clkbuf_2")) << message;
  EXPECT_TRUE(contains(message, "olclocktree_hdll__ss_n40C_1v44")) << message;
}

TEST(Arc, WrittenHdLibraryReads) {
  const LibertyLibrary library = read_liberty(written_library("hd"));
  for (const char* cell : {"clkbuf_2", "clkbuf_8", "buf_4"})
    EXPECT_NO_THROW(read_arc(library, std::string("sky130_fd_sc_hd__") + cell, "A", "X")) << cell;
  EXPECT_TRUE(read_arc(library, "sky130_fd_sc_hd__clkinv_4", "A", "Y").inverting());
}

// ----------------------------------------------------------------------
// Kit library
// ----------------------------------------------------------------------

TEST(Arc, KitGzippedHdllLibrary) {
  const LibertyLibrary library =
      read_liberty(kit_path("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz"));
  const ArcTables arc = read_arc(library, "sky130_fd_sc_hdll__clkbuf_2", "A", "X");
  EXPECT_EQ(arc.timing_sense, "positive_unate");
  EXPECT_DOUBLE_EQ(arc.slew_derate, 0.75);
  EXPECT_DOUBLE_EQ(arc.slew_lower, 0.2);
  EXPECT_DOUBLE_EQ(arc.slew_upper, 0.8);
  EXPECT_DOUBLE_EQ(arc.output_threshold, 0.5);
  EXPECT_EQ(arc.cell_rise.index_1.size(), 7u);
  EXPECT_EQ(arc.cell_rise.index_2.size(), 7u);
  EXPECT_NEAR(arc.cell_rise.index_1.front(), 0.01e-9, 1e-24);
  EXPECT_NEAR(arc.cell_rise.index_2.back(), 0.231753e-12, 1e-24);
  EXPECT_GT(arc.delay("rise", 0.1e-9, 10e-15), 0);
}

// ----------------------------------------------------------------------
// Units, derate and templates
// ----------------------------------------------------------------------

// arc_tables.lib is in ps and fF with slew_derate_from_library 0.5. A
// measured input slew of 10 ps indexes the table at 20 ps, a quarter of the
// way from 10 to 50 ps, and 3.25 fF is a quarter of the way from 1 to 10 fF.
//   cell_rise        0.5625 x 20 + 0.1875 x 40 + 0.1875 x 30 + 0.0625 x 52  = 27.625 ps
//   cell_fall        0.5625 x 25 + 0.1875 x 45 + 0.1875 x 35 + 0.0625 x 58  = 32.6875 ps
//   rise_transition  0.5625 x 30 + 0.1875 x 80 + 0.1875 x 34 + 0.0625 x 86  = 43.625 ps, measured 21.8125 ps
//   fall_transition  0.5625 x 6  + 0.1875 x 24 + 0.1875 x 10 + 0.0625 x 28  = 11.5 ps, measured 5.75 ps
TEST(Arc, DerateAndUnitsByHand) {
  const LibertyLibrary library = read_liberty(kArcTables);
  const ArcTables arc = read_arc(library, "nokit_buf", "A", "X");
  EXPECT_DOUBLE_EQ(arc.slew_derate, 0.5);

  // cell_rise takes both indices from its template
  EXPECT_NEAR(arc.cell_rise.index_1[1], 50e-12, 1e-24);
  EXPECT_NEAR(arc.cell_rise.index_2[2], 100e-15, 1e-27);

  const double slew = 10e-12, load = 3.25e-15;
  EXPECT_NEAR(arc.delay("rise", slew, load), 27.625e-12, 1e-22);
  EXPECT_NEAR(arc.delay("fall", slew, load), 32.6875e-12, 1e-22);
  EXPECT_NEAR(arc.slew("rise", slew, load), 21.8125e-12, 1e-22);
  EXPECT_NEAR(arc.slew("fall", slew, load), 5.75e-12, 1e-22);

  // The derated axis ends at 5 ps and 100 ps of measured slew
  EXPECT_NO_THROW(arc.delay("rise", 5e-12, load));
  EXPECT_NO_THROW(arc.delay("rise", 100e-12, load));
  EXPECT_THROW(arc.delay("rise", 5e-12 - 1e-9 * 100e-12, load), LookupError);
  EXPECT_THROW(arc.delay("rise", 100e-12 * (1 + 1e-9), load), LookupError);
}

// nokit_inv is indexed by load first and gives its own indices. A measured
// 12.5 ps indexes 25 ps, a quarter of the way from 20 to 40 ps, and 5 fF is a
// quarter of the way from 4 to 8 fF:
//   cell_rise  0.5625 x 11 + 0.1875 x 21 + 0.1875 x 12 + 0.0625 x 22 = 13.75 ps
TEST(Arc, LoadFirstTemplateIsTransposed) {
  const LibertyLibrary library = read_liberty(kArcTables);
  const ArcTables arc = read_arc(library, "nokit_inv", "A", "Y");
  EXPECT_TRUE(arc.inverting());
  ASSERT_EQ(arc.cell_rise.index_1.size(), 3u);
  ASSERT_EQ(arc.cell_rise.index_2.size(), 2u);
  EXPECT_NEAR(arc.cell_rise.index_1[2], 80e-12, 1e-24);
  EXPECT_NEAR(arc.cell_rise.index_2[1], 8e-15, 1e-27);
  EXPECT_NEAR(arc.cell_rise.at(1, 1), 22e-12, 1e-24);
  EXPECT_NEAR(arc.cell_rise.at(2, 0), 13e-12, 1e-24);
  EXPECT_NEAR(arc.delay("rise", 12.5e-12, 5e-15), 13.75e-12, 1e-22);
}

// ----------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------

TEST(Arc, MissingPartsNameLibraryAndCell) {
  const LibertyLibrary library = read_liberty(kArcTables);

  const std::string cell = arc_error([&] { read_arc(library, "nokit_cell", "A", "X"); });
  EXPECT_TRUE(contains(cell, "nokit_cell")) << cell;
  EXPECT_TRUE(contains(cell, "olct_arc_tables")) << cell;

  const std::string pin = arc_error([&] { read_arc(library, "nokit_buf", "A", "Z"); });
  EXPECT_TRUE(contains(pin, "nokit_buf")) << pin;
  EXPECT_TRUE(contains(pin, "pin Z")) << pin;

  const std::string input = arc_error([&] { read_arc(library, "nokit_buf", "B", "X"); });
  EXPECT_TRUE(contains(input, "nokit_buf")) << input;
  EXPECT_TRUE(contains(input, "pin B")) << input;

  const std::string arc = arc_error([&] { read_arc(library, "nokit_no_arc", "A", "X"); });
  EXPECT_TRUE(contains(arc, "nokit_no_arc")) << arc;
  EXPECT_TRUE(contains(arc, "no combinational arc")) << arc;

  const std::string table = arc_error([&] { read_arc(library, "nokit_no_fall_transition", "A", "X"); });
  EXPECT_TRUE(contains(table, "nokit_no_fall_transition")) << table;
  EXPECT_TRUE(contains(table, "fall_transition")) << table;
  EXPECT_TRUE(contains(table, "olct_arc_tables")) << table;
}

TEST(Arc, GarbledTableNamesFileAndLine) {
  const LibertyLibrary library = read_liberty(kArcTables);

  const std::string garbled = arc_error([&] { read_arc(library, "nokit_garbled", "A", "X"); });
  EXPECT_TRUE(contains(garbled, kArcTables + ":156:")) << garbled;
  EXPECT_TRUE(contains(garbled, "nokit_garbled")) << garbled;
  EXPECT_TRUE(contains(garbled, "5x2")) << garbled;

  const std::string short_table = arc_error([&] { read_arc(library, "nokit_short_table", "A", "X"); });
  EXPECT_TRUE(contains(short_table, kArcTables + ":191:")) << short_table;
  EXPECT_TRUE(contains(short_table, "has 6 values")) << short_table;
}

TEST(Arc, HeaderFaultsRefused) {
  TempDir dir;
  const std::string text = slurp(kArcTables);
  auto variant = [&](const std::string& from, const std::string& to) {
    std::string changed = text;
    const auto at = changed.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    changed.replace(at, from.size(), to);
    const std::string path = dir.file("variant.lib");
    write_text(path, changed);
    return read_liberty(path);
  };

  // One threshold per edge pair is supported
  const LibertyLibrary split = variant("slew_lower_threshold_pct_fall : 20.0", "slew_lower_threshold_pct_fall : 10.0");
  const std::string thresholds = arc_error([&] { read_arc(split, "nokit_buf", "A", "X"); });
  EXPECT_TRUE(contains(thresholds, "slew_lower_threshold_pct_rise (20) and slew_lower_threshold_pct_fall (10) differ"))
      << thresholds;

  const LibertyLibrary no_time = variant("time_unit : \"1ps\";", "");
  EXPECT_TRUE(contains(arc_error([&] { read_arc(no_time, "nokit_buf", "A", "X"); }), "has no time_unit"));

  const LibertyLibrary bad_time = variant("time_unit : \"1ps\";", "time_unit : \"1parsec\";");
  EXPECT_TRUE(contains(arc_error([&] { read_arc(bad_time, "nokit_buf", "A", "X"); }), "unknown unit"));

  const LibertyLibrary derate = variant("slew_derate_from_library : 0.5", "slew_derate_from_library : 1.5");
  EXPECT_TRUE(contains(arc_error([&] { read_arc(derate, "nokit_buf", "A", "X"); }), "slew_derate_from_library"));

  const LibertyLibrary sense = variant("timing_sense : negative_unate", "timing_sense : non_unate");
  EXPECT_TRUE(contains(arc_error([&] { read_arc(sense, "nokit_inv", "A", "Y"); }), "non_unate"));

  const LibertyLibrary template_name = variant("cell_fall (\"slew_by_load_3x3\")", "cell_fall (\"nokit_template\")");
  EXPECT_TRUE(contains(arc_error([&] { read_arc(template_name, "nokit_buf", "A", "X"); }),
                       "cell_fall names template nokit_template, which the library lacks"));

  const std::string indent = "\n                    ";
  const LibertyLibrary mismatch =
      variant("index_2(\"1, 10, 100\");" + indent + "values(\"30", "index_2(\"1, 10\");" + indent + "values(\"30");
  const std::string points = arc_error([&] { read_arc(mismatch, "nokit_buf", "A", "X"); });
  EXPECT_TRUE(contains(points, "rise_transition index_2 has 2 points; its template slew_by_load_3x3 has 3")) << points;
}

// ----------------------------------------------------------------------
// Timing checks
// ----------------------------------------------------------------------

namespace {

const std::string kCheckTables = kSource + "/tests/cases/liberty/check_tables.lib";
constexpr double ps = 1e-12;

}  // namespace

TEST(Check, SetupTablesInSecondsWithOwnAndTemplateIndices) {
  const LibertyLibrary library = read_liberty(kCheckTables);
  const Table rise = read_check(library, "nokit_dff", "D", "CLK", "setup_rising", "rise_constraint");
  ASSERT_EQ(rise.index_1.size(), 2u);
  ASSERT_EQ(rise.index_2.size(), 3u);
  EXPECT_DOUBLE_EQ(rise.index_1[1], 100 * ps);
  EXPECT_DOUBLE_EQ(rise.index_2[2], 1000 * ps);
  EXPECT_DOUBLE_EQ(rise.at(1, 0), 150 * ps);
  EXPECT_DOUBLE_EQ(rise.at(0, 2), 900 * ps);

  const Table fall = read_check(library, "nokit_dff", "D", "CLK", "setup_rising", "fall_constraint");
  EXPECT_DOUBLE_EQ(fall.index_1[0], 20 * ps);
  EXPECT_DOUBLE_EQ(fall.index_2[2], 2000 * ps);
  EXPECT_DOUBLE_EQ(fall.at(1, 2), 1550 * ps);

  // off the grid in both axes, in the last interval of each, by hand
  const double t = (60.0 - 10) / 90, u = (550.0 - 100) / 900;
  const double by_hand = (1 - t) * (1 - u) * 300 + (1 - t) * u * 900 + t * (1 - u) * 210 + t * u * 820;
  EXPECT_NEAR(rise.lookup(60 * ps, 550 * ps), by_hand * ps, 1e-18);
}

TEST(Check, HoldIsReadApartFromSetup) {
  const LibertyLibrary library = read_liberty(kCheckTables);
  const Table hold = read_check(library, "nokit_dff", "D", "CLK", "hold_rising", "fall_constraint");
  EXPECT_DOUBLE_EQ(hold.at(0, 0), -80 * ps);
  EXPECT_DOUBLE_EQ(hold.at(1, 2), -800 * ps);
}

TEST(Check, PulseWidthIsOneDimensionalAndLinear) {
  const LibertyLibrary library = read_liberty(kCheckTables);
  const Table high = read_check(library, "nokit_dff", "CLK", "CLK", "min_pulse_width", "rise_constraint");
  EXPECT_TRUE(high.one_dimensional());
  EXPECT_DOUBLE_EQ(high.lookup(10 * ps), 400 * ps);
  EXPECT_NEAR(high.lookup(40 * ps), (400 + 100.0 * 30 / 90) * ps, 1e-18);
  EXPECT_NEAR(high.lookup(700 * ps), (500 + 800.0 * 600 / 900) * ps, 1e-18);  // last interval
  EXPECT_THROW(high.lookup(1001 * ps), LookupError);
  EXPECT_THROW(high.lookup(100 * ps, 100 * ps), LookupError);

  const Table low = read_check(library, "nokit_dff", "CLK", "CLK", "min_pulse_width", "fall_constraint");
  EXPECT_DOUBLE_EQ(low.index_1[2], 2000 * ps);
  EXPECT_NEAR(low.lookup(1100 * ps), (900 + 1600.0 * 900 / 1800) * ps, 1e-18);

  const Table setup = read_check(library, "nokit_dff", "D", "CLK", "setup_rising", "rise_constraint");
  EXPECT_THROW(setup.lookup(50 * ps), LookupError);
}

TEST(Check, MissingTwiceAndWrongIndicesRefused) {
  const LibertyLibrary library = read_liberty(kCheckTables);
  const std::string cell = arc_error([&] { read_check(library, "nokit_none", "D", "CLK", "setup_rising", "rise_constraint"); });
  EXPECT_TRUE(contains(cell, "nokit_none")) << cell;
  const std::string pin = arc_error([&] { read_check(library, "nokit_dff", "E", "CLK", "setup_rising", "rise_constraint"); });
  EXPECT_TRUE(contains(pin, "pin E")) << pin;
  const std::string check = arc_error([&] { read_check(library, "nokit_dff", "D", "CLK", "recovery_rising", "rise_constraint"); });
  EXPECT_TRUE(contains(check, "no recovery_rising from CLK")) << check;
  const std::string related = arc_error([&] { read_check(library, "nokit_dff", "D", "RESET", "setup_rising", "rise_constraint"); });
  EXPECT_TRUE(contains(related, "from RESET")) << related;
  const std::string table = arc_error([&] { read_check(library, "nokit_dff", "D", "CLK", "setup_rising", "cell_rise"); });
  EXPECT_TRUE(contains(table, "cell_rise")) << table;
  const std::string twice = arc_error([&] { read_check(library, "nokit_twice", "D", "CLK", "setup_rising", "rise_constraint"); });
  EXPECT_TRUE(contains(twice, "twice")) << twice;
  const std::string absent = arc_error([&] { read_check(library, "nokit_twice", "D", "CLK", "setup_rising", "fall_constraint"); });
  EXPECT_TRUE(contains(absent, "twice") || contains(absent, "no fall_constraint")) << absent;
  const std::string order =
      arc_error([&] { read_check(library, "nokit_data_first", "D", "CLK", "setup_rising", "rise_constraint"); });
  EXPECT_TRUE(contains(order, "data_by_clock_2x2")) << order;
  EXPECT_TRUE(contains(order, "related_pin_transition")) << order;
}
