// Pi playback probe of a net whose load is mostly receiver pins

module stage_pin_dominated(clk, d);
  input clk;
  wire clk;
  input d;
  wire d;
  wire n_root;
  wire n_leaf0;
  wire n_leaf1;
  wire n_leaf2;
  wire n_leaf3;
  wire n_leaf4;
  wire n_leaf5;
  sky130_fd_sc_hdll__clkbuf_8 root (
    .A(clk),
    .X(n_root)
  );
  sky130_fd_sc_hdll__clkinv_4 leaf0 (
    .A(n_root),
    .Y(n_leaf0)
  );
  sky130_fd_sc_hdll__clkinv_4 leaf1 (
    .A(n_root),
    .Y(n_leaf1)
  );
  sky130_fd_sc_hdll__clkinv_4 leaf2 (
    .A(n_root),
    .Y(n_leaf2)
  );
  sky130_fd_sc_hdll__clkinv_4 leaf3 (
    .A(n_root),
    .Y(n_leaf3)
  );
  sky130_fd_sc_hdll__clkinv_4 leaf4 (
    .A(n_root),
    .Y(n_leaf4)
  );
  sky130_fd_sc_hdll__clkinv_4 leaf5 (
    .A(n_root),
    .Y(n_leaf5)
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
  sky130_fd_sc_hd__dfxtp_1 ff4 (
    .CLK(n_leaf4),
    .D(d),
    .Q()
  );
  sky130_fd_sc_hd__dfxtp_1 ff5 (
    .CLK(n_leaf5),
    .D(d),
    .Q()
  );
endmodule
