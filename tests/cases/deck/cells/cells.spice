* cells.spice: tiny cell models
.param cell_scale=1
