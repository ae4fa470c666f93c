* bias point {{ID}}: {{BIAS}} V
alter vin dc = {{BIAS}}
ac lin 1 {{FREQUENCY}} {{FREQUENCY}}
let c_{{ID}} = imag(i(vin)) / (2 * pi * {{FREQUENCY}})
print c_{{ID}}
destroy all
