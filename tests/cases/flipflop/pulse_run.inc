* run {{ID}}: {{WHAT}}
alter @vclk[pwl] = [ {{CLOCK_PWL}} ]
alter @vd[pwl] = [ {{DATA_PWL}} ]
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
meas tran qe_{{ID}} find v(q) at={{END}}
meas tran dq_{{ID}} trig v(clk) val={{VIN}} rise=1 td={{TD}} targ v(q) val={{VOUT}} {{EDGE}}=1 td={{TD}}
meas tran bk_{{ID}} when v(q)={{VBACK}} {{BACK_EDGE}}=1 td={{TD}}
destroy all
