* models.lib.spice: tiny sectioned model library

.lib tt
.param mc_mm_switch=0
.param corner_factor=1
* fet parameters and models
.include continuous/parameters_tt.spice
.include "continuous/models.spice"
.lib "cells/cells.lib.spice" core
.endl tt

.lib ss
.param mc_mm_switch=0
.param corner_factor=1
.include continuous/parameters_ss.spice
.include "continuous/models.spice"
.lib "cells/cells.lib.spice" core
.endl ss

.lib lost
.include continuous/parameters_ff.spice
.endl lost
