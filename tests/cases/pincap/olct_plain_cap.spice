* olclocktree test cell: a plain 5 fF input and an ideal buffered output
* ----------------------------------------------------------------------
* olct_plain_cap.spice: known pin capacitance for the driver deck
* ----------------------------------------------------------------------
.subckt olct_plain_cap A VGND VNB VPB VPWR X
cpin  A     VGND  5f
bout  inner VGND  v = v(A)
rout  inner X     10k
.ends
