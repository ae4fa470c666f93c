// ----------------------------------------------------------------------
// test_writer.cpp: Liberty writer, read back by OpenSTA and Yosys
// ----------------------------------------------------------------------
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "liberty/writer.hpp"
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
  PinModel a{"A", "input", "", 0.0019, 0.0017, 0, 0};
  PinModel x{"X", "output", "A", 0, 0, 1.5, 0.31};
  buf.pins = {a, x};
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
  PinModel ia{"A", "input", "", 0.0045, 0.0043, 0, 0};
  PinModel iy{"Y", "output", "!A", 0, 0, 1.75, 0.52};
  inv.pins = {ia, iy};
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
