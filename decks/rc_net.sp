* olclocktree RC net: {{NET}}
* ----------------------------------------------------------------------
* rc_net.sp: one linear RC net from a Thevenin ramp
* ----------------------------------------------------------------------

.option reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 noinit

* source ramp of the whole swing, times shifted by {{OFFSET}} s
vsrc  src  0  pwl(0 0 {{T0}} 0 {{T1}} 1)
{{DRIVER}}

* net, capacitance grounded at each node
{{NETWORK}}

.control
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{MEASURES}}
quit
.endc
.end
