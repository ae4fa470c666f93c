// ----------------------------------------------------------------------
// test_verilog.cpp: structural Verilog reader
// ----------------------------------------------------------------------
#include <set>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "netlist/verilog.hpp"
#include "support.hpp"

using namespace olct;
using namespace olct::test;

namespace {

const std::string kCases = source_dir().string() + "/tests/cases/netlist";

using Connections = std::vector<std::pair<std::string, std::string>>;

template <class F>
std::string error_of(F&& f) {
  return olct::test::thrown_message<NetlistError>(f);
}

bool starts_with(const std::string& text, const std::string& head) { return text.rfind(head, 0) == 0; }

const VerilogInstance* find_instance(const VerilogModule& module, const std::string& name) {
  for (const auto& instance : module.instances)
    if (instance.name == name) return &instance;
  return nullptr;
}

// The module that text holds, read from a file in dir
VerilogModule read_text(const TempDir& dir, const std::string& text) {
  const std::string path = dir.file("case.v");
  write_text(path, text);
  return read_verilog(path);
}

std::vector<std::string> port_names(const VerilogModule& module) {
  std::vector<std::string> names;
  for (const auto& port : module.ports) names.push_back(port.name);
  return names;
}

// Connections of the one instance u0
Connections connections_of(const VerilogModule& module) {
  const VerilogInstance* instance = find_instance(module, "u0");
  EXPECT_NE(instance, nullptr);
  return instance ? instance->connections : Connections{};
}

struct Refusal {
  std::string text;
  std::string expected;  // from the colon before the line number
};

void expect_refusals(const std::vector<Refusal>& cases) {
  TempDir dir;
  const std::string path = dir.file("case.v");
  for (const auto& item : cases) {
    SCOPED_TRACE(item.text);
    ASSERT_FALSE(item.expected.empty());
    write_text(path, item.text);
    const std::string message = error_of([&] { read_verilog(path); });
    EXPECT_TRUE(starts_with(message, path + item.expected)) << message;
  }
}

// ----------------------------------------------------------------------
// Clean netlist
// ----------------------------------------------------------------------

TEST(VerilogReader, CleanNetlist) {
  const std::string path = kCases + "/clean_tree.v";
  const VerilogModule module = read_verilog(path);
  EXPECT_EQ(module.path, path);
  EXPECT_EQ(module.name, "clean_tree");

  ASSERT_EQ(module.ports.size(), 2u);
  EXPECT_EQ(module.ports[0].name, "clk");
  EXPECT_EQ(module.ports[0].direction, "input");
  EXPECT_EQ(module.ports[0].line, 8);
  EXPECT_EQ(module.ports[1].name, "d");
  EXPECT_EQ(module.ports[1].line, 10);
  EXPECT_EQ(module.wires, (std::vector<std::string>{"trunk", "leaf[0]", "leaf[1]", "leaf_inv"}));

  ASSERT_EQ(module.instances.size(), 11u);
  const VerilogInstance& root = module.instances[0];
  EXPECT_EQ(root.name, "root_buf");
  EXPECT_EQ(root.cell, "sky130_fd_sc_hd__clkbuf_8");
  EXPECT_EQ(root.line, 16);
  EXPECT_EQ(root.connections, (Connections{{"A", "clk"}, {"X", "trunk"}}));

  const VerilogInstance* leaf = find_instance(module, "leaf_buf[1]");
  ASSERT_NE(leaf, nullptr);
  EXPECT_EQ(leaf->line, 25);
  EXPECT_EQ(leaf->connections, (Connections{{"A", "trunk"}, {"X", "leaf[1]"}}));

  const VerilogInstance* flop = find_instance(module, "ff[4]");
  ASSERT_NE(flop, nullptr);
  EXPECT_EQ(flop->line, 38);
  EXPECT_EQ(flop->connections, (Connections{{"CLK", "leaf[1]"}, {"D", "d"}, {"Q", ""}}));

  EXPECT_EQ(module.instances.back().name, "ff_inv_1");
  EXPECT_EQ(module.instances.back().line, 44);
}

TEST(VerilogReader, ModuleWithoutPortsAndEmptyInstance) {
  TempDir dir;
  const std::string path = dir.file("bare.v");
  write_text(path,
             "module bare;\n  wire n;\n  nokit_tap tap_0 ();\n  nokit_cell u0 (.A(n), .Y(n));\n"
             "endmodule // bare\n");
  const VerilogModule module = read_verilog(path);
  EXPECT_TRUE(module.ports.empty());
  ASSERT_EQ(module.instances.size(), 2u);
  EXPECT_TRUE(module.instances[0].connections.empty());
  EXPECT_EQ(module.instances[1].line, 4);
}

TEST(VerilogReader, InputWireAndListedDeclarations) {
  TempDir dir;
  const std::string path = dir.file("list.v");
  write_text(path,
             "module list (a, b, y);\n  input wire a, b;\n  output y;\n  wire n1, n2,\n       n3;\n"
             "  nokit_cell u0 (.A(a), .B(b), .Y(n1));\n  nokit_cell u1 (.A(n1), .B(n2), .Y(y));\nendmodule\n");
  const VerilogModule module = read_verilog(path);
  ASSERT_EQ(module.ports.size(), 3u);
  EXPECT_EQ(module.ports[1].direction, "input");
  EXPECT_EQ(module.ports[2].direction, "output");
  EXPECT_EQ(module.wires, (std::vector<std::string>{"n1", "n2", "n3"}));
}

// ----------------------------------------------------------------------
// Refused and garbled input
// ----------------------------------------------------------------------

TEST(VerilogReader, MissingFile) {
  const std::string path = "/nonexistent/nokit.v";
  const std::string message = error_of([&] { read_verilog(path); });
  EXPECT_TRUE(starts_with(message, path + ":0: cannot open")) << message;
}

TEST(VerilogReader, RequiredFailures) {
  TempDir dir;
  const std::string path = dir.file("case.v");
  const std::string head = "module top (clk);\n  input clk;\n  wire n;\n";
  struct Case {
    std::string text;
    std::string expected;
  };
  const std::vector<Case> cases = {
      {head + "  nokit_cell u0 (clk, n);\nendmodule\n", ":4: instance u0 uses positional connections"},
      {head + "  nokit_cell u0 (.A(clk), n);\nendmodule\n", ":4: instance u0 uses positional connections"},
      {head + "endmodule\nmodule other;\nendmodule\n", ":5: second module after top"},
      {head + "module inner;\nendmodule\n", ":4: second module inside top"},
      {head + "  nokit_cell u0 (.A(clk),\n    .Y(m));\nendmodule\n", ":5: net m is neither a port nor a declared wire"},
      {head + "  nokit_cell u0 (.A(clk), .Y(n));\n", ":1: module top is not closed by endmodule"},
      {head + "  nokit_cell u0 (.A(clk), .A(n));\nendmodule\n", ":4: pin A of instance u0 is connected twice"},
      {head + "  assign n = ~clk;\nendmodule\n", ":4: assign of an expression is not supported (found '~')"},
  };
  for (const auto& item : cases) {
    SCOPED_TRACE(item.text);
    ASSERT_FALSE(item.expected.empty());
    write_text(path, item.text);
    const std::string message = error_of([&] { read_verilog(path); });
    EXPECT_TRUE(starts_with(message, path + item.expected)) << message;
  }
}

TEST(VerilogReader, DeclaredNetJustInside) {
  TempDir dir;
  const std::string path = dir.file("case.v");
  write_text(path, "module top (clk);\n  input clk;\n  nokit_cell u0 (.A(clk), .Y(m));\n  wire m;\nendmodule\n");
  EXPECT_EQ(read_verilog(path).instances.size(), 1u);
}

TEST(VerilogReader, OtherRefusedSyntax) {
  TempDir dir;
  const std::string path = dir.file("case.v");
  const std::string head = "module top (clk);\n  input clk;\n  wire n;\n";
  struct Case {
    std::string text;
    std::string expected;
  };
  const std::vector<Case> cases = {
      {"", ":1: holds no module"},
      {"// only a comment\n", ":2: holds no module"},
      {"wire n;\n", ":1: expected module"},
      {"module top (clk, input d);\nendmodule\n", ":1: the port list mixes port names and ANSI port declarations"},
      {"module top (clk, clk);\n  input clk;\nendmodule\n", ":1: port clk is listed twice"},
      {"module top (clk);\nendmodule\n", ":1: port clk has no input, output or inout declaration"},
      {"module top (clk);\n  input clk;\n  input other;\nendmodule\n", ":3: other is declared input but is not in"},
      {"module top (clk);\n  input clk;\n  output clk;\nendmodule\n", ":3: port clk is declared twice"},
      {head + "  wire n;\nendmodule\n", ":4: wire n is declared twice"},
      {head + "  wire m = n;\nendmodule\n", ":4: net assignments are not supported"},
      {head + "  reg r;\nendmodule\n", ":4: 'reg' is not supported"},
      {head + "  supply0 gnd;\nendmodule\n", ":4: 'supply0' is not supported"},
      {head + "  supply1 vdd;\nendmodule\n", ":4: 'supply1' is not supported"},
      {head + "  tri t;\nendmodule\n", ":4: 'tri' is not supported"},
      {head + "  always @(posedge clk) n <= 1'b0;\nendmodule\n", ":4: 'always' is not supported"},
      {head + "  `define X 1\nendmodule\n", ":4: compiler directives are not supported"},
      {head + "  ;\nendmodule\n", ":4: unknown syntax at ';'"},
      {head + "  nokit_cell (.A(clk));\nendmodule\n", ":4: unknown syntax: expected an instance name"},
      {head + "  nokit_cell #(.W(2)) u0 (.A(clk));\nendmodule\n", ":4: parameters on instances"},
      {head + "  nokit_cell u0 [1:0] (.A(clk));\nendmodule\n", ":4: instance arrays are not supported"},
      {head + "  nokit_cell u0 (.A(n[0]));\nendmodule\n", ":4: select n[0] on scalar net n"},
      {head + "  nokit_cell u0 (.A(clk) .Y(n));\nendmodule\n", ":4: expected ',' or ')' in the connections of u0"},
      {head + "  nokit_cell u0 (.A(clk))\nendmodule\n", ":5: expected ';' after instance u0"},
      {head + "  nokit_cell u0 (.A(clk));\n  nokit_cell u0 (.A(n));\nendmodule\n", ":5: instance u0 is given twice"},
      {head + "  /* open comment\nendmodule\n", ":4: comment is not closed"},
      {head + "  (* keep\nendmodule\n", ":4: attribute (* ... *) is not closed"},
      {head + "  nokit_cell \\ (.A(clk));\nendmodule\n", ":4: escaped identifier is empty"},
      {head + "endmodule\nwire x;\n", ":5: 'wire' after endmodule"},
  };
  for (const auto& item : cases) {
    SCOPED_TRACE(item.text);
    ASSERT_FALSE(item.expected.empty());
    write_text(path, item.text);
    const std::string message = error_of([&] { read_verilog(path); });
    EXPECT_TRUE(starts_with(message, path + item.expected)) << message;
  }
}


TEST(VerilogReader, FormerlyRefusedInputsAreRead) {
  TempDir dir;
  const std::string head = "module top (clk);\n  input clk;\n  wire n;\n";

  VerilogModule module = read_text(dir, "module top (input clk);\nendmodule\n");
  EXPECT_EQ(port_names(module), (std::vector<std::string>{"clk"}));

  module = read_text(dir, "module top (clk);\n  input [3:0] clk;\nendmodule\n");
  EXPECT_EQ(port_names(module), (std::vector<std::string>{"clk[3]", "clk[2]", "clk[1]", "clk[0]"}));

  module = read_text(dir, head + "  wire [3:0] bus;\nendmodule\n");
  EXPECT_EQ(module.wires, (std::vector<std::string>{"n", "bus[3]", "bus[2]", "bus[1]", "bus[0]"}));

  module = read_text(dir, head + "  nokit_cell u0 (.A(1'b0));\nendmodule\n");
  EXPECT_EQ(connections_of(module), (Connections{{"A", "1'b0"}}));

  module = read_text(dir, head + "  nokit_cell u0 (.A({clk, n}));\nendmodule\n");
  EXPECT_EQ(connections_of(module), (Connections{{"A[1]", "clk"}, {"A[0]", "n"}}));

  module = read_text(dir, head + "  assign n = clk;\nendmodule\n");
  EXPECT_EQ(module.aliases.at("clk"), (std::vector<std::string>{"clk", "n"}));
}

// ----------------------------------------------------------------------
// Buses and selects
// ----------------------------------------------------------------------

TEST(VerilogReader, BusPorts) {
  TempDir dir;
  VerilogModule module = read_text(dir,
                                   "module top (a, b, c, y);\n"
                                   "  input [3:0] a;\n"
                                   "  output [0:2] b;\n"
                                   "  input wire [1:0] c;\n"
                                   "  output y;\n"
                                   "endmodule\n");
  EXPECT_EQ(port_names(module), (std::vector<std::string>{"a[3]", "a[2]", "a[1]", "a[0]", "b[0]", "b[1]", "b[2]",
                                                          "c[1]", "c[0]", "y"}));
  EXPECT_EQ(module.ports[3].direction, "input");
  EXPECT_EQ(module.ports[3].line, 2);
  EXPECT_EQ(module.ports[6].direction, "output");
  EXPECT_EQ(module.ports[6].line, 3);
  EXPECT_EQ(module.ports[8].direction, "input");
  EXPECT_EQ(module.ports[8].line, 4);
  EXPECT_TRUE(module.wires.empty());

  module = read_text(dir, "module top (b, a);\n  input [1:0] a;\n  output [1:0] b;\nendmodule\n");
  EXPECT_EQ(port_names(module), (std::vector<std::string>{"b[1]", "b[0]", "a[1]", "a[0]"}));
}

TEST(VerilogReader, BusWires) {
  TempDir dir;
  const VerilogModule module = read_text(dir,
                                         "module top (q);\n"
                                         "  output [1:0] q;\n"
                                         "  wire [1:0] q;\n"
                                         "  wire [2:0] w;\n"
                                         "  wire [1:2] v, u;\n"
                                         "  wire n;\n"
                                         "endmodule\n");
  EXPECT_EQ(port_names(module), (std::vector<std::string>{"q[1]", "q[0]"}));
  EXPECT_EQ(module.wires,
            (std::vector<std::string>{"w[2]", "w[1]", "w[0]", "v[1]", "v[2]", "u[1]", "u[2]", "n"}));
}

TEST(VerilogReader, BitSelect) {
  TempDir dir;
  const VerilogModule module = read_text(dir,
                                         "module top (a, y);\n"
                                         "  input [3:0] a;\n"
                                         "  output y;\n"
                                         "  wire [0:3] w;\n"
                                         "  nokit_cell u0 (.A(a[3]), .B(a[0]), .C(w[2]), .Y(y));\n"
                                         "endmodule\n");
  EXPECT_EQ(connections_of(module), (Connections{{"A", "a[3]"}, {"B", "a[0]"}, {"C", "w[2]"}, {"Y", "y"}}));
}

TEST(VerilogReader, PartSelectBothDirections) {
  TempDir dir;
  const VerilogModule module = read_text(dir,
                                         "module top;\n"
                                         "  wire [3:0] down;\n"
                                         "  wire [0:3] up;\n"
                                         "  nokit_cell u0 (.D(down[2:1]), .E(up[1:2]), .F(down[3:3]));\n"
                                         "endmodule\n");
  EXPECT_EQ(connections_of(module), (Connections{{"D[1]", "down[2]"},
                                                 {"D[0]", "down[1]"},
                                                 {"E[1]", "up[1]"},
                                                 {"E[0]", "up[2]"},
                                                 {"F", "down[3]"}}));
}

TEST(VerilogReader, WholeBusConnection) {
  TempDir dir;
  const VerilogModule module = read_text(dir,
                                         "module top (q);\n"
                                         "  output [2:0] q;\n"
                                         "  wire [0:1] up;\n"
                                         "  wire [0:0] one;\n"
                                         "  nokit_cell u0 (.D(q), .E(up), .F(one));\n"
                                         "endmodule\n");
  EXPECT_EQ(connections_of(module), (Connections{{"D[2]", "q[2]"},
                                                 {"D[1]", "q[1]"},
                                                 {"D[0]", "q[0]"},
                                                 {"E[1]", "up[0]"},
                                                 {"E[0]", "up[1]"},
                                                 {"F", "one[0]"}}));
}

TEST(VerilogReader, Concatenation) {
  TempDir dir;
  const VerilogModule module =
      read_text(dir,
                "module top;\n"
                "  wire [1:0] a;\n"
                "  wire b;\n"
                "  wire [3:0] c;\n"
                "  nokit_cell u0 (.D({a[1], b, c[3:2]}), .E({a[0], {b, {c[1]}}}), .F({b}), .G({a, {c[0]}}));\n"
                "endmodule\n");
  EXPECT_EQ(connections_of(module), (Connections{{"D[3]", "a[1]"},
                                                 {"D[2]", "b"},
                                                 {"D[1]", "c[3]"},
                                                 {"D[0]", "c[2]"},
                                                 {"E[2]", "a[0]"},
                                                 {"E[1]", "b"},
                                                 {"E[0]", "c[1]"},
                                                 {"F", "b"},
                                                 {"G[2]", "a[1]"},
                                                 {"G[1]", "a[0]"},
                                                 {"G[0]", "c[0]"}}));
}

TEST(VerilogReader, BusLimitsJustInside) {
  TempDir dir;
  VerilogModule module = read_text(dir, "module top;\n  wire [65535:0] w;\nendmodule\n");
  ASSERT_EQ(module.wires.size(), 65536u);
  EXPECT_EQ(module.wires.front(), "w[65535]");
  EXPECT_EQ(module.wires.back(), "w[0]");

  module = read_text(dir, "module top;\n  wire [2147483647:2147483647] w;\nendmodule\n");
  EXPECT_EQ(module.wires, (std::vector<std::string>{"w[2147483647]"}));
}

// ----------------------------------------------------------------------
// Constants
// ----------------------------------------------------------------------

TEST(VerilogReader, Constants) {
  TempDir dir;
  const VerilogModule module =
      read_text(dir,
                "module top;\n"
                "  wire n;\n"
                "  nokit_cell u0 (.A(1'b0), .B(1'b1), .C(1'bx), .D(4'b0101), .E(2'h3), .F(3'd5),\n"
                "                 .G({1'b1, n}), .H(3'bx1), .I(8'HF_0), .J(4'b1), .K(3'd007));\n"
                "endmodule\n");
  const std::string zero = "1'b0";
  const std::string one = "1'b1";
  const std::string unknown = "1'bx";
  EXPECT_EQ(connections_of(module), (Connections{{"A", zero},       {"B", one},        {"C", unknown},
                                                 {"D[3]", zero},    {"D[2]", one},     {"D[1]", zero},
                                                 {"D[0]", one},     {"E[1]", one},     {"E[0]", one},
                                                 {"F[2]", one},     {"F[1]", zero},    {"F[0]", one},
                                                 {"G[1]", one},     {"G[0]", "n"},     {"H[2]", unknown},
                                                 {"H[1]", unknown}, {"H[0]", one},     {"I[7]", one},
                                                 {"I[6]", one},     {"I[5]", one},     {"I[4]", one},
                                                 {"I[3]", zero},    {"I[2]", zero},    {"I[1]", zero},
                                                 {"I[0]", zero},    {"J[3]", zero},    {"J[2]", zero},
                                                 {"J[1]", zero},    {"J[0]", one},     {"K[2]", one},
                                                 {"K[1]", one},     {"K[0]", one}}));
  EXPECT_EQ(module.constants, (std::set<std::string>{zero, one, unknown}));
  EXPECT_EQ(module.wires, (std::vector<std::string>{"n"}));
  EXPECT_TRUE(module.aliases.empty());
}

TEST(VerilogReader, ConstantWidthJustInside) {
  TempDir dir;
  const VerilogModule module = read_text(dir, "module top;\n  nokit_cell u0 (.D(65536'b0));\nendmodule\n");
  const Connections connections = connections_of(module);
  ASSERT_EQ(connections.size(), 65536u);
  EXPECT_EQ(connections.front(), (std::pair<std::string, std::string>{"D[65535]", "1'b0"}));
  EXPECT_EQ(module.constants, (std::set<std::string>{"1'b0"}));
}

// ----------------------------------------------------------------------
// Assign
// ----------------------------------------------------------------------

TEST(VerilogReader, AssignTakesTheFirstDeclaredWire) {
  TempDir dir;
  for (const auto& [first, second] : std::vector<std::pair<std::string, std::string>>{{"a", "b"}, {"b", "a"}}) {
    for (const std::string assign : {"  assign a = b;\n", "  assign b = a;\n"}) {
      SCOPED_TRACE(first + " declared first, " + assign);
      const VerilogModule module = read_text(dir, "module top;\n  wire " + first + ";\n  wire " + second +
                                                      ";\n  nokit_cell u0 (.A(a), .B(b));\n" + assign + "endmodule\n");
      EXPECT_EQ(connections_of(module), (Connections{{"A", first}, {"B", first}}));
      ASSERT_EQ(module.aliases.size(), 1u);
      EXPECT_EQ(module.aliases.at(first), (std::vector<std::string>{first, second}));
    }
  }
}

TEST(VerilogReader, AssignPartSelects) {
  TempDir dir;
  const VerilogModule module = read_text(dir,
                                         "module top;\n"
                                         "  wire [3:0] x;\n"
                                         "  wire [7:0] y;\n"
                                         "  nokit_cell u0 (.D(y[7:4]), .E(x[0]), .F(y[0]));\n"
                                         "  assign x[3:0] = y[7:4];\n"
                                         "endmodule\n");
  EXPECT_EQ(connections_of(module), (Connections{{"D[3]", "x[3]"},
                                                 {"D[2]", "x[2]"},
                                                 {"D[1]", "x[1]"},
                                                 {"D[0]", "x[0]"},
                                                 {"E", "x[0]"},
                                                 {"F", "y[0]"}}));
  ASSERT_EQ(module.aliases.size(), 4u);
  EXPECT_EQ(module.aliases.at("x[3]"), (std::vector<std::string>{"x[3]", "y[7]"}));
  EXPECT_EQ(module.aliases.at("x[0]"), (std::vector<std::string>{"x[0]", "y[4]"}));
}

TEST(VerilogReader, AssignConcatenation) {
  TempDir dir;
  const VerilogModule module = read_text(dir,
                                         "module top;\n"
                                         "  wire p, q;\n"
                                         "  wire [1:0] r;\n"
                                         "  nokit_cell u0 (.D(r));\n"
                                         "  assign {p, q} = r[1:0];\n"
                                         "endmodule\n");
  EXPECT_EQ(connections_of(module), (Connections{{"D[1]", "p"}, {"D[0]", "q"}}));
  EXPECT_EQ(module.aliases.at("p"), (std::vector<std::string>{"p", "r[1]"}));
  EXPECT_EQ(module.aliases.at("q"), (std::vector<std::string>{"q", "r[0]"}));
}

TEST(VerilogReader, AssignConstant) {
  TempDir dir;
  const VerilogModule module = read_text(dir,
                                         "module top;\n"
                                         "  wire z;\n"
                                         "  wire w;\n"
                                         "  nokit_cell u0 (.A(z), .B(w), .C(1'b0));\n"
                                         "  assign z = 1'b0;\n"
                                         "  assign w = z;\n"
                                         "endmodule\n");
  EXPECT_EQ(connections_of(module), (Connections{{"A", "1'b0"}, {"B", "1'b0"}, {"C", "1'b0"}}));
  EXPECT_EQ(module.constants, (std::set<std::string>{"1'b0"}));
  ASSERT_EQ(module.aliases.size(), 1u);
  EXPECT_EQ(module.aliases.at("1'b0"), (std::vector<std::string>{"1'b0", "z", "w"}));
  EXPECT_EQ(module.wires, (std::vector<std::string>{"z", "w"}));
}

TEST(VerilogReader, AssignListAndChain) {
  TempDir dir;
  const VerilogModule module = read_text(dir,
                                         "module top;\n"
                                         "  wire a, b, c, d;\n"
                                         "  nokit_cell u0 (.A(d), .B(b));\n"
                                         "  assign a = b, c = d;\n"
                                         "  assign b = c;\n"
                                         "endmodule\n");
  EXPECT_EQ(connections_of(module), (Connections{{"A", "a"}, {"B", "a"}}));
  EXPECT_EQ(module.aliases.at("a"), (std::vector<std::string>{"a", "b", "c", "d"}));
}

TEST(VerilogReader, AssignTakesThePortOverAnEarlierWire) {
  TempDir dir;
  for (const std::string assign : {"  assign out = w;\n", "  assign w = out;\n"}) {
    SCOPED_TRACE(assign);
    const VerilogModule module = read_text(
        dir, "module top (out);\n  wire w;\n  output out;\n  nokit_cell u0 (.Y(w));\n" + assign + "endmodule\n");
    EXPECT_EQ(connections_of(module), (Connections{{"Y", "out"}}));
    EXPECT_EQ(module.aliases.at("out"), (std::vector<std::string>{"out", "w"}));
  }
}

TEST(VerilogReader, AssignTakesTheInputOverAnEarlierOutput) {
  TempDir dir;
  for (const std::string assign : {"  assign o = i;\n", "  assign i = o;\n"}) {
    SCOPED_TRACE(assign);
    const VerilogModule module = read_text(
        dir, "module top (o, i);\n  output o;\n  input i;\n  nokit_cell u0 (.A(i), .Y(o));\n" + assign + "endmodule\n");
    EXPECT_EQ(connections_of(module), (Connections{{"A", "i"}, {"Y", "i"}}));
    EXPECT_EQ(module.aliases.at("i"), (std::vector<std::string>{"i", "o"}));
  }
}

TEST(VerilogReader, AssignTakesTheFirstDeclaredOutput) {
  TempDir dir;
  for (const std::string assign : {"  assign o1 = o2;\n", "  assign o2 = o1;\n"}) {
    SCOPED_TRACE(assign);
    const VerilogModule module = read_text(
        dir, "module top (o1, o2);\n  output o2;\n  output o1;\n  nokit_cell u0 (.Y(o1));\n" + assign + "endmodule\n");
    EXPECT_EQ(connections_of(module), (Connections{{"Y", "o2"}}));
    EXPECT_EQ(module.aliases.at("o2"), (std::vector<std::string>{"o2", "o1"}));
  }
}

// ----------------------------------------------------------------------
// Escaped names and ANSI headers
// ----------------------------------------------------------------------

TEST(VerilogReader, EscapedNamesWithBracketsDotsAndDollars) {
  TempDir dir;
  const VerilogModule module =
      read_text(dir,
                "module top (clk);\n"
                "  input \\clk ;\n"
                "  wire \\q[3] ;\n"
                "  wire \\a.b$c ;\n"
                "  sky130_fd_sc_hd__dfxtp_1 \\stage_a.r[3]$_DFF_P_  (.CLK(clk), .D(\\a.b$c ), .Q(\\q[3] ));\n"
                "endmodule\n");
  EXPECT_EQ(port_names(module), (std::vector<std::string>{"clk"}));
  EXPECT_EQ(module.wires, (std::vector<std::string>{"q[3]", "a.b$c"}));
  ASSERT_EQ(module.instances.size(), 1u);
  EXPECT_EQ(module.instances[0].name, "stage_a.r[3]$_DFF_P_");
  EXPECT_EQ(module.instances[0].line, 5);
  EXPECT_EQ(module.instances[0].connections, (Connections{{"CLK", "clk"}, {"D", "a.b$c"}, {"Q", "q[3]"}}));

  // An escaped q[3] is no bit of a bus q
  const std::string message = error_of([&] {
    read_text(dir, "module top;\n  wire \\q[3] ;\n  nokit_cell u0 (.A(q[3]));\nendmodule\n");
  });
  EXPECT_TRUE(contains(message, ":3: net q is neither a port nor a declared wire")) << message;
}

TEST(VerilogReader, AnsiHeader) {
  TempDir dir;
  const VerilogModule module = read_text(dir,
                                         "module top (input clk, output [3:0] q, r,\n"
                                         "            input wire [0:1] s);\n"
                                         "  wire n;\n"
                                         "  nokit_cell u0 (.A(clk), .D(s), .Y(q[0]));\n"
                                         "endmodule\n");
  EXPECT_EQ(port_names(module), (std::vector<std::string>{"clk", "q[3]", "q[2]", "q[1]", "q[0]", "r[3]", "r[2]",
                                                          "r[1]", "r[0]", "s[0]", "s[1]"}));
  EXPECT_EQ(module.ports[5].direction, "output");
  EXPECT_EQ(module.ports[9].direction, "input");
  EXPECT_EQ(module.ports[9].line, 2);
  EXPECT_EQ(module.wires, (std::vector<std::string>{"n"}));
  EXPECT_EQ(connections_of(module), (Connections{{"A", "clk"}, {"D[1]", "s[0]"}, {"D[0]", "s[1]"}, {"Y", "q[0]"}}));
}

// ----------------------------------------------------------------------
// OpenROAD write_verilog style
// ----------------------------------------------------------------------

TEST(VerilogReader, OpenroadStyleNetlist) {
  TempDir dir;
  const VerilogModule module = read_text(dir,
                                         "module shift (clk,\n"
                                         "    din,\n"
                                         "    q);\n"
                                         " input clk;\n"
                                         " input din;\n"
                                         " output [1:0] q;\n"
                                         "\n"
                                         " wire net1;\n"
                                         " wire \\stage_a.r[0] ;\n"
                                         " wire clknet_0_clk;\n"
                                         "\n"
                                         " sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),\n"
                                         "    .X(clknet_0_clk));\n"
                                         " sky130_fd_sc_hd__dfxtp_1 \\stage_a.r[0]$_DFF_P_  (.D(din),\n"
                                         "    .Q(\\stage_a.r[0] ),\n"
                                         "    .CLK(clknet_0_clk));\n"
                                         " sky130_fd_sc_hd__dfxtp_1 \\stage_a.r[1]$_DFF_P_  (.D(\\stage_a.r[0] ),\n"
                                         "    .Q(net1),\n"
                                         "    .CLK(clknet_0_clk));\n"
                                         " sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();\n"
                                         " sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_2 ();\n"
                                         " assign q[0] = \\stage_a.r[0] ;\n"
                                         " assign q[1] = net1;\n"
                                         "endmodule\n");
  EXPECT_EQ(module.name, "shift");
  EXPECT_EQ(port_names(module), (std::vector<std::string>{"clk", "din", "q[1]", "q[0]"}));
  EXPECT_EQ(module.wires, (std::vector<std::string>{"net1", "stage_a.r[0]", "clknet_0_clk"}));
  ASSERT_EQ(module.instances.size(), 5u);

  const VerilogInstance* first = find_instance(module, "stage_a.r[0]$_DFF_P_");
  ASSERT_NE(first, nullptr);
  EXPECT_EQ(first->line, 14);
  EXPECT_EQ(first->connections, (Connections{{"D", "din"}, {"Q", "q[0]"}, {"CLK", "clknet_0_clk"}}));
  const VerilogInstance* second = find_instance(module, "stage_a.r[1]$_DFF_P_");
  ASSERT_NE(second, nullptr);
  EXPECT_EQ(second->connections, (Connections{{"D", "q[0]"}, {"Q", "q[1]"}, {"CLK", "clknet_0_clk"}}));
  const VerilogInstance* tap = find_instance(module, "TAP_2");
  ASSERT_NE(tap, nullptr);
  EXPECT_EQ(tap->line, 21);
  EXPECT_TRUE(tap->connections.empty());

  EXPECT_EQ(module.aliases.size(), 2u);
  EXPECT_EQ(module.aliases.at("q[0]"), (std::vector<std::string>{"q[0]", "stage_a.r[0]"}));
  EXPECT_EQ(module.aliases.at("q[1]"), (std::vector<std::string>{"q[1]", "net1"}));
  EXPECT_TRUE(module.constants.empty());
}

// ----------------------------------------------------------------------
// Refused buses, constants and assigns
// ----------------------------------------------------------------------

TEST(VerilogReader, RefusedSelects) {
  const std::string head = "module top (a);\n  input [3:0] a;\n  wire n;\n  wire [0:3] up;\n";
  expect_refusals({
      {head + "  nokit_cell u0 (.A(a[4]));\nendmodule\n", ":5: a[4] is outside the range [3:0] of bus a"},
      {head + "  nokit_cell u0 (.A(a[4:1]));\nendmodule\n", ":5: a[4:1] is outside the range [3:0] of bus a"},
      {head + "  nokit_cell u0 (.A(up[4]));\nendmodule\n", ":5: up[4] is outside the range [0:3] of bus up"},
      {head + "  nokit_cell u0 (.A(a[1:3]));\nendmodule\n", ":5: a[1:3] runs against the range [3:0] of bus a"},
      {head + "  nokit_cell u0 (.A(up[2:1]));\nendmodule\n", ":5: up[2:1] runs against the range [0:3] of bus up"},
      {head + "  nokit_cell u0 (.A(n[0]));\nendmodule\n", ":5: select n[0] on scalar net n"},
      {head + "  nokit_cell u0 (.A(n[1:0]));\nendmodule\n", ":5: select n[1:0] on scalar net n"},
      {head + "  nokit_cell u0 (\n    .A(m[0]));\nendmodule\n", ":6: net m is neither a port nor a declared wire"},
      {head + "  nokit_cell u0 (.A(a[n]));\nendmodule\n", ":5: expected a bus index, found 'n'"},
      {head + "  nokit_cell u0 (.A(a[1+:2]));\nendmodule\n", ":5: expected ']' after the select of a"},
      {head + "  nokit_cell u0 (.A(a + n));\nendmodule\n", ":5: expected ')' after the net of .A, found '+'"},
      {head + "  nokit_cell u0 (.D(a[1:0]), .\\D[1] (n));\nendmodule\n",
       ":5: pin D[1] of instance u0 is connected twice"},
  });
}

TEST(VerilogReader, RefusedBusDeclarations) {
  expect_refusals({
      {"module top;\n  wire [65536:0] w;\nendmodule\n", ":2: bus range [65536:0] is wider than 65536 bits"},
      {"module top;\n  wire [2147483648:0] w;\nendmodule\n", ":2: bus index 2147483648 is larger than 2147483647"},
      {"module top;\n  wire [3:-1] w;\nendmodule\n", ":2: expected a bus index, found '-'"},
      {"module top;\n  wire [3] w;\nendmodule\n", ":2: expected ':' in the bus range, found ']'"},
      {"module top;\n  wire [3:0] mem [0:1];\nendmodule\n", ":2: arrays are not supported (mem)"},
      {"module top;\n  wire [3:0] w;\n  wire w;\nendmodule\n", ":3: wire w is declared twice"},
      {"module top (q);\n  output [3:0] q;\n  wire [7:0] q;\nendmodule\n",
       ":3: wire q is declared [7:0] but port q is [3:0]"},
      {"module top (q);\n  output [3:0] q;\n  wire q;\nendmodule\n",
       ":3: wire q is declared scalar but port q is [3:0]"},
      {"module top;\n  wire [3:0] q;\n  wire \\q[3] ;\nendmodule\n", ":3: two nets named q[3] (lines 2 and 3)"},
      {"module top;\n  wire \\q[3] ;\n  wire [3:0] q;\nendmodule\n", ":3: two nets named q[3] (lines 2 and 3)"},
      {"module top;\n  wire \\q[3] ;\n  nokit_cell u0 (.A(\\q[3] [0]));\nendmodule\n",
       ":3: select q[3][0] on scalar net q[3]"},
      {"module top (input clk);\n  input clk;\nendmodule\n", ":2: port clk is declared twice"},
      {"module top (input clk, output reg q);\nendmodule\n", ":1: 'reg' is not supported"},
  });
}

TEST(VerilogReader, RefusedConstants) {
  const std::string head = "module top;\n  wire n;\n";
  const auto on_pin = [&](const std::string& constant) {
    return head + "  nokit_cell u0 (.A(" + constant + "));\nendmodule\n";
  };
  expect_refusals({
      {on_pin("5"), ":3: constant 5 has no size; write it sized, as in 1'b0"},
      {on_pin("'b1"), ":3: constant 'b1 has no size"},
      {on_pin("4'b0120"), ":3: malformed constant 4'b0120"},
      {on_pin("2'q1"), ":3: malformed constant 2'q1"},
      {on_pin("4'b"), ":3: malformed constant 4'b"},
      {on_pin("4'b_01"), ":3: malformed constant 4'b_01"},
      {on_pin("0'b0"), ":3: malformed constant 0'b0"},
      {on_pin("4'd1a"), ":3: malformed constant 4'd1a"},
      {on_pin("4'h1f"), ":3: constant 4'h1f does not fit in 4 bits"},
      {on_pin("3'd8"), ":3: constant 3'd8 does not fit in 3 bits"},
      {on_pin("1'bz"), ":3: constant 1'bz holds a z bit"},
      {on_pin("65537'b0"), ":3: constant 65537'b0 is wider than 65536 bits"},
      {on_pin("{2{n}}"), ":3: replication {2{...}} is not supported"},
      {on_pin("{}"), ":3: concatenation {} is empty"},
      {on_pin("{n, ~n}"), ":3: unknown syntax in .A( at '~'"},
  });
}

TEST(VerilogReader, RefusedAssigns) {
  const std::string head = "module top (a, b, y);\n  input a;\n  input b;\n  output y;\n  wire n;\n  wire [1:0] w;\n";
  expect_refusals({
      {head + "  assign w = n;\nendmodule\n", ":7: assign widths differ: left side width 2, right side width 1"},
      {head + "  assign n = w;\nendmodule\n", ":7: assign widths differ: left side width 1, right side width 2"},
      {head + "  assign n = a & b;\nendmodule\n", ":7: assign of an expression is not supported (found '&')"},
      {head + "  assign n = ~a;\nendmodule\n", ":7: assign of an expression is not supported (found '~')"},
      {head + "  assign n = f(a);\nendmodule\n", ":7: assign of an expression is not supported (found '(')"},
      {head + "  assign w = {a, !b};\nendmodule\n", ":7: assign of an expression is not supported (found '!')"},
      {head + "  assign a = b;\nendmodule\n", ":7: assign joins input ports a and b"},
      {head + "  assign b = a;\nendmodule\n", ":7: assign joins input ports b and a"},
      {head + "  assign n = a;\n  assign n = b;\nendmodule\n", ":8: assign joins input ports a and b"},
      {head + "  assign a = 1'b1;\nendmodule\n", ":7: assign ties input port a to constant 1'b1"},
      {head + "  assign n = 1'b0;\n  assign b = n;\nendmodule\n", ":8: assign ties input port b to constant 1'b0"},
      {head + "  assign n = 1'b0;\n  assign n = 1'b1;\nendmodule\n", ":8: assign joins constants 1'b0 and 1'b1"},
      {head + "  assign 1'b0 = n;\nendmodule\n", ":7: constant 1'b0 on the left side of assign"},
      {head + "  assign #1 n = a;\nendmodule\n", ":7: unknown syntax on the left side of assign at '#'"},
      {head + "  assign w[2] = n;\nendmodule\n", ":7: w[2] is outside the range [1:0] of bus w"},
      {head + "  assign m = n;\nendmodule\n", ":7: net m is neither a port nor a declared wire"},
      {head + "  assign n = a\nendmodule\n", ":8: assign of an expression is not supported (found 'endmodule')"},
  });
}

// Yosys ties an output to a constant with assign; the constant names the net
TEST(VerilogReader, OutputTiedToAConstant) {
  TempDir dir;
  const std::string path = dir.file("tied.v");
  write_text(path, "module top (a, k);\n  input a;\n  output [1:0] k;\n  assign k = 2'h2;\nendmodule\n");
  const VerilogModule module = read_verilog(path);
  EXPECT_EQ(module.constants, (std::set<std::string>{"1'b0", "1'b1"}));
  ASSERT_EQ(module.aliases.count("1'b1"), 1u);
  EXPECT_EQ(module.aliases.at("1'b1"), (std::vector<std::string>{"1'b1", "k[1]"}));
  ASSERT_EQ(module.aliases.count("1'b0"), 1u);
  EXPECT_EQ(module.aliases.at("1'b0"), (std::vector<std::string>{"1'b0", "k[0]"}));
}

}  // namespace
