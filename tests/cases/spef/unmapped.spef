*SPEF "ieee 1481-1999"
*DESIGN "olct_spef_clean"
*DATE "Tue Dec 22 10:00:00 2026"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "26Q2"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// clock port, root buffer, one leaf and a neighbour net
*NAME_MAP
*1 clk
*2 root
*3 n_root
*4 b0
*5 n_other

*PORTS
*1 I *C 0.0 10.0

*D_NET *1 0.0003
*CONN
*P *1 I *C 0.0 10.0
*I *2:A I *C 30.5 25.8 *L 0.0019
*CAP
1 *1 0.0001
2 *2:A 0.0002
*RES
1 *1 *2:A 12.5
*END

*D_NET *3 0.00125
*CONN
*I *2:X O *C 36.1 25.8 *D sky130_fd_sc_hd__clkbuf_8
*I *4:A I *C 80.2 28.9 *L 0.0018 *S 0.05 0.06
*I leaf\/x:A I *L 0.0017
*N *3:1 *C 36.1 25.8
*N *3:2 *C 80.2 25.8
*CAP
1 *3:1 0.00035
2 *3:2 *6:4 0.0002
3 *4:A 0.0004
4 leaf\/x:A 0.0003
*RES
1 *2:X *3:1 2.5
2 *3:1
  *3:2 44.1   // entry split over two lines
3 *3:2 *4:A 1.5
4 *3:2 leaf\/x:A 7.25
*END
