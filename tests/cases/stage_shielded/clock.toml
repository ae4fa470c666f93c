# Stage probe of a shielded net: 1 mm of minimum-width met1 into four clkbuf_2
root_port    = "clk"
root_slew_ns = 0.2
period_ns    = 20.0
duty         = 0.5
logic_max_ns = 12.0
logic_min_ns = 0.4
data_slew_ns = 0.3
q_load_ff    = 5.0
