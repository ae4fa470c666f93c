* hand-written cells for the node reader
.subckt nokit_other A Y VPWR VGND
X0 Y A inner VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nokit_other

.SUBCKT nokit_cell A Y VGND VPWR
* first stage
X0 mid A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15
X1 mid A__t1 VPWR VPWR
+ sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 $ split over two lines
Rw0 A A__t1 12.5
Cw0 mid VGND 1e-17
Cw1 Mid__n2 0 2e-18

* second stage
X2 Y mid__n2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtap mid Y stack nokit_tap
.ends nokit_cell
