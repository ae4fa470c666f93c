* olclocktree flip-flop: {{CELL}} {{WHAT}} at {{CORNER}}
* ----------------------------------------------------------------------
* flop_cell.sp: flip-flop transients, one a probe
* ----------------------------------------------------------------------

* models and netlist
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear reltol=1e-4 chgtol=1e-16 klu noinit {{OPTIONS}}

* supplies
vpwr  vpwr  0  {{VDD}}
vgnd  vgnd  0  0

* stimulus, cell and load
vclk  {{CLOCK}}  0  pwl(0 0 1 0)
vd    {{DATA}}  0  pwl(0 0 1 0)
xdut  {{PORTS}}  {{CELL}}
cload {{OUTPUT}}  0  {{LOAD}}

.control
{{PROBES}}
quit
.endc
.end
