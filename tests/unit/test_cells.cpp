// ----------------------------------------------------------------------
// test_cells.cpp: cell list reading and deck ports of gates
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "char/driver.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const fs::path source = source_dir();
const fs::path cases = source / "tests/cases/cells";

const std::string kit_head =
    "[nokit]\n"
    "library = \"olclocktree_nokit\"\n"
    "liberty = \"/nokit/lib\"\n"
    "lef     = \"/nokit/nokit.lef\"\n";

// A cell list of one kit whose drivers list holds the entry, on line 6
std::string with_driver(const std::string& entry) { return kit_head + "drivers = [\n  " + entry + ",\n]\n"; }

std::string with_flop(const std::string& entry) {
  return with_driver("{ name = \"nokit_buf\", input = \"A\", output = \"X\", function = \"A\" }") + "flops = [\n  " +
         entry + ",\n]\n";
}

// The message of the refusal, which must name the file and the line
void expect_refused(const std::string& text, int line, const std::string& part) {
  TempDir folder("list");
  const std::string path = folder.file("cells.toml");
  write_text(path, text);
  const std::string message = thrown_message<std::runtime_error>([&] { read_cells(path); });
  EXPECT_TRUE(contains(message, fmt::format("{}:{}", path, line))) << message;
  EXPECT_TRUE(contains(message, part)) << message;
}

std::map<std::string, KitSpec> read_text_list(const std::string& text) {
  TempDir folder("list");
  const std::string path = folder.file("cells.toml");
  write_text(path, text);
  return read_cells(path);
}

}  // namespace

// ----------------------------------------------------------------------
// Gates and flops
// ----------------------------------------------------------------------

TEST(CellList, GateGivesOneArcAnInputInListOrder) {
  const KitSpec kit = read_cells((cases / "nokit.toml").string()).at("nokit");
  ASSERT_EQ(kit.drivers.size(), 6u);

  EXPECT_EQ(kit.drivers[0].name, "nokit_buf");
  EXPECT_TRUE(kit.drivers[0].side.empty());

  const std::vector<std::string> nand_inputs = {"A", "B", "C"};
  for (std::size_t index = 0; index < 3; ++index) {
    const DriverSpec& arc = kit.drivers[1 + index];
    EXPECT_EQ(arc.name, "nokit_nand3");
    EXPECT_EQ(arc.input, nand_inputs[index]);
    EXPECT_EQ(arc.output, "Y");
    EXPECT_EQ(arc.function, "!(A&B&C)");
    EXPECT_TRUE(arc.inverting());
    ASSERT_EQ(arc.side.size(), 2u);
    for (const std::string& other : nand_inputs) {
      if (other != arc.input) {
        EXPECT_TRUE(arc.side.at(other)) << arc.input << " side " << other;
      }
    }
  }

  EXPECT_EQ(kit.drivers[4].input, "B");
  EXPECT_EQ(kit.drivers[5].input, "A");
  EXPECT_EQ(kit.drivers[4].side, (std::map<std::string, bool>{{"A", false}}));
  EXPECT_EQ(kit.drivers[5].side, (std::map<std::string, bool>{{"B", false}}));
}

TEST(CellList, FlopRead) {
  const KitSpec kit = read_cells((cases / "nokit.toml").string()).at("nokit");
  ASSERT_EQ(kit.flops.size(), 1u);
  EXPECT_EQ(kit.flops[0].name, "nokit_dff");
  EXPECT_EQ(kit.flops[0].clock, "CLK");
  EXPECT_EQ(kit.flops[0].data, "D");
  EXPECT_EQ(kit.flops[0].output, "Q");
}

TEST(CellList, RepositoryListHoldsBothNandsAndTheHdFlop) {
  const auto kits = read_cells((source / "decks/cells.toml").string());
  for (const char* key : {"hd", "hdll"}) {
    const KitSpec& kit = kits.at(key);
    const std::string nand = fmt::format("sky130_fd_sc_{}__nand2_1", key);
    std::vector<const DriverSpec*> arcs;
    for (const DriverSpec& driver : kit.drivers)
      if (driver.name == nand) arcs.push_back(&driver);
    ASSERT_EQ(arcs.size(), 2u) << key;
    EXPECT_EQ(arcs[0]->input, "A");
    EXPECT_EQ(arcs[0]->side, (std::map<std::string, bool>{{"B", true}}));
    EXPECT_EQ(arcs[1]->input, "B");
    EXPECT_EQ(arcs[1]->side, (std::map<std::string, bool>{{"A", true}}));
  }
  ASSERT_EQ(kits.at("hd").flops.size(), 1u);
  EXPECT_EQ(kits.at("hd").flops[0].name, "sky130_fd_sc_hd__dfxtp_1");
  EXPECT_TRUE(kits.at("hdll").flops.empty());
}

TEST(CellList, TwoInputsAreEnough) {
  const auto kits =
      read_text_list(with_driver("{ name = \"nokit_nand2\", inputs = [\"A\", \"B\"], output = \"Y\", "
                                 "function = \"!(A&B)\", non_controlling = 1 }"));
  EXPECT_EQ(kits.at("nokit").drivers.size(), 2u);
}

// ----------------------------------------------------------------------
// Refused entries
// ----------------------------------------------------------------------

TEST(CellList, InputAndInputsRefused) {
  expect_refused(with_driver("{ name = \"nokit_nand2\", input = \"A\", inputs = [\"A\", \"B\"], output = \"Y\", "
                             "function = \"!(A&B)\", non_controlling = 1 }"),
                 6, "both input and inputs");
}

TEST(CellList, OneInputInListRefused) {
  expect_refused(with_driver("{ name = \"nokit_nand2\", inputs = [\"A\"], output = \"Y\", function = \"!A\", "
                             "non_controlling = 1 }"),
                 6, "fewer than two");
}

TEST(CellList, RepeatedInputRefused) {
  expect_refused(with_driver("{ name = \"nokit_nand2\", inputs = [\"A\", \"A\"], output = \"Y\", "
                             "function = \"!(A&B)\", non_controlling = 1 }"),
                 6, "listed twice");
  expect_refused(with_driver("{ name = \"nokit_nand3\", inputs = [\"A\", \"B\", \"A\"], output = \"Y\", "
                             "function = \"!(A&B)\", non_controlling = 1 }"),
                 6, "listed twice");
}

TEST(CellList, MissingNonControllingRefused) {
  expect_refused(with_driver("{ name = \"nokit_nand2\", inputs = [\"A\", \"B\"], output = \"Y\", "
                             "function = \"!(A&B)\" }"),
                 6, "non_controlling");
}

TEST(CellList, NonControllingOutsideZeroOneRefused) {
  for (const char* level : {"2", "-1", "true", "\"1\"", "1.0"})
    expect_refused(with_driver(fmt::format("{{ name = \"nokit_nand2\", inputs = [\"A\", \"B\"], output = \"Y\", "
                                           "function = \"!(A&B)\", non_controlling = {} }}",
                                           level)),
                   6, "must be 0 or 1");
}

TEST(CellList, NonControllingOnSingleInputRefused) {
  expect_refused(with_driver("{ name = \"nokit_buf\", input = \"A\", output = \"X\", function = \"A\", "
                             "non_controlling = 1 }"),
                 6, "non_controlling");
}

TEST(CellList, NoInputRefused) {
  expect_refused(with_driver("{ name = \"nokit_buf\", output = \"X\", function = \"A\" }"), 6, "input is missing");
}

TEST(CellList, FlopMissingKeyRefused) {
  const std::map<std::string, std::string> entries = {
      {"name", "{ clock = \"CLK\", data = \"D\", output = \"Q\" }"},
      {"clock", "{ name = \"nokit_dff\", data = \"D\", output = \"Q\" }"},
      {"data", "{ name = \"nokit_dff\", clock = \"CLK\", output = \"Q\" }"},
      {"output", "{ name = \"nokit_dff\", clock = \"CLK\", data = \"D\" }"}};
  for (const auto& [key, entry] : entries) expect_refused(with_flop(entry), 9, key + " is missing");
}

TEST(CellList, UnknownKeyRefused) {
  expect_refused(with_driver("{ name = \"nokit_buf\", input = \"A\", output = \"X\", function = \"A\", drive = 2 }"),
                 6, "unknown key drive");
  expect_refused(with_flop("{ name = \"nokit_dff\", clock = \"CLK\", data = \"D\", output = \"Q\", reset = \"R\" }"),
                 9, "unknown key reset");
  expect_refused(kit_head + "corner = \"nokit\"\n" +
                     "drivers = [ { name = \"nokit_buf\", input = \"A\", output = \"X\", function = \"A\" } ]\n",
                 5, "unknown key corner");
}

TEST(CellList, GarbledFileNamesLine) {
  expect_refused(kit_head + "drivers = [ { name = \"nokit_buf\", input = \"A\" \n", 5, "");
}

// ----------------------------------------------------------------------
// Deck ports
// ----------------------------------------------------------------------

TEST(PortNodes, SideInputOnRailOfItsLevel) {
  const std::string netlist = (cases / "nokit_nand2.spice").string();
  DriverSpec arc{"nokit_nand2", "A", "Y", "!(A&B)", {{"B", true}}};
  EXPECT_EQ(port_nodes(netlist, arc), "a vpwr vgnd vgnd vpwr vpwr y");
  arc = {"nokit_nand2", "B", "Y", "!(A&B)", {{"A", false}}};
  EXPECT_EQ(port_nodes(netlist, arc), "vgnd b vgnd vgnd vpwr vpwr y");
}

TEST(PortNodes, UntiedInputRefused) {
  const std::string netlist = (cases / "nokit_nand2.spice").string();
  const std::string message =
      thrown_message<std::runtime_error>([&] { port_nodes(netlist, {"nokit_nand2", "A", "Y", "!(A&B)", {}}); });
  EXPECT_TRUE(contains(message, "port B")) << message;
}

TEST(PortNodes, SidePinMissingFromPortsRefused) {
  const std::string netlist = (cases / "nokit_nand2.spice").string();
  const std::string message = thrown_message<std::runtime_error>(
      [&] { port_nodes(netlist, {"nokit_nand2", "A", "Y", "!(A&B&C)", {{"B", true}, {"C", true}}}); });
  EXPECT_TRUE(contains(message, "no port C")) << message;
}
