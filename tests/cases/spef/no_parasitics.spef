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
*1 clk
*2 root
*3 n_root

// no *CAP or *RES at all
*D_NET *1 0
*CONN
*P *1 I
*I *2:A I
*END

// both sections present and empty
*D_NET *3 0
*CONN
*I *2:X O
*CAP
*RES
*END
