* phase detector, behavioural: idle, since the lane runs the bang-bang loop
.subckt pfd ref fb hold_mid up dn vdd vss
rup up vss 1k
rdn dn vss 1k
.ends pfd
