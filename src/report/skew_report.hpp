// ----------------------------------------------------------------------
// skew_report.hpp: skew.rpt and skew.csv, hdll beside hd
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "netlist/case.hpp"
#include "timing/propagate.hpp"

namespace olct {

struct ReportHeader {
  std::string case_folder;
  std::string corner;
  std::vector<std::string> libraries;
  std::string command;
  std::string rc_check;   // the RC check's verdict, and whether the layer rule ran
  ClockSettings clock;
};

// Rising edge at the sink's clock pin to its next falling edge, seconds.
// Throws TimingError naming the sink when the two root edges do not give
// opposite pin edges, or when the high or the low time is not above 0.
double sink_high_time(const SinkTiming& sink, const ClockSettings& clock);

// Sink indices; ties go to the sink first in order
struct HighTimeRange {
  std::size_t least = 0;
  std::size_t greatest = 0;
};

HighTimeRange high_time_range(const std::vector<double>& high_times);

// One row a sink, in the first kit's tree order, each kit's columns side by
// side; then each kit's skew, insertion delay and named sinks. Throws
// TimingError when the kits' trees do not hold the same sinks, or when a
// sink has no high time.
std::string skew_report_text(const ReportHeader& header, const std::vector<KitTiming>& kits);
std::string skew_csv_text(const ClockSettings& clock, const std::vector<KitTiming>& kits);

}  // namespace olct
