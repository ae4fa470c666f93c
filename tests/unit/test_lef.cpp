// ----------------------------------------------------------------------
// test_lef.cpp: cell area from LEF
// ----------------------------------------------------------------------
#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "liberty/lef.hpp"
#include "support.hpp"

using namespace olct;

namespace {

const std::string kTiny = olct::test::source_dir().string() + "/tests/cases/lef/tiny.lef";

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) ADD_FAILURE() << "PDK_ROOT is not set; it must name the PDK folder (e.g. /opt/pdk)";
  return root ? root : "";
}

std::string error_of(const std::string& lef, const std::string& cell) {
  try {
    lef_area(lef, cell);
  } catch (const std::runtime_error& e) {
    return e.what();
  }
  ADD_FAILURE() << "no error for " << cell;
  return "";
}

}  // namespace

// Values read by hand from the kit LEFs: SIZE 1.840 BY 2.720 and SIZE 2.300 BY 2.720
TEST(LefArea, RealHdClkbuf2) {
  const std::string lef = pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
  ASSERT_TRUE(std::filesystem::exists(lef)) << lef;
  EXPECT_NEAR(lef_area(lef, "sky130_fd_sc_hd__clkbuf_2"), 1.84 * 2.72, 1e-12);
  EXPECT_NEAR(lef_area(lef, "sky130_fd_sc_hd__clkbuf_2"), 5.0048, 1e-12);
}

TEST(LefArea, RealHdllClkbuf2) {
  const std::string lef = pdk_root() + "/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef";
  ASSERT_TRUE(std::filesystem::exists(lef)) << lef;
  EXPECT_NEAR(lef_area(lef, "sky130_fd_sc_hdll__clkbuf_2"), 2.3 * 2.72, 1e-12);
}

TEST(LefArea, ExactMacroNameNotPrefix) {
  EXPECT_NEAR(lef_area(kTiny, "tiny__buf_1"), 1.38 * 2.72, 1e-12);
  EXPECT_NEAR(lef_area(kTiny, "tiny__buf_16"), 9.2 * 2.72, 1e-12);
}

TEST(LefArea, MissingMacroFails) {
  const std::string msg = error_of(kTiny, "tiny__buf_2");
  EXPECT_NE(msg.find("tiny__buf_2"), std::string::npos) << msg;
  EXPECT_NE(msg.find(kTiny), std::string::npos) << msg;
}

TEST(LefArea, MacroWithoutSizeFails) {
  // the next macro's SIZE and a commented-out SIZE must not be taken
  const std::string msg = error_of(kTiny, "tiny__nosize_1");
  EXPECT_NE(msg.find("no SIZE"), std::string::npos) << msg;
  EXPECT_NE(msg.find(kTiny), std::string::npos) << msg;
}

TEST(LefArea, MalformedSizeFails) {
  const std::string msg = error_of(kTiny, "tiny__badsize_1");
  EXPECT_NE(msg.find("malformed SIZE"), std::string::npos) << msg;
}

TEST(LefArea, HexSizeFails) {
  olct::test::TempDir dir;
  const std::string lef = dir.file("hex.lef");
  olct::test::write_text(lef, "MACRO tiny__hex_1\n  CLASS CORE ;\n  SIZE 0x10 BY 2.720 ;\nEND tiny__hex_1\n");
  const std::string msg = error_of(lef, "tiny__hex_1");
  EXPECT_NE(msg.find(lef + ":3: MACRO tiny__hex_1 has a malformed SIZE"), std::string::npos) << msg;
}

TEST(LefArea, MissingFileFails) {
  const std::string missing = olct::test::source_dir().string() + "/tests/cases/lef/none.lef";
  const std::string msg = error_of(missing, "tiny__buf_1");
  EXPECT_NE(msg.find(missing), std::string::npos) << msg;
}
