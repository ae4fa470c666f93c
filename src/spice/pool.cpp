// ----------------------------------------------------------------------
// pool.cpp: ngspice worker pool
// ----------------------------------------------------------------------
#include "spice/pool.hpp"

#include <fmt/format.h>
#include <sched.h>
#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "spice/deck.hpp"

namespace olct {

namespace fs = std::filesystem;

// The cores this process may run on, as nproc counts them, because under
// taskset hardware_concurrency still gives every core of the host
unsigned worker_count(unsigned requested) {
  cpu_set_t allowed;
  CPU_ZERO(&allowed);
  unsigned cores = sched_getaffinity(0, sizeof(allowed), &allowed) == 0 ? unsigned(CPU_COUNT(&allowed)) : 0;
  if (cores == 0) cores = std::thread::hardware_concurrency();
  if (cores == 0) cores = 1;
  if (requested == 0 || requested > cores) return cores;
  return requested;
}

const std::string& spiceinit_text() {
  static const std::string text =
      "set ngbehavior=hsa\n"
      "set ng_nomodcheck\n"
      "set num_threads=1\n";
  return text;
}

SpicePool::SpicePool(std::string run_root, unsigned workers)
    : run_root_(std::move(run_root)), workers_(worker_count(workers)) {
  for (unsigned worker = 0; worker < workers_; ++worker) {
    fs::path folder = fs::path(run_root_) / fmt::format("worker{}", worker);
    fs::create_directories(folder);

    // ngspice reads .spiceinit from the working folder, so an empty HOME is fine
    std::ofstream init(folder / ".spiceinit");
    init << spiceinit_text();
    if (!init) throw std::runtime_error(fmt::format("{}: cannot write .spiceinit", folder.string()));
  }
}

std::vector<SpiceResult> SpicePool::run(const std::vector<SpiceJob>& jobs) {
  std::vector<SpiceResult> results(jobs.size());
  std::mutex lock;
  std::size_t next = 0;

  auto work = [&](unsigned worker) {
    fs::path folder = fs::path(run_root_) / fmt::format("worker{}", worker);
    while (true) {
      std::size_t index;
      {
        std::lock_guard<std::mutex> guard(lock);
        if (next >= jobs.size()) return;
        index = next++;
      }
      const SpiceJob& job = jobs[index];
      SpiceResult& result = results[index];
      result.name = job.name;
      fs::path deck = folder / (job.name + ".sp");
      fs::path log = folder / (job.name + ".log");
      {
        std::ofstream out(deck);
        out << job.deck;
      }
      result.deck_path = deck.string();
      std::string command = fmt::format("cd '{}' && ngspice -b '{}' > '{}' 2>&1", folder.string(),
                                        deck.filename().string(), log.filename().string());
      int status = std::system(command.c_str());
      result.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
      ++runs_;
      try {
        result.log = read_text(log.string());
      } catch (const DeckError&) {
        result.log.clear();
        result.exit_code = result.exit_code ? result.exit_code : 127;
      }
    }
  };

  std::vector<std::thread> threads;
  for (unsigned worker = 0; worker < workers_; ++worker) threads.emplace_back(work, worker);
  for (auto& thread : threads) thread.join();
  return results;
}

}  // namespace olct
