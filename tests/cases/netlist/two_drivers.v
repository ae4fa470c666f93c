// ----------------------------------------------------------------------
// two_drivers.v: two buffer outputs on one leaf net
// ----------------------------------------------------------------------
module two_drivers(clk, d);
  input clk;
  input d;
  wire trunk, leaf;

  sky130_fd_sc_hd__clkbuf_8 root_buf (.A(clk), .X(trunk));
  sky130_fd_sc_hd__clkbuf_2 leaf_a (.A(trunk), .X(leaf));
  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(leaf), .D(d), .Q());
  sky130_fd_sc_hd__clkbuf_2 leaf_b (.A(trunk), .X(leaf));
endmodule
