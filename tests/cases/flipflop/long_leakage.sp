* olclocktree test: {{CELL}} VPWR current after a 1 ms transient
* ----------------------------------------------------------------------
* long_leakage.sp: one stored state, left to settle for 1 ms
* ----------------------------------------------------------------------

* models and netlist
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear reltol=1e-4 abstol=1e-16 gmin=1e-15 klu noinit

* supplies
vpwr  vpwr  0  {{VDD}}
vgnd  vgnd  0  0

* stimulus and cell
vclk  clk  0  pwl({{CLOCK_PWL}})
vd    d    0  pwl({{DATA_PWL}})
xdut  clk d vgnd vgnd vpwr vpwr q  {{CELL}}

.control
tran 1n 1m 0 10u
meas tran q_end find v(q) at=0.99m
meas tran i_end find i(vpwr) at=0.99m
quit
.endc
.end
