.subckt ideal_source a y vdd vss
E1 y vss a vss 2
.ends ideal_source
