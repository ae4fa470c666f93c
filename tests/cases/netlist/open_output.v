// ----------------------------------------------------------------------
// open_output.v: leaf buffer with its output left open
// ----------------------------------------------------------------------
module open_output(clk, d);
  input clk;
  input d;
  wire trunk, leaf;

  sky130_fd_sc_hd__clkbuf_8 root_buf (.A(clk), .X(trunk));
  sky130_fd_sc_hd__clkbuf_2 leaf_a (.A(trunk), .X(leaf));
  sky130_fd_sc_hd__clkbuf_2 leaf_b (.A(trunk), .X());
  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(leaf), .D(d), .Q());
endmodule
