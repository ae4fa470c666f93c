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

// One row a sink, in the first kit's tree order, each kit's columns side by
// side; then each kit's skew, insertion delay and named sinks. Throws
// TimingError when the kits' trees do not hold the same sinks.
std::string skew_report_text(const ReportHeader& header, const std::vector<KitTiming>& kits);
std::string skew_csv_text(const std::vector<KitTiming>& kits);

}  // namespace olct
