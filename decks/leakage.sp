* olclocktree leakage: {{CELL}} state {{STATE}} at {{CORNER}}
* ----------------------------------------------------------------------
* leakage.sp: power of every source of one cell at its DC operating point
* ----------------------------------------------------------------------

* models and netlist
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}
* The sparse solver is kept here: at a few fA of supply current KLU's
* solution differs by up to a factor of 2 (hdll nand2_1 !A&!B: 0.69 fA
* against 1.21 fA), while tighter tolerances change neither.
.option reltol=1e-4 abstol=1e-16 gmin=1e-15 noinit

* supplies
vpwr  vpwr  0  {{VDD}}
vgnd  vgnd  0  0

* inputs and cell
vin   {{INPUT}}  0  {{LEVEL}}
xdut  {{PORTS}}  {{CELL}}

.control
op
let p_leak = -(i(vpwr) * {{VDD}} + i(vin) * {{LEVEL}})
print p_leak
quit
.endc
.end
