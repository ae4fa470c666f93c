// ----------------------------------------------------------------------
// test_verilog.cpp: structural Verilog reader
// ----------------------------------------------------------------------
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
      {head + "  assign n = clk;\nendmodule\n", ":4: assign is not supported"},
  };
  for (const auto& item : cases) {
    SCOPED_TRACE(item.text);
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
      {"module top (input clk);\nendmodule\n", ":1: ANSI port declarations"},
      {"module top (clk, clk);\n  input clk;\nendmodule\n", ":1: port clk is listed twice"},
      {"module top (clk);\nendmodule\n", ":1: port clk has no input, output or inout declaration"},
      {"module top (clk);\n  input clk;\n  input other;\nendmodule\n", ":3: other is declared input but is not in"},
      {"module top (clk);\n  input clk;\n  output clk;\nendmodule\n", ":3: port clk is declared twice"},
      {"module top (clk);\n  input [3:0] clk;\nendmodule\n", ":2: buses are not supported"},
      {head + "  wire [3:0] bus;\nendmodule\n", ":4: buses are not supported"},
      {head + "  wire n;\nendmodule\n", ":4: wire n is declared twice"},
      {head + "  wire m = n;\nendmodule\n", ":4: net assignments are not supported"},
      {head + "  reg r;\nendmodule\n", ":4: 'reg' is not supported"},
      {head + "  `define X 1\nendmodule\n", ":4: compiler directives are not supported"},
      {head + "  ;\nendmodule\n", ":4: unknown syntax at ';'"},
      {head + "  nokit_cell (.A(clk));\nendmodule\n", ":4: unknown syntax: expected an instance name"},
      {head + "  nokit_cell #(.W(2)) u0 (.A(clk));\nendmodule\n", ":4: parameters on instances"},
      {head + "  nokit_cell u0 [1:0] (.A(clk));\nendmodule\n", ":4: instance arrays are not supported"},
      {head + "  nokit_cell u0 (.A(n[0]));\nendmodule\n", ":4: bit selects are not supported"},
      {head + "  nokit_cell u0 (.A(1'b0));\nendmodule\n", ":4: constant 1'b0 on pin A of u0"},
      {head + "  nokit_cell u0 (.A({clk, n}));\nendmodule\n", ":4: concatenations are not supported"},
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
    write_text(path, item.text);
    const std::string message = error_of([&] { read_verilog(path); });
    EXPECT_TRUE(starts_with(message, path + item.expected)) << message;
  }
}

}  // namespace
