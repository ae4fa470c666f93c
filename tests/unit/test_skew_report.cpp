// ----------------------------------------------------------------------
// test_skew_report.cpp: both root edges and high time in the report
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "netlist/case.hpp"
#include "report/skew_report.hpp"
#include "support.hpp"
#include "timing/propagate.hpp"

using namespace olct;
using namespace olct::test;

namespace {

ClockSettings clock_of(double period, double duty) {
  ClockSettings clock;
  clock.root_port = "clk";
  clock.root_slew = 200e-12;
  clock.period = period;
  clock.duty = duty;
  return clock;
}

// A rising-edge flop's clock pin after both root edges
SinkTiming sink_of(const std::string& name, const SinkEdge& after_rise, const SinkEdge& after_fall,
                   const ClockSettings& clock) {
  SinkTiming sink;
  sink.instance = name;
  sink.cell = "sky130_fd_sc_hd__dfxtp_1";
  sink.pin = "CLK";
  sink.capture_edge = "rise";
  sink.after_rise = after_rise;
  sink.after_fall = after_fall;
  assign_capture(sink, clock.period, clock.duty);
  return sink;
}

// Delays in seconds, slews of 80 ps after the root rise and 70 ps after the fall
SinkTiming plain(const std::string& name, double rise_delay, double fall_delay, const ClockSettings& clock) {
  return sink_of(name, {"rise", rise_delay, 80e-12}, {"fall", fall_delay, 70e-12}, clock);
}

SinkTiming inverted(const std::string& name, double rise_delay, double fall_delay, const ClockSettings& clock) {
  return sink_of(name, {"fall", rise_delay, 80e-12}, {"rise", fall_delay, 70e-12}, clock);
}

KitTiming kit_of(const std::string& name, const std::vector<SinkTiming>& sinks) {
  KitTiming kit;
  kit.kit = name;
  kit.sinks = sinks;
  kit.summary = summarise_skew(sinks);
  return kit;
}

ReportHeader header_of(const ClockSettings& clock) {
  ReportHeader header;
  header.case_folder = "tests/cases/tree_h16";
  header.corner = "ss_n40C_1v44";
  header.command = "olclocktree time tests/cases/tree_h16";
  header.rc_check = "RC check PASS";
  header.clock = clock;
  return header;
}

}  // namespace

// ----------------------------------------------------------------------
// High time by hand
// ----------------------------------------------------------------------

// The root is high for 2500 ps and the pin falls 20 ps later than it rises
// after its root edge. The inverted form would give 2480 ps.
TEST(HighTime, NonInvertedSink) {
  ClockSettings clock = clock_of(5e-9, 0.5);
  EXPECT_NEAR(sink_high_time(plain("ff_a", 300e-12, 320e-12, clock), clock), 2520e-12, 1e-18);
}

// The pin rises at 2500 + 290 ps and falls at 5000 + 330 ps. The
// non-inverted form would give 2460 ps.
TEST(HighTime, InvertedSink) {
  ClockSettings clock = clock_of(5e-9, 0.5);
  EXPECT_NEAR(sink_high_time(inverted("ff_b", 330e-12, 290e-12, clock), clock), 2540e-12, 1e-18);
}

// At duty 0.4 the root is high for 2000 ps and low for 3000 ps. Swapping
// duty and 1 - duty would give 3020 and 2040 ps.
TEST(HighTime, DutyOtherThanHalf) {
  ClockSettings clock = clock_of(5e-9, 0.4);
  EXPECT_NEAR(sink_high_time(plain("ff_a", 300e-12, 320e-12, clock), clock), 2020e-12, 1e-18);
  EXPECT_NEAR(sink_high_time(inverted("ff_b", 330e-12, 290e-12, clock), clock), 3040e-12, 1e-18);
}

// ----------------------------------------------------------------------
// Refusals
// ----------------------------------------------------------------------

// 2.5 ns is exactly period times duty, so these high times are exactly 0
TEST(HighTime, PulseSwallowedByTheTreeIsRefused) {
  ClockSettings clock = clock_of(5e-9, 0.5);
  std::string message =
      thrown_message<TimingError>([&] { sink_high_time(plain("ff_a", 2.5e-9, 0, clock), clock); });
  EXPECT_TRUE(contains(message, "sink ff_a:CLK has a high time of 0.00 ps at its clock pin, not above 0")) << message;
  message = thrown_message<TimingError>([&] { sink_high_time(inverted("ff_b", 0, 2.5e-9, clock), clock); });
  EXPECT_TRUE(contains(message, "sink ff_b:CLK has a high time of 0.00 ps")) << message;
  message = thrown_message<TimingError>([&] { sink_high_time(plain("ff_c", 2.6e-9, 0, clock), clock); });
  EXPECT_TRUE(contains(message, "sink ff_c:CLK has a high time of -100.00 ps")) << message;

  EXPECT_NEAR(sink_high_time(plain("ff_a", 2.499e-9, 0, clock), clock), 1e-12, 1e-18);
  EXPECT_NEAR(sink_high_time(inverted("ff_b", 0, 2.499e-9, clock), clock), 1e-12, 1e-18);
}

TEST(HighTime, LowPhaseSwallowedByTheTreeIsRefused) {
  ClockSettings clock = clock_of(5e-9, 0.5);
  std::string message =
      thrown_message<TimingError>([&] { sink_high_time(plain("ff_a", 0, 2.5e-9, clock), clock); });
  EXPECT_TRUE(contains(message, "sink ff_a:CLK has a high time of 5000.00 ps at its clock pin, not below the period"))
      << message;
  message = thrown_message<TimingError>([&] { sink_high_time(inverted("ff_b", 2.5e-9, 0, clock), clock); });
  EXPECT_TRUE(contains(message, "sink ff_b:CLK")) << message;

  EXPECT_NEAR(sink_high_time(plain("ff_a", 0, 2.499e-9, clock), clock), 4999e-12, 1e-18);
}

TEST(HighTime, PinEdgesThatAreNotOppositeAreRefused) {
  ClockSettings clock = clock_of(5e-9, 0.5);
  SinkTiming sink;
  sink.instance = "ff_a";
  sink.pin = "CLK";
  sink.after_rise = {"rise", 300e-12, 80e-12};
  sink.after_fall = {"rise", 320e-12, 70e-12};
  std::string message = thrown_message<TimingError>([&] { sink_high_time(sink, clock); });
  EXPECT_TRUE(contains(message, "sink ff_a:CLK sees rise after the rising root edge and rise after the falling one"))
      << message;
  sink.after_fall.pin_edge = "";
  EXPECT_THROW(sink_high_time(sink, clock), TimingError);
  sink.after_fall.pin_edge = "Fall";
  EXPECT_THROW(sink_high_time(sink, clock), TimingError);
}

TEST(HighTime, ClockWithoutAPulseIsRefused) {
  ClockSettings good = clock_of(5e-9, 0.5);
  SinkTiming sink = plain("ff_a", 300e-12, 320e-12, good);
  const double nan = std::numeric_limits<double>::quiet_NaN();
  for (const ClockSettings& clock : {clock_of(0, 0.5), clock_of(-5e-9, 0.5), clock_of(nan, 0.5), clock_of(5e-9, 0),
                                     clock_of(5e-9, 1), clock_of(5e-9, nan)}) {
    std::string message = thrown_message<TimingError>([&] { sink_high_time(sink, clock); });
    EXPECT_TRUE(contains(message, "give no clock pulse, so sink ff_a:CLK has no high time"))
        << clock.period << " " << clock.duty << ": " << message;
  }
}

TEST(HighTime, NanDelayIsRefused) {
  ClockSettings clock = clock_of(5e-9, 0.5);
  SinkTiming sink = plain("ff_a", 300e-12, 320e-12, clock);
  sink.after_fall.delay = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(sink_high_time(sink, clock), TimingError);
  sink.after_fall.delay = std::numeric_limits<double>::infinity();
  EXPECT_THROW(sink_high_time(sink, clock), TimingError);
}

// ----------------------------------------------------------------------
// Least and greatest
// ----------------------------------------------------------------------

TEST(HighTimeRange, UnequalInBothOrders) {
  HighTimeRange range = high_time_range({2.4e-9, 2.6e-9});
  EXPECT_EQ(range.least, 0u);
  EXPECT_EQ(range.greatest, 1u);
  range = high_time_range({2.6e-9, 2.4e-9});
  EXPECT_EQ(range.least, 1u);
  EXPECT_EQ(range.greatest, 0u);
  range = high_time_range({2.5e-9, 2.4e-9, 2.6e-9});
  EXPECT_EQ(range.least, 1u);
  EXPECT_EQ(range.greatest, 2u);
}

TEST(HighTimeRange, TiesGoToTheFirstSink) {
  HighTimeRange range = high_time_range({2.5e-9, 2.5e-9});
  EXPECT_EQ(range.least, 0u);
  EXPECT_EQ(range.greatest, 0u);
  range = high_time_range({2.5e-9, 2.4e-9, 2.6e-9, 2.4e-9, 2.6e-9});
  EXPECT_EQ(range.least, 1u);
  EXPECT_EQ(range.greatest, 2u);
}

TEST(HighTimeRange, NoSinksIsRefused) { EXPECT_THROW(high_time_range({}), TimingError); }

// ----------------------------------------------------------------------
// skew.rpt
// ----------------------------------------------------------------------

TEST(SkewReport, RowHoldsBothRootEdges) {
  ClockSettings clock = clock_of(5e-9, 0.5);
  KitTiming kit = kit_of("hd", {plain("ff_a", 300e-12, 320e-12, clock), inverted("ff_b", 330e-12, 290e-12, clock)});
  std::string report = skew_report_text(header_of(clock), {kit});

  const std::string sink_a = "\nff_a" + std::string(21, ' ') + "CLK  | ";
  const std::string sink_b = "\nff_b" + std::string(21, ' ') + "CLK  | ";
  EXPECT_TRUE(contains(report, sink_a + "rise       300.00       80.00      320.00       70.00    2520.00  50.40\n"))
      << report;
  EXPECT_TRUE(contains(report, sink_b + "fall       330.00       80.00      290.00       70.00    2540.00  50.80\n"))
      << report;
  EXPECT_TRUE(contains(report, sink_a + "rise      300.00     300.00     80.00\n")) << report;
  EXPECT_TRUE(contains(report, "The high time runs from the rising edge at the sink's clock pin to its next falling "
                               "edge"))
      << report;
}

TEST(SkewReport, LeastAndGreatestHighTimeInBothOrders) {
  ClockSettings clock = clock_of(5e-9, 0.4);
  SinkTiming wide = plain("ff_wide", 300e-12, 340e-12, clock);      // 2040 ps
  SinkTiming narrow = plain("ff_narrow", 340e-12, 300e-12, clock);  // 1960 ps
  const std::string line = fmt::format("\n{:<6} {:<40} {}\n", "hd", "ff_narrow:CLK 1960.00 ps (39.20 %)",
                                       "ff_wide:CLK 2040.00 ps (40.80 %)");
  std::string report = skew_report_text(header_of(clock), {kit_of("hd", {wide, narrow})});
  EXPECT_TRUE(contains(report, line)) << report;
  report = skew_report_text(header_of(clock), {kit_of("hd", {narrow, wide})});
  EXPECT_TRUE(contains(report, line)) << report;
}

// hdll sees ff_b's pulse swallowed, hd does not
TEST(SkewReport, SwallowedPulseIsRefusedNamingKitAndSink) {
  ClockSettings clock = clock_of(5e-9, 0.5);
  KitTiming hdll = kit_of("hdll", {plain("ff_a", 300e-12, 320e-12, clock), plain("ff_b", 2.7e-9, 100e-12, clock)});
  KitTiming hd = kit_of("hd", {plain("ff_a", 300e-12, 320e-12, clock), plain("ff_b", 300e-12, 320e-12, clock)});
  std::string message = thrown_message<TimingError>([&] { skew_report_text(header_of(clock), {hdll, hd}); });
  EXPECT_TRUE(contains(message, "hdll: sink ff_b:CLK has a high time of -100.00 ps")) << message;
  message = thrown_message<TimingError>([&] { skew_csv_text(clock, {hdll, hd}); });
  EXPECT_TRUE(contains(message, "hdll: sink ff_b:CLK")) << message;
}

// ----------------------------------------------------------------------
// skew.csv
// ----------------------------------------------------------------------

TEST(SkewCsv, HeaderAndOneRow) {
  ClockSettings clock = clock_of(5e-9, 0.5);
  KitTiming hdll = kit_of("hdll", {plain("ff_a", 300e-12, 320e-12, clock)});
  KitTiming hd = kit_of("hd", {inverted("ff_a", 330e-12, 290e-12, clock)});
  std::vector<std::string> lines = lines_of(skew_csv_text(clock, {hdll, hd}));
  ASSERT_EQ(lines.size(), 2u);
  EXPECT_EQ(lines[0],
            "sink,pin,"
            "hdll_root_edge,hdll_marked,hdll_delay_ps,hdll_capture_ps,hdll_slew_ps,hdll_inverted,hdll_rise_delay_ps,"
            "hdll_rise_slew_ps,hdll_fall_delay_ps,hdll_fall_slew_ps,hdll_high_ps,hdll_duty_pct,"
            "hd_root_edge,hd_marked,hd_delay_ps,hd_capture_ps,hd_slew_ps,hd_inverted,hd_rise_delay_ps,"
            "hd_rise_slew_ps,hd_fall_delay_ps,hd_fall_slew_ps,hd_high_ps,hd_duty_pct");
  EXPECT_EQ(lines[1],
            "ff_a,CLK,"
            "rise,0,300.000,300.000,80.000,0,300.000,80.000,320.000,70.000,2520.000,50.400,"
            "fall,1,290.000,2790.000,70.000,1,330.000,80.000,290.000,70.000,2540.000,50.800");
}
