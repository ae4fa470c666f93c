// ----------------------------------------------------------------------
// nokit_cell.v: clock tree through a cell in no library
// ----------------------------------------------------------------------
module nokit_tree(clk, d);
  input clk;
  input d;
  wire trunk, leaf;

  sky130_fd_sc_hd__clkbuf_8 root_buf (.A(clk), .X(trunk));
  nokit_cell leaf_buf (.A(trunk), .X(leaf));
  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(leaf), .D(d), .Q());
endmodule
