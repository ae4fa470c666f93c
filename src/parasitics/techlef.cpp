// ----------------------------------------------------------------------
// techlef.cpp: layer RC bands from the kit's min and max technology LEF
// ----------------------------------------------------------------------
#include "parasitics/techlef.hpp"
