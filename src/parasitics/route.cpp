// ----------------------------------------------------------------------
// route.cpp: route file, the layer of every SPEF resistor
// ----------------------------------------------------------------------
#include "parasitics/route.hpp"
