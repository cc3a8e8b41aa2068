* termination, behavioural common mode
.subckt term inp inn vcm vdd vss
rp inp vcm 50
rn inn vcm 50
vcm vcmsrc vss 0.5
rcm vcmsrc vcm 10
.ends term
