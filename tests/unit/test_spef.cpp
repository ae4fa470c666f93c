// ----------------------------------------------------------------------
// test_spef.cpp: SPEF reader
// ----------------------------------------------------------------------
#include <chrono>
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "parasitics/rc_check.hpp"
#include "spef/spef.hpp"
#include "support.hpp"

using namespace olct;
using olct::test::TempDir;

namespace {

const std::string kCases = olct::test::source_dir().string() + "/tests/cases/spef/";

std::string error_of(const std::string& path) {
  return olct::test::thrown_message<SpefError>([&] { read_spef(path); });
}

// The message must begin with "path:line:"
void expect_at(const std::string& message, const std::string& path, int line, const std::string& words) {
  const std::string prefix = fmt::format("{}:{}: ", path, line);
  EXPECT_EQ(message.rfind(prefix, 0), 0u) << "want " << prefix << " in: " << message;
  EXPECT_NE(message.find(words), std::string::npos) << "want '" << words << "' in: " << message;
}

// clean.spef with its line `line` replaced, written to folder/name
std::string clean_with(const TempDir& folder, int line, const std::string& text,
                       const std::string& name = "variant.spef") {
  std::istringstream in(olct::test::slurp(kCases + "clean.spef"));
  std::string out, current;
  for (int number = 1; std::getline(in, current); ++number) out += (number == line ? text : current) + "\n";
  const std::string path = folder.file(name);
  olct::test::write_text(path, out);
  return path;
}

// Lines 1 to 14 of clean.spef, from *SPEF to *L_UNIT
std::string clean_header() {
  std::istringstream in(olct::test::slurp(kCases + "clean.spef"));
  std::string text, line;
  for (int number = 1; number <= 14 && std::getline(in, line); ++number) text += line + "\n";
  return text;
}

// Escaped names as OpenRCX writes them, after lines 1 to 14 of clean.spef
const std::string kEscapedBody = R"(*NAME_MAP
*1 clk
*2 clknet\[0\]
*3 u\.root
*4 ctrl\.state\.out\[0\]\$_DFF_P_
*5 other\[1\]
*PORTS
*1 I
*D_NET *2 0.0009
*CONN
*I *3:X O *D sky130_fd_sc_hd__clkbuf_8
*I *4:CLK I *L 0.0017 *D sky130_fd_sc_hd__dfxtp_1
*I ctrl\.state\.out\[1\]\$_DFF_P_:CLK I
*N *2:1 *C 1.0 2.0
*N clknet\[0\]:2 *C 3.0 2.0
*CAP
1 *2:1 0.0002
2 clknet\[0\]:2 *5:4 0.0003
3 ctrl\.state\.out\[0\]\$_DFF_P_:CLK 0.0001
4 ctrl\.state\.out\[1\]\$_DFF_P_:CLK 0.0003
*RES
1 *3:X *2:1 1.5
2 *2:1 clknet\[0\]:2 2.5
3 clknet\[0\]:2 *4:CLK 3.5
4 *2:2 ctrl\.state\.out\[1\]\$_DFF_P_:CLK 4.5
*END
)";

// The escaped file with its line `line` replaced and `tail` added
std::string escaped_with(const TempDir& folder, int line = 0, const std::string& text = "",
                         const std::string& tail = "") {
  std::istringstream in(clean_header() + kEscapedBody);
  std::string out, current;
  for (int number = 1; std::getline(in, current); ++number) out += (number == line ? text : current) + "\n";
  const std::string path = folder.file("escaped.spef");
  olct::test::write_text(path, out + tail);
  return path;
}

void expect_relative(double actual, double expected) {
  EXPECT_LE(std::fabs(actual - expected), 1e-12 * std::fabs(expected)) << actual << " vs " << expected;
}

}  // namespace

// ----------------------------------------------------------------------
// Clean file
// ----------------------------------------------------------------------

TEST(Spef, CleanHeaderAndPorts) {
  const Spef spef = read_spef(kCases + "clean.spef");
  EXPECT_EQ(spef.path, kCases + "clean.spef");
  EXPECT_EQ(spef.design, "olct_spef_clean");
  EXPECT_EQ(spef.divider, '/');
  EXPECT_EQ(spef.delimiter, ':');
  EXPECT_DOUBLE_EQ(spef.time_scale, 1e-9);
  EXPECT_DOUBLE_EQ(spef.capacitance_scale, 1e-12);
  EXPECT_DOUBLE_EQ(spef.resistance_scale, 1.0);

  ASSERT_EQ(spef.ports.size(), 1u);
  EXPECT_EQ(spef.ports[0].name, "clk");
  EXPECT_EQ(spef.ports[0].direction, 'I');
  EXPECT_EQ(spef.ports[0].line, 25);
  ASSERT_EQ(spef.nets.size(), 2u);
  EXPECT_EQ(spef.coupling_capacitors, 1u);
}

TEST(Spef, CleanPortNet) {
  const Spef spef = read_spef(kCases + "clean.spef");
  const SpefNet* net = spef.find_net("clk");
  ASSERT_NE(net, nullptr);
  EXPECT_EQ(net->line, 27);
  EXPECT_DOUBLE_EQ(net->total_farads, 0.0003e-12);

  ASSERT_EQ(net->connections.size(), 2u);
  const SpefConnection& port = net->connections[0];
  EXPECT_EQ(port.kind, SpefConnection::Kind::port);
  EXPECT_EQ(port.name, "clk");
  EXPECT_EQ(port.pin, "clk");
  EXPECT_EQ(port.instance, "");
  EXPECT_EQ(port.direction, 'I');
  EXPECT_TRUE(port.has_xy);
  EXPECT_DOUBLE_EQ(port.x_um, 0.0);
  EXPECT_DOUBLE_EQ(port.y_um, 10.0);
  EXPECT_EQ(port.load_farads, -1);
  EXPECT_EQ(port.line, 29);

  const SpefConnection& pin = net->connections[1];
  EXPECT_EQ(pin.kind, SpefConnection::Kind::pin);
  EXPECT_EQ(pin.name, "root:A");
  EXPECT_EQ(pin.instance, "root");
  EXPECT_EQ(pin.pin, "A");
  EXPECT_DOUBLE_EQ(pin.load_farads, 0.0019e-12);
  EXPECT_EQ(pin.driving_cell, "");

  ASSERT_EQ(net->capacitors.size(), 2u);
  EXPECT_EQ(net->capacitors[0].node1, "clk");
  EXPECT_DOUBLE_EQ(net->capacitors[0].farads, 0.0001e-12);
  ASSERT_EQ(net->resistors.size(), 1u);
  EXPECT_EQ(net->resistors[0].node1, "clk");
  EXPECT_EQ(net->resistors[0].node2, "root:A");
  EXPECT_DOUBLE_EQ(net->resistors[0].ohms, 12.5);
}

TEST(Spef, CleanRootNet) {
  const Spef spef = read_spef(kCases + "clean.spef");
  const SpefNet* net = spef.find_net("n_root");
  ASSERT_NE(net, nullptr);
  EXPECT_EQ(net->line, 38);

  // driver, mapped sink, unmapped sink with an escaped divider
  ASSERT_EQ(net->connections.size(), 3u);
  EXPECT_EQ(net->connections[0].direction, 'O');
  EXPECT_EQ(net->connections[0].driving_cell, "sky130_fd_sc_hd__clkbuf_8");
  EXPECT_DOUBLE_EQ(net->connections[0].x_um, 36.1);
  EXPECT_DOUBLE_EQ(net->connections[0].y_um, 25.8);
  EXPECT_EQ(net->connections[1].name, "b0:A");
  EXPECT_DOUBLE_EQ(net->connections[1].load_farads, 0.0018e-12);
  EXPECT_EQ(net->connections[2].instance, "leaf/x");
  EXPECT_EQ(net->connections[2].pin, "A");
  EXPECT_FALSE(net->connections[2].has_xy);
  EXPECT_EQ(net->connections[2].line, 42);

  // internal nodes
  ASSERT_EQ(net->coordinates.size(), 2u);
  EXPECT_EQ(net->coordinates[1].node, "n_root:2");
  EXPECT_DOUBLE_EQ(net->coordinates[1].x_um, 80.2);
  EXPECT_DOUBLE_EQ(net->coordinates[1].y_um, 25.8);
  EXPECT_EQ(net->coordinates[1].line, 44);

  // ground and coupling capacitors
  ASSERT_EQ(net->capacitors.size(), 4u);
  EXPECT_FALSE(net->capacitors[0].coupling());
  EXPECT_EQ(net->capacitors[0].node1, "n_root:1");
  EXPECT_DOUBLE_EQ(net->capacitors[0].farads, 0.00035e-12);
  const SpefCapacitor& coupling = net->capacitors[1];
  EXPECT_TRUE(coupling.coupling());
  EXPECT_EQ(coupling.id, "2");
  EXPECT_EQ(coupling.node1, "n_root:2");
  EXPECT_EQ(coupling.node2, "n_other:4");
  EXPECT_DOUBLE_EQ(coupling.farads, 0.0002e-12);
  EXPECT_EQ(coupling.line, 47);
  EXPECT_EQ(net->capacitors[3].node1, "leaf/x:A");

  // resistors, the second split over two lines
  ASSERT_EQ(net->resistors.size(), 4u);
  EXPECT_EQ(net->resistors[0].node1, "root:X");
  EXPECT_EQ(net->resistors[0].node2, "n_root:1");
  EXPECT_EQ(net->resistors[1].id, "2");
  EXPECT_EQ(net->resistors[1].node2, "n_root:2");
  EXPECT_DOUBLE_EQ(net->resistors[1].ohms, 44.1);
  EXPECT_EQ(net->resistors[1].line, 52);
  EXPECT_DOUBLE_EQ(net->resistors[3].ohms, 7.25);
}

TEST(Spef, FindNetMisses) {
  const Spef spef = read_spef(kCases + "clean.spef");
  EXPECT_EQ(spef.find_net("n_other"), nullptr);
  EXPECT_EQ(spef.find_net("*3"), nullptr);
}

// ----------------------------------------------------------------------
// Units
// ----------------------------------------------------------------------

TEST(Spef, FemtofaradKiloohmMatchesPicofaradOhm) {
  const Spef pf = read_spef(kCases + "clean.spef");
  const Spef ff = read_spef(kCases + "units_ff.spef");
  expect_relative(ff.time_scale, 1e-12);
  expect_relative(ff.capacitance_scale, 1e-15);
  expect_relative(ff.resistance_scale, 1e3);

  ASSERT_EQ(ff.nets.size(), pf.nets.size());
  for (std::size_t n = 0; n < pf.nets.size(); ++n) {
    const SpefNet& a = pf.nets[n];
    const SpefNet& b = ff.nets[n];
    expect_relative(b.total_farads, a.total_farads);
    ASSERT_EQ(b.capacitors.size(), a.capacitors.size());
    for (std::size_t k = 0; k < a.capacitors.size(); ++k) expect_relative(b.capacitors[k].farads, a.capacitors[k].farads);
    ASSERT_EQ(b.resistors.size(), a.resistors.size());
    for (std::size_t k = 0; k < a.resistors.size(); ++k) expect_relative(b.resistors[k].ohms, a.resistors[k].ohms);
    ASSERT_EQ(b.connections.size(), a.connections.size());
    for (std::size_t k = 0; k < a.connections.size(); ++k)
      if (a.connections[k].load_farads > 0) expect_relative(b.connections[k].load_farads, a.connections[k].load_farads);
  }
}

TEST(Spef, MultiplierAndOtherUnits) {
  TempDir folder;
  const Spef spef = read_spef(clean_with(folder, 12, "*C_UNIT 10 FF"));
  expect_relative(spef.capacitance_scale, 1e-14);
  expect_relative(spef.find_net("clk")->total_farads, 0.0003e-14);
  expect_relative(read_spef(clean_with(folder, 13, "*R_UNIT 1 MOHM")).resistance_scale, 1e6);
  expect_relative(read_spef(clean_with(folder, 11, "*T_UNIT 1 US")).time_scale, 1e-6);
}

TEST(Spef, BadUnitsFail) {
  TempDir folder;
  expect_at(error_of(clean_with(folder, 12, "*C_UNIT 1 NOKIT")), folder.file("variant.spef"), 12, "unknown unit");
  expect_at(error_of(clean_with(folder, 12, "*C_UNIT 0 PF")), folder.file("variant.spef"), 12, "positive");
  expect_at(error_of(clean_with(folder, 13, "*R_UNIT 1 KOHMS")), folder.file("variant.spef"), 13, "unknown unit");
}

TEST(Spef, MissingHeaderLinesFail) {
  TempDir folder;
  expect_at(error_of(clean_with(folder, 1, "")), folder.file("variant.spef"), 2, "*SPEF");
  expect_at(error_of(clean_with(folder, 12, "")), folder.file("variant.spef"), 17, "*C_UNIT");
  expect_at(error_of(clean_with(folder, 14, "")), folder.file("variant.spef"), 17, "*L_UNIT");
}

// ----------------------------------------------------------------------
// Garbled files
// ----------------------------------------------------------------------

TEST(Spef, TruncatedInsideNetFails) {
  const std::string path = kCases + "truncated.spef";
  const std::string message = error_of(path);
  expect_at(message, path, 51, "without *END");
  EXPECT_NE(message.find("n_root (line 38)"), std::string::npos) << message;
}

TEST(Spef, MissingEndBeforeNextNetFails) {
  const std::string path = kCases + "missing_end.spef";
  const std::string message = error_of(path);
  expect_at(message, path, 38, "no *END");
  EXPECT_NE(message.find("clk (line 27)"), std::string::npos) << message;
}

TEST(Spef, ReducedNetFails) {
  const std::string path = kCases + "r_net.spef";
  expect_at(error_of(path), path, 38, "*R_NET is not supported");
}

TEST(Spef, UnknownSectionFails) {
  const std::string path = kCases + "nokit_section.spef";
  expect_at(error_of(path), path, 37, "unknown keyword *NOKIT_SECTION");

  TempDir folder;
  expect_at(error_of(clean_with(folder, 50, "*NOKIT_SECTION")), folder.file("variant.spef"), 50,
            "*NOKIT_SECTION in *D_NET n_root");
  expect_at(error_of(clean_with(folder, 50, "*INDUC")), folder.file("variant.spef"), 50, "*INDUC");
  expect_at(error_of(clean_with(folder, 37, "*POWER_NETS VDD")), folder.file("variant.spef"), 37, "*POWER_NETS");
}

TEST(Spef, UnknownConnectionEntryFails) {
  TempDir folder;
  expect_at(error_of(clean_with(folder, 42, "*X leaf:A I")), folder.file("variant.spef"), 42,
            "unknown *CONN entry *X");
  expect_at(error_of(clean_with(folder, 42, "*I leaf:A Z")), folder.file("variant.spef"), 42, "bad direction");
  expect_at(error_of(clean_with(folder, 42, "*I leaf I")), folder.file("variant.spef"), 42, "instance:pin");
}

TEST(Spef, UnmappedNameFails) {
  const std::string path = kCases + "unmapped.spef";
  expect_at(error_of(path), path, 47, "*6 is not in *NAME_MAP");
}

TEST(Spef, BadNumbersFail) {
  const std::string path = kCases + "bad_number.spef";
  expect_at(error_of(path), path, 54, "bad number '1.5x'");

  TempDir folder;
  expect_at(error_of(clean_with(folder, 48, "3 *4:A nan")), folder.file("variant.spef"), 48, "bad number 'nan'");
  expect_at(error_of(clean_with(folder, 48, "3 *4:A 0.0004PF")), folder.file("variant.spef"), 48,
            "bad number '0.0004PF'");
  expect_at(error_of(clean_with(folder, 38, "*D_NET *3 1e999")), folder.file("variant.spef"), 38, "bad number");
  expect_at(error_of(clean_with(folder, 43, "*N *3:1 *C 36.1 y")), folder.file("variant.spef"), 43, "bad number 'y'");
}

// strtod reads hexadecimal, so 0x10 once passed as 16 ohm
TEST(Spef, HexNumbersFail) {
  TempDir folder;
  const std::string path = folder.file("variant.spef");
  expect_at(error_of(clean_with(folder, 54, "3 *3:2 *4:A 0x10")), path, 54, "bad number '0x10'");
  expect_at(error_of(clean_with(folder, 54, "3 *3:2 *4:A 0X1p4")), path, 54, "bad number '0X1p4'");
  expect_at(error_of(clean_with(folder, 48, "3 *4:A 0x1p-12")), path, 48, "bad number '0x1p-12'");
  expect_at(error_of(clean_with(folder, 38, "*D_NET *3 0x1")), path, 38, "bad number '0x1'");
}

TEST(Spef, CapacitorFieldCounts) {
  TempDir folder;
  const std::string path = folder.file("variant.spef");

  // 3 and 4 fields are read, 2 and 5 fail on their own line
  EXPECT_EQ(read_spef(clean_with(folder, 48, "3 *4:A 0.0004")).find_net("n_root")->capacitors.size(), 4u);
  EXPECT_EQ(read_spef(clean_with(folder, 48, "3 *4:A *5:7 0.0004")).coupling_capacitors, 2u);
  expect_at(error_of(clean_with(folder, 48, "3 *4:A")), path, 48, "wrong field count");
  expect_at(error_of(clean_with(folder, 48, "3 *4:A *5:7 0.0004 0.1")), path, 48, "wrong field count");
  expect_at(error_of(clean_with(folder, 49, "4 leaf\\/x:A")), path, 49, "wrong field count");
}

TEST(Spef, ResistorFieldCounts) {
  TempDir folder;
  const std::string path = folder.file("variant.spef");
  EXPECT_DOUBLE_EQ(read_spef(clean_with(folder, 54, "3 *3:2 *4:A 2")).find_net("n_root")->resistors[2].ohms, 2.0);
  expect_at(error_of(clean_with(folder, 54, "3 *3:2 *4:A")), path, 54, "wrong field count");
  expect_at(error_of(clean_with(folder, 54, "3 *3:2 1.5")), path, 54, "wrong field count");
  expect_at(error_of(clean_with(folder, 54, "3 *3:2 *4:A 1.5 9")), path, 54, "wrong field count");
  expect_at(error_of(clean_with(folder, 55, "4 *3:2 leaf\\/x:A")), path, 55, "wrong field count");
}

TEST(Spef, EntriesJoinedOnOneLine) {
  TempDir folder;
  const std::string path = folder.file("joined.spef");
  olct::test::write_text(path, clean_header() +
                                   "*D_NET n_a 0.3 *CONN *I a0:X O *CAP 1 n_a:1 0.1 2 n_a:2 0.2 "
                                   "*RES 1 a0:X n_a:1 2.0 2 n_a:1 n_a:2 3.0 *END\n");
  const Spef spef = read_spef(path);
  ASSERT_EQ(spef.nets.size(), 1u);
  EXPECT_EQ(spef.nets[0].capacitors.size(), 2u);
  ASSERT_EQ(spef.nets[0].resistors.size(), 2u);
  EXPECT_EQ(spef.nets[0].resistors[1].node2, "n_a:2");
  EXPECT_DOUBLE_EQ(spef.nets[0].resistors[1].ohms, 3.0);
}

TEST(Spef, DuplicatedNetFails) {
  TempDir folder;
  expect_at(error_of(clean_with(folder, 38, "*D_NET *1 0.00125")), folder.file("variant.spef"), 38,
            "declared twice (first at line 27)");
}

TEST(Spef, DuplicatedNameMapIndexFails) {
  TempDir folder;
  expect_at(error_of(clean_with(folder, 22, "*3 n_other")), folder.file("variant.spef"), 22,
            "mapped twice (first at line 20)");
}

TEST(Spef, MissingFileFails) {
  const std::string path = kCases + "none.spef";
  expect_at(error_of(path), path, 0, "cannot open");
}

// ----------------------------------------------------------------------
// Sparse nets and coupling
// ----------------------------------------------------------------------

TEST(Spef, NetsWithoutParasitics) {
  const Spef spef = read_spef(kCases + "no_parasitics.spef");
  ASSERT_EQ(spef.nets.size(), 2u);
  for (const SpefNet& net : spef.nets) {
    EXPECT_TRUE(net.capacitors.empty()) << net.name;
    EXPECT_TRUE(net.resistors.empty()) << net.name;
  }
  EXPECT_EQ(spef.nets[0].connections.size(), 2u);
  EXPECT_EQ(spef.nets[1].connections.size(), 1u);
}

TEST(Spef, HeaderOnlyGivesNoNets) {
  TempDir folder;
  const std::string path = folder.file("header.spef");
  olct::test::write_text(path, clean_header());
  const Spef spef = read_spef(path);
  EXPECT_TRUE(spef.nets.empty());
  EXPECT_EQ(spef.coupling_capacitors, 0u);
}

TEST(Spef, SharedCouplingCountedInEachNet) {
  const Spef spef = read_spef(kCases + "coupling.spef");
  EXPECT_EQ(spef.coupling_capacitors, 2u);
  ASSERT_EQ(spef.nets.size(), 2u);
  EXPECT_EQ(spef.nets[0].capacitors[1].node2, "n_b:1");
  EXPECT_EQ(spef.nets[1].capacitors[1].node2, "n_a:1");
}

// ----------------------------------------------------------------------
// Escaped names
// ----------------------------------------------------------------------

TEST(Spef, EscapedNamesReadUnescaped) {
  TempDir folder;
  const Spef spef = read_spef(escaped_with(folder));
  ASSERT_EQ(spef.nets.size(), 1u);
  EXPECT_EQ(spef.ports[0].name, "clk");
  EXPECT_EQ(spef.find_net("clknet\\[0\\]"), nullptr);
  const SpefNet* net = spef.find_net("clknet[0]");
  ASSERT_NE(net, nullptr);
  EXPECT_EQ(net->name, "clknet[0]");

  // mapped and inline pins
  ASSERT_EQ(net->connections.size(), 3u);
  EXPECT_EQ(net->connections[0].name, "u.root:X");
  EXPECT_EQ(net->connections[0].instance, "u.root");
  EXPECT_EQ(net->connections[0].pin, "X");
  EXPECT_EQ(net->connections[1].name, "ctrl.state.out[0]$_DFF_P_:CLK");
  EXPECT_EQ(net->connections[1].instance, "ctrl.state.out[0]$_DFF_P_");
  EXPECT_EQ(net->connections[1].pin, "CLK");
  EXPECT_EQ(net->connections[1].driving_cell, "sky130_fd_sc_hd__dfxtp_1");
  EXPECT_EQ(net->connections[2].instance, "ctrl.state.out[1]$_DFF_P_");
  EXPECT_EQ(net->connections[2].line, 27);

  // nodes keep the net:index form
  ASSERT_EQ(net->coordinates.size(), 2u);
  EXPECT_EQ(net->coordinates[0].node, "clknet[0]:1");
  EXPECT_EQ(net->coordinates[1].node, "clknet[0]:2");
  EXPECT_EQ(net->capacitors[1].node1, "clknet[0]:2");
  EXPECT_EQ(net->capacitors[1].node2, "other[1]:4");
  EXPECT_EQ(net->capacitors[2].node1, "ctrl.state.out[0]$_DFF_P_:CLK");
  EXPECT_EQ(net->resistors[2].node2, "ctrl.state.out[0]$_DFF_P_:CLK");
  EXPECT_EQ(net->resistors[3].node1, "clknet[0]:2");
}

// Mapped and inline forms of one node must meet in one graph
TEST(Spef, EscapedNodesMatchAcrossSections) {
  TempDir folder;
  const Spef spef = read_spef(escaped_with(folder));
  const RcReport report = check_rc(spef, nullptr, nullptr);
  EXPECT_TRUE(report.passed()) << format_rc_report(report);
  ASSERT_EQ(report.nets.size(), 1u);
  EXPECT_EQ(report.nets[0].nodes, 5u);
  EXPECT_EQ(report.coupling_grounded, 1u);
}

TEST(Spef, EscapedDelimiterStaysInInstance) {
  TempDir folder;
  const Spef spef = read_spef(escaped_with(folder, 27, R"(*I a\:b:CLK I)"));
  const SpefConnection& pin = spef.nets[0].connections[2];
  EXPECT_EQ(pin.instance, "a:b");
  EXPECT_EQ(pin.pin, "CLK");
  EXPECT_EQ(pin.name, "a:b:CLK");

  expect_at(error_of(escaped_with(folder, 27, R"(*I a\:b\:CLK I)")), folder.file("escaped.spef"), 27,
            "instance pin 'a\\:b\\:CLK' is not instance:pin");
}

TEST(Spef, EscapedDividerReadsAsDivider) {
  TempDir folder;
  const Spef spef = read_spef(escaped_with(folder, 27, R"(*I top\/u0:A I)"));
  EXPECT_EQ(spef.divider, '/');
  EXPECT_EQ(spef.nets[0].connections[2].instance, "top/u0");
  EXPECT_EQ(spef.nets[0].connections[2].name, "top/u0:A");
}

// Either form may come first
TEST(Spef, NodeWrittenTwoWaysFails) {
  TempDir folder;
  const std::string path = folder.file("escaped.spef");
  expect_at(error_of(escaped_with(folder, 34, "4 ctrl.state.out[1]$_DFF_P_:CLK 0.0003")), path, 34,
            R"(node 'ctrl.state.out[1]$_DFF_P_:CLK' reads as ctrl.state.out[1]$_DFF_P_:CLK, the same name as )"
            R"('ctrl\.state\.out\[1\]\$_DFF_P_:CLK' on line 27)");
  expect_at(error_of(escaped_with(folder, 27, "*I ctrl.state.out[1]$_DFF_P_:CLK I")), path, 34,
            R"(the same name as 'ctrl.state.out[1]$_DFF_P_:CLK' on line 27)");
  expect_at(error_of(escaped_with(folder, 37, "2 *2:1 clknet[0]:2 2.5")), path, 37,
            R"(node 'clknet[0]:2' reads as clknet[0]:2, the same name as 'clknet\[0\]:2' on line 29)");
  expect_at(error_of(escaped_with(folder, 27, R"(*I top\/u0:A I *I top/u0:A I)")), path, 27,
            R"(node 'top/u0:A' reads as top/u0:A, the same name as 'top\/u0:A' on line 27)");
}

TEST(Spef, NetWrittenTwoWaysFails) {
  TempDir folder;
  const std::string path = folder.file("escaped.spef");
  expect_at(error_of(escaped_with(folder, 0, "", "*D_NET clknet[0] 0\n*CONN\n*I u1:X O\n*END\n")), path, 41,
            R"(net 'clknet[0]' reads as clknet[0], the same name as 'clknet\[0\]' on line 23)");
  expect_at(error_of(escaped_with(folder, 0, "", "*D_NET clknet\\[0\\] 0\n*CONN\n*I u1:X O\n*END\n")), path,
            41, "net clknet[0] is declared twice (first at line 23)");
}

TEST(Spef, PortWrittenTwoWaysFails) {
  TempDir folder;
  expect_at(error_of(escaped_with(folder, 22, R"(*1 I \clk I)")), folder.file("escaped.spef"), 22,
            R"(port '\clk' reads as clk, the same name as 'clk' on line 22)");
}

TEST(Spef, BackslashEndingTokenFails) {
  TempDir folder;
  const std::string path = folder.file("escaped.spef");
  expect_at(error_of(escaped_with(folder, 20, R"(*5 other\)")), path, 20, R"('other\' ends in a backslash)");
  expect_at(error_of(escaped_with(folder, 27, "*I u1:CLK\\\tI")), path, 27, R"('u1:CLK\' ends in a backslash)");
  expect_at(error_of(escaped_with(folder, 0, "", R"(*D_NET n_last 0 *END\)")), path, 41,
            R"('*END\' ends in a backslash)");
}

// ----------------------------------------------------------------------
// Speed
// ----------------------------------------------------------------------

// 1000 nets of 50 resistors and 50 capacitors each
// Times are printed for the datasheet, not bounded, so a loaded host cannot fail the test
TEST(Spef, HundredThousandElements) {
  TempDir folder;
  const std::string path = folder.file("large.spef");
  std::string text = clean_header() + "*NAME_MAP\n";
  for (int net = 1; net <= 1000; ++net) text += fmt::format("*{} net_{}\n", net, net);
  for (int net = 1; net <= 1000; ++net) {
    text += fmt::format("*D_NET *{} 0.005\n*CONN\n*I drv_{}:X O *C 1.0 2.0\n*CAP\n", net, net);
    for (int k = 1; k <= 50; ++k) text += fmt::format("{} *{}:{} 0.0001\n", k, net, k);
    text += "*RES\n";
    for (int k = 1; k <= 50; ++k) text += fmt::format("{} *{}:{} *{}:{} 1.25\n", k, net, k - 1, net, k);
    text += "*END\n";
  }
  olct::test::write_text(path, text);

  const auto start = std::chrono::steady_clock::now();
  const Spef spef = read_spef(path);
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::printf("read 100000 RC elements in %.3f s\n", seconds);
  ASSERT_EQ(spef.nets.size(), 1000u);
  EXPECT_EQ(spef.nets[999].resistors.size(), 50u);
}

// ----------------------------------------------------------------------
// Other bus brackets and delimiters
// ----------------------------------------------------------------------

// <> brackets read as [ ], escaped ones kept, and a lone bracket refused
TEST(Spef, OtherBusBracketsReadAsSquare) {
  TempDir folder;
  std::string text = clean_header() + kEscapedBody;
  const std::size_t at = text.find("*BUS_DELIMITER");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, text.find('\n', at) - at, "*BUS_DELIMITER <>");
  for (const char* from : {"clknet\\[0\\]", "other\\[1\\]"}) {
    std::string name = from;
    std::string bracketed = name;
    bracketed.replace(bracketed.find("\\["), 2, "<");
    bracketed.replace(bracketed.find("\\]"), 2, ">");
    for (std::size_t found; (found = text.find(name)) != std::string::npos;) text.replace(found, name.size(), bracketed);
  }
  ASSERT_NE(text.find("*2 clknet<0>"), std::string::npos) << text;
  const std::string path = folder.file("brackets.spef");
  olct::test::write_text(path, text);
  const Spef spef = read_spef(path);
  const SpefNet* net = spef.find_net("clknet[0]");
  ASSERT_NE(net, nullptr);
  EXPECT_EQ(net->capacitors[1].node1, "clknet[0]:2");
  EXPECT_EQ(net->capacitors[1].node2, "other[1]:4");
  // An escaped bracket is the character itself
  EXPECT_EQ(net->connections[1].instance, "ctrl.state.out[0]$_DFF_P_");

  std::string lone = text;
  lone.replace(lone.find("*BUS_DELIMITER <>"), 17, "*BUS_DELIMITER :");
  olct::test::write_text(path, lone);
  const int line = 1 + int(std::count(lone.begin(), lone.begin() + long(lone.find("*BUS_DELIMITER")), '\n'));
  expect_at(error_of(path), path, line, "has no closing bracket");
}

// *DELIMITER . reads every node with ':'
TEST(Spef, OtherDelimiterReadsAsColon) {
  TempDir folder;
  std::string text = clean_header() + kEscapedBody;
  const std::size_t at = text.find("*DELIMITER :");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, 12, "*DELIMITER |");
  for (std::size_t found = text.find(":", text.find("*NAME_MAP")); found != std::string::npos;
       found = text.find(":", found + 1))
    text[found] = '|';
  const std::string path = folder.file("bar.spef");
  olct::test::write_text(path, text);
  const Spef spef = read_spef(path);
  const SpefNet* net = spef.find_net("clknet[0]");
  ASSERT_NE(net, nullptr);
  EXPECT_EQ(net->connections[0].name, "u.root:X");
  EXPECT_EQ(net->connections[0].instance, "u.root");
  EXPECT_EQ(net->resistors[1].node1, "clknet[0]:1");
  EXPECT_EQ(net->resistors[2].node2, "ctrl.state.out[0]$_DFF_P_:CLK");
}
