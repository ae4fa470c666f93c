# Pi playback probe of a net whose load is mostly receiver pins
root_port    = "clk"
root_slew_ns = 0.02
period_ns    = 20.0
duty         = 0.5
logic_max_ns = 12.0
logic_min_ns = 0.4
data_slew_ns = 0.3
q_load_ff    = 5.0
