*SPEF "ieee 1481-1999"
*DESIGN "olct_rc_clean_stack"
*DATE "n/a"
*VENDOR "olclocktree"
*PROGRAM "olclocktree tests"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// one trunk from met1 up through the vias to met5 and down again, one leaf
*NAME_MAP
*1 n_trunk
*2 n_leaf
*3 drv
*4 b0
*5 ff0

*D_NET *1 0.0161679887
*CONN
*I *3:X O
*I *4:A I
*CAP
1 *1:1 0.00042371488
2 *3:X 0.00042371488
3 *1:3 0.00038944961
4 *1:2 0.00038944961
5 *1:5 0.0008568987
6 *1:4 0.0008568987
7 *1:7 0.00075876611
8 *1:6 0.00075876611
9 *1:9 0.0043907504
10 *1:8 0.0043907504
11 *1:11 0.000379383055
12 *1:10 0.000379383055
13 *1:13 0.00042844935
14 *1:12 0.00042844935
15 *1:15 0.000194724805
16 *1:14 0.000194724805
17 *4:A 0.00021185744
18 *1:16 0.00021185744
19 *1:9 *2:1 0.0001
*RES
1 *3:X *1:1 8.92857143
2 *1:1 *1:2 4.5
3 *1:2 *1:3 8.92857143
4 *1:3 *1:4 3.41
5 *1:4 *1:5 3.13333333
6 *1:5 *1:6 3.41
7 *1:6 *1:7 3.13333333
8 *1:7 *1:8 0.38
9 *1:8 *1:9 1.78125
10 *1:9 *1:10 0.38
11 *1:10 *1:11 1.56666667
12 *1:11 *1:12 3.41
13 *1:12 *1:13 1.56666667
14 *1:13 *1:14 3.41
15 *1:14 *1:15 4.46428571
16 *1:15 *1:16 4.5
17 *1:16 *4:A 4.46428571
*END

*D_NET *2 0.000777943808
*CONN
*I *4:X O
*I *5:CLK I
*N *2:1 *C 40.0 12.0
*CAP
1 *4:X 0.000338971904
2 *2:1 0.000169485952
3 *5:CLK 0.000169485952
4 *2:1 *1:9 0.0001
*RES
1 *4:X *2:1 3.57142857
2 *2:1 *5:CLK 3.57142857
*END
