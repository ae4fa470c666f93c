// ----------------------------------------------------------------------
// test_corner.cpp: kit Liberty headers and corner selection
// ----------------------------------------------------------------------
#include <unistd.h>
#include <zlib.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "liberty/corner.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const std::string kCases = source_dir().string() + "/tests/cases/corner";

void write_gzip(const fs::path& p, const std::string& text) {
  gzFile f = gzopen(p.string().c_str(), "wb");
  ASSERT_NE(f, nullptr) << p;
  ASSERT_EQ(gzwrite(f, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
  ASSERT_EQ(gzclose(f), Z_OK);
}

template <class F>
std::string error_of(F&& f) {
  return olct::test::thrown_message<CornerError>(f);
}

// A minimal valid header with the given corner, voltage and temperature
std::string tiny_header(const std::string& lib, const std::string& corner, const std::string& volt,
                        const std::string& temp) {
  return "library (\"" + lib + "\") {\n"
         "  time_unit : \"1ns\"; voltage_unit : \"1V\";\n"
         "  current_unit : \"1mA\";\n  pulling_resistance_unit : \"1kohm\";\n"
         "  leakage_power_unit : \"1nW\";\n  capacitive_load_unit(1, \"pf\");\n"
         "  operating_conditions (\"" + corner + "\") { voltage : " + volt + "; temperature : " + temp + "; }\n"
         "  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;\n"
         "  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n"
         "  slew_lower_threshold_pct_rise : 20;\n  slew_lower_threshold_pct_fall : 20;\n"
         "  slew_upper_threshold_pct_rise : 80;\n  slew_upper_threshold_pct_fall : 80;\n"
         "  slew_derate_from_library : 1;\n  nom_process : 1;\n"
         "  nom_voltage : " + volt + ";\n  nom_temperature : " + temp + ";\n"
         "  cell (\"dummy\") {\n  }\n}\n";
}

}  // namespace

// ---------------------------------------------------------------- names

TEST(CornerName, StripsFolderSuffixAndKitPrefix) {
  EXPECT_EQ(corner_name_of("/opt/x/sky130_fd_sc_hd__ss_n40C_1v44.lib"), "ss_n40C_1v44");
  EXPECT_EQ(corner_name_of("sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"), "tt_025C_1v80");
  EXPECT_EQ(corner_name_of("a/b/sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib"), "ff_n40C_1v95_ccsnoise");
  EXPECT_EQ(corner_name_of("ss_n40C_1v44.lib"), "ss_n40C_1v44");
}

TEST(CornerName, OnlyPlainCornersCount) {
  EXPECT_TRUE(is_corner_name("ss_n40C_1v44"));
  EXPECT_TRUE(is_corner_name("tt_025C_1v80"));
  EXPECT_TRUE(is_corner_name("ff_100C_1v95"));
  EXPECT_FALSE(is_corner_name("ff_n40C_1v95_ccsnoise"));
  EXPECT_FALSE(is_corner_name("ss_n40C_1v60_ccsnoise"));
  EXPECT_FALSE(is_corner_name("ss_n40C"));
  EXPECT_FALSE(is_corner_name("sky130_fd_sc_hd__ss_n40C_1v44"));
  EXPECT_FALSE(is_corner_name(""));
}

// ---------------------------------------------------------------- headers

TEST(ReadHeader, RealHdHeader) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set; it must name the PDK folder (e.g. /opt/pdk)";
  const std::string file =
      std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib";
  const KitHeader h = read_header(file);
  EXPECT_EQ(h.file, file);
  EXPECT_EQ(h.library, "sky130_fd_sc_hd__ss_n40C_1v44");
  EXPECT_EQ(h.operating_conditions, "ss_n40C_1v44");
  EXPECT_DOUBLE_EQ(h.nom_voltage, 1.44);
  EXPECT_DOUBLE_EQ(h.nom_temperature, -40.0);
  EXPECT_DOUBLE_EQ(h.nom_process, 1.0);
  EXPECT_DOUBLE_EQ(h.input_threshold_pct_rise, 50.0);
  EXPECT_DOUBLE_EQ(h.input_threshold_pct_fall, 50.0);
  EXPECT_DOUBLE_EQ(h.output_threshold_pct_rise, 50.0);
  EXPECT_DOUBLE_EQ(h.output_threshold_pct_fall, 50.0);
  EXPECT_DOUBLE_EQ(h.slew_lower_threshold_pct_rise, 20.0);
  EXPECT_DOUBLE_EQ(h.slew_lower_threshold_pct_fall, 20.0);
  EXPECT_DOUBLE_EQ(h.slew_upper_threshold_pct_rise, 80.0);
  EXPECT_DOUBLE_EQ(h.slew_upper_threshold_pct_fall, 80.0);
  EXPECT_DOUBLE_EQ(h.slew_derate_from_library, 1.0);
  EXPECT_EQ(h.time_unit, "1ns");
  EXPECT_EQ(h.voltage_unit, "1V");
  EXPECT_EQ(h.current_unit, "1mA");
  EXPECT_EQ(h.pulling_resistance_unit, "1kohm");
  EXPECT_EQ(h.leakage_power_unit, "1nW");
  EXPECT_DOUBLE_EQ(h.capacitive_load_scale, 1.0);
  EXPECT_EQ(h.capacitive_load_name, "pf");
  ASSERT_EQ(h.voltage_map.count("VPWR"), 1u);
  EXPECT_DOUBLE_EQ(h.voltage_map.at("VPWR"), 1.44);
  EXPECT_DOUBLE_EQ(h.voltage_map.at("VGND"), 0.0);
  EXPECT_DOUBLE_EQ(h.voltage_map.at("KAPWR"), 1.44);
}

TEST(ReadHeader, RealHdllGzippedHeader) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set; it must name the PDK folder (e.g. /opt/pdk)";
  const KitHeader h = read_header(std::string(root) + "/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz");
  EXPECT_EQ(h.library, "sky130_fd_sc_hdll__ss_n40C_1v44");
  EXPECT_DOUBLE_EQ(h.nom_voltage, 1.44);
  EXPECT_DOUBLE_EQ(h.nom_temperature, -40.0);
  EXPECT_DOUBLE_EQ(h.slew_derate_from_library, 0.75);
  EXPECT_DOUBLE_EQ(h.slew_upper_threshold_pct_fall, 80.0);
  EXPECT_EQ(h.capacitive_load_name, "pf");
  EXPECT_EQ(h.voltage_map.size(), 4u);
}

TEST(ReadHeader, QuotedFixtureSkipsCommentsAndNestedGroups) {
  const KitHeader h = read_header(kCases + "/first/hd/tiny_hd__ss_n40C_1v20.lib");
  EXPECT_EQ(h.library, "tiny_hd__ss_n40C_1v20");
  EXPECT_EQ(h.operating_conditions, "ss_n40C_1v20");
  EXPECT_DOUBLE_EQ(h.nom_voltage, 1.2);            // not 9.99 from the comment
  EXPECT_DOUBLE_EQ(h.nom_temperature, -40.0);      // not 999 from wire_load
  EXPECT_DOUBLE_EQ(h.slew_upper_threshold_pct_fall, 80.0);  // ":  80.00000000"
  EXPECT_EQ(h.time_unit, "1ns");
  EXPECT_EQ(h.capacitive_load_name, "pf");
  EXPECT_DOUBLE_EQ(h.voltage_map.at("VPWR"), 1.2);
}

TEST(ReadHeader, UnquotedFixture) {
  const KitHeader h = read_header(kCases + "/first/hdll/tiny_hdll__ss_n40C_1v20.lib");
  EXPECT_EQ(h.library, "tiny_hdll__ss_n40C_1v20");
  EXPECT_EQ(h.operating_conditions, "ss_n40C_1v20");
  EXPECT_DOUBLE_EQ(h.nom_voltage, 1.2);
  EXPECT_DOUBLE_EQ(h.input_threshold_pct_rise, 50.0);
  EXPECT_EQ(h.time_unit, "1ns");
  EXPECT_EQ(h.pulling_resistance_unit, "1kohm");
  EXPECT_DOUBLE_EQ(h.capacitive_load_scale, 1.0);
  EXPECT_EQ(h.capacitive_load_name, "pf");
  EXPECT_DOUBLE_EQ(h.voltage_map.at("VGND"), 0.0);
}

TEST(ReadHeader, GzippedFixtureMatchesPlain) {
  TempDir dir("gz");
  const std::string plain = kCases + "/first/hd/tiny_hd__ss_n40C_1v20.lib";
  const fs::path gz = dir / "tiny_hd__ss_n40C_1v20.lib.gz";
  write_gzip(gz, slurp(plain));
  const KitHeader a = read_header(plain);
  const KitHeader b = read_header(gz.string());
  EXPECT_EQ(b.file, gz.string());
  EXPECT_EQ(b.library, a.library);
  EXPECT_EQ(b.operating_conditions, a.operating_conditions);
  EXPECT_EQ(b.nom_voltage, a.nom_voltage);
  EXPECT_EQ(b.nom_temperature, a.nom_temperature);
  EXPECT_EQ(b.slew_upper_threshold_pct_rise, a.slew_upper_threshold_pct_rise);
  EXPECT_EQ(b.leakage_power_unit, a.leakage_power_unit);
  EXPECT_EQ(b.voltage_map, a.voltage_map);
}

TEST(ReadHeader, TruncatedGzipFails) {
  TempDir dir("gzcut");
  const fs::path whole = dir / "whole.lib.gz";
  write_gzip(whole, slurp(kCases + "/first/hd/tiny_hd__ss_n40C_1v20.lib"));
  const std::string bytes = slurp(whole);
  ASSERT_GT(bytes.size(), 80u);
  const fs::path cut = dir / "cut.lib.gz";
  write_text(cut, bytes.substr(0, 80));
  const std::string msg = error_of([&] { read_header(cut.string()); });
  EXPECT_NE(msg.find(cut.string()), std::string::npos) << msg;
}

TEST(ReadHeader, StatementsSpanLinesAndShareLines) {
  TempDir dir("free");
  std::string text = tiny_header("kit__ss_n40C_1v44", "ss_n40C_1v44", "1.44", "-40");
  // a value on the next line, and no ';' at the line end
  const auto pos = text.find("nom_voltage : 1.44;");
  ASSERT_NE(pos, std::string::npos);
  text.replace(pos, 19, "nom_voltage :\n      1.44\n");
  write_text(dir / "free.lib", text);
  const KitHeader h = read_header((dir / "free.lib").string());
  EXPECT_DOUBLE_EQ(h.nom_voltage, 1.44);
  EXPECT_DOUBLE_EQ(h.nom_temperature, -40.0);
  EXPECT_DOUBLE_EQ(h.input_threshold_pct_fall, 50.0);  // second statement on its line
  EXPECT_EQ(h.operating_conditions, "ss_n40C_1v44");
}

TEST(ReadHeader, MissingNomVoltageNamesFileAndAttribute) {
  const std::string file = kCases + "/nonom/hd/tiny_hd__ss_n40C_1v44.lib";
  const std::string msg = error_of([&] { read_header(file); });
  EXPECT_NE(msg.find("nom_voltage"), std::string::npos) << msg;
  EXPECT_NE(msg.find(file), std::string::npos) << msg;
}

TEST(ReadHeader, EveryRequiredAttributeIsChecked) {
  TempDir dir("req");
  const std::string full = tiny_header("kit__ss_n40C_1v44", "ss_n40C_1v44", "1.44", "-40");
  write_text(dir / "full.lib", full);
  ASSERT_NO_THROW(read_header((dir / "full.lib").string()));
  for (const std::string attr :
       {"nom_temperature", "nom_process", "input_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library", "time_unit",
        "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit", "capacitive_load_unit",
        "operating_conditions"}) {
    std::string text = full;
    const auto pos = text.find(" " + attr);
    ASSERT_NE(pos, std::string::npos) << attr;
    text.replace(pos + 1, attr.size(), "x" + attr);  // renamed, so it no longer counts
    const fs::path file = dir / (attr + ".lib");
    write_text(file, text);
    const std::string msg = error_of([&] { read_header(file.string()); });
    EXPECT_NE(msg.find(attr), std::string::npos) << attr << ": " << msg;
    EXPECT_NE(msg.find(file.string()), std::string::npos) << msg;
  }
}

TEST(ReadHeader, BadNumberNamesFileAndLine) {
  TempDir dir("num");
  std::string text = tiny_header("kit__ss_n40C_1v44", "ss_n40C_1v44", "1.44", "-40");
  const auto pos = text.find("nom_voltage : 1.44");
  ASSERT_NE(pos, std::string::npos);
  text.replace(pos, 18, "nom_voltage : 1.4x4");
  int line = 1;
  for (std::size_t k = 0; k < pos; ++k) line += text[k] == '\n';
  const fs::path file = dir / "bad.lib";
  write_text(file, text);
  const std::string msg = error_of([&] { read_header(file.string()); });
  EXPECT_NE(msg.find(file.string() + ":" + std::to_string(line)), std::string::npos) << msg;
  EXPECT_NE(msg.find("1.4x4"), std::string::npos) << msg;
}

TEST(ReadHeader, HexNumberFails) {
  TempDir dir("hex");
  const std::string good = tiny_header("kit__ss_n40C_1v44", "ss_n40C_1v44", "1.44", "-40");
  for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
           {"nom_voltage : 1.44", "nom_voltage : 0x1p0"},
           {"nom_process : 1", "nom_process : 0x1"},
           {"capacitive_load_unit(1,", "capacitive_load_unit(0x1,"}}) {
    std::string text = good;
    const auto pos = text.find(from);
    ASSERT_NE(pos, std::string::npos) << from;
    text.replace(pos, from.size(), to);
    int line = 1;
    for (std::size_t k = 0; k < pos; ++k) line += text[k] == '\n';
    const fs::path file = dir / "hex.lib";
    write_text(file, text);
    const std::string msg = error_of([&] { read_header(file.string()); });
    EXPECT_NE(msg.find(file.string() + ":" + std::to_string(line) + ": cannot parse number '0x1"), std::string::npos)
        << to << ": " << msg;
  }
}

TEST(ReadHeader, MissingFileFails) {
  const std::string file = kCases + "/nokit/none.lib";
  const std::string msg = error_of([&] { read_header(file); });
  EXPECT_NE(msg.find(file), std::string::npos) << msg;
}

// ---------------------------------------------------------------- selection

TEST(SelectCorner, RealKitsShareSsN40C1v44) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set; it must name the PDK folder (e.g. /opt/pdk)";
  const std::string hd = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib";
  const std::string hdll = std::string(root) + "/sky130_fd_sc_hdll/nldm";
  const Corner c = select_corner(hd, hdll);
  EXPECT_EQ(c.name, "ss_n40C_1v44");
  EXPECT_EQ(c.process, "ss");
  EXPECT_DOUBLE_EQ(c.voltage, 1.44);
  EXPECT_DOUBLE_EQ(c.temperature, -40.0);
  EXPECT_EQ(fs::path(c.hd.file).filename(), "sky130_fd_sc_hd__ss_n40C_1v44.lib");
  EXPECT_EQ(fs::path(c.hdll.file).filename(), "sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz");
  EXPECT_EQ(c.hd.library, "sky130_fd_sc_hd__ss_n40C_1v44");
  EXPECT_EQ(c.hdll.library, "sky130_fd_sc_hdll__ss_n40C_1v44");
}

TEST(SelectCorner, LowestListedFirst) {
  // hd alone ships a lower ff_n40C_1v05, and both ship a lower _ccsnoise: neither counts
  const Corner c = select_corner(kCases + "/first/hd", kCases + "/first/hdll");
  EXPECT_EQ(c.name, "ss_n40C_1v20");
  EXPECT_EQ(c.process, "ss");
  EXPECT_DOUBLE_EQ(c.voltage, 1.20);
  EXPECT_DOUBLE_EQ(c.temperature, -40.0);
  EXPECT_EQ(c.hd.library, "tiny_hd__ss_n40C_1v20");
  EXPECT_EQ(c.hdll.library, "tiny_hdll__ss_n40C_1v20");
}

TEST(SelectCorner, LowestListedLast) {
  // hdll alone ships ss_100C_1v60, tying the lowest: not shared, so no tie
  const Corner c = select_corner(kCases + "/last/hd", kCases + "/last/hdll");
  EXPECT_EQ(c.name, "ss_n40C_1v60");
  EXPECT_EQ(c.process, "ss");
  EXPECT_DOUBLE_EQ(c.voltage, 1.60);
  EXPECT_DOUBLE_EQ(c.temperature, -40.0);
}

TEST(SelectCorner, GzippedKit) {
  TempDir dir("gzkit");
  for (const auto& e : fs::directory_iterator(kCases + "/first/hdll"))
    write_gzip(dir / (e.path().filename().string() + ".gz"), slurp(e.path()));
  const Corner c = select_corner(kCases + "/first/hd", dir.str());
  EXPECT_EQ(c.name, "ss_n40C_1v20");
  EXPECT_EQ(fs::path(c.hdll.file).filename(), "tiny_hdll__ss_n40C_1v20.lib.gz");
  EXPECT_DOUBLE_EQ(c.hdll.nom_voltage, 1.20);
}

TEST(SelectCorner, MissingFolderFails) {
  const std::string missing = kCases + "/nokit";
  ASSERT_FALSE(fs::exists(missing));
  std::string msg = error_of([&] { select_corner(missing, kCases + "/first/hdll"); });
  EXPECT_NE(msg.find(missing), std::string::npos) << msg;
  EXPECT_NE(msg.find("does not exist"), std::string::npos) << msg;
  msg = error_of([&] { select_corner(kCases + "/first/hd", missing); });
  EXPECT_NE(msg.find(missing), std::string::npos) << msg;
}

TEST(SelectCorner, FolderWithoutLibertyFails) {
  TempDir dir("empty");
  write_text(dir / "README", "no Liberty here\n");
  const std::string msg = error_of([&] { select_corner(kCases + "/first/hd", dir.str()); });
  EXPECT_NE(msg.find(dir.str()), std::string::npos) << msg;
  EXPECT_NE(msg.find("no .lib"), std::string::npos) << msg;
}

TEST(SelectCorner, MissingNomVoltageFails) {
  const std::string msg = error_of([&] { select_corner(kCases + "/nonom/hd", kCases + "/nonom/hdll"); });
  EXPECT_NE(msg.find("nom_voltage"), std::string::npos) << msg;
  EXPECT_NE(msg.find("tiny_hd__ss_n40C_1v44.lib"), std::string::npos) << msg;
}

TEST(SelectCorner, KitsDisagreeOnVoltageFails) {
  const std::string msg = error_of([&] { select_corner(kCases + "/disagree/hd", kCases + "/disagree/hdll"); });
  EXPECT_NE(msg.find("ss_n40C_1v44"), std::string::npos) << msg;
  EXPECT_NE(msg.find("nom_voltage"), std::string::npos) << msg;
  EXPECT_NE(msg.find("1.44"), std::string::npos) << msg;
  EXPECT_NE(msg.find("1.4 "), std::string::npos) << msg;
  EXPECT_NE(msg.find("disagree/hd/tiny_hd__ss_n40C_1v44.lib"), std::string::npos) << msg;
  EXPECT_NE(msg.find("disagree/hdll/tiny_hdll__ss_n40C_1v44.lib"), std::string::npos) << msg;
}

TEST(SelectCorner, KitsDisagreeOnTemperatureFails) {
  TempDir hd("hd"), hdll("hdll");
  write_text(hd / "a__ss_n40C_1v44.lib", tiny_header("a__ss_n40C_1v44", "ss_n40C_1v44", "1.44", "-40"));
  write_text(hdll / "b__ss_n40C_1v44.lib", tiny_header("b__ss_n40C_1v44", "ss_n40C_1v44", "1.44", "-45"));
  const std::string msg = error_of([&] { select_corner(hd.str(), hdll.str()); });
  EXPECT_NE(msg.find("nom_temperature"), std::string::npos) << msg;
  EXPECT_NE(msg.find("-40"), std::string::npos) << msg;
  EXPECT_NE(msg.find("-45"), std::string::npos) << msg;
}

TEST(SelectCorner, TieOnLowestVoltageFails) {
  TempDir hd("hd"), hdll("hdll");
  for (const auto* d : {&hd, &hdll}) {
    write_text(*d / "k__ff_100C_1v65.lib", tiny_header("k__ff_100C_1v65", "ff_100C_1v65", "1.65", "100"));
    write_text(*d / "k__ff_n40C_1v65.lib", tiny_header("k__ff_n40C_1v65", "ff_n40C_1v65", "1.65", "-40"));
    write_text(*d / "k__tt_025C_1v80.lib", tiny_header("k__tt_025C_1v80", "tt_025C_1v80", "1.80", "25"));
  }
  const std::string msg = error_of([&] { select_corner(hd.str(), hdll.str()); });
  EXPECT_NE(msg.find("ff_100C_1v65"), std::string::npos) << msg;
  EXPECT_NE(msg.find("ff_n40C_1v65"), std::string::npos) << msg;
}

TEST(SelectCorner, NoSharedNameFails) {
  TempDir hd("hd"), hdll("hdll");
  write_text(hd / "k__ss_n40C_1v44.lib", tiny_header("k__ss_n40C_1v44", "ss_n40C_1v44", "1.44", "-40"));
  write_text(hdll / "k__tt_025C_1v80.lib", tiny_header("k__tt_025C_1v80", "tt_025C_1v80", "1.80", "25"));
  const std::string msg = error_of([&] { select_corner(hd.str(), hdll.str()); });
  EXPECT_NE(msg.find("no corner shared"), std::string::npos) << msg;
  EXPECT_NE(msg.find(hd.str()), std::string::npos) << msg;
  EXPECT_NE(msg.find(hdll.str()), std::string::npos) << msg;
}
