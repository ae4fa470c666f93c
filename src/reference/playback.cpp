// ----------------------------------------------------------------------
// playback.cpp: placeholder until its implementation lands
// ----------------------------------------------------------------------
#include "reference/playback.hpp"
