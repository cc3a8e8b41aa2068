* ring oscillator, behavioural: phase integrator, 3.5 % band steps, Kvco 0.48 of f per volt
.subckt vco vctrl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
bfreq vss phase i='(time > 0)*3.0e9*pow(1.035, (v(band0)>0.35) + 2*(v(band1)>0.35) + 4*(v(band2)>0.35) + 8*(v(band3)>0.35))*(1+0.48*(v(vctrl)-0.35))'
cphase phase vss 1
rphase phase vss 1e12
bph0 ph0 vss v='0.35*(1+tanh(6*sin(2*pi*(v(phase)-0/8))))'
bph1 ph1 vss v='0.35*(1+tanh(6*sin(2*pi*(v(phase)-1/8))))'
bph2 ph2 vss v='0.35*(1+tanh(6*sin(2*pi*(v(phase)-2/8))))'
bph3 ph3 vss v='0.35*(1+tanh(6*sin(2*pi*(v(phase)-3/8))))'
bph4 ph4 vss v='0.35*(1+tanh(6*sin(2*pi*(v(phase)-4/8))))'
bph5 ph5 vss v='0.35*(1+tanh(6*sin(2*pi*(v(phase)-5/8))))'
bph6 ph6 vss v='0.35*(1+tanh(6*sin(2*pi*(v(phase)-6/8))))'
bph7 ph7 vss v='0.35*(1+tanh(6*sin(2*pi*(v(phase)-7/8))))'
.ends vco
