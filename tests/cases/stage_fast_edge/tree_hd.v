// Pi playback probe of a net whose load is mostly receiver pins

module stage_fast_edge(clk, d);
  input clk;
  wire clk;
  input d;
  wire d;
  wire n_root;
  wire n_leaf0;
  sky130_fd_sc_hd__clkbuf_8 root (
    .A(clk),
    .X(n_root)
  );
  sky130_fd_sc_hd__clkinv_4 leaf0 (
    .A(n_root),
    .Y(n_leaf0)
  );
  sky130_fd_sc_hd__dfxtp_1 ff0 (
    .CLK(n_leaf0),
    .D(d),
    .Q()
  );
endmodule
