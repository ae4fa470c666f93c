* olclocktree flip-flop: {{CELL}} leakage states at {{CORNER}}
* ----------------------------------------------------------------------
* flop_operating.sp: power of every source of each stored state at DC
* ----------------------------------------------------------------------

* models and netlist
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}
* The sparse solver is kept here: at a few fA of supply current KLU's
* solution differs by up to a factor of 2, while tighter tolerances
* change neither.
.option reltol=1e-4 abstol=1e-16 gmin=1e-15 noinit

* shared ground
vgnd  vgnd  0  0

* one copy of the cell a state
{{STATES}}
* A latch has more than one operating point, so every node starts from
* where the transient that set its state left it.
{{NODESETS}}
.control
op
{{PRINTS}}quit
.endc
.end
