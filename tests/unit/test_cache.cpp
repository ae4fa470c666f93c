// ----------------------------------------------------------------------
// test_cache.cpp: kept ngspice output and its keys
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace olct;
using namespace olct::test;

namespace {

std::string divider_deck(const std::string& include, double ohms) {
  return "* divider\n.include \"" + include + "\"\nv1 a 0 1\nr1 a b 1k\nr2 b 0 " + std::to_string(ohms) +
         "\n.control\nop\nlet vb = v(b)\nprint vb\nquit\n.endc\n.end\n";
}

}  // namespace

// ----------------------------------------------------------------------
// Keys
// ----------------------------------------------------------------------

TEST(ResultCacheKey, SameFilesInAnotherFolderGiveTheSameKey) {
  TempDir work;
  for (const char* folder : {"one", "two"}) {
    fs::create_directories(work / folder);
    write_text(work / folder / "cells.spice", "* cells\n.include \"models.spice\"\n");
    write_text(work / folder / "models.spice", "* models\n");
  }
  ResultCache cache(work.file("kept"));
  std::string one = cache.key(divider_deck(work.file("one/cells.spice"), 1e3));
  std::string two = cache.key(divider_deck(work.file("two/cells.spice"), 1e3));
  EXPECT_EQ(one, two);
  EXPECT_EQ(one.size(), 32u);
  EXPECT_NE(one, cache.key(divider_deck(work.file("one/cells.spice"), 2e3)));
}

TEST(ResultCacheKey, ChangeTwoIncludesDeepChangesTheKey) {
  TempDir work;
  write_text(work / "cells.spice", "* cells\n.lib \"corners.lib\" ss\n");
  write_text(work / "corners.lib", "* corners\n.lib ss\n.include 'models.spice'\n.endl\n");
  write_text(work / "models.spice", "* models\n");
  std::string before = ResultCache(work.file("kept")).key(divider_deck(work.file("cells.spice"), 1e3));

  write_text(work / "models.spice", "* models, changed\n");
  std::string after = ResultCache(work.file("kept")).key(divider_deck(work.file("cells.spice"), 1e3));
  EXPECT_NE(before, after);
}

TEST(ResultCacheKey, MissingIncludeIsNamed) {
  TempDir work;
  ResultCache cache(work.file("kept"));
  std::string message = thrown_message<DeckError>([&] { cache.key(divider_deck(work.file("none.spice"), 1e3)); });
  EXPECT_TRUE(contains(message, work.file("none.spice"))) << message;
}

TEST(ResultCacheKey, RelativeIncludeInTheDeckIsRefused) {
  TempDir work;
  ResultCache cache(work.file("kept"));
  std::string message = thrown_message<DeckError>([&] { cache.key(divider_deck("cells.spice", 1e3)); });
  EXPECT_TRUE(contains(message, "relative path")) << message;
}

TEST(ResultCacheKey, FileThatIncludesItselfIsRefused) {
  TempDir work;
  write_text(work / "loop.spice", ".include \"loop.spice\"\n");
  ResultCache cache(work.file("kept"));
  std::string message = thrown_message<DeckError>([&] { cache.key(divider_deck(work.file("loop.spice"), 1e3)); });
  EXPECT_TRUE(contains(message, "includes itself")) << message;
}

// ----------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------

TEST(ResultCacheRun, KeptOutputIsReadBackWithoutARun) {
  TempDir work;
  write_text(work / "cells.spice", "* cells\n");
  SpicePool pool(work.file("runs"), 1);
  std::vector<SpiceJob> jobs = {{"half", divider_deck(work.file("cells.spice"), 1e3)},
                                {"third", divider_deck(work.file("cells.spice"), 500)}};

  ResultCache first(work.file("kept"));
  std::vector<SpiceResult> fresh = first.run(jobs, pool);
  EXPECT_EQ(first.simulated(), 2);
  EXPECT_EQ(pool.runs(), 2);

  ResultCache second(work.file("kept"));
  std::vector<SpiceResult> kept = second.run({jobs[1], jobs[0]}, pool);
  EXPECT_EQ(second.simulated(), 0);
  EXPECT_EQ(second.reused(), 2);
  EXPECT_EQ(pool.runs(), 2);
  ASSERT_EQ(kept.size(), 2u);
  EXPECT_EQ(kept[0].name, "third");
  EXPECT_NEAR(require_measure(parse_log(kept[0].log), "vb", "third"), 1.0 / 3, 1e-6);
  EXPECT_NEAR(require_measure(parse_log(kept[1].log), "vb", "half"), 0.5, 1e-6);
  EXPECT_EQ(kept[1].log, fresh[0].log);
}

TEST(ResultCacheRun, GarbledKeyFileIsSimulatedAfresh) {
  TempDir work;
  write_text(work / "cells.spice", "* cells\n");
  SpicePool pool(work.file("runs"), 1);
  SpiceJob job{"half", divider_deck(work.file("cells.spice"), 1e3)};
  ResultCache cache(work.file("kept"));
  cache.run({job}, pool);
  write_text(work / "kept" / (cache.key(job.deck) + ".key"), "garbled\n");

  ResultCache again(work.file("kept"));
  again.run({job}, pool);
  EXPECT_EQ(again.simulated(), 1);
  EXPECT_EQ(pool.runs(), 2);
}

TEST(ResultCacheRun, FailedRunIsNotKept) {
  TempDir work;
  SpicePool pool(work.file("runs"), 1);
  SpiceJob job{"broken", "* broken\nr1 a 0 1k\nxcell a b nosuch\n.tran 1n 10n\n.end\n"};
  for (int round = 1; round <= 2; ++round) {
    ResultCache cache(work.file("kept"));
    std::vector<SpiceResult> results = cache.run({job}, pool);
    EXPECT_NE(results.at(0).exit_code, 0);
    EXPECT_EQ(cache.simulated(), 1) << "round " << round;
  }
  EXPECT_EQ(pool.runs(), 2);
}
