* models.spice: tiny fet models
.param fet_scale=1
