// ----------------------------------------------------------------------
// cache.cpp: ngspice output kept by deck and include hash
// ----------------------------------------------------------------------
#include "spice/cache.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cstdio>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>

#include "spice/deck.hpp"
#include "util/text.hpp"

namespace olct {

namespace fs = std::filesystem;

std::string text_digest(const std::string& text) {
  const std::uint64_t prime = 0x100000001b3ULL;
  std::uint64_t first = 0xcbf29ce484222325ULL;
  std::uint64_t second = 0x84222325cbf29ce4ULL;
  for (unsigned char byte : text) {
    first = (first ^ byte) * prime;
    second = (second ^ byte) * prime;
    second ^= second >> 29;
  }
  return fmt::format("{:016x}{:016x}", first, second);
}

namespace {

// ----------------------------------------------------------------------
// Include cards
// ----------------------------------------------------------------------

struct IncludeCard {
  bool found = false;
  std::string card;     // .include or .lib as written
  std::string path;
  std::string section;  // .lib only
};

std::string unquoted(std::string word) {
  if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
    word = word.substr(1, word.size() - 2);
  return word;
}

// .include FILE, .inc FILE and .lib FILE SECTION. A .lib with one word
// opens a section of the file that holds it and includes nothing.
IncludeCard include_card(const std::string& line) {
  std::istringstream words(line);
  IncludeCard include;
  std::string card, path, section;
  words >> card >> path >> section;
  std::string name = lower(card);
  if (name == ".include" || name == ".inc") {
    include.found = !path.empty();
  } else if (name == ".lib") {
    include.found = !section.empty();
    include.section = section;
  }
  include.card = card;
  include.path = unquoted(path);
  return include;
}

// What ngspice -v prints, read once, so that results of another build of
// the simulator are not read back
const std::string& simulator_text() {
  static const std::string text = [] {
    std::string out;
    FILE* pipe = ::popen("ngspice -v 2>&1", "r");
    if (!pipe) throw DeckError("cannot run ngspice -v for the key of kept results");
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) out += buffer;
    int status = ::pclose(pipe);
    if (status != 0 || out.find("ngspice") == std::string::npos)
      throw DeckError("ngspice -v failed, so kept results cannot be keyed: " + out);
    return out;
  }();
  return text;
}

void write_atomically(const fs::path& path, const std::string& text) {
  fs::path partial = path;
  partial += fmt::format(".{}.part", ::getpid());
  {
    std::ofstream out(partial);
    out << text;
    if (!out) throw DeckError(fmt::format("{}: cannot write", partial.string()));
  }
  fs::rename(partial, path);
}

}  // namespace

// ----------------------------------------------------------------------
// Keys
// ----------------------------------------------------------------------

ResultCache::ResultCache(std::string folder) : folder_(std::move(folder)) { fs::create_directories(folder_); }

std::string ResultCache::canonical(const std::string& text, const std::string& base, std::vector<std::string>& open) {
  std::istringstream lines(text);
  std::string line, out;
  while (std::getline(lines, line)) {
    IncludeCard include = include_card(line);
    if (!include.found) {
      out += line + "\n";
      continue;
    }
    fs::path path = include.path;
    if (path.is_relative()) {
      if (base.empty())
        throw DeckError(fmt::format("deck includes {} by a relative path, which a kept result cannot follow",
                                    include.path));
      path = fs::path(base) / path;
    }
    out += fmt::format("{} #{} {}\n", lower(include.card), file_digest(path.lexically_normal().string(), open),
                       include.section);
  }
  return out;
}

std::string ResultCache::file_digest(const std::string& path, std::vector<std::string>& open) {
  auto found = file_digests_.find(path);
  if (found != file_digests_.end()) return found->second;
  if (std::find(open.begin(), open.end(), path) != open.end())
    throw DeckError(fmt::format("{}: includes itself", path));

  open.push_back(path);
  std::string text;
  try {
    text = read_text(path);
  } catch (const DeckError&) {
    throw DeckError(fmt::format("{}: cannot open a file that a kept deck includes", path));
  }
  std::string digest = text_digest(canonical(text, fs::path(path).parent_path().string(), open));
  open.pop_back();
  file_digests_[path] = digest;
  return digest;
}

std::string ResultCache::key_text(const std::string& deck) {
  std::vector<std::string> open;
  return "ngspice -v\n" + simulator_text() + ".spiceinit\n" + spiceinit_text() + "deck\n" + canonical(deck, "", open);
}

std::string ResultCache::key(const std::string& deck) { return text_digest(key_text(deck)); }

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

std::vector<SpiceResult> ResultCache::run(const std::vector<SpiceJob>& jobs, SpicePool& pool) {
  std::vector<SpiceResult> results(jobs.size());
  std::vector<std::string> keys(jobs.size()), canonicals(jobs.size());
  std::vector<SpiceJob> missing;
  std::vector<std::size_t> missing_index;

  for (std::size_t index = 0; index < jobs.size(); ++index) {
    canonicals[index] = key_text(jobs[index].deck);
    keys[index] = text_digest(canonicals[index]);
    fs::path stem = fs::path(folder_) / keys[index];
    bool kept = fs::exists(fs::path(stem) += ".log") && fs::exists(fs::path(stem) += ".key") &&
                read_text((fs::path(stem) += ".key").string()) == canonicals[index];
    if (kept) {
      ++reused_;
      continue;
    }
    missing.push_back({keys[index], jobs[index].deck});
    missing_index.push_back(index);
  }

  std::vector<SpiceResult> runs = pool.run(missing);
  simulated_ += long(runs.size());
  for (std::size_t k = 0; k < runs.size(); ++k) {
    std::size_t index = missing_index[k];
    if (runs[k].exit_code != 0) {
      results[index] = runs[k];
      results[index].name = jobs[index].name;
      continue;
    }
    fs::path stem = fs::path(folder_) / keys[index];
    write_atomically(fs::path(stem) += ".sp", jobs[index].deck);
    write_atomically(fs::path(stem) += ".key", canonicals[index]);
    write_atomically(fs::path(stem) += ".log", runs[k].log);
  }

  // every kept result, fresh or not, is read back from the folder
  for (std::size_t index = 0; index < jobs.size(); ++index) {
    if (results[index].exit_code != -1) continue;
    fs::path stem = fs::path(folder_) / keys[index];
    SpiceResult& result = results[index];
    result.name = jobs[index].name;
    result.exit_code = 0;
    result.deck_path = (fs::path(stem) += ".sp").string();
    result.log = read_text((fs::path(stem) += ".log").string());
  }
  return results;
}

}  // namespace olct
