// ----------------------------------------------------------------------
// pool.hpp: ngspice worker pool
// ----------------------------------------------------------------------
#pragma once

#include <atomic>
#include <string>
#include <vector>

namespace olct {

struct SpiceJob {
  std::string name;  // file stem of the deck and its log
  std::string deck;
};

struct SpiceResult {
  std::string name;
  int exit_code = -1;
  std::string log;   // what ngspice printed
  std::string deck_path;
};

// Runs decks with ngspice -b, one process a worker, one thread a process.
// Each worker owns one run folder under run_root with its own .spiceinit.
class SpicePool {
 public:
  SpicePool(std::string run_root, unsigned workers);

  std::vector<SpiceResult> run(const std::vector<SpiceJob>& jobs);

  unsigned workers() const { return workers_; }
  long runs() const { return runs_; }

 private:
  std::string run_root_;
  unsigned workers_;
  std::atomic<long> runs_{0};
};

// The .spiceinit of every worker folder
const std::string& spiceinit_text();

// Workers to use: the request, limited to the cores that nproc counts; 0 asks for all of them
unsigned worker_count(unsigned requested);

}  // namespace olct
