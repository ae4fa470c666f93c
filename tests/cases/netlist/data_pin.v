// ----------------------------------------------------------------------
// data_pin.v: clock net reaching a flip-flop D pin
// ----------------------------------------------------------------------
module data_pin(clk, d);
  input clk;
  input d;
  wire trunk, q;

  sky130_fd_sc_hd__clkbuf_8 root_buf (.A(clk), .X(trunk));
  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(trunk), .D(d), .Q(q));
  sky130_fd_sc_hd__dfxtp_1 ff_1 (.CLK(q), .D(trunk), .Q());
endmodule
