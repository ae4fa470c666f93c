// ----------------------------------------------------------------------
// playback.hpp: a driver cell into the pi model and into the full net
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "spice/pool.hpp"

namespace olct {

struct PlaybackSetup {
  std::string case_folder;      // tests/cases/tree_h16
  std::string kit;              // hd or hdll
  std::string net;              // a net driven by a cell, e.g. n_root
  std::string input_edge;       // rise or fall at the driver's input
  double input_slew = 0;        // seconds, 20-80 %
  std::string cells = "decks/cells.toml";
  std::string decks = "decks";
  std::string extracted = "build/extracted";
  std::string libraries = "build/lib";  // the written libraries of both kits
};

// The driver pin's delay (input threshold to output threshold) and 20-80 %
// slew in both circuits, from one ngspice run
struct PlaybackResult {
  std::string deck_path;
  std::string output_edge;
  double pi_delay = 0;
  double pi_slew = 0;
  double full_delay = 0;
  double full_slew = 0;
};

// Writes the deck (decks/pi_playback.sp): the driver's extracted netlist
// twice from one input ramp, one copy into the net's pi model (load pin
// capacitance from the written Liberty), one into every R and C of the
// net (coupling grounded at factor 1) with each load cell at transistor
// level, its output loaded by its own net's total capacitance. Throws
// MeasureError on a failed run or measure.
PlaybackResult play_back(const PlaybackSetup& setup, SpicePool& pool);

// The same for several setups, whose decks go to the pool in one batch.
// Results are in the order of setups.
std::vector<PlaybackResult> play_back(const std::vector<PlaybackSetup>& setups, SpicePool& pool);

}  // namespace olct
