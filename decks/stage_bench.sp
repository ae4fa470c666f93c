* olclocktree stage bench: {{CASE}} {{KIT}} net {{NET}} input {{IN_EDGE}} at {{CORNER}}
* ----------------------------------------------------------------------
* stage_bench.sp: one stage at transistor level into its whole net
* ----------------------------------------------------------------------

* models and netlists
{{MODELS}}
{{NETLISTS}}
.temp {{TEMP}}
.option method=gear reltol=1e-4 chgtol=1e-16 klu noinit

* supplies
vpwr  vpwr  0  {{VDD}}
vgnd  vgnd  0  0

* input ramp
vin   {{IN_NODE}}  0  pwl(0 {{V0}} {{T0}} {{V0}} {{T1}} {{V1}})

* driver
{{DRIVER}}

* every R and C of the net, loads at transistor level
{{NETWORK}}

.control
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{MEASURES}}
quit
.endc
.end
