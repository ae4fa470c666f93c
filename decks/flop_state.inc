* state {{ID}}: {{STATE}}
vpwr{{ID}}  vpwr{{ID}}  0  {{VDD}}
vclk{{ID}}  {{CLOCK}}{{ID}}  0  {{CLOCK_LEVEL}}
vd{{ID}}    {{DATA}}{{ID}}  0  {{DATA_LEVEL}}
xdut{{ID}}  {{PORTS}}  {{CELL}}

