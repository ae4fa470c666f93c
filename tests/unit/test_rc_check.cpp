// ----------------------------------------------------------------------
// test_rc_check.cpp: RC checks of SPEF nets
// ----------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "parasitics/rc_check.hpp"
#include "parasitics/route.hpp"
#include "parasitics/techlef.hpp"
#include "spef/spef.hpp"
#include "net_builder.hpp"
#include "support.hpp"

using namespace olct;

namespace {

const std::string kCases = olct::test::source_dir().string() + "/tests/cases/rc/";

const TechBands& kit_bands() {
  static const TechBands bands = read_tech_bands(olct::test::techlef_path("min"), olct::test::techlef_path("max"));
  return bands;
}

// ----------------------------------------------------------------------
// Nominal sky130 layers (sky130_fd_sc_hd__nom.tlef)
// ----------------------------------------------------------------------

struct Layer {
  double width_um;
  double ohms;            // per square, or per cut
  double area_pf_per_um2;
  double edge_pf_per_um;
};

const std::map<std::string, Layer>& nominal() {
  static const std::map<std::string, Layer> layers = {
      {"met1", {0.14, 0.125, 25.7784e-6, 40.567e-6}}, {"met2", {0.14, 0.125, 16.9423e-6, 37.759e-6}},
      {"met3", {0.30, 0.047, 12.3729e-6, 40.989e-6}}, {"met4", {0.30, 0.047, 8.41537e-6, 36.676e-6}},
      {"met5", {1.60, 0.0285, 6.32063e-6, 38.851e-6}}, {"via", {0.15, 4.5, 0, 0}},
      {"via2", {0.20, 3.41, 0, 0}},                   {"via3", {0.20, 3.41, 0, 0}},
      {"via4", {0.80, 0.38, 0, 0}}};
  return layers;
}

// ----------------------------------------------------------------------
// Net builder
// ----------------------------------------------------------------------

using olct::test::NetBuilder;

double capacitor_sum(const SpefNet& net) {
  double sum = 0;
  for (const SpefCapacitor& capacitor : net.capacitors) sum += capacitor.farads;
  return sum;
}

// ----------------------------------------------------------------------
// Clean via stack
// ----------------------------------------------------------------------

struct Case {
  Spef spef;
  RouteFile route;

  SpefNet& net() { return spef.nets.at(0); }
  SpefResistor& resistor(const std::string& id) {
    for (SpefResistor& resistor : net().resistors)
      if (resistor.id == id) return resistor;
    throw std::out_of_range(id);
  }
  RouteRow& row(const std::string& id) {
    for (RouteRow& row : route.rows)
      if (row.resistor == id) return row;
    throw std::out_of_range(id);
  }
  void reclose() { net().total_farads = capacitor_sum(net()); }
};

// met1 up through via, via2, via3 and via4 to met5, then down again to met1;
// resistor 9 is the met5 wire (100 um) and resistor 8 the first via4 cut
Case clean_stack() {
  const std::vector<std::pair<std::string, double>> stack = {
      {"met1", 10}, {"via", 0},  {"met2", 10}, {"via2", 0}, {"met3", 20}, {"via3", 0},
      {"met4", 20}, {"via4", 0}, {"met5", 100}, {"via4", 0}, {"met4", 10}, {"via3", 0},
      {"met3", 10}, {"via2", 0}, {"met2", 5},  {"via", 0},  {"met1", 5}};

  std::vector<std::string> nodes = {"drv:X"};
  for (std::size_t k = 1; k < stack.size(); ++k) nodes.push_back("n_trunk:" + std::to_string(k));
  nodes.push_back("b0:A");

  Case result;
  result.spef.path = "clean_stack.spef";
  result.route.path = "clean_stack.route";
  NetBuilder builder("n_trunk");
  builder.pin("drv:X", 'O').pin("b0:A", 'I');

  for (std::size_t k = 0; k < stack.size(); ++k) {
    const auto& [name, length] = stack[k];
    const Layer& layer = nominal().at(name);
    const std::string id = std::to_string(k + 1);
    const bool via = length == 0;
    const double ohms = via ? layer.ohms : layer.ohms / layer.width_um * length;
    builder.res(id, nodes[k], nodes[k + 1], ohms);
    if (!via) {
      const double farads = length * (layer.area_pf_per_um2 * layer.width_um + 2 * layer.edge_pf_per_um) * 1e-12;
      builder.cap(nodes[k], farads / 2).cap(nodes[k + 1], farads / 2);
    }
    result.route.rows.push_back(
        {"n_trunk", id, nodes[k], nodes[k + 1], name, layer.width_um, length, static_cast<int>(k + 2)});
  }
  result.spef.nets.push_back(builder.close());
  return result;
}

RcReport check_with_route(Case& test_case) { return check_rc(test_case.spef, &test_case.route, &kit_bands()); }

RcReport check_plain(Case& test_case) { return check_rc(test_case.spef, nullptr, nullptr); }

std::vector<std::string> checks_of(const RcReport& report) {
  std::vector<std::string> checks;
  for (const RcFinding& finding : report.findings) checks.push_back(finding.check);
  return checks;
}

std::string all_findings(const RcReport& report) { return format_rc_report(report); }

using Checks = std::vector<std::string>;

}  // namespace

// ----------------------------------------------------------------------
// Clean cases
// ----------------------------------------------------------------------

TEST(RcCheck, CleanStackPasses) {
  Case test_case = clean_stack();
  const RcReport report = check_with_route(test_case);
  EXPECT_TRUE(report.passed()) << all_findings(report);
  EXPECT_TRUE(report.layer_rule_run);
  ASSERT_EQ(report.nets.size(), 1u);

  const RcNetSummary& summary = report.nets[0];
  EXPECT_EQ(summary.nodes, 18u);
  EXPECT_EQ(summary.resistors, 17u);
  EXPECT_EQ(summary.capacitors, 18u);
  EXPECT_EQ(summary.coupling, 0u);
  EXPECT_TRUE(summary.passed);
  EXPECT_GT(summary.band_low_farads, 0);
  EXPECT_LT(summary.band_low_farads, summary.summed_farads);
  EXPECT_GT(summary.band_high_farads, summary.summed_farads);
  EXPECT_NE(format_rc_report(report).find("\nRC check PASS\n"), std::string::npos);
}

TEST(RcCheck, CleanStackFilesPass) {
  const Spef spef = read_spef(kCases + "clean_stack.spef");
  const RouteFile route = read_route(kCases + "clean_stack.route");
  const RcReport report = check_rc(spef, &route, &kit_bands());
  EXPECT_TRUE(report.passed()) << all_findings(report);
  EXPECT_EQ(report.nets.size(), 2u);
  EXPECT_EQ(report.coupling_grounded, 2u);

  const std::string text = format_rc_report(report);
  EXPECT_NE(text.find("2 coupling capacitors grounded with a factor of 1"), std::string::npos) << text;
  EXPECT_EQ(text.find("not run"), std::string::npos) << text;
}

TEST(RcCheck, PortDriverPasses) {
  Spef spef;
  spef.nets.push_back(
      NetBuilder("clk").port("clk", 'I').pin("root:A", 'I').res("1", "clk", "root:A", 12.5).cap("clk", 1e-16).close());
  const RcReport report = check_rc(spef, nullptr, nullptr);
  EXPECT_TRUE(report.passed()) << all_findings(report);
}

TEST(RcCheck, WithoutRouteLayerRuleNotRun) {
  Case test_case = clean_stack();
  const RcReport report = check_plain(test_case);
  EXPECT_TRUE(report.passed()) << all_findings(report);
  EXPECT_FALSE(report.layer_rule_run);
  EXPECT_EQ(report.nets[0].band_high_farads, 0);

  const std::string text = format_rc_report(report);
  EXPECT_NE(text.find("Layer rule not run"), std::string::npos) << text;
  EXPECT_NE(text.find("0 coupling capacitors grounded with a factor of 1"), std::string::npos) << text;
}

TEST(RcCheck, RouteWithoutBandsRefused) {
  Case test_case = clean_stack();
  EXPECT_THROW(check_rc(test_case.spef, &test_case.route, nullptr), std::invalid_argument);
}

// ----------------------------------------------------------------------
// Layer rule, wires
// ----------------------------------------------------------------------

// Resistor 9 is met5 (100 um at 1.6 um) and resistor 1 is met1 (10 um at 0.14 um)
TEST(RcCheck, WireUpperEdge) {
  for (const auto& [id, layer] : std::vector<std::pair<std::string, std::string>>{{"9", "met5"}, {"1", "met1"}}) {
    const LayerBand& band = *kit_bands().find(layer);
    for (const double factor : {1.26, 1.24}) {
      Case test_case = clean_stack();
      RouteRow& row = test_case.row(id);
      test_case.resistor(id).ohms = band.sheet_ohms_max / row.width_um * factor * row.length_um;
      const RcReport report = check_with_route(test_case);
      if (factor > 1.25) {
        ASSERT_EQ(checks_of(report), Checks{"layer"}) << layer << " x" << factor << "\n" << all_findings(report);
        EXPECT_EQ(report.findings[0].element.rfind("resistor " + id + " ", 0), 0u) << report.findings[0].element;
        EXPECT_EQ(report.findings[0].line, row.line);
      } else {
        EXPECT_TRUE(report.passed()) << layer << " x" << factor << "\n" << all_findings(report);
      }
    }
  }
}

TEST(RcCheck, WireLowerEdge) {
  for (const auto& [id, layer] : std::vector<std::pair<std::string, std::string>>{{"9", "met5"}, {"1", "met1"}}) {
    const LayerBand& band = *kit_bands().find(layer);
    for (const double factor : {0.74, 0.76}) {
      Case test_case = clean_stack();
      RouteRow& row = test_case.row(id);
      test_case.resistor(id).ohms = band.sheet_ohms_min / row.width_um * factor * row.length_um;
      const RcReport report = check_with_route(test_case);
      if (factor < 0.75)
        EXPECT_EQ(checks_of(report), Checks{"layer"}) << layer << " x" << factor << "\n" << all_findings(report);
      else
        EXPECT_TRUE(report.passed()) << layer << " x" << factor << "\n" << all_findings(report);
    }
  }
}

// A 1000 times met5 resistor lies inside the hull of every routing layer's
// band at its LEF width, so only its own layer's band catches it
TEST(RcCheck, PlantedMet5ResistorFailsItsOwnLayer) {
  Case test_case = clean_stack();
  RouteRow& row = test_case.row("9");
  const double per_um = 0.0285 / 1.6 * 1000;
  test_case.resistor("9").ohms = per_um * row.length_um;

  const RcReport report = check_with_route(test_case);
  ASSERT_EQ(checks_of(report), Checks{"layer"}) << all_findings(report);
  EXPECT_NE(report.findings[0].message.find("17.81 ohm/um"), std::string::npos) << report.findings[0].message;

  double lowest = std::numeric_limits<double>::infinity();
  double highest = 0;
  for (const auto& [name, band] : kit_bands().layers) {
    if (band.cut) continue;
    lowest = std::min(lowest, band.sheet_ohms_min / band.min_width_um * 0.75);
    highest = std::max(highest, band.sheet_ohms_max / band.min_width_um * 1.25);
  }
  EXPECT_GT(per_um, lowest);
  EXPECT_LT(per_um, highest);
}

TEST(RcCheck, LayerFindingFormat) {
  const TechBands bands = read_tech_bands(olct::test::techlef_path("nom"), olct::test::techlef_path("max"));
  const Layer& met5 = nominal().at("met5");
  const double farads_per_um = (met5.area_pf_per_um2 * 1.6 + 2 * met5.edge_pf_per_um) * 1e-12;

  Spef spef;
  spef.nets.push_back(NetBuilder("n_trunk")
                          .pin("drv:X", 'O')
                          .pin("b0:A", 'I')
                          .res("6", "drv:X", "n_trunk:3", 0.0285 / 1.6 * 20)
                          .res("7", "n_trunk:3", "n_trunk:4", 0.0285 / 1.6 * 1000 * 40)
                          .res("8", "n_trunk:4", "b0:A", 0.0285 / 1.6 * 20)
                          .cap("n_trunk:3", farads_per_um * 40)
                          .cap("n_trunk:4", farads_per_um * 40)
                          .close());
  spef.path = "layer_format.spef";
  RouteFile route;
  route.path = "layer_format.route";
  route.rows = {{"n_trunk", "6", "drv:X", "n_trunk:3", "met5", 1.6, 20, 1},
                {"n_trunk", "7", "n_trunk:3", "n_trunk:4", "met5", 1.6, 40, 2},
                {"n_trunk", "8", "n_trunk:4", "b0:A", "met5", 1.6, 20, 3}};

  const RcReport report = check_rc(spef, &route, &bands);
  ASSERT_EQ(checks_of(report), Checks{"layer"}) << format_rc_report(report);
  const std::string text = format_rc_report(report);
  EXPECT_NE(text.find("\nlayer_format.route:2: layer  n_trunk  resistor 7 (n_trunk:3 n_trunk:4)  "
                      "met5 w 1.60 um l 40.00 um: "
                      "17.81 ohm/um outside 0.0134 .. 0.0280 ohm/um\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("\nRC check FAIL (1 findings)\n"), std::string::npos) << text;
}

// ----------------------------------------------------------------------
// Layer rule, vias
// ----------------------------------------------------------------------

// Resistor 8 is a via4 cut and resistor 2 a via cut
TEST(RcCheck, ViaUpperEdge) {
  for (const auto& [id, layer] : std::vector<std::pair<std::string, std::string>>{{"8", "via4"}, {"2", "via"}}) {
    const LayerBand& band = *kit_bands().find(layer);
    for (const double factor : {1.26, 1.24}) {
      Case test_case = clean_stack();
      test_case.resistor(id).ohms = band.cut_ohms_max * factor;
      const RcReport report = check_with_route(test_case);
      if (factor > 1.25)
        EXPECT_EQ(checks_of(report), Checks{"layer"}) << layer << " x" << factor << "\n" << all_findings(report);
      else
        EXPECT_TRUE(report.passed()) << layer << " x" << factor << "\n" << all_findings(report);
    }
  }
}

TEST(RcCheck, ViaLowerEdge) {
  for (const auto& [id, layer] : std::vector<std::pair<std::string, std::string>>{{"8", "via4"}, {"2", "via"}}) {
    const LayerBand& band = *kit_bands().find(layer);
    for (const double factor : {0.74, 0.76}) {
      Case test_case = clean_stack();
      test_case.resistor(id).ohms = band.cut_ohms_min * factor;
      const RcReport report = check_with_route(test_case);
      if (factor < 0.75)
        EXPECT_EQ(checks_of(report), Checks{"layer"}) << layer << " x" << factor << "\n" << all_findings(report);
      else
        EXPECT_TRUE(report.passed()) << layer << " x" << factor << "\n" << all_findings(report);
    }
  }
}

// ----------------------------------------------------------------------
// Layer rule, net capacitance
// ----------------------------------------------------------------------

// The kit's min and max files share their capacitance values, so the
// nominal wire capacitance sits at the centre of a band 0.75 .. 1.25 wide
TEST(RcCheck, NetCapacitanceBand) {
  for (const double factor : {1.26, 1.24, 0.74, 0.76}) {
    Case test_case = clean_stack();
    for (SpefCapacitor& capacitor : test_case.net().capacitors) capacitor.farads *= factor;
    test_case.reclose();
    const RcReport report = check_with_route(test_case);
    if (factor > 1.25 || factor < 0.75) {
      ASSERT_EQ(checks_of(report), Checks{"layer"}) << "x" << factor << "\n" << all_findings(report);
      EXPECT_EQ(report.findings[0].element, "net capacitance");
      EXPECT_FALSE(report.nets[0].passed);
    } else {
      EXPECT_TRUE(report.passed()) << "x" << factor << "\n" << all_findings(report);
    }
  }
}

// ----------------------------------------------------------------------
// Layer rule, row faults
// ----------------------------------------------------------------------

TEST(RcCheck, RowOnUnknownLayer) {
  Case test_case = clean_stack();
  test_case.row("3").layer = "nokit_met9";
  const RcReport report = check_with_route(test_case);
  ASSERT_EQ(checks_of(report), Checks{"layer"}) << all_findings(report);
  EXPECT_NE(report.findings[0].message.find("nokit_met9"), std::string::npos);
}

TEST(RcCheck, WireRowWithZeroLength) {
  Case test_case = clean_stack();
  test_case.row("3").length_um = 0;
  const RcReport report = check_with_route(test_case);
  ASSERT_EQ(checks_of(report), Checks{"layer"}) << all_findings(report);
  EXPECT_NE(report.findings[0].message.find("length 0"), std::string::npos) << all_findings(report);
}

TEST(RcCheck, WireRowWithZeroWidth) {
  Case test_case = clean_stack();
  test_case.row("3").width_um = 0;
  const RcReport report = check_with_route(test_case);
  ASSERT_EQ(checks_of(report), Checks{"layer"}) << all_findings(report);
  EXPECT_NE(report.findings[0].message.find("width 0"), std::string::npos) << all_findings(report);
}

TEST(RcCheck, ViaRowWithLength) {
  Case test_case = clean_stack();
  test_case.row("2").length_um = 0.5;
  const RcReport report = check_with_route(test_case);
  ASSERT_EQ(checks_of(report), Checks{"layer"}) << all_findings(report);
  EXPECT_NE(report.findings[0].message.find("via row has a length"), std::string::npos);
}

TEST(RcCheck, RowOnLiconRefused) {
  Case test_case = clean_stack();
  test_case.row("2").layer = "licon";
  const RcReport report = check_with_route(test_case);
  ASSERT_EQ(checks_of(report), Checks{"layer"}) << all_findings(report);
  EXPECT_NE(report.findings[0].message.find("no RESISTANCE"), std::string::npos);
}

// ----------------------------------------------------------------------
// Route match
// ----------------------------------------------------------------------

TEST(RcCheck, RouteRowForMissingResistor) {
  Case test_case = clean_stack();
  test_case.route.rows.push_back({"n_trunk", "40", "n_trunk:3", "n_trunk:4", "met2", 0.14, 3, 30});
  const RcReport report = check_with_route(test_case);
  ASSERT_EQ(checks_of(report), Checks{"route"}) << all_findings(report);
  EXPECT_EQ(report.findings[0].element, "resistor 40 (n_trunk:3 n_trunk:4)");
  EXPECT_EQ(report.findings[0].line, 30);
}

TEST(RcCheck, RouteRowForMissingNet) {
  Case test_case = clean_stack();
  test_case.route.rows.push_back({"n_nokit", "1", "n_nokit:1", "n_nokit:2", "met2", 0.14, 3, 31});
  const RcReport report = check_with_route(test_case);
  ASSERT_EQ(checks_of(report), Checks{"route"}) << all_findings(report);
  EXPECT_NE(report.findings[0].message.find("net that the SPEF lacks"), std::string::npos);
}

TEST(RcCheck, RouteMissesResistor) {
  Case test_case = clean_stack();
  auto& rows = test_case.route.rows;
  rows.erase(std::remove_if(rows.begin(), rows.end(), [](const RouteRow& row) { return row.resistor == "6"; }),
             rows.end());
  const RcReport report = check_with_route(test_case);
  ASSERT_EQ(checks_of(report), Checks{"route"}) << all_findings(report);
  EXPECT_EQ(report.findings[0].element, "resistor 6 (n_trunk:5 n_trunk:6)");
  EXPECT_EQ(report.findings[0].file, "clean_stack.spef");
}

TEST(RcCheck, RouteNodesInEitherOrder) {
  Case test_case = clean_stack();
  std::swap(test_case.row("5").node1, test_case.row("5").node2);
  EXPECT_TRUE(check_with_route(test_case).passed());

  test_case.row("5").node1 = "n_trunk:7";
  const RcReport report = check_with_route(test_case);
  ASSERT_EQ(checks_of(report), Checks{"route"}) << all_findings(report);
  EXPECT_NE(report.findings[0].message.find("n_trunk:7"), std::string::npos);
}

// ----------------------------------------------------------------------
// Values
// ----------------------------------------------------------------------

TEST(RcCheck, ZeroResistor) {
  Case test_case = clean_stack();
  test_case.resistor("4").ohms = 0;
  const RcReport report = check_plain(test_case);
  ASSERT_EQ(checks_of(report), Checks{"values"}) << all_findings(report);
  EXPECT_EQ(report.findings[0].element, "resistor 4 (n_trunk:3 n_trunk:4)");
  EXPECT_EQ(report.findings[0].message, "0 ohm is below the floor of 1e-06 ohm");
}

TEST(RcCheck, NegativeResistor) {
  Case test_case = clean_stack();
  test_case.resistor("4").ohms = -3.41;
  EXPECT_EQ(checks_of(check_plain(test_case)), Checks{"values"});
}

TEST(RcCheck, NotFiniteResistor) {
  Case test_case = clean_stack();
  test_case.resistor("4").ohms = std::numeric_limits<double>::quiet_NaN();
  EXPECT_EQ(checks_of(check_plain(test_case)), Checks{"values"});
  test_case.resistor("4").ohms = std::numeric_limits<double>::infinity();
  EXPECT_EQ(checks_of(check_plain(test_case)), Checks{"values"});
}

// A resistor below the floor is taken by the MNA solver as a conductance
// that swamps the matrix, so 1e-200 ohm fails as 0 ohm does
TEST(RcCheck, ResistorBelowFloor) {
  for (const double ohms : {1e-200, std::nextafter(resistor_floor_ohms, 0.0), 0.99e-6, 0.0}) {
    Case test_case = clean_stack();
    test_case.resistor("4").ohms = ohms;
    const RcReport report = check_plain(test_case);
    ASSERT_EQ(checks_of(report), Checks{"values"}) << ohms << "\n" << all_findings(report);
    const std::string& message = report.findings[0].message;
    EXPECT_NE(message.find(fmt::format("{} ohm", ohms)), std::string::npos) << message;
    EXPECT_NE(message.find("floor of 1e-06 ohm"), std::string::npos) << message;
  }
}

TEST(RcCheck, ResistorAtFloorPasses) {
  Case test_case = clean_stack();
  test_case.resistor("4").ohms = resistor_floor_ohms;
  EXPECT_TRUE(check_plain(test_case).passed());
}

TEST(RcCheck, NegativeCapacitor) {
  Case test_case = clean_stack();
  test_case.net().capacitors[3].farads = -1e-16;
  test_case.reclose();
  const RcReport report = check_plain(test_case);
  ASSERT_EQ(checks_of(report), Checks{"values"}) << all_findings(report);
  EXPECT_EQ(report.findings[0].element.rfind("capacitor 4 ", 0), 0u) << report.findings[0].element;
}

TEST(RcCheck, ZeroCapacitorPasses) {
  Case test_case = clean_stack();
  test_case.net().capacitors[3].farads = 0;
  test_case.reclose();
  EXPECT_TRUE(check_plain(test_case).passed());
}

// ----------------------------------------------------------------------
// Coupling
// ----------------------------------------------------------------------

TEST(RcCheck, CouplingGroundedAtOwnNode) {
  Case test_case = clean_stack();
  test_case.net().capacitors.push_back({"19", "n_leaf:1", "n_trunk:9", 2e-16, 90});
  test_case.reclose();
  const RcReport report = check_plain(test_case);
  EXPECT_TRUE(report.passed()) << all_findings(report);
  EXPECT_EQ(report.coupling_grounded, 1u);
  EXPECT_EQ(report.nets[0].coupling, 1u);
  EXPECT_DOUBLE_EQ(report.nets[0].summed_farads, test_case.net().total_farads);
}

TEST(RcCheck, CouplingWithNeitherNodeInNet) {
  Case test_case = clean_stack();
  test_case.net().capacitors.push_back({"19", "n_leaf:1", "n_other:2", 2e-16, 90});
  const RcReport report = check_plain(test_case);
  ASSERT_EQ(checks_of(report), Checks{"values"}) << all_findings(report);
  EXPECT_EQ(report.findings[0].element, "capacitor 19 (n_leaf:1 n_other:2)");
  EXPECT_EQ(report.findings[0].line, 90);
  EXPECT_EQ(report.coupling_grounded, 0u);
}

// ----------------------------------------------------------------------
// Declared total
// ----------------------------------------------------------------------

TEST(RcCheck, DeclaredTotalEdges) {
  for (const double factor : {1.0011, 1.0009, 0.9989, 0.9991}) {
    Case test_case = clean_stack();
    test_case.net().total_farads = capacitor_sum(test_case.net()) * factor;
    const RcReport report = check_plain(test_case);
    if (std::fabs(factor - 1) > 0.001)
      EXPECT_EQ(checks_of(report), Checks{"total"}) << "x" << factor << "\n" << all_findings(report);
    else
      EXPECT_TRUE(report.passed()) << "x" << factor << "\n" << all_findings(report);
  }
}

// ----------------------------------------------------------------------
// Floating, driver and loops
// ----------------------------------------------------------------------

TEST(RcCheck, FloatingCapacitorNode) {
  Case test_case = clean_stack();
  test_case.net().capacitors.push_back({"19", "n_trunk:99", "", 1e-17, 91});
  test_case.reclose();
  const RcReport report = check_plain(test_case);
  ASSERT_EQ(checks_of(report), Checks{"floating"}) << all_findings(report);
  EXPECT_EQ(report.findings[0].element, "node n_trunk:99");
}

TEST(RcCheck, FloatingResistorIsland) {
  Case test_case = clean_stack();
  test_case.net().resistors.push_back({"18", "n_trunk:50", "n_trunk:51", 2.0, 92});
  const RcReport report = check_plain(test_case);
  EXPECT_EQ(checks_of(report), (Checks{"floating", "floating"})) << all_findings(report);
}

TEST(RcCheck, FloatingSinkPin) {
  Case test_case = clean_stack();
  test_case.net().connections.push_back(test_case.net().connections[1]);
  test_case.net().connections.back().name = "b1:A";
  const RcReport report = check_plain(test_case);
  ASSERT_EQ(checks_of(report), Checks{"floating"}) << all_findings(report);
  EXPECT_EQ(report.findings[0].element, "node b1:A");
}

TEST(RcCheck, NoDriver) {
  Case test_case = clean_stack();
  test_case.net().connections[0].direction = 'I';
  const RcReport report = check_plain(test_case);
  ASSERT_EQ(checks_of(report), Checks{"floating"}) << all_findings(report);
  EXPECT_NE(report.findings[0].message.find("no driver"), std::string::npos);
}

TEST(RcCheck, OutputPortIsNoDriver) {
  Spef spef;
  spef.nets.push_back(
      NetBuilder("q").port("q", 'O').pin("b0:A", 'I').res("1", "q", "b0:A", 3.0).cap("q", 1e-16).close());
  EXPECT_EQ(checks_of(check_rc(spef, nullptr, nullptr)), Checks{"floating"});
}

TEST(RcCheck, TwoDrivers) {
  Case test_case = clean_stack();
  test_case.net().connections[1].direction = 'O';
  const RcReport report = check_plain(test_case);
  ASSERT_EQ(checks_of(report), Checks{"floating"}) << all_findings(report);
  EXPECT_NE(report.findings[0].message.find("2 drivers"), std::string::npos) << report.findings[0].message;
}

TEST(RcCheck, LoopInTreeNet) {
  Case test_case = clean_stack();
  test_case.net().resistors.push_back({"18", "n_trunk:5", "n_trunk:2", 1.0, 93});
  const RcReport report = check_plain(test_case);
  ASSERT_EQ(checks_of(report), Checks{"loops"}) << all_findings(report);
  EXPECT_EQ(report.findings[0].element, "resistor 18 (n_trunk:5 n_trunk:2)");
  EXPECT_EQ(report.findings[0].line, 93);
}

TEST(RcCheck, ParallelResistorIsLoop) {
  Case test_case = clean_stack();
  test_case.net().resistors.push_back({"18", "n_trunk:4", "n_trunk:3", 3.41, 94});
  EXPECT_EQ(checks_of(check_plain(test_case)), Checks{"loops"});
}

// ----------------------------------------------------------------------
// Collection and report
// ----------------------------------------------------------------------

TEST(RcCheck, EveryFindingCollected) {
  Case test_case = clean_stack();
  test_case.resistor("4").ohms = 0;
  test_case.net().capacitors[3].farads = -1e-16;
  test_case.net().resistors.push_back({"18", "n_trunk:5", "n_trunk:2", 1.0, 93});

  test_case.spef.nets.push_back(NetBuilder("n_second")
                                    .pin("b5:A", 'I')
                                    .pin("b6:A", 'I')
                                    .res("1", "b5:A", "b6:A", 2.0)
                                    .cap("b5:A", 1e-16)
                                    .close());

  const RcReport report = check_plain(test_case);
  EXPECT_EQ(checks_of(report), (Checks{"values", "values", "loops", "total", "floating"}))
      << all_findings(report);
  ASSERT_EQ(report.nets.size(), 2u);
  EXPECT_FALSE(report.nets[0].passed);
  EXPECT_FALSE(report.nets[1].passed);

  const std::string text = format_rc_report(report);
  EXPECT_NE(text.find("\nRC check FAIL (5 findings)\n"), std::string::npos) << text;
}

// SPEF findings name the SPEF and its line, or the SPEF alone when no line
// applies
TEST(RcCheck, SpefFindingsNameFileAndLine) {
  Case test_case = clean_stack();
  test_case.resistor("4").ohms = 0;
  test_case.net().capacitors[0].line = 0;
  test_case.net().capacitors[0].farads = -1e-16;
  test_case.reclose();
  const RcReport report = check_plain(test_case);
  ASSERT_EQ(checks_of(report), (Checks{"values", "values"})) << all_findings(report);
  EXPECT_EQ(report.findings[0].file, "clean_stack.spef");

  const std::string text = format_rc_report(report);
  const std::string capacitor = "\nclean_stack.spef: values  n_trunk  capacitor 1 (drv:X)  ";
  const std::string resistor =
      fmt::format("\nclean_stack.spef:{}: values  n_trunk  resistor 4 (n_trunk:3 n_trunk:4)  0 ohm is below",
                  test_case.resistor("4").line);
  EXPECT_NE(text.find(capacitor), std::string::npos) << text;
  EXPECT_NE(text.find(resistor), std::string::npos) << text;
}

TEST(RcCheck, RouteFindingNamesRouteFileAndLine) {
  Case test_case = clean_stack();
  test_case.row("3").layer = "nokit_met9";
  const RcReport report = check_with_route(test_case);
  ASSERT_EQ(checks_of(report), Checks{"layer"}) << all_findings(report);
  EXPECT_EQ(report.findings[0].file, "clean_stack.route");

  const int line = test_case.row("3").line;
  const std::string row = fmt::format("\nclean_stack.route:{}: layer  n_trunk  resistor 3 (n_trunk:2 n_trunk:3)  "
                                      "route row on line {} has unknown layer nokit_met9\n",
                                      line, line);
  EXPECT_NE(format_rc_report(report).find(row), std::string::npos) << all_findings(report);
}

// The net capacitance finding of the layer rule names the *D_NET line
TEST(RcCheck, NetCapacitanceFindingNamesSpefLine) {
  Case test_case = clean_stack();
  for (SpefCapacitor& capacitor : test_case.net().capacitors) capacitor.farads *= 2;
  test_case.reclose();
  const RcReport report = check_with_route(test_case);
  ASSERT_EQ(checks_of(report), Checks{"layer"}) << all_findings(report);
  const std::string line = fmt::format("\nclean_stack.spef:{}: layer  n_trunk  net capacitance  ", test_case.net().line);
  EXPECT_NE(format_rc_report(report).find(line), std::string::npos) << all_findings(report);
}

TEST(RcCheck, ReportTable) {
  Case test_case = clean_stack();
  const RcReport report = check_with_route(test_case);
  const std::string text = format_rc_report(report);
  EXPECT_NE(text.find("Layer rule run with route file clean_stack.route"), std::string::npos) << text;

  const std::size_t header = text.find("net ");
  const std::size_t row = text.find("n_trunk ");
  ASSERT_NE(header, std::string::npos) << text;
  ASSERT_NE(row, std::string::npos) << text;
  const std::string header_line = text.substr(header, text.find('\n', header) - header);
  const std::string row_line = text.substr(row, text.find('\n', row) - row);
  EXPECT_EQ(header_line.find("result"), row_line.find("PASS")) << text;
  EXPECT_NE(row_line.find(" .. "), std::string::npos) << text;
}

// ----------------------------------------------------------------------
// Size
// ----------------------------------------------------------------------

// Times are printed for the datasheet, not bounded, so a loaded host cannot fail the test
TEST(RcCheck, HundredThousandElements) {
  constexpr int segments = 50000;
  const Layer& met1 = nominal().at("met1");
  const double ohms = met1.ohms / met1.width_um * 2;
  const double farads = 2 * (met1.area_pf_per_um2 * met1.width_um + 2 * met1.edge_pf_per_um) * 1e-12;

  NetBuilder builder("n_big");
  builder.pin("drv:X", 'O');
  RouteFile route;
  std::string previous = "drv:X";
  for (int k = 1; k <= segments; ++k) {
    const std::string node = "n_big:" + std::to_string(k);
    builder.res(std::to_string(k), previous, node, ohms).cap(node, farads);
    route.rows.push_back({"n_big", std::to_string(k), previous, node, "met1", met1.width_um, 2, k});
    previous = node;
  }
  Spef spef;
  spef.nets.push_back(builder.close());

  const auto start = std::chrono::steady_clock::now();
  const RcReport report = check_rc(spef, &route, &kit_bands());
  const std::chrono::duration<double> elapsed = std::chrono::steady_clock::now() - start;
  EXPECT_TRUE(report.passed()) << report.findings.size() << " findings";
  std::printf("check_rc on %d resistors and %d capacitors: %.3f s\n", segments, segments, elapsed.count());
}
