// ----------------------------------------------------------------------
// paths.cpp: the command's data folder beside its program
// ----------------------------------------------------------------------
#include "util/paths.hpp"

#include <fmt/format.h>

#include <stdexcept>
#include <string>

namespace fs = std::filesystem;

namespace olct {

const fs::path& DataFolder::required() const {
  if (!root.empty()) return root;
  std::string folders;
  for (const fs::path& folder : searched) folders += (folders.empty() ? "" : " and ") + folder.string();
  throw std::runtime_error(fmt::format(
      "no data folder holding decks/cells.toml in {}; install with cmake --install or name the files with --cells, "
      "--decks, --interconnect and --lib",
      folders.empty() ? "any folder" : folders));
}

fs::path executable_path() {
  std::error_code error;
  fs::path program = fs::read_symlink("/proc/self/exe", error);
  if (error) throw std::runtime_error(fmt::format("/proc/self/exe: cannot read the program's path: {}", error.message()));
  return program;
}

DataFolder find_data_folder(const fs::path& program) {
  DataFolder data;
  const fs::path bin = program.parent_path();
  for (const fs::path& candidate : {bin.parent_path() / "share/olclocktree", bin / "share/olclocktree"}) {
    const fs::path folder = candidate.lexically_normal();
    if (!data.searched.empty() && data.searched.back() == folder) continue;  // a program in the root folder
    data.searched.push_back(folder);
    std::error_code error;
    if (fs::is_regular_file(folder / "decks/cells.toml", error)) {
      data.root = folder;
      break;
    }
  }
  return data;
}

}  // namespace olct
