// ----------------------------------------------------------------------
// paths.hpp: the command's data folder beside its program
// ----------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <vector>

namespace olct {

// Deck templates, cell list and written libraries of one install or build
struct DataFolder {
  std::filesystem::path root;                   // empty when none was found
  std::vector<std::filesystem::path> searched;  // in search order

  // The root; throws naming every folder searched when none was found
  const std::filesystem::path& required() const;
};

// The running program's own file, from /proc/self/exe
std::filesystem::path executable_path();

// The first of PROGRAM/../../share/olclocktree (an install, the program in
// PREFIX/bin) and PROGRAM/../share/olclocktree (a build folder, whose links
// to the source tree are written at configure time) that holds
// decks/cells.toml
DataFolder find_data_folder(const std::filesystem::path& program);

}  // namespace olct
