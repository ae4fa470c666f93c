* unterminated.lib.spice: section without its .endl

.lib tt
.param mc_mm_switch=0
.include continuous/models.spice
