// Pi playback probe of a net whose load is mostly receiver pins
*SPEF "ieee 1481-1999"
*DESIGN "stage_fast_edge"
*DATE "11:11:11 Fri 11 11, 1111"
*VENDOR "olclocktree"
*PROGRAM "olclocktree tests"
*VERSION ""
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I
d I

*D_NET clk 0.001

*CONN
*P clk I
*I root:A I

*CAP
1 clk 0.0005
2 root:A 0.0005

*RES
1 clk root:A 1.0
*END

*D_NET n_root 0.001

*CONN
*I root:X O
*I leaf0:A I
*N n_root:1 *C 10.000 10.000

*CAP
1 root:X 0.0002
2 n_root:1 0.0008

*RES
1 root:X n_root:1 2.0
2 n_root:1 leaf0:A 2.0
*END

*D_NET n_leaf0 0.04

*CONN
*I leaf0:Y O
*I ff0:CLK I

*CAP
1 leaf0:Y 0.02
2 ff0:CLK 0.02

*RES
1 leaf0:Y ff0:CLK 5.0
*END

