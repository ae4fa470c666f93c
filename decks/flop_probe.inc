* probe {{ID}}: {{WHAT}}
alter cload c = {{LOAD}}
alter @vclk[pwl] = [ {{CLOCK_PWL}} ]
alter @vd[pwl] = [ {{DATA_PWL}} ]
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran qe_{{ID}} find v({{OUTPUT}}) at={{END}}
meas tran dq_{{ID}} trig v({{CLOCK}}) val={{VIN}} rise=1 td={{TD}} targ v({{OUTPUT}}) val={{VOUT}} {{Q_EDGE}}=1 td={{TD}}
meas tran sq_{{ID}} trig v({{OUTPUT}}) val={{VFIRST}} {{Q_EDGE}}=1 td={{TD}} targ v({{OUTPUT}}) val={{VSECOND}} {{Q_EDGE}}=1 td={{TD}}
meas tran bk_{{ID}} when v({{OUTPUT}})={{VBACK}} {{BACK_EDGE}}=1 td={{TD}}
meas tran qc_{{ID}} integ i(vpwr) from={{TD}} to={{TSTOP}}
destroy all
