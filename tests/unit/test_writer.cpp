// ----------------------------------------------------------------------
// test_writer.cpp: Liberty writer, read back by OpenSTA and Yosys
// ----------------------------------------------------------------------
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "liberty/arc.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "util/number.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

// Table over the given axes with values base + a*i + b*j (all distinct)
Table make_table(std::vector<double> i1, std::vector<double> i2, double base, double a, double b) {
  Table t;
  t.index_1 = std::move(i1);
  t.index_2 = std::move(i2);
  for (std::size_t i = 0; i < t.index_1.size(); ++i)
    for (std::size_t j = 0; j < t.index_2.size(); ++j) t.values.push_back(base + a * i + b * j);
  return t;
}

PinModel input_pin(const std::string& name, double rise_capacitance, double fall_capacitance) {
  PinModel pin;
  pin.name = name;
  pin.direction = "input";
  pin.rise_capacitance = rise_capacitance;
  pin.fall_capacitance = fall_capacitance;
  return pin;
}

PinModel output_pin(const std::string& name, const std::string& function, double max_transition,
                    double max_capacitance) {
  PinModel pin;
  pin.name = name;
  pin.direction = "output";
  pin.function = function;
  pin.max_transition = max_transition;
  pin.max_capacitance = max_capacitance;
  return pin;
}

LibraryModel synthetic_library() {
  LibraryModel lib;
  lib.name = "olct_test__ss_n40C_1v44";
  lib.generator = "test_writer --synthetic";
  KitHeader& h = lib.header;
  h.file = "/kit/tiny__ss_n40C_1v44.lib";
  h.library = "tiny__ss_n40C_1v44";
  h.nom_process = 1.0;
  h.nom_voltage = 1.44;
  h.nom_temperature = -40;
  h.input_threshold_pct_rise = 50;
  h.input_threshold_pct_fall = 50;
  h.output_threshold_pct_rise = 50;
  h.output_threshold_pct_fall = 50;
  h.slew_lower_threshold_pct_rise = 20;
  h.slew_lower_threshold_pct_fall = 20;
  h.slew_upper_threshold_pct_rise = 80;
  h.slew_upper_threshold_pct_fall = 80;
  h.slew_derate_from_library = 0.75;  // the kit's; the written library must say 1.0
  h.time_unit = "1ns";
  h.voltage_unit = "1V";
  h.current_unit = "1mA";
  h.pulling_resistance_unit = "1kohm";
  h.leakage_power_unit = "1nW";
  h.capacitive_load_scale = 1.0;
  h.capacitive_load_name = "pf";
  lib.corner.name = "ss_n40C_1v44";
  lib.corner.process = "ss";
  lib.corner.voltage = 1.44;
  lib.corner.temperature = -40;

  CellModel buf;
  buf.name = "olct_test__clkbuf_2";
  buf.area = 5.0048;
  buf.pg_pins = {{"VGND", "primary_ground", "VGND"},
                 {"VNB", "pwell", "VNB"},
                 {"VPB", "nwell", "VPB"},
                 {"VPWR", "primary_power", "VPWR"}};
  buf.pins = {input_pin("A", 0.0019, 0.0017), output_pin("X", "A", 1.5, 0.31)};
  ArcModel arc;
  arc.related_pin = "A";
  arc.timing_sense = "positive_unate";
  const std::vector<double> slews = {0.01, 0.05, 0.2, 0.8};
  const std::vector<double> loads = {0.0005, 0.005, 0.05};
  arc.cell_rise = make_table(slews, loads, 0.101, 0.01, 0.1);
  arc.cell_fall = make_table(slews, loads, 0.102, 0.011, 0.09);
  arc.rise_transition = make_table(slews, loads, 0.021, 0.02, 0.3);
  arc.fall_transition = make_table(slews, loads, 0.022, 0.021, 0.25);
  buf.arcs = {arc};

  CellModel inv;
  inv.name = "olct_test__clkinv_4";
  inv.area = 6.256;  // pg_pins left empty: the writer supplies the four
  inv.pins = {input_pin("A", 0.0045, 0.0043), output_pin("Y", "!A", 1.75, 0.52)};
  ArcModel iarc;
  iarc.related_pin = "A";
  iarc.timing_sense = "negative_unate";
  // same 4 x 3 shape as the buffer, different index values
  const std::vector<double> islews = {0.02, 0.07, 0.3, 1.1};
  const std::vector<double> iloads = {0.001, 0.011, 0.12};
  iarc.cell_rise = make_table(islews, iloads, 0.051, 0.012, 0.2);
  iarc.cell_fall = make_table(islews, iloads, 0.043, 0.013, 0.15);
  // and a 2 x 2 shape
  iarc.rise_transition = make_table({0.02, 1.1}, {0.001, 0.12}, 0.031, 0.4, 0.6);
  iarc.fall_transition = make_table(islews, iloads, 0.027, 0.03, 0.45);
  inv.arcs = {iarc};

  lib.cells = {buf, inv};
  return lib;
}

std::string written(const LibraryModel& lib) {
  std::ostringstream out;
  write_liberty(lib, out);
  return out.str();
}

// The text of the group that starts at the first match of head, braces balanced
std::string group_of(const std::string& text, const std::string& head) {
  const auto at = text.find(head);
  if (at == std::string::npos) return "";
  int depth = 0;
  for (std::size_t k = text.find('{', at); k < text.size(); ++k) {
    if (text[k] == '{') ++depth;
    if (text[k] == '}' && --depth == 0) return text.substr(at, k - at + 1);
  }
  return "";
}

bool on_path(const std::string& tool) {
  return std::system(("command -v " + tool + " > /dev/null 2>&1").c_str()) == 0;
}

}  // namespace

TEST(LibertyNumber, ShortestRoundTripWithPoint) {
  EXPECT_EQ(liberty_number(1.0), "1.0");
  EXPECT_EQ(liberty_number(-40), "-40.0");
  EXPECT_EQ(liberty_number(0.0), "0.0");
  EXPECT_EQ(liberty_number(-0.0), "0.0");
  EXPECT_EQ(liberty_number(1.44), "1.44");
  EXPECT_EQ(liberty_number(0.0018590001), "0.0018590001");
  EXPECT_EQ(std::stod(liberty_number(0.1 + 0.2)), 0.1 + 0.2);
  EXPECT_EQ(std::stod(liberty_number(1.234567890123e-7)), 1.234567890123e-7);
  EXPECT_THROW(liberty_number(std::nan("")), LibertyWriteError);
}

TEST(WriteLiberty, HeaderGroupsAndUnits) {
  const std::string text = written(synthetic_library());
  EXPECT_EQ(text.rfind("/* olct_test__ss_n40C_1v44 */\n", 0), 0u) << text.substr(0, 200);
  EXPECT_NE(text.find("/* Generated by olclocktree; do not edit. Written by: test_writer --synthetic */"),
            std::string::npos);
  EXPECT_NE(text.find("library (\"olct_test__ss_n40C_1v44\") {\n    delay_model : table_lookup;"),
            std::string::npos);
  for (const char* line :
       {"time_unit : \"1ns\";", "voltage_unit : \"1V\";", "current_unit : \"1mA\";",
        "pulling_resistance_unit : \"1kohm\";", "leakage_power_unit : \"1nW\";",
        "capacitive_load_unit(1.0, \"pf\");", "input_threshold_pct_rise : 50.0;",
        "input_threshold_pct_fall : 50.0;", "output_threshold_pct_rise : 50.0;",
        "output_threshold_pct_fall : 50.0;", "slew_lower_threshold_pct_rise : 20.0;",
        "slew_lower_threshold_pct_fall : 20.0;", "slew_upper_threshold_pct_rise : 80.0;",
        "slew_upper_threshold_pct_fall : 80.0;", "slew_derate_from_library : 1.0;", "nom_process : 1.0;",
        "nom_voltage : 1.44;", "nom_temperature : -40.0;",
        "default_operating_conditions : \"ss_n40C_1v44\";", "voltage_map(\"VPWR\", 1.44);",
        "voltage_map(\"VGND\", 0.0);", "voltage_map(\"VPB\", 1.44);", "voltage_map(\"VNB\", 0.0);",
        "default_max_transition : 1.75;"})
    EXPECT_NE(text.find(line), std::string::npos) << line;
  EXPECT_EQ(text.find("0.75"), std::string::npos) << "the kit's slew derate leaked into the library";
  const std::string oc = group_of(text, "operating_conditions (\"ss_n40C_1v44\")");
  EXPECT_NE(oc.find("process : 1.0;"), std::string::npos) << oc;
  EXPECT_NE(oc.find("voltage : 1.44;"), std::string::npos) << oc;
  EXPECT_NE(oc.find("temperature : -40.0;"), std::string::npos) << oc;
}

TEST(WriteLiberty, OneTemplatePerShape) {
  const std::string text = written(synthetic_library());
  const std::string t43 = group_of(text, "lu_table_template (\"delay_template_4x3\")");
  ASSERT_FALSE(t43.empty());
  EXPECT_NE(t43.find("variable_1 : input_net_transition;"), std::string::npos) << t43;
  EXPECT_NE(t43.find("variable_2 : total_output_net_capacitance;"), std::string::npos) << t43;
  EXPECT_NE(t43.find("index_1(\"1, 2, 3, 4\");"), std::string::npos) << t43;
  EXPECT_NE(t43.find("index_2(\"1, 2, 3\");"), std::string::npos) << t43;
  EXPECT_NE(text.find("lu_table_template (\"delay_template_2x2\")"), std::string::npos);
  const std::regex tmpl("lu_table_template");
  EXPECT_EQ(std::distance(std::sregex_iterator(text.begin(), text.end(), tmpl), std::sregex_iterator()), 2);
}

TEST(WriteLiberty, CellsPinsAndTables) {
  const LibraryModel lib = synthetic_library();
  const std::string text = written(lib);
  const std::string buf = group_of(text, "cell (\"olct_test__clkbuf_2\")");
  ASSERT_FALSE(buf.empty());
  EXPECT_NE(buf.find("area : 5.0048;"), std::string::npos);
  for (const char* pg : {"VGND", "VNB", "VPB", "VPWR"}) {
    const std::string g = group_of(buf, std::string("pg_pin (\"") + pg + "\")");
    EXPECT_NE(g.find(std::string("voltage_name : \"") + pg + "\";"), std::string::npos) << g;
  }
  EXPECT_NE(group_of(buf, "pg_pin (\"VPWR\")").find("pg_type : primary_power;"), std::string::npos);
  EXPECT_NE(group_of(buf, "pg_pin (\"VGND\")").find("pg_type : primary_ground;"), std::string::npos);
  EXPECT_NE(group_of(buf, "pg_pin (\"VPB\")").find("pg_type : nwell;"), std::string::npos);
  EXPECT_NE(group_of(buf, "pg_pin (\"VNB\")").find("pg_type : pwell;"), std::string::npos);

  const std::string a = group_of(buf, "pin (\"A\")");
  EXPECT_NE(a.find("direction : input;"), std::string::npos) << a;
  EXPECT_NE(a.find("related_power_pin : \"VPWR\";"), std::string::npos) << a;
  EXPECT_NE(a.find("related_ground_pin : \"VGND\";"), std::string::npos) << a;
  EXPECT_NE(a.find("capacitance : 0.0018;"), std::string::npos) << a;  // mean of 0.0019 and 0.0017
  EXPECT_NE(a.find("rise_capacitance : 0.0019;"), std::string::npos) << a;
  EXPECT_NE(a.find("fall_capacitance : 0.0017;"), std::string::npos) << a;

  const std::string x = group_of(buf, "pin (\"X\")");
  EXPECT_NE(x.find("direction : output;"), std::string::npos) << x;
  EXPECT_NE(x.find("function : \"A\";"), std::string::npos) << x;
  EXPECT_NE(x.find("max_transition : 1.5;"), std::string::npos) << x;
  EXPECT_NE(x.find("max_capacitance : 0.31;"), std::string::npos) << x;
  const std::string timing = group_of(x, "timing ()");
  EXPECT_NE(timing.find("related_pin : \"A\";"), std::string::npos) << timing;
  EXPECT_NE(timing.find("timing_sense : positive_unate;"), std::string::npos) << timing;
  EXPECT_NE(timing.find("timing_type : combinational;"), std::string::npos) << timing;
  const std::string rise = group_of(timing, "cell_rise (\"delay_template_4x3\")");
  EXPECT_NE(rise.find("index_1(\"0.01, 0.05, 0.2, 0.8\");"), std::string::npos) << rise;
  EXPECT_NE(rise.find("index_2(\"0.0005, 0.005, 0.05\");"), std::string::npos) << rise;
  // one quoted row per index_1 entry, joined by ", \" continuations
  const Table& t = lib.cells[0].arcs[0].cell_rise;
  std::string rows;
  for (std::size_t i = 0; i < 4; ++i) {
    std::string row;
    for (std::size_t j = 0; j < 3; ++j) row += (j ? ", " : "") + liberty_number(t.at(i, j));
    rows += (i ? ", \\\n                           \"" : "values(\"") + row + "\"";
  }
  EXPECT_NE(rise.find(rows + ");"), std::string::npos) << rise << "\nwant:\n" << rows;
  for (const char* g : {"cell_fall (", "rise_transition (", "fall_transition ("})
    EXPECT_FALSE(group_of(timing, g).empty()) << g;

  const std::string inv = group_of(text, "cell (\"olct_test__clkinv_4\")");
  ASSERT_FALSE(inv.empty());
  EXPECT_NE(inv.find("area : 6.256;"), std::string::npos);
  EXPECT_NE(inv.find("pg_pin (\"VPWR\")"), std::string::npos) << "default pg_pins missing";
  EXPECT_NE(inv.find("function : \"!A\";"), std::string::npos);
  EXPECT_NE(inv.find("timing_sense : negative_unate;"), std::string::npos);
  // same 4 x 3 template as the buffer, but its own index values
  const std::string irise = group_of(inv, "cell_rise (\"delay_template_4x3\")");
  EXPECT_NE(irise.find("index_1(\"0.02, 0.07, 0.3, 1.1\");"), std::string::npos) << irise;
  EXPECT_NE(irise.find("index_2(\"0.001, 0.011, 0.12\");"), std::string::npos) << irise;
  const std::string itran = group_of(inv, "rise_transition (\"delay_template_2x2\")");
  EXPECT_NE(itran.find("index_1(\"0.02, 1.1\");"), std::string::npos) << itran;
}

TEST(WriteLiberty, RefusesBadModels) {
  LibraryModel lib = synthetic_library();
  lib.cells[0].arcs[0].cell_fall.values.pop_back();
  EXPECT_THROW(written(lib), LibertyWriteError);
  lib = synthetic_library();
  lib.cells[1].arcs[0].related_pin = "B";
  EXPECT_THROW(written(lib), LibertyWriteError);
  lib = synthetic_library();
  lib.cells[1].arcs[0].timing_sense = "positive";
  EXPECT_THROW(written(lib), LibertyWriteError);
  lib = synthetic_library();
  lib.cells[0].area = 0;
  EXPECT_THROW(written(lib), LibertyWriteError);
  lib = synthetic_library();
  lib.cells[0].pg_pins[3].voltage_name = "KAPWR";
  EXPECT_THROW(written(lib), LibertyWriteError);
  lib = synthetic_library();
  lib.cells[0].pins[1].max_transition = std::nan("");
  EXPECT_THROW(written(lib), LibertyWriteError);
  lib = synthetic_library();
  lib.cells[1].pins[1].name = "A";  // output named like the input
  EXPECT_THROW(written(lib), LibertyWriteError);
  lib = synthetic_library();
  lib.cells[1].name = "bad \"name\"";
  EXPECT_THROW(written(lib), LibertyWriteError);
  // nothing is written for a refused model
  std::ostringstream out;
  EXPECT_THROW(write_liberty(lib, out), LibertyWriteError);
  EXPECT_TRUE(out.str().empty());
}

TEST(WriteLiberty, BannerCannotCloseTheComment) {
  LibraryModel lib = synthetic_library();
  lib.generator = "olclocktree */ library (x) {\nnext";
  const std::string text = written(lib);
  const auto line_end = text.find('\n', text.find("Written by:"));
  const std::string banner = text.substr(text.find("Written by:"), line_end - text.find("Written by:"));
  EXPECT_EQ(banner.find("*/"), banner.size() - 2) << banner;
}

TEST(WriteLibertyFile, CreatesParentFolders) {
  TempDir dir;
  const fs::path file = dir / "a/b/olct_test.lib";
  write_liberty_file(synthetic_library(), file.string());
  EXPECT_EQ(slurp(file), written(synthetic_library()));
  EXPECT_FALSE(fs::exists(file.string() + ".tmp"));
}

TEST(WriteLibertyFile, FailureThrows) {
  TempDir dir;
  std::ofstream(dir / "plain_file") << "x";
  EXPECT_THROW(write_liberty_file(synthetic_library(), (dir / "plain_file/lib/x.lib").string()),
               LibertyWriteError);
  fs::create_directories(dir / "is_a_folder");
  EXPECT_THROW(write_liberty_file(synthetic_library(), (dir / "is_a_folder").string()), LibertyWriteError);
  LibraryModel bad = synthetic_library();
  bad.cells.clear();
  EXPECT_THROW(write_liberty_file(bad, (dir / "bad.lib").string()), LibertyWriteError);
  EXPECT_FALSE(fs::exists(dir / "bad.lib"));
}

TEST(WriteLibertyTools, OpenStaReadsWithoutWarning) {
  ASSERT_TRUE(on_path("sta")) << "OpenSTA (sta) is not on PATH";
  TempDir dir;
  const fs::path lib = dir / "olct_test.lib";
  write_liberty_file(synthetic_library(), lib.string());
  const fs::path tcl = dir / "read.tcl";
  std::ofstream(tcl) << "read_liberty {" << lib.string() << "}\n"
                     << "puts \"olct cells: [llength [get_lib_cells olct_test__ss_n40C_1v44/*]]\"\n"
                     << "exit\n";
  std::string output;
  const int rc = run_command("sta -no_init -no_splash -exit '" + tcl.string() + "'", dir / "sta.log", output);
  EXPECT_EQ(rc, 0) << output;
  EXPECT_NE(output.find("olct cells: 2"), std::string::npos) << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;
  EXPECT_EQ(output.find("Error"), std::string::npos) << output;
}

TEST(WriteLibertyTools, YosysReadsIt) {
  ASSERT_TRUE(on_path("yosys")) << "Yosys is not on PATH";
  TempDir dir;
  const fs::path lib = dir / "olct_test.lib";
  write_liberty_file(synthetic_library(), lib.string());
  std::string output;
  const int rc = run_command("yosys -q -p \"read_liberty -lib " + lib.string() + "\"", dir / "yosys.log", output);
  EXPECT_EQ(rc, 0) << output;
  EXPECT_EQ(output.find("ERROR"), std::string::npos) << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;
}

namespace {

// The number after "Delay = " that follows the arc line "from -> to" in a report_dcalc output
double dcalc_delay(const std::string& report, const std::string& arc) {
  const auto at = report.find(arc);
  if (at == std::string::npos) return std::nan("");
  const auto d = report.find("Delay = ", at);
  if (d == std::string::npos) return std::nan("");
  return std::stod(report.substr(d + 8));
}

}  // namespace

// OpenSTA must use each table's own index_1/index_2, not the template's
// placeholders: its delays match Table::lookup at a point inside the tables
TEST(WriteLibertyTools, OpenStaInterpolatesTheTablesOwnAxes) {
  ASSERT_TRUE(on_path("sta")) << "OpenSTA (sta) is not on PATH";
  TempDir dir;
  const LibraryModel model = synthetic_library();
  const fs::path lib = dir / "olct_test.lib";
  write_liberty_file(model, lib.string());
  const fs::path v = dir / "top.v";
  std::ofstream(v) << "module top (in, out_b, out_i);\n  input in;\n  output out_b, out_i;\n"
                   << "  olct_test__clkbuf_2 ub (.A(in), .X(out_b));\n"
                   << "  olct_test__clkinv_4 ui (.A(in), .Y(out_i));\nendmodule\n";
  const double slew = 0.123, load = 0.0317;
  const fs::path tcl = dir / "dcalc.tcl";
  std::ofstream(tcl) << "read_liberty {" << lib.string() << "}\n"
                     << "read_verilog {" << v.string() << "}\n"
                     << "link_design top\n"
                     << "set_input_transition " << slew << " [get_ports in]\n"
                     << "set_load " << load << " [get_ports {out_b out_i}]\n"
                     << "report_dcalc -from ub/A -to ub/X -digits 9\n"
                     << "report_dcalc -from ui/A -to ui/Y -digits 9\n"
                     << "exit\n";
  std::string output;
  const int rc = run_command("sta -no_init -no_splash -exit '" + tcl.string() + "'", dir / "sta.log", output);
  ASSERT_EQ(rc, 0) << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;
  // OpenSTA holds tables in single precision: agree to 1e-6 ns
  const ArcModel& b = model.cells[0].arcs[0];
  const ArcModel& i = model.cells[1].arcs[0];
  EXPECT_NEAR(dcalc_delay(output, "A ^ -> X ^"), b.cell_rise.lookup(slew, load), 1e-6) << output;
  EXPECT_NEAR(dcalc_delay(output, "A v -> X v"), b.cell_fall.lookup(slew, load), 1e-6) << output;
  EXPECT_NEAR(dcalc_delay(output, "A ^ -> Y v"), i.cell_fall.lookup(slew, load), 1e-6) << output;
  EXPECT_NEAR(dcalc_delay(output, "A v -> Y ^"), i.cell_rise.lookup(slew, load), 1e-6) << output;
}

// ----------------------------------------------------------------------
// Gate and flip-flop sample
// ----------------------------------------------------------------------

namespace {

Table one_axis(std::vector<double> index, std::vector<double> values) {
  Table t;
  t.index_1 = std::move(index);
  t.values = std::move(values);
  return t;
}

LeakageModel leakage(const std::string& when, double value) {
  LeakageModel model;
  model.when = when;
  model.value = value;
  return model;
}

// A NAND with both arcs and a D flip-flop with every check, power and leakage group
LibraryModel gate_and_flop_library() {
  LibraryModel lib = synthetic_library();
  const std::vector<double> slews = {0.01, 0.09, 0.6, 5.0};
  const std::vector<double> loads = {0.0005, 0.004, 0.03};
  const std::vector<double> clock_slews = {0.01, 0.2236, 5.0};
  const std::vector<double> data_slews = {0.01, 0.2236, 5.0};

  CellModel nand;
  nand.name = "olct_test__nand2_1";
  nand.area = 3.7536;
  PinModel y = output_pin("Y", "!(A&B)", 5.0, 0.03);
  for (const char* input : {"A", "B"}) {
    const double shift = input[0] == 'A' ? 0 : 0.004;
    ArcModel arc;
    arc.related_pin = input;
    arc.timing_sense = "negative_unate";
    arc.cell_rise = make_table(slews, loads, 0.061 + shift, 0.02, 3.1);
    arc.cell_fall = make_table(slews, loads, 0.052 + shift, 0.015, 2.4);
    arc.rise_transition = make_table(slews, loads, 0.031 + shift, 0.3, 6.2);
    arc.fall_transition = make_table(slews, loads, 0.024 + shift, 0.25, 4.7);
    nand.arcs.push_back(arc);
    PowerModel power;
    power.related_pin = input;
    power.rise_power = make_table(slews, loads, 0.0011 + shift / 10, 0.0002, -0.001);
    power.fall_power = make_table(slews, loads, 0.0017 + shift / 10, 0.0003, 0.0004);
    y.power.push_back(power);
  }
  nand.pins = {input_pin("A", 0.0023, 0.0021), input_pin("B", 0.0024, 0.0022), y};
  nand.leakage = {leakage("!A&!B", 0.0061), leakage("!A&B", 0.0143), leakage("A&!B", 0.0098), leakage("A&B", 0.0312)};

  CellModel flop;
  flop.name = "olct_test__dfxtp_1";
  flop.area = 20.0192;
  flop.ff = {{"CLK", "D"}};

  PinModel clock = input_pin("CLK", 0.0015, 0.0014);
  clock.clock = true;
  ConstraintModel pulse;
  pulse.related_pin = "CLK";
  pulse.timing_type = "min_pulse_width";
  pulse.rise_constraint = one_axis(clock_slews, {0.231, 0.245, 3.11});
  pulse.fall_constraint = one_axis(clock_slews, {0.187, 0.203, 2.97});
  clock.constraints = {pulse};
  PowerModel clock_power;
  clock_power.rise_power = one_axis(clock_slews, {0.0042, 0.0044, 0.0071});
  clock_power.fall_power = one_axis(clock_slews, {0.0039, 0.0040, 0.0066});
  clock.power = {clock_power};

  PinModel data = input_pin("D", 0.0014, 0.0013);
  ConstraintModel setup;
  setup.related_pin = "CLK";
  setup.timing_type = "setup_rising";
  setup.rise_constraint = make_table(clock_slews, data_slews, 0.152, -0.03, 0.41);
  setup.fall_constraint = make_table(clock_slews, data_slews, 0.238, -0.05, 0.63);
  ConstraintModel hold;
  hold.related_pin = "CLK";
  hold.timing_type = "hold_rising";
  hold.rise_constraint = make_table(clock_slews, data_slews, -0.071, 0.04, -0.35);
  hold.fall_constraint = make_table(clock_slews, data_slews, -0.093, 0.06, -0.56);
  data.constraints = {setup, hold};
  PowerModel data_clock_low;
  data_clock_low.when = "!CLK";
  data_clock_low.rise_power = one_axis({0.01, 5.0}, {0.0083, 0.0096});
  data_clock_low.fall_power = one_axis({0.01, 5.0}, {0.0107, 0.0122});
  PowerModel data_clock_high;
  data_clock_high.when = "CLK";
  data_clock_high.rise_power = one_axis({0.01, 5.0}, {0.000002, 0.00041});
  data_clock_high.fall_power = one_axis({0.01, 5.0}, {0.00365, 0.0042});
  data.power = {data_clock_low, data_clock_high};

  PinModel q = output_pin("Q", "IQ", 5.0, 0.03);
  ArcModel clock_to_q;
  clock_to_q.related_pin = "CLK";
  clock_to_q.timing_sense = "non_unate";
  clock_to_q.timing_type = "rising_edge";
  clock_to_q.cell_rise = make_table(slews, loads, 0.381, 0.05, 3.3);
  clock_to_q.cell_fall = make_table(slews, loads, 0.402, 0.06, 2.9);
  clock_to_q.rise_transition = make_table(slews, loads, 0.041, 0.01, 5.8);
  clock_to_q.fall_transition = make_table(slews, loads, 0.036, 0.01, 4.4);
  flop.arcs = {clock_to_q};
  PowerModel q_power;
  q_power.related_pin = "CLK";
  q_power.rise_power = make_table(slews, loads, 0.0091, 0.0011, -0.002);
  q_power.fall_power = make_table(slews, loads, 0.0083, 0.0012, 0.0005);
  q.power = {q_power};
  flop.pins = {clock, data, q};
  for (int state = 0; state < 8; ++state) {
    const std::string when = std::string(state & 4 ? "" : "!") + "CLK&" + (state & 2 ? "" : "!") + "D&" +
                             (state & 1 ? "" : "!") + "Q";
    flop.leakage.push_back(leakage(when, 0.0004 + 0.00001 * state * state));
  }

  lib.cells.push_back(nand);
  lib.cells.push_back(flop);
  return lib;
}

CellModel& cell_of(LibraryModel& lib, const std::string& name) {
  for (auto& cell : lib.cells)
    if (cell.name == name) return cell;
  throw std::runtime_error("no cell " + name);
}

PinModel& pin_of(CellModel& cell, const std::string& name) {
  for (auto& pin : cell.pins)
    if (pin.name == name) return pin;
  throw std::runtime_error("no pin " + name);
}

std::string refusal(const LibraryModel& lib) {
  return thrown_message<LibertyWriteError>([&] { written(lib); });
}

std::size_t count_of(const std::string& text, const std::string& part) {
  std::size_t count = 0;
  for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
  return count;
}

}  // namespace

TEST(WriteLiberty, TemplatesForEveryShapeAndKind) {
  const std::string text = written(gate_and_flop_library());
  const std::string setup = group_of(text, "lu_table_template (\"constraint_template_3x3\")");
  EXPECT_NE(setup.find("variable_1 : related_pin_transition;"), std::string::npos) << setup;
  EXPECT_NE(setup.find("variable_2 : constrained_pin_transition;"), std::string::npos) << setup;
  const std::string pulse = group_of(text, "lu_table_template (\"constraint_template_3\")");
  EXPECT_NE(pulse.find("variable_1 : related_pin_transition;"), std::string::npos) << pulse;
  EXPECT_EQ(pulse.find("variable_2"), std::string::npos) << pulse;
  EXPECT_EQ(pulse.find("index_2"), std::string::npos) << pulse;
  const std::string arc_power = group_of(text, "power_lut_template (\"power_template_4x3\")");
  EXPECT_NE(arc_power.find("variable_1 : input_transition_time;"), std::string::npos) << arc_power;
  EXPECT_NE(arc_power.find("variable_2 : total_output_net_capacitance;"), std::string::npos) << arc_power;
  const std::string pin_power = group_of(text, "power_lut_template (\"power_template_3\")");
  EXPECT_NE(pin_power.find("variable_1 : input_transition_time;"), std::string::npos) << pin_power;
  EXPECT_EQ(pin_power.find("variable_2"), std::string::npos) << pin_power;
  EXPECT_FALSE(group_of(text, "power_lut_template (\"power_template_2\")").empty());

  // only the shapes used
  EXPECT_EQ(count_of(text, "lu_table_template ("), 4u);  // delay 4x3 and 2x2, constraint 3x3 and 3
  EXPECT_EQ(count_of(text, "power_lut_template ("), 3u);
  EXPECT_EQ(text.find("power_template_2x2"), std::string::npos);
  EXPECT_EQ(written(synthetic_library()).find("power_lut_template"), std::string::npos);
}

TEST(WriteLiberty, FlipFlopGroups) {
  LibraryModel lib = gate_and_flop_library();
  const std::string text = written(lib);
  const std::string flop = group_of(text, "cell (\"olct_test__dfxtp_1\")");
  ASSERT_FALSE(flop.empty());
  const std::string ff = group_of(flop, "ff (\"IQ\", \"IQ_N\")");
  EXPECT_NE(ff.find("clocked_on : \"CLK\";"), std::string::npos) << ff;
  EXPECT_NE(ff.find("next_state : \"D\";"), std::string::npos) << ff;

  // clock pin
  const std::string clock = group_of(flop, "pin (\"CLK\")");
  EXPECT_NE(clock.find("clock : true;"), std::string::npos) << clock;
  const std::string pulse = group_of(clock, "timing ()");
  EXPECT_NE(pulse.find("related_pin : \"CLK\";"), std::string::npos) << pulse;
  EXPECT_NE(pulse.find("timing_type : min_pulse_width;"), std::string::npos) << pulse;
  const std::string high = group_of(pulse, "rise_constraint (\"constraint_template_3\")");
  EXPECT_NE(high.find("index_1(\"0.01, 0.2236, 5.0\");"), std::string::npos) << high;
  EXPECT_NE(high.find("values(\"0.231, 0.245, 3.11\");"), std::string::npos) << high;
  EXPECT_EQ(high.find("index_2"), std::string::npos) << high;
  const std::string low = group_of(pulse, "fall_constraint (\"constraint_template_3\")");
  EXPECT_NE(low.find("values(\"0.187, 0.203, 2.97\");"), std::string::npos) << low;
  const std::string clock_power = group_of(clock, "internal_power ()");
  EXPECT_EQ(clock_power.find("related_pin"), std::string::npos) << clock_power;
  EXPECT_NE(group_of(clock_power, "rise_power (\"power_template_3\")").find("values(\"0.0042, 0.0044, 0.0071\");"),
            std::string::npos)
      << clock_power;
  EXPECT_NE(group_of(clock_power, "fall_power (\"power_template_3\")").find("values(\"0.0039, 0.004, 0.0066\");"),
            std::string::npos)
      << clock_power;

  // data pin: setup then hold, the hold written negative
  const std::string data = group_of(flop, "pin (\"D\")");
  EXPECT_EQ(data.find("clock :"), std::string::npos) << data;
  const auto setup_at = data.find("timing_type : setup_rising;");
  const auto hold_at = data.find("timing_type : hold_rising;");
  ASSERT_NE(setup_at, std::string::npos) << data;
  ASSERT_NE(hold_at, std::string::npos) << data;
  EXPECT_LT(setup_at, hold_at);
  const std::string hold = group_of(data.substr(data.rfind("timing ()", hold_at)), "timing ()");
  EXPECT_NE(hold.find("related_pin : \"CLK\";"), std::string::npos) << hold;
  const std::string hold_rise = group_of(hold, "rise_constraint (\"constraint_template_3x3\")");
  EXPECT_NE(hold_rise.find("index_1(\"0.01, 0.2236, 5.0\");"), std::string::npos) << hold_rise;
  EXPECT_NE(hold_rise.find("index_2(\"0.01, 0.2236, 5.0\");"), std::string::npos) << hold_rise;
  const Table& table = lib.cells[3].pins[1].constraints[1].rise_constraint;
  EXPECT_LT(table.at(0, 1), 0);
  EXPECT_NE(hold_rise.find("values(\"" + liberty_number(table.at(0, 0)) + ", " + liberty_number(table.at(0, 1))),
            std::string::npos)
      << hold_rise;
  EXPECT_NE(group_of(data, "internal_power ()").find("rise_power (\"power_template_2\")"), std::string::npos) << data;
  EXPECT_EQ(count_of(data, "internal_power ()"), 2u);

  // output
  const std::string q = group_of(flop, "pin (\"Q\")");
  EXPECT_NE(q.find("function : \"IQ\";"), std::string::npos) << q;
  const std::string arc = group_of(q, "timing ()");
  EXPECT_NE(arc.find("related_pin : \"CLK\";"), std::string::npos) << arc;
  EXPECT_NE(arc.find("timing_sense : non_unate;"), std::string::npos) << arc;
  EXPECT_NE(arc.find("timing_type : rising_edge;"), std::string::npos) << arc;
  const std::string q_power = group_of(q, "internal_power ()");
  EXPECT_NE(q_power.find("related_pin : \"CLK\";"), std::string::npos) << q_power;
  EXPECT_NE(q_power.find("rise_power (\"power_template_4x3\")"), std::string::npos) << q_power;
  EXPECT_NE(q_power.find("fall_power (\"power_template_4x3\")"), std::string::npos) << q_power;
}

// Each D group holds its own when and its own values, so a swap shows
TEST(WriteLiberty, DataPowerPerClockLevel) {
  const std::string text = written(gate_and_flop_library());
  const std::string data = group_of(group_of(text, "cell (\"olct_test__dfxtp_1\")"), "pin (\"D\")");
  const auto low_at = data.find("internal_power ()");
  ASSERT_NE(low_at, std::string::npos) << data;
  const std::string clock_low = group_of(data.substr(low_at), "internal_power ()");
  const std::string clock_high = group_of(data.substr(low_at + clock_low.size()), "internal_power ()");
  EXPECT_EQ(clock_low.find("related_pin"), std::string::npos) << clock_low;
  EXPECT_NE(clock_low.find("internal_power () {\n                when : \"!CLK\";\n"), std::string::npos) << clock_low;
  EXPECT_NE(group_of(clock_low, "rise_power").find("values(\"0.0083, 0.0096\");"), std::string::npos) << clock_low;
  EXPECT_NE(group_of(clock_low, "fall_power").find("values(\"0.0107, 0.0122\");"), std::string::npos) << clock_low;
  EXPECT_NE(clock_high.find("internal_power () {\n                when : \"CLK\";\n"), std::string::npos) << clock_high;
  EXPECT_NE(group_of(clock_high, "rise_power").find("values(\"2e-06, 0.00041\");"), std::string::npos) << clock_high;
  EXPECT_NE(group_of(clock_high, "fall_power").find("values(\"0.00365, 0.0042\");"), std::string::npos) << clock_high;

  // groups without a when carry none
  const std::string clock = group_of(group_of(text, "cell (\"olct_test__dfxtp_1\")"), "pin (\"CLK\")");
  EXPECT_EQ(group_of(clock, "internal_power ()").find("when"), std::string::npos) << clock;
  const std::string q = group_of(group_of(text, "cell (\"olct_test__dfxtp_1\")"), "pin (\"Q\")");
  EXPECT_NE(q.find("related_pin : \"CLK\";\n                rise_power"), std::string::npos) << q;
}

TEST(WriteLiberty, GatePowerAndLeakage) {
  const std::string text = written(gate_and_flop_library());
  const std::string nand = group_of(text, "cell (\"olct_test__nand2_1\")");
  ASSERT_FALSE(nand.empty());
  EXPECT_EQ(nand.find("ff ("), std::string::npos);
  EXPECT_EQ(count_of(nand, "timing ()"), 2u);
  EXPECT_EQ(count_of(nand, "internal_power ()"), 2u);
  const std::string y = group_of(nand, "pin (\"Y\")");
  EXPECT_NE(y.find("function : \"!(A&B)\";"), std::string::npos) << y;
  EXPECT_NE(y.find("related_pin : \"B\";\n                rise_power"), std::string::npos) << y;
  EXPECT_NE(y.find("timing_type : combinational;"), std::string::npos) << y;

  // mean of 0.0061, 0.0143, 0.0098, 0.0312
  EXPECT_NE(nand.find("cell_leakage_power : " + liberty_number((0.0061 + 0.0143 + 0.0098 + 0.0312) / 4) + ";"),
            std::string::npos)
      << nand;
  EXPECT_EQ(count_of(nand, "leakage_power ()"), 4u);
  const std::string state = group_of(nand, "leakage_power ()");
  EXPECT_NE(state.find("when : \"!A&!B\";"), std::string::npos) << state;
  EXPECT_NE(state.find("value : 0.0061;"), std::string::npos) << state;
  EXPECT_NE(nand.find("when : \"A&B\";\n            value : 0.0312;"), std::string::npos) << nand;

  const std::string flop = group_of(text, "cell (\"olct_test__dfxtp_1\")");
  EXPECT_EQ(count_of(flop, "leakage_power ()"), 8u);
  EXPECT_NE(flop.find("when : \"CLK&D&Q\";\n            value : " + liberty_number(0.0004 + 0.00001 * 49) + ";"),
            std::string::npos)
      << flop;

  // a cell without leakage states gets no cell_leakage_power
  EXPECT_EQ(group_of(text, "cell (\"olct_test__clkbuf_2\")").find("leakage"), std::string::npos);
}

TEST(WriteLiberty, MeanLeakageInEitherOrder) {
  LibraryModel lib = gate_and_flop_library();
  CellModel& nand = cell_of(lib, "olct_test__nand2_1");
  nand.leakage = {leakage("A&B", 0.03), leakage("!A&!B", 0.01)};
  const std::string forward = group_of(written(lib), "cell (\"olct_test__nand2_1\")");
  nand.leakage = {leakage("!A&!B", 0.01), leakage("A&B", 0.03)};
  const std::string backward = group_of(written(lib), "cell (\"olct_test__nand2_1\")");
  EXPECT_NE(forward.find("cell_leakage_power : 0.02;"), std::string::npos) << forward;
  EXPECT_NE(backward.find("cell_leakage_power : 0.02;"), std::string::npos) << backward;
}

TEST(WriteLiberty, RefusesBadChecksPowerAndLeakage) {
  const std::string flop_name = "olct_test__dfxtp_1";
  const std::string nand_name = "olct_test__nand2_1";
  auto expect_refused = [&](const std::function<void(LibraryModel&)>& change, const std::string& part) {
    LibraryModel lib = gate_and_flop_library();
    change(lib);
    const std::string message = refusal(lib);
    EXPECT_NE(message.find(part), std::string::npos) << message;
  };

  // the sample itself passes
  EXPECT_NO_THROW(written(gate_and_flop_library()));

  // timing checks
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "D").constraints[0].related_pin = "Q"; },
                 "related_pin is not an input");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "D").constraints[1].related_pin = "nokit"; },
                 "related_pin is not an input");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "D").constraints[0].timing_type = "setup_falling"; },
                 "setup_falling");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "D").constraints[0].related_pin = "D"; },
                 "own pin");
  expect_refused([&](LibraryModel& lib) {
    ConstraintModel& setup = pin_of(cell_of(lib, flop_name), "D").constraints[0];
    setup.fall_constraint = one_axis({0.01, 0.2236, 5.0}, {0.1, 0.2, 0.3});
  }, "1-D table where one over two axes");
  expect_refused([&](LibraryModel& lib) {
    pin_of(cell_of(lib, flop_name), "D").constraints[1].rise_constraint.values.pop_back();
  }, "rise_constraint");
  expect_refused([&](LibraryModel& lib) {
    ConstraintModel& pulse = pin_of(cell_of(lib, flop_name), "CLK").constraints[0];
    pulse.rise_constraint = make_table({0.01, 5.0}, {0.01, 5.0}, 0.2, 0.1, 0.1);
  }, "over two axes where a 1-D one");
  expect_refused([&](LibraryModel& lib) {
    pin_of(cell_of(lib, flop_name), "CLK").constraints[0].fall_constraint.values.push_back(3.5);
  }, "1-D table has 4 values for 3 index_1 points");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "CLK").constraints[0].related_pin = "D"; },
                 "min_pulse_width must be related to its own pin");
  expect_refused([&](LibraryModel& lib) {
    PinModel& q = pin_of(cell_of(lib, flop_name), "Q");
    q.constraints = pin_of(cell_of(lib, flop_name), "D").constraints;
  }, "an output holds no timing check");

  // internal power
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, nand_name), "Y").power[1].related_pin = "Y"; },
                 "related_pin is not an input");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, nand_name), "Y").power[1].related_pin = "A"; },
                 "written twice");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "CLK").power[0].related_pin = "D"; },
                 "own power has no related_pin");
  expect_refused([&](LibraryModel& lib) {
    pin_of(cell_of(lib, flop_name), "D").power[0].fall_power = make_table({0.01, 5.0}, {0.01, 5.0}, 0.2, 0.1, 0.1);
  }, "fall_power");
  expect_refused([&](LibraryModel& lib) {
    pin_of(cell_of(lib, nand_name), "Y").power[0].rise_power = one_axis({0.01, 5.0}, {0.1, 0.2});
  }, "rise_power");

  // when of internal power
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "D").power[1].when = "!CLK"; },
                 "internal_power when '!CLK': written twice");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "D").power[1].when = "nokit_pin"; },
                 "names nokit_pin");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "D").power[1].when = "CLK&A"; },
                 "names A");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "D").power[0].when = "!(CLK"; },
                 "unbalanced parentheses");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "D").power[0].when = "CLK)&(!D"; },
                 "unbalanced parentheses");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "D").power[0].when = "CLK;"; },
                 "no Liberty operator");
  expect_refused([&](LibraryModel& lib) {
    for (PowerModel& power : pin_of(cell_of(lib, flop_name), "D").power) power.when.clear();
  }, "pin D internal_power: written twice");
  {
    LibraryModel lib = gate_and_flop_library();
    for (PowerModel& power : pin_of(cell_of(lib, nand_name), "Y").power) power.when = "!A|!B";
    EXPECT_NO_THROW(written(lib));
  }
  expect_refused([&](LibraryModel& lib) {
    PinModel& y = pin_of(cell_of(lib, nand_name), "Y");
    y.power[0].when = "B";
    y.power[1].related_pin = "A";
    y.power[1].when = "B";
  }, "from A when 'B': written twice");

  // storage and functions
  expect_refused([&](LibraryModel& lib) { cell_of(lib, flop_name).ff.push_back({"CLK", "D"}); }, "2 ff groups");
  expect_refused([&](LibraryModel& lib) { cell_of(lib, flop_name).ff[0].clocked_on = "Q"; }, "clocked_on names Q");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, nand_name), "Y").function = "IQ"; }, "names IQ");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, nand_name), "Y").function = "!(A&C)"; }, "names C");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, nand_name), "Y").function = "!(A;B)"; },
                 "no Liberty operator");
  expect_refused([&](LibraryModel& lib) { cell_of(lib, flop_name).ff.clear(); }, "names IQ");
  expect_refused([&](LibraryModel& lib) {
    CellModel& flop = cell_of(lib, flop_name);
    flop.ff.clear();
    pin_of(flop, "Q").function = "D";
  }, "rising_edge arc needs an ff group");
  expect_refused([&](LibraryModel& lib) { cell_of(lib, flop_name).arcs[0].timing_type = "falling_edge"; },
                 "timing_type 'falling_edge'");
  expect_refused([&](LibraryModel& lib) { pin_of(cell_of(lib, flop_name), "Q").clock = true; }, "cannot be a clock");

  // leakage
  expect_refused([&](LibraryModel& lib) { cell_of(lib, flop_name).leakage[3].when = "!CLK&IQ"; }, "names IQ");
  expect_refused([&](LibraryModel& lib) { cell_of(lib, nand_name).leakage[0].when = "!A&!nokit_pin"; },
                 "names nokit_pin");
  expect_refused([&](LibraryModel& lib) { cell_of(lib, nand_name).leakage[2].value = -1e-9; }, "want a number >= 0");
  expect_refused([&](LibraryModel& lib) { cell_of(lib, nand_name).leakage[2].value = std::nan(""); }, "want a number >= 0");
  expect_refused([&](LibraryModel& lib) { cell_of(lib, nand_name).leakage[2].when = "!A&B"; }, "written twice");
  expect_refused([&](LibraryModel& lib) { cell_of(lib, nand_name).leakage[2].when = ""; }, "is empty");
}

TEST(WriteLiberty, ZeroLeakageIsWritten) {
  LibraryModel lib = gate_and_flop_library();
  cell_of(lib, "olct_test__nand2_1").leakage[0].value = 0;
  EXPECT_NE(written(lib).find("when : \"!A&!B\";\n            value : 0.0;"), std::string::npos);
}

// ----------------------------------------------------------------------
// Gate and flip-flop sample in OpenSTA and Yosys
// ----------------------------------------------------------------------

namespace {

// The first number on the first report line that holds the label
double report_value(const std::string& report, const std::string& label) {
  std::istringstream lines(report);
  std::string line;
  while (std::getline(lines, line)) {
    if (line.find(label) == std::string::npos) continue;
    std::istringstream words(line);
    std::vector<std::string> tokens;
    std::string token;
    while (words >> token) tokens.push_back(token);
    for (const auto& word : tokens) {
      double value = 0;
      if (parse_number(word, value)) return value;
    }
  }
  return std::nan("");
}

}  // namespace

// OpenSTA takes setup, hold and min_pulse_width from the written checks:
// with 0.2236 ns on both clock and data the values are the tables' (1, 1)
TEST(WriteLibertyTools, OpenStaReadsGateAndFlopChecks) {
  ASSERT_TRUE(on_path("sta")) << "OpenSTA (sta) is not on PATH";
  TempDir dir;
  const LibraryModel model = gate_and_flop_library();
  const fs::path lib = dir / "olct_test.lib";
  write_liberty_file(model, lib.string());
  const fs::path v = dir / "top.v";
  std::ofstream(v) << "module top (clk, a, b, d, q, y);\n  input clk, a, b, d;\n  output q, y;\n"
                   << "  olct_test__nand2_1 g (.A(a), .B(b), .Y(y));\n"
                   << "  olct_test__dfxtp_1 f (.CLK(clk), .D(d), .Q(q));\nendmodule\n";
  const fs::path tcl = dir / "checks.tcl";
  std::ofstream(tcl) << "read_liberty {" << lib.string() << "}\n"
                     << "puts \"olct cells: [llength [get_lib_cells olct_test__ss_n40C_1v44/*]]\"\n"
                     << "read_verilog {" << v.string() << "}\n"
                     << "link_design top\n"
                     << "create_clock -name c -period 10 [get_ports clk]\n"
                     << "set_clock_transition 0.2236 [get_clocks c]\n"
                     << "set_input_delay 1 -clock c [get_ports {a b d}]\n"
                     << "set_input_transition 0.2236 [get_ports {a b d}]\n"
                     << "report_checks -path_delay max -rise_to [get_pins f/D] -digits 6\n"
                     << "report_checks -path_delay min -fall_to [get_pins f/D] -digits 6\n"
                     << "report_check_types -min_pulse_width -verbose -digits 6\n"
                     << "exit\n";
  std::string output;
  const int rc = run_command("sta -no_init -no_splash -exit '" + tcl.string() + "'", dir / "sta.log", output);
  ASSERT_EQ(rc, 0) << output;
  EXPECT_NE(output.find("olct cells: 4"), std::string::npos) << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;
  EXPECT_EQ(output.find("Error"), std::string::npos) << output;

  const PinModel& data = model.cells[3].pins[1];
  const PinModel& clock = model.cells[3].pins[0];
  EXPECT_NEAR(report_value(output, "library setup time"), -data.constraints[0].rise_constraint.at(1, 1), 1e-6)
      << output;
  EXPECT_NEAR(report_value(output, "library hold time"), data.constraints[1].fall_constraint.at(1, 1), 1e-6)
      << output;
  EXPECT_NEAR(report_value(output, "required pulse width (high)"), clock.constraints[0].rise_constraint.at(1, 0),
              1e-6)
      << output;
}

TEST(WriteLibertyTools, YosysReadsGateAndFlopAndMapsTheFlop) {
  ASSERT_TRUE(on_path("yosys")) << "Yosys is not on PATH";
  TempDir dir;
  const fs::path lib = dir / "olct_test.lib";
  write_liberty_file(gate_and_flop_library(), lib.string());
  std::string output;
  int rc = run_command("yosys -q -p \"read_liberty -lib " + lib.string() + "\"", dir / "lib.log", output);
  EXPECT_EQ(rc, 0) << output;
  EXPECT_EQ(output.find("ERROR"), std::string::npos) << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;

  // the ff group as Yosys models it, and a register mapped onto the cell
  const fs::path v = dir / "register.v";
  std::ofstream(v) << "module register (input clk, input d, output reg q);\n"
                   << "  always @(posedge clk) q <= d;\nendmodule\n";
  rc = run_command("yosys -p \"read_liberty " + lib.string() + "; read_verilog " + v.string() +
                       "; synth -top register; dfflibmap -liberty " + lib.string() + "; stat\"",
                   dir / "map.log", output);
  EXPECT_EQ(rc, 0) << output;
  EXPECT_EQ(output.find("ERROR"), std::string::npos) << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;
  EXPECT_NE(output.find("$_DFF_P_"), std::string::npos) << output;
  EXPECT_TRUE(std::regex_search(output, std::regex(R"(\b1\s+olct_test__dfxtp_1\b)"))) << output;
}

// ----------------------------------------------------------------------
// Read back by the project's own reader
// ----------------------------------------------------------------------

TEST(WriteLiberty, EveryNewGroupReadsBack) {
  TempDir dir;
  const LibraryModel model = gate_and_flop_library();
  const fs::path path = dir / "olct_test.lib";
  write_liberty_file(model, path.string());
  const LibertyLibrary library = read_liberty(path.string());

  const LibertyCell* flop = library.find_cell("olct_test__dfxtp_1");
  ASSERT_NE(flop, nullptr);
  EXPECT_TRUE(flop->sequential);
  const LibertyPin* clock = flop->find_pin("CLK");
  ASSERT_NE(clock, nullptr);
  EXPECT_TRUE(clock->clock);
  EXPECT_NEAR(clock->rise_capacitance, 0.0015e-12, 1e-24);
  EXPECT_NEAR(clock->fall_capacitance, 0.0014e-12, 1e-24);
  const LibertyPin* data = flop->find_pin("D");
  ASSERT_NE(data, nullptr);
  EXPECT_FALSE(data->clock);
  const LibertyPin* q = flop->find_pin("Q");
  ASSERT_NE(q, nullptr);
  EXPECT_EQ(q->function, "IQ");

  const LibertyCell* nand = library.find_cell("olct_test__nand2_1");
  ASSERT_NE(nand, nullptr);
  EXPECT_FALSE(nand->sequential);

  // both NAND arcs, each from its own timing group
  for (std::size_t k = 0; k < 2; ++k) {
    const ArcModel& written_arc = model.cells[2].arcs[k];
    SCOPED_TRACE(written_arc.related_pin);
    const ArcTables arc = read_arc(library, "olct_test__nand2_1", written_arc.related_pin, "Y");
    EXPECT_EQ(arc.timing_sense, "negative_unate");
    const double slew = 0.3, load = 0.011;
    EXPECT_NEAR(arc.delay("rise", slew * 1e-9, load * 1e-12), written_arc.cell_rise.lookup(slew, load) * 1e-9, 1e-18);
    EXPECT_NEAR(arc.delay("fall", slew * 1e-9, load * 1e-12), written_arc.cell_fall.lookup(slew, load) * 1e-9, 1e-18);
    EXPECT_NEAR(arc.slew("rise", slew * 1e-9, load * 1e-12), written_arc.rise_transition.lookup(slew, load) * 1e-9,
                1e-18);
  }
}
