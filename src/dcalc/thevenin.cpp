// ----------------------------------------------------------------------
// thevenin.cpp: placeholder until its implementation lands
// ----------------------------------------------------------------------
#include "dcalc/thevenin.hpp"
