.subckt fixed_resistor a y vdd vss
R1 a y 50
.ends fixed_resistor
