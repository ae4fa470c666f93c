// ----------------------------------------------------------------------
// test_net_match.cpp: clock nets bound to SPEF nets
// ----------------------------------------------------------------------
#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "liberty/reader.hpp"
#include "netlist/case.hpp"
#include "netlist/tree.hpp"
#include "netlist/verilog.hpp"
#include "parasitics/net_match.hpp"
#include "parasitics/rc_check.hpp"
#include "spef/spef.hpp"
#include "support.hpp"

using namespace olct;
using namespace olct::test;

namespace {

const std::string kCells = source_dir().string() + "/tests/cases/liberty/tree_cells.lib";
const std::string kHdllDrivers = source_dir().string() + "/lib/olclocktree_hdll__ss_n40C_1v44.lib";

// Escaped identifiers as Yosys and OpenROAD write them
const std::string kVerilog = R"(module escaped_tree(clk, d);
  input clk;
  input d;
  wire \clknet[0] ;
  sky130_fd_sc_hd__clkbuf_8 \u.root  (
    .A(clk),
    .X(\clknet[0] )
  );
  sky130_fd_sc_hd__dfxtp_1 \ctrl.state.out[0]$_DFF_P_  (
    .CLK(\clknet[0] ),
    .D(d),
    .Q()
  );
  sky130_fd_sc_hd__dfxtp_1 \ctrl.state.out[1]$_DFF_P_  (
    .CLK(\clknet[0] ),
    .D(d),
    .Q()
  );
  sky130_fd_sc_hd__dfxtp_1 \a:b  (
    .CLK(\clknet[0] ),
    .D(d),
    .Q()
  );
endmodule
)";

// The same names escaped as OpenRCX writes them, and a neighbour net
const std::string kSpef = R"(*SPEF "ieee 1481-1999"
*DESIGN "escaped_tree"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
*NAME_MAP
*1 clk
*2 clknet\[0\]
*3 u\.root
*4 ctrl\.state\.out\[0\]\$_DFF_P_
*5 other
*PORTS
*1 I
*D_NET *1 0.0002
*CONN
*P *1 I
*I *3:A I
*CAP
1 *1 0.0001
2 *3:A 0.0001
*RES
1 *1 *3:A 1.0
*END
*D_NET *2 0.0006
*CONN
*I *3:X O *D sky130_fd_sc_hd__clkbuf_8
*I *4:CLK I *D sky130_fd_sc_hd__dfxtp_1
*I ctrl\.state\.out\[1\]\$_DFF_P_:CLK I
*I a\:b:CLK I
*CAP
1 *2:1 0.0002
2 *2:1 *5:1 0.0001
3 *4:CLK 0.0001
4 ctrl\.state\.out\[1\]\$_DFF_P_:CLK 0.0001
5 a\:b:CLK 0.0001
*RES
1 *3:X *2:1 1.0
2 *2:1 *4:CLK 2.0
3 *2:1 ctrl\.state\.out\[1\]\$_DFF_P_:CLK 3.0
4 *2:1 a\:b:CLK 4.0
*END
*D_NET *5 0.0001
*CONN
*I u_other:X O
*CAP
1 *5:1 *2:1 0.0001
*RES
1 u_other:X *5:1 1.0
*END
)";

// First line of the text that holds the part
int line_of(const std::string& text, const std::string& part) {
  std::istringstream in(text);
  std::string line;
  for (int number = 1; std::getline(in, line); ++number)
    if (line.find(part) != std::string::npos) return number;
  ADD_FAILURE() << "no line holds " << part;
  return 0;
}

// The text with the first line that holds the part replaced
std::string replaced(const std::string& text, const std::string& part, const std::string& line) {
  const int number = line_of(text, part);
  std::istringstream in(text);
  std::string out, current;
  for (int k = 1; std::getline(in, current); ++k) out += (k == number ? line : current) + "\n";
  return out;
}

class NetMatchTest : public ::testing::Test {
 protected:
  static void SetUpTestSuite() { cells_ = new LibertyLibrary(read_liberty(kCells)); }
  static void TearDownTestSuite() { delete cells_; }

  // Both files written, read and the tree built from the netlist
  void load(const std::string& spef_text = kSpef, const std::string& verilog_text = kVerilog) {
    spef_path = folder.file("tree.spef");
    verilog_path = folder.file("tree.v");
    write_text(spef_path, spef_text);
    write_text(verilog_path, verilog_text);
    spef = read_spef(spef_path);
    module = read_verilog(verilog_path);
    tree = build_clock_tree(module, {cells_}, "clk");
  }

  std::string error_binding() {
    return thrown_message<NetMatchError>([&] { bind_clock_nets(tree, module, spef); });
  }

  void expect_at(const std::string& message, const std::string& path, int line, const std::string& words) {
    const std::string prefix = path + ":" + std::to_string(line) + ": ";
    EXPECT_EQ(message.rfind(prefix, 0), 0u) << "want " << prefix << " in: " << message;
    EXPECT_TRUE(contains(message, words)) << "want '" << words << "' in: " << message;
  }

  static LibertyLibrary* cells_;
  TempDir folder;
  std::string spef_path;
  std::string verilog_path;
  Spef spef;
  VerilogModule module;
  ClockTree tree;
};

LibertyLibrary* NetMatchTest::cells_ = nullptr;

}  // namespace

// ----------------------------------------------------------------------
// Binding
// ----------------------------------------------------------------------

TEST_F(NetMatchTest, EscapedNamesMatchInBothFiles) {
  load();
  ASSERT_EQ(tree.stages.size(), 2u);
  ASSERT_EQ(tree.stages[1].loads.size(), 3u);
  bind_clock_nets(tree, module, spef);
  EXPECT_EQ(tree.stages[0].net, "clk");
  EXPECT_EQ(tree.stages[1].net, "clknet[0]");
  EXPECT_EQ(tree.stages[1].driver_instance, "u.root");
}

TEST_F(NetMatchTest, ExtraSpefPinFails) {
  load(replaced(kSpef, "*I a\\:b:CLK I", "*I a\\:b:CLK I *I stray:CLK I"));
  expect_at(error_binding(), spef_path, line_of(kSpef, "*I a\\:b:CLK I"),
            "pin stray:CLK on SPEF net clknet[0] is not on clock net clknet[0] in " + verilog_path);

  load(replaced(kSpef, "*P *1 I", "*P *1 I *P d I"));
  expect_at(error_binding(), spef_path, line_of(kSpef, "*P *1 I"), "port d on SPEF net clk is not on clock net clk");
}

TEST_F(NetMatchTest, NetlistPinMissingFromSpefFails) {
  load(replaced(kSpef, "*I ctrl\\.state\\.out\\[1\\]", ""));
  expect_at(error_binding(), verilog_path, line_of(kVerilog, "out[1]"),
            "pin ctrl.state.out[1]$_DFF_P_:CLK of clock net clknet[0] is not on SPEF net clknet[0] in " + spef_path);

  load(replaced(kSpef, "*I *3:X O", ""));
  expect_at(error_binding(), verilog_path, line_of(kVerilog, "u.root"), "pin u.root:X of clock net clknet[0]");

  load(replaced(kSpef, "*P *1 I", ""));
  expect_at(error_binding(), verilog_path, line_of(kVerilog, "input clk"), "port clk of clock net clk");
}

TEST_F(NetMatchTest, DrivingCellMismatchFails) {
  load(replaced(kSpef, "*I *4:CLK I", "*I *4:CLK I *D sky130_fd_sc_hd__dfxtp_2"));
  expect_at(error_binding(), spef_path, line_of(kSpef, "*I *4:CLK I"),
            "pin ctrl.state.out[0]$_DFF_P_:CLK has *D cell sky130_fd_sc_hd__dfxtp_2, but the netlist's cell is "
            "sky130_fd_sc_hd__dfxtp_1 (" +
                verilog_path + ":" + std::to_string(line_of(kVerilog, "out[0]")) + ")");

  load(replaced(kSpef, "*I *3:X O", "*I *3:X O *D sky130_fd_sc_hd__clkbuf_2"));
  expect_at(error_binding(), spef_path, line_of(kSpef, "*I *3:X O"),
            "pin u.root:X has *D cell sky130_fd_sc_hd__clkbuf_2, but the netlist's cell is sky130_fd_sc_hd__clkbuf_8");
}

// A twin swap times the hd netlist with the hdll tree's cell names
TEST_F(NetMatchTest, DrivingCellComparedWithNetlistNotTree) {
  load();
  const std::string hd = "sky130_fd_sc_hd__";
  for (TreeStage& stage : tree.stages) {
    if (!stage.driver_cell.empty()) stage.driver_cell = "sky130_fd_sc_hdll__clkbuf_8";
    for (TreeLoad& load : stage.loads) load.cell.replace(0, hd.size(), "sky130_fd_sc_hdll__");
  }
  ClockTree twin = tree;
  bind_clock_nets(tree, module, spef);

  load(replaced(kSpef, "*I *3:X O", "*I *3:X O *D sky130_fd_sc_hdll__clkbuf_8"));
  tree = twin;
  expect_at(error_binding(), spef_path, line_of(kSpef, "*I *3:X O"),
            "has *D cell sky130_fd_sc_hdll__clkbuf_8, but the netlist's cell is sky130_fd_sc_hd__clkbuf_8");
}

TEST_F(NetMatchTest, NetFoundThroughAliases) {
  load(replaced(kSpef, "*2 clknet", "*2 clk_leaf"));
  module.aliases["clknet[0]"] = {"clknet[0]", "clk_leaf"};
  bind_clock_nets(tree, module, spef);
  EXPECT_EQ(tree.stages[1].net, "clk_leaf");
  EXPECT_EQ(tree.stages[0].net, "clk");

  // the tree's name as a member of another representative
  load(replaced(kSpef, "*2 clknet", "*2 clk_leaf"));
  module.aliases["clk_leaf"] = {"clk_leaf", "clknet[0]"};
  bind_clock_nets(tree, module, spef);
  EXPECT_EQ(tree.stages[1].net, "clk_leaf");
}

TEST_F(NetMatchTest, TwoSpefNetsFail) {
  const std::string text = kSpef + "*D_NET clk_leaf 0\n*CONN\n*I u_leaf:X O\n*END\n";
  load(text);
  module.aliases["clknet[0]"] = {"clknet[0]", "clk_leaf"};
  expect_at(error_binding(), spef_path, line_of(text, "*D_NET clk_leaf"),
            "clock net clknet[0] matches two SPEF nets, clknet[0] (line " +
                std::to_string(line_of(kSpef, "*D_NET *2")) + ") and clk_leaf");
}

TEST_F(NetMatchTest, NoSpefNetFails) {
  load(replaced(kSpef, "*2 clknet", "*2 clk_other"));
  expect_at(error_binding(), verilog_path, line_of(kVerilog, "u.root"),
            "clock net clknet[0] is not in SPEF " + spef_path);

  load(replaced(kSpef, "*2 clknet", "*2 clk_other"));
  module.aliases["clknet[0]"] = {"clknet[0]", "clk_leaf"};
  expect_at(error_binding(), verilog_path, line_of(kVerilog, "u.root"),
            "clock net clknet[0] is not in SPEF " + spef_path + " (aliases clk_leaf)");
}

// The committed cases hold no escapes, so every stage keeps its name and
// every SPEF net is a clock net
TEST_F(NetMatchTest, CommittedCasesBindUnchanged) {
  const LibertyLibrary hdll = read_liberty(kHdllDrivers);
  const std::vector<std::filesystem::path> cases = tree_cases();
  ASSERT_FALSE(cases.empty());
  for (const std::filesystem::path& folder : cases) {
    const Spef committed = read_spef((folder / "tree.spef").string());
    const std::string root = read_clock((folder / "clock.toml").string()).root_port;
    for (const char* netlist : {"tree_hdll.v", "tree_hd.v"}) {
      SCOPED_TRACE(folder.filename().string() + "/" + netlist);
      const VerilogModule written = read_verilog((folder / netlist).string());
      ClockTree bound = build_clock_tree(written, {&hdll, cells_}, root);
      const ClockTree before = bound;
      ASSERT_NO_THROW(bind_clock_nets(bound, written, committed));
      ASSERT_EQ(bound.stages.size(), before.stages.size());
      for (std::size_t k = 0; k < bound.stages.size(); ++k) EXPECT_EQ(bound.stages[k].net, before.stages[k].net);
      EXPECT_EQ(clock_nets_only(committed, bound).nets.size(), committed.nets.size());
    }
  }
}

// ----------------------------------------------------------------------
// Clock nets only
// ----------------------------------------------------------------------

// The neighbour's coupling capacitor is grounded although the neighbour
// is left out
TEST_F(NetMatchTest, ClockNetsOnlyKeepsTreeNets) {
  load();
  bind_clock_nets(tree, module, spef);
  const Spef clock = clock_nets_only(spef, tree);
  ASSERT_EQ(clock.nets.size(), 2u);
  EXPECT_EQ(clock.nets[0].name, "clk");
  EXPECT_EQ(clock.nets[1].name, "clknet[0]");
  EXPECT_EQ(clock.find_net("other"), nullptr);
  EXPECT_EQ(clock.coupling_capacitors, 1u);
  EXPECT_EQ(spef.coupling_capacitors, 2u);
  EXPECT_EQ(clock.path, spef.path);
  EXPECT_EQ(clock.capacitance_scale, spef.capacitance_scale);

  const RcReport report = check_rc(clock, nullptr, nullptr);
  EXPECT_TRUE(report.passed()) << format_rc_report(report);
  EXPECT_EQ(report.nets.size(), 2u);
  EXPECT_EQ(report.coupling_grounded, 1u);
}

TEST_F(NetMatchTest, ClockNetsOnlyRefusesUnknownNet) {
  load();
  tree.stages[1].net = "absent_net";
  const std::string message = thrown_message<NetMatchError>([&] { clock_nets_only(spef, tree); });
  expect_at(message, spef_path, 0, "clock net absent_net of the tree is not a net of this SPEF");
}
