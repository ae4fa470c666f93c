// ----------------------------------------------------------------------
// support.hpp: temporary folders and file helpers for tests
// ----------------------------------------------------------------------
#pragma once

#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/driver.hpp"
#include "dcalc/stage.hpp"
#include "liberty/corner.hpp"
#include "reference/bench.hpp"

namespace olct::test {

// Build and source folders
// Both are found while the test runs rather than compiled in, because an
// absolute path in a define makes every test object of a copied tree miss
// the compiler cache.

// The folder above the running binary that holds CMakeCache.txt
inline const std::filesystem::path& binary_dir() {
  static const std::filesystem::path folder = [] {
    std::error_code error;
    const std::filesystem::path binary = std::filesystem::read_symlink("/proc/self/exe", error);
    if (error) throw std::runtime_error("cannot read /proc/self/exe: " + error.message());
    for (std::filesystem::path above = binary.parent_path();; above = above.parent_path()) {
      if (std::filesystem::is_regular_file(above / "CMakeCache.txt")) return above;
      if (above == above.parent_path()) break;
    }
    throw std::runtime_error("no folder above " + binary.string() + " holds CMakeCache.txt");
  }();
  return folder;
}

// The source tree that binary_dir()'s CMakeCache.txt was configured for
inline const std::filesystem::path& source_dir() {
  static const std::filesystem::path folder = [] {
    const std::filesystem::path cache = binary_dir() / "CMakeCache.txt";
    std::ifstream in(cache);
    if (!in) throw std::runtime_error("cannot read " + cache.string());
    const std::string key = "CMAKE_HOME_DIRECTORY:INTERNAL=";
    std::string line;
    while (std::getline(in, line)) {
      if (line.rfind(key, 0) != 0) continue;
      const std::filesystem::path source = line.substr(key.size());
      if (!std::filesystem::is_regular_file(source / "CMakeLists.txt"))
        throw std::runtime_error(cache.string() + " names source folder " + source.string() +
                                 ", which holds no CMakeLists.txt");
      return source;
    }
    throw std::runtime_error(cache.string() + " holds no " + key + " line");
  }();
  return folder;
}

// A fresh empty folder under the system temp folder, named after the
// running test and the process, removed at scope end
class TempDir {
 public:
  explicit TempDir(const std::string& tag = "") {
    const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
    std::string name = "olct_" + std::string(info->test_suite_name()) + "_" + info->name();
    if (!tag.empty()) name += "_" + tag;
    path_ = std::filesystem::temp_directory_path() / (name + "_" + std::to_string(::getpid()));
    std::filesystem::remove_all(path_);
    std::filesystem::create_directories(path_);
  }
  ~TempDir() {
    std::error_code ignored;
    std::filesystem::remove_all(path_, ignored);
  }
  TempDir(const TempDir&) = delete;
  TempDir& operator=(const TempDir&) = delete;

  const std::filesystem::path& path() const { return path_; }
  std::string str() const { return path_.string(); }
  std::string file(const std::string& name) const { return (path_ / name).string(); }
  std::filesystem::path operator/(const std::string& name) const { return path_ / name; }

 private:
  std::filesystem::path path_;
};

inline std::string slurp(const std::filesystem::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

inline void write_text(const std::filesystem::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  ASSERT_TRUE(out.good()) << path;
}

// Runs a shell command with its output merged into log; returns the exit
// status, or -1 when the command did not exit normally
inline int run_command(const std::string& command, const std::filesystem::path& log, std::string& output) {
  const int status = std::system((command + " > '" + log.string() + "' 2>&1").c_str());
  output = slurp(log);
  return (status != -1 && WIFEXITED(status)) ? WEXITSTATUS(status) : -1;
}

// The built olclocktree run from the source root, its output in folder
inline int olclocktree(const std::string& arguments, const TempDir& folder, std::string& output) {
  return run_command("cd '" + source_dir().string() + "' && '" + (binary_dir() / "olclocktree").string() + "' " +
                         arguments,
                     folder / "command.out", output);
}

// ngspice workers as make passes JOBS; 0 (every core) otherwise
inline unsigned requested_workers() {
  const char* jobs = std::getenv("JOBS");
  if (!jobs || !*jobs) return 0;
  char* end = nullptr;
  const long value = std::strtol(jobs, &end, 10);
  return (*end == '\0' && value > 0) ? unsigned(value) : 0;
}

// The written libraries of both kits in build/lib at the shared corner
inline olct::TimingLibraries written_libraries() {
  std::map<std::string, olct::KitSpec> kits = olct::read_cells((source_dir() / "decks/cells.toml").string());
  olct::Corner corner = olct::select_corner(kits.at("hd").liberty, kits.at("hdll").liberty);
  return olct::read_timing_libraries((source_dir() / "build/lib").string(), corner);
}

// The lines of a text, without their ends
inline std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) lines.push_back(line);
  return lines;
}

// The tree cases tests/cases/tree_*, in name order
inline std::vector<std::filesystem::path> tree_cases() {
  std::vector<std::filesystem::path> cases;
  for (const auto& entry : std::filesystem::directory_iterator(source_dir() / "tests/cases"))
    if (entry.is_directory() && entry.path().filename().string().rfind("tree_", 0) == 0) cases.push_back(entry.path());
  std::sort(cases.begin(), cases.end());
  return cases;
}

// The tree cases and the routed fixture, for the whole-tree benches
inline std::vector<std::filesystem::path> timed_cases() {
  std::vector<std::filesystem::path> cases = tree_cases();
  cases.push_back(source_dir() / "tests/fixtures/flow_shift");
  return cases;
}

// A bench of one stage with the project's decks, netlists and libraries
inline BenchSetup bench_setup_for(const std::filesystem::path& folder, const std::string& kit, const std::string& net,
                                  const std::string& input_edge, double input_slew) {
  BenchSetup setup;
  setup.case_folder = folder.string();
  setup.kit = kit;
  setup.net = net;
  setup.input_edge = input_edge;
  setup.input_slew = input_slew;
  setup.cells = (source_dir() / "decks/cells.toml").string();
  setup.decks = (source_dir() / "decks").string();
  setup.extracted = (source_dir() / "build/extracted").string();
  setup.libraries = (source_dir() / "build/lib").string();
  return setup;
}

// True when signoff/pending holds a row whose key is exactly key
inline bool pending_lists(const std::string& key) {
  std::ifstream pending(source_dir() / "signoff/pending");
  EXPECT_TRUE(pending) << "signoff/pending cannot be read";
  std::string line;
  while (std::getline(pending, line))
    if (line.substr(0, line.find_first_of(" \t")) == key) return true;
  return false;
}

// The message of the Error that the function throws; a test failure when it
// throws none
template <class Error, class Function>
std::string thrown_message(Function&& function) {
  try {
    function();
  } catch (const Error& error) {
    return error.what();
  }
  ADD_FAILURE() << "nothing was thrown";
  return "";
}

// The kit's technology LEF of one corner (min, nom or max), as
// decks/interconnect.toml names it
inline std::string techlef_path(const std::string& corner) {
  TechLefFiles files = read_interconnect((source_dir() / "decks/interconnect.toml").string());
  if (corner == "min") return files.min;
  if (corner == "nom") return files.nom;
  if (corner == "max") return files.max;
  ADD_FAILURE() << "no technology LEF corner " << corner;
  return "";
}

inline bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace olct::test
