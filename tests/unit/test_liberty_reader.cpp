// ----------------------------------------------------------------------
// test_liberty_reader.cpp: Liberty group reader, cells and pins
// ----------------------------------------------------------------------
#include <zlib.h>

#include <chrono>
#include <cstdlib>
#include <string>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "liberty/reader.hpp"
#include "support.hpp"

using namespace olct;
using namespace olct::test;

namespace {

const std::string kSource = source_dir().string();

std::string kit_path(const std::string& tail) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) ADD_FAILURE() << "PDK_ROOT is not set; it must name the PDK folder (e.g. /opt/pdk)";
  return std::string(root ? root : "") + "/" + tail;
}

template <class F>
std::string error_of(F&& f) {
  return olct::test::thrown_message<LibertyError>(f);
}

// Writes the text to a temp file and returns the message of the read's error
std::string error_reading(const TempDir& dir, const std::string& text) {
  const std::string path = dir.file("case.lib");
  write_text(path, text);
  return error_of([&] { read_liberty(path); });
}

bool starts_with(const std::string& text, const std::string& head) { return text.rfind(head, 0) == 0; }

// ----------------------------------------------------------------------
// Committed project libraries
// ----------------------------------------------------------------------

void expect_driver_cells(const LibertyLibrary& library, const std::string& kit) {
  for (const std::string stem : {"clkbuf_2", "clkbuf_8", "clkinv_4", "buf_4"}) {
    SCOPED_TRACE(stem);
    const LibertyCell* cell = library.find_cell("sky130_fd_sc_" + kit + "__" + stem);
    ASSERT_NE(cell, nullptr);
    EXPECT_FALSE(cell->sequential);
    ASSERT_EQ(cell->pins.size(), 2u);

    const LibertyPin* input = cell->find_pin("A");
    ASSERT_NE(input, nullptr);
    EXPECT_EQ(input->direction, "input");
    EXPECT_FALSE(input->clock);
    EXPECT_GT(input->capacitance, 1e-16);
    EXPECT_LT(input->capacitance, 1e-13);
    EXPECT_GT(input->rise_capacitance, 1e-16);
    EXPECT_GT(input->fall_capacitance, 1e-16);

    const LibertyPin* output = cell->find_pin(stem == "clkinv_4" ? "Y" : "X");
    ASSERT_NE(output, nullptr);
    EXPECT_EQ(output->direction, "output");
    EXPECT_EQ(output->function, stem == "clkinv_4" ? "!A" : "A");
  }
}

void expect_nand(const LibertyLibrary& library, const std::string& kit) {
  const LibertyCell* cell = library.find_cell("sky130_fd_sc_" + kit + "__nand2_1");
  ASSERT_NE(cell, nullptr);
  EXPECT_FALSE(cell->sequential);
  for (const char* name : {"A", "B"}) {
    const LibertyPin* input = cell->find_pin(name);
    ASSERT_NE(input, nullptr) << name;
    EXPECT_EQ(input->direction, "input");
    EXPECT_GT(input->capacitance, 1e-16);
  }
  const LibertyPin* output = cell->find_pin("Y");
  ASSERT_NE(output, nullptr);
  EXPECT_EQ(output->function, "!(A&B)");
}

TEST(LibertyReader, CommittedHdLibrary) {
  const LibertyLibrary library = read_liberty(kSource + "/lib/olclocktree_hd__ss_n40C_1v44.lib");
  EXPECT_EQ(library.name, "olclocktree_hd__ss_n40C_1v44");
  EXPECT_DOUBLE_EQ(library.capacitance_scale, 1e-12);
  EXPECT_EQ(library.root.type, "library");
  EXPECT_EQ(library.root.line, 5);
  ASSERT_NE(library.root.attribute("time_unit"), nullptr);
  EXPECT_EQ(*library.root.attribute("time_unit"), "1ns");
  EXPECT_EQ(library.root.complex.count("voltage_map"), 4u);
  EXPECT_EQ(library.cells.size(), 6u);
  expect_driver_cells(library, "hd");
  expect_nand(library, "hd");

  const LibertyCell* flop = library.find_cell("sky130_fd_sc_hd__dfxtp_1");
  ASSERT_NE(flop, nullptr);
  EXPECT_TRUE(flop->sequential);
  ASSERT_NE(flop->find_pin("CLK"), nullptr);
  EXPECT_TRUE(flop->find_pin("CLK")->clock);
  ASSERT_NE(flop->find_pin("D"), nullptr);
  EXPECT_FALSE(flop->find_pin("D")->clock);

  const LibertyCell* cell = library.find_cell("sky130_fd_sc_hd__clkbuf_2");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->line, 198);
  EXPECT_EQ(library.find_cell("nokit_cell"), nullptr);
  EXPECT_EQ(cell->find_pin("VPWR"), nullptr);
}

TEST(LibertyReader, CommittedHdllLibrary) {
  const LibertyLibrary library = read_liberty(kSource + "/lib/olclocktree_hdll__ss_n40C_1v44.lib");
  EXPECT_EQ(library.name, "olclocktree_hdll__ss_n40C_1v44");
  EXPECT_EQ(library.cells.size(), 5u);
  expect_driver_cells(library, "hdll");
  expect_nand(library, "hdll");
  EXPECT_EQ(library.find_cell("sky130_fd_sc_hd__dfxtp_1"), nullptr);
}

// ----------------------------------------------------------------------
// Kit libraries
// ----------------------------------------------------------------------

TEST(LibertyReader, KitHdLibrary) {
  const auto start = std::chrono::steady_clock::now();
  const LibertyLibrary library =
      read_liberty(kit_path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib"));
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  EXPECT_LT(seconds, 10.0);
  EXPECT_EQ(library.name, "sky130_fd_sc_hd__ss_n40C_1v44");
  EXPECT_GT(library.cells.size(), 100u);

  const LibertyCell* flop = library.find_cell("sky130_fd_sc_hd__dfxtp_1");
  ASSERT_NE(flop, nullptr);
  EXPECT_TRUE(flop->sequential);
  const LibertyPin* clock = flop->find_pin("CLK");
  ASSERT_NE(clock, nullptr);
  EXPECT_TRUE(clock->clock);
  EXPECT_EQ(clock->direction, "input");
  const LibertyPin* data = flop->find_pin("D");
  ASSERT_NE(data, nullptr);
  EXPECT_FALSE(data->clock);

  const LibertyCell* buffer = library.find_cell("sky130_fd_sc_hd__clkbuf_2");
  ASSERT_NE(buffer, nullptr);
  EXPECT_FALSE(buffer->sequential);
  ASSERT_NE(buffer->find_pin("A"), nullptr);
  EXPECT_GT(buffer->find_pin("A")->capacitance, 0);
}

TEST(LibertyReader, KitHdllGzippedLibrary) {
  const LibertyLibrary library =
      read_liberty(kit_path("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz"));
  EXPECT_EQ(library.name, "sky130_fd_sc_hdll__ss_n40C_1v44");

  const LibertyCell* buffer = library.find_cell("sky130_fd_sc_hdll__clkbuf_2");
  ASSERT_NE(buffer, nullptr);
  EXPECT_FALSE(buffer->sequential);
  ASSERT_NE(buffer->find_pin("A"), nullptr);
  EXPECT_GT(buffer->find_pin("A")->capacitance, 0);

  // The hdll kit has no dfxtp_1, so its scan flip-flop stands in
  const LibertyCell* flop = library.find_cell("sky130_fd_sc_hdll__sdfxtp_1");
  ASSERT_NE(flop, nullptr);
  EXPECT_TRUE(flop->sequential);
  ASSERT_NE(flop->find_pin("CLK"), nullptr);
  EXPECT_TRUE(flop->find_pin("CLK")->clock);

  const LibertyCell* mux = library.find_cell("sky130_fd_sc_hdll__muxb16to1_1");
  ASSERT_NE(mux, nullptr);
  ASSERT_NE(mux->find_pin("D"), nullptr);
  EXPECT_EQ(mux->find_pin("D")->direction, "input");
  EXPECT_GT(mux->find_pin("D")->capacitance, 0);
}

// ----------------------------------------------------------------------
// Syntax and units
// ----------------------------------------------------------------------

const char* const kSyntax = R"(/* header comment
   over two lines */
library (syntax_case) {
    define (nokit_flag, pin, string);
    capacitive_load_unit (1000, "ff");
    technology ("cmos");
    note : "first part \
second part";
    table_template (t2) {
        index_1 ("1, 2, \
3");
    }
    cell (nokit_latch) {
        latch (IQ, IQ_N) {
            enable : "G";
            data_in : "D";
        }
        pin (D, G) {
            direction : "input";
            capacitance : 0.003;  /* in the 1000 ff unit */
            rise_capacitance : 0.004;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                values ("1, 2", \
                        "3, 4");
            }
        }
    }
    cell ("nokit_gate") {
        pin ("CK") { direction : input; clock : "true"; capacitance : 2; }
    }
}
)";

TEST(LibertyReader, SyntaxAndUnits) {
  TempDir dir;
  const std::string path = dir.file("syntax.lib");
  write_text(path, kSyntax);
  const LibertyLibrary library = read_liberty(path);

  EXPECT_EQ(library.name, "syntax_case");
  EXPECT_EQ(library.root.line, 3);
  EXPECT_DOUBLE_EQ(library.capacitance_scale, 1e-12);
  ASSERT_NE(library.root.attribute("note"), nullptr);
  EXPECT_EQ(*library.root.attribute("note"), "first part second part");

  auto define = library.root.complex.find("define");
  ASSERT_NE(define, library.root.complex.end());
  EXPECT_EQ(define->second, (std::vector<std::string>{"nokit_flag", "pin", "string"}));

  ASSERT_EQ(library.root.groups.size(), 3u);
  const LibertyGroup& table = library.root.groups[0];
  EXPECT_EQ(table.type, "table_template");
  EXPECT_EQ(table.line, 9);
  ASSERT_EQ(table.complex.count("index_1"), 1u);
  EXPECT_EQ(table.complex.find("index_1")->second, (std::vector<std::string>{"1, 2, 3"}));

  const LibertyCell* latch = library.find_cell("nokit_latch");
  ASSERT_NE(latch, nullptr);
  EXPECT_TRUE(latch->sequential);
  EXPECT_EQ(latch->line, 13);
  ASSERT_EQ(latch->pins.size(), 3u);
  EXPECT_EQ(latch->pins[0].name, "D");
  EXPECT_EQ(latch->pins[1].name, "G");
  EXPECT_EQ(latch->pins[2].name, "Q");
  for (const LibertyPin* pin : {latch->find_pin("D"), latch->find_pin("G")}) {
    ASSERT_NE(pin, nullptr);
    EXPECT_EQ(pin->direction, "input");
    EXPECT_DOUBLE_EQ(pin->capacitance, 3e-15);
    EXPECT_DOUBLE_EQ(pin->rise_capacitance, 4e-15);
    EXPECT_DOUBLE_EQ(pin->fall_capacitance, 3e-15);
  }
  const LibertyPin* output = latch->find_pin("Q");
  ASSERT_NE(output, nullptr);
  EXPECT_EQ(output->capacitance, 0);
  EXPECT_EQ(output->function, "IQ");

  const LibertyGroup& timing = library.root.groups[1].groups[2].groups[0];
  EXPECT_EQ(timing.type, "timing");
  EXPECT_TRUE(timing.args.empty());
  EXPECT_EQ(timing.complex.find("values")->second, (std::vector<std::string>{"1, 2", "3, 4"}));

  const LibertyCell* gate = library.find_cell("nokit_gate");
  ASSERT_NE(gate, nullptr);
  EXPECT_FALSE(gate->sequential);
  ASSERT_NE(gate->find_pin("CK"), nullptr);
  EXPECT_TRUE(gate->find_pin("CK")->clock);
  EXPECT_DOUBLE_EQ(gate->find_pin("CK")->capacitance, 2e-12);
}

TEST(LibertyReader, BusBitsTakeTheBusDirection) {
  TempDir dir;
  const std::string path = dir.file("bus.lib");
  write_text(path,
             "library (bus) {\n  capacitive_load_unit (1, pf);\n  cell (nokit_cell) {\n"
             "    bus (D) {\n      direction : input;\n      capacitance : 0.001;\n"
             "      pin (D[0]) { capacitance : 0.002; }\n      pin (D[1]) { direction : output; }\n    }\n"
             "  }\n}\n");
  const LibertyLibrary library = read_liberty(path);
  const LibertyCell* cell = library.find_cell("nokit_cell");
  ASSERT_NE(cell, nullptr);
  ASSERT_EQ(cell->pins.size(), 3u);
  EXPECT_EQ(cell->pins[0].name, "D");
  EXPECT_DOUBLE_EQ(cell->pins[0].capacitance, 1e-15);
  EXPECT_EQ(cell->pins[1].name, "D[0]");
  EXPECT_EQ(cell->pins[1].direction, "input");
  EXPECT_DOUBLE_EQ(cell->pins[1].capacitance, 2e-15);
  EXPECT_EQ(cell->pins[2].direction, "output");
}

TEST(LibertyReader, CapacitanceUnitInPicofarads) {
  TempDir dir;
  const std::string path = dir.file("pf.lib");
  write_text(path,
             "library (pf) {\n  capacitive_load_unit (1, pf);\n"
             "  cell (nokit_cell) { pin (A) { direction : input; capacitance : 0.003; } }\n}\n");
  const LibertyLibrary library = read_liberty(path);
  EXPECT_DOUBLE_EQ(library.find_cell("nokit_cell")->find_pin("A")->capacitance, 3e-15);
}

TEST(LibertyReader, GzippedFileEndingDecidesFormat) {
  TempDir dir;
  const std::string text = "library (zipped) {\n  capacitive_load_unit (1, pf);\n  cell (nokit_cell) {\n  }\n}\n";
  const std::string packed = dir.file("zipped.lib.gz");
  gzFile file = gzopen(packed.c_str(), "wb");
  ASSERT_NE(file, nullptr);
  ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
  ASSERT_EQ(gzclose(file), Z_OK);
  EXPECT_EQ(read_liberty(packed).find_cell("nokit_cell")->line, 3);

  // Plain text under a .gz name goes through zlib, which passes it through unchanged
  const std::string plain = dir.file("plain.lib.gz");
  write_text(plain, text);
  EXPECT_EQ(read_liberty(plain).name, "zipped");

  const std::string broken = dir.file("broken.lib.gz");
  std::string bytes = slurp(packed);
  write_text(broken, bytes.substr(0, bytes.size() / 2));
  EXPECT_TRUE(starts_with(error_of([&] { read_liberty(broken); }), broken + ":"));
}

// ----------------------------------------------------------------------
// Garbled input
// ----------------------------------------------------------------------

TEST(LibertyReader, MissingFile) {
  const std::string path = "/nonexistent/nokit.lib";
  const std::string message = error_of([&] { read_liberty(path); });
  EXPECT_TRUE(starts_with(message, path + ":0: cannot open")) << message;
}

TEST(LibertyReader, UnterminatedGroupNamesItsOpeningLine) {
  TempDir dir;
  const std::string path = dir.file("case.lib");
  const std::string message = error_reading(dir,
                                            "library (open) {\n"
                                            "  cell (nokit_cell) {\n"
                                            "    pin (A) {\n"
                                            "      direction : input;\n"
                                            "    }\n"
                                            "}\n");
  EXPECT_TRUE(starts_with(message, path + ":1: group library (open) is not closed")) << message;
}

TEST(LibertyReader, BadNumberInCapacitance) {
  TempDir dir;
  const std::string path = dir.file("case.lib");
  const std::string head = "library (bad) {\n  capacitive_load_unit (1, pf);\n  cell (nokit_cell) {\n    pin (A) {\n";
  for (const std::string attribute : {"capacitance", "rise_capacitance", "fall_capacitance"}) {
    SCOPED_TRACE(attribute);
    std::string message = error_reading(dir, head + "      " + attribute + " : 0.00x2;\n    }\n  }\n}\n");
    EXPECT_TRUE(starts_with(message, path + ":5: cannot read '0.00x2' of " + attribute)) << message;
    message = error_reading(dir, head + "      " + attribute + " : \"\";\n    }\n  }\n}\n");
    EXPECT_TRUE(starts_with(message, path + ":5: cannot read")) << message;
    message = error_reading(dir, head + "      " + attribute + " : -0.001;\n    }\n  }\n}\n");
    EXPECT_TRUE(starts_with(message, path + ":5: " + attribute + " is negative")) << message;
  }
}

TEST(LibertyReader, HexNumbersFail) {
  TempDir dir;
  const std::string path = dir.file("case.lib");
  std::string message = error_reading(
      dir, "library (hex) {\n  capacitive_load_unit (1, pf);\n  cell (nokit_cell) {\n    pin (A) {\n"
           "      capacitance : 0x10;\n    }\n  }\n}\n");
  EXPECT_TRUE(starts_with(message, path + ":5: cannot read '0x10' of capacitance")) << message;

  message = error_reading(dir, "library (hex) {\n  capacitive_load_unit (0x1p0, pf);\n}\n");
  EXPECT_TRUE(starts_with(message, path + ":2: capacitive_load_unit needs")) << message;
}

TEST(LibertyReader, CapacitanceWithoutUnit) {
  TempDir dir;
  const std::string path = dir.file("case.lib");
  const std::string message =
      error_reading(dir, "library (nounit) {\n  cell (nokit_cell) {\n    pin (A) { capacitance : 0.1; }\n  }\n}\n");
  EXPECT_TRUE(starts_with(message, path + ":2: cell nokit_cell gives pin capacitances")) << message;
}

TEST(LibertyReader, CapacitanceUnitLimits) {
  TempDir dir;
  const std::string path = dir.file("case.lib");
  const std::string tail = "\n  cell (nokit_cell) {\n  }\n}\n";
  for (const std::string unit : {"(1, nf)", "(1, \"nokit\")"}) {
    const std::string message = error_reading(dir, "library (u) {\n  capacitive_load_unit " + unit + ";" + tail);
    EXPECT_TRUE(starts_with(message, path + ":2: capacitive_load_unit unit")) << message;
  }
  for (const std::string unit : {"(0, pf)", "(x, pf)", "(1)", "(1, pf, pf)"}) {
    const std::string message = error_reading(dir, "library (u) {\n  capacitive_load_unit " + unit + ";" + tail);
    EXPECT_TRUE(starts_with(message, path + ":2: capacitive_load_unit needs")) << message;
  }
}

TEST(LibertyReader, MissingSemicolon) {
  TempDir dir;
  const std::string path = dir.file("case.lib");
  std::string message = error_reading(dir, "library (semi) {\n  time_unit : \"1ns\"\n  voltage_unit : \"1V\";\n}\n");
  EXPECT_TRUE(starts_with(message, path + ":2: missing ';' after time_unit")) << message;

  message = error_reading(dir, "library (semi) {\n  time_unit : \"1ns\";\n  technology (cmos)\n}\n");
  EXPECT_TRUE(starts_with(message, path + ":3: missing ';' after technology")) << message;

  message = error_reading(dir, "library (semi) {\n  cell (nokit_cell) {\n    area : 1.0\n  }\n}\n");
  EXPECT_TRUE(starts_with(message, path + ":3: missing ';' after area")) << message;
}

TEST(LibertyReader, UnterminatedStringAndComment) {
  TempDir dir;
  const std::string path = dir.file("case.lib");
  std::string message = error_reading(dir, "library (s) {\n  note : \"open\n  area : 1;\n}\n");
  EXPECT_TRUE(starts_with(message, path + ":2: string is not closed")) << message;

  message = error_reading(dir, "library (s) {\n  note : \"open at the end");
  EXPECT_TRUE(starts_with(message, path + ":2: string is not closed")) << message;

  message = error_reading(dir, "library (s) {\n  area : 1;\n  /* open\n  comment\n}\n");
  EXPECT_TRUE(starts_with(message, path + ":3: comment is not closed")) << message;
}

TEST(LibertyReader, OtherGarbledInput) {
  TempDir dir;
  const std::string path = dir.file("case.lib");
  struct Case {
    std::string text;
    std::string expected;
  };
  const std::vector<Case> cases = {
      {"", ":1: holds no library group"},
      {"/* only a comment */\n\n", ":3: holds no library group"},
      {"cell (nokit_cell) {\n}\n", ":1: expected a library group"},
      {"library (a) {\n}\nlibrary (b) {\n}\n", ":3: 'library' after the end"},
      {"library (a) {\n}\n}\n", ":3: '}' after the end"},
      {"library (a, b) {\n}\n", ":1: library group needs exactly one name"},
      {"library (a) {\n  area 1;\n}\n", ":2: expected ':' or '('"},
      {"library (a) {\n  area : ;\n}\n", ":2: expected a value for area"},
      {"library (a) {\n  index_1 (1 2);\n}\n", ":2: expected ',' or ')'"},
      {"library (a) {\n  area : 1;\n  area : 2;\n}\n", ":3: area is given twice"},
      {"library (a) {\n  define (x, y);\n}\n", ":2: define needs"},
      {"library (a) {\n  include_file (other.lib);\n}\n", ":2: include_file is not supported"},
      {"library (a) {\n  note : a\\b;\n}\n", ":2: stray backslash"},
      {"library (a) {\n  cell (c) {\n  }\n  cell (c) {\n  }\n}\n", ":4: cell c is given twice"},
      {"library (a) {\n  cell (c) {\n    pin (A) { }\n    pin (A) { }\n  }\n}\n", ":4: pin A is given twice"},
      {"library (a) {\n  cell (c) {\n    pin (A) {\n      direction : sideways;\n    }\n  }\n}\n",
       ":4: unknown pin direction"},
      {"library (a) {\n  cell (c) {\n    pin (A) {\n      clock : yes;\n    }\n  }\n}\n",
       ":4: clock must be true or false"},
      {"library (a) {\n  cell (c) {\n    bus (D) {\n    }\n    pin (D) { }\n  }\n}\n", ":5: pin D is given twice"},
      {"library (a) {\n  cell (c) {\n    pin () { }\n  }\n}\n", ":3: pin group has no name"},
  };
  for (const auto& item : cases) {
    SCOPED_TRACE(item.text);
    const std::string message = error_reading(dir, item.text);
    EXPECT_TRUE(starts_with(message, path + item.expected)) << message;
  }
}

// ----------------------------------------------------------------------
// Nesting depth
// ----------------------------------------------------------------------

// A library with a chain of groups, depth levels counting the library
// itself, each group head on a line of its own
std::string nested_library(int depth) {
  std::string text = "library (deep) {\n";
  for (int level = 2; level <= depth; ++level) text += "g (x) {\n";
  for (int level = 1; level <= depth; ++level) text += "}\n";
  return text;
}

TEST(LibertyReader, NestingAtTheLimitIsRead) {
  TempDir dir;
  const std::string path = dir.file("case.lib");
  write_text(path, nested_library(liberty_nesting_limit));
  const LibertyLibrary library = read_liberty(path);

  const LibertyGroup* group = &library.root;
  for (int level = 2; level <= liberty_nesting_limit; ++level) {
    ASSERT_EQ(group->groups.size(), 1u) << "level " << level;
    group = &group->groups.front();
  }
  EXPECT_TRUE(group->groups.empty());
  EXPECT_EQ(group->line, liberty_nesting_limit);
}

TEST(LibertyReader, NestingOnePastTheLimitFails) {
  TempDir dir;
  const std::string path = dir.file("case.lib");
  const std::string message = error_reading(dir, nested_library(liberty_nesting_limit + 1));
  const std::string expected = fmt::format("{}:{}: group nesting deeper than {} levels", path,
                                           liberty_nesting_limit + 1, liberty_nesting_limit);
  EXPECT_TRUE(starts_with(message, expected)) << message;
}

// About 200 kB of text, which once overflowed the stack of the recursive parser
TEST(LibertyReader, TwentyThousandLevelsFail) {
  TempDir dir;
  const std::string path = dir.file("case.lib");
  const std::string message = error_reading(dir, nested_library(20000));
  EXPECT_TRUE(starts_with(message, fmt::format("{}:{}: group nesting deeper", path, liberty_nesting_limit + 1)))
      << message;
}

}  // namespace
