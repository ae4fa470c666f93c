* olclocktree test: {{CELL}} D-to-Q with D one setup ahead of CLK
* ----------------------------------------------------------------------
* setup_point.sp: D at and around the setup point, and D settled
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
vclk  clk  0  pwl({{CLOCK_PWL}})
vd    d    0  pwl(0 0 1 0)
xdut  clk d vgnd vgnd vpwr vpwr q  {{CELL}}
cload q  0  {{LOAD}}

.control
* D at the setup point
alter @vd[pwl] = [ {{DATA_AT_SETUP}} ]
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
meas tran d_to_q trig v(d) val={{VIN}} {{EDGE}}=1 td={{TD}} targ v(q) val={{VOUT}} {{EDGE}}=1 td={{TD}}
meas tran q_end find v(q) at={{END}}
destroy all

* D 20 ps later than the setup point
alter @vd[pwl] = [ {{DATA_SHORT}} ]
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
meas tran d_to_q_short trig v(d) val={{VIN}} {{EDGE}}=1 td={{TD}} targ v(q) val={{VOUT}} {{EDGE}}=1 td={{TD}}
meas tran q_end_short find v(q) at={{END}}
destroy all

* D 20 ps earlier than the setup point
alter @vd[pwl] = [ {{DATA_LONG}} ]
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
meas tran d_to_q_long trig v(d) val={{VIN}} {{EDGE}}=1 td={{TD}} targ v(q) val={{VOUT}} {{EDGE}}=1 td={{TD}}
meas tran q_end_long find v(q) at={{END}}
destroy all

* D settled
alter @vd[pwl] = [ {{DATA_SETTLED}} ]
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
meas tran clock_to_q trig v(clk) val={{VIN}} rise=1 td={{TD}} targ v(q) val={{VOUT}} {{EDGE}}=1 td={{TD}}
destroy all
quit
.endc
.end
