* charge pump, behavioural: 0.5 uA in bang-bang mode
.subckt cp up dn bup bdn sel_bb hold_mid icp0 icp1 icp2 ib vctrl vdd vss
rib ib vss 10k
bsrc vdd vctrl i='0.5u*(0.5+0.5*tanh(40*(v(bup)-0.35)))'
bsnk vctrl vss i='0.5u*(0.5+0.5*tanh(40*(v(bdn)-0.35)))'
.ends cp
