// ----------------------------------------------------------------------
// test_route.cpp: route file reader
// ----------------------------------------------------------------------
#include <string>

#include <gtest/gtest.h>

#include "parasitics/route.hpp"
#include "support.hpp"

using namespace olct;

using olct::test::contains;

namespace {

const std::string kCases = olct::test::source_dir().string() + "/tests/cases/rc/";

std::string error_of(const std::string& path) {
  return olct::test::thrown_message<RouteError>([&] { read_route(path); });
}


// A two-row file with the given third line
std::string with_row(const test::TempDir& dir, const std::string& row) {
  const std::string path = dir.file("case.route");
  test::write_text(path, "# net resistor node1 node2 layer width length\n"
                         "n_a  1  n_a:1  n_a:2  met1  0.14  10\n" +
                             row + "\n");
  return path;
}

}  // namespace

// ----------------------------------------------------------------------
// Good files
// ----------------------------------------------------------------------

TEST(RouteFile, CleanStackRows) {
  const RouteFile route = read_route(kCases + "clean_stack.route");
  EXPECT_EQ(route.path, kCases + "clean_stack.route");
  ASSERT_EQ(route.rows.size(), 19u);

  const RouteRow& wire = route.rows[8];
  EXPECT_EQ(wire.net, "n_trunk");
  EXPECT_EQ(wire.resistor, "9");
  EXPECT_EQ(wire.node1, "n_trunk:8");
  EXPECT_EQ(wire.node2, "n_trunk:9");
  EXPECT_EQ(wire.layer, "met5");
  EXPECT_DOUBLE_EQ(wire.width_um, 1.6);
  EXPECT_DOUBLE_EQ(wire.length_um, 100);
  EXPECT_EQ(wire.line, 10);

  const RouteRow& via = route.rows[7];
  EXPECT_EQ(via.layer, "via4");
  EXPECT_DOUBLE_EQ(via.length_um, 0);

  EXPECT_EQ(route.rows[17].net, "n_leaf");
  EXPECT_EQ(route.rows[17].line, 20);
}

TEST(RouteFile, CommentsAndBlankLinesSkipped) {
  test::TempDir dir;
  const std::string path = with_row(dir, "\n   \n# note\nn_a  2  n_a:2  b0:A  via  0.15  0   # one cut");
  const RouteFile route = read_route(path);
  ASSERT_EQ(route.rows.size(), 2u);
  EXPECT_EQ(route.rows[1].node2, "b0:A");
  EXPECT_EQ(route.rows[1].line, 6);
}

TEST(RouteFile, EmptyFileHasNoRows) {
  test::TempDir dir;
  test::write_text(dir / "empty.route", "# nothing\n");
  EXPECT_TRUE(read_route(dir.file("empty.route")).rows.empty());
}

// ----------------------------------------------------------------------
// Faults
// ----------------------------------------------------------------------

TEST(RouteFile, MissingFileFails) {
  const std::string path = kCases + "nokit.route";
  EXPECT_TRUE(contains(error_of(path), path));
}

TEST(RouteFile, ShortRowFails) {
  test::TempDir dir;
  const std::string path = with_row(dir, "n_a  2  n_a:2  b0:A  met1  0.14");
  const std::string message = error_of(path);
  EXPECT_TRUE(contains(message, path + ":3:")) << message;
  EXPECT_TRUE(contains(message, "6 columns")) << message;
}

TEST(RouteFile, LongRowFails) {
  test::TempDir dir;
  const std::string path = with_row(dir, "n_a  2  n_a:2  b0:A  met1  0.14  5  7");
  const std::string message = error_of(path);
  EXPECT_TRUE(contains(message, path + ":3:")) << message;
  EXPECT_TRUE(contains(message, "8 columns")) << message;
}

TEST(RouteFile, BadWidthFails) {
  test::TempDir dir;
  const std::string path = with_row(dir, "n_a  2  n_a:2  b0:A  met1  0.1.4  5");
  const std::string message = error_of(path);
  EXPECT_TRUE(contains(message, path + ":3:")) << message;
  EXPECT_TRUE(contains(message, "0.1.4")) << message;
}

TEST(RouteFile, BadLengthFails) {
  test::TempDir dir;
  const std::string path = with_row(dir, "n_a  2  n_a:2  b0:A  met1  0.14  5um");
  const std::string message = error_of(path);
  EXPECT_TRUE(contains(message, path + ":3:")) << message;
  EXPECT_TRUE(contains(message, "5um")) << message;
}

TEST(RouteFile, NegativeWidthFails) {
  test::TempDir dir;
  const std::string path = with_row(dir, "n_a  2  n_a:2  b0:A  met1  -0.14  5");
  EXPECT_TRUE(contains(error_of(path), path + ":3: negative width"));
}

TEST(RouteFile, NegativeLengthFails) {
  test::TempDir dir;
  const std::string path = with_row(dir, "n_a  2  n_a:2  b0:A  met1  0.14  -5");
  EXPECT_TRUE(contains(error_of(path), path + ":3: negative length"));
}

TEST(RouteFile, ZeroWidthAndLengthRead) {
  test::TempDir dir;
  const std::string path = with_row(dir, "n_a  2  n_a:2  b0:A  met1  0  0");
  const RouteFile route = read_route(path);
  EXPECT_DOUBLE_EQ(route.rows[1].width_um, 0);
  EXPECT_DOUBLE_EQ(route.rows[1].length_um, 0);
}

TEST(RouteFile, ResistorListedTwiceFails) {
  test::TempDir dir;
  const std::string path = with_row(dir, "n_a  1  n_a:2  b0:A  met1  0.14  5");
  const std::string message = error_of(path);
  EXPECT_TRUE(contains(message, path + ":3:")) << message;
  EXPECT_TRUE(contains(message, "line 2")) << message;
}

TEST(RouteFile, SameIdOnOtherNetRead) {
  test::TempDir dir;
  const std::string path = with_row(dir, "n_b  1  n_b:1  b0:A  met1  0.14  5");
  EXPECT_EQ(read_route(path).rows.size(), 2u);
}
