// ----------------------------------------------------------------------
// test_fault_rebuild.cpp: planted faults recompile only their patched files
// ----------------------------------------------------------------------
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "support.hpp"

extern char** environ;

namespace fs = std::filesystem;
using namespace olct::test;

namespace {

const fs::path source = source_dir();

// Patched sources
// The .cpp files named by the patch's +++ lines, relative to the root
std::set<std::string> patched_sources(const fs::path& patch) {
  std::set<std::string> files;
  std::ifstream in(patch);
  EXPECT_TRUE(in) << "cannot read " << patch;
  std::string line;
  while (std::getline(in, line)) {
    if (line.rfind("+++ ", 0) != 0) continue;
    std::string name = line.substr(4);
    name = name.substr(0, name.find('\t'));
    if (name.rfind("b/", 0) == 0) name = name.substr(2);
    if (fs::path(name).extension() == ".cpp") files.insert(name);
  }
  return files;
}

// Project copy
// The tree as signoff copies it, less the built files that a rebuild never
// reads. The CMakeCache.txt that names this tree makes the copy's configure
// start afresh, as it does in signoff's copies.
void copy_project(const fs::path& copy) {
  const auto options = fs::copy_options::recursive | fs::copy_options::copy_symlinks;
  for (const auto& entry : fs::directory_iterator(source)) {
    const std::string name = entry.path().filename().string();
    if (name == "build" || name == ".git") continue;
    fs::copy(entry.path(), copy / name, options);
  }
  fs::create_directories(copy / "build/cmake");
  fs::copy(source / "build/ccache", copy / "build/ccache", options);
  fs::copy_file(source / "build/cmake/CMakeCache.txt", copy / "build/cmake/CMakeCache.txt");
}

// A locale that is neither the caller's LANG nor its LC_ALL
std::string other_locale() {
  const char* lang = std::getenv("LANG");
  const char* all = std::getenv("LC_ALL");
  for (const std::string candidate : {"C.UTF-8", "POSIX"})
    if ((!lang || candidate != lang) && (!all || candidate != all)) return candidate;
  return "C";
}

// Environment of the copy's commands
// A make that started ctest passes its jobserver and variables down, and
// the caller's own CCACHE_ settings (CCACHE_DISABLE, CCACHE_RECACHE) would
// change the counts, so both are dropped. The copy is built under another
// locale than the original, as signoff's fault runs are, because ccache
// hashes LANG and LC_* into its keys.
std::string environment(const fs::path& cache) {
  std::string prefix = "env -u MAKEFLAGS -u MFLAGS -u GNUMAKEFLAGS -u MAKELEVEL -u MAKEOVERRIDES";
  for (char** entry = environ; *entry; ++entry) {
    const std::string variable = *entry;
    if (variable.rfind("CCACHE_", 0) == 0) prefix += " -u " + variable.substr(0, variable.find('='));
  }
  const std::string locale = other_locale();
  for (const std::string variable : {"LANG", "LC_ALL", "LC_CTYPE", "LC_MESSAGES"})
    prefix += " " + variable + "=" + locale;
  return prefix + " CCACHE_DIR='" + cache.string() + "'";
}

// ccache counters
// --print-stats writes one counter a line, its name and value split by a tab
std::map<std::string, long long> read_counters(const std::string& text) {
  std::map<std::string, long long> counters;
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    const std::size_t tab = line.find('\t');
    const std::string value = tab == std::string::npos ? "" : line.substr(tab + 1);
    if (tab == 0 || value.empty() || value.find_first_not_of("0123456789") != std::string::npos) {
      ADD_FAILURE() << "unparsed line of ccache --print-stats: " << line;
      continue;
    }
    counters[line.substr(0, tab)] = std::stoll(value);
  }
  return counters;
}

long long counter(const std::map<std::string, long long>& counters, const std::string& name) {
  const auto found = counters.find(name);
  if (found != counters.end()) return found->second;
  ADD_FAILURE() << "ccache --print-stats has no counter " << name;
  return -1;
}

// The stats log holds a '# FILE' line for each compilation, followed by its
// counters; FILE is relative to the compiler's working folder
std::map<std::string, std::set<std::string>> read_stats_log(const fs::path& log) {
  std::map<std::string, std::set<std::string>> compilations;
  std::ifstream in(log);
  EXPECT_TRUE(in) << "no ccache stats log " << log;
  std::string line;
  std::string file;
  while (std::getline(in, line)) {
    if (line.rfind("# ", 0) == 0) {
      file = line.substr(2);
      compilations[file];
    } else if (file.empty() || line.empty() || line.find_first_of(" \t") != std::string::npos) {
      ADD_FAILURE() << "unparsed line of " << log << ": " << line;
    } else {
      compilations[file].insert(line);
    }
  }
  return compilations;
}

// True when a logged file, such as ../../src/char/library.cpp, is the
// root-relative path
bool names(const std::string& logged, const std::string& path) {
  if (logged == path) return true;
  const std::string ending = "/" + path;
  return logged.size() > ending.size() && logged.compare(logged.size() - ending.size(), ending.size(), ending) == 0;
}

// The counters that are not zero, less the timestamps and sizes
std::string nonzero(const std::map<std::string, long long>& counters) {
  std::string text;
  for (const auto& [name, value] : counters) {
    const bool size = name.find("timestamp") != std::string::npos || name.find("cache_size") != std::string::npos ||
                      name.find("in_cache") != std::string::npos;
    if (value != 0 && !size) text += fmt::format("  {} {}\n", name, value);
  }
  return text;
}

int object_files(const fs::path& folder) {
  int count = 0;
  for (const auto& entry : fs::recursive_directory_iterator(folder))
    if (entry.is_regular_file() && entry.path().extension() == ".o") ++count;
  return count;
}

std::string tail(const std::string& text, std::size_t size = 4000) {
  return text.size() > size ? "..." + text.substr(text.size() - size) : text;
}

}  // namespace

TEST(FaultRebuild, RecompilesOnlyThePatchedFiles) {
  // tools and cache
  TempDir scratch;
  std::string output;
  ASSERT_EQ(run_command("command -v ccache", scratch / "which.log", output), 0)
      << "ccache is not on PATH; the build and this test need the Debian package ccache";
  ASSERT_EQ(run_command("command -v patch", scratch / "which.log", output), 0)
      << "patch is not on PATH; the planted faults are applied with patch -p1";
  ASSERT_TRUE(fs::is_directory(source / "build/ccache"))
      << "no compiler cache in " << source / "build/ccache" << "; build with make build first";
  ASSERT_TRUE(fs::is_regular_file(source / "build/cmake/CMakeCache.txt"))
      << "no " << source / "build/cmake/CMakeCache.txt" << "; build with make build first";

  // planted faults
  std::vector<fs::path> patches;
  for (const auto& entry : fs::directory_iterator(source / "tests/faults"))
    if (entry.path().extension() == ".patch") patches.push_back(entry.path());
  std::sort(patches.begin(), patches.end());
  ASSERT_FALSE(patches.empty()) << "no patch in " << source / "tests/faults";

  for (const auto& patch : patches) {
    SCOPED_TRACE(patch.filename().string());
    const auto start = std::chrono::steady_clock::now();
    const std::set<std::string> patched = patched_sources(patch);
    EXPECT_FALSE(patched.empty()) << "the patch names no .cpp file";

    // copy, patch and rebuild
    TempDir copy(patch.stem().string());
    copy_project(copy.path());
    const std::string env = environment(copy / "build/ccache");
    const fs::path stats_log = scratch / (patch.stem().string() + ".stats");
    ASSERT_EQ(run_command(fmt::format("cd '{}' && patch -p1 --batch --forward -i '{}'", copy.str(), patch.string()),
                          scratch / "patch.log", output),
              0)
        << output;
    ASSERT_EQ(run_command(env + " ccache --zero-stats", scratch / "zero.log", output), 0) << output;
    ASSERT_EQ(run_command(fmt::format("cd '{}' && {} CCACHE_STATSLOG='{}' make --no-print-directory tool pi-tests",
                                      copy.str(), env, stats_log.string()),
                          scratch / (patch.stem().string() + ".make.log"), output),
              0)
        << tail(output);
    EXPECT_TRUE(contains(output, "was configured for another source tree; configuring afresh")) << tail(output);

    // compilations against the cache
    ASSERT_EQ(run_command(env + " ccache --print-stats", scratch / "stats.log", output), 0) << output;
    const auto counters = read_counters(output);
    const long long misses = counter(counters, "cache_miss");
    const long long hits = counter(counters, "direct_cache_hit") + counter(counters, "preprocessed_cache_hit");
    const int objects = object_files(copy / "build/cmake");
    EXPECT_EQ(misses, static_cast<long long>(patched.size())) << nonzero(counters);
    EXPECT_EQ(hits, objects - misses) << objects << " object files\n" << nonzero(counters);

    // the files that missed
    std::set<std::string> missed;
    for (const auto& [file, results] : read_stats_log(stats_log))
      if (results.count("cache_miss")) missed.insert(file);
    for (const auto& path : patched)
      EXPECT_TRUE(std::any_of(missed.begin(), missed.end(), [&](const std::string& file) { return names(file, path); }))
          << path << " was not compiled";
    for (const auto& file : missed)
      EXPECT_TRUE(std::any_of(patched.begin(), patched.end(), [&](const std::string& path) { return names(file, path); }))
          << file << " was compiled, yet the patch leaves it alone";

    const auto seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << fmt::format("{}: {} of {} compilations missed the cache, {} hit, {:.0f} s, built under LANG={}\n",
                             patch.filename().string(), misses, objects, hits, seconds, other_locale());
  }
}
