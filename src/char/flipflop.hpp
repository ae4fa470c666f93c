// ----------------------------------------------------------------------
// flipflop.hpp: flip-flop timing checks, clock-to-Q and power
// ----------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/driver.hpp"
#include "char/store.hpp"
#include "netlist/verilog.hpp"
#include "spice/measure.hpp"
#include "spice/pool.hpp"

namespace olct {

class SearchError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// One figure over the flip-flop's slew grid, in seconds or joules,
// row-major over clock_slews then data_slews; data_slews is empty for a
// figure over the clock slew alone, clock_slews for one over the data
// slew alone (data_energy). clock_energy is taken over the slew axis of
// the clock-to-Q tables, not over the search grid.
struct FlopTable {
  std::string name;  // setup, hold, push_out, capture_limit, min_pulse_width, clock_energy, data_energy, data_energy_clock_high
  std::string edge;  // D edge (rise, fall), CLK pulse (high, low) or the pin's own edge for energies
  std::vector<double> clock_slews;
  std::vector<double> data_slews;
  std::vector<double> values;
  double at(std::size_t clock, std::size_t data) const { return values[clock * std::max<std::size_t>(1, data_slews.size()) + data]; }
};

// The result of one search at one point, a grid point or a point that
// refinement checked between grid points
struct FlopSearch {
  std::string name;  // capture_limit, setup, push_out, hold or min_pulse_width
  std::string edge;  // D edge, or the CLK pulse
  bool q_rises = true;
  double clock_slew = 0;
  double data_slew = 0;  // 0 for a pulse width
  double value = 0;
};

struct FlopRecord {
  std::string cell;
  std::string corner;
  std::string status;  // pass or failed
  std::string detail;
  double search_load = 0;  // farads
  double clock_rise_capacitance = 0;
  double clock_fall_capacitance = 0;
  double data_rise_capacitance = 0;
  double data_fall_capacitance = 0;
  std::vector<FlopTable> tables;
  std::vector<FlopSearch> searches;
  long runs = 0;
  std::vector<std::string> notes;  // written as "# note" lines
};

// Grid and stops of the searches
struct FlopOptions {
  std::vector<double> clock_slews = {10e-12, 223.6e-12, 5e-9};
  std::vector<double> data_slews = {10e-12, 223.6e-12, 5e-9};
  double search_load = 5e-15;   // Q load of the searches
  double margin = 1e-9;         // bracket beyond the two full ramps on either side
  double resolution = 0.5e-12;  // stop of every search
  bool clock_to_q_tables = true;  // false leaves out the clock-to-Q tables (tests of one point)
  bool warm_starts = true;        // false searches every point on its full bracket

  // Constraint grids split where interpolation misses the specification's
  // 5 % or 2 ps, taken as the least bound anywhere inside each interval or
  // cell, so that setup and hold are judged against 2 ps where they change
  // sign. A search stops within 0.5 ps, so at half that bound, as the
  // driver tables split, the quantisation of three searches alone could
  // call for a split. Instead the stop is added to every judged miss.
  // Setup and hold intervals whose middle shows more than half the bound
  // are judged at their quarter points too. A pulse width is the larger of
  // its two Q edges, and where they meet the table bends at any point of
  // an interval, so pulse grids are judged at every eighth. The push-out
  // is the clock-to-Q at the setup point, where D-to-Q is flat, so it
  // moves with the setup point by more than the stop and keeps the full
  // bound at middles, centres and crossings. false for refine writes the
  // first grid as searched.
  SplitRule rule{0.05, 2e-12, 24, true, 1, resolution, 4, 0.5, {"push_out"}};
  SplitRule pulse_rule{0.05, 2e-12, 24, true, 1, resolution, 8, 0, {}};
  bool refine = true;

  // Committed records by cell. A cell found here is searched on the first
  // grid alone, and its constraint tables are taken from the record once
  // every first-grid point agrees within the resolution.
  std::map<std::string, FlopRecord> committed;

  // Step bound of the setup and settled probes. D-to-Q is flat within
  // 0.05 ps over several ps around the setup point, and a 10 or 20 ps step
  // moves the least value by a few ps from probe to probe.
  double setup_step = 5e-12;

  // predicted intervals of the warm starts
  double bracket_floor = 10e-12;  // least half width of a bisection's interval
  double setup_floor = 20e-12;    // least half width around the setup point
  double plane_share = 0.15;      // of the neighbours' differences, for a value off three neighbours
  double ramp_share = 0.5;        // of the ramp change, for a value off one neighbour
};

// char_dir/KIT/CELL.flop.tsv
std::string flop_path(const std::string& char_dir, const std::string& kit, const std::string& cell);
void write_flop_record(const FlopRecord& record, const std::string& path);

// Throws StoreError naming the file and line on any line it cannot read,
// a missing field, a table whose value count does not fit its axes, or a
// search given twice
FlopRecord read_flop_record(const std::string& path);

// The table of that name and edge; throws StoreError when absent
const FlopTable& flop_table(const FlopRecord& record, const std::string& name, const std::string& edge);

// ----------------------------------------------------------------------
// Searches
// ----------------------------------------------------------------------

// Half width of a search bracket around the clock's 50 % crossing: the
// full data ramp, the full clock ramp and the margin
double search_span(double clock_slew, double data_slew, double ramp_per_slew, double margin);

// What a neighbouring grid point tells of a search: its result lies
// within half_width of centre, and for a bisection the low end of the
// bracket fails when low_works is false
struct Prediction {
  double centre = 0;
  double half_width = 0;
  bool low_works = false;
};

// Bisection for the boundary between two outcomes. Both ends are probed
// first and must differ; the search then halves the bracket until it is
// narrower than the resolution.
//
// With a prediction, every halving whose middle lies outside the predicted
// interval takes the predicted side without a probe. The two ends of the
// final bracket are then probed and must differ as predicted, which proves
// every skipped halving for a monotone outcome, so the result equals the
// full search's. When they do not differ the search starts again on the
// full bracket. Outcomes already probed are reused, never probed twice.
class Bisection {
 public:
  Bisection(double low, double high, double resolution);
  Bisection(double low, double high, double resolution, const Prediction& prediction);

  bool done() const { return stage_ == Stage::done; }
  double next() const;
  void report(bool works);  // throws SearchError when both ends of the full bracket agree

  double passing() const { return low_works_ ? low_ : high_; }  // the end that works
  double failing() const { return low_works_ ? high_ : low_; }
  bool low_works() const { return low_works_; }
  double width() const { return high_ - low_; }
  int probes() const { return probes_; }
  bool warm() const { return prediction_.has_value(); }
  bool widened() const { return widened_; }

 private:
  enum class Stage { predicted, low_end, high_end, inner, done };
  void advance();
  bool known(double point) const { return outcomes_.count(point) > 0; }

  double full_low_, full_high_, low_, high_, resolution_;
  std::optional<Prediction> prediction_;
  Stage stage_ = Stage::low_end;
  bool low_works_ = false, widened_ = false;
  double pending_ = 0;
  std::map<double, bool> outcomes_;
  int probes_ = 0;
};

// Golden section search for the least value of a unimodal function;
// report +infinity for a probe without a result.
//
// With a predicted interval, a step whose two points lie on one side of
// it keeps the side toward the interval without probes. Before the search
// ends the probes must show the least value between every skipped point
// and the interval (two probes that rise toward a point skipped above it,
// two that fall, or one without a result, toward a point skipped below),
// so that the full search would have taken the same steps. Otherwise the
// search starts again on the full interval.
class GoldenSection {
 public:
  GoldenSection(double low, double high, double resolution);
  GoldenSection(double low, double high, double resolution, const Prediction& prediction);

  bool done() const { return done_; }
  double next() const;
  void report(double value);

  double best() const { return best_; }
  double best_value() const { return best_value_; }
  double width() const { return high_ - low_; }
  int probes() const { return probes_; }
  bool warm() const { return prediction_.has_value(); }
  bool widened() const { return widened_; }

 private:
  void advance();
  void keep_low_part();
  void keep_high_part();
  bool skips_proven() const;
  void restart();
  bool known(double point) const { return values_.count(point) > 0; }

  double full_low_, full_high_, low_, high_, resolution_;
  double inner_, outer_;  // probe points, inner_ < outer_
  std::optional<Prediction> prediction_;
  bool skipping_ = false, done_ = false, widened_ = false;
  double lowest_skipped_above_, highest_skipped_below_;
  double pending_ = 0;
  std::map<double, double> values_;
  double best_ = 0, best_value_ = 0;
  int probes_ = 0;
};

// Measures of one probe. A measure that did not return is absent from
// values, because Q may not switch at a probe inside a search.
struct ProbeReading {
  std::string where;
  std::string problem;  // run error, garbled or repeated measure
  std::map<std::string, double> values;
  bool has(const std::string& name) const { return values.count(name) > 0; }
};

// Reads NAME_ID of each name from a deck's log
ProbeReading read_probe(const MeasureLog& log, int id, const std::vector<std::string>& names, const std::string& where);

// The final point of a search: throws MeasureError when the reading has a
// problem or a named measure is missing
void require_final(const ProbeReading& reading, const std::vector<std::string>& names);

// Q took the new value and kept it: qe (Q at the end) within 10 % of the
// swing from the new rail, a clock-to-Q (dq), and no crossing back
// through that level (bk)
bool took_new_value(const ProbeReading& reading, double vdd, bool q_rises);

// As took_new_value, with a clock-to-Q at most 10 % above the settled one
bool undisturbed(const ProbeReading& reading, double vdd, bool q_rises, double settled_clock_to_q);

// ----------------------------------------------------------------------
// Cell netlist
// ----------------------------------------------------------------------

// Nodes of one .subckt, lower case as ngspice names them. Ground (0, gnd)
// and the ports are left out of nodes. The gates are the second node of
// every four-terminal X or M line.
struct SubcktNodes {
  std::vector<std::string> ports;
  std::set<std::string> nodes;
  std::set<std::string> gates;
};

// Throws NetlistError naming the file and line for a missing .subckt or
// .ends, a line it cannot read or an unknown card inside the body
SubcktNodes subckt_nodes(const std::string& netlist, const std::string& cell);

// ----------------------------------------------------------------------
// Characterisation
// ----------------------------------------------------------------------

// Characterises every flip-flop of the kits through one pool. Clock-to-Q
// tables go to record_path(char_dir, kit, cell, clock, edge) as driver
// tables do, the searches and pin figures to flop_path, the leakage of
// every (clock, data, stored output) state to leakage_path.
CharSummary characterise_flops(const std::vector<KitSpec>& kits, const CharOptions& options,
                               const FlopOptions& flop_options, SpicePool& pool);

// The constraint tables and searches of a committed record replace those of
// record, once every value of record lies within tolerance of the committed
// table at the same point, and the committed grids with their recorded
// searches pass refinement under rule (pulse_rule for pulse widths). Each
// point that is missing or differs adds a line to failures, and record is
// then left as it was.
void take_committed(FlopRecord& record, const FlopRecord& committed, double tolerance, const SplitRule& rule,
                    const SplitRule& pulse_rule, std::vector<std::string>& failures);

// ----------------------------------------------------------------------
// Searches at single points
// ----------------------------------------------------------------------

// The characteriser's searches at one point, for checks between grid
// points. hints holds a value for each search of the point (capture limit
// and setup; hold; min_pulse_width with Q rising and falling), or none for a
// search on its full bracket. A hinted search starts from a narrow interval
// about its hint, and its final probes prove the result that the full
// bracket gives. When written is set, the flop is also run once at that
// hold or pulse width. A point with search false runs that alone.
struct ConstraintPoint {
  std::string name;  // setup, hold or min_pulse_width
  std::string edge;  // D edge, or high / low
  double clock_slew = 0, data_slew = 0;
  bool search = true;
  std::vector<std::optional<double>> hints;
  std::optional<double> written;

  double value = 0;     // the larger of both Q edges for a pulse width
  double push_out = 0;  // setup only
  bool works_at_written = false;  // hold: Q keeps the captured value; pulse: Q takes the new value on both edges
  std::string failure;
};

// A log in which ngspice aborted a transient because its step fell below
// its least
bool timestep_too_small(const std::string& log);

// The deck with the step bound (fourth value) of every tran line times
// share, and a comment after the title line that says why. Throws
// std::invalid_argument for a share outside (0, 1), a deck without a tran
// line, or a tran line without a positive step bound.
std::string smaller_step_deck(const std::string& deck, double share);

void search_points(const KitSpec& kit, const FlopSpec& flop, const CharOptions& options, const FlopOptions& flop_options,
                   std::vector<ConstraintPoint>& points, SpicePool& pool);

}  // namespace olct
