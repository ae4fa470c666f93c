# ----------------------------------------------------------------------
# nokit.toml: cell list with a gate and a flop for read_cells
# ----------------------------------------------------------------------

[nokit]
library  = "olclocktree_nokit"
liberty  = "/nokit/lib"
lef      = "/nokit/nokit.lef"
drivers  = [
  { name = "nokit_buf",   input = "A", output = "X", function = "A" },
  { name = "nokit_nand3", inputs = ["A", "B", "C"], output = "Y", function = "!(A&B&C)", non_controlling = 1 },
  { name = "nokit_nor2",  inputs = ["B", "A"], output = "Y", function = "!(A|B)", non_controlling = 0 },
]
flops    = [
  { name = "nokit_dff", clock = "CLK", data = "D", output = "Q" },
]
