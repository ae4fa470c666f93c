// ----------------------------------------------------------------------
// reconvergent.v: two branches rejoined by a nand2 gate
// ----------------------------------------------------------------------
module reconvergent(clk, d);
  input clk;
  input d;
  wire trunk, branch_a, branch_b, gated;

  sky130_fd_sc_hd__clkbuf_8 root_buf (.A(clk), .X(trunk));
  sky130_fd_sc_hd__clkbuf_2 buf_a (.A(trunk), .X(branch_a));
  sky130_fd_sc_hd__clkbuf_2 buf_b (.A(trunk), .X(branch_b));
  sky130_fd_sc_hd__nand2_1 gate (
    .A(branch_a),
    .B(branch_b),
    .Y(gated)
  );
  sky130_fd_sc_hd__dfxtp_1 ff_0 (.CLK(gated), .D(d), .Q());
endmodule
