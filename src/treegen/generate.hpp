// ----------------------------------------------------------------------
// generate.hpp: clock tree case generator
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "parasitics/techlef.hpp"

namespace olct {

// The kinds of tree that gen-tree writes, each with its fixed seed
struct TreeKind {
  std::string name;        // h16, long_branch, mixed_leaves, vias, inverted_root
  unsigned seed = 0;
  std::string description;
};

const std::vector<TreeKind>& tree_kinds();

// Writes one case folder: tree.spef, tree.route, tree_hdll.v, tree_hd.v and
// clock.toml. Wire R and C come from the nominal technology LEF (sheet
// resistance, area and edge capacitance of each layer, one cut's
// resistance). Every file names the command that wrote it. Throws
// std::runtime_error on an unknown kind or a folder that cannot be written.
void generate_tree_case(const std::string& kind, unsigned seed, const TechBands& nominal,
                        const std::string& out_folder, const std::string& command);

}  // namespace olct
