// ----------------------------------------------------------------------
// test_install.cpp: the installed command and its data folder
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <zlib.h>

#include <algorithm>
#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include "char/driver.hpp"
#include "liberty/corner.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"
#include "util/paths.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

const fs::path source = source_dir();
const fs::path build_program = binary_dir() / "olclocktree";
const fs::path h16 = source / "tests/cases/tree_h16";

// One entry of the build folder's CMakeCache.txt
std::string cache_value(const std::string& key) {
  const std::string head = key + ":";
  for (const std::string& line : lines_of(slurp(binary_dir() / "CMakeCache.txt"))) {
    if (line.rfind(head, 0) != 0) continue;
    const std::size_t equals = line.find('=');
    if (equals != std::string::npos) return line.substr(equals + 1);
  }
  ADD_FAILURE() << "CMakeCache.txt holds no " << key;
  return "";
}

const Corner& source_corner() {
  static const Corner corner = [] {
    auto kits = read_cells((source / "decks/cells.toml").string());
    return select_corner(kits.at("hd").liberty, kits.at("hdll").liberty);
  }();
  return corner;
}

fs::path written_library(const fs::path& folder, const std::string& kit) {
  return folder / fmt::format("olclocktree_{}__{}.lib", kit, source_corner().name);
}

// Both written libraries must be in the source tree's build/lib
void expect_written_libraries() {
  for (const char* kit : {"hd", "hdll"})
    EXPECT_TRUE(fs::is_regular_file(written_library(source / "build/lib", kit)))
        << written_library(source / "build/lib", kit) << " is missing, so make lib must run first";
}

int install_into(const TempDir& prefix, const TempDir& logs, std::string& output) {
  return run_command(fmt::format("'{}' --install '{}' --prefix '{}'", cache_value("CMAKE_COMMAND"),
                                 binary_dir().string(), prefix.str()),
                     logs / "install.out", output);
}

int run_in(const fs::path& folder, const fs::path& program, const std::string& arguments, const TempDir& logs,
           std::string& output) {
  return run_command(fmt::format("cd '{}' && '{}' {}", folder.string(), program.string(), arguments),
                     logs / "command.out", output);
}

// Every file below folder, relative to it, in name order
std::vector<std::string> files_below(const fs::path& folder) {
  std::vector<std::string> files;
  for (const auto& entry : fs::recursive_directory_iterator(folder))
    if (!entry.is_directory()) files.push_back(entry.path().lexically_relative(folder).string());
  std::sort(files.begin(), files.end());
  return files;
}

bool is_written_library(const std::string& name) {
  return name.rfind("olclocktree_", 0) == 0 && fs::path(name).extension() == ".lib";
}

std::string no_data_message(const fs::path& prefix) {
  return fmt::format("no data folder holding decks/cells.toml in {} and {}", (prefix / "share/olclocktree").string(),
                     (prefix / "bin/share/olclocktree").string());
}

// A prefix holding only the program
fs::path bare_program(const TempDir& prefix) {
  fs::create_directories(prefix / "bin");
  fs::copy_file(build_program, prefix / "bin/olclocktree");
  return prefix / "bin/olclocktree";
}

void add_cell_list(const fs::path& data) {
  fs::create_directories(data / "decks");
  write_text(data / "decks/cells.toml", "[hd]\n");
}

}  // namespace

// ----------------------------------------------------------------------
// Data folder search
// ----------------------------------------------------------------------

TEST(DataFolder, InstallAheadOfBuildFolder) {
  TempDir root;
  add_cell_list(root / "share/olclocktree");
  add_cell_list(root / "bin/share/olclocktree");
  DataFolder data = find_data_folder(root / "bin/olclocktree");
  EXPECT_EQ(data.root, root / "share/olclocktree");
  EXPECT_EQ(data.required(), root / "share/olclocktree");
}

TEST(DataFolder, InstallAlone) {
  TempDir root;
  add_cell_list(root / "share/olclocktree");
  EXPECT_EQ(find_data_folder(root / "bin/olclocktree").root, root / "share/olclocktree");
}

TEST(DataFolder, BuildFolderAlone) {
  TempDir root;
  add_cell_list(root / "bin/share/olclocktree");
  EXPECT_EQ(find_data_folder(root / "bin/olclocktree").root, root / "bin/share/olclocktree");
}

TEST(DataFolder, DecksWithoutCellListAreNoDataFolder) {
  TempDir root;
  fs::create_directories(root / "share/olclocktree/decks");
  fs::create_directories(root / "bin/share/olclocktree/decks/cells.toml");
  DataFolder data = find_data_folder(root / "bin/olclocktree");
  EXPECT_TRUE(data.root.empty()) << data.root;
  EXPECT_EQ(data.searched, (std::vector<fs::path>{root / "share/olclocktree", root / "bin/share/olclocktree"}));
  const std::string message = thrown_message<std::runtime_error>([&] { data.required(); });
  EXPECT_TRUE(contains(message, no_data_message(root.path()))) << message;
}

TEST(DataFolder, BuildProgramFindsTheSourceDecks) {
  DataFolder data = find_data_folder(build_program);
  ASSERT_FALSE(data.root.empty()) << build_program;
  EXPECT_EQ(fs::canonical(data.root / "decks"), fs::canonical(source / "decks"));
}

// ----------------------------------------------------------------------
// cmake --install
// ----------------------------------------------------------------------

TEST(Install, PutsProgramDecksAndLibraries) {
  expect_written_libraries();
  ASSERT_FALSE(HasFailure());
  TempDir prefix("prefix"), logs("logs");
  std::string output;
  ASSERT_EQ(install_into(prefix, logs, output), 0) << output;

  std::vector<std::string> expected = {"bin/olclocktree"};
  for (const std::string& deck : files_below(source / "decks")) expected.push_back("share/olclocktree/decks/" + deck);
  for (const std::string& name : files_below(source / "build/lib"))
    if (is_written_library(name)) expected.push_back("share/olclocktree/lib/" + name);
  std::sort(expected.begin(), expected.end());
  EXPECT_EQ(files_below(prefix.path()), expected) << output;

  for (const std::string& deck : files_below(source / "decks"))
    EXPECT_EQ(slurp(prefix / ("share/olclocktree/decks/" + deck)), slurp(source / "decks" / deck)) << deck;
  for (const char* kit : {"hd", "hdll"})
    EXPECT_EQ(slurp(written_library(prefix / "share/olclocktree/lib", kit)),
              slurp(written_library(source / "build/lib", kit)))
        << kit;
  for (const auto& entry : fs::recursive_directory_iterator(prefix.path()))
    EXPECT_FALSE(entry.is_symlink()) << entry.path() << " is a link, not a file of the install";
  const fs::perms mode = fs::status(prefix / "bin/olclocktree").permissions();
  EXPECT_NE(mode & fs::perms::owner_exec, fs::perms::none);
}

TEST(Install, CornerFromAnotherFolder) {
  TempDir prefix("prefix"), work("work"), logs("logs");
  std::string output;
  ASSERT_EQ(install_into(prefix, logs, output), 0) << output;
  ASSERT_EQ(run_in(work.path(), prefix / "bin/olclocktree", "corner", logs, output), 0) << output;
  EXPECT_TRUE(contains(output, "corner       " + source_corner().name + "\n")) << output;
  EXPECT_TRUE(contains(output, source_corner().hd.library + " ")) << output;
  EXPECT_TRUE(contains(output, source_corner().hdll.library + " ")) << output;
  EXPECT_TRUE(fs::is_empty(work.path()));
}

TEST(Install, TimeFromAnotherFolder) {
  expect_written_libraries();
  ASSERT_FALSE(HasFailure());
  TempDir prefix("prefix"), work("work"), logs("logs");
  std::string output;
  ASSERT_EQ(install_into(prefix, logs, output), 0) << output;
  const fs::path out = logs / "out";
  ASSERT_EQ(run_in(work.path(), prefix / "bin/olclocktree",
                   fmt::format("time '{}' --out '{}'", h16.string(), out.string()), logs, output),
            0)
      << output;
  const std::string report = slurp(out / "skew.rpt");
  EXPECT_TRUE(contains(report, "olclocktree skew report")) << report;
  for (const char* kit : {"hd", "hdll"})
    EXPECT_TRUE(contains(report, written_library(fs::canonical(prefix / "share/olclocktree/lib"), kit).string()))
        << report;
  EXPECT_TRUE(fs::is_regular_file(out / "skew.csv"));
  EXPECT_TRUE(fs::is_empty(work.path()));
}

// An install without both written libraries stops, in either absence
TEST(Install, WithoutTheWrittenLibrariesFails) {
  TempDir prefix("prefix"), written("written"), logs("logs");
  const auto install_from = [&](std::string& output) {
    return run_command(fmt::format("cd '{}' && '{}' -DCMAKE_INSTALL_PREFIX='{}' -Dwritten_folder='{}' -P "
                                   "cmake_install.cmake",
                                   binary_dir().string(), cache_value("CMAKE_COMMAND"), prefix.str(), written.str()),
                       logs / "install.out", output);
  };
  std::string output;
  EXPECT_NE(install_from(output), 0) << output;
  EXPECT_TRUE(contains(output, "run make lib before cmake --install")) << output;
  EXPECT_FALSE(fs::exists(prefix / "bin")) << output;

  write_text(written / "olclocktree_hd__ss_n40C_1v44.lib", "library (olclocktree_hd) { }\n");
  EXPECT_NE(install_from(output), 0) << output;
  fs::remove(written / "olclocktree_hd__ss_n40C_1v44.lib");
  write_text(written / "olclocktree_hdll__ss_n40C_1v44.lib", "library (olclocktree_hdll) { }\n");
  EXPECT_NE(install_from(output), 0) << output;

  write_text(written / "olclocktree_hd__ss_n40C_1v44.lib", "library (olclocktree_hd) { }\n");
  EXPECT_EQ(install_from(output), 0) << output;
  EXPECT_TRUE(fs::is_regular_file(prefix / "share/olclocktree/lib/olclocktree_hdll__ss_n40C_1v44.lib"));
}

TEST(Install, ProgramWithoutDataFolderStops) {
  TempDir prefix("prefix"), work("work"), logs("logs");
  const fs::path program = bare_program(prefix);
  std::string output;
  EXPECT_EQ(run_in(work.path(), program, "corner", logs, output), 1) << output;
  EXPECT_TRUE(contains(output, no_data_message(prefix.path()))) << output;
  EXPECT_FALSE(contains(output, "corner       ")) << output;
}

// The folder is searched only for an option that is left out
TEST(Install, OptionsGivenNeedNoDataFolder) {
  expect_written_libraries();
  ASSERT_FALSE(HasFailure());
  TempDir prefix("prefix"), work("work"), logs("logs");
  const fs::path program = bare_program(prefix);
  const std::string cells = fmt::format("--cells '{}'", (source / "decks/cells.toml").string());
  std::string output;
  EXPECT_EQ(run_in(work.path(), program, cells + " corner", logs, output), 0) << output;
  EXPECT_TRUE(contains(output, "corner       " + source_corner().name + "\n")) << output;

  const fs::path out = logs / "out";
  const std::string case_options = fmt::format("'{}' --interconnect '{}' --out '{}'", h16.string(),
                                               (source / "decks/interconnect.toml").string(), out.string());
  EXPECT_EQ(run_in(work.path(), program, cells + " time " + case_options, logs, output), 1) << output;
  EXPECT_TRUE(contains(output, no_data_message(prefix.path()))) << output;
  EXPECT_FALSE(fs::exists(out / "skew.rpt"));

  const std::string lib = fmt::format(" --lib '{}'", (source / "build/lib").string());
  EXPECT_EQ(run_in(work.path(), program, cells + " time " + case_options + lib, logs, output), 0) << output;
  EXPECT_TRUE(fs::is_regular_file(out / "skew.rpt"));
  EXPECT_TRUE(fs::is_empty(work.path()));
}

TEST(BuildProgram, TimeFromAnotherFolder) {
  expect_written_libraries();
  ASSERT_FALSE(HasFailure());
  TempDir work("work"), logs("logs");
  const fs::path out = logs / "out";
  std::string output;
  ASSERT_EQ(run_in(work.path(), build_program, fmt::format("time '{}' --out '{}'", h16.string(), out.string()), logs,
                   output),
            0)
      << output;
  EXPECT_TRUE(fs::is_regular_file(out / "skew.rpt"));
  EXPECT_TRUE(fs::is_empty(work.path()));
}

// ----------------------------------------------------------------------
// Kit Liberty files read to their first cell group
// ----------------------------------------------------------------------

// The kit file's lines before its first cell group, then a cell group
// that no Liberty reader accepts
std::string header_and_broken_cell(const std::string& kit_file) {
  gzFile in = gzopen(kit_file.c_str(), "rb");
  if (!in) {
    ADD_FAILURE() << kit_file << ": cannot open";
    return "";
  }
  static const std::regex cell_head(R"(^\s*cell\s*\()");
  std::string text, line;
  char buffer[4096];
  bool at_cell = false;
  while (!at_cell && gzgets(in, buffer, sizeof buffer)) {
    line += buffer;
    if (line.back() != '\n') continue;
    at_cell = std::regex_search(line, cell_head);
    if (!at_cell) text += line;
    line.clear();
  }
  gzclose(in);
  EXPECT_TRUE(at_cell) << kit_file << " holds no cell group";
  return text + "  cell (\"broken\") {\n    this line is no Liberty statement\n";
}

// The cell list with each kit's liberty folder moved to kits/KIT
std::string cell_list_with_kits(const fs::path& kits) {
  std::string text, kit;
  static const std::regex section(R"(^\[([a-z]+)\]\s*$)"), liberty(R"(^liberty\s*=.*$)");
  for (const std::string& line : lines_of(slurp(source / "decks/cells.toml"))) {
    std::smatch match;
    if (std::regex_match(line, match, section)) kit = match[1];
    if (std::regex_match(line, liberty)) text += fmt::format("liberty  = \"{}\"\n", (kits / kit).string());
    else text += line + "\n";
  }
  return text;
}

TEST(KitHeaders, TimeReadsNoCellGroupOfTheKits) {
  expect_written_libraries();
  ASSERT_FALSE(HasFailure());
  TempDir kits("kits"), work("work"), logs("logs");
  for (const KitHeader* header : {&source_corner().hd, &source_corner().hdll}) {
    const std::string kit = header == &source_corner().hd ? "hd" : "hdll";
    std::string name = fs::path(header->file).filename().string();
    if (fs::path(name).extension() == ".gz") name = fs::path(name).stem().string();
    fs::create_directories(kits / kit);
    write_text(kits / kit / name, header_and_broken_cell(header->file));
    const std::string message = thrown_message<std::exception>([&] { read_liberty((kits / kit / name).string()); });
    EXPECT_FALSE(message.empty()) << kit << ": the broken cell group is read without an error";
  }
  write_text(work / "cells.toml", cell_list_with_kits(kits.path()));
  ASSERT_FALSE(HasFailure());

  const fs::path out = logs / "out";
  std::string output;
  ASSERT_EQ(run_in(work.path(), build_program,
                   fmt::format("--cells cells.toml time '{}' --out '{}'", h16.string(), out.string()), logs, output),
            0)
      << output;
  EXPECT_TRUE(fs::is_regular_file(out / "skew.rpt"));

  // the kit folders of the copied list are the ones read
  fs::remove_all(kits / "hdll");
  EXPECT_EQ(run_in(work.path(), build_program, "--cells cells.toml corner", logs, output), 1) << output;
  EXPECT_TRUE(contains(output, (kits / "hdll").string())) << output;
}
