// Stage probe of a shielded net: 1 mm of minimum-width met1 (nominal technology LEF) into four clkbuf_2
*SPEF "ieee 1481-1999"
*DESIGN "stage_shielded"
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

*D_NET n_root 0.08474

*CONN
*I root:X O
*I leaf0:A I
*I leaf1:A I
*I leaf2:A I
*I leaf3:A I
*N n_root:1 *C 20.000 10.000
*N n_root:2 *C 40.000 10.000
*N n_root:3 *C 60.000 10.000
*N n_root:4 *C 80.000 10.000
*N n_root:5 *C 100.000 10.000
*N n_root:6 *C 120.000 10.000
*N n_root:7 *C 140.000 10.000
*N n_root:8 *C 160.000 10.000
*N n_root:9 *C 180.000 10.000
*N n_root:10 *C 200.000 10.000
*N n_root:11 *C 220.000 10.000
*N n_root:12 *C 240.000 10.000
*N n_root:13 *C 260.000 10.000
*N n_root:14 *C 280.000 10.000
*N n_root:15 *C 300.000 10.000
*N n_root:16 *C 320.000 10.000
*N n_root:17 *C 340.000 10.000
*N n_root:18 *C 360.000 10.000
*N n_root:19 *C 380.000 10.000
*N n_root:20 *C 400.000 10.000
*N n_root:21 *C 420.000 10.000
*N n_root:22 *C 440.000 10.000
*N n_root:23 *C 460.000 10.000
*N n_root:24 *C 480.000 10.000
*N n_root:25 *C 500.000 10.000
*N n_root:26 *C 520.000 10.000
*N n_root:27 *C 540.000 10.000
*N n_root:28 *C 560.000 10.000
*N n_root:29 *C 580.000 10.000
*N n_root:30 *C 600.000 10.000
*N n_root:31 *C 620.000 10.000
*N n_root:32 *C 640.000 10.000
*N n_root:33 *C 660.000 10.000
*N n_root:34 *C 680.000 10.000
*N n_root:35 *C 700.000 10.000
*N n_root:36 *C 720.000 10.000
*N n_root:37 *C 740.000 10.000
*N n_root:38 *C 760.000 10.000
*N n_root:39 *C 780.000 10.000
*N n_root:40 *C 800.000 10.000
*N n_root:41 *C 820.000 10.000
*N n_root:42 *C 840.000 10.000
*N n_root:43 *C 860.000 10.000
*N n_root:44 *C 880.000 10.000
*N n_root:45 *C 900.000 10.000
*N n_root:46 *C 920.000 10.000
*N n_root:47 *C 940.000 10.000
*N n_root:48 *C 960.000 10.000
*N n_root:49 *C 980.000 10.000
*N n_root:50 *C 1000.000 10.000

*CAP
1 n_root:1 0.0016948
2 n_root:2 0.0016948
3 n_root:3 0.0016948
4 n_root:4 0.0016948
5 n_root:5 0.0016948
6 n_root:6 0.0016948
7 n_root:7 0.0016948
8 n_root:8 0.0016948
9 n_root:9 0.0016948
10 n_root:10 0.0016948
11 n_root:11 0.0016948
12 n_root:12 0.0016948
13 n_root:13 0.0016948
14 n_root:14 0.0016948
15 n_root:15 0.0016948
16 n_root:16 0.0016948
17 n_root:17 0.0016948
18 n_root:18 0.0016948
19 n_root:19 0.0016948
20 n_root:20 0.0016948
21 n_root:21 0.0016948
22 n_root:22 0.0016948
23 n_root:23 0.0016948
24 n_root:24 0.0016948
25 n_root:25 0.0016948
26 n_root:26 0.0016948
27 n_root:27 0.0016948
28 n_root:28 0.0016948
29 n_root:29 0.0016948
30 n_root:30 0.0016948
31 n_root:31 0.0016948
32 n_root:32 0.0016948
33 n_root:33 0.0016948
34 n_root:34 0.0016948
35 n_root:35 0.0016948
36 n_root:36 0.0016948
37 n_root:37 0.0016948
38 n_root:38 0.0016948
39 n_root:39 0.0016948
40 n_root:40 0.0016948
41 n_root:41 0.0016948
42 n_root:42 0.0016948
43 n_root:43 0.0016948
44 n_root:44 0.0016948
45 n_root:45 0.0016948
46 n_root:46 0.0016948
47 n_root:47 0.0016948
48 n_root:48 0.0016948
49 n_root:49 0.0016948
50 n_root:50 0.0016948

*RES
1 root:X n_root:1 17.858
2 n_root:1 n_root:2 17.858
3 n_root:2 n_root:3 17.858
4 n_root:3 n_root:4 17.858
5 n_root:4 n_root:5 17.858
6 n_root:5 n_root:6 17.858
7 n_root:6 n_root:7 17.858
8 n_root:7 n_root:8 17.858
9 n_root:8 n_root:9 17.858
10 n_root:9 n_root:10 17.858
11 n_root:10 n_root:11 17.858
12 n_root:11 n_root:12 17.858
13 n_root:12 n_root:13 17.858
14 n_root:13 n_root:14 17.858
15 n_root:14 n_root:15 17.858
16 n_root:15 n_root:16 17.858
17 n_root:16 n_root:17 17.858
18 n_root:17 n_root:18 17.858
19 n_root:18 n_root:19 17.858
20 n_root:19 n_root:20 17.858
21 n_root:20 n_root:21 17.858
22 n_root:21 n_root:22 17.858
23 n_root:22 n_root:23 17.858
24 n_root:23 n_root:24 17.858
25 n_root:24 n_root:25 17.858
26 n_root:25 n_root:26 17.858
27 n_root:26 n_root:27 17.858
28 n_root:27 n_root:28 17.858
29 n_root:28 n_root:29 17.858
30 n_root:29 n_root:30 17.858
31 n_root:30 n_root:31 17.858
32 n_root:31 n_root:32 17.858
33 n_root:32 n_root:33 17.858
34 n_root:33 n_root:34 17.858
35 n_root:34 n_root:35 17.858
36 n_root:35 n_root:36 17.858
37 n_root:36 n_root:37 17.858
38 n_root:37 n_root:38 17.858
39 n_root:38 n_root:39 17.858
40 n_root:39 n_root:40 17.858
41 n_root:40 n_root:41 17.858
42 n_root:41 n_root:42 17.858
43 n_root:42 n_root:43 17.858
44 n_root:43 n_root:44 17.858
45 n_root:44 n_root:45 17.858
46 n_root:45 n_root:46 17.858
47 n_root:46 n_root:47 17.858
48 n_root:47 n_root:48 17.858
49 n_root:48 n_root:49 17.858
50 n_root:49 n_root:50 17.858
51 n_root:50 leaf0:A 2.0
52 n_root:50 leaf1:A 2.0
53 n_root:50 leaf2:A 2.0
54 n_root:50 leaf3:A 2.0
*END

*D_NET n_leaf0 0.04

*CONN
*I leaf0:X O
*I ff0:CLK I

*CAP
1 leaf0:X 0.02
2 ff0:CLK 0.02

*RES
1 leaf0:X ff0:CLK 5.0
*END

*D_NET n_leaf1 0.04

*CONN
*I leaf1:X O
*I ff1:CLK I

*CAP
1 leaf1:X 0.02
2 ff1:CLK 0.02

*RES
1 leaf1:X ff1:CLK 5.0
*END

*D_NET n_leaf2 0.04

*CONN
*I leaf2:X O
*I ff2:CLK I

*CAP
1 leaf2:X 0.02
2 ff2:CLK 0.02

*RES
1 leaf2:X ff2:CLK 5.0
*END

*D_NET n_leaf3 0.04

*CONN
*I leaf3:X O
*I ff3:CLK I

*CAP
1 leaf3:X 0.02
2 ff3:CLK 0.02

*RES
1 leaf3:X ff3:CLK 5.0
*END

