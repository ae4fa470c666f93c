// ----------------------------------------------------------------------
// test_assemble.cpp: library assembly from table records
// ----------------------------------------------------------------------
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "char/driver.hpp"
#include "char/flipflop.hpp"
#include "char/library.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;

namespace {

const std::string kCases = olct::test::source_dir().string() + "/tests/cases/assemble";
const std::string kBuffer = "assemble__buf_1";
const std::string kInverter = "assemble__inv_1";
const std::string kNand = "assemble__nand2_1";
const std::string kFlop = "assemble__dfxtp_1";

// ----------------------------------------------------------------------
// Corner and kit
// ----------------------------------------------------------------------

Corner low_corner() {
  KitHeader header;
  header.time_unit                     = "1ns";
  header.voltage_unit                  = "1V";
  header.leakage_power_unit            = "1nW";
  header.capacitive_load_scale         = 1.0;
  header.capacitive_load_name          = "pf";
  header.input_threshold_pct_rise      = 50;
  header.input_threshold_pct_fall      = 50;
  header.output_threshold_pct_rise     = 50;
  header.output_threshold_pct_fall     = 50;
  header.slew_lower_threshold_pct_rise = 20;
  header.slew_lower_threshold_pct_fall = 20;
  header.slew_upper_threshold_pct_rise = 80;
  header.slew_upper_threshold_pct_fall = 80;

  // The hd header stays empty, so a lookup of the wrong kit fails on its units
  Corner corner;
  corner.name        = "ss_n40C_1v44";
  corner.process     = "ss";
  corner.voltage     = 1.44;
  corner.temperature = -40;
  corner.hdll        = header;
  return corner;
}

KitSpec hdll_kit() {
  KitSpec kit;
  kit.key     = "hdll";
  kit.library = "olclocktree_hdll";
  kit.lef     = kCases + "/cells.lef";
  kit.drivers = {{kBuffer, "A", "X", "A", {}}, {kInverter, "A", "Y", "!A", {}}};
  return kit;
}

// A NAND listed once an input and the sink flip-flop; with nand_b_first
// the B arc is listed ahead of the A arc
KitSpec gate_and_flop_kit(bool nand_b_first = false) {
  KitSpec kit;
  kit.key     = "hdll";
  kit.library = "olclocktree_hdll";
  kit.lef     = kCases + "/cells.lef";
  DriverSpec from_a{kNand, "A", "Y", "!(A&B)", {{"B", true}}};
  DriverSpec from_b{kNand, "B", "Y", "!(A&B)", {{"A", true}}};
  kit.drivers = nand_b_first ? std::vector<DriverSpec>{from_b, from_a} : std::vector<DriverSpec>{from_a, from_b};
  kit.flops   = {{kFlop, "CLK", "D", "Q"}};
  return kit;
}

// ----------------------------------------------------------------------
// Record folders
// ----------------------------------------------------------------------

// The passing records with the records of one case copied over them, in a
// fresh folder that is removed at scope end
class CharDir {
 public:
  explicit CharDir(const std::string& overlay) {
    const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
    path_ = fs::temp_directory_path() / ("olct_assemble_" + std::string(info->name()) + "_" + std::to_string(::getpid()));
    fs::remove_all(path_);
    fs::create_directories(path_);
    fs::copy(kCases + "/pass", path_, fs::copy_options::recursive);
    if (!overlay.empty())
      fs::copy(kCases + "/" + overlay, path_, fs::copy_options::recursive | fs::copy_options::overwrite_existing);
  }
  ~CharDir() {
    std::error_code ignored;
    fs::remove_all(path_, ignored);
  }
  std::string path() const { return path_.string(); }

 private:
  fs::path path_;
};

LibraryModel assemble(const std::string& char_dir, std::vector<std::string>& left_out) {
  return assemble_library(hdll_kit(), low_corner(), char_dir, "olclocktree liberty", left_out);
}

std::string error_of(const std::string& char_dir) {
  std::vector<std::string> left_out;
  try {
    assemble(char_dir, left_out);
  } catch (const StoreError& error) {
    return error.what();
  } catch (const std::exception& error) {
    ADD_FAILURE() << "not a StoreError: " << error.what();
    return error.what();
  }
  ADD_FAILURE() << "no error for " << char_dir;
  return "";
}

const CellModel* cell_named(const LibraryModel& library, const std::string& name) {
  for (const CellModel& cell : library.cells)
    if (cell.name == name) return &cell;
  return nullptr;
}

const PinModel* pin_named(const CellModel& cell, const std::string& name) {
  for (const PinModel& pin : cell.pins)
    if (pin.name == name) return &pin;
  return nullptr;
}

// Axes and values in ns and pf, values row by row of input slew
void expect_table(const Table& table, const std::vector<double>& slews, const std::vector<double>& loads,
                  const std::vector<double>& values, const std::string& what) {
  SCOPED_TRACE(what);
  ASSERT_EQ(table.index_1.size(), slews.size());
  ASSERT_EQ(table.index_2.size(), loads.size());
  ASSERT_EQ(table.values.size(), values.size());
  for (std::size_t i = 0; i < slews.size(); ++i) EXPECT_DOUBLE_EQ(table.index_1[i], slews[i]) << "index_1 " << i;
  for (std::size_t j = 0; j < loads.size(); ++j) EXPECT_DOUBLE_EQ(table.index_2[j], loads[j]) << "index_2 " << j;
  for (std::size_t k = 0; k < values.size(); ++k) EXPECT_DOUBLE_EQ(table.values[k], values[k]) << "value " << k;
}

}  // namespace

// ----------------------------------------------------------------------
// Units
// ----------------------------------------------------------------------

TEST(UnitScale, LibertyUnits) {
  EXPECT_DOUBLE_EQ(unit_scale("1ns"),   1e-9);
  EXPECT_DOUBLE_EQ(unit_scale("1pf"),   1e-12);
  EXPECT_DOUBLE_EQ(unit_scale("1kohm"), 1e3);
  EXPECT_DOUBLE_EQ(unit_scale("10ps"),  1e-11);
}

TEST(UnitScale, GarbledOrUnknownUnitThrows) {
  EXPECT_THROW(unit_scale("ns1"), std::runtime_error);
  EXPECT_THROW(unit_scale("1parsec"), std::runtime_error);
  for (const char* garbled : {"+ns", ".ns", "ens", "1e+ns", "0ns", "-1ns"})
    EXPECT_THROW(unit_scale(garbled), std::runtime_error) << garbled;
}

// ----------------------------------------------------------------------
// Passing records
// ----------------------------------------------------------------------

TEST(AssembleLibrary, NameAndHeaderOfTheKit) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble(kCases + "/pass", left_out);
  EXPECT_TRUE(left_out.empty());
  EXPECT_EQ(library.name, "olclocktree_hdll__ss_n40C_1v44");
  EXPECT_EQ(library.generator, "olclocktree liberty");
  EXPECT_EQ(library.header.time_unit, "1ns");
  EXPECT_EQ(library.corner.name, "ss_n40C_1v44");
  ASSERT_EQ(library.cells.size(), 2u);
  EXPECT_EQ(library.cells[0].name, kBuffer);
  EXPECT_EQ(library.cells[1].name, kInverter);
}

TEST(AssembleLibrary, BufferTablesComeFromTheirOwnEdge) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble(kCases + "/pass", left_out);
  const CellModel* buffer = cell_named(library, kBuffer);
  ASSERT_NE(buffer, nullptr);
  ASSERT_EQ(buffer->arcs.size(), 1u);
  const ArcModel& arc = buffer->arcs[0];
  EXPECT_EQ(arc.related_pin, "A");
  EXPECT_EQ(arc.timing_sense, "positive_unate");

  // rise record
  expect_table(arc.cell_rise, {0.01, 0.3, 1.8}, {0.0005, 0.09},
               {0.101, 0.412,
                0.153, 0.467,
                0.298, 0.615}, "cell_rise");
  expect_table(arc.rise_transition, {0.01, 0.3, 1.8}, {0.0005, 0.09},
               {0.021, 0.544,
                0.064, 0.571,
                0.187, 0.632}, "rise_transition");

  // fall record
  expect_table(arc.cell_fall, {0.01, 0.4, 1.5}, {0.0005, 0.07},
               {0.118, 0.389,
                0.176, 0.441,
                0.322, 0.583}, "cell_fall");
  expect_table(arc.fall_transition, {0.01, 0.4, 1.5}, {0.0005, 0.07},
               {0.017, 0.402,
                0.059, 0.428,
                0.171, 0.495}, "fall_transition");

  // two corners by index, against a transposed or unscaled table
  EXPECT_DOUBLE_EQ(arc.cell_rise.at(0, 1), 0.412);
  EXPECT_DOUBLE_EQ(arc.cell_rise.at(2, 0), 0.298);
  EXPECT_DOUBLE_EQ(arc.cell_fall.at(0, 1), 0.389);
  EXPECT_DOUBLE_EQ(arc.cell_fall.at(2, 0), 0.322);

  const PinModel* output = pin_named(*buffer, "X");
  ASSERT_NE(output, nullptr);
  EXPECT_EQ(output->direction, "output");
  EXPECT_EQ(output->function, "A");
}

TEST(AssembleLibrary, InverterIsNegativeUnate) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble(kCases + "/pass", left_out);
  const CellModel* inverter = cell_named(library, kInverter);
  ASSERT_NE(inverter, nullptr);
  ASSERT_EQ(inverter->arcs.size(), 1u);
  const ArcModel& arc = inverter->arcs[0];
  EXPECT_EQ(arc.timing_sense, "negative_unate");

  // the output edge names the table, not the input edge
  expect_table(arc.cell_rise, {0.01, 1.2}, {0.0005, 0.02, 0.06},
               {0.052, 0.137, 0.268,
                0.191, 0.284, 0.419}, "cell_rise");
  expect_table(arc.fall_transition, {0.01, 1.6}, {0.0005, 0.03, 0.08},
               {0.026, 0.161, 0.397,
                0.122, 0.215, 0.448}, "fall_transition");

  const PinModel* output = pin_named(*inverter, "Y");
  ASSERT_NE(output, nullptr);
  EXPECT_EQ(output->function, "!A");
}

TEST(AssembleLibrary, InverterPinCapacitanceByInputEdge) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble(kCases + "/pass", left_out);
  const CellModel* inverter = cell_named(library, kInverter);
  ASSERT_NE(inverter, nullptr);
  const PinModel* input = pin_named(*inverter, "A");
  ASSERT_NE(input, nullptr);
  EXPECT_EQ(input->direction, "input");

  // A rising input drives the output low, so its charge sits in the fall record
  EXPECT_DOUBLE_EQ(input->rise_capacitance, 0.00389);
  EXPECT_DOUBLE_EQ(input->fall_capacitance, 0.00412);
}

TEST(AssembleLibrary, BufferPinCapacitanceByInputEdge) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble(kCases + "/pass", left_out);
  const CellModel* buffer = cell_named(library, kBuffer);
  ASSERT_NE(buffer, nullptr);
  const PinModel* input = pin_named(*buffer, "A");
  ASSERT_NE(input, nullptr);
  EXPECT_DOUBLE_EQ(input->rise_capacitance, 0.00217);
  EXPECT_DOUBLE_EQ(input->fall_capacitance, 0.00203);
}

TEST(AssembleLibrary, OutputLimitsTakeTheSmallerEdge) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble(kCases + "/pass", left_out);

  // buffer: the rise record reaches further on both axes
  const CellModel* buffer = cell_named(library, kBuffer);
  ASSERT_NE(buffer, nullptr);
  const PinModel* buffer_out = pin_named(*buffer, "X");
  ASSERT_NE(buffer_out, nullptr);
  EXPECT_DOUBLE_EQ(buffer_out->max_capacitance, 0.07);
  EXPECT_DOUBLE_EQ(buffer_out->max_transition, 1.5);

  // inverter: the fall record reaches further on both axes
  const CellModel* inverter = cell_named(library, kInverter);
  ASSERT_NE(inverter, nullptr);
  const PinModel* inverter_out = pin_named(*inverter, "Y");
  ASSERT_NE(inverter_out, nullptr);
  EXPECT_DOUBLE_EQ(inverter_out->max_capacitance, 0.06);
  EXPECT_DOUBLE_EQ(inverter_out->max_transition, 1.2);
}

TEST(AssembleLibrary, AreaFromTheKitLef) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble(kCases + "/pass", left_out);
  for (const std::string& name : {kBuffer, kInverter}) {
    const CellModel* cell = cell_named(library, name);
    ASSERT_NE(cell, nullptr) << name;
    EXPECT_NEAR(cell->area, 5.0048, 1e-12) << name;
  }
}

// ----------------------------------------------------------------------
// Records that did not pass
// ----------------------------------------------------------------------

TEST(AssembleLibrary, MissedTableLeavesTheCellOut) {
  CharDir folder("miss");
  std::vector<std::string> left_out;
  LibraryModel library = assemble(folder.path(), left_out);

  ASSERT_EQ(library.cells.size(), 1u);
  EXPECT_EQ(library.cells[0].name, kBuffer);

  ASSERT_EQ(left_out.size(), 1u);
  const std::string& note = left_out[0];
  EXPECT_NE(note.find(kInverter), std::string::npos) << note;
  EXPECT_NE(note.find("miss"), std::string::npos) << note;
  EXPECT_NE(note.find("3.72 %"), std::string::npos) << note;
  EXPECT_NE(note.find("delay at slew 8e-10 load 1.5e-14"), std::string::npos) << note;
}

TEST(AssembleLibrary, FailedTableLeavesTheCellOut) {
  CharDir folder("failed");
  std::vector<std::string> left_out;
  LibraryModel library = assemble(folder.path(), left_out);

  ASSERT_EQ(library.cells.size(), 1u);
  EXPECT_EQ(library.cells[0].name, kInverter);

  ASSERT_EQ(left_out.size(), 1u);
  const std::string& note = left_out[0];
  EXPECT_NE(note.find(kBuffer), std::string::npos) << note;
  EXPECT_NE(note.find("failed"), std::string::npos) << note;
  EXPECT_NE(note.find("0.00 %"), std::string::npos) << note;
  EXPECT_NE(note.find("ngspice exit 1"), std::string::npos) << note;
}

// ----------------------------------------------------------------------
// Records that do not belong
// ----------------------------------------------------------------------

TEST(AssembleLibrary, RecordOfAnotherCornerThrows) {
  CharDir folder("corner");
  const std::string message = error_of(folder.path());
  EXPECT_NE(message.find(kBuffer), std::string::npos) << message;
  EXPECT_NE(message.find("tt_025C_1v80"), std::string::npos) << message;
}

TEST(AssembleLibrary, RecordOfAnotherCellThrows) {
  CharDir folder("cell");
  const std::string message = error_of(folder.path());
  EXPECT_NE(message.find(kInverter), std::string::npos) << message;
  EXPECT_NE(message.find(kBuffer), std::string::npos) << message;
}

TEST(AssembleLibrary, MissingRecordFileThrows) {
  CharDir folder("");
  const std::string gone = record_path(folder.path(), "hdll", kInverter, "A", "fall");
  ASSERT_TRUE(fs::remove(gone)) << gone;
  const std::string message = error_of(folder.path());
  EXPECT_NE(message.find(gone), std::string::npos) << message;
}

// ----------------------------------------------------------------------
// Gate and flip-flop
// ----------------------------------------------------------------------

namespace {

const double kVdd = 1.44;

LibraryModel assemble_gate_and_flop(const std::string& char_dir, std::vector<std::string>& left_out,
                                    bool nand_b_first = false) {
  return assemble_library(gate_and_flop_kit(nand_b_first), low_corner(), char_dir, "olclocktree liberty", left_out);
}

const ArcModel* arc_from(const CellModel& cell, const std::string& related_pin) {
  for (const ArcModel& arc : cell.arcs)
    if (arc.related_pin == related_pin) return &arc;
  return nullptr;
}

const PowerModel* power_from(const PinModel& pin, const std::string& related_pin, const std::string& when = "") {
  for (const PowerModel& power : pin.power)
    if (power.related_pin == related_pin && power.when == when) return &power;
  return nullptr;
}

const ConstraintModel* check_of(const PinModel& pin, const std::string& timing_type) {
  for (const ConstraintModel& check : pin.constraints)
    if (check.timing_type == timing_type) return &check;
  return nullptr;
}

double leakage_when(const CellModel& cell, const std::string& when) {
  for (const LeakageModel& state : cell.leakage)
    if (state.when == when) return state.value;
  ADD_FAILURE() << "cell " << cell.name << " has no leakage state " << when;
  return std::nan("");
}

}  // namespace

TEST(AssembleGate, NandHasOneNegativeUnateArcPerInput) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble_gate_and_flop(kCases + "/pass", left_out);
  EXPECT_TRUE(left_out.empty()) << left_out.front();
  ASSERT_EQ(library.cells.size(), 2u);
  EXPECT_EQ(library.cells[0].name, kNand);
  EXPECT_EQ(library.cells[1].name, kFlop);

  const CellModel& nand = library.cells[0];
  EXPECT_NEAR(nand.area, 1.38 * 2.72, 1e-12);
  EXPECT_TRUE(nand.ff.empty());
  ASSERT_EQ(nand.arcs.size(), 2u);
  for (const char* input : {"A", "B"}) {
    const ArcModel* arc = arc_from(nand, input);
    ASSERT_NE(arc, nullptr) << input;
    EXPECT_EQ(arc->timing_sense, "negative_unate") << input;
    EXPECT_EQ(arc->timing_type, "combinational") << input;
  }

  // each arc from its own records: the A rise table ends at 2 ns and 40 fF, B rise at 3 ns and 50 fF
  EXPECT_DOUBLE_EQ(arc_from(nand, "A")->cell_rise.index_1.back(), 2.0);
  EXPECT_DOUBLE_EQ(arc_from(nand, "A")->cell_rise.index_2.back(), 0.04);
  EXPECT_DOUBLE_EQ(arc_from(nand, "B")->cell_rise.index_1.back(), 3.0);
  EXPECT_DOUBLE_EQ(arc_from(nand, "B")->cell_rise.index_2.back(), 0.05);
  EXPECT_DOUBLE_EQ(arc_from(nand, "B")->cell_fall.index_1.back(), 1.5);

  const PinModel* output = pin_named(nand, "Y");
  ASSERT_NE(output, nullptr);
  EXPECT_EQ(output->function, "!(A&B)");
  ASSERT_EQ(nand.pins.size(), 3u);
  EXPECT_EQ(nand.pins[0].name, "A");
  EXPECT_EQ(nand.pins[1].name, "B");
}

TEST(AssembleGate, PinCapacitanceFromEachInputsOwnRecords) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble_gate_and_flop(kCases + "/pass", left_out);
  const CellModel* nand = cell_named(library, kNand);
  ASSERT_NE(nand, nullptr);
  const PinModel* a = pin_named(*nand, "A");
  const PinModel* b = pin_named(*nand, "B");
  ASSERT_NE(a, nullptr);
  ASSERT_NE(b, nullptr);

  // a rising input makes the falling output, so its charge sits in the fall record
  EXPECT_DOUBLE_EQ(a->rise_capacitance, 0.00231);
  EXPECT_DOUBLE_EQ(a->fall_capacitance, 0.00217);
  EXPECT_DOUBLE_EQ(b->rise_capacitance, 0.00244);
  EXPECT_DOUBLE_EQ(b->fall_capacitance, 0.00226);
}

// The least load sits in the first arc's records and the least slew in
// the second's, in either listing order
TEST(AssembleGate, OutputLimitsAreTheLeastOverAllArcs) {
  for (bool b_first : {false, true}) {
    SCOPED_TRACE(b_first ? "B listed first" : "A listed first");
    std::vector<std::string> left_out;
    LibraryModel library = assemble_gate_and_flop(kCases + "/pass", left_out, b_first);
    const CellModel* nand = cell_named(library, kNand);
    ASSERT_NE(nand, nullptr);
    const PinModel* output = pin_named(*nand, "Y");
    ASSERT_NE(output, nullptr);
    EXPECT_DOUBLE_EQ(output->max_capacitance, 0.04);
    EXPECT_DOUBLE_EQ(output->max_transition, 1.5);
    EXPECT_EQ(nand->pins[0].name, b_first ? "B" : "A");
    EXPECT_DOUBLE_EQ(pin_named(*nand, "B")->rise_capacitance, 0.00244);
  }
}

TEST(AssembleGate, InternalPowerByHandOnEachOutputEdge) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble_gate_and_flop(kCases + "/pass", left_out);
  const CellModel* nand = cell_named(library, kNand);
  ASSERT_NE(nand, nullptr);
  const PinModel* output = pin_named(*nand, "Y");
  ASSERT_NE(output, nullptr);
  ASSERT_EQ(output->power.size(), 2u);
  const PowerModel* from_a = power_from(*output, "A");
  const PowerModel* from_b = power_from(*output, "B");
  ASSERT_NE(from_a, nullptr);
  ASSERT_NE(from_b, nullptr);

  // the power tables share the delay tables' axes
  const ArcModel* arc_a = arc_from(*nand, "A");
  EXPECT_EQ(from_a->rise_power.index_1, arc_a->cell_rise.index_1);
  EXPECT_EQ(from_a->rise_power.index_2, arc_a->cell_rise.index_2);
  EXPECT_EQ(from_a->fall_power.index_1, arc_a->cell_fall.index_1);
  EXPECT_EQ(from_a->fall_power.index_2, arc_a->cell_fall.index_2);

  // Y rises as A falls with B high: 91 fC over 6 ns at 2 ns and 40 fF, leakage of A&B and !A&B
  const double rise = (9.1e-14 * kVdd - (8.6e-9 + 5.3e-9) / 2 * 6e-9 - 4e-14 * kVdd * kVdd) / 1e-12;
  EXPECT_NEAR(from_a->rise_power.at(1, 1), rise, 1e-12);
  EXPECT_NEAR(rise, 0.0480543, 1e-10);

  // Y falls as B rises with A high: 23 fC over 5 ns at 1.5 ns and 70 fF, leakage of A&!B and A&B, no C V^2
  const double fall = (2.3e-14 * kVdd - (3.9e-9 + 8.6e-9) / 2 * 5e-9) / 1e-12;
  EXPECT_NEAR(from_b->fall_power.at(1, 1), fall, 1e-12);
  EXPECT_NEAR(fall, 0.03308875, 1e-10);
  EXPECT_GT(from_b->fall_power.at(1, 1), 0);
}

TEST(AssembleGate, LeakagePerStateInLibraryUnits) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble_gate_and_flop(kCases + "/pass", left_out);
  const CellModel* nand = cell_named(library, kNand);
  ASSERT_NE(nand, nullptr);
  ASSERT_EQ(nand->leakage.size(), 4u);

  // watts over 1 nW
  EXPECT_NEAR(leakage_when(*nand, "!A&!B"), 2.1, 1e-12);
  EXPECT_NEAR(leakage_when(*nand, "!A&B"), 5.3, 1e-12);
  EXPECT_NEAR(leakage_when(*nand, "A&!B"), 3.9, 1e-12);
  EXPECT_NEAR(leakage_when(*nand, "A&B"), 8.6, 1e-12);
}

TEST(AssembleGate, FailedLeakageLeavesTheCellOut) {
  CharDir folder("leakfailed");
  std::vector<std::string> left_out;
  LibraryModel library = assemble_gate_and_flop(folder.path(), left_out);
  ASSERT_EQ(library.cells.size(), 1u);
  EXPECT_EQ(library.cells[0].name, kFlop);
  ASSERT_EQ(left_out.size(), 1u);
  EXPECT_NE(left_out[0].find(kNand + ":"), std::string::npos) << left_out[0];
  EXPECT_NE(left_out[0].find("leakage failed"), std::string::npos) << left_out[0];
  EXPECT_NE(left_out[0].find("state A=1 B=0: ngspice exit 1"), std::string::npos) << left_out[0];
}

TEST(AssembleGate, MissingLeakageRecordThrows) {
  CharDir folder("");
  const std::string gone = leakage_path(folder.path(), "hdll", kNand);
  ASSERT_TRUE(fs::remove(gone)) << gone;
  std::vector<std::string> left_out;
  const std::string message =
      test::thrown_message<StoreError>([&] { assemble_gate_and_flop(folder.path(), left_out); });
  EXPECT_NE(message.find(gone), std::string::npos) << message;
}

TEST(AssembleFlop, PinsChecksAndStorage) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble_gate_and_flop(kCases + "/pass", left_out);
  const CellModel* flop = cell_named(library, kFlop);
  ASSERT_NE(flop, nullptr);
  EXPECT_NEAR(flop->area, 7.36 * 2.72, 1e-12);
  ASSERT_EQ(flop->ff.size(), 1u);
  EXPECT_EQ(flop->ff[0].clocked_on, "CLK");
  EXPECT_EQ(flop->ff[0].next_state, "D");
  ASSERT_EQ(flop->pins.size(), 3u);

  // clock
  const PinModel* clock = pin_named(*flop, "CLK");
  ASSERT_NE(clock, nullptr);
  EXPECT_TRUE(clock->clock);
  EXPECT_DOUBLE_EQ(clock->rise_capacitance, 0.00146);
  EXPECT_DOUBLE_EQ(clock->fall_capacitance, 0.00135);
  ASSERT_EQ(clock->constraints.size(), 1u);
  const ConstraintModel* pulse = check_of(*clock, "min_pulse_width");
  ASSERT_NE(pulse, nullptr);
  EXPECT_EQ(pulse->related_pin, "CLK");
  expect_table(pulse->rise_constraint, {0.01, 0.2236, 5.0}, {}, {0.231, 0.247, 3.12}, "min_pulse_width high");
  expect_table(pulse->fall_constraint, {0.01, 0.2236, 5.0}, {}, {0.187, 0.203, 2.96}, "min_pulse_width low");
  ASSERT_EQ(clock->power.size(), 1u);
  EXPECT_EQ(clock->power[0].related_pin, "");
  EXPECT_EQ(clock->power[0].when, "");
  expect_table(clock->power[0].rise_power, {0.01, 5.0}, {}, {0.0121, 0.0153}, "clock energy rise");
  expect_table(clock->power[0].fall_power, {0.01, 5.0}, {}, {0.0094, 0.0118}, "clock energy fall");

  // data: index_1 clock slew, index_2 data slew
  const PinModel* data = pin_named(*flop, "D");
  ASSERT_NE(data, nullptr);
  EXPECT_FALSE(data->clock);
  EXPECT_DOUBLE_EQ(data->rise_capacitance, 0.00141);
  EXPECT_DOUBLE_EQ(data->fall_capacitance, 0.00136);
  const ConstraintModel* setup = check_of(*data, "setup_rising");
  const ConstraintModel* hold = check_of(*data, "hold_rising");
  ASSERT_NE(setup, nullptr);
  ASSERT_NE(hold, nullptr);
  EXPECT_EQ(setup->related_pin, "CLK");
  EXPECT_EQ(hold->related_pin, "CLK");
  expect_table(setup->rise_constraint, {0.01, 0.2236, 5.0}, {0.01, 5.0},
               {0.152, 0.391,
                0.139, 0.377,
                0.611, 0.803}, "setup rise");
  expect_table(setup->fall_constraint, {0.01, 0.2236, 5.0}, {0.01, 5.0},
               {0.231, 0.604,
                0.219, 0.588,
                0.702, 1.104}, "setup fall");
  expect_table(hold->fall_constraint, {0.01, 0.2236, 5.0}, {0.01, 5.0},
               {-0.071, -2.88,
                -0.064, -2.86,
                -0.517, -2.41}, "hold fall");
  EXPECT_DOUBLE_EQ(hold->rise_constraint.at(2, 1), -0.822);
}

TEST(AssembleFlop, DataPowerPerClockLevel) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble_gate_and_flop(kCases + "/pass", left_out);
  const CellModel* flop = cell_named(library, kFlop);
  ASSERT_NE(flop, nullptr);
  const PinModel* data = pin_named(*flop, "D");
  ASSERT_NE(data, nullptr);
  ASSERT_EQ(data->power.size(), 2u);
  const PowerModel* clock_low = power_from(*data, "", "!CLK");
  const PowerModel* clock_high = power_from(*data, "", "CLK");
  ASSERT_NE(clock_low, nullptr);
  ASSERT_NE(clock_high, nullptr);

  // data_energy was taken with CLK low, data_energy_clock_high with CLK high
  expect_table(clock_low->rise_power, {0.01, 5.0}, {}, {0.0083, 0.0096}, "CLK low, D rise");
  expect_table(clock_low->fall_power, {0.01, 5.0}, {}, {0.0107, 0.0122}, "CLK low, D fall");
  expect_table(clock_high->rise_power, {0.01, 5.0}, {}, {0.000002, 0.00041}, "CLK high, D rise");
  expect_table(clock_high->fall_power, {0.01, 5.0}, {}, {0.00365, 0.0042}, "CLK high, D fall");
}

TEST(AssembleFlop, ClockToQArcPowerAndLimits) {
  std::vector<std::string> left_out;
  LibraryModel library = assemble_gate_and_flop(kCases + "/pass", left_out);
  const CellModel* flop = cell_named(library, kFlop);
  ASSERT_NE(flop, nullptr);
  const PinModel* q = pin_named(*flop, "Q");
  ASSERT_NE(q, nullptr);
  EXPECT_EQ(q->direction, "output");
  EXPECT_EQ(q->function, "IQ");

  // both records reach 5 ns, the rise record 50 fF and the fall record 60 fF
  EXPECT_DOUBLE_EQ(q->max_capacitance, 0.05);
  EXPECT_DOUBLE_EQ(q->max_transition, 5.0);

  ASSERT_EQ(flop->arcs.size(), 1u);
  const ArcModel& arc = flop->arcs[0];
  EXPECT_EQ(arc.related_pin, "CLK");
  EXPECT_EQ(arc.timing_sense, "non_unate");
  EXPECT_EQ(arc.timing_type, "rising_edge");
  EXPECT_DOUBLE_EQ(arc.cell_rise.index_1.back(), 5.0);
  EXPECT_DOUBLE_EQ(arc.cell_fall.index_2.back(), 0.06);

  ASSERT_EQ(q->power.size(), 1u);
  const PowerModel& power = q->power[0];
  EXPECT_EQ(power.related_pin, "CLK");

  // Q rises at 5 ns and 50 fF: 91 fC over 8 ns, leakage of !CLK&D&!Q and
  // CLK&D&Q, C V^2, and the CLK rise energy at 5 ns (15.3 fJ)
  const double rise = (9.1e-14 * kVdd - (4.3e-10 + 3.7e-10) / 2 * 8e-9 - 5e-14 * kVdd * kVdd - 1.53e-14) / 1e-12;
  EXPECT_NEAR(power.rise_power.at(1, 1), rise, 1e-12);
  EXPECT_NEAR(rise, 0.0120568, 1e-10);

  // Q falls at 10 ps and 60 fF: 21 fC over 8 ns, leakage of !CLK&!D&Q and
  // CLK&!D&!Q, no C V^2, and the CLK rise energy at 10 ps (12.1 fJ)
  const double fall = (2.1e-14 * kVdd - (4.5e-10 + 4.0e-10) / 2 * 8e-9 - 1.21e-14) / 1e-12;
  EXPECT_NEAR(power.fall_power.at(0, 1), fall, 1e-12);
  EXPECT_NEAR(fall, 0.0181366, 1e-10);

  // the CLK fall energy (9.4 fJ at 10 ps, 11.8 fJ at 5 ns) would give 0.0155568 and 0.0208366
  EXPECT_GT(std::fabs(power.rise_power.at(1, 1) - 0.0155568), 1e-4);
  EXPECT_GT(std::fabs(power.fall_power.at(0, 1) - 0.0208366), 1e-4);

  ASSERT_EQ(flop->leakage.size(), 8u);
  EXPECT_NEAR(leakage_when(*flop, "!CLK&!D&!Q"), 0.36, 1e-12);
  EXPECT_NEAR(leakage_when(*flop, "CLK&!D&Q"), 0.46, 1e-12);
  EXPECT_NEAR(leakage_when(*flop, "CLK&D&Q"), 0.37, 1e-12);
}

TEST(AssembleFlop, FailedFlopRecordLeavesTheCellOut) {
  CharDir folder("flopfailed");
  std::vector<std::string> left_out;
  LibraryModel library = assemble_gate_and_flop(folder.path(), left_out);
  ASSERT_EQ(library.cells.size(), 1u);
  EXPECT_EQ(library.cells[0].name, kNand);
  ASSERT_EQ(left_out.size(), 1u);
  const std::string& note = left_out[0];
  EXPECT_EQ(note.rfind(kFlop + ":", 0), 0u) << note;
  EXPECT_NE(note.find("failed"), std::string::npos) << note;
  EXPECT_NE(note.find("setup fall at clock slew 5e-09 data slew 5e-09: bracket ends agree"), std::string::npos) << note;
}

TEST(AssembleFlop, MissedClockToQTableLeavesTheCellOut) {
  CharDir folder("qmiss");
  std::vector<std::string> left_out;
  LibraryModel library = assemble_gate_and_flop(folder.path(), left_out);
  ASSERT_EQ(library.cells.size(), 1u);
  ASSERT_EQ(left_out.size(), 1u);
  const std::string& note = left_out[0];
  EXPECT_EQ(note.rfind(kFlop + ":", 0), 0u) << note;
  EXPECT_NE(note.find("CLK fall table miss: 2.91 %"), std::string::npos) << note;
  EXPECT_NE(note.find("slew at slew 2e-09 load 3e-14"), std::string::npos) << note;
}

TEST(AssembleFlop, ClockToQSlewOffTheClockEnergyAxisThrows) {
  CharDir folder("qslew");
  std::vector<std::string> left_out;
  const std::string message =
      test::thrown_message<StoreError>([&] { assemble_gate_and_flop(folder.path(), left_out); });
  EXPECT_NE(message.find(kFlop), std::string::npos) << message;
  EXPECT_NE(message.find("clock-to-Q fall slew 1.2e-09 s is not on the clock_energy axis"), std::string::npos)
      << message;
}

// The clock_energy axis ends one ulp below the 5 ns of the clock-to-Q records
TEST(AssembleFlop, ClockEnergyAxisIsMatchedExactly) {
  CharDir folder("");
  const std::string path = flop_path(folder.path(), "hdll", kFlop);
  std::string text = test::slurp(path);
  const std::string axis = "table clock_energy rise\nclock_slews 9.9999999999999994e-12 5.0000000000000001e-09\n";
  const auto at = text.find(axis);
  ASSERT_NE(at, std::string::npos) << text;
  text.replace(at, axis.size(), "table clock_energy rise\nclock_slews 9.9999999999999994e-12 4.9999999999999993e-09\n");
  test::write_text(path, text);
  std::vector<std::string> left_out;
  const std::string message =
      test::thrown_message<StoreError>([&] { assemble_gate_and_flop(folder.path(), left_out); });
  EXPECT_NE(message.find("clock-to-Q rise slew 5e-09 s is not on the clock_energy axis"), std::string::npos)
      << message;
}

TEST(AssembleFlop, MissingClockHighDataEnergyThrows) {
  CharDir folder("");
  const std::string path = flop_path(folder.path(), "hdll", kFlop);
  std::string text = test::slurp(path);
  const auto at = text.find("table data_energy_clock_high fall");
  ASSERT_NE(at, std::string::npos) << text;
  text.erase(at, text.find("end\n", at) - at);
  test::write_text(path, text);
  std::vector<std::string> left_out;
  const std::string message =
      test::thrown_message<StoreError>([&] { assemble_gate_and_flop(folder.path(), left_out); });
  EXPECT_NE(message.find("data_energy_clock_high"), std::string::npos) << message;
}

TEST(AssembleFlop, DataEnergyOverTheClockSlewsThrows) {
  CharDir folder("");
  const std::string path = flop_path(folder.path(), "hdll", kFlop);
  std::string text = test::slurp(path);
  const std::string axes =
      "table data_energy_clock_high rise\nclock_slews\ndata_slews 9.9999999999999994e-12 5.0000000000000001e-09\n";
  const auto at = text.find(axes);
  ASSERT_NE(at, std::string::npos) << text;
  text.replace(at, axes.size(),
               "table data_energy_clock_high rise\nclock_slews 9.9999999999999994e-12 5.0000000000000001e-09\n"
               "data_slews\n");
  test::write_text(path, text);
  std::vector<std::string> left_out;
  const std::string message =
      test::thrown_message<StoreError>([&] { assemble_gate_and_flop(folder.path(), left_out); });
  EXPECT_NE(message.find("table data_energy_clock_high rise must run over the data slews alone"), std::string::npos)
      << message;
}

TEST(AssembleFlop, MissingFlopRecordThrows) {
  CharDir folder("");
  const std::string gone = flop_path(folder.path(), "hdll", kFlop);
  ASSERT_TRUE(fs::remove(gone)) << gone;
  std::vector<std::string> left_out;
  const std::string message =
      test::thrown_message<StoreError>([&] { assemble_gate_and_flop(folder.path(), left_out); });
  EXPECT_NE(message.find(gone), std::string::npos) << message;
}
