// ----------------------------------------------------------------------
// flipflop.cpp: flip-flop timing checks, clock-to-Q and power
// ----------------------------------------------------------------------
#include "char/flipflop.hpp"

namespace olct {

CharSummary characterise_flops(const std::vector<KitSpec>&, const CharOptions&, const FlopOptions&, SpicePool&) {
  throw std::runtime_error("flip-flops are not characterised yet");
}

}  // namespace olct
