// ----------------------------------------------------------------------
// test_number.cpp: decimal number parsing for the readers
// ----------------------------------------------------------------------
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "util/number.hpp"

using namespace olct;

TEST(ParseNumber, DecimalFormsRead) {
  const std::vector<std::pair<std::string, double>> cases = {
      {"1e-3", 1e-3},    {"-0.5", -0.5},     {"+2", 2},          {"3.", 3},
      {".5", 0.5},       {"1E+3", 1e3},      {"0", 0},           {"-0", 0},
      {"12.25e2", 1225}, {"007", 7},         {"1e-300", 1e-300}, {"1.5e308", 1.5e308}};
  for (const auto& [text, expected] : cases) {
    double value = -1;
    EXPECT_TRUE(parse_number(text, value)) << text;
    EXPECT_DOUBLE_EQ(value, expected) << text;
  }
}

TEST(ParseNumber, OtherFormsRefused) {
  for (const std::string text :
       {"0x10", "0X1p4", "0x1.8p1", "inf", "-inf", "INF", "infinity", "nan", "NAN", "nan(1)", "1e", "1e+", "e5",
        ".", "-", "+", "", "1.2x", "1..2", "1e999", "-1e999", " 1", "1 ", "1,5", "--1", "1e3.5"}) {
    double value = 0;
    EXPECT_FALSE(parse_number(text, value)) << "'" << text << "' read as " << value;
  }
}
