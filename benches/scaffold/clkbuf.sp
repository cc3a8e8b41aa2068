* phase buffers, behavioural
.subckt clkbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss
bck0 ck0 vss v='0.35*(1+tanh(30*(v(ph0)-0.35)))'
bck1 ck1 vss v='0.35*(1+tanh(30*(v(ph1)-0.35)))'
bck2 ck2 vss v='0.35*(1+tanh(30*(v(ph2)-0.35)))'
bck3 ck3 vss v='0.35*(1+tanh(30*(v(ph3)-0.35)))'
bck4 ck4 vss v='0.35*(1+tanh(30*(v(ph4)-0.35)))'
bck5 ck5 vss v='0.35*(1+tanh(30*(v(ph5)-0.35)))'
bck6 ck6 vss v='0.35*(1+tanh(30*(v(ph6)-0.35)))'
bck7 ck7 vss v='0.35*(1+tanh(30*(v(ph7)-0.35)))'
.ends clkbuf
