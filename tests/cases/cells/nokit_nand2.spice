* nokit_nand2.spice: port order of a two-input gate for port_nodes
.subckt nokit_nand2 A B VGND VNB VPB VPWR Y
ra  A  Y  1k
rb  B  Y  1k
.ends
