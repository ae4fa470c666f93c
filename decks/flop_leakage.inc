* state {{ID}}: {{STATE}}
alter @vclk[pwl] = [ {{CLOCK_PWL}} ]
alter @vd[pwl] = [ {{DATA_PWL}} ]
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
let last = length(time) - 1
{{PRINTS}}destroy all
