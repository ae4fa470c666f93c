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

*NAME_MAP
*1 n_a
*2 n_b
*3 a0
*4 b0

// one coupling capacitor, listed in the section of each net
*D_NET *1 0.0005
*CONN
*I *3:X O
*CAP
1 *1:1 0.0002
2 *1:1 *2:1 0.0003
*RES
1 *3:X *1:1 3.0
*END

*D_NET *2 0.0007
*CONN
*I *4:X O
*CAP
1 *2:1 0.0004
2 *2:1 *1:1 0.0003
*RES
1 *4:X *2:1 3.0
*END
