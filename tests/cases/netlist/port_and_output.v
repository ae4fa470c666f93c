// ----------------------------------------------------------------------
// port_and_output.v: buffer output driving the root port net
// ----------------------------------------------------------------------
module port_and_output(clk, d);
  input clk;
  input d;
  wire trunk;

  sky130_fd_sc_hd__clkbuf_8 root_buf (.A(clk), .X(trunk));
  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(trunk), .D(d), .Q());
  sky130_fd_sc_hd__buf_4 back_buf (.A(trunk), .X(clk));
endmodule
