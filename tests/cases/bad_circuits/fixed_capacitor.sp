.subckt fixed_capacitor a y vdd vss
C1 a y 1p
.ends fixed_capacitor
