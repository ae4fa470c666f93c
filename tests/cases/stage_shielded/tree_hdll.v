// Stage probe of a shielded net: 1 mm of minimum-width met1 into four clkbuf_2

module stage_shielded(clk, d);
  input clk;
  wire clk;
  input d;
  wire d;
  wire n_root;
  wire n_leaf0;
  wire n_leaf1;
  wire n_leaf2;
  wire n_leaf3;
  sky130_fd_sc_hdll__clkbuf_8 root (
    .A(clk),
    .X(n_root)
  );
  sky130_fd_sc_hdll__clkbuf_2 leaf0 (
    .A(n_root),
    .X(n_leaf0)
  );
  sky130_fd_sc_hdll__clkbuf_2 leaf1 (
    .A(n_root),
    .X(n_leaf1)
  );
  sky130_fd_sc_hdll__clkbuf_2 leaf2 (
    .A(n_root),
    .X(n_leaf2)
  );
  sky130_fd_sc_hdll__clkbuf_2 leaf3 (
    .A(n_root),
    .X(n_leaf3)
  );
  sky130_fd_sc_hd__dfxtp_1 ff0 (
    .CLK(n_leaf0),
    .D(d),
    .Q()
  );
  sky130_fd_sc_hd__dfxtp_1 ff1 (
    .CLK(n_leaf1),
    .D(d),
    .Q()
  );
  sky130_fd_sc_hd__dfxtp_1 ff2 (
    .CLK(n_leaf2),
    .D(d),
    .Q()
  );
  sky130_fd_sc_hd__dfxtp_1 ff3 (
    .CLK(n_leaf3),
    .D(d),
    .Q()
  );
endmodule
