* olclocktree test: {{CELL}} clock pulses around the minimum width
* ----------------------------------------------------------------------
* pulse.sp: high and low clock pulses, each Q edge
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
vclk  clk  0  pwl(0 0 1 0)
vd    d    0  pwl(0 0 1 0)
xdut  clk d vgnd vgnd vpwr vpwr q  {{CELL}}
cload q  0  {{LOAD}}

.control
{{RUNS}}
quit
.endc
.end
