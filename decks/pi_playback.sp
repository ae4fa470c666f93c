* olclocktree pi playback: {{CASE}} {{KIT}} net {{NET}} input {{IN_EDGE}} at {{CORNER}}
* ----------------------------------------------------------------------
* pi_playback.sp: one driver into the pi model and into the full net
* ----------------------------------------------------------------------

* models and netlists
{{MODELS}}
{{NETLISTS}}
.temp {{TEMP}}
.option method=gear reltol=1e-4 chgtol=1e-16 klu noinit

* supplies
vpwr  vpwr  0  {{VDD}}
vgnd  vgnd  0  0

* stimulus shared by both copies
vin   clk_in  0  pwl(0 {{V0}} {{T0}} {{V0}} {{T1}} {{V1}})

* copy one: pi model
xpi   {{PI_PORTS}}  {{DRIVER}}
{{PI_NETWORK}}

* copy two: every R and C of the net, loads at transistor level
xfull {{FULL_PORTS}}  {{DRIVER}}
{{FULL_NETWORK}}

.control
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran d_pi trig v(clk_in) val={{VIN}} {{IN_EDGE}}=1 targ v(pi_near) val={{VOUT}} {{OUT_EDGE}}=1
meas tran s_pi trig v(pi_near) val={{VFIRST}} {{OUT_EDGE}}=1 targ v(pi_near) val={{VSECOND}} {{OUT_EDGE}}=1
meas tran d_full trig v(clk_in) val={{VIN}} {{IN_EDGE}}=1 targ v({{FULL_OUT}}) val={{VOUT}} {{OUT_EDGE}}=1
meas tran s_full trig v({{FULL_OUT}}) val={{VFIRST}} {{OUT_EDGE}}=1 targ v({{FULL_OUT}}) val={{VSECOND}} {{OUT_EDGE}}=1
quit
.endc
.end
