// ----------------------------------------------------------------------
// test_table.cpp: NLDM table shape checks and bilinear lookup
// ----------------------------------------------------------------------
#include <cmath>
#include <limits>
#include <string>

#include <gtest/gtest.h>

#include "liberty/table.hpp"

using namespace olct;

namespace {

// z = a + b x + c y + d x y: bilinear interpolation reproduces it exactly
double plane(double x, double y) { return 0.125 + 2.5 * x - 0.75 * y + 4.0 * x * y; }

// 3 x 4 table with uneven spacing and all corner values distinct
Table plane_table() {
  Table t;
  t.index_1 = {0.01, 0.05, 0.3};
  t.index_2 = {0.001, 0.004, 0.02, 0.1};
  for (double x : t.index_1)
    for (double y : t.index_2) t.values.push_back(plane(x, y));
  return t;
}

std::string lookup_error(const Table& t, double slew, double load) {
  try {
    t.lookup(slew, load);
  } catch (const LookupError& e) {
    return e.what();
  }
  ADD_FAILURE() << "no LookupError for (" << slew << ", " << load << ")";
  return "";
}

}  // namespace

TEST(TableShape, PlaneTableIsValid) { EXPECT_NO_THROW(plane_table().check_shape()); }

TEST(TableShape, WrongValueCountRefused) {
  Table t = plane_table();
  t.values.pop_back();
  EXPECT_THROW(t.check_shape(), TableShapeError);
  t = plane_table();
  t.values.push_back(1.0);
  EXPECT_THROW(t.check_shape(), TableShapeError);
}

TEST(TableShape, AxisNotStrictlyIncreasingRefused) {
  Table t = plane_table();
  t.index_1 = {0.01, 0.3, 0.05};
  EXPECT_THROW(t.check_shape(), TableShapeError);
  t = plane_table();
  t.index_2 = {0.001, 0.004, 0.004, 0.1};  // repeated point
  EXPECT_THROW(t.check_shape(), TableShapeError);
}

TEST(TableShape, AxisWithFewerThanTwoPointsRefused) {
  Table t;
  t.index_1 = {0.1};
  t.index_2 = {0.1, 0.2};
  t.values = {1, 2};
  EXPECT_THROW(t.check_shape(), TableShapeError);
  t.index_1 = {0.1, 0.2};
  t.index_2 = {};
  t.values = {};
  EXPECT_THROW(t.check_shape(), TableShapeError);
  t.index_2 = {0.1};
  t.values = {1, 2};
  EXPECT_THROW(t.check_shape(), TableShapeError);
}

TEST(TableShape, NonFiniteRefused) {
  Table t = plane_table();
  t.values[5] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(t.check_shape(), TableShapeError);
  t = plane_table();
  t.index_2.back() = std::numeric_limits<double>::infinity();
  EXPECT_THROW(t.check_shape(), TableShapeError);
}

TEST(TableShape, ShapeErrorIsALookupError) {
  Table t = plane_table();
  t.values.clear();
  EXPECT_THROW(t.lookup(0.1, 0.01), LookupError);
}

// ----------------------------------------------------------------------
// 1-D tables
// ----------------------------------------------------------------------

namespace {

Table slew_table() {
  Table t;
  t.index_1 = {0.01, 0.2236, 5.0};
  t.values  = {0.0031, 0.0029, 0.0044};
  return t;
}

}  // namespace

TEST(TableShape, OneDimensionalTableIsValid) {
  const Table t = slew_table();
  EXPECT_NO_THROW(t.check_shape());
  EXPECT_TRUE(t.one_dimensional());
  EXPECT_EQ(t.at(0, 0), 0.0031);
  EXPECT_EQ(t.at(1, 0), 0.0029);
  EXPECT_EQ(t.at(2, 0), 0.0044);
}

TEST(TableShape, OneDimensionalWrongValueCountRefused) {
  Table t = slew_table();
  t.values.pop_back();
  EXPECT_THROW(t.check_shape(), TableShapeError);
  t = slew_table();
  t.values.push_back(0.005);
  EXPECT_THROW(t.check_shape(), TableShapeError);

  // index_1 times a missing index_2 of two points
  t = slew_table();
  t.values.insert(t.values.end(), {0.1, 0.2, 0.3});
  EXPECT_THROW(t.check_shape(), TableShapeError);
}

TEST(TableShape, OneDimensionalAxisChecked) {
  Table t = slew_table();
  t.index_1 = {0.01, 5.0, 0.2236};
  EXPECT_THROW(t.check_shape(), TableShapeError);
  t = slew_table();
  t.index_1 = {0.01};
  t.values = {0.0031};
  EXPECT_THROW(t.check_shape(), TableShapeError);
  t = slew_table();
  t.values[1] = std::numeric_limits<double>::infinity();
  EXPECT_THROW(t.check_shape(), TableShapeError);
}

TEST(TableLookup, OneDimensionalTableIsNeverLookedUp) {
  const Table t = slew_table();
  EXPECT_THROW(t.lookup(0.2236, 0.0), LookupError);
  EXPECT_THROW(t.lookup(0.1, 0.01), LookupError);
  const std::string message = lookup_error(t, 0.1, 0.01);
  EXPECT_NE(message.find("1-D"), std::string::npos) << message;
}

TEST(TableLookup, OnGridPointsGivesTheValues) {
  const Table t = plane_table();
  for (std::size_t i = 0; i < t.index_1.size(); ++i)
    for (std::size_t j = 0; j < t.index_2.size(); ++j)
      EXPECT_EQ(t.lookup(t.index_1[i], t.index_2[j]), t.at(i, j)) << i << "," << j;
}

TEST(TableLookup, OffGridInBothAxesIsExactOnBilinearSurface) {
  const Table t = plane_table();
  for (double x : {0.02, 0.049, 0.123, 0.2999})
    for (double y : {0.0015, 0.0039, 0.011, 0.07})
      EXPECT_NEAR(t.lookup(x, y), plane(x, y), 1e-12) << x << "," << y;
}

TEST(TableLookup, LastIntervalOfEachAxis) {
  const Table t = plane_table();
  EXPECT_NEAR(t.lookup(0.2, 0.002), plane(0.2, 0.002), 1e-12);   // last slew interval
  EXPECT_NEAR(t.lookup(0.02, 0.06), plane(0.02, 0.06), 1e-12);   // last load interval
  EXPECT_NEAR(t.lookup(0.25, 0.09), plane(0.25, 0.09), 1e-12);   // both
  EXPECT_NEAR(t.lookup(0.3, 0.1), plane(0.3, 0.1), 1e-12);       // far corner
}

TEST(TableLookup, MatchesHandComputedBilinear) {
  // A table whose values are not a bilinear surface: check against a hand value
  Table t;
  t.index_1 = {0.0, 1.0};
  t.index_2 = {0.0, 2.0};
  t.values = {1.0, 3.0,    // slew 0: load 0, 2
              5.0, 11.0};  // slew 1
  EXPECT_NEAR(t.lookup(0.5, 1.0), 0.25 * (1 + 3 + 5 + 11), 1e-12);
  EXPECT_NEAR(t.lookup(0.25, 0.5), 0.75 * 0.75 * 1 + 0.75 * 0.25 * 3 + 0.25 * 0.75 * 5 + 0.25 * 0.25 * 11, 1e-12);
}

TEST(TableLookup, EndsAllowRelativeTolerance) {
  const Table t = plane_table();
  EXPECT_NEAR(t.lookup(0.3 * (1 + 5e-13), 0.1), plane(0.3, 0.1), 1e-12);
  EXPECT_NEAR(t.lookup(0.01, 0.001 * (1 - 5e-13)), plane(0.01, 0.001), 1e-12);
  EXPECT_THROW(t.lookup(0.3 * (1 + 1e-9), 0.1), LookupError);
}

TEST(TableLookup, OutOfRangeRefusedOnEachSide) {
  const Table t = plane_table();
  const std::string low_slew = lookup_error(t, 0.005, 0.01);
  EXPECT_NE(low_slew.find("0.005"), std::string::npos) << low_slew;
  EXPECT_NE(low_slew.find("[0.01, 0.3]"), std::string::npos) << low_slew;
  const std::string high_slew = lookup_error(t, 0.31, 0.01);
  EXPECT_NE(high_slew.find("0.31"), std::string::npos) << high_slew;
  const std::string low_load = lookup_error(t, 0.1, 0.0005);
  EXPECT_NE(low_load.find("0.0005"), std::string::npos) << low_load;
  EXPECT_NE(low_load.find("[0.001, 0.1]"), std::string::npos) << low_load;
  const std::string high_load = lookup_error(t, 0.1, 0.2);
  EXPECT_NE(high_load.find("0.2"), std::string::npos) << high_load;
  lookup_error(t, std::numeric_limits<double>::quiet_NaN(), 0.01);
}
