// ----------------------------------------------------------------------
// rc_check.cpp: RC checks of every SPEF net before reduction
// ----------------------------------------------------------------------
#include "parasitics/rc_check.hpp"
