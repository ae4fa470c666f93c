* parameters_ss.spice: slow fet parameters
.param fet_shift_ss=0.02
