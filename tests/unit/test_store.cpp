// ----------------------------------------------------------------------
// test_store.cpp: raw table record write and read
// ----------------------------------------------------------------------
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "char/store.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const std::string& line : lines) text += line + "\n";
  return text;
}

// 3 x 2 grid with every grid point, two middles, and values that need all 17 digits
TableRecord clkbuf_record() {
  TableRecord record;
  record.cell = "sky130_fd_sc_hd__clkbuf_2";
  record.edge = "rise";
  record.input_edge = "rise";
  record.corner = "ss_n40C_1v44";
  record.status = "pass";
  record.detail = "slew at slew 8.156e-11 load 5e-16";
  record.worst_percent = 2.1847;
  record.slews = {5e-12, 1e-9 / 3, 5e-9};
  record.loads = {0.5e-15, 2e-13 / 7};
  for (double slew : record.slews)
    for (double load : record.loads)
      record.samples[{slew, load}] = Sample{20e-12 + 0.3 * slew + 2e3 * load, 0.7 * slew + 4e3 * load,
                                            1.44 * load + 7e-15 / 3, 1e-9 + 10 * slew};
  record.samples[{0.5 * (record.slews[0] + record.slews[1]), record.loads[0]}] =
      Sample{1e-10 / 3, 2e-10 / 3, 2e-15 / 3, 4e-9 / 3};
  record.samples[{record.slews[0], 0.5 * (record.loads[0] + record.loads[1])}] =
      Sample{4e-11 / 3, 5e-11 / 3, 1e-14 / 3, 1.1e-9 / 3};
  record.pin_capacitance = 9.81e-15 / 3;
  record.pin_slew = 1.5811388300841892e-10;
  record.pin_load = 2.12e-14;
  record.runs = 10;
  record.passes = 9;
  return record;
}

void expect_same(const TableRecord& read, const TableRecord& written) {
  EXPECT_EQ(read.cell, written.cell);
  EXPECT_EQ(read.edge, written.edge);
  EXPECT_EQ(read.input_edge, written.input_edge);
  EXPECT_EQ(read.corner, written.corner);
  EXPECT_EQ(read.status, written.status);
  EXPECT_EQ(read.detail, written.detail);
  EXPECT_EQ(read.worst_percent, written.worst_percent);
  EXPECT_EQ(read.slews, written.slews);
  EXPECT_EQ(read.loads, written.loads);
  ASSERT_EQ(read.samples.size(), written.samples.size());
  for (const auto& [point, sample] : written.samples) {
    auto found = read.samples.find(point);
    ASSERT_NE(found, read.samples.end()) << point.first << " " << point.second;
    EXPECT_EQ(found->second.delay, sample.delay);
    EXPECT_EQ(found->second.slew, sample.slew);
    EXPECT_EQ(found->second.charge, sample.charge);
    EXPECT_EQ(found->second.window, sample.window);
  }
  EXPECT_EQ(read.pin_capacitance, written.pin_capacitance);
  EXPECT_EQ(read.pin_slew, written.pin_slew);
  EXPECT_EQ(read.pin_load, written.pin_load);
  EXPECT_EQ(read.runs, written.runs);
  EXPECT_EQ(read.passes, written.passes);
}

// Writes the text as a record file and reports whether reading it is refused
bool refused(const TempDir& folder, const std::string& text) {
  const std::string path = folder.file("edited.rise.tsv");
  write_text(path, text);
  try {
    read_record(path);
  } catch (const StoreError& error) {
    EXPECT_NE(std::string(error.what()).find(path), std::string::npos) << error.what();
    return true;
  }
  return false;
}

std::string written_text(const TempDir& folder, const TableRecord& record) {
  const std::string path = folder.file("written.rise.tsv");
  write_record(record, path);
  return slurp(path);
}

// Replaces the first line that starts with `key` followed by a space
std::string with_line(const std::string& text, const std::string& key, const std::string& replacement) {
  std::vector<std::string> lines = lines_of(text), kept;
  bool replaced = false;
  for (const std::string& line : lines) {
    if (!replaced && line.rfind(key + " ", 0) == 0) {
      replaced = true;
      if (!replacement.empty()) kept.push_back(replacement);
      continue;
    }
    kept.push_back(line);
  }
  EXPECT_TRUE(replaced) << "no " << key << " line";
  return joined(kept);
}

}  // namespace

// ----------------------------------------------------------------------
// Round trip
// ----------------------------------------------------------------------

TEST(RecordStore, WrittenRecordReadsBackEqual) {
  TempDir folder;
  const TableRecord record = clkbuf_record();
  const std::string path = folder.file("hd/sky130_fd_sc_hd__clkbuf_2.rise.tsv");
  write_record(record, path);
  expect_same(read_record(path), record);
}

TEST(RecordStore, EmptyDetailReadsBackEmpty) {
  TempDir folder;
  TableRecord record = clkbuf_record();
  record.detail.clear();
  const std::string path = folder.file("record.tsv");
  write_record(record, path);
  EXPECT_EQ(read_record(path).detail, "");
}

TEST(RecordStore, FailedRecordWithoutGridReads) {
  TempDir folder;
  TableRecord record;
  record.cell = "sky130_fd_sc_hd__clkbuf_2";
  record.edge = "fall";
  record.input_edge = "fall";
  record.corner = "ss_n40C_1v44";
  record.status = "failed";
  record.detail = "ngspice exit 1";
  record.runs = 1;
  const std::string path = folder.file("record.tsv");
  write_record(record, path);
  expect_same(read_record(path), record);
}

TEST(RecordStore, PathNamesKitCellPinAndEdge) {
  EXPECT_EQ(record_path("build/char", "hd", "sky130_fd_sc_hd__clkbuf_2", "A", "rise"),
            "build/char/hd/sky130_fd_sc_hd__clkbuf_2.A.rise.tsv");
}

// ----------------------------------------------------------------------
// Damaged files
// ----------------------------------------------------------------------

TEST(RecordStore, MissingFileThrows) {
  TempDir folder;
  EXPECT_THROW(read_record(folder.file("absent.rise.tsv")), StoreError);
}

TEST(RecordStore, EmptyFileThrows) {
  TempDir folder;
  EXPECT_TRUE(refused(folder, ""));
}

// Every cut before the final newline loses the end line
TEST(RecordStore, FileCutShortThrows) {
  TempDir folder;
  const std::string text = written_text(folder, clkbuf_record());
  ASSERT_EQ(text.substr(text.size() - 4), "end\n");
  for (std::size_t length = 0; length + 1 < text.size(); ++length)
    EXPECT_TRUE(refused(folder, text.substr(0, length))) << "cut at " << length;
  EXPECT_FALSE(refused(folder, text.substr(0, text.size() - 1)));
}

TEST(RecordStore, GarbledNumberThrows) {
  TempDir folder;
  const TableRecord record = clkbuf_record();
  const std::string text = written_text(folder, record);
  for (const auto& [key, line] : std::vector<std::pair<std::string, std::string>>{
           {"point", "point 5e-12 5e-16 2.1x3e-11 4.5e-12 3.1e-15 1.05e-9"},
           {"point", "point 5e-12 5e-16 nan 4.5e-12 3.1e-15 1.05e-9"},
           {"point", "point 5e-12 5e-16 2.1e-11 4.5e-12 3.1fC 1.05e-9"},
           {"point", "point 5e-12 5e-16 2.1e-11 4.5e-12 3.1e-15 1.05e-9s"},
           {"slews", "slews 5e-12 3.3333333333333335e-10 5e-9ps"},
           {"loads", "loads 5e-16 inf"},
           {"pin_capacitance", "pin_capacitance 3.27e-15 1.58e-10 2,12e-14"},
           {"worst_percent", "worst_percent 2.18%"},
           {"runs", "runs ten"}})
    EXPECT_TRUE(refused(folder, with_line(text, key, line))) << line;
}

TEST(RecordStore, WrongNumberCountThrows) {
  TempDir folder;
  const std::string text = written_text(folder, clkbuf_record());
  EXPECT_TRUE(refused(folder, with_line(text, "point", "point 5e-12 5e-16 2.1e-11")));
  EXPECT_TRUE(refused(folder, with_line(text, "point", "point 5e-12 5e-16 2.1e-11 4.5e-12")));
  EXPECT_TRUE(refused(folder, with_line(text, "point", "point 5e-12 5e-16 2.1e-11 4.5e-12 3.1e-15")));
  EXPECT_TRUE(refused(folder, with_line(text, "point", "point 5e-12 5e-16 2.1e-11 4.5e-12 3.1e-15 1.05e-9 1e-12")));
  EXPECT_TRUE(refused(folder, with_line(text, "pin_capacitance", "pin_capacitance 3.27e-15 1.58e-10")));
}

TEST(RecordStore, MissingFieldThrows) {
  TempDir folder;
  const std::string text = written_text(folder, clkbuf_record());
  for (const char* key : {"cell", "edge", "input_edge", "corner", "status", "worst_percent", "detail", "runs", "passes",
                          "pin_capacitance", "slews", "loads"})
    EXPECT_TRUE(refused(folder, with_line(text, key, ""))) << key;
}

TEST(RecordStore, GridPointWithoutSampleThrows) {
  TempDir folder;
  const TableRecord record = clkbuf_record();
  for (const PointKey& corner : {PointKey{record.slews.front(), record.loads.front()},
                                 PointKey{record.slews.back(), record.loads.back()}}) {
    TableRecord holed = record;
    holed.samples.erase(corner);
    EXPECT_TRUE(refused(folder, written_text(folder, holed))) << corner.first << " " << corner.second;
  }
}

TEST(RecordStore, UnknownStatusThrows) {
  TempDir folder;
  const std::string text = written_text(folder, clkbuf_record());
  EXPECT_TRUE(refused(folder, with_line(text, "status", "status passed")));
  EXPECT_TRUE(refused(folder, with_line(text, "status", "status")));
}

TEST(RecordStore, RepeatedFieldThrowsInBothOrders) {
  TempDir folder;
  const std::string text = written_text(folder, clkbuf_record());
  EXPECT_TRUE(refused(folder, with_line(text, "corner", "corner ss_n40C_1v44\ncorner tt_025C_1v80")));
  EXPECT_TRUE(refused(folder, with_line(text, "corner", "corner tt_025C_1v80\ncorner ss_n40C_1v44")));
}

TEST(RecordStore, UnknownLineThrows) {
  TempDir folder;
  const std::string text = written_text(folder, clkbuf_record());
  EXPECT_TRUE(refused(folder, with_line(text, "runs", "runs 10\ntemperature -40")));
}

TEST(RecordStore, TextAfterEndThrows) {
  TempDir folder;
  EXPECT_TRUE(
      refused(folder, written_text(folder, clkbuf_record()) + "point 5e-12 5e-16 2.1e-11 4.5e-12 3.1e-15 1.05e-9\n"));
}

// A point line from before the supply charge was measured
TEST(RecordStore, FourNumberPointNamesFileAndLine) {
  TempDir folder;
  const std::string text = written_text(folder, clkbuf_record());
  const std::string edited = with_line(text, "point", "point 5e-12 5e-16 2.1e-11 4.5e-12");
  std::size_t line = 1;
  for (const std::string& row : lines_of(edited)) {
    if (row == "point 5e-12 5e-16 2.1e-11 4.5e-12") break;
    ++line;
  }
  const std::string path = folder.file("old.rise.tsv");
  write_text(path, edited);
  const std::string message = thrown_message<StoreError>([&] { read_record(path); });
  EXPECT_TRUE(contains(message, fmt::format("{}:{}:", path, line))) << message;
}

TEST(RecordStore, GarbledChargeNamesFileAndLine) {
  TempDir folder;
  const std::string text = written_text(folder, clkbuf_record());
  const std::string edited = with_line(text, "point", "point 5e-12 5e-16 2.1e-11 4.5e-12 3.1e-1.5 1.05e-9");
  std::size_t line = 1;
  for (const std::string& row : lines_of(edited)) {
    if (row.find("3.1e-1.5") != std::string::npos) break;
    ++line;
  }
  const std::string path = folder.file("garbled.rise.tsv");
  write_text(path, edited);
  const std::string message = thrown_message<StoreError>([&] { read_record(path); });
  EXPECT_TRUE(contains(message, fmt::format("{}:{}:", path, line))) << message;
  EXPECT_TRUE(contains(message, "3.1e-1.5")) << message;
}

TEST(RecordStore, RepeatedPointThrows) {
  TempDir folder;
  const std::string text = written_text(folder, clkbuf_record());
  EXPECT_TRUE(refused(folder, with_line(text, "point",
                                        "point 5e-12 5e-16 2.1e-11 4.5e-12 3.1e-15 1.05e-9\n"
                                        "point 5e-12 5e-16 2.2e-11 4.6e-12 3.2e-15 1.05e-9")));
}
