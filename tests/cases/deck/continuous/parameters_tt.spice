* parameters_tt.spice: typical fet parameters
.param fet_shift_tt=0
