* olclocktree test: {{CELL}} VPWR charge of a clock edge with and without a Q change
* ----------------------------------------------------------------------
* q_energy.sp: two rising clock edges, the first one flips Q
* ----------------------------------------------------------------------

* models and netlist
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear reltol=1e-4 chgtol=1e-16 klu noinit

* supplies
vpwr  vpwr  0  {{VDD}}
vgnd  vgnd  0  0

* stimulus, cell and load
vclk  clk  0  pwl({{CLOCK_PWL}})
vd    d    0  pwl({{DATA_PWL}})
xdut  clk d vgnd vgnd vpwr vpwr q  {{CELL}}
cload q  0  {{LOAD}}

.control
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
meas tran q_first find v(q) at={{FIRST_END}}
meas tran q_end find v(q) at={{END}}
meas tran charge_flip integ i(vpwr) from={{FIRST_FROM}} to={{FIRST_END}}
meas tran charge_held integ i(vpwr) from={{SECOND_FROM}} to={{SECOND_END}}
quit
.endc
.end
