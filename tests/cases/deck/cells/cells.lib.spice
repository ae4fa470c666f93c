* cells.lib.spice: nested section of the tiny library

.lib core
.param cell_factor=1
.inc 'cells.spice'
.endl core
