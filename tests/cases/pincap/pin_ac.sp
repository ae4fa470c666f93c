* olclocktree pin capacitance by small-signal AC: {{CELL}} pin {{INPUT}} at {{CORNER}}
* ----------------------------------------------------------------------
* pin_ac.sp: imaginary input admittance over a DC bias sweep
* ----------------------------------------------------------------------

* models and netlist
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear reltol=1e-4 klu

* supplies
vpwr  vpwr  0  {{VDD}}
vgnd  vgnd  0  0

* bias and small signal, cell and load
vin   {{INPUT}}  0  dc 0 ac 1
xdut  {{PORTS}}  {{CELL}}
cload {{OUTPUT}}  0  {{LOAD}}

.control
{{POINTS}}
quit
.endc
.end
