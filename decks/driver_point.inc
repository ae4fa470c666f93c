* point {{ID}}: input slew {{SLEW}} s, load {{LOAD}} F
alter cload c = {{LOAD}}
alter @vin[pwl] = [ 0 {{V0}} {{T0}} {{V0}} {{T1}} {{V1}} ]
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran d_{{ID}} trig v({{INPUT}}) val={{VIN}} {{IN_EDGE}}=1 targ v({{OUTPUT}}) val={{VOUT}} {{OUT_EDGE}}=1
meas tran s_{{ID}} trig v({{OUTPUT}}) val={{VFIRST}} {{OUT_EDGE}}=1 targ v({{OUTPUT}}) val={{VSECOND}} {{OUT_EDGE}}=1
meas tran c_{{ID}} integ i(vpwr) from={{T0}} to={{TSTOP}}
let v_{{ID}} = v({{OUTPUT}})[length(v({{OUTPUT}})) - 1]
print v_{{ID}}
{{CHARGE}}
destroy all
