// ----------------------------------------------------------------------
// open_clock.v: clean_tree with one flip-flop clock pin open
// ----------------------------------------------------------------------
/* Flip-flop ff[3] has .CLK() and would drop out of the tree. */

module open_clock(clk, d);
  input clk;
  wire clk;
  input d;
  wire trunk, \leaf[0] ;
  wire \leaf[1] ;
  wire leaf_inv;   // clkinv_4 output

  (* keep = 1 *)
  sky130_fd_sc_hd__clkbuf_8 root_buf (
    .A(clk),
    .X(trunk)
  );

  sky130_fd_sc_hd__clkbuf_2 \leaf_buf[0]  (
    .A(trunk),
    .X(\leaf[0] )
  );
  sky130_fd_sc_hd__clkbuf_2 \leaf_buf[1]  (
    .A(trunk),
    .X(\leaf[1] )
  );
  sky130_fd_sc_hd__clkinv_4 leaf_inv_0 (
    .A(trunk),
    .Y(leaf_inv)
  );

  sky130_fd_sc_hd__dfxtp_1 \ff[0]  (.CLK(\leaf[0] ), .D(d), .Q());
  sky130_fd_sc_hd__dfxtp_1 \ff[1]  (.CLK(\leaf[0] ), .D(d), .Q());
  sky130_fd_sc_hd__dfxtp_1 \ff[2]  (.CLK(\leaf[1] ), .D(d), .Q());
  sky130_fd_sc_hd__dfxtp_1 \ff[3]  (.CLK(), .D(d), .Q());
  sky130_fd_sc_hd__dfxtp_1 \ff[4]  (.CLK(\leaf[1] ), .D(d), .Q());
  sky130_fd_sc_hd__dfxtp_1 ff_inv_0 (
    .CLK(leaf_inv),
    .D(d),
    .Q()
  );
  sky130_fd_sc_hd__dfxtp_1 ff_inv_1 (
    .CLK(leaf_inv),
    .D(d),
    .Q()
  );
endmodule
