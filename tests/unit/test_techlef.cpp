// ----------------------------------------------------------------------
// test_techlef.cpp: layer bands from the technology LEF
// ----------------------------------------------------------------------
#include <cstdlib>
#include <filesystem>
#include <set>
#include <string>

#include <gtest/gtest.h>

#include "parasitics/techlef.hpp"
#include "support.hpp"

using namespace olct;

using olct::test::contains;

namespace {

const std::string kCases = olct::test::source_dir().string() + "/tests/cases/rc/";

std::string error_of(const std::string& min_path, const std::string& max_path) {
  return olct::test::thrown_message<TechLefError>([&] { read_tech_bands(min_path, max_path); });
}


}  // namespace

// ----------------------------------------------------------------------
// Kit files
// ----------------------------------------------------------------------

// Expected values read from the kit's min and max files by grep
TEST(TechBands, RealMinMaxLayers) {
  const TechBands bands = read_tech_bands(olct::test::techlef_path("min"), olct::test::techlef_path("max"));

  std::set<std::string> names;
  for (const auto& [name, band] : bands.layers) names.insert(name);
  const std::set<std::string> expected = {"li1",  "met1", "met2", "met3", "met4", "met5",
                                          "licon", "mcon", "via",  "via2", "via3", "via4"};
  EXPECT_EQ(names, expected);

  const LayerBand* met5 = bands.find("met5");
  ASSERT_NE(met5, nullptr);
  EXPECT_FALSE(met5->cut);
  EXPECT_DOUBLE_EQ(met5->min_width_um, 1.6);
  EXPECT_DOUBLE_EQ(met5->sheet_ohms_min, 0.0212);
  EXPECT_DOUBLE_EQ(met5->sheet_ohms_max, 0.0358);

  const LayerBand* via4 = bands.find("via4");
  ASSERT_NE(via4, nullptr);
  EXPECT_TRUE(via4->cut);
  EXPECT_DOUBLE_EQ(via4->min_width_um, 0.8);
  EXPECT_DOUBLE_EQ(via4->cut_ohms_min, 0.012);
  EXPECT_DOUBLE_EQ(via4->cut_ohms_max, 0.891);

  const LayerBand* met1 = bands.find("met1");
  ASSERT_NE(met1, nullptr);
  EXPECT_DOUBLE_EQ(met1->area_farads_per_um2_min, 25.7784e-18);
  EXPECT_DOUBLE_EQ(met1->area_farads_per_um2_max, 25.7784e-18);
  EXPECT_DOUBLE_EQ(met1->edge_farads_per_um_min, 40.567e-18);
  EXPECT_DOUBLE_EQ(met1->sheet_ohms_min, 0.105);
  EXPECT_DOUBLE_EQ(met1->sheet_ohms_max, 0.145);

  const LayerBand* licon = bands.find("licon");
  ASSERT_NE(licon, nullptr);
  EXPECT_TRUE(licon->cut);
  EXPECT_EQ(licon->cut_ohms_max, 0);

  EXPECT_EQ(bands.find("nwell"), nullptr);
  EXPECT_EQ(bands.min_path, olct::test::techlef_path("min"));
  EXPECT_EQ(bands.max_path, olct::test::techlef_path("max"));
}

TEST(TechBands, NominalReadAsBothCorners) {
  const TechBands bands = read_tech_bands(olct::test::techlef_path("nom"), olct::test::techlef_path("nom"));
  const LayerBand* met5 = bands.find("met5");
  ASSERT_NE(met5, nullptr);
  EXPECT_DOUBLE_EQ(met5->sheet_ohms_min, 0.0285);
  EXPECT_DOUBLE_EQ(met5->sheet_ohms_max, 0.0285);
  EXPECT_DOUBLE_EQ(bands.find("via")->cut_ohms_min, 4.5);
}

// ----------------------------------------------------------------------
// Small files
// ----------------------------------------------------------------------

TEST(TechBands, SmallFileSkipsOtherGroups) {
  const TechBands bands = read_tech_bands(kCases + "small.tlef", kCases + "small.tlef");
  EXPECT_EQ(bands.layers.size(), 3u);
  EXPECT_DOUBLE_EQ(bands.find("met2")->sheet_ohms_max, 0.145);
  EXPECT_DOUBLE_EQ(bands.find("via")->cut_ohms_max, 2.0);
}

TEST(TechBands, MissingFileFails) {
  const std::string missing = kCases + "nokit__min.tlef";
  const std::string message = error_of(missing, kCases + "small.tlef");
  EXPECT_TRUE(contains(message, missing)) << message;
}

TEST(TechBands, RoutingLayerWithoutSheetResistanceFails) {
  const std::string path = kCases + "no_rpersq.tlef";
  const std::string message = error_of(path, kCases + "small.tlef");
  EXPECT_TRUE(contains(message, path + ":34:")) << message;
  EXPECT_TRUE(contains(message, "met2")) << message;
  EXPECT_TRUE(contains(message, "RESISTANCE RPERSQ")) << message;
}

TEST(TechBands, LayerInOneFileOnlyFails) {
  test::TempDir dir;
  std::string text = test::slurp(kCases + "small.tlef");
  const std::size_t via = text.find("VIA M1M2_PR");
  text.insert(via, "LAYER met3\n  TYPE ROUTING ;\n  WIDTH 0.3 ;\n  EDGECAPACITANCE 40.989E-6 ;\n"
                   "  CAPACITANCE CPERSQDIST 12.3729E-6 ;\n  RESISTANCE RPERSQ 0.056 ;\nEND met3\n\n");
  test::write_text(dir / "extra.tlef", text);

  const std::string message = error_of(kCases + "small.tlef", dir.file("extra.tlef"));
  EXPECT_TRUE(contains(message, dir.file("extra.tlef") + ":42:")) << message;
  EXPECT_TRUE(contains(message, "met3")) << message;
}

TEST(TechBands, GarbledNumberFailsWithLine) {
  test::TempDir dir;
  std::string text = test::slurp(kCases + "small.tlef");
  const std::size_t at = text.find("RPERSQ 0.105");
  text.replace(at, 12, "RPERSQ 0.1x5");
  test::write_text(dir / "garbled.tlef", text);

  const std::string message = error_of(dir.file("garbled.tlef"), kCases + "small.tlef");
  EXPECT_TRUE(contains(message, dir.file("garbled.tlef") + ":25:")) << message;
  EXPECT_TRUE(contains(message, "0.1x5")) << message;
}

TEST(TechBands, CutWithoutResistanceFails) {
  test::TempDir dir;
  std::string text = test::slurp(kCases + "small.tlef");
  const std::size_t at = text.find("  RESISTANCE 2.0 ;\n");
  text.erase(at, 19);
  test::write_text(dir / "cut.tlef", text);

  const std::string message = error_of(kCases + "small.tlef", dir.file("cut.tlef"));
  EXPECT_TRUE(contains(message, dir.file("cut.tlef") + ":28:")) << message;
  EXPECT_TRUE(contains(message, "via")) << message;
}

TEST(TechBands, OtherCapacitanceUnitFails) {
  test::TempDir dir;
  std::string text = test::slurp(kCases + "small.tlef");
  const std::size_t at = text.find("PICOFARADS");
  text.replace(at, 10, "FEMTOFARADS");
  test::write_text(dir / "units.tlef", text);

  const std::string message = error_of(dir.file("units.tlef"), kCases + "small.tlef");
  EXPECT_TRUE(contains(message, dir.file("units.tlef") + ":6:")) << message;
}

TEST(TechBands, TruncatedFileFails) {
  test::TempDir dir;
  std::string text = test::slurp(kCases + "small.tlef");
  text.erase(text.find("VIA M1M2_PR"));
  test::write_text(dir / "short.tlef", text);

  const std::string message = error_of(dir.file("short.tlef"), kCases + "small.tlef");
  EXPECT_TRUE(contains(message, "END LIBRARY")) << message;
}
