* point {{ID}}: {{WHAT}}
alter @vclk[pwl] = [ {{CLOCK_PWL}} ]
alter @vd[pwl] = [ {{DATA_PWL}} ]
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran qe_{{ID}} find v({{OUTPUT}}) at={{END}}
meas tran ea_{{ID}} integ i(vpwr) from={{A_FROM}} to={{A_TO}}
meas tran eb_{{ID}} integ i(vpwr) from={{B_FROM}} to={{B_TO}}
meas tran pa_{{ID}} integ i({{SOURCE}}) from={{A_FROM}} to={{A_RAMP}}
meas tran pb_{{ID}} integ i({{SOURCE}}) from={{B_FROM}} to={{B_RAMP}}
destroy all
