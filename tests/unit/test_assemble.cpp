// ----------------------------------------------------------------------
// test_assemble.cpp: library assembly from table records
// ----------------------------------------------------------------------
#include <unistd.h>

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "char/driver.hpp"
#include "char/library.hpp"

namespace fs = std::filesystem;
using namespace olct;

namespace {

const std::string kCases = std::string(OLCT_SOURCE_DIR) + "/tests/cases/assemble";
const std::string kBuffer = "assemble__buf_1";
const std::string kInverter = "assemble__inv_1";

// ----------------------------------------------------------------------
// Corner and kit
// ----------------------------------------------------------------------

Corner low_corner() {
  KitHeader header;
  header.time_unit                     = "1ns";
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
  kit.drivers = {{kBuffer, "A", "X", "A"}, {kInverter, "A", "Y", "!A"}};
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
