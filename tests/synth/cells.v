// ----------------------------------------------------------------------
// cells.v: behaviour of the mapped sky130 cells
// ----------------------------------------------------------------------

// hd cells
module sky130_fd_sc_hd__clkbuf_2 (input A, output X);
  assign X = A;
endmodule

module sky130_fd_sc_hd__clkbuf_8 (input A, output X);
  assign X = A;
endmodule

module sky130_fd_sc_hd__clkinv_4 (input A, output Y);
  assign Y = ~A;
endmodule

module sky130_fd_sc_hd__buf_4 (input A, output X);
  assign X = A;
endmodule

module sky130_fd_sc_hd__nand2_1 (input A, input B, output Y);
  assign Y = ~(A & B);
endmodule

module sky130_fd_sc_hd__dfxtp_1 (input CLK, input D, output reg Q);
  always @(posedge CLK) Q <= D;
endmodule

// hdll cells
module sky130_fd_sc_hdll__clkbuf_2 (input A, output X);
  assign X = A;
endmodule

module sky130_fd_sc_hdll__clkbuf_8 (input A, output X);
  assign X = A;
endmodule

module sky130_fd_sc_hdll__clkinv_4 (input A, output Y);
  assign Y = ~A;
endmodule

module sky130_fd_sc_hdll__buf_4 (input A, output X);
  assign X = A;
endmodule

module sky130_fd_sc_hdll__nand2_1 (input A, input B, output Y);
  assign Y = ~(A & B);
endmodule
