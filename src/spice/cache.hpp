// ----------------------------------------------------------------------
// cache.hpp: ngspice output kept by deck and include hash
// ----------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "spice/pool.hpp"

namespace olct {

// ngspice output of the reference benches, kept in one folder under a key
// made from the deck text and the content of every file that it includes,
// through every level of .include and .lib. A path is replaced by its
// file's hash before the key is taken, so a copy of the project in another
// folder finds the same entries. What ngspice -v prints and the workers'
// .spiceinit are part of the key.
class ResultCache {
 public:
  explicit ResultCache(std::string folder);

  // Runs through pool the jobs whose key holds no kept output, keeps the
  // output of each run that exited 0, and returns every result in the
  // order of jobs with its log read back from the folder. A failed run is
  // returned as ngspice left it and is not kept.
  std::vector<SpiceResult> run(const std::vector<SpiceJob>& jobs, SpicePool& pool);

  // 32 hex digits. Throws DeckError for an included file that cannot be
  // read and for a relative path in the deck itself, whose folder is the
  // worker's and not known here.
  std::string key(const std::string& deck);

  long simulated() const { return simulated_; }
  long reused() const { return reused_; }
  const std::string& folder() const { return folder_; }

 private:
  std::string key_text(const std::string& deck);
  std::string canonical(const std::string& text, const std::string& base, std::vector<std::string>& open);
  std::string file_digest(const std::string& path, std::vector<std::string>& open);

  std::string folder_;
  std::map<std::string, std::string> file_digests_;
  long simulated_ = 0;
  long reused_ = 0;
};

// Two 64-bit FNV-1a hashes of text from different offsets, as 32 hex digits
std::string text_digest(const std::string& text);

}  // namespace olct
