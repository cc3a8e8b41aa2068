.subckt xspice_gate a y vdd vss
Ainv a y dinv
.ends xspice_gate
