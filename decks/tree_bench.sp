* olclocktree tree bench: {{CASE}} {{KIT}} from port {{PORT}} (net {{NET}}) at {{CORNER}}
* ----------------------------------------------------------------------
* tree_bench.sp: whole clock tree at transistor level
* ----------------------------------------------------------------------

* models and netlists
{{MODELS}}
{{NETLISTS}}
.temp {{TEMP}}
.option method=gear reltol=1e-4 chgtol=1e-16 klu noinit

* supplies
vpwr  vpwr  0  {{VDD}}
vgnd  vgnd  0  0

* root port: rise from T0 to T1, settle, fall from T2 to T3, settle
vroot  {{ROOT_NODE}}  0  pwl(0 {{V0}} {{T0}} {{V0}} {{T1}} {{V1}} {{T2}} {{V1}} {{T3}} {{V0}})

* settle windows after T1 and T3; every measured pin must lie within
* {{SETTLED}} % of the supply of its rail at T2 and at T4 = {{T4}}
{{WINDOWS}}

* every stage: its driver, every R and C of its net, its sinks
{{NETWORK}}

.control
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{MEASURES}}
rusage totalcputime equations
quit
.endc
.end
