// ----------------------------------------------------------------------
// playback.hpp: a driver cell into the pi model and into the full net
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "reference/bench.hpp"
#include "spice/pool.hpp"

namespace olct {

using PlaybackSetup = BenchSetup;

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
