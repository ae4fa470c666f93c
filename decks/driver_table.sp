* olclocktree driver table: {{CELL}} output {{EDGE}} at {{CORNER}}
* ----------------------------------------------------------------------
* driver_table.sp: delay, slew and supply charge of one output edge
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
vin   {{INPUT}}  0  pwl(0 {{V0}} 1 {{V0}})
xdut  {{PORTS}}  {{CELL}}
cload {{OUTPUT}}  0  1f

.control
{{POINTS}}
quit
.endc
.end
