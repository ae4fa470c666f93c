// ----------------------------------------------------------------------
// test_measure.cpp: ngspice log parsing tests
// ----------------------------------------------------------------------
#include <string>

#include <gtest/gtest.h>

#include "spice/measure.hpp"

using namespace olct;

namespace {

// Log lines below were printed by ngspice-45 -b on an RC deck
const std::string kHead =
    "\n"
    "Note: No compatibility mode selected!\n"
    "\n"
    "\n"
    "Circuit: * rc meas shapes\n"
    "\n"
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    "\n"
    "Using SPARSE 1.3 as Direct Linear Solver\n"
    "\n"
    "No. of Data Rows : 5014\n";

const std::string kDelay = "d_0                 =  7.344776e-11 targ=  1.123448e-09 trig=  1.050000e-09\n";
const std::string kSlew  = "s_0                 =  1.444012e-10 targ=  1.215077e-09 trig=  1.070676e-09\n";
const std::string kCharge = "q_0                 =  -1.80000e-13 from=  0.00000e+00 to=  5.00000e-09\n";
const std::string kFailedError = "Error: measure  d_1  trig(TRIG) : out of interval\n";
const std::string kFailedEcho =
    " meas tran d_1 trig v(in) val=0.9 fall=1 targ v(out) val=0.9 fall=1 failed!\n";
const std::string kTail = "ngspice-45 done\n";

const std::string kGood = kHead + kDelay + kSlew + "\n" + kCharge + kTail;

bool fails(const std::string& text, const std::string& name) {
  try {
    require_measure(parse_log(text), name, "rc.sp");
  } catch (const MeasureError& error) {
    EXPECT_NE(std::string(error.what()).find("rc.sp"), std::string::npos) << error.what();
    return true;
  }
  return false;
}

}  // namespace

// ----------------------------------------------------------------------
// Good runs
// ----------------------------------------------------------------------

TEST(MeasureLog, GoodValuesParse) {
  MeasureLog log = parse_log(kGood);
  EXPECT_DOUBLE_EQ(require_measure(log, "d_0", "rc.sp"), 7.344776e-11);
  EXPECT_DOUBLE_EQ(require_measure(log, "s_0", "rc.sp"), 1.444012e-10);
  EXPECT_DOUBLE_EQ(require_measure(log, "q_0", "rc.sp"), -1.8e-13);
  EXPECT_TRUE(log.errors.empty());
  EXPECT_TRUE(log.failed.empty());
}

TEST(MeasureLog, WarningDoesNotVoidTheRun) {
  const std::string text =
      kGood + "Warning from checkvalid: vector nosuch is not available or has zero length.\n";
  EXPECT_DOUBLE_EQ(require_measure(parse_log(text), "d_0", "rc.sp"), 7.344776e-11);
}

TEST(MeasureLog, HeaderLinesAreNoValues) {
  MeasureLog log = parse_log(kHead);
  EXPECT_TRUE(log.values.empty());
  EXPECT_TRUE(log.garbled.empty());
}

// ----------------------------------------------------------------------
// Bad values
// ----------------------------------------------------------------------

TEST(MeasureLog, GarbledValueFails) {
  EXPECT_TRUE(fails(kHead + "d_0                 =  1.2x3e-10 targ=  1.123448e-09 trig=  1.050000e-09\n", "d_0"));
  EXPECT_TRUE(fails(kHead + "d_0 = 7.344776e-11s\n", "d_0"));
  EXPECT_TRUE(fails(kHead + "d_0 = nan\n", "d_0"));
  EXPECT_TRUE(fails(kHead + "d_0 = inf\n", "d_0"));
}

TEST(MeasureLog, HexValueFails) {
  EXPECT_TRUE(fails(kHead + "d_0                 =  0x10 targ=  1.123448e-09 trig=  1.050000e-09\n", "d_0"));
  EXPECT_TRUE(fails(kHead + "d_0 = 0X1p-4\n", "d_0"));
}

TEST(MeasureLog, ValueCutShortFails) { EXPECT_TRUE(fails(kHead + "d_0                 =\n", "d_0")); }

TEST(MeasureLog, FailedMeasureFails) {
  const std::string text = kHead + kDelay + "\n" + kFailedError + kFailedEcho + "\n" + kCharge + kTail;
  EXPECT_TRUE(fails(text, "d_1"));
  EXPECT_FALSE(fails(text, "d_0"));
}

TEST(MeasureLog, EitherFailureLineAloneFails) {
  EXPECT_TRUE(fails(kHead + kDelay + kFailedError, "d_1"));
  EXPECT_TRUE(fails(kHead + kDelay + kFailedEcho, "d_1"));
  EXPECT_TRUE(fails(kHead + kDelay + " .meas tran d_1 trig v(in) val=0.9 fall=1 targ v(out) val=0.9 fall=1 failed!\n",
                    "d_1"));
}

TEST(MeasureLog, MissingNameFails) {
  EXPECT_TRUE(fails(kGood, "d_1"));
  EXPECT_TRUE(fails(kGood, "D_0"));
}

TEST(MeasureLog, RepeatedNameFailsInBothOrders) {
  const std::string other = "d_0                 =  9.100000e-11 targ=  1.141000e-09 trig=  1.050000e-09\n";
  EXPECT_TRUE(fails(kHead + kDelay + other, "d_0"));
  EXPECT_TRUE(fails(kHead + other + kDelay, "d_0"));
  EXPECT_TRUE(fails(kHead + kDelay + kDelay, "d_0"));
}

// ----------------------------------------------------------------------
// Run errors
// ----------------------------------------------------------------------

TEST(MeasureLog, RunErrorFailsEveryMeasure) {
  const std::string text = kGood +
                           "doAnalyses: TRAN:  Timestep too small; time = 1.0502e-09, timestep = 1.25e-22: "
                           "trouble with node \"out\"\n"
                           "tran simulation(s) aborted\n";
  for (const char* name : {"d_0", "s_0", "q_0"}) EXPECT_TRUE(fails(text, name)) << name;
}

TEST(MeasureLog, UnknownSubcircuitFails) {
  const std::string text =
      "Error: unknown subckt: xdut in out nosuch_cell\n"
      "    in line no. 5 from file bad.sp\n"
      "    Simulation interrupted due to error!\n"
      "\n" +
      kHead + kDelay;
  MeasureLog log = parse_log(text);
  EXPECT_FALSE(log.errors.empty());
  EXPECT_TRUE(fails(text, "d_0"));
}

TEST(MeasureLog, MissingIncludeFails) {
  const std::string text = kDelay +
                           "Error: Could not find include file /tmp/models/missing.spice\n"
                           "    While reading inc.sp\n"
                           "\n"
                           "ERROR: fatal error in ngspice, exit(1)\n";
  EXPECT_TRUE(fails(text, "d_0"));
}

TEST(MeasureLog, EmptyLogFails) {
  EXPECT_TRUE(fails("", "d_0"));
  EXPECT_TRUE(fails("\n\n", "d_0"));
}
