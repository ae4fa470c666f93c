// Pi playback probe of a net whose load is mostly receiver pins
*SPEF "ieee 1481-1999"
*DESIGN "stage_pin_dominated"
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

*D_NET n_root 0.005

*CONN
*I root:X O
*I leaf0:A I
*I leaf1:A I
*I leaf2:A I
*I leaf3:A I
*I leaf4:A I
*I leaf5:A I
*N n_root:1 *C 10.000 10.000

*CAP
1 root:X 0.001
2 n_root:1 0.004

*RES
1 root:X n_root:1 2.0
2 n_root:1 leaf0:A 2.0
3 n_root:1 leaf1:A 2.0
4 n_root:1 leaf2:A 2.0
5 n_root:1 leaf3:A 2.0
6 n_root:1 leaf4:A 2.0
7 n_root:1 leaf5:A 2.0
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

*D_NET n_leaf1 0.04

*CONN
*I leaf1:Y O
*I ff1:CLK I

*CAP
1 leaf1:Y 0.02
2 ff1:CLK 0.02

*RES
1 leaf1:Y ff1:CLK 5.0
*END

*D_NET n_leaf2 0.04

*CONN
*I leaf2:Y O
*I ff2:CLK I

*CAP
1 leaf2:Y 0.02
2 ff2:CLK 0.02

*RES
1 leaf2:Y ff2:CLK 5.0
*END

*D_NET n_leaf3 0.04

*CONN
*I leaf3:Y O
*I ff3:CLK I

*CAP
1 leaf3:Y 0.02
2 ff3:CLK 0.02

*RES
1 leaf3:Y ff3:CLK 5.0
*END

*D_NET n_leaf4 0.04

*CONN
*I leaf4:Y O
*I ff4:CLK I

*CAP
1 leaf4:Y 0.02
2 ff4:CLK 0.02

*RES
1 leaf4:Y ff4:CLK 5.0
*END

*D_NET n_leaf5 0.04

*CONN
*I leaf5:Y O
*I ff5:CLK I

*CAP
1 leaf5:Y 0.02
2 ff5:CLK 0.02

*RES
1 leaf5:Y ff5:CLK 5.0
*END

